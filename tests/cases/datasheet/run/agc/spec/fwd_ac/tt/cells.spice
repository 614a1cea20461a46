* The cells of bench fwd_ac
* vga_core, extracted by Magic
.subckt vga_core vdd vss
.ends
