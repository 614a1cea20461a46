VGA cell common-mode loop gain at both control ends, for the input cell and for a later cell
.param vctl_v=1.3 vinj=1 iinj=0

vsup vdd 0 {vdd}
vctl vctl 0 {vctl_v}

* input cell with its own bias and gain control, input at 0.9 V, next cell as load
xbias1 vdd 0 ibias1 ib_out1 ib_det1 ib_int1 bias_cgm
xoutin1 ib_out1 ib_out1 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xdetin1 ib_det1 ib_det1 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xintin1 ib_int1 ib_int1 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xgc1 vdd 0 vctl ibias1 va1 vb1 vfix1 vcref1 va21 vb21 va31 vb31 va41 vb41 vsh1 gain_ctrl
xcell1 vdd 0 inp1 inn1 outp1 outn1 va1 vb1 vfix1 cmo1 cmi1 rep1 vsh1 vga_input
xnext1 vdd 0 outp1 outn1 nop1 non1 va21 vb21 vfix1 ncmo1 ncmo1 nrep1 vga_cell
vcm1 inp1 0 0.9
vdn1 inn1 inp1 0

* later cell, the same way
xbias2 vdd 0 ibias2 ib_out2 ib_det2 ib_int2 bias_cgm
xoutin2 ib_out2 ib_out2 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xdetin2 ib_det2 ib_det2 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xintin2 ib_int2 ib_int2 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xgc2 vdd 0 vctl ibias2 va12 vb12 vfix2 vcref2 va2 vb2 va32 vb32 va42 vb42 vsh2 gain_ctrl
xcell2 vdd 0 inp2 inn2 outp2 outn2 va2 vb2 vfix2 cmo2 cmi2 rep2 vga_cell
xnext2 vdd 0 outp2 outn2 nop2 non2 va32 vb32 vfix2 ncmo2 ncmo2 nrep2 vga_cell
vcm2 inp2 0 0.9
vdn2 inn2 inp2 0

* control range from the integrator's clamp at this corner
.include $ROOT/benches/include/clamp_probe.sp
xends vcref1 top bottom clamp_probe

* each loop broken between its error amplifier and the bleed gates, injected both ways
vinj1 cmi1 cmo1 dc 0 ac {vinj}
iinj1 0 cmi1 dc 0 ac {iinj}
vinj2 cmi2 cmo2 dc 0 ac {vinj}
iinj2 0 cmi2 dc 0 ac {iinj}

.control
save cmo1 cmi1 vinj1#branch cmo2 cmi2 vinj2#branch top bottom
* control range from the clamp at this corner
op
let clamp_top_v = v(top)
let clamp_bottom_v = v(bottom)
print clamp_top_v clamp_bottom_v
set top = "$&clamp_top_v"
set bottom = "$&clamp_bottom_v"

set worst = 360
foreach end $top $bottom
  alterparam vctl_v=$end
  alterparam vinj=1
  alterparam iinj=0
  reset
  ac dec 40 1e4 1e10
  let tv1 = -v(cmo1)/v(cmi1)
  let tv2 = -v(cmo2)/v(cmi2)
  set voltage_run = $curplot
  alterparam vinj=0
  alterparam iinj=1
  reset
  ac dec 40 1e4 1e10
  foreach k 1 2
    let source = -vinj{$k}#branch
    let ti = -source/(source+1)
    let tv = {$voltage_run}.tv{$k}
    let loop = (tv*ti-1)/(tv+ti+2)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    meas ac unity when loop_db=0 fall=1
    meas ac phase find loop_deg at=unity
    let margin = 180+phase
    echo cmfb cell $k end $end unity $&unity margin $&margin
    if margin < $worst
      set worst = "$&margin"
    end
  end
end
echo pm_deg = $worst
.endc
