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
C {opin.sym} -400 -280 0 0 {name=p7 lab=vfix}
C {opin.sym} -400 -260 0 0 {name=p8 lab=vcref}
C {opin.sym} -400 -240 0 0 {name=p9 lab=va2}
C {opin.sym} -400 -220 0 0 {name=p10 lab=vb2}
C {opin.sym} -400 -200 0 0 {name=p11 lab=va3}
C {opin.sym} -400 -180 0 0 {name=p12 lab=vb3}
C {opin.sym} -400 -160 0 0 {name=p13 lab=va4}
C {opin.sym} -400 -140 0 0 {name=p14 lab=vb4}
C {opin.sym} -400 -120 0 0 {name=p15 lab=vsh}
T {gain_ctrl: four control pairs with references staggered about vcref, one pair for each cell's ia and ib} -400 -760 0 0 0.25 0.25 {}
T {A pair in weak inversion steers exp(dv / n Vt), so each cell's law is exponential near its own reference and the} -400 -730 0 0 0.25 0.25 {}
T {four laws add to a straight dB line; the span and the slope come from mirror ratios and the tap spacing,} -400 -710 0 0 0.25 0.25 {}
T {not from Vt, which a single exponential pair would need a PTAT attenuator for. A pseudo-exponential pair} -400 -690 0 0 0.25 0.25 {}
T {bows by several dB over 50 dB. The cells steer from the back of the chain (cell 4, cell 3, the input cell, cell 2),} -400 -670 0 0 0.25 0.25 {}
T {so at the 50 mV operating point the cells ahead of the steering one sit at least gain with small signals; the input} -400 -650 0 0 0.25 0.25 {}
T {cell still reaches most gain before the 0.5 mV point. Its bypass follows its own ib and cell 3's, so both move with vcref.} -400 -630 0 0 0.25 0.25 {}
T {Limit: a cell's least gain moves by about 4 dB over process and temperature while its most gain holds, so the} -400 -610 0 0 0.25 0.25 {}
T {slope moves with the corner and the sum bends where the stagger cannot follow; see the fwd_law bench.} -400 -590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 0 0 0 {name=M0 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -220 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -180 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {25 uA from bias_cgm; L 1 um for mirror accuracy} -110 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M11 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=pf}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {an eighth of the bias current, start-up share of the multiplier} 390 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M12 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l9 sig_type=std_logic lab=pf}
C {lab_pin.sym} 280 -300 0 0 {name=l10 sig_type=std_logic lab=pf}
C {lab_pin.sym} 320 -270 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -300 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {multiplier feed diode} 390 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=M13 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l13 sig_type=std_logic lab=r4}
C {lab_pin.sym} 780 -300 0 0 {name=l14 sig_type=std_logic lab=pf}
C {lab_pin.sym} 820 -270 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -300 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {3 uA from the bias keeps the multiplier out of its zero-current state} 890 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=M14 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l17 sig_type=std_logic lab=r4}
C {lab_pin.sym} 780 300 0 0 {name=l18 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 820 330 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l20 sig_type=std_logic lab=vss}
T {Vgs multiplier fed mostly from ig, so its overdrive follows 1/R and not 1/R^2} 890 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -600 0 0 {name=M21 L=1 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -630 0 0 {name=l21 sig_type=std_logic lab=r4}
C {lab_pin.sym} 780 -600 0 0 {name=l22 sig_type=std_logic lab=pg}
C {lab_pin.sym} 820 -570 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -600 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {0.375 ig into the multiplier} 890 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=M15 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l25 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1280 0 0 0 {name=l26 sig_type=std_logic lab=vcref}
C {lab_pin.sym} 1320 30 0 0 {name=l27 sig_type=std_logic lab=xt}
C {lab_pin.sym} 1320 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {follower at the multiplier density, leaves about 0.33 V on R4} 1390 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1300 400 0 0 {name=R4 W=1.41 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 370 0 0 {name=l29 sig_type=std_logic lab=xt}
C {lab_pin.sym} 1300 430 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 400 0 0 {name=l31 sig_type=std_logic lab=vss}
T {ig near 26 uA} 1390 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -400 0 0 {name=M18 L=1 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 0 {name=l32 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1280 -400 0 0 {name=l33 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1320 -370 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -400 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {ig diode; 2 um fingers, the unit of the floors} 1390 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -800 0 0 {name=M19 L=1 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -830 0 0 {name=l36 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 1280 -800 0 0 {name=l37 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1320 -770 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -800 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {ig into the vfix diode} 1390 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 800 0 0 {name=M20 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l40 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 1280 800 0 0 {name=l41 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 1320 830 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 800 0 0 {name=l43 sig_type=std_logic lab=vss}
T {vfix diode, the unit of the pair tails and the cell sinks} 1390 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 1200 0 0 {name=R3 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1170 0 0 {name=l44 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 600 1230 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1200 0 0 {name=l46 sig_type=std_logic lab=vss}
T {vcref = Vgs14 (R3 + 108 um) / R3, near 1.03 V} 690 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=RL1 W=0.35 L=56 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 770 0 0 {name=l47 sig_type=std_logic lab=r1}
C {lab_pin.sym} 600 830 0 0 {name=l48 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 580 800 0 0 {name=l49 sig_type=std_logic lab=vss}
T {string below vcref: 108 um in all, as the former R2} 690 780 0 0 0.25 0.25 {}
T {taps placed so that the span holds at fs, 85 C, 1.98 V and the slope at sf, -40 C, 1.62 V, both crossings} 690 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 500 0 0 {name=RL2 W=0.35 L=44 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 470 0 0 {name=l50 sig_type=std_logic lab=r2}
C {lab_pin.sym} 600 530 0 0 {name=l51 sig_type=std_logic lab=r1}
C {lab_pin.sym} 580 500 0 0 {name=l52 sig_type=std_logic lab=vss}
T {r1 = vcref (1 - 52 / 308), cell 4's reference} 690 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=RL3 W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l53 sig_type=std_logic lab=vcref}
C {lab_pin.sym} 600 230 0 0 {name=l54 sig_type=std_logic lab=r2}
C {lab_pin.sym} 580 200 0 0 {name=l55 sig_type=std_logic lab=vss}
T {r2 = vcref (1 - 8 / 308), cell 3's reference} 690 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 -800 0 0 {name=RL4 W=0.35 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -830 0 0 {name=l56 sig_type=std_logic lab=r3}
C {lab_pin.sym} 600 -770 0 0 {name=l57 sig_type=std_logic lab=vcref}
C {lab_pin.sym} 580 -800 0 0 {name=l58 sig_type=std_logic lab=vss}
T {r3 = vcref (1 + 34 / 308), the input cell's reference} 690 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 -1100 0 0 {name=RL5 W=0.35 L=22.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -1130 0 0 {name=l59 sig_type=std_logic lab=r4}
C {lab_pin.sym} 600 -1070 0 0 {name=l60 sig_type=std_logic lab=r3}
C {lab_pin.sym} 580 -1100 0 0 {name=l61 sig_type=std_logic lab=vss}
T {r4 = vcref (1 + 56.7 / 308), cell 2's reference and the multiplier's drain} 690 -1120 0 0 0.25 0.25 {}
T {pair for the input cell, reference r3} 1900 -1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M1_1 L=0.5 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l62 sig_type=std_logic lab=da1}
C {lab_pin.sym} 1980 0 0 0 {name=l63 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 2020 30 0 0 {name=l64 sig_type=std_logic lab=sa1}
C {lab_pin.sym} 2020 0 0 0 {name=l65 sig_type=std_logic lab=vss}
T {weak inversion at ig / 2, so the split follows exp(dv / n Vt)} 2090 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 0 0 0 {name=M2_1 L=0.5 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l66 sig_type=std_logic lab=db1}
C {lab_pin.sym} 2580 0 0 0 {name=l67 sig_type=std_logic lab=r3}
C {lab_pin.sym} 2620 30 0 0 {name=l68 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 2620 0 0 0 {name=l69 sig_type=std_logic lab=vss}
T {reference side, matched to its pair} 2690 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 400 0 0 {name=M3_1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l70 sig_type=std_logic lab=sa1}
C {lab_pin.sym} 1980 400 0 0 {name=l71 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 2020 430 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l73 sig_type=std_logic lab=vss}
T {tail half, ig / 4} 2090 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 400 0 0 {name=M4_1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 370 0 0 {name=l74 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 2580 400 0 0 {name=l75 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 2620 430 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 400 0 0 {name=l77 sig_type=std_logic lab=vss}
T {tail half, ig / 4} 2690 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2300 250 0 0 {name=R1_1 W=1.41 L=10.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 220 0 0 {name=l78 sig_type=std_logic lab=sa1}
C {lab_pin.sym} 2300 280 0 0 {name=l79 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 2280 250 0 0 {name=l80 sig_type=std_logic lab=vss}
T {2.5 kOhm, 16 mV at ig / 4: softens the exponential ends} 2390 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -400 0 0 {name=M5_1 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l81 sig_type=std_logic lab=da1}
C {lab_pin.sym} 1980 -400 0 0 {name=l82 sig_type=std_logic lab=da1}
C {lab_pin.sym} 2020 -370 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -400 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {wide diode, low Vsg, so the pair keeps 0.17 V at vcref + W with slow PMOS cold} 2090 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -400 0 0 {name=M6_1 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -430 0 0 {name=l85 sig_type=std_logic lab=db1}
C {lab_pin.sym} 2580 -400 0 0 {name=l86 sig_type=std_logic lab=db1}
C {lab_pin.sym} 2620 -370 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 -400 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {matched to the side-a diode} 2690 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -400 0 0 {name=M7_1 L=1 W=91.2 nf=23 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -430 0 0 {name=l89 sig_type=std_logic lab=va}
C {lab_pin.sym} 3180 -400 0 0 {name=l90 sig_type=std_logic lab=da1}
C {lab_pin.sym} 3220 -370 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 -400 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {2.85 times side a: ia rises by 1.43 ig across the pair} 3290 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 -400 0 0 {name=M8_1 L=1 W=57.6 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3820 -430 0 0 {name=l93 sig_type=std_logic lab=vb}
C {lab_pin.sym} 3780 -400 0 0 {name=l94 sig_type=std_logic lab=db1}
C {lab_pin.sym} 3820 -370 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3820 -400 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {1.8 times side b: ib falls by 0.9 ig across the pair} 3890 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -800 0 0 {name=M9_1 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -830 0 0 {name=l97 sig_type=std_logic lab=va}
C {lab_pin.sym} 3180 -800 0 0 {name=l98 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3220 -770 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 -800 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {ia floor 0.25 ig; the input cell keeps 0.25 ig for compression} 3290 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 -800 0 0 {name=M10_1 L=1 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3820 -830 0 0 {name=l101 sig_type=std_logic lab=vb}
C {lab_pin.sym} 3780 -800 0 0 {name=l102 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3820 -770 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3820 -800 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {ib floor 0.5 ig, which holds the load's pole at most gain} 3890 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 0 0 0 {name=M16_1 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l105 sig_type=std_logic lab=va}
C {lab_pin.sym} 3180 0 0 0 {name=l106 sig_type=std_logic lab=va}
C {lab_pin.sym} 3220 30 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 0 0 0 {name=l108 sig_type=std_logic lab=vss}
T {ia diode, unit of the cell's tails} 3290 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 0 0 0 {name=M17_1 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 0 {name=l109 sig_type=std_logic lab=vb}
C {lab_pin.sym} 3780 0 0 0 {name=l110 sig_type=std_logic lab=vb}
C {lab_pin.sym} 3820 30 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 0 0 0 {name=l112 sig_type=std_logic lab=vss}
T {ib diode, unit of the cell's sinks and replica} 3890 -20 0 0 0.25 0.25 {}
T {pair for cell 2, reference r4} 4500 -1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 0 0 0 {name=M1_2 L=0.5 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 -30 0 0 {name=l113 sig_type=std_logic lab=da2}
C {lab_pin.sym} 4580 0 0 0 {name=l114 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 4620 30 0 0 {name=l115 sig_type=std_logic lab=sa2}
C {lab_pin.sym} 4620 0 0 0 {name=l116 sig_type=std_logic lab=vss}
T {weak inversion at ig / 2, so the split follows exp(dv / n Vt)} 4690 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5200 0 0 0 {name=M2_2 L=0.5 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5220 -30 0 0 {name=l117 sig_type=std_logic lab=db2}
C {lab_pin.sym} 5180 0 0 0 {name=l118 sig_type=std_logic lab=r4}
C {lab_pin.sym} 5220 30 0 0 {name=l119 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 5220 0 0 0 {name=l120 sig_type=std_logic lab=vss}
T {reference side, matched to its pair} 5290 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 400 0 0 {name=M3_2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 370 0 0 {name=l121 sig_type=std_logic lab=sa2}
C {lab_pin.sym} 4580 400 0 0 {name=l122 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 4620 430 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620 400 0 0 {name=l124 sig_type=std_logic lab=vss}
T {tail half, ig / 4} 4690 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5200 400 0 0 {name=M4_2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5220 370 0 0 {name=l125 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 5180 400 0 0 {name=l126 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 5220 430 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5220 400 0 0 {name=l128 sig_type=std_logic lab=vss}
T {tail half, ig / 4} 5290 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 4900 250 0 0 {name=R1_2 W=1.41 L=10.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4900 220 0 0 {name=l129 sig_type=std_logic lab=sa2}
C {lab_pin.sym} 4900 280 0 0 {name=l130 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 4880 250 0 0 {name=l131 sig_type=std_logic lab=vss}
T {2.5 kOhm, 16 mV at ig / 4: softens the exponential ends} 4990 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 -400 0 0 {name=M5_2 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 -430 0 0 {name=l132 sig_type=std_logic lab=da2}
C {lab_pin.sym} 4580 -400 0 0 {name=l133 sig_type=std_logic lab=da2}
C {lab_pin.sym} 4620 -370 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4620 -400 0 0 {name=l135 sig_type=std_logic lab=vdd}
T {wide diode, low Vsg, so the pair keeps 0.17 V at vcref + W with slow PMOS cold} 4690 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 -400 0 0 {name=M6_2 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5220 -430 0 0 {name=l136 sig_type=std_logic lab=db2}
C {lab_pin.sym} 5180 -400 0 0 {name=l137 sig_type=std_logic lab=db2}
C {lab_pin.sym} 5220 -370 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5220 -400 0 0 {name=l139 sig_type=std_logic lab=vdd}
T {matched to the side-a diode} 5290 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5800 -400 0 0 {name=M7_2 L=1 W=90.56 nf=23 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5820 -430 0 0 {name=l140 sig_type=std_logic lab=va2}
C {lab_pin.sym} 5780 -400 0 0 {name=l141 sig_type=std_logic lab=da2}
C {lab_pin.sym} 5820 -370 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5820 -400 0 0 {name=l143 sig_type=std_logic lab=vdd}
T {2.83 times side a: ia rises by 1.42 ig across the pair} 5890 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6400 -400 0 0 {name=M8_2 L=1 W=57.6 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6420 -430 0 0 {name=l144 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 6380 -400 0 0 {name=l145 sig_type=std_logic lab=db2}
C {lab_pin.sym} 6420 -370 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6420 -400 0 0 {name=l147 sig_type=std_logic lab=vdd}
T {1.8 times side b: ib falls by 0.9 ig across the pair} 6490 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5800 -800 0 0 {name=M9_2 L=1 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5820 -830 0 0 {name=l148 sig_type=std_logic lab=va2}
C {lab_pin.sym} 5780 -800 0 0 {name=l149 sig_type=std_logic lab=pg}
C {lab_pin.sym} 5820 -770 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5820 -800 0 0 {name=l151 sig_type=std_logic lab=vdd}
T {ia floor 0.1875 ig; a deeper least gain} 5890 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6400 -800 0 0 {name=M10_2 L=1 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6420 -830 0 0 {name=l152 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 6380 -800 0 0 {name=l153 sig_type=std_logic lab=pg}
C {lab_pin.sym} 6420 -770 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6420 -800 0 0 {name=l155 sig_type=std_logic lab=vdd}
T {ib floor 0.5 ig, which holds the load's pole at most gain} 6490 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5800 0 0 0 {name=M16_2 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5820 -30 0 0 {name=l156 sig_type=std_logic lab=va2}
C {lab_pin.sym} 5780 0 0 0 {name=l157 sig_type=std_logic lab=va2}
C {lab_pin.sym} 5820 30 0 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5820 0 0 0 {name=l159 sig_type=std_logic lab=vss}
T {ia diode, unit of the cell's tails} 5890 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6400 0 0 0 {name=M17_2 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6420 -30 0 0 {name=l160 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 6380 0 0 0 {name=l161 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 6420 30 0 0 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6420 0 0 0 {name=l163 sig_type=std_logic lab=vss}
T {ib diode, unit of the cell's sinks and replica} 6490 -20 0 0 0.25 0.25 {}
T {pair for cell 3, reference r2} 7100 -1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7200 0 0 0 {name=M1_3 L=0.5 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7220 -30 0 0 {name=l164 sig_type=std_logic lab=da3}
C {lab_pin.sym} 7180 0 0 0 {name=l165 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 7220 30 0 0 {name=l166 sig_type=std_logic lab=sa3}
C {lab_pin.sym} 7220 0 0 0 {name=l167 sig_type=std_logic lab=vss}
T {weak inversion at ig / 2, so the split follows exp(dv / n Vt)} 7290 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7800 0 0 0 {name=M2_3 L=0.5 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7820 -30 0 0 {name=l168 sig_type=std_logic lab=db3}
C {lab_pin.sym} 7780 0 0 0 {name=l169 sig_type=std_logic lab=r2}
C {lab_pin.sym} 7820 30 0 0 {name=l170 sig_type=std_logic lab=sb3}
C {lab_pin.sym} 7820 0 0 0 {name=l171 sig_type=std_logic lab=vss}
T {reference side, matched to its pair} 7890 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7200 400 0 0 {name=M3_3 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7220 370 0 0 {name=l172 sig_type=std_logic lab=sa3}
C {lab_pin.sym} 7180 400 0 0 {name=l173 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 7220 430 0 0 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7220 400 0 0 {name=l175 sig_type=std_logic lab=vss}
T {tail half, ig / 4} 7290 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7800 400 0 0 {name=M4_3 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7820 370 0 0 {name=l176 sig_type=std_logic lab=sb3}
C {lab_pin.sym} 7780 400 0 0 {name=l177 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 7820 430 0 0 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7820 400 0 0 {name=l179 sig_type=std_logic lab=vss}
T {tail half, ig / 4} 7890 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 7500 250 0 0 {name=R1_3 W=1.41 L=10.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7500 220 0 0 {name=l180 sig_type=std_logic lab=sa3}
C {lab_pin.sym} 7500 280 0 0 {name=l181 sig_type=std_logic lab=sb3}
C {lab_pin.sym} 7480 250 0 0 {name=l182 sig_type=std_logic lab=vss}
T {2.5 kOhm, 16 mV at ig / 4: softens the exponential ends} 7590 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7200 -400 0 0 {name=M5_3 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7220 -430 0 0 {name=l183 sig_type=std_logic lab=da3}
C {lab_pin.sym} 7180 -400 0 0 {name=l184 sig_type=std_logic lab=da3}
C {lab_pin.sym} 7220 -370 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7220 -400 0 0 {name=l186 sig_type=std_logic lab=vdd}
T {wide diode, low Vsg, so the pair keeps 0.17 V at vcref + W with slow PMOS cold} 7290 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7800 -400 0 0 {name=M6_3 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7820 -430 0 0 {name=l187 sig_type=std_logic lab=db3}
C {lab_pin.sym} 7780 -400 0 0 {name=l188 sig_type=std_logic lab=db3}
C {lab_pin.sym} 7820 -370 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7820 -400 0 0 {name=l190 sig_type=std_logic lab=vdd}
T {matched to the side-a diode} 7890 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8400 -400 0 0 {name=M7_3 L=1 W=90.56 nf=23 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 8420 -430 0 0 {name=l191 sig_type=std_logic lab=va3}
C {lab_pin.sym} 8380 -400 0 0 {name=l192 sig_type=std_logic lab=da3}
C {lab_pin.sym} 8420 -370 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8420 -400 0 0 {name=l194 sig_type=std_logic lab=vdd}
T {2.83 times side a: ia rises by 1.42 ig across the pair} 8490 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9000 -400 0 0 {name=M8_3 L=1 W=57.6 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9020 -430 0 0 {name=l195 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 8980 -400 0 0 {name=l196 sig_type=std_logic lab=db3}
C {lab_pin.sym} 9020 -370 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 9020 -400 0 0 {name=l198 sig_type=std_logic lab=vdd}
T {1.8 times side b: ib falls by 0.9 ig across the pair} 9090 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8400 -800 0 0 {name=M9_3 L=1 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 8420 -830 0 0 {name=l199 sig_type=std_logic lab=va3}
C {lab_pin.sym} 8380 -800 0 0 {name=l200 sig_type=std_logic lab=pg}
C {lab_pin.sym} 8420 -770 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8420 -800 0 0 {name=l202 sig_type=std_logic lab=vdd}
T {ia floor 0.1875 ig; a deeper least gain} 8490 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9000 -800 0 0 {name=M10_3 L=1 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9020 -830 0 0 {name=l203 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 8980 -800 0 0 {name=l204 sig_type=std_logic lab=pg}
C {lab_pin.sym} 9020 -770 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 9020 -800 0 0 {name=l206 sig_type=std_logic lab=vdd}
T {ib floor 0.5 ig, which holds the load's pole at most gain} 9090 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8400 0 0 0 {name=M16_3 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 8420 -30 0 0 {name=l207 sig_type=std_logic lab=va3}
C {lab_pin.sym} 8380 0 0 0 {name=l208 sig_type=std_logic lab=va3}
C {lab_pin.sym} 8420 30 0 0 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8420 0 0 0 {name=l210 sig_type=std_logic lab=vss}
T {ia diode, unit of the cell's tails} 8490 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 9000 0 0 0 {name=M17_3 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9020 -30 0 0 {name=l211 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 8980 0 0 0 {name=l212 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 9020 30 0 0 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9020 0 0 0 {name=l214 sig_type=std_logic lab=vss}
T {ib diode, unit of the cell's sinks and replica} 9090 -20 0 0 0.25 0.25 {}
T {pair for cell 4, reference r1} 9700 -1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 9800 0 0 0 {name=M1_4 L=0.5 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9820 -30 0 0 {name=l215 sig_type=std_logic lab=da4}
C {lab_pin.sym} 9780 0 0 0 {name=l216 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 9820 30 0 0 {name=l217 sig_type=std_logic lab=sa4}
C {lab_pin.sym} 9820 0 0 0 {name=l218 sig_type=std_logic lab=vss}
T {weak inversion at ig / 2, so the split follows exp(dv / n Vt)} 9890 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 10400 0 0 0 {name=M2_4 L=0.5 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 10420 -30 0 0 {name=l219 sig_type=std_logic lab=db4}
C {lab_pin.sym} 10380 0 0 0 {name=l220 sig_type=std_logic lab=r1}
C {lab_pin.sym} 10420 30 0 0 {name=l221 sig_type=std_logic lab=sb4}
C {lab_pin.sym} 10420 0 0 0 {name=l222 sig_type=std_logic lab=vss}
T {reference side, matched to its pair} 10490 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 9800 400 0 0 {name=M3_4 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9820 370 0 0 {name=l223 sig_type=std_logic lab=sa4}
C {lab_pin.sym} 9780 400 0 0 {name=l224 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 9820 430 0 0 {name=l225 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9820 400 0 0 {name=l226 sig_type=std_logic lab=vss}
T {tail half, ig / 4} 9890 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 10400 400 0 0 {name=M4_4 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 10420 370 0 0 {name=l227 sig_type=std_logic lab=sb4}
C {lab_pin.sym} 10380 400 0 0 {name=l228 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 10420 430 0 0 {name=l229 sig_type=std_logic lab=vss}
C {lab_pin.sym} 10420 400 0 0 {name=l230 sig_type=std_logic lab=vss}
T {tail half, ig / 4} 10490 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 10100 250 0 0 {name=R1_4 W=1.41 L=10.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 10100 220 0 0 {name=l231 sig_type=std_logic lab=sa4}
C {lab_pin.sym} 10100 280 0 0 {name=l232 sig_type=std_logic lab=sb4}
C {lab_pin.sym} 10080 250 0 0 {name=l233 sig_type=std_logic lab=vss}
T {2.5 kOhm, 16 mV at ig / 4: softens the exponential ends} 10190 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9800 -400 0 0 {name=M5_4 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9820 -430 0 0 {name=l234 sig_type=std_logic lab=da4}
C {lab_pin.sym} 9780 -400 0 0 {name=l235 sig_type=std_logic lab=da4}
C {lab_pin.sym} 9820 -370 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 9820 -400 0 0 {name=l237 sig_type=std_logic lab=vdd}
T {wide diode, low Vsg, so the pair keeps 0.17 V at vcref + W with slow PMOS cold} 9890 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 10400 -400 0 0 {name=M6_4 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 10420 -430 0 0 {name=l238 sig_type=std_logic lab=db4}
C {lab_pin.sym} 10380 -400 0 0 {name=l239 sig_type=std_logic lab=db4}
C {lab_pin.sym} 10420 -370 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 10420 -400 0 0 {name=l241 sig_type=std_logic lab=vdd}
T {matched to the side-a diode} 10490 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 11000 -400 0 0 {name=M7_4 L=1 W=90.56 nf=23 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 11020 -430 0 0 {name=l242 sig_type=std_logic lab=va4}
C {lab_pin.sym} 10980 -400 0 0 {name=l243 sig_type=std_logic lab=da4}
C {lab_pin.sym} 11020 -370 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 11020 -400 0 0 {name=l245 sig_type=std_logic lab=vdd}
T {2.83 times side a: ia rises by 1.42 ig across the pair} 11090 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 11600 -400 0 0 {name=M8_4 L=1 W=57.6 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 11620 -430 0 0 {name=l246 sig_type=std_logic lab=vb4}
C {lab_pin.sym} 11580 -400 0 0 {name=l247 sig_type=std_logic lab=db4}
C {lab_pin.sym} 11620 -370 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 11620 -400 0 0 {name=l249 sig_type=std_logic lab=vdd}
T {1.8 times side b: ib falls by 0.9 ig across the pair} 11690 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 11000 -800 0 0 {name=M9_4 L=1 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 11020 -830 0 0 {name=l250 sig_type=std_logic lab=va4}
C {lab_pin.sym} 10980 -800 0 0 {name=l251 sig_type=std_logic lab=pg}
C {lab_pin.sym} 11020 -770 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 11020 -800 0 0 {name=l253 sig_type=std_logic lab=vdd}
T {ia floor 0.1875 ig; a deeper least gain} 11090 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 11600 -800 0 0 {name=M10_4 L=1 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 11620 -830 0 0 {name=l254 sig_type=std_logic lab=vb4}
C {lab_pin.sym} 11580 -800 0 0 {name=l255 sig_type=std_logic lab=pg}
C {lab_pin.sym} 11620 -770 0 0 {name=l256 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 11620 -800 0 0 {name=l257 sig_type=std_logic lab=vdd}
T {ib floor 0.5 ig, which holds the load's pole at most gain} 11690 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 11000 0 0 0 {name=M16_4 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 11020 -30 0 0 {name=l258 sig_type=std_logic lab=va4}
C {lab_pin.sym} 10980 0 0 0 {name=l259 sig_type=std_logic lab=va4}
C {lab_pin.sym} 11020 30 0 0 {name=l260 sig_type=std_logic lab=vss}
C {lab_pin.sym} 11020 0 0 0 {name=l261 sig_type=std_logic lab=vss}
T {ia diode, unit of the cell's tails} 11090 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 11600 0 0 0 {name=M17_4 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 11620 -30 0 0 {name=l262 sig_type=std_logic lab=vb4}
C {lab_pin.sym} 11580 0 0 0 {name=l263 sig_type=std_logic lab=vb4}
C {lab_pin.sym} 11620 30 0 0 {name=l264 sig_type=std_logic lab=vss}
C {lab_pin.sym} 11620 0 0 0 {name=l265 sig_type=std_logic lab=vss}
T {ib diode, unit of the cell's sinks and replica} 11690 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -1200 0 0 {name=MS1 L=1 W=26 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -1230 0 0 {name=l266 sig_type=std_logic lab=vsh}
C {lab_pin.sym} 1280 -1200 0 0 {name=l267 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1320 -1170 0 0 {name=l268 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -1200 0 0 {name=l269 sig_type=std_logic lab=vdd}
T {0.81 ig into RSH} 1390 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1200 0 0 {name=MS2 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l270 sig_type=std_logic lab=vsh}
C {lab_pin.sym} 1280 1200 0 0 {name=l271 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1320 1230 0 0 {name=l272 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1200 0 0 {name=l273 sig_type=std_logic lab=vss}
T {a quarter of the input cell's ib out of vsh} 1390 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1600 0 0 {name=MS3 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l274 sig_type=std_logic lab=vsh}
C {lab_pin.sym} 1780 1600 0 0 {name=l275 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 1820 1630 0 0 {name=l276 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1600 0 0 {name=l277 sig_type=std_logic lab=vss}
T {and a quarter of cell 3's, so MSH switches between the two references, clear of both operating points} 1890 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1200 0 0 {name=RSH W=0.35 L=124 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1170 0 0 {name=l278 sig_type=std_logic lab=vsh}
C {lab_pin.sym} 1800 1230 0 0 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 1200 0 0 {name=l280 sig_type=std_logic lab=vss}
T {about 115 kOhm: vsh near 0.3 V with both cells at least gain and 1.5 V with both at most gain} 1890 1180 0 0 0.25 0.25 {}
