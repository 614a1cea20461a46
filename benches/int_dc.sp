* integrator open-loop DC transfer and Gm

* supply, bias and reference
xbias vdd 0 ib_gc ib_out ibias1 ibias2 bias_cgm
xgcin ib_gc ib_gc 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xoutin ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
Vdd vdd 0 {vdd}
Vref vref 0 0.4
Vdet vdet 0 0.4

* gain_ctrl's vcref from a source for now, through its divider's resistance
Vcsrc vcsrc 0 1.05
Rcref vcsrc vcref 100k

* open loop, vctl carries one gate of the VGA control
Xopen vdd 0 vdet vref vctl_open ibias1 vcref integrator
Cgate vctl_open 0 10f

* vctl held at mid-range to read the output current
Xheld vdd 0 vdet vref vctl_held ibias2 vcref integrator
Vheld vctl_held 0 1.05

.control
save vctl_open i(vheld)
dc vdet 0.3 0.5 0.0001
meas dc int_low_v find v(vctl_open) at=0.45
meas dc int_high_v find v(vctl_open) at=0.35

* open-loop gain Gm Rout at mid-range
let gain = -deriv(v(vctl_open))
meas dc int_gm_rout find gain when v(vctl_open)=1.05

* current out of the cell flows into Vheld
let iout = i(vheld)
let gm = deriv(iout)
meas dc vbalance when iout=0
meas dc gmbal find gm when iout=0
let int_gm_us = abs(gmbal)*1e6
print int_gm_us

* each dc run starts a new plot, so the open-loop levels go along as variables
set low_v = $&int_low_v
set high_v = $&int_high_v

* clamp ends, where the whole slew current is taken
alter vdet dc = 0.04
dc vheld 1.15 1.45 0.0005
meas dc clamp_high_v when i(vheld)=0
let int_high_gap_mv = 1000*abs($high_v - clamp_high_v)
print int_high_gap_mv
alter vdet dc = 0.76
dc vheld 0.65 0.95 0.0005
meas dc clamp_low_v when i(vheld)=0
let int_low_gap_mv = 1000*abs($low_v - clamp_low_v)
print int_low_gap_mv
.endc

.end
