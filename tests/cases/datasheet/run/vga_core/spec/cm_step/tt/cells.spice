* The cells of bench cm_step
* vga_core, extracted by Magic
