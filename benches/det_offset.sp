* peak_det sensitivity to a DC offset of the output stage

.param offset_mv=0
.param vcm={vdd-0.6}

* supply and bias
Vdd vdd 0 {vdd}
xbias vdd 0 ib_gc ib_out ibias ib_int bias_cgm
xgcin ib_gc ib_gc 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xoutin ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xintin ib_int ib_int 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4

* 200 mV peak differential, offset split between the sides
Vp sp 0 dc {vcm+offset_mv*0.5e-3} sin({vcm+offset_mv*0.5e-3} 0.1 5meg)
Vn sn 0 dc {vcm-offset_mv*0.5e-3} sin({vcm-offset_mv*0.5e-3} -0.1 5meg)
Rp sp inp 2k
Rn sn inn 2k
Cp inp 0 0.5p
Cn inn 0 0.5p

Xdut vdd 0 inp inn vdet ibias peak_det

.control
save vdet

alterparam offset_mv=0
reset
tran 5n 15u
meas tran vclean avg v(vdet) from=14u to=15u
set clean = $&vclean

alterparam offset_mv=30
reset
tran 5n 15u
meas tran voffset avg v(vdet) from=14u to=15u

let det_offset_pct = abs(voffset - $clean)/$clean*100
print det_offset_pct
.endc

.end
