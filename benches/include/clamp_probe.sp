* the integrator's clamp ends at the corner: two open-loop integrators driven past full switching,
* on their own supply so that no bench counts their current
.subckt clamp_probe vcref top bottom
vpsup psup 0 {vdd}
vpref pref 0 0.4
vplow plow 0 0.04
vphigh phigh 0 0.76

xtopbias psup 0 tgc tout tdet tint bias_cgm
xtgc tgc tgc 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xtout tout tout 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xtdet tdet tdet 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xtop psup 0 plow pref top tint vcref integrator

xbottombias psup 0 bgc bout bdet bint bias_cgm
xbgc bgc bgc 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xbout bout bout 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xbdet bdet bdet 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xbottom psup 0 phigh pref bottom bint vcref integrator
.ends clamp_probe
