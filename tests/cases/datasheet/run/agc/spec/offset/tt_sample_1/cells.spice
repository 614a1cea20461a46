* The cells of bench offset
* bias_cgm
.subckt bias_cgm vdd vss
.ends
