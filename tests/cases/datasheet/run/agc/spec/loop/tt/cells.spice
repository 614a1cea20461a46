* The cells of bench loop
* vga_core, extracted by Magic
.subckt vga_core vdd vss
.ends
