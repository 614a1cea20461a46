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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=MQR L=8 W=3.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {one finger of MPB, 2.5 uA down the replica} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RC W=0.35 L=140 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l17 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 0 230 0 0 {name=l18 sig_type=std_logic lab=vb}
C {lab_pin.sym} -20 200 0 0 {name=l19 sig_type=std_logic lab=vss}
T {140k, vcg 0.35 V above vb} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 200 0 0 {name=MR L=1 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l20 sig_type=std_logic lab=vb}
C {lab_pin.sym} 400 200 0 0 {name=l21 sig_type=std_logic lab=vb}
C {lab_pin.sym} 440 230 0 0 {name=l22 sig_type=std_logic lab=xr}
C {lab_pin.sym} 440 200 0 0 {name=l23 sig_type=std_logic lab=xr}
T {M1 density at 2.5 uA, body on its source like M1, so xr repeats xp} 480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 200 0 0 {name=RX W=0.35 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 170 0 0 {name=l24 sig_type=std_logic lab=xr}
C {lab_pin.sym} 840 230 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l26 sig_type=std_logic lab=vss}
T {40k, with RXA puts xr at a third of ar plus 70 mV} 900 240 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 400 0 0 {name=C1 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l33 sig_type=std_logic lab=fp}
C {lab_pin.sym} 420 430 0 0 {name=l34 sig_type=std_logic lab=fn}
T {31 fF across, 0.1 pF load per side with the gates, centres kdet on 2} 480 440 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1280 600 0 0 {name=l52 sig_type=std_logic lab=xp}
T {follower at constant 12 uA, body on its source in deep n-well, so x tracks g whole} 1320 640 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 860 800 0 0 {name=l64 sig_type=std_logic lab=zp}
T {copy of M1 with its body, holds z at x so M4 sees the Vds of M2} 900 840 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 860 1000 0 0 {name=l80 sig_type=std_logic lab=xn}
T {follower at constant 12 uA, body on its source in deep n-well, so x tracks g whole} 900 1040 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 440 1200 0 0 {name=l92 sig_type=std_logic lab=zn}
T {copy of M1 with its body, holds z at x so M4 sees the Vds of M2} 480 1240 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1400 0 0 {name=MD L=8 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1370 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1400 0 0 {name=l105 sig_type=std_logic lab=d}
C {lab_pin.sym} 440 1430 0 0 {name=l106 sig_type=std_logic lab=d}
C {lab_pin.sym} 440 1400 0 0 {name=l107 sig_type=std_logic lab=vdd}
T {three units, shared by both halves, L 8 to hold the ratio against vdd} 480 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1400 0 0 {name=MO L=8 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1370 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1400 0 0 {name=l109 sig_type=std_logic lab=d}
C {lab_pin.sym} 860 1430 0 0 {name=l110 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 860 1400 0 0 {name=l111 sig_type=std_logic lab=vdd}
T {one unit, output at a third} 900 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=CH model=cap_mim_m3_1 W=27.3 L=27.3 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l115 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 0 1630 0 0 {name=l116 sig_type=std_logic lab=vss}
T {four units, 6.3 pF, 2 us hold with ROUT} 60 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1600 0 0 {name=MQA L=8 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1570 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1600 0 0 {name=l118 sig_type=std_logic lab=pb}
C {lab_pin.sym} 440 1630 0 0 {name=l119 sig_type=std_logic lab=ar}
C {lab_pin.sym} 440 1600 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {follower current, 12 uA into MA and RXA} 480 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1600 0 0 {name=MA L=2 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1570 0 0 {name=l121 sig_type=std_logic lab=ar}
C {lab_pin.sym} 820 1600 0 0 {name=l122 sig_type=std_logic lab=ar}
C {lab_pin.sym} 860 1630 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1600 0 0 {name=l124 sig_type=std_logic lab=vss}
T {M2 fingers and density at about 8 uA, so ar repeats a at rest} 900 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1600 0 0 {name=RXA W=0.35 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1570 0 0 {name=l125 sig_type=std_logic lab=ar}
C {lab_pin.sym} 1260 1630 0 0 {name=l126 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1240 1600 0 0 {name=l127 sig_type=std_logic lab=vss}
T {84k, ties xr to the Vgs of M2, which falls with heat as I R rises} 1320 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=RDEG1 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1770 0 0 {name=l300 sig_type=std_logic lab=xp}
C {lab_pin.sym} 0 1830 0 0 {name=l301 sig_type=std_logic lab=xd1}
C {lab_pin.sym} -20 1800 0 0 {name=l302 sig_type=std_logic lab=vss}
T {7k unit, four make 28k, 7 uA peak at 200 mV against the 12 uA follower current} 60 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 1800 0 0 {name=RDEG2 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 1770 0 0 {name=l303 sig_type=std_logic lab=xd1}
C {lab_pin.sym} 420 1830 0 0 {name=l304 sig_type=std_logic lab=xd2}
C {lab_pin.sym} 400 1800 0 0 {name=l305 sig_type=std_logic lab=vss}
T {unit of RDEG} 480 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1800 0 0 {name=RDEG3 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1770 0 0 {name=l306 sig_type=std_logic lab=xd2}
C {lab_pin.sym} 840 1830 0 0 {name=l307 sig_type=std_logic lab=xd3}
C {lab_pin.sym} 820 1800 0 0 {name=l308 sig_type=std_logic lab=vss}
T {unit of RDEG} 900 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1800 0 0 {name=RDEG4 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1770 0 0 {name=l309 sig_type=std_logic lab=xd3}
C {lab_pin.sym} 1260 1830 0 0 {name=l310 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1240 1800 0 0 {name=l311 sig_type=std_logic lab=vss}
T {unit of RDEG} 1320 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 2000 0 0 {name=ROUT1 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1970 0 0 {name=l312 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1680 2030 0 0 {name=l313 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1660 2000 0 0 {name=l314 sig_type=std_logic lab=vss}
T {45 units against the four of RDEG set kdet 2 as a count of like resistors} 1740 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 2000 0 0 {name=ROUT2 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1970 0 0 {name=l315 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2100 2030 0 0 {name=l316 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2080 2000 0 0 {name=l317 sig_type=std_logic lab=vss}
T {unit of ROUT} 2160 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 2000 0 0 {name=ROUT3 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2520 1970 0 0 {name=l318 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2520 2030 0 0 {name=l319 sig_type=std_logic lab=o3}
C {lab_pin.sym} 2500 2000 0 0 {name=l320 sig_type=std_logic lab=vss}
T {unit of ROUT} 2580 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2940 2000 0 0 {name=ROUT4 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2940 1970 0 0 {name=l321 sig_type=std_logic lab=o3}
C {lab_pin.sym} 2940 2030 0 0 {name=l322 sig_type=std_logic lab=o4}
C {lab_pin.sym} 2920 2000 0 0 {name=l323 sig_type=std_logic lab=vss}
T {unit of ROUT} 3000 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3360 2000 0 0 {name=ROUT5 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3360 1970 0 0 {name=l324 sig_type=std_logic lab=o4}
C {lab_pin.sym} 3360 2030 0 0 {name=l325 sig_type=std_logic lab=o5}
C {lab_pin.sym} 3340 2000 0 0 {name=l326 sig_type=std_logic lab=vss}
T {unit of ROUT} 3420 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3780 2000 0 0 {name=ROUT6 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3780 1970 0 0 {name=l327 sig_type=std_logic lab=o5}
C {lab_pin.sym} 3780 2030 0 0 {name=l328 sig_type=std_logic lab=o6}
C {lab_pin.sym} 3760 2000 0 0 {name=l329 sig_type=std_logic lab=vss}
T {unit of ROUT} 3840 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 2200 0 0 {name=ROUT7 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 2170 0 0 {name=l330 sig_type=std_logic lab=o6}
C {lab_pin.sym} 1680 2230 0 0 {name=l331 sig_type=std_logic lab=o7}
C {lab_pin.sym} 1660 2200 0 0 {name=l332 sig_type=std_logic lab=vss}
T {unit of ROUT} 1740 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 2200 0 0 {name=ROUT8 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 2170 0 0 {name=l333 sig_type=std_logic lab=o7}
C {lab_pin.sym} 2100 2230 0 0 {name=l334 sig_type=std_logic lab=o8}
C {lab_pin.sym} 2080 2200 0 0 {name=l335 sig_type=std_logic lab=vss}
T {unit of ROUT} 2160 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 2200 0 0 {name=ROUT9 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2520 2170 0 0 {name=l336 sig_type=std_logic lab=o8}
C {lab_pin.sym} 2520 2230 0 0 {name=l337 sig_type=std_logic lab=o9}
C {lab_pin.sym} 2500 2200 0 0 {name=l338 sig_type=std_logic lab=vss}
T {unit of ROUT} 2580 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2940 2200 0 0 {name=ROUT10 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2940 2170 0 0 {name=l339 sig_type=std_logic lab=o9}
C {lab_pin.sym} 2940 2230 0 0 {name=l340 sig_type=std_logic lab=o10}
C {lab_pin.sym} 2920 2200 0 0 {name=l341 sig_type=std_logic lab=vss}
T {unit of ROUT} 3000 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3360 2200 0 0 {name=ROUT11 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3360 2170 0 0 {name=l342 sig_type=std_logic lab=o10}
C {lab_pin.sym} 3360 2230 0 0 {name=l343 sig_type=std_logic lab=o11}
C {lab_pin.sym} 3340 2200 0 0 {name=l344 sig_type=std_logic lab=vss}
T {unit of ROUT} 3420 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3780 2200 0 0 {name=ROUT12 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3780 2170 0 0 {name=l345 sig_type=std_logic lab=o11}
C {lab_pin.sym} 3780 2230 0 0 {name=l346 sig_type=std_logic lab=o12}
C {lab_pin.sym} 3760 2200 0 0 {name=l347 sig_type=std_logic lab=vss}
T {unit of ROUT} 3840 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 2400 0 0 {name=ROUT13 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 2370 0 0 {name=l348 sig_type=std_logic lab=o12}
C {lab_pin.sym} 1680 2430 0 0 {name=l349 sig_type=std_logic lab=o13}
C {lab_pin.sym} 1660 2400 0 0 {name=l350 sig_type=std_logic lab=vss}
T {unit of ROUT} 1740 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 2400 0 0 {name=ROUT14 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 2370 0 0 {name=l351 sig_type=std_logic lab=o13}
C {lab_pin.sym} 2100 2430 0 0 {name=l352 sig_type=std_logic lab=o14}
C {lab_pin.sym} 2080 2400 0 0 {name=l353 sig_type=std_logic lab=vss}
T {unit of ROUT} 2160 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 2400 0 0 {name=ROUT15 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2520 2370 0 0 {name=l354 sig_type=std_logic lab=o14}
C {lab_pin.sym} 2520 2430 0 0 {name=l355 sig_type=std_logic lab=o15}
C {lab_pin.sym} 2500 2400 0 0 {name=l356 sig_type=std_logic lab=vss}
T {unit of ROUT} 2580 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2940 2400 0 0 {name=ROUT16 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2940 2370 0 0 {name=l357 sig_type=std_logic lab=o15}
C {lab_pin.sym} 2940 2430 0 0 {name=l358 sig_type=std_logic lab=o16}
C {lab_pin.sym} 2920 2400 0 0 {name=l359 sig_type=std_logic lab=vss}
T {unit of ROUT} 3000 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3360 2400 0 0 {name=ROUT17 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3360 2370 0 0 {name=l360 sig_type=std_logic lab=o16}
C {lab_pin.sym} 3360 2430 0 0 {name=l361 sig_type=std_logic lab=o17}
C {lab_pin.sym} 3340 2400 0 0 {name=l362 sig_type=std_logic lab=vss}
T {unit of ROUT} 3420 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3780 2400 0 0 {name=ROUT18 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3780 2370 0 0 {name=l363 sig_type=std_logic lab=o17}
C {lab_pin.sym} 3780 2430 0 0 {name=l364 sig_type=std_logic lab=o18}
C {lab_pin.sym} 3760 2400 0 0 {name=l365 sig_type=std_logic lab=vss}
T {unit of ROUT} 3840 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 2600 0 0 {name=ROUT19 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 2570 0 0 {name=l366 sig_type=std_logic lab=o18}
C {lab_pin.sym} 1680 2630 0 0 {name=l367 sig_type=std_logic lab=o19}
C {lab_pin.sym} 1660 2600 0 0 {name=l368 sig_type=std_logic lab=vss}
T {unit of ROUT} 1740 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 2600 0 0 {name=ROUT20 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 2570 0 0 {name=l369 sig_type=std_logic lab=o19}
C {lab_pin.sym} 2100 2630 0 0 {name=l370 sig_type=std_logic lab=o20}
C {lab_pin.sym} 2080 2600 0 0 {name=l371 sig_type=std_logic lab=vss}
T {unit of ROUT} 2160 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 2600 0 0 {name=ROUT21 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2520 2570 0 0 {name=l372 sig_type=std_logic lab=o20}
C {lab_pin.sym} 2520 2630 0 0 {name=l373 sig_type=std_logic lab=o21}
C {lab_pin.sym} 2500 2600 0 0 {name=l374 sig_type=std_logic lab=vss}
T {unit of ROUT} 2580 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2940 2600 0 0 {name=ROUT22 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2940 2570 0 0 {name=l375 sig_type=std_logic lab=o21}
C {lab_pin.sym} 2940 2630 0 0 {name=l376 sig_type=std_logic lab=o22}
C {lab_pin.sym} 2920 2600 0 0 {name=l377 sig_type=std_logic lab=vss}
T {unit of ROUT} 3000 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3360 2600 0 0 {name=ROUT23 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3360 2570 0 0 {name=l378 sig_type=std_logic lab=o22}
C {lab_pin.sym} 3360 2630 0 0 {name=l379 sig_type=std_logic lab=o23}
C {lab_pin.sym} 3340 2600 0 0 {name=l380 sig_type=std_logic lab=vss}
T {unit of ROUT} 3420 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3780 2600 0 0 {name=ROUT24 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3780 2570 0 0 {name=l381 sig_type=std_logic lab=o23}
C {lab_pin.sym} 3780 2630 0 0 {name=l382 sig_type=std_logic lab=o24}
C {lab_pin.sym} 3760 2600 0 0 {name=l383 sig_type=std_logic lab=vss}
T {unit of ROUT} 3840 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 2800 0 0 {name=ROUT25 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 2770 0 0 {name=l384 sig_type=std_logic lab=o24}
C {lab_pin.sym} 1680 2830 0 0 {name=l385 sig_type=std_logic lab=o25}
C {lab_pin.sym} 1660 2800 0 0 {name=l386 sig_type=std_logic lab=vss}
T {unit of ROUT} 1740 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 2800 0 0 {name=ROUT26 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 2770 0 0 {name=l387 sig_type=std_logic lab=o25}
C {lab_pin.sym} 2100 2830 0 0 {name=l388 sig_type=std_logic lab=o26}
C {lab_pin.sym} 2080 2800 0 0 {name=l389 sig_type=std_logic lab=vss}
T {unit of ROUT} 2160 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 2800 0 0 {name=ROUT27 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2520 2770 0 0 {name=l390 sig_type=std_logic lab=o26}
C {lab_pin.sym} 2520 2830 0 0 {name=l391 sig_type=std_logic lab=o27}
C {lab_pin.sym} 2500 2800 0 0 {name=l392 sig_type=std_logic lab=vss}
T {unit of ROUT} 2580 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2940 2800 0 0 {name=ROUT28 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2940 2770 0 0 {name=l393 sig_type=std_logic lab=o27}
C {lab_pin.sym} 2940 2830 0 0 {name=l394 sig_type=std_logic lab=o28}
C {lab_pin.sym} 2920 2800 0 0 {name=l395 sig_type=std_logic lab=vss}
T {unit of ROUT} 3000 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3360 2800 0 0 {name=ROUT29 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3360 2770 0 0 {name=l396 sig_type=std_logic lab=o28}
C {lab_pin.sym} 3360 2830 0 0 {name=l397 sig_type=std_logic lab=o29}
C {lab_pin.sym} 3340 2800 0 0 {name=l398 sig_type=std_logic lab=vss}
T {unit of ROUT} 3420 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3780 2800 0 0 {name=ROUT30 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3780 2770 0 0 {name=l399 sig_type=std_logic lab=o29}
C {lab_pin.sym} 3780 2830 0 0 {name=l400 sig_type=std_logic lab=o30}
C {lab_pin.sym} 3760 2800 0 0 {name=l401 sig_type=std_logic lab=vss}
T {unit of ROUT} 3840 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 3000 0 0 {name=ROUT31 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 2970 0 0 {name=l402 sig_type=std_logic lab=o30}
C {lab_pin.sym} 1680 3030 0 0 {name=l403 sig_type=std_logic lab=o31}
C {lab_pin.sym} 1660 3000 0 0 {name=l404 sig_type=std_logic lab=vss}
T {unit of ROUT} 1740 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 3000 0 0 {name=ROUT32 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 2970 0 0 {name=l405 sig_type=std_logic lab=o31}
C {lab_pin.sym} 2100 3030 0 0 {name=l406 sig_type=std_logic lab=o32}
C {lab_pin.sym} 2080 3000 0 0 {name=l407 sig_type=std_logic lab=vss}
T {unit of ROUT} 2160 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 3000 0 0 {name=ROUT33 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2520 2970 0 0 {name=l408 sig_type=std_logic lab=o32}
C {lab_pin.sym} 2520 3030 0 0 {name=l409 sig_type=std_logic lab=o33}
C {lab_pin.sym} 2500 3000 0 0 {name=l410 sig_type=std_logic lab=vss}
T {unit of ROUT} 2580 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2940 3000 0 0 {name=ROUT34 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2940 2970 0 0 {name=l411 sig_type=std_logic lab=o33}
C {lab_pin.sym} 2940 3030 0 0 {name=l412 sig_type=std_logic lab=o34}
C {lab_pin.sym} 2920 3000 0 0 {name=l413 sig_type=std_logic lab=vss}
T {unit of ROUT} 3000 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3360 3000 0 0 {name=ROUT35 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3360 2970 0 0 {name=l414 sig_type=std_logic lab=o34}
C {lab_pin.sym} 3360 3030 0 0 {name=l415 sig_type=std_logic lab=o35}
C {lab_pin.sym} 3340 3000 0 0 {name=l416 sig_type=std_logic lab=vss}
T {unit of ROUT} 3420 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3780 3000 0 0 {name=ROUT36 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3780 2970 0 0 {name=l417 sig_type=std_logic lab=o35}
C {lab_pin.sym} 3780 3030 0 0 {name=l418 sig_type=std_logic lab=o36}
C {lab_pin.sym} 3760 3000 0 0 {name=l419 sig_type=std_logic lab=vss}
T {unit of ROUT} 3840 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 3200 0 0 {name=ROUT37 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 3170 0 0 {name=l420 sig_type=std_logic lab=o36}
C {lab_pin.sym} 1680 3230 0 0 {name=l421 sig_type=std_logic lab=o37}
C {lab_pin.sym} 1660 3200 0 0 {name=l422 sig_type=std_logic lab=vss}
T {unit of ROUT} 1740 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 3200 0 0 {name=ROUT38 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 3170 0 0 {name=l423 sig_type=std_logic lab=o37}
C {lab_pin.sym} 2100 3230 0 0 {name=l424 sig_type=std_logic lab=o38}
C {lab_pin.sym} 2080 3200 0 0 {name=l425 sig_type=std_logic lab=vss}
T {unit of ROUT} 2160 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 3200 0 0 {name=ROUT39 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2520 3170 0 0 {name=l426 sig_type=std_logic lab=o38}
C {lab_pin.sym} 2520 3230 0 0 {name=l427 sig_type=std_logic lab=o39}
C {lab_pin.sym} 2500 3200 0 0 {name=l428 sig_type=std_logic lab=vss}
T {unit of ROUT} 2580 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2940 3200 0 0 {name=ROUT40 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2940 3170 0 0 {name=l429 sig_type=std_logic lab=o39}
C {lab_pin.sym} 2940 3230 0 0 {name=l430 sig_type=std_logic lab=o40}
C {lab_pin.sym} 2920 3200 0 0 {name=l431 sig_type=std_logic lab=vss}
T {unit of ROUT} 3000 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3360 3200 0 0 {name=ROUT41 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3360 3170 0 0 {name=l432 sig_type=std_logic lab=o40}
C {lab_pin.sym} 3360 3230 0 0 {name=l433 sig_type=std_logic lab=o41}
C {lab_pin.sym} 3340 3200 0 0 {name=l434 sig_type=std_logic lab=vss}
T {unit of ROUT} 3420 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3780 3200 0 0 {name=ROUT42 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3780 3170 0 0 {name=l435 sig_type=std_logic lab=o41}
C {lab_pin.sym} 3780 3230 0 0 {name=l436 sig_type=std_logic lab=o42}
C {lab_pin.sym} 3760 3200 0 0 {name=l437 sig_type=std_logic lab=vss}
T {unit of ROUT} 3840 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 3400 0 0 {name=ROUT43 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 3370 0 0 {name=l438 sig_type=std_logic lab=o42}
C {lab_pin.sym} 1680 3430 0 0 {name=l439 sig_type=std_logic lab=o43}
C {lab_pin.sym} 1660 3400 0 0 {name=l440 sig_type=std_logic lab=vss}
T {unit of ROUT} 1740 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 3400 0 0 {name=ROUT44 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 3370 0 0 {name=l441 sig_type=std_logic lab=o43}
C {lab_pin.sym} 2100 3430 0 0 {name=l442 sig_type=std_logic lab=o44}
C {lab_pin.sym} 2080 3400 0 0 {name=l443 sig_type=std_logic lab=vss}
T {unit of ROUT} 2160 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 3400 0 0 {name=ROUT45 W=1.41 L=30.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2520 3370 0 0 {name=l444 sig_type=std_logic lab=o44}
C {lab_pin.sym} 2520 3430 0 0 {name=l445 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 3400 0 0 {name=l446 sig_type=std_logic lab=vss}
T {unit of ROUT} 2580 3440 0 0 0.2 0.2 {}
