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
* open-loop output 50 mV either side of vref
alter vdet dc = 0.45
op
let int_low_v = v(vctl_open)
set low_v = $&int_low_v
print int_low_v
alter vdet dc = 0.35
op
let int_high_v = v(vctl_open)
set high_v = $&int_high_v
print int_high_v

* coarse sweep for the balance, 20 mV either side, three times the offset's sigma
dc vdet 0.38 0.42 0.002

* 0.1 mV steps about the balance, where the open output crosses its range
let iout = i(vheld)
meas dc vcoarse when iout=0
let low = vcoarse - 0.002
let high = vcoarse + 0.002
dc vdet $&low $&high 0.0001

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

* clamp ends: the open output driven past full switching rests where the clamp takes the whole
* slew current
alter vdet dc = 0.04
op
let clamp_high_v = v(vctl_open)
let int_high_gap_mv = 1000*abs($high_v - clamp_high_v)
print clamp_high_v int_high_gap_mv
alter vdet dc = 0.76
op
let clamp_low_v = v(vctl_open)
let int_low_gap_mv = 1000*abs($low_v - clamp_low_v)
print clamp_low_v int_low_gap_mv
.endc

.end
