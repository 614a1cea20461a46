* forward: bias, VGA core and output stage

.subckt forward vdd vss inp inn outp outn vctl ib_det ib_int vcref
xbias vdd vss ib_gc ib_out ib_det ib_int bias_cgm
xcore vdd vss inp inn corep coren vctl ib_gc out_cm vcref vga_core
xout vdd vss corep coren outp outn ib_out out_cm out_stage

* estimated wire loads
cwcp corep vss 20f
cwcn coren vss 20f
cwcm out_cm vss 20f
cwop outp vss 30f
cwon outn vss 30f
cwgc ib_gc vss 30f
cwout ib_out vss 30f
cwctl vctl vss 30f
cwcr vcref vss 30f
.ends forward
