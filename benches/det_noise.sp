* peak_det with wideband noise on the input

.param noise_mv=0
.param vcm={vdd-0.6}

* supply and bias
Vdd vdd 0 {vdd}
xbias vdd 0 ib_gc ib_out ibias ib_int bias_cgm
xgcin ib_gc ib_gc 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xoutin ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xintin ib_int ib_int 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4

* 200 mV peak differential plus Gaussian noise, 10 ns steps, split between the sides
Vp sp np dc {vcm} sin({vcm} 0.1 5meg)
Vn sn nn dc {vcm} sin({vcm} -0.1 5meg)
Vnoise nz 0 dc 0 trrandom(2 10n 0 1)
Enp np 0 nz 0 {noise_mv*0.5e-3}
Enn nn 0 nz 0 {-noise_mv*0.5e-3}
Rp sp inp 2k
Rn sn inn 2k
Cp inp 0 0.5p
Cn inn 0 0.5p

Xdut vdd 0 inp inn vdet ibias peak_det

.control
save vdet

alterparam noise_mv=0
reset
tran 5n 15u
meas tran vclean avg v(vdet) from=13u to=15u
set clean = $&vclean

alterparam noise_mv=20
reset
tran 5n 15u
meas tran vnoisy avg v(vdet) from=13u to=15u

let det_noise_db = abs(20*log10(vnoisy/$clean))
print det_noise_db
.endc

.end
