v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=inn}
C {opin.sym} -400 -240 0 0 {name=p4 lab=outp}
C {opin.sym} -400 -220 0 0 {name=p5 lab=outn}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=vb}
T {ac_couple: high pass near 500 kHz onto the bias node vb} -400 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l7 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l8 sig_type=std_logic lab=inp}
T {1.85 pF, bottom plate on the driven side} 90 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=inn}
T {1.85 pF, matched to C1} 690 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R1 W=0.35 L=190 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l11 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 430 0 0 {name=l12 sig_type=std_logic lab=vb}
C {lab_pin.sym} -20 400 0 0 {name=l13 sig_type=std_logic lab=vss}
T {about 170 kOhm, corner near 500 kHz with C1} 90 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=R2 W=0.35 L=190 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 370 0 0 {name=l14 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 430 0 0 {name=l15 sig_type=std_logic lab=vb}
C {lab_pin.sym} 580 400 0 0 {name=l16 sig_type=std_logic lab=vss}
T {matched to R1} 690 380 0 0 0.25 0.25 {}
