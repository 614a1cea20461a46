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
C {ipin.sym} -400 240 0 0 {name=p7 lab=vcref}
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
C {lab_pin.sym} 20 830 0 0 {name=l64 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 800 0 0 {name=l65 sig_type=std_logic lab=vdd}
T {2240 um2 for offset, W/L 5.6 for a low Vdsat at 85 C; diode} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 800 0 0 {name=M14 L=20 W=112 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 770 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 800 0 0 {name=l71 sig_type=std_logic lab=pg}
C {lab_pin.sym} 860 830 0 0 {name=l72 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 860 800 0 0 {name=l73 sig_type=std_logic lab=vdd}
T {copy of M12, alone on vctl: the 0.26 V left at the top end (1.36 V at fs, 85 C, 1.62 V) holds one Vdsat of 0.11 V with room, not two; L 20 keeps the output resistance} 900 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=27 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l78 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 0 1030 0 0 {name=l79 sig_type=std_logic lab=vss}
T {27 units, 48.6 pF, sized with the stacked half from the model's steps and burst over the straight law; loop crossover well below the mirror and detector poles} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 240 1000 0 0 {name=C2 model=cap_mim_m3_2 W=30 L=30 MF=27 spiceprefix=X}
C {lab_pin.sym} 240 970 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 1030 0 0 {name=l89 sig_type=std_logic lab=vctl}
T {stacked over C1, 48.6 pF more in the same area; turned over so the shared metal 4 is vctl for both} 300 1080 0 0 0.2 0.2 {}
T {output clamp at vcref - W and vcref + W, W = vref RH / RX} 0 1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1300 0 0 {name=MBN L=2.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l100 sig_type=std_logic lab=vb}
C {lab_pin.sym} -20 1300 0 0 {name=l101 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 1330 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l103 sig_type=std_logic lab=vss}
T {copy of M2, 1 uA} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1300 0 0 {name=MBP L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1270 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1300 0 0 {name=l105 sig_type=std_logic lab=vb}
C {lab_pin.sym} 440 1330 0 0 {name=l106 sig_type=std_logic lab=vb}
C {lab_pin.sym} 440 1300 0 0 {name=l107 sig_type=std_logic lab=vdd}
T {diode for the OTA tail} 480 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1300 0 0 {name=MOT L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1270 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1300 0 0 {name=l109 sig_type=std_logic lab=vb}
C {lab_pin.sym} 860 1330 0 0 {name=l110 sig_type=std_logic lab=ot}
C {lab_pin.sym} 860 1300 0 0 {name=l111 sig_type=std_logic lab=vdd}
T {OTA tail, 0.5 uA} 900 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1300 0 0 {name=MO1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 0 {name=l112 sig_type=std_logic lab=ot}
C {lab_pin.sym} 1240 1300 0 0 {name=l113 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1280 1330 0 0 {name=l114 sig_type=std_logic lab=o0}
C {lab_pin.sym} 1280 1300 0 0 {name=l115 sig_type=std_logic lab=ot}
T {OTA input on vref, standard Vt so that its source stays above the follower gate near 0.9 V; its offset moves W by the same fraction of vref} 1320 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MO2 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l116 sig_type=std_logic lab=ot}
C {lab_pin.sym} -20 1500 0 0 {name=l117 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 1530 0 0 {name=l118 sig_type=std_logic lab=o1}
C {lab_pin.sym} 20 1500 0 0 {name=l119 sig_type=std_logic lab=ot}
T {OTA input on x, matched to MO1} 60 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1500 0 0 {name=MO3 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1470 0 0 {name=l120 sig_type=std_logic lab=o0}
C {lab_pin.sym} 400 1500 0 0 {name=l121 sig_type=std_logic lab=o0}
C {lab_pin.sym} 440 1530 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1500 0 0 {name=l123 sig_type=std_logic lab=vss}
T {OTA mirror load, L 8 so the unequal drain voltages cost under 1 mV of offset} 480 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1500 0 0 {name=MO4 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1470 0 0 {name=l124 sig_type=std_logic lab=o1}
C {lab_pin.sym} 820 1500 0 0 {name=l125 sig_type=std_logic lab=o0}
C {lab_pin.sym} 860 1530 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1500 0 0 {name=l127 sig_type=std_logic lab=vss}
T {OTA mirror load, output o1} 900 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1500 0 0 {name=MCC L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1470 0 0 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1500 0 0 {name=l129 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1280 1530 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1500 0 0 {name=l131 sig_type=std_logic lab=vss}
T {about 0.9 pF on o1, the converter loop's dominant pole} 1320 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1700 0 0 {name=MXS L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l132 sig_type=std_logic lab=px}
C {lab_pin.sym} -20 1700 0 0 {name=l133 sig_type=std_logic lab=o1}
C {lab_pin.sym} 20 1730 0 0 {name=l134 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 1700 0 0 {name=l135 sig_type=std_logic lab=vss}
T {follower; the OTA holds its source at vref, so it carries vref / RX} 60 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1700 0 0 {name=MXP L=8 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1670 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1700 0 0 {name=l137 sig_type=std_logic lab=px}
C {lab_pin.sym} 440 1730 0 0 {name=l138 sig_type=std_logic lab=px}
C {lab_pin.sym} 440 1700 0 0 {name=l139 sig_type=std_logic lab=vdd}
T {I_W diode; weak inversion leaves MXS and the comparators room at slow PMOS, -40 C} 480 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1700 0 0 {name=MXN L=8 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1670 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1700 0 0 {name=l141 sig_type=std_logic lab=px}
C {lab_pin.sym} 860 1730 0 0 {name=l142 sig_type=std_logic lab=nw}
C {lab_pin.sym} 860 1700 0 0 {name=l143 sig_type=std_logic lab=vdd}
T {I_W into MWN} 900 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1700 0 0 {name=MWN L=16 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1670 0 0 {name=l144 sig_type=std_logic lab=nw}
C {lab_pin.sym} 1240 1700 0 0 {name=l145 sig_type=std_logic lab=nw}
C {lab_pin.sym} 1280 1730 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1700 0 0 {name=l147 sig_type=std_logic lab=vss}
T {reference of the I_W sinks, L 16 for output resistance} 1320 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1900 0 0 {name=MHA L=6 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1900 0 0 {name=l149 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 20 1930 0 0 {name=l150 sig_type=std_logic lab=sha}
C {lab_pin.sym} 20 1900 0 0 {name=l151 sig_type=std_logic lab=sha}
T {vctl side; own deep n-well with its body on its source, so no body effect enters W} 60 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1900 0 0 {name=MHB L=6 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1870 0 0 {name=l152 sig_type=std_logic lab=hb}
C {lab_pin.sym} 400 1900 0 0 {name=l153 sig_type=std_logic lab=vcref}
C {lab_pin.sym} 440 1930 0 0 {name=l154 sig_type=std_logic lab=shb}
C {lab_pin.sym} 440 1900 0 0 {name=l155 sig_type=std_logic lab=shb}
T {vcref side, matched to MHA; its current is the one compared} 480 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1900 0 0 {name=MHT L=16 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1870 0 0 {name=l156 sig_type=std_logic lab=shb}
C {lab_pin.sym} 820 1900 0 0 {name=l157 sig_type=std_logic lab=nw}
C {lab_pin.sym} 860 1930 0 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1900 0 0 {name=l159 sig_type=std_logic lab=vss}
T {tail 2 I_W, all on the vcref side, so I_W flows in RH when the pair balances} 900 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1900 0 0 {name=MHP1 L=8 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1870 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1900 0 0 {name=l161 sig_type=std_logic lab=hb}
C {lab_pin.sym} 1280 1930 0 0 {name=l162 sig_type=std_logic lab=hb}
C {lab_pin.sym} 1280 1900 0 0 {name=l163 sig_type=std_logic lab=vdd}
T {diode for MHB's current} 1320 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2100 0 0 {name=MHP2 L=8 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2100 0 0 {name=l165 sig_type=std_logic lab=hb}
C {lab_pin.sym} 20 2130 0 0 {name=l166 sig_type=std_logic lab=hn}
C {lab_pin.sym} 20 2100 0 0 {name=l167 sig_type=std_logic lab=vdd}
T {copy of MHB's current into hn} 60 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 2100 0 0 {name=MHR L=16 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 2070 0 0 {name=l168 sig_type=std_logic lab=hr}
C {lab_pin.sym} 400 2100 0 0 {name=l169 sig_type=std_logic lab=nw}
C {lab_pin.sym} 440 2130 0 0 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2100 0 0 {name=l171 sig_type=std_logic lab=vss}
T {I_W sink against MHP2} 480 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 2100 0 0 {name=MHRC L=6 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 2070 0 0 {name=l172 sig_type=std_logic lab=hn}
C {lab_pin.sym} 820 2100 0 0 {name=l173 sig_type=std_logic lab=vcref}
C {lab_pin.sym} 860 2130 0 0 {name=l174 sig_type=std_logic lab=hr}
C {lab_pin.sym} 860 2100 0 0 {name=l175 sig_type=std_logic lab=hr}
T {cascode on vcref holds MHR at the drain voltage of MHT; its output resistance keeps the knee sharp} 900 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2100 0 0 {name=MHP3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2070 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 2100 0 0 {name=l177 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1280 2130 0 0 {name=l178 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1280 2100 0 0 {name=l179 sig_type=std_logic lab=vdd}
T {takes I_W less MHB's current; standard Vt, so it stays off while MHP2 holds hn near vdd} 1320 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2300 0 0 {name=MHP4 L=0.5 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2270 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2300 0 0 {name=l181 sig_type=std_logic lab=hn}
C {lab_pin.sym} 20 2330 0 0 {name=l182 sig_type=std_logic lab=hk}
C {lab_pin.sym} 20 2300 0 0 {name=l183 sig_type=std_logic lab=vdd}
T {two units of MHP3} 60 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2300 0 0 {name=MHN1 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2270 0 0 {name=l184 sig_type=std_logic lab=hk}
C {lab_pin.sym} 400 2300 0 0 {name=l185 sig_type=std_logic lab=hk}
C {lab_pin.sym} 440 2330 0 0 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2300 0 0 {name=l187 sig_type=std_logic lab=vss}
T {diode of the sink} 480 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2300 0 0 {name=MHN2A L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2270 0 0 {name=l188 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 820 2300 0 0 {name=l189 sig_type=std_logic lab=hk}
C {lab_pin.sym} 860 2330 0 0 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2300 0 0 {name=l191 sig_type=std_logic lab=vss}
T {ten copies of MHN1 sink from vctl, 20 times the comparator's excess in all, so the knee spans under 10 mV} 900 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2300 0 0 {name=MHN2B L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2270 0 0 {name=l192 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1240 2300 0 0 {name=l193 sig_type=std_logic lab=hk}
C {lab_pin.sym} 1280 2330 0 0 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 2300 0 0 {name=l195 sig_type=std_logic lab=vss}
T {copy of MHN2A} 1320 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2500 0 0 {name=MHN2C L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2470 0 0 {name=l196 sig_type=std_logic lab=vctl}
C {lab_pin.sym} -20 2500 0 0 {name=l197 sig_type=std_logic lab=hk}
C {lab_pin.sym} 20 2530 0 0 {name=l198 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2500 0 0 {name=l199 sig_type=std_logic lab=vss}
T {copy of MHN2A} 60 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2500 0 0 {name=MHN2D L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2470 0 0 {name=l200 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 400 2500 0 0 {name=l201 sig_type=std_logic lab=hk}
C {lab_pin.sym} 440 2530 0 0 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2500 0 0 {name=l203 sig_type=std_logic lab=vss}
T {copy of MHN2A} 480 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2500 0 0 {name=MHN2E L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2470 0 0 {name=l204 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 820 2500 0 0 {name=l205 sig_type=std_logic lab=hk}
C {lab_pin.sym} 860 2530 0 0 {name=l206 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2500 0 0 {name=l207 sig_type=std_logic lab=vss}
T {copy of MHN2A} 900 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2500 0 0 {name=MHN2F L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2470 0 0 {name=l208 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1240 2500 0 0 {name=l209 sig_type=std_logic lab=hk}
C {lab_pin.sym} 1280 2530 0 0 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 2500 0 0 {name=l211 sig_type=std_logic lab=vss}
T {copy of MHN2A} 1320 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MHN2G L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l212 sig_type=std_logic lab=vctl}
C {lab_pin.sym} -20 2700 0 0 {name=l213 sig_type=std_logic lab=hk}
C {lab_pin.sym} 20 2730 0 0 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2700 0 0 {name=l215 sig_type=std_logic lab=vss}
T {copy of MHN2A} 60 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2700 0 0 {name=MHN2H L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2670 0 0 {name=l216 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 400 2700 0 0 {name=l217 sig_type=std_logic lab=hk}
C {lab_pin.sym} 440 2730 0 0 {name=l218 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2700 0 0 {name=l219 sig_type=std_logic lab=vss}
T {copy of MHN2A} 480 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2700 0 0 {name=MHN2I L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2670 0 0 {name=l220 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 820 2700 0 0 {name=l221 sig_type=std_logic lab=hk}
C {lab_pin.sym} 860 2730 0 0 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2700 0 0 {name=l223 sig_type=std_logic lab=vss}
T {copy of MHN2A} 900 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2700 0 0 {name=MHN2J L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2670 0 0 {name=l224 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1240 2700 0 0 {name=l225 sig_type=std_logic lab=hk}
C {lab_pin.sym} 1280 2730 0 0 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 2700 0 0 {name=l227 sig_type=std_logic lab=vss}
T {copy of MHN2A} 1320 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2900 0 0 {name=MLC L=6 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2870 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2900 0 0 {name=l229 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 20 2930 0 0 {name=l230 sig_type=std_logic lab=slc}
C {lab_pin.sym} 20 2900 0 0 {name=l231 sig_type=std_logic lab=slc}
T {vctl side; own deep n-well with its body on its source} 60 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 2900 0 0 {name=MLD L=6 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 2870 0 0 {name=l232 sig_type=std_logic lab=lb}
C {lab_pin.sym} 400 2900 0 0 {name=l233 sig_type=std_logic lab=vcref}
C {lab_pin.sym} 440 2930 0 0 {name=l234 sig_type=std_logic lab=sld}
C {lab_pin.sym} 440 2900 0 0 {name=l235 sig_type=std_logic lab=sld}
T {vcref side, matched to MLC; its current is the one compared} 480 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 2900 0 0 {name=MLT L=16 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 2870 0 0 {name=l236 sig_type=std_logic lab=slc}
C {lab_pin.sym} 820 2900 0 0 {name=l237 sig_type=std_logic lab=nw}
C {lab_pin.sym} 860 2930 0 0 {name=l238 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2900 0 0 {name=l239 sig_type=std_logic lab=vss}
T {tail 2 I_W, all on the vctl side} 900 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 2900 0 0 {name=MLP0 L=8 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 2870 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 2900 0 0 {name=l241 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1280 2930 0 0 {name=l242 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1280 2900 0 0 {name=l243 sig_type=std_logic lab=vdd}
T {diode for MLD's current} 1320 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3100 0 0 {name=MLP3 L=8 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3070 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 3100 0 0 {name=l245 sig_type=std_logic lab=lb}
C {lab_pin.sym} 20 3130 0 0 {name=l246 sig_type=std_logic lab=ln}
C {lab_pin.sym} 20 3100 0 0 {name=l247 sig_type=std_logic lab=vdd}
T {copy of MLD's current into ln} 60 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 3100 0 0 {name=MLR L=16 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 3070 0 0 {name=l248 sig_type=std_logic lab=lr}
C {lab_pin.sym} 400 3100 0 0 {name=l249 sig_type=std_logic lab=nw}
C {lab_pin.sym} 440 3130 0 0 {name=l250 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 3100 0 0 {name=l251 sig_type=std_logic lab=vss}
T {I_W sink against MLP3} 480 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 3100 0 0 {name=MLRC L=6 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 3070 0 0 {name=l252 sig_type=std_logic lab=ln}
C {lab_pin.sym} 820 3100 0 0 {name=l253 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 860 3130 0 0 {name=l254 sig_type=std_logic lab=lr}
C {lab_pin.sym} 860 3100 0 0 {name=l255 sig_type=std_logic lab=lr}
T {cascode on vctl holds MLR at the drain voltage of MLT} 900 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3100 0 0 {name=MLN1C L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3070 0 0 {name=l256 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1240 3100 0 0 {name=l257 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1280 3130 0 0 {name=l258 sig_type=std_logic lab=lm}
C {lab_pin.sym} 1280 3100 0 0 {name=l259 sig_type=std_logic lab=vss}
T {stacked diodes take MLD's current above I_W; two Vgs keep MLRC saturated at the knee} 1320 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3300 0 0 {name=MLN1 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3270 0 0 {name=l260 sig_type=std_logic lab=lm}
C {lab_pin.sym} -20 3300 0 0 {name=l261 sig_type=std_logic lab=lm}
C {lab_pin.sym} 20 3330 0 0 {name=l262 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3300 0 0 {name=l263 sig_type=std_logic lab=vss}
T {lower diode} 60 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3300 0 0 {name=MLN2CA L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3270 0 0 {name=l264 sig_type=std_logic lab=lk}
C {lab_pin.sym} 400 3300 0 0 {name=l265 sig_type=std_logic lab=ln}
C {lab_pin.sym} 440 3330 0 0 {name=l266 sig_type=std_logic lab=lo}
C {lab_pin.sym} 440 3300 0 0 {name=l267 sig_type=std_logic lab=vss}
T {two copies of MLN1C} 480 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3300 0 0 {name=MLN2CB L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3270 0 0 {name=l268 sig_type=std_logic lab=lk}
C {lab_pin.sym} 820 3300 0 0 {name=l269 sig_type=std_logic lab=ln}
C {lab_pin.sym} 860 3330 0 0 {name=l270 sig_type=std_logic lab=lo}
C {lab_pin.sym} 860 3300 0 0 {name=l271 sig_type=std_logic lab=vss}
T {copy of MLN2CA} 900 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3300 0 0 {name=MLN2A L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3270 0 0 {name=l272 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1240 3300 0 0 {name=l273 sig_type=std_logic lab=lm}
C {lab_pin.sym} 1280 3330 0 0 {name=l274 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 3300 0 0 {name=l275 sig_type=std_logic lab=vss}
T {two copies of MLN1} 1320 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3500 0 0 {name=MLN2B L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3470 0 0 {name=l276 sig_type=std_logic lab=lo}
C {lab_pin.sym} -20 3500 0 0 {name=l277 sig_type=std_logic lab=lm}
C {lab_pin.sym} 20 3530 0 0 {name=l278 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3500 0 0 {name=l279 sig_type=std_logic lab=vss}
T {copy of MLN2A} 60 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3500 0 0 {name=MLP1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3470 0 0 {name=l280 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 3500 0 0 {name=l281 sig_type=std_logic lab=lk}
C {lab_pin.sym} 440 3530 0 0 {name=l282 sig_type=std_logic lab=lk}
C {lab_pin.sym} 440 3500 0 0 {name=l283 sig_type=std_logic lab=vdd}
T {diode of the source} 480 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3500 0 0 {name=MLP2A L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3470 0 0 {name=l284 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 3500 0 0 {name=l285 sig_type=std_logic lab=lk}
C {lab_pin.sym} 860 3530 0 0 {name=l286 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 860 3500 0 0 {name=l287 sig_type=std_logic lab=vdd}
T {ten copies of MLP1 source into vctl, 20 times the comparator's excess in all} 900 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 3500 0 0 {name=MLP2B L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3470 0 0 {name=l288 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 3500 0 0 {name=l289 sig_type=std_logic lab=lk}
C {lab_pin.sym} 1280 3530 0 0 {name=l290 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1280 3500 0 0 {name=l291 sig_type=std_logic lab=vdd}
T {copy of MLP2A} 1320 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3700 0 0 {name=MLP2C L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3670 0 0 {name=l292 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 3700 0 0 {name=l293 sig_type=std_logic lab=lk}
C {lab_pin.sym} 20 3730 0 0 {name=l294 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 20 3700 0 0 {name=l295 sig_type=std_logic lab=vdd}
T {copy of MLP2A} 60 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3700 0 0 {name=MLP2D L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3670 0 0 {name=l296 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 3700 0 0 {name=l297 sig_type=std_logic lab=lk}
C {lab_pin.sym} 440 3730 0 0 {name=l298 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 440 3700 0 0 {name=l299 sig_type=std_logic lab=vdd}
T {copy of MLP2A} 480 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3700 0 0 {name=MLP2E L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3670 0 0 {name=l300 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 3700 0 0 {name=l301 sig_type=std_logic lab=lk}
C {lab_pin.sym} 860 3730 0 0 {name=l302 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 860 3700 0 0 {name=l303 sig_type=std_logic lab=vdd}
T {copy of MLP2A} 900 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 3700 0 0 {name=MLP2F L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3670 0 0 {name=l304 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 3700 0 0 {name=l305 sig_type=std_logic lab=lk}
C {lab_pin.sym} 1280 3730 0 0 {name=l306 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1280 3700 0 0 {name=l307 sig_type=std_logic lab=vdd}
T {copy of MLP2A} 1320 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3900 0 0 {name=MLP2G L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3870 0 0 {name=l308 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 3900 0 0 {name=l309 sig_type=std_logic lab=lk}
C {lab_pin.sym} 20 3930 0 0 {name=l310 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 20 3900 0 0 {name=l311 sig_type=std_logic lab=vdd}
T {copy of MLP2A} 60 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3900 0 0 {name=MLP2H L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3870 0 0 {name=l312 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 3900 0 0 {name=l313 sig_type=std_logic lab=lk}
C {lab_pin.sym} 440 3930 0 0 {name=l314 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 440 3900 0 0 {name=l315 sig_type=std_logic lab=vdd}
T {copy of MLP2A} 480 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3900 0 0 {name=MLP2I L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3870 0 0 {name=l316 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 3900 0 0 {name=l317 sig_type=std_logic lab=lk}
C {lab_pin.sym} 860 3930 0 0 {name=l318 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 860 3900 0 0 {name=l319 sig_type=std_logic lab=vdd}
T {copy of MLP2A} 900 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 3900 0 0 {name=MLP2J L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3870 0 0 {name=l320 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 3900 0 0 {name=l321 sig_type=std_logic lab=lk}
C {lab_pin.sym} 1280 3930 0 0 {name=l322 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1280 3900 0 0 {name=l323 sig_type=std_logic lab=vdd}
T {copy of MLP2A} 1320 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 4100 0 0 {name=RX W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 4070 0 0 {name=l324 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 4130 0 0 {name=l325 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 4100 0 0 {name=l326 sig_type=std_logic lab=vss}
T {about 200 kOhm; vref across it sets I_W near 2 uA} 60 4140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 4100 0 0 {name=RH W=0.35 L=122 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 4070 0 0 {name=l327 sig_type=std_logic lab=shb}
C {lab_pin.sym} 420 4130 0 0 {name=l328 sig_type=std_logic lab=sha}
C {lab_pin.sym} 400 4100 0 0 {name=l329 sig_type=std_logic lab=vss}
T {W = I_W RH = vref RH / RX, a ratio of like resistors} 480 4140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 4100 0 0 {name=RL W=0.35 L=122 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 4070 0 0 {name=l330 sig_type=std_logic lab=slc}
C {lab_pin.sym} 840 4130 0 0 {name=l331 sig_type=std_logic lab=sld}
C {lab_pin.sym} 820 4100 0 0 {name=l332 sig_type=std_logic lab=vss}
T {as RH} 900 4140 0 0 0.2 0.2 {}
