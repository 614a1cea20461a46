common-mode current step into the last gain cell's outputs, at both control ends
.param vctl_v=1.3

vsup vdd 0 {vdd}

* core biased as in the forward path, loaded by the output stage
xbias vdd 0 ib_gc ib_out ib_det ib_int bias_cgm
xcore vdd 0 inp inn corep coren vctl ib_gc out_cm vga_core
xout vdd 0 corep coren outp outn ib_out out_cm out_stage
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* estimated wire loads outside the core, as in the forward path
cwcp corep 0 20f
cwcn coren 0 20f
cwcm out_cm 0 20f
cwgc ib_gc 0 30f
cwout ib_out 0 30f
cwctl vctl 0 30f

* receiving diodes of the unused bias outputs
xdetin ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xintin ib_int ib_int 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4

* input at 0.9 V through 50 Ohm, control through 10 kOhm
vsp src_p 0 0.9
vsn src_n 0 0.9
rsrcp src_p inp 50
rsrcn src_n inn 50
rctl ctl vctl 10k
vctl ctl 0 {vctl_v}

* 2 uA into each output of cell 4, on at 1 us and off at 6 us with 2 ns edges. A current at the
* outputs drives the common-mode loop directly, where an input common-mode step is mostly
* rejected by the tail sinks before the loop sees it.
vedge edge 0 pwl(0 0 1u 0 1.002u 1 6u 1 6.002u 0)
ginjp 0 xcore.o4p edge 0 2u
ginjn 0 xcore.o4n edge 0 2u

.control
save xcore.o4p xcore.o4n edge
set wr_singlescale
set wr_vecnames
foreach end 1.3 0.8
  alterparam vctl_v=$end
  reset
  tran 1n 11u 0 1n
  let cm = (v(xcore.o4p)+v(xcore.o4n))/2
  wrdata cm_step_{$end}.wrdata cm v(edge)
end
.endc
