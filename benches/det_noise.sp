* peak_det: vdet with wideband noise on the input

.param noise_mv=0
.param vcm={vdd-0.6}

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 25u

* 200 mV peak differential plus Gaussian noise, 10 ns steps, split between the sides
Vp sp np dc {vcm} sin({vcm} 0.1 5meg)
Vn sn nn dc {vcm} sin({vcm} -0.1 5meg)
Vnoise nz 0 dc 0 trrandom(2 10n 0 1)
Enp np 0 nz 0 {noise_mv*0.5e-3}
Enn nn 0 nz 0 {-noise_mv*0.5e-3}
Rp sp inp 50
Rn sn inn 50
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
