* estimated wire loads of vga_core on the leaf fixture's nets

cw1p o1p 0 10f
cw1n o1n 0 10f
cw2p o2p 0 10f
cw2n o2n 0 10f
cw3p i3p 0 10f
cw3n i3n 0 10f
cw4p o3p 0 10f
cw4n o3n 0 10f
cw5p o4p 0 10f
cw5n o4n 0 10f
cwa va 0 40f
cwb vb 0 40f
cwa2 va2 0 40f
cwb2 vb2 0 40f
cwa3 va3 0 40f
cwb3 vb3 0 40f
cwa4 va4 0 40f
cwb4 vb4 0 40f
cwsh vsh 0 20f
cwr vcref 0 20f
cwf vfix 0 40f
cwi ib_gc 0 20f
