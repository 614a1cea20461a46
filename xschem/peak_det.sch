v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {peak_det} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {opin.sym} -400 160 0 0 {name=p5 lab=vdet}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ibias}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=5}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vb}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {unit x5, 0.2 V cascode gate above vb} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=M1 L=0.5 W=80 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l4 sig_type=std_logic lab=vb}
C {lab_pin.sym} 400 0 0 0 {name=l5 sig_type=std_logic lab=vb}
C {lab_pin.sym} 440 30 0 0 {name=l6 sig_type=std_logic lab=sb}
C {lab_pin.sym} 440 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {ten units, same density as the replica at 25 uA} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=R2 W=0.35 L=40 model=res_high_po spiceprefix=X mult=5}
C {lab_pin.sym} 840 -30 0 0 {name=l8 sig_type=std_logic lab=sb}
C {lab_pin.sym} 840 30 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {unit x5, so vb repeats the replica at 5x current} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 0 0 0 {name=R3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1260 30 0 0 {name=l12 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1240 0 0 0 {name=l13 sig_type=std_logic lab=vss}
T {100k with the filter caps gives the 15 MHz pole} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 230 0 0 {name=l15 sig_type=std_logic lab=fn}
C {lab_pin.sym} -20 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {100k with the filter caps gives the 15 MHz pole} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 200 0 0 {name=C1 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l17 sig_type=std_logic lab=fp}
C {lab_pin.sym} 420 230 0 0 {name=l18 sig_type=std_logic lab=fn}
T {25 fF across, 0.1 pF load per side with gates} 480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 200 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 170 0 0 {name=l19 sig_type=std_logic lab=fp}
C {lab_pin.sym} 840 230 0 0 {name=l20 sig_type=std_logic lab=gp}
T {0.5 pF, ten times the gate so little signal is lost} 900 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 200 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 170 0 0 {name=l21 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1260 230 0 0 {name=l22 sig_type=std_logic lab=gn}
T {0.5 pF, ten times the gate so little signal is lost} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R5 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l23 sig_type=std_logic lab=gp}
C {lab_pin.sym} 0 430 0 0 {name=l24 sig_type=std_logic lab=vb}
C {lab_pin.sym} -20 400 0 0 {name=l25 sig_type=std_logic lab=vss}
T {1 Meg, high-pass at 0.3 MHz and light load at 5 MHz} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 400 0 0 {name=R6 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 370 0 0 {name=l26 sig_type=std_logic lab=gn}
C {lab_pin.sym} 420 430 0 0 {name=l27 sig_type=std_logic lab=vb}
C {lab_pin.sym} 400 400 0 0 {name=l28 sig_type=std_logic lab=vss}
T {1 Meg, high-pass at 0.3 MHz and light load at 5 MHz} 480 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 400 0 0 {name=M2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=l29 sig_type=std_logic lab=d}
C {lab_pin.sym} 820 400 0 0 {name=l30 sig_type=std_logic lab=gp}
C {lab_pin.sym} 860 430 0 0 {name=l31 sig_type=std_logic lab=s}
C {lab_pin.sym} 860 400 0 0 {name=l32 sig_type=std_logic lab=vss}
T {W/L 16 keeps the pair near weak inversion} 900 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 400 0 0 {name=M3 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 370 0 0 {name=l33 sig_type=std_logic lab=d}
C {lab_pin.sym} 1240 400 0 0 {name=l34 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1280 430 0 0 {name=l35 sig_type=std_logic lab=s}
C {lab_pin.sym} 1280 400 0 0 {name=l36 sig_type=std_logic lab=vss}
T {W/L 16 keeps the pair near weak inversion} 1320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R7 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l37 sig_type=std_logic lab=s}
C {lab_pin.sym} 0 630 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l39 sig_type=std_logic lab=vss}
T {40k unit, 0.2 V at 5 uA} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 600 0 0 {name=M4 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=l40 sig_type=std_logic lab=dr}
C {lab_pin.sym} 400 600 0 0 {name=l41 sig_type=std_logic lab=vb}
C {lab_pin.sym} 440 630 0 0 {name=l42 sig_type=std_logic lab=sr}
C {lab_pin.sym} 440 600 0 0 {name=l43 sig_type=std_logic lab=vss}
T {replica half, copy of M2} 480 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 600 0 0 {name=M5 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=l44 sig_type=std_logic lab=dr}
C {lab_pin.sym} 820 600 0 0 {name=l45 sig_type=std_logic lab=vb}
C {lab_pin.sym} 860 630 0 0 {name=l46 sig_type=std_logic lab=sr}
C {lab_pin.sym} 860 600 0 0 {name=l47 sig_type=std_logic lab=vss}
T {replica half, copy of M3} 900 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 600 0 0 {name=R8 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 570 0 0 {name=l48 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1260 630 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 600 0 0 {name=l50 sig_type=std_logic lab=vss}
T {replica copy of R7} 1320 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M6 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l51 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 800 0 0 {name=l52 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 830 0 0 {name=l53 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 800 0 0 {name=l54 sig_type=std_logic lab=vss}
T {cascode, keeps the pair drain off node x} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 800 0 0 {name=M7 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 770 0 0 {name=l55 sig_type=std_logic lab=r}
C {lab_pin.sym} 400 800 0 0 {name=l56 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 830 0 0 {name=l57 sig_type=std_logic lab=dr}
C {lab_pin.sym} 440 800 0 0 {name=l58 sig_type=std_logic lab=vss}
T {cascode, copy of M6} 480 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 800 0 0 {name=R9 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 770 0 0 {name=l59 sig_type=std_logic lab=rd}
C {lab_pin.sym} 840 830 0 0 {name=l60 sig_type=std_logic lab=r}
C {lab_pin.sym} 820 800 0 0 {name=l61 sig_type=std_logic lab=vss}
T {drops 0.2 V so M8 sees the drain voltage of M9} 900 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 800 0 0 {name=M8 L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 770 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 800 0 0 {name=l63 sig_type=std_logic lab=r}
C {lab_pin.sym} 1280 830 0 0 {name=l64 sig_type=std_logic lab=rd}
C {lab_pin.sym} 1280 800 0 0 {name=l65 sig_type=std_logic lab=vdd}
T {long, low output conductance at 5 uA} 1320 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=M9 L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l67 sig_type=std_logic lab=r}
C {lab_pin.sym} 20 1030 0 0 {name=l68 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 1000 0 0 {name=l69 sig_type=std_logic lab=vdd}
T {copy of M8, sources the replica current into x} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1000 0 0 {name=M10 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 970 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1000 0 0 {name=l71 sig_type=std_logic lab=x}
C {lab_pin.sym} 440 1030 0 0 {name=l72 sig_type=std_logic lab=x}
C {lab_pin.sym} 440 1000 0 0 {name=l73 sig_type=std_logic lab=vdd}
T {W/L 1 so x sits near r at 0.5 uA} 480 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1000 0 0 {name=M11 L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 970 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1000 0 0 {name=l75 sig_type=std_logic lab=x}
C {lab_pin.sym} 860 1030 0 0 {name=l76 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 860 1000 0 0 {name=l77 sig_type=std_logic lab=vdd}
T {twice M10, output gain of 2} 900 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1000 0 0 {name=R10 W=0.35 L=440 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 970 0 0 {name=l78 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1260 1030 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1000 0 0 {name=l80 sig_type=std_logic lab=vss}
T {sets kdet near 2 against R7} 1320 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=25 MF=3 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l81 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 0 1230 0 0 {name=l82 sig_type=std_logic lab=vss}
T {three units, 4.5 pF, 2 us hold with R10} 60 1240 0 0 0.2 0.2 {}
