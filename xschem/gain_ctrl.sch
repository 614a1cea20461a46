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
T {gain_ctrl: vctl steers ig into ia and ib with fixed floors} -400 -500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 0 0 0 {name=M0 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -30 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -220 0 0 0 {name=l8 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -180 30 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {ig diode, 25 uA at W/L 32; L 1 um for mirror accuracy} -110 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M11 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l11 sig_type=std_logic lab=pf}
C {lab_pin.sym} 280 0 0 0 {name=l12 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {fixed ig into the floor reference} 390 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M12 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -270 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l16 sig_type=std_logic lab=pf}
C {lab_pin.sym} 320 -330 0 0 {name=l17 sig_type=std_logic lab=pf}
C {lab_pin.sym} 320 -300 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {floor reference diode, carries ig} 390 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=M13 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -270 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l20 sig_type=std_logic lab=pf}
C {lab_pin.sym} 820 -330 0 0 {name=l21 sig_type=std_logic lab=vcref}
C {lab_pin.sym} 820 -300 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {ig/2 into the vcref stack} 890 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M14 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l23 sig_type=std_logic lab=vcref}
C {lab_pin.sym} 780 0 0 0 {name=l24 sig_type=std_logic lab=vcref}
C {lab_pin.sym} 820 30 0 0 {name=l25 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 820 0 0 0 {name=l26 sig_type=std_logic lab=vss}
T {stacked diodes near 0.1 V overdrive, vcref near 1.05 V;} 890 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=M15 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l27 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 780 300 0 0 {name=l28 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 820 330 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l30 sig_type=std_logic lab=vss}
T {Vth and overdrive drifts partly cancel over temperature} 890 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M1 L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l31 sig_type=std_logic lab=da}
C {lab_pin.sym} 1380 0 0 0 {name=l32 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1420 30 0 0 {name=l33 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1420 0 0 0 {name=l34 sig_type=std_logic lab=vss}
T {control pair, wide so it switches fully within 0.8 to 1.3 V} 1490 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 0 0 0 {name=M2 L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l35 sig_type=std_logic lab=db}
C {lab_pin.sym} 1880 0 0 0 {name=l36 sig_type=std_logic lab=vcref}
C {lab_pin.sym} 1920 30 0 0 {name=l37 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1920 0 0 0 {name=l38 sig_type=std_logic lab=vss}
T {reference side of the pair} 1990 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 400 0 0 {name=M3 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l39 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1380 400 0 0 {name=l40 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1420 430 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l42 sig_type=std_logic lab=vss}
T {tail sink ig/2} 1490 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 400 0 0 {name=M4 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 370 0 0 {name=l43 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1880 400 0 0 {name=l44 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1920 430 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 400 0 0 {name=l46 sig_type=std_logic lab=vss}
T {tail sink ig/2} 1990 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1650 200 0 0 {name=R1 W=1 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1650 170 0 0 {name=l47 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1650 230 0 0 {name=l48 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1630 200 0 0 {name=l49 sig_type=std_logic lab=vss}
T {degeneration near 2.3 kOhm, ig R / 2 near 30 mV} 1740 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -400 0 0 {name=M5 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -400 0 0 {name=l51 sig_type=std_logic lab=da}
C {lab_pin.sym} 1420 -430 0 0 {name=l52 sig_type=std_logic lab=da}
C {lab_pin.sym} 1420 -400 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {steered current diode, side a} 1490 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -400 0 0 {name=M6 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -370 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -400 0 0 {name=l55 sig_type=std_logic lab=db}
C {lab_pin.sym} 1920 -430 0 0 {name=l56 sig_type=std_logic lab=db}
C {lab_pin.sym} 1920 -400 0 0 {name=l57 sig_type=std_logic lab=vdd}
T {steered current diode, side b} 1990 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -400 0 0 {name=M7 L=1 W=26 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -370 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -400 0 0 {name=l59 sig_type=std_logic lab=da}
C {lab_pin.sym} 2420 -430 0 0 {name=l60 sig_type=std_logic lab=va}
C {lab_pin.sym} 2420 -400 0 0 {name=l61 sig_type=std_logic lab=vdd}
T {1.3 times side a into ia} 2490 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -400 0 0 {name=M8 L=1 W=26 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 -370 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 -400 0 0 {name=l63 sig_type=std_logic lab=db}
C {lab_pin.sym} 2920 -430 0 0 {name=l64 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2920 -400 0 0 {name=l65 sig_type=std_logic lab=vdd}
T {1.3 times side b into ib} 2990 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -800 0 0 {name=M9 L=1 W=11.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -770 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -800 0 0 {name=l67 sig_type=std_logic lab=pf}
C {lab_pin.sym} 2420 -830 0 0 {name=l68 sig_type=std_logic lab=va}
C {lab_pin.sym} 2420 -800 0 0 {name=l69 sig_type=std_logic lab=vdd}
T {floor 0.35 ig on ia} 2490 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -800 0 0 {name=M10 L=1 W=11.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 -770 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 -800 0 0 {name=l71 sig_type=std_logic lab=pf}
C {lab_pin.sym} 2920 -830 0 0 {name=l72 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2920 -800 0 0 {name=l73 sig_type=std_logic lab=vdd}
T {floor 0.35 ig on ib} 2990 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=M16 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l74 sig_type=std_logic lab=va}
C {lab_pin.sym} 2380 0 0 0 {name=l75 sig_type=std_logic lab=va}
C {lab_pin.sym} 2420 30 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l77 sig_type=std_logic lab=vss}
T {ia diode, same unit as the ig diode} 2490 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 0 0 0 {name=M17 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 0 {name=l78 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2880 0 0 0 {name=l79 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2920 30 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 0 0 0 {name=l81 sig_type=std_logic lab=vss}
T {ib diode, same unit as the ig diode} 2990 -20 0 0 0.25 0.25 {}
