* integrator: input offset with vctl held at mid-range

* supply, bias and reference
Vdd vdd 0 {vdd}
Ibias vdd ibias 25u
Vref vref 0 0.4
Vdet vdet 0 0.4

Xdut vdd 0 vdet vref vctl ibias integrator
Vheld vctl 0 1.05

.control
save i(vheld)
dc vdet 0.3 0.5 0.0002
let iout = i(vheld)
meas dc vzero when iout=0
let int_offset_mv = (vzero - 0.4)*1000
print int_offset_mv
.endc

.end
