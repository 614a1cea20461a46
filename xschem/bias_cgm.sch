v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -320 0 0 {name=p3 lab=ib_gc}
C {opin.sym} -400 -280 0 0 {name=p4 lab=ib_out}
C {opin.sym} -400 -240 0 0 {name=p5 lab=ib_det}
C {opin.sym} -400 -200 0 0 {name=p6 lab=ib_int}
T {Constant-gm reference, start-up and cascoded 25 uA sources} -400 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MP1 L=1 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {MP1: 5 fingers of 4/1 carry 10.4 uA, long L keeps the two branches equal} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MP2 L=1 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -170 0 0 {name=l7 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {MP2: matches MP1} 440 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MN1 L=0.5 W=1.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l9 sig_type=std_logic lab=vn}
C {lab_pin.sym} -20 100 0 0 {name=l10 sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 130 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {MN1: one finger of the out_stage pair at the same current density} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MN2 L=0.5 W=7 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 100 0 0 {name=l14 sig_type=std_logic lab=vn}
C {lab_pin.sym} 420 130 0 0 {name=l15 sig_type=std_logic lab=rb}
C {lab_pin.sym} 420 100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {MN2: K = 4 units of MN1, so gm(MN1) is close to 1/RB} 440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 300 0 0 {name=RB1 W=2.85 L=23.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 270 0 0 {name=l17 sig_type=std_logic lab=rb}
C {lab_pin.sym} 420 330 0 0 {name=l18 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 400 300 0 0 {name=l19 sig_type=std_logic lab=vss}
T {RB1: unit like the out_stage load, three in series set 25 uA at the outputs} 450 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 450 0 0 {name=RB2 W=2.85 L=23.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 420 0 0 {name=l20 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 420 480 0 0 {name=l21 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 400 450 0 0 {name=l22 sig_type=std_logic lab=vss}
T {RB2: unit like the out_stage load, three in series set 25 uA at the outputs} 450 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 600 0 0 {name=RB3 W=2.85 L=23.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 570 0 0 {name=l23 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 420 630 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 600 0 0 {name=l25 sig_type=std_logic lab=vss}
T {RB3: unit like the out_stage load, three in series set 25 uA at the outputs} 450 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=MPB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l27 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 820 -170 0 0 {name=l28 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 820 -200 0 0 {name=l29 sig_type=std_logic lab=vdd}
T {MPB: weak diode, about 0.25 V more Vsg than a cascode, so the output sources stay saturated} 840 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 100 0 0 {name=MNB L=0.5 W=1.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l30 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 780 100 0 0 {name=l31 sig_type=std_logic lab=vn}
C {lab_pin.sym} 820 130 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l33 sig_type=std_logic lab=vss}
T {MNB: copy of MN1, 10.4 uA into MPB} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MS1 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l35 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1220 -170 0 0 {name=l36 sig_type=std_logic lab=st}
C {lab_pin.sym} 1220 -200 0 0 {name=l37 sig_type=std_logic lab=vdd}
T {MS1: high-Vt and long, pulls st up only while vn is low} 1240 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 100 0 0 {name=MS2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l38 sig_type=std_logic lab=st}
C {lab_pin.sym} 1180 100 0 0 {name=l39 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1220 130 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l41 sig_type=std_logic lab=vss}
T {MS2: overrides MS1 once vn passes about 0.45 V} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 100 0 0 {name=MS3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 100 0 0 {name=l43 sig_type=std_logic lab=st}
C {lab_pin.sym} 1620 130 0 0 {name=l44 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1620 100 0 0 {name=l45 sig_type=std_logic lab=vss}
T {MS3: start-up kick from vbp into vn, cut off when st is low} 1640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -200 0 0 {name=MO1 L=1 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -200 0 0 {name=l47 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 -170 0 0 {name=l48 sig_type=std_logic lab=xo1}
C {lab_pin.sym} 2020 -200 0 0 {name=l49 sig_type=std_logic lab=vdd}
T {MO1: 12 fingers against 5 in MP1 give 25 uA} 2040 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 100 0 0 {name=MC1 L=0.5 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l50 sig_type=std_logic lab=xo1}
C {lab_pin.sym} 1980 100 0 0 {name=l51 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 2020 130 0 0 {name=l52 sig_type=std_logic lab=ib_gc}
C {lab_pin.sym} 2020 100 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {MC1: cascode, low Vdsat leaves room for a 0.95 V load at 1.62 V} 2040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -200 0 0 {name=MO2 L=1 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -200 0 0 {name=l55 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 -170 0 0 {name=l56 sig_type=std_logic lab=xo2}
C {lab_pin.sym} 2420 -200 0 0 {name=l57 sig_type=std_logic lab=vdd}
T {MO2: 12 fingers against 5 in MP1 give 25 uA} 2440 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 100 0 0 {name=MC2 L=0.5 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=l58 sig_type=std_logic lab=xo2}
C {lab_pin.sym} 2380 100 0 0 {name=l59 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 2420 130 0 0 {name=l60 sig_type=std_logic lab=ib_out}
C {lab_pin.sym} 2420 100 0 0 {name=l61 sig_type=std_logic lab=vdd}
T {MC2: cascode, low Vdsat leaves room for a 0.95 V load at 1.62 V} 2440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -200 0 0 {name=MO3 L=1 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 -200 0 0 {name=l63 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2820 -170 0 0 {name=l64 sig_type=std_logic lab=xo3}
C {lab_pin.sym} 2820 -200 0 0 {name=l65 sig_type=std_logic lab=vdd}
T {MO3: 12 fingers against 5 in MP1 give 25 uA} 2840 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 100 0 0 {name=MC3 L=0.5 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 70 0 0 {name=l66 sig_type=std_logic lab=xo3}
C {lab_pin.sym} 2780 100 0 0 {name=l67 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 2820 130 0 0 {name=l68 sig_type=std_logic lab=ib_det}
C {lab_pin.sym} 2820 100 0 0 {name=l69 sig_type=std_logic lab=vdd}
T {MC3: cascode, low Vdsat leaves room for a 0.95 V load at 1.62 V} 2840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -200 0 0 {name=MO4 L=1 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -230 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 -200 0 0 {name=l71 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3220 -170 0 0 {name=l72 sig_type=std_logic lab=xo4}
C {lab_pin.sym} 3220 -200 0 0 {name=l73 sig_type=std_logic lab=vdd}
T {MO4: 12 fingers against 5 in MP1 give 25 uA} 3240 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 100 0 0 {name=MC4 L=0.5 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 70 0 0 {name=l74 sig_type=std_logic lab=xo4}
C {lab_pin.sym} 3180 100 0 0 {name=l75 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 3220 130 0 0 {name=l76 sig_type=std_logic lab=ib_int}
C {lab_pin.sym} 3220 100 0 0 {name=l77 sig_type=std_logic lab=vdd}
T {MC4: cascode, low Vdsat leaves room for a 0.95 V load at 1.62 V} 3240 50 0 0 0.2 0.2 {}
