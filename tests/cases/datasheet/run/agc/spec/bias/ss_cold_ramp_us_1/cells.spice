* The cells of bench bias
* bias_cgm
.subckt bias_cgm vdd vss
.ends
