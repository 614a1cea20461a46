* vga_core: gain control, the input cell, three cells and two couplings

.subckt vga_core vdd vss inp inn outp outn vctl ibias vcm vcref
xgc vdd vss vctl ibias va vb vfix vcref va2 vb2 va3 vb3 va4 vb4 vsh gain_ctrl

x1 vdd vss inp inn o1p o1n va vb vfix cm1 cm1 rep1 vsh vga_input
x2 vdd vss o1p o1n o2p o2n va2 vb2 vfix cm2 cm2 rep2 vga_cell
xk1 vss o2p o2n i3p i3n rep2 ac_couple
x3 vdd vss i3p i3n o3p o3n va3 vb3 vfix cm3 cm3 rep3 vga_cell
x4 vdd vss o3p o3n o4p o4n va4 vb4 vfix cm4 cm4 rep4 vga_cell
xk2 vss o4p o4n outp outn vcm ac_couple
.ends vga_core
