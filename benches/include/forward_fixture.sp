* forward path with its real loads

.include $ROOT/spice/forward.spice

vsup vdd 0 {vdd}
xfwd vdd 0 inp inn outp outn vctl ib_det ib_int vcref forward
xdet vdd 0 outp outn vdet ib_det peak_det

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
