v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -240 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -200 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=ibias}
C {opin.sym} -400 -120 0 0 {name=p8 lab=vcm}
T {Fixed 15 dB output stage, with the bias of its own inputs on vcm} -400 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R1 W=2.85 L=16.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -170 0 0 {name=l2 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=vss}
T {R1: 2.0 kOhm, 15 dB with the pair gm, leaves 1 dB of least-gain margin} 30 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -200 0 0 {name=R2 W=2.85 L=16.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -230 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -170 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 -200 0 0 {name=l6 sig_type=std_logic lab=vss}
T {R2: matches R1} 430 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 0 0 0 {name=M1 L=0.5 W=42 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l7 sig_type=std_logic lab=outn}
C {lab_pin.sym} -40 0 0 0 {name=l8 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 0 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {M1: 24 fingers at the W/L and current of MN1 in bias_cgm, 21 um2 of gate for offset} 20 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 0 0 0 {name=M2 L=0.5 W=42 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l11 sig_type=std_logic lab=outp}
C {lab_pin.sym} 360 0 0 0 {name=l12 sig_type=std_logic lab=inn}
C {lab_pin.sym} 400 30 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {M2: matches M1} 420 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 300 0 0 {name=MT L=0.5 W=200 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 360 300 0 0 {name=l16 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 400 330 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 300 0 0 {name=l18 sig_type=std_logic lab=vss}
T {MT: 20 times MB for 0.5 mA, wide so its Vdsat stays near 70 mV at ss and -40 C} 420 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MB L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l19 sig_type=std_logic lab=rep}
C {lab_pin.sym} -20 300 0 0 {name=l20 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 330 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l22 sig_type=std_logic lab=vss}
T {MB: 1/20 of MT, drain held at the tail voltage by MRP and MRN} 40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 150 0 0 {name=MRP L=0.5 W=1.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 120 0 0 {name=l23 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -420 150 0 0 {name=l24 sig_type=std_logic lab=inp}
C {lab_pin.sym} -380 180 0 0 {name=l25 sig_type=std_logic lab=rep}
C {lab_pin.sym} -380 150 0 0 {name=l26 sig_type=std_logic lab=vss}
T {MRP: one pair finger, copies the tail voltage onto MB} -360 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 150 0 0 {name=MRN L=0.5 W=1.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 120 0 0 {name=l27 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -220 150 0 0 {name=l28 sig_type=std_logic lab=inn}
C {lab_pin.sym} -180 180 0 0 {name=l29 sig_type=std_logic lab=rep}
C {lab_pin.sym} -180 150 0 0 {name=l30 sig_type=std_logic lab=vss}
T {MRN: matches MRP, so rep follows the input common mode} -160 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=MC L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l31 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 780 300 0 0 {name=l32 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 330 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l34 sig_type=std_logic lab=vss}
T {MC: copy of MB, 25 uA for the common-mode stack} 840 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=MP L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -170 0 0 {name=l35 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 780 -200 0 0 {name=l36 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 820 -230 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {MP: diode for MC, 8 fingers keep the Vdsat of MS near 0.25 V at 40 uA, slow PMOS and 85 C} 840 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=MS L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 0 {name=l39 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1180 -200 0 0 {name=l40 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1220 -230 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -200 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {MS: matches MP, feeds MD and RB} 1240 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 100 0 0 {name=MD L=0.5 W=3.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l43 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1180 100 0 0 {name=l44 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1220 130 0 0 {name=l45 sig_type=std_logic lab=cms}
C {lab_pin.sym} 1220 100 0 0 {name=l46 sig_type=std_logic lab=vss}
T {MD: two pair fingers, so vcm is one pair Vgs above the drop on RB} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 300 0 0 {name=RB W=2.85 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 270 0 0 {name=l47 sig_type=std_logic lab=cms}
C {lab_pin.sym} 1220 330 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 300 0 0 {name=l49 sig_type=std_logic lab=vss}
T {RB: about 9 kOhm at the load width, so the tail sits near 0.2 V at ss and -40 C and follows the Vdsat of MT} 1250 250 0 0 0.2 0.2 {}
