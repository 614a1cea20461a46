* integrator input offset with vctl held at mid-range

* supply, bias and reference
Vdd vdd 0 {vdd}
xbias vdd 0 ib_gc ib_out ib_det ibias bias_cgm
xgcin ib_gc ib_gc 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xoutin ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xdetin ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
Vref vref 0 0.4
Vdet vdet 0 0.4
Vcsrc vcsrc 0 1.05
Rcref vcsrc vcref 100k

Xdut vdd 0 vdet vref vctl ibias vcref integrator
Vheld vctl 0 1.05

.control
save i(vheld)

* coarse sweep for the balance, then 0.2 mV steps about it
dc vdet 0.3 0.5 0.002
let iout = i(vheld)
meas dc vcoarse when iout=0
let low = vcoarse - 0.004
let high = vcoarse + 0.004
dc vdet $&low $&high 0.0002
let iout = i(vheld)
meas dc vzero when iout=0
let int_offset_mv = (vzero - 0.4)*1000
print int_offset_mv
.endc

.end
