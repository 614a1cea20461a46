* agc: forward path, peak detector and integrator

.subckt agc vdd vss inp inn outp outn vref vctl
xfwd vdd vss inp inn outp outn vctl ib_det ib_int vcref forward
xdet vdd vss outp outn vdet ib_det peak_det
xint vdd vss vdet vref vctl ib_int vcref integrator

* estimated wire loads
cwdet vdet vss 30f
cwdb ib_det vss 30f
cwib ib_int vss 30f
cwref vref vss 20f
.ends agc
