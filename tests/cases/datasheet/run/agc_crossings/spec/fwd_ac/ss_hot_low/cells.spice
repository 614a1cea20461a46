* The cells of bench fwd_ac
* vga_core, extracted by Magic
