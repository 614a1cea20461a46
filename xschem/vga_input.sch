v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -540 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -520 0 0 {name=p5 lab=outp}
C {opin.sym} -600 -500 0 0 {name=p6 lab=outn}
C {ipin.sym} -600 -480 0 0 {name=p7 lab=va}
C {ipin.sym} -600 -460 0 0 {name=p8 lab=vb}
C {ipin.sym} -600 -440 0 0 {name=p9 lab=vfix}
C {opin.sym} -600 -420 0 0 {name=p10 lab=cmo}
C {ipin.sym} -600 -400 0 0 {name=p11 lab=cmi}
C {opin.sym} -600 -380 0 0 {name=p12 lab=vrep}
C {ipin.sym} -600 -360 0 0 {name=p13 lab=vsh}
T {vga_input: the first VGA cell, its pair degenerated at least gain for compression and shunted at most gain for noise} -600 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1A L=0.5 W=17 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l15 sig_type=std_logic lab=ta}
C {lab_pin.sym} 20 0 0 0 {name=l16 sig_type=std_logic lab=ta}
T {input pair, each device in its own deep n-well with its body on its source; its overdrive and RS set p1db} 90 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M1B L=0.5 W=17 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 30 0 0 {name=l19 sig_type=std_logic lab=tb}
C {lab_pin.sym} 620 0 0 0 {name=l20 sig_type=std_logic lab=tb}
T {input pair, matched to M1A} 690 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=M2A L=1 W=280 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l21 sig_type=std_logic lab=ta}
C {lab_pin.sym} 280 400 0 0 {name=l22 sig_type=std_logic lab=va}
C {lab_pin.sym} 320 430 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l24 sig_type=std_logic lab=vss}
T {tail half, 3.5 ia units; split so that RS carries no DC and costs no tail headroom} 390 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=M3A L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -470 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l26 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 -530 0 0 {name=l27 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 -500 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {diode load; its width against the pair sets where the 60 dB span sits between the gain ends} 90 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -500 0 0 {name=M3B L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -470 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -500 0 0 {name=l30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 -530 0 0 {name=l31 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 -500 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {diode load, matched to M3A} 690 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -500 0 0 {name=M4A L=2 W=600 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 -470 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 -500 0 0 {name=l34 sig_type=std_logic lab=cmi}
C {lab_pin.sym} -580 -530 0 0 {name=l35 sig_type=std_logic lab=outn}
C {lab_pin.sym} -580 -500 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {bleed, Vdsat near 0.2 V at its most current (about 0.2 mA), under the least load Vsg with fast PMOS hot; L 2 um for low gds at most gain} -510 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -500 0 0 {name=M4B L=2 W=600 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -470 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -500 0 0 {name=l38 sig_type=std_logic lab=cmi}
C {lab_pin.sym} 1220 -530 0 0 {name=l39 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1220 -500 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {bleed, matched to M4A} 1290 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 400 0 0 {name=M5A L=1 W=176 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 370 0 0 {name=l41 sig_type=std_logic lab=outn}
C {lab_pin.sym} -620 400 0 0 {name=l42 sig_type=std_logic lab=vb}
C {lab_pin.sym} -580 430 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 400 0 0 {name=l44 sig_type=std_logic lab=vss}
T {sink of 2.2 ib covers the least-gain deficit and shrinks with ib, so the bleed carries less at most gain} -510 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=M5B L=1 W=176 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l45 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1180 400 0 0 {name=l46 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1220 430 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l48 sig_type=std_logic lab=vss}
T {sink, matched to M5A} 1290 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -500 0 0 {name=M6 L=0.5 W=12.8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -470 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -500 0 0 {name=l50 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1920 -530 0 0 {name=l51 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1920 -500 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {replica load at 1/2.5 scale, carries ib of the gain_ctrl unit} 1990 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 0 0 0 {name=M7 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l53 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1880 0 0 0 {name=l54 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1920 30 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 0 0 0 {name=l56 sig_type=std_logic lab=vss}
T {ib unit sink for the replica} 1990 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -500 0 0 {name=M8A L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -470 0 0 {name=l57 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2480 -500 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 -530 0 0 {name=l59 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 2520 -500 0 0 {name=l60 sig_type=std_logic lab=outp}
T {triode sense, about 150 kOhm, gate at vss; own well on its source and 1 um wide to keep Vth low} 2590 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -200 0 0 {name=M8B L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -170 0 0 {name=l61 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2480 -200 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 -230 0 0 {name=l63 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 2520 -200 0 0 {name=l64 sig_type=std_logic lab=outn}
T {triode sense, matched to M8A} 2590 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 0 0 0 {name=M9A L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 0 {name=l65 sig_type=std_logic lab=ea}
C {lab_pin.sym} 3080 0 0 0 {name=l66 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 3120 30 0 0 {name=l67 sig_type=std_logic lab=eat}
C {lab_pin.sym} 3120 0 0 0 {name=l68 sig_type=std_logic lab=vss}
T {error pair, sense on the mirror diode side} 3190 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 0 0 0 {name=M9B L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l69 sig_type=std_logic lab=cmo}
C {lab_pin.sym} 3580 0 0 0 {name=l70 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 3620 30 0 0 {name=l71 sig_type=std_logic lab=eat}
C {lab_pin.sym} 3620 0 0 0 {name=l72 sig_type=std_logic lab=vss}
T {error pair, replica side drives the output} 3690 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -500 0 0 {name=M10A L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 -470 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 -500 0 0 {name=l74 sig_type=std_logic lab=ea}
C {lab_pin.sym} 3120 -530 0 0 {name=l75 sig_type=std_logic lab=ea}
C {lab_pin.sym} 3120 -500 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {mirror load} 3190 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -500 0 0 {name=M10B L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 -470 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 -500 0 0 {name=l78 sig_type=std_logic lab=ea}
C {lab_pin.sym} 3620 -530 0 0 {name=l79 sig_type=std_logic lab=cmo}
C {lab_pin.sym} 3620 -500 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {mirror load} 3690 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3350 400 0 0 {name=M11 L=1 W=12.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3370 370 0 0 {name=l81 sig_type=std_logic lab=eat}
C {lab_pin.sym} 3330 400 0 0 {name=l82 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 3370 430 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3370 400 0 0 {name=l84 sig_type=std_logic lab=vss}
T {error amplifier tail, 10 uA} 3440 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=M2B L=1 W=280 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l89 sig_type=std_logic lab=tb}
C {lab_pin.sym} 880 400 0 0 {name=l90 sig_type=std_logic lab=va}
C {lab_pin.sym} 920 430 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l92 sig_type=std_logic lab=vss}
T {tail half, matched to M2A} 990 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 250 0 0 {name=RS W=1.41 L=2.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 220 0 0 {name=l93 sig_type=std_logic lab=ta}
C {lab_pin.sym} 600 280 0 0 {name=l94 sig_type=std_logic lab=tb}
C {lab_pin.sym} 580 250 0 0 {name=l95 sig_type=std_logic lab=vss}
T {degeneration about 0.9 kOhm (heads near 280 Ohm, 230 Ohm per um at 1.41 um), for p1db with fast NMOS cold} 690 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 150 0 0 {name=MSH L=0.5 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l96 sig_type=std_logic lab=ta}
C {lab_pin.sym} 280 150 0 0 {name=l97 sig_type=std_logic lab=vsh}
C {lab_pin.sym} 320 180 0 0 {name=l98 sig_type=std_logic lab=tb}
C {lab_pin.sym} 320 150 0 0 {name=l99 sig_type=std_logic lab=vss}
T {shunt across RS, gate on gain_ctrl's vsh: above 10 RS at the 50 mV operating point and under RS / 4 at the 0.5 mV point, so the tails' noise is common mode at most gain; 48 um for that margin at fast NMOS hot} 390 130 0 0 0.25 0.25 {}
T {no compensation capacitor: the bleed gates, about 10 pF a side, set the dominant pole at cmo} 4200 -520 0 0 0.25 0.25 {}
