v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integrator} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vdet}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vref}
C {opin.sym} -400 160 0 0 {name=p5 lab=vctl}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ibias}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R3 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {lifts ibias 0.25 V to bias the NMOS cascodes} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=M1 L=1 W=11 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l4 sig_type=std_logic lab=nb}
C {lab_pin.sym} 400 0 0 0 {name=l5 sig_type=std_logic lab=nb}
C {lab_pin.sym} 440 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {reference diode for M2} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 0 0 0 {name=M2 L=2.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l8 sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 0 0 0 {name=l9 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {W/L 1/25 of M1 for 1 uA} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=M3 L=20 W=224 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l13 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1280 30 0 0 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1280 0 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {four tail units, standard Vt like M4 and M5} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M4 L=20 W=56 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l17 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 230 0 0 {name=l18 sig_type=std_logic lab=ta}
C {lab_pin.sym} 20 200 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {tail 0.25 uA, 1120 um2, standard Vt for half the mismatch of lvt} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 200 0 0 {name=M5 L=20 W=56 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 200 0 0 {name=l21 sig_type=std_logic lab=pb}
C {lab_pin.sym} 440 230 0 0 {name=l22 sig_type=std_logic lab=tb}
C {lab_pin.sym} 440 200 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {tail 0.25 uA, 1120 um2, standard Vt for half the mismatch of lvt} 480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 200 0 0 {name=R1 W=0.35 L=675 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 170 0 0 {name=l24 sig_type=std_logic lab=ta}
C {lab_pin.sym} 840 230 0 0 {name=l25 sig_type=std_logic lab=tb}
C {lab_pin.sym} 820 200 0 0 {name=l26 sig_type=std_logic lab=vss}
T {675 k between sources, Gm near 2 uS, full switching at about 0.2 V} 900 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 200 0 0 {name=M6 L=5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 170 0 0 {name=l27 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1240 200 0 0 {name=l28 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1280 230 0 0 {name=l29 sig_type=std_logic lab=da}
C {lab_pin.sym} 1280 200 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {200 um2 input, weak inversion} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M7 L=5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l31 sig_type=std_logic lab=tb}
C {lab_pin.sym} -20 400 0 0 {name=l32 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 430 0 0 {name=l33 sig_type=std_logic lab=db}
C {lab_pin.sym} 20 400 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {200 um2 input, weak inversion} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 400 0 0 {name=M8 L=8 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 370 0 0 {name=l35 sig_type=std_logic lab=da}
C {lab_pin.sym} 400 400 0 0 {name=l36 sig_type=std_logic lab=da}
C {lab_pin.sym} 440 430 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 400 0 0 {name=l38 sig_type=std_logic lab=vss}
T {1280 um2 for offset, W/L 20 keeps da low enough for M6 at vdet 0.04 V} 480 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 400 0 0 {name=M9 L=8 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=l39 sig_type=std_logic lab=ka}
C {lab_pin.sym} 820 400 0 0 {name=l40 sig_type=std_logic lab=da}
C {lab_pin.sym} 860 430 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 400 0 0 {name=l42 sig_type=std_logic lab=vss}
T {copy of M8 into the PMOS mirror} 900 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 400 0 0 {name=M10 L=8 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 370 0 0 {name=l43 sig_type=std_logic lab=db}
C {lab_pin.sym} 1240 400 0 0 {name=l44 sig_type=std_logic lab=db}
C {lab_pin.sym} 1280 430 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 400 0 0 {name=l46 sig_type=std_logic lab=vss}
T {1280 um2 for offset, W/L 20 as M8} 1320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M11 L=8 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l47 sig_type=std_logic lab=kb}
C {lab_pin.sym} -20 600 0 0 {name=l48 sig_type=std_logic lab=db}
C {lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l50 sig_type=std_logic lab=vss}
T {copy of M10} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 600 0 0 {name=M16 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=l51 sig_type=std_logic lab=pg}
C {lab_pin.sym} 400 600 0 0 {name=l52 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 630 0 0 {name=l53 sig_type=std_logic lab=ka}
C {lab_pin.sym} 440 600 0 0 {name=l54 sig_type=std_logic lab=vss}
T {cascode, holds M9 at the drain voltage of M11} 480 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 600 0 0 {name=M17 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=l55 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 820 600 0 0 {name=l56 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 860 630 0 0 {name=l57 sig_type=std_logic lab=kb}
C {lab_pin.sym} 860 600 0 0 {name=l58 sig_type=std_logic lab=vss}
T {cascode for output resistance} 900 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=M12 L=20 W=112 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l63 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 830 0 0 {name=l64 sig_type=std_logic lab=pm}
C {lab_pin.sym} 20 800 0 0 {name=l65 sig_type=std_logic lab=vdd}
T {2240 um2 for offset, W/L 5.6 for a low Vdsat at 85 C} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 800 0 0 {name=M13 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 770 0 0 {name=l66 sig_type=std_logic lab=pm}
C {lab_pin.sym} 400 800 0 0 {name=l67 sig_type=std_logic lab=pk}
C {lab_pin.sym} 440 830 0 0 {name=l68 sig_type=std_logic lab=pg}
C {lab_pin.sym} 440 800 0 0 {name=l69 sig_type=std_logic lab=vdd}
T {wide cascode, little headroom used} 480 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 800 0 0 {name=M14 L=20 W=112 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 770 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 800 0 0 {name=l71 sig_type=std_logic lab=pg}
C {lab_pin.sym} 860 830 0 0 {name=l72 sig_type=std_logic lab=po}
C {lab_pin.sym} 860 800 0 0 {name=l73 sig_type=std_logic lab=vdd}
T {copy of M12} 900 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 800 0 0 {name=M15 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 770 0 0 {name=l74 sig_type=std_logic lab=po}
C {lab_pin.sym} 1240 800 0 0 {name=l75 sig_type=std_logic lab=pk}
C {lab_pin.sym} 1280 830 0 0 {name=l76 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1280 800 0 0 {name=l77 sig_type=std_logic lab=vdd}
T {copy of M13} 1320 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=72 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l78 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 0 1030 0 0 {name=l79 sig_type=std_logic lab=vss}
T {72 units, 130 pF, loop crossover well below the mirror and detector poles} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 240 1000 0 0 {name=C2 model=cap_mim_m3_2 W=30 L=30 MF=72 spiceprefix=X}
C {lab_pin.sym} 240 970 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 1030 0 0 {name=l89 sig_type=std_logic lab=vctl}
T {stacked over C1, 130 pF more in the same area; turned over so the shared metal 4 is vctl for both} 300 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 600 0 0 {name=MB L=1 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 600 0 0 {name=l81 sig_type=std_logic lab=pk}
C {lab_pin.sym} 1280 630 0 0 {name=l82 sig_type=std_logic lab=pk}
C {lab_pin.sym} 1280 600 0 0 {name=l83 sig_type=std_logic lab=vdd}
T {cascode gate one strong-inversion Vsg below vdd, so the room left to M14 follows the PMOS threshold} 1320 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1000 0 0 {name=MS L=2.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 970 0 0 {name=l84 sig_type=std_logic lab=pk}
C {lab_pin.sym} 400 1000 0 0 {name=l85 sig_type=std_logic lab=nb}
C {lab_pin.sym} 440 1030 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1000 0 0 {name=l87 sig_type=std_logic lab=vss}
T {copy of M2, 1 uA into MB} 480 1040 0 0 0.2 0.2 {}
