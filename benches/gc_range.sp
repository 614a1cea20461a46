gain control ends: steering share s and bleed share with one cell
.param vctl_v=1.05

vsup vdd 0 {vdd}
xbias vdd 0 ibias ib_out ib_det ib_int bias_cgm
xoutin ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xdetin ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xintin ib_int ib_int 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xgc vdd 0 vctl ibias va vb vfix vcref va2 vb2 va3 vb3 va4 vb4 vsh gain_ctrl
xcell vdd 0 inp inn outp outn va vb vfix cmo cmo rep vga_cell
xnext vdd 0 outp outn nop non va vb vfix ncmo ncmo nrep vga_cell
vctl vctl 0 {vctl_v}
* control range from the integrator's clamp at this corner
.include $ROOT/benches/include/clamp_probe.sp
xends vcref top bottom clamp_probe

vcm inp 0 0.9
vdn inn inp 0

.control
* control range from the clamp at this corner
op
let clamp_top_v = v(top)
let clamp_bottom_v = v(bottom)
print clamp_top_v clamp_bottom_v
set top = "$&clamp_top_v"
set bottom = "$&clamp_bottom_v"

foreach v $top $bottom
  alterparam vctl_v=$v
  reset
  op
  set sides = ""
  foreach pair 1 2 3 4
    let side_a = @m.xgc.xm5_{$pair}.msky130_fd_pr__pfet_01v8_lvt[id]
    let side_b = @m.xgc.xm6_{$pair}.msky130_fd_pr__pfet_01v8_lvt[id]
    set sides = ( $sides $&side_a $&side_b )
  end
  let input = @m.xcell.xm1a.msky130_fd_pr__nfet_01v8_lvt[id]
  let bleed = @m.xcell.xm4a.msky130_fd_pr__pfet_01v8_lvt[id]
  echo point $v $sides $&input $&bleed
end
.endc
