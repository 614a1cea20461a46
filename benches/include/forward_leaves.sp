* forward path from its leaf cells, with its real loads

vsup vdd 0 {vdd}

* bias and gain control
xbias vdd 0 ib_gc ib_out ib_det ib_int bias_cgm
xgc vdd 0 vctl ib_gc va vb vfix vcref va2 vb2 va3 vb3 va4 vb4 vsh gain_ctrl

* VGA core, connected as the vga_core subcircuit
x1 vdd 0 inp inn o1p o1n va vb vfix cm1 cm1 rep1 vsh vga_input
x2 vdd 0 o1p o1n o2p o2n va2 vb2 vfix cm2 cm2 rep2 vga_cell
xk1 0 o2p o2n i3p i3n rep2 ac_couple
x3 vdd 0 i3p i3n o3p o3n va3 vb3 vfix cm3 cm3 rep3 vga_cell
x4 vdd 0 o3p o3n o4p o4n va4 vb4 vfix cm4 cm4 rep4 vga_cell
xk2 0 o4p o4n corep coren out_cm ac_couple
.include $ROOT/benches/include/core_wires.sp

* output stage and detector
xout vdd 0 corep coren outp outn ib_out out_cm out_stage
xdet vdd 0 outp outn vdet ib_det peak_det

* estimated wire loads of the forward level, as in forward.spice
cwcp corep 0 20f
cwcn coren 0 20f
cwcm out_cm 0 20f
cwop outp 0 30f
cwon outn 0 30f
cwgc ib_gc 0 30f
cwout ib_out 0 30f
cwctl vctl 0 30f
cwcr vcref 0 30f

* integrator's bias input, the receiving diode alone
xintin ib_int ib_int 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4

* control range from the integrator's clamp at this corner
.include $ROOT/benches/include/clamp_probe.sp
xends vcref top bottom clamp_probe

* sampling input of the next stage
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* source impedance and control drive, kept out of the noise figure
rsrcp src_p inp 50 noisy=0
rsrcn src_n inn 50 noisy=0
rctl ctl vctl 10k noisy=0
vctl ctl 0 {vctl_v}
