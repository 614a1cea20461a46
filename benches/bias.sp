* bias_cgm start-up and output current after a supply ramp

.param tread = {ramp_us*1u + 20u}

Vsup vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
X1 vdd 0 gc out det int bias_cgm

* receiver diodes, as in out_stage
Vsense gc gc_load 0
XLGC gc_load gc_load 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XLOUT out out 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XLDET det det 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XLINT int int 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029

.save i(vsense) i(vsup) v(gc)
.tran 20n {tread + 1u}
.meas tran isense find i(vsense) at={tread}
.meas tran isupply find i(vsup) at={tread}
.meas tran start_ua param='isense*1e6'
.meas tran supply_ua param='-isupply*1e6'

.end
