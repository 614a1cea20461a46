* The cells of bench fwd_p1db
* vga_core, extracted by Magic
.subckt vga_core vdd vss
.ends
