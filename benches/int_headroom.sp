integrator saturation with vdet at 0.04 V and vctl at the top clamp end
xbias vdd 0 ib_gc ib_out ib_det ibias bias_cgm
xoutin ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xdetin ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
vsup vdd 0 {vdd}
vref vref 0 0.4
vdet vdet 0 0.04

* vcref from gain_ctrl at this corner, so the end is where the loop's clamp puts it
xgc vdd 0 vgc ib_gc va vb vfix vcref va2 vb2 va3 vb3 va4 vb4 vsh gain_ctrl
vgc vgc 0 1.05
xint vdd 0 vdet vref vctl ibias vcref integrator
cgate vctl 0 10f

.control
* the open output rests at the top end, where the clamp takes the whole source current
op
let int_end_v = v(vctl)

* conducting input device, and the output mirror device, the one device between vdd and vctl
let pair = abs(@m.xint.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mirror = abs(@m.xint.xm14.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint.xm14.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let int_pair_margin_mv = 1e3*pair
let int_out_margin_mv = 1e3*mirror
let int_source_ua = 1e6*abs(@m.xint.xm14.msky130_fd_pr__pfet_01v8_lvt[id])
print int_pair_margin_mv int_out_margin_mv int_source_ua int_end_v
print @m.xint.xm14.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xint.xm14.msky130_fd_pr__pfet_01v8_lvt[vdsat] v(xint.pg)
.endc
