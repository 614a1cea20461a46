gain control ends: switching residue and bleed share with one cell
.include $ROOT/spice/vga_core.spice
.param vctl_v=1.05

vsup vdd 0 {vdd}
ibias vdd ibias 25u
xgc vdd 0 vctl ibias va vb gain_ctrl
xcell vdd 0 inp inn outp outn va vb ibias cmo cmo rep vga_cell
xnext vdd 0 outp outn nop non va vb ibias ncmo ncmo nrep vga_cell
vctl vctl 0 {vctl_v}
vcm inp 0 0.9
vdn inn inp 0

.control
save @m.xcell.xm2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcell.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcell.xm4a.msky130_fd_pr__pfet_01v8_lvt[id]
foreach v 0.6 0.8 1.3 1.5
  alterparam vctl_v=$v
  reset
  op
  echo point $v $&@m.xcell.xm2.msky130_fd_pr__nfet_01v8_lvt[id] $&@m.xcell.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] $&@m.xcell.xm4a.msky130_fd_pr__pfet_01v8_lvt[id]
end
.endc
