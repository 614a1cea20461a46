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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MB L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {diode for the 25 uA from bias_cgm, L 2 like its copies} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=MNB L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {0.4 of MB, 10 uA into MPB} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=MPB L=8 W=13.2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=pb}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {same density as MP and MQ, long for matching} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=MQR L=8 W=6.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {half of MPB, 5 uA down the replica} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RC W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l17 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 0 230 0 0 {name=l18 sig_type=std_logic lab=vb}
C {lab_pin.sym} -20 200 0 0 {name=l19 sig_type=std_logic lab=vss}
T {65k, vcg 0.33 V above vb} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 200 0 0 {name=MR L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l20 sig_type=std_logic lab=vb}
C {lab_pin.sym} 400 200 0 0 {name=l21 sig_type=std_logic lab=vb}
C {lab_pin.sym} 440 230 0 0 {name=l22 sig_type=std_logic lab=xr}
C {lab_pin.sym} 440 200 0 0 {name=l23 sig_type=std_logic lab=vss}
T {M1 at 5 uA and equal density, so xr repeats xp} 480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 200 0 0 {name=RX W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 170 0 0 {name=l24 sig_type=std_logic lab=xr}
C {lab_pin.sym} 840 230 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l26 sig_type=std_logic lab=vss}
T {70k, puts xp near 0.35 V} 900 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 200 0 0 {name=R3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 170 0 0 {name=l27 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1260 230 0 0 {name=l28 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1240 200 0 0 {name=l29 sig_type=std_logic lab=vss}
T {100k with the filter caps gives the 15 MHz pole} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 430 0 0 {name=l31 sig_type=std_logic lab=fn}
C {lab_pin.sym} -20 400 0 0 {name=l32 sig_type=std_logic lab=vss}
T {100k with the filter caps gives the 15 MHz pole} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 400 0 0 {name=C1 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l33 sig_type=std_logic lab=fp}
C {lab_pin.sym} 420 430 0 0 {name=l34 sig_type=std_logic lab=fn}
T {25 fF across, 0.1 pF load per side with the gates} 480 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 400 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 370 0 0 {name=l35 sig_type=std_logic lab=fp}
C {lab_pin.sym} 840 430 0 0 {name=l36 sig_type=std_logic lab=gp}
T {0.5 pF, large against the follower gate} 900 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 400 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 370 0 0 {name=l37 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1260 430 0 0 {name=l38 sig_type=std_logic lab=gn}
T {0.5 pF, large against the follower gate} 1320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R5 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l39 sig_type=std_logic lab=gp}
C {lab_pin.sym} 0 630 0 0 {name=l40 sig_type=std_logic lab=vb}
C {lab_pin.sym} -20 600 0 0 {name=l41 sig_type=std_logic lab=vss}
T {1 Meg, high-pass at 0.3 MHz and light load at 5 MHz} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 600 0 0 {name=R6 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 570 0 0 {name=l42 sig_type=std_logic lab=gn}
C {lab_pin.sym} 420 630 0 0 {name=l43 sig_type=std_logic lab=vb}
C {lab_pin.sym} 400 600 0 0 {name=l44 sig_type=std_logic lab=vss}
T {1 Meg, high-pass at 0.3 MHz and light load at 5 MHz} 480 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 600 0 0 {name=MPp L=8 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l46 sig_type=std_logic lab=pb}
C {lab_pin.sym} 860 630 0 0 {name=l47 sig_type=std_logic lab=ap}
C {lab_pin.sym} 860 600 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {12 uA follower current, area for matching with MQp} 900 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 600 0 0 {name=M1p L=1 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=l49 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1240 600 0 0 {name=l50 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1280 630 0 0 {name=l51 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1280 600 0 0 {name=l52 sig_type=std_logic lab=vss}
T {follower at constant 12 uA, so x tracks g} 1320 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M2p L=2 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l53 sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 800 0 0 {name=l54 sig_type=std_logic lab=ap}
C {lab_pin.sym} 20 830 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l56 sig_type=std_logic lab=vss}
T {regular Vt lifts a for M1 headroom, area for matching with M4p} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=M4p L=2 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 770 0 0 {name=l57 sig_type=std_logic lab=zp}
C {lab_pin.sym} 400 800 0 0 {name=l58 sig_type=std_logic lab=ap}
C {lab_pin.sym} 440 830 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 800 0 0 {name=l60 sig_type=std_logic lab=vss}
T {copy of M2p} 480 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 800 0 0 {name=MKp L=1 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 770 0 0 {name=l61 sig_type=std_logic lab=yp}
C {lab_pin.sym} 820 800 0 0 {name=l62 sig_type=std_logic lab=vb}
C {lab_pin.sym} 860 830 0 0 {name=l63 sig_type=std_logic lab=zp}
C {lab_pin.sym} 860 800 0 0 {name=l64 sig_type=std_logic lab=vss}
T {copy of M1, holds z at x so M4 sees the Vds of M2} 900 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 800 0 0 {name=MQp L=8 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 770 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 800 0 0 {name=l66 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1280 830 0 0 {name=l67 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1280 800 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {replica of the 12 uA in M2 at rest} 1320 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MSp L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l69 sig_type=std_logic lab=d}
C {lab_pin.sym} -20 1000 0 0 {name=l70 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 20 1030 0 0 {name=l71 sig_type=std_logic lab=yp}
C {lab_pin.sym} 20 1000 0 0 {name=l72 sig_type=std_logic lab=vss}
T {small, keeps node y light} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1000 0 0 {name=MPn L=8 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 970 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1000 0 0 {name=l74 sig_type=std_logic lab=pb}
C {lab_pin.sym} 440 1030 0 0 {name=l75 sig_type=std_logic lab=an}
C {lab_pin.sym} 440 1000 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {12 uA follower current, area for matching with MQn} 480 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1000 0 0 {name=M1n L=1 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 970 0 0 {name=l77 sig_type=std_logic lab=an}
C {lab_pin.sym} 820 1000 0 0 {name=l78 sig_type=std_logic lab=gn}
C {lab_pin.sym} 860 1030 0 0 {name=l79 sig_type=std_logic lab=xn}
C {lab_pin.sym} 860 1000 0 0 {name=l80 sig_type=std_logic lab=vss}
T {follower at constant 12 uA, so x tracks g} 900 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1000 0 0 {name=M2n L=2 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 970 0 0 {name=l81 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1240 1000 0 0 {name=l82 sig_type=std_logic lab=an}
C {lab_pin.sym} 1280 1030 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1000 0 0 {name=l84 sig_type=std_logic lab=vss}
T {regular Vt lifts a for M1 headroom, area for matching with M4n} 1320 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M4n L=2 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l85 sig_type=std_logic lab=zn}
C {lab_pin.sym} -20 1200 0 0 {name=l86 sig_type=std_logic lab=an}
C {lab_pin.sym} 20 1230 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l88 sig_type=std_logic lab=vss}
T {copy of M2n} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1200 0 0 {name=MKn L=1 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1170 0 0 {name=l89 sig_type=std_logic lab=yn}
C {lab_pin.sym} 400 1200 0 0 {name=l90 sig_type=std_logic lab=vb}
C {lab_pin.sym} 440 1230 0 0 {name=l91 sig_type=std_logic lab=zn}
C {lab_pin.sym} 440 1200 0 0 {name=l92 sig_type=std_logic lab=vss}
T {copy of M1, holds z at x so M4 sees the Vds of M2} 480 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1200 0 0 {name=MQn L=8 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1170 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1200 0 0 {name=l94 sig_type=std_logic lab=pb}
C {lab_pin.sym} 860 1230 0 0 {name=l95 sig_type=std_logic lab=yn}
C {lab_pin.sym} 860 1200 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {replica of the 12 uA in M2 at rest} 900 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1200 0 0 {name=MSn L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 0 {name=l97 sig_type=std_logic lab=d}
C {lab_pin.sym} 1240 1200 0 0 {name=l98 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 1280 1230 0 0 {name=l99 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1280 1200 0 0 {name=l100 sig_type=std_logic lab=vss}
T {small, keeps node y light} 1320 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=RDEG W=1.41 L=80.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1370 0 0 {name=l101 sig_type=std_logic lab=xp}
C {lab_pin.sym} 0 1430 0 0 {name=l102 sig_type=std_logic lab=xn}
C {lab_pin.sym} -20 1400 0 0 {name=l103 sig_type=std_logic lab=vss}
T {18.5k, about 8 uA peak at 200 mV} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1400 0 0 {name=MD L=4 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1370 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1400 0 0 {name=l105 sig_type=std_logic lab=d}
C {lab_pin.sym} 440 1430 0 0 {name=l106 sig_type=std_logic lab=d}
C {lab_pin.sym} 440 1400 0 0 {name=l107 sig_type=std_logic lab=vdd}
T {three units, shared by both halves} 480 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1400 0 0 {name=MO L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1370 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1400 0 0 {name=l109 sig_type=std_logic lab=d}
C {lab_pin.sym} 860 1430 0 0 {name=l110 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 860 1400 0 0 {name=l111 sig_type=std_logic lab=vdd}
T {one unit, output at a third} 900 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1400 0 0 {name=ROUT W=1.41 L=1097.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1370 0 0 {name=l112 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1260 1430 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1400 0 0 {name=l114 sig_type=std_logic lab=vss}
T {253k, sets kdet 2 against RDEG} 1320 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=CH model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l115 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 0 1630 0 0 {name=l116 sig_type=std_logic lab=vss}
T {four units, 7.6 pF, 1.9 us hold with ROUT} 60 1640 0 0 0.2 0.2 {}
