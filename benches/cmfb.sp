VGA cell common-mode loop gain at both control ends
.include $ROOT/spice/vga_core.spice
.param vctl_v=1.3 vinj=1 iinj=0

vsup vdd 0 {vdd}
xbias vdd 0 ibias ib_out ib_det ib_int bias_cgm
xoutin ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xdetin ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xintin ib_int ib_int 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xgc vdd 0 vctl ibias va vb vfix gain_ctrl
xcell vdd 0 inp inn outp outn va vb vfix cmo cmi rep vga_cell
vctl vctl 0 {vctl_v}
vcm inp 0 0.9
vdn inn inp 0

* next cell's input as load
xnext vdd 0 outp outn nop non va vb vfix ncmo ncmo nrep vga_cell

* loop broken between the error amplifier and the bleed gates, injected both ways
vinj cmi cmo dc 0 ac {vinj}
iinj 0 cmi dc 0 ac {iinj}

.control
save cmo cmi vinj#branch
set worst = 360
foreach end 1.3 0.8
  alterparam vctl_v=$end
  alterparam vinj=1
  alterparam iinj=0
  reset
  ac dec 40 1e4 1e10
  let tv = -v(cmo)/v(cmi)
  set voltage_run = $curplot
  alterparam vinj=0
  alterparam iinj=1
  reset
  ac dec 40 1e4 1e10
  let source = -vinj#branch
  let ti = -source/(source+1)
  let tv = {$voltage_run}.tv
  let loop = (tv*ti-1)/(tv+ti+2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac unity when loop_db=0 fall=1
  meas ac phase find loop_deg at=unity
  let margin = 180+phase
  echo cmfb $end unity $&unity margin $&margin
  if margin < $worst
    set worst = "$&margin"
  end
end
echo pm_deg = $worst
.endc
