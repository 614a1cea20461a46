integrator saturation with vdet at 0.04 V and vctl held at the top clamp end
xbias vdd 0 ib_gc ib_out ib_det ibias bias_cgm
xgcin ib_gc ib_gc 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xoutin ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xdetin ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
vsup vdd 0 {vdd}
vref vref 0 0.4
vdet vdet 0 0.04
vcsrc vcsrc 0 1.05
rcref vcsrc vcref 100k
xint vdd 0 vdet vref vctl ibias vcref integrator
vheld vctl 0 1.3

.control
* the end is where the clamp takes the whole source current
dc vheld 1.15 1.45 0.0005
meas dc int_end_v when i(vheld)=0
set end = $&int_end_v
alter vheld dc = $end
op
let int_end_v = $end

* conducting input device, and the output mirror with its cascode
let pair = abs(@m.xint.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mirror = abs(@m.xint.xm14.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint.xm14.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cascode = abs(@m.xint.xm15.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint.xm15.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let int_pair_margin_mv = 1e3*pair
let int_out_margin_mv = 1e3*(mirror+cascode-abs(mirror-cascode))/2
let int_source_ua = 1e6*abs(@m.xint.xm15.msky130_fd_pr__pfet_01v8_lvt[id])
print int_pair_margin_mv int_out_margin_mv int_source_ua int_end_v
print @m.xint.xm14.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xint.xm14.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xint.xm15.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xint.xm15.msky130_fd_pr__pfet_01v8_lvt[vdsat] v(xint.pk) v(xint.pg)
.endc
