# vga_core flattened and extracted with its wiring capacitance, from the GDS that sign-off judges
crashbackups stop
drc off
gds read $env(LAYOUT_DIR)/vga_core.gds
load vga_core
select top cell
expand
flatten vga_core_flat
load vga_core_flat
select top cell

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o vga_core_flat.spice
quit -noprompt
