Common-mode current step into the last gain cell's outputs, at both control ends
.param vctl_v=1.3

vsup vdd 0 {vdd}

* the drawn core alone; its bias and its load come from the bench side
xcore vdd 0 inp inn corep coren vctl ib_gc out_cm vcref vga_core

* gain_ctrl's bias input: the 25 uA that bias_cgm delivers, into the input's own diode
ibias vdd ib_gc 25u
cwgc ib_gc 0 30f

* out_stage's vcm: 0.99 V at tt (0.96 to 1.03 V over the lock's corners) behind about 10 kOhm,
* both from signoff sim of out_stage alone
vvcm vcm_src 0 0.99
rvcm vcm_src out_cm 10k
cwcm out_cm 0 20f

* out_stage's input pair as a load: 110 fF a side at 5 MHz from the same run, with 20 fF of wire
cinp corep 0 110f
cinn coren 0 110f
cwcp corep 0 20f
cwcn coren 0 20f

* input at 0.9 V through 50 Ohm, control through 10 kOhm
vsp src_p 0 0.9
vsn src_n 0 0.9
rsrcp src_p inp 50
rsrcn src_n inn 50
rctl ctl vctl 10k
vctl ctl 0 {vctl_v}
cwctl vctl 0 30f

* 2 uA into each output of cell 4, on at 0.5 us and off at 3 us with 2 ns edges, so that each edge
* has 2.5 us, above the 2 us limit, to settle in. A current at the outputs drives the common-mode
* loop directly, where an input common-mode step is mostly rejected by the tail sinks before the
* loop sees it.
vedge edge 0 pwl(0 0 0.5u 0 0.502u 1 3u 1 3.002u 0)
ginjp 0 xcore.o4p edge 0 2u
ginjn 0 xcore.o4n edge 0 2u

.control
save xcore.o4p xcore.o4n edge
set wr_singlescale
set wr_vecnames
foreach end 1.3 0.8
  alterparam vctl_v=$end
  reset
  tran 1n 5.5u 0 2n
  let cm = (v(xcore.o4p)+v(xcore.o4n))/2
  wrdata cm_step_{$end}.wrdata cm v(edge)
end
.endc
