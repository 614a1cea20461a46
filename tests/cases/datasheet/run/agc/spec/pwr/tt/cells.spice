* The cells of bench pwr
* vga_core, extracted by Magic
.subckt vga_core vdd vss
.ends
