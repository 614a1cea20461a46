v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=vctl}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=ibias}
C {opin.sym} -400 -320 0 0 {name=p5 lab=va}
C {opin.sym} -400 -300 0 0 {name=p6 lab=vb}
C {opin.sym} -400 -280 0 0 {name=p7 lab=vfix}
C {opin.sym} -400 -260 0 0 {name=p8 lab=vcref}
T {gain_ctrl: vctl steers ig into ia and ib with fixed floors} -400 -500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 0 0 0 {name=M0 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -30 0 0 {name=l8 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -220 0 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -180 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {25 uA from bias_cgm; L 1 um for mirror accuracy} -110 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M11 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l12 sig_type=std_logic lab=pf}
C {lab_pin.sym} 280 0 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {an eighth of the bias current, start-up share of the multiplier} 390 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M12 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -270 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l17 sig_type=std_logic lab=pf}
C {lab_pin.sym} 320 -330 0 0 {name=l18 sig_type=std_logic lab=pf}
C {lab_pin.sym} 320 -300 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {vcref feed diode} 390 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=M13 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -270 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l21 sig_type=std_logic lab=pf}
C {lab_pin.sym} 820 -330 0 0 {name=l22 sig_type=std_logic lab=vcref}
C {lab_pin.sym} 820 -300 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {3 uA from the bias keeps the multiplier out of its zero-current state} 890 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=M14 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l24 sig_type=std_logic lab=vcref}
C {lab_pin.sym} 780 300 0 0 {name=l25 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 820 330 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l27 sig_type=std_logic lab=vss}
T {Vgs multiplier fed mostly from ig, so its overdrive follows 1/R and not 1/R^2} 890 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R2 W=0.35 L=108 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l28 sig_type=std_logic lab=vcref}
C {lab_pin.sym} 600 30 0 0 {name=l29 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 580 0 0 0 {name=l30 sig_type=std_logic lab=vss}
T {R2 / R3 = 0.54 sets vcref near 1.05 V} 690 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=R3 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 370 0 0 {name=l31 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 600 430 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l33 sig_type=std_logic lab=vss}
T {divider about 3.7 uA, same width as R2 to track} 690 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=M15 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l34 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1080 0 0 0 {name=l35 sig_type=std_logic lab=vcref}
C {lab_pin.sym} 1120 30 0 0 {name=l36 sig_type=std_logic lab=xt}
C {lab_pin.sym} 1120 0 0 0 {name=l37 sig_type=std_logic lab=vss}
T {follower at the multiplier density, leaves about 0.37 V on R4} 1190 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1100 400 0 0 {name=R4 W=1.41 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 370 0 0 {name=l38 sig_type=std_logic lab=xt}
C {lab_pin.sym} 1100 430 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {ig near 27 uA, same width as R1 so ig R1 holds over corners; 12.9 kOhm simulated at 1.41 um} 1190 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -400 0 0 {name=M18 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -370 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -400 0 0 {name=l42 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1120 -430 0 0 {name=l43 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1120 -400 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {ig diode for the floors and the fixed sinks} 1190 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -800 0 0 {name=M19 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -770 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -800 0 0 {name=l46 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1120 -830 0 0 {name=l47 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 1120 -800 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {ig into the vfix diode} 1190 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 800 0 0 {name=M20 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l49 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 1080 800 0 0 {name=l50 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 1120 830 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 800 0 0 {name=l52 sig_type=std_logic lab=vss}
T {vfix diode, the unit of the sinks} 1190 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 0 0 0 {name=M1 L=0.5 W=96 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l53 sig_type=std_logic lab=da}
C {lab_pin.sym} 1680 0 0 0 {name=l54 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1720 30 0 0 {name=l55 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1720 0 0 0 {name=l56 sig_type=std_logic lab=vss}
T {control pair near weak inversion, so its off side falls within a few nVt} 1790 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 0 0 0 {name=M2 L=0.5 W=96 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l57 sig_type=std_logic lab=db}
C {lab_pin.sym} 2180 0 0 0 {name=l58 sig_type=std_logic lab=vcref}
C {lab_pin.sym} 2220 30 0 0 {name=l59 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2220 0 0 0 {name=l60 sig_type=std_logic lab=vss}
T {reference side of the pair} 2290 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 400 0 0 {name=M3 L=1 W=19.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 370 0 0 {name=l61 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1680 400 0 0 {name=l62 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 1720 430 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 400 0 0 {name=l64 sig_type=std_logic lab=vss}
T {tail sink 0.6 ig; with the ig/4 injected on each side the end current stays near ig} 1790 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 400 0 0 {name=M4 L=1 W=19.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l65 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2180 400 0 0 {name=l66 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 2220 430 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 400 0 0 {name=l68 sig_type=std_logic lab=vss}
T {tail sink 0.6 ig; with the ig/4 injected on each side the end current stays near ig} 2290 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1950 200 0 0 {name=R1 W=1.41 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1950 170 0 0 {name=l69 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1950 230 0 0 {name=l70 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1930 200 0 0 {name=l71 sig_type=std_logic lab=vss}
T {degeneration near 1.8 kOhm, ig R1 / 2 near 23 mV; widest window that still steers fully at fs, 85 C, 1.98 V} 2040 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -400 0 0 {name=M5 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -370 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -400 0 0 {name=l73 sig_type=std_logic lab=da}
C {lab_pin.sym} 1720 -430 0 0 {name=l74 sig_type=std_logic lab=da}
C {lab_pin.sym} 1720 -400 0 0 {name=l75 sig_type=std_logic lab=vdd}
T {steered current diode, side a} 1790 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -400 0 0 {name=M6 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -370 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 -400 0 0 {name=l77 sig_type=std_logic lab=db}
C {lab_pin.sym} 2220 -430 0 0 {name=l78 sig_type=std_logic lab=db}
C {lab_pin.sym} 2220 -400 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {steered current diode, side b} 2290 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -400 0 0 {name=M7 L=1 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -370 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 -400 0 0 {name=l81 sig_type=std_logic lab=da}
C {lab_pin.sym} 2720 -430 0 0 {name=l82 sig_type=std_logic lab=va}
C {lab_pin.sym} 2720 -400 0 0 {name=l83 sig_type=std_logic lab=vdd}
T {1.5 times side a into ia, so ia spans 7 to 1 and the span comes mostly from the pairs} 2790 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -400 0 0 {name=M8 L=1 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -370 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 -400 0 0 {name=l85 sig_type=std_logic lab=db}
C {lab_pin.sym} 3220 -430 0 0 {name=l86 sig_type=std_logic lab=vb}
C {lab_pin.sym} 3220 -400 0 0 {name=l87 sig_type=std_logic lab=vdd}
T {0.9 times side b into ib, so ib spans 2.6 to 1 and the load Vsg moves little} 3290 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -800 0 0 {name=M9 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -770 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 -800 0 0 {name=l89 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2720 -830 0 0 {name=l90 sig_type=std_logic lab=va}
C {lab_pin.sym} 2720 -800 0 0 {name=l91 sig_type=std_logic lab=vdd}
T {floor 0.25 ig on ia; the cells attenuate at least gain, which suits compression} 2790 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -800 0 0 {name=M10 L=1 W=17.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -770 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 -800 0 0 {name=l93 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3220 -830 0 0 {name=l94 sig_type=std_logic lab=vb}
C {lab_pin.sym} 3220 -800 0 0 {name=l95 sig_type=std_logic lab=vdd}
T {floor 0.55 ig on ib keeps the loads out of weak inversion and the bleed share up at most gain} 3290 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 0 0 0 {name=M16 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l96 sig_type=std_logic lab=va}
C {lab_pin.sym} 2680 0 0 0 {name=l97 sig_type=std_logic lab=va}
C {lab_pin.sym} 2720 30 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 0 0 0 {name=l99 sig_type=std_logic lab=vss}
T {ia diode, unit of the cell tails and replica sinks} 2790 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 0 0 0 {name=M17 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l100 sig_type=std_logic lab=vb}
C {lab_pin.sym} 3180 0 0 0 {name=l101 sig_type=std_logic lab=vb}
C {lab_pin.sym} 3220 30 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 0 0 0 {name=l103 sig_type=std_logic lab=vss}
T {ib diode, unit of the cell tails and replica sinks} 3290 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -600 0 0 {name=M21 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -570 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -600 0 0 {name=l105 sig_type=std_logic lab=pg}
C {lab_pin.sym} 820 -630 0 0 {name=l106 sig_type=std_logic lab=vcref}
C {lab_pin.sym} 820 -600 0 0 {name=l107 sig_type=std_logic lab=vdd}
T {0.375 ig into the multiplier} 890 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -600 0 0 {name=M22 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -570 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -600 0 0 {name=l109 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1720 -630 0 0 {name=l110 sig_type=std_logic lab=da}
C {lab_pin.sym} 1720 -600 0 0 {name=l111 sig_type=std_logic lab=vdd}
T {injects ig/4 into side a, so the diode M5 turns off once the pair leaves less than ig/4 there} 1790 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -600 0 0 {name=M23 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -570 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 -600 0 0 {name=l113 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2220 -630 0 0 {name=l114 sig_type=std_logic lab=db}
C {lab_pin.sym} 2220 -600 0 0 {name=l115 sig_type=std_logic lab=vdd}
T {injects ig/4 into side b, as M22} 2290 -620 0 0 0.25 0.25 {}
