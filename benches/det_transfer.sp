* peak_det transfer from input amplitude to vdet

.param amp_mv=200
.param vcm={vdd-0.6}

* supply and bias
Vdd vdd 0 {vdd}
xbias vdd 0 ib_gc ib_out ibias ib_int bias_cgm
xgcin ib_gc ib_gc 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xoutin ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xintin ib_int ib_int 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4

* output stage as its 2 kOhm load resistors at its common mode and 0.5 pF of the next stage
Vp sp 0 dc {vcm} sin({vcm} {amp_mv*0.5e-3} 5meg)
Vn sn 0 dc {vcm} sin({vcm} {-amp_mv*0.5e-3} 5meg)
Rp sp inp 2k
Rn sn inn 2k
Cp inp 0 0.5p
Cn inn 0 0.5p

Xdut vdd 0 inp inn vdet ibias peak_det

.control
save vdet

* zero amplitude
alterparam amp_mv=0
reset
tran 5n 15u
meas tran vzero avg v(vdet) from=14u to=15u
let det_zero_mv = abs(vzero)*1000
print det_zero_mv

* 100 mV
alterparam amp_mv=100
reset
tran 5n 15u
meas tran vlo avg v(vdet) from=14u to=15u
let kdet_lo = vlo/0.1
print kdet_lo

* 200 mV, the regulated amplitude
alterparam amp_mv=200
reset
tran 5n 15u
meas tran vdet_v avg v(vdet) from=14u to=15u
meas tran vearly avg v(vdet) from=11u to=12u
let kdet = vdet_v/0.2
let det_settle_pct = abs(vdet_v - vearly)/vdet_v*100
print vdet_v kdet det_settle_pct

* 400 mV
alterparam amp_mv=400
reset
tran 5n 15u
meas tran vhi avg v(vdet) from=14u to=15u
let kdet_hi = vhi/0.4
print kdet_hi
.endc

.end
