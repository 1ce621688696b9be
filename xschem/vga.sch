v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vga.sch   Degenerated variable-gain amplifier with resistive CMFB} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -90 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -30 0 0 {name=p4 lab=inn}
C {opin.sym} -300 0 0 0 {name=p5 lab=outp}
C {opin.sym} -300 30 0 0 {name=p6 lab=outn}
C {ipin.sym} -300 60 0 0 {name=p7 lab=vctrl}
C {ipin.sym} -300 90 0 0 {name=p8 lab=vcm}
C {ipin.sym} -300 120 0 0 {name=p9 lab=ibias}
T {Bias mirror and gate bias replica} 0 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -60 0 0 {name=M0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -90 0 1 {name=l10 lab=ibias}
C {lab_pin.sym} 40 -60 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 80 -30 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 80 -60 0 1 {name=l13 lab=vss}
T {M0: L=1 W=4 nf=1
10 uA reference diode} 150 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 -60 0 0 {name=R1 W=0.35 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 -90 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 480 -30 0 1 {name=l15 lab=vgb}
C {lab_pin.sym} 460 -60 0 0 {name=l16 lab=vss}
T {R1: W=0.35 L=90
feeds the pair replica} 570 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -60 0 0 {name=M15 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -90 0 1 {name=l17 lab=vgb}
C {lab_pin.sym} 880 -60 0 0 {name=l18 lab=vgb}
C {lab_pin.sym} 920 -30 0 1 {name=l19 lab=vr}
C {lab_pin.sym} 920 -60 0 1 {name=l20 lab=vss}
T {M15: L=0.15 W=1.6 nf=1
pair replica at the pair current density} 990 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 -60 0 0 {name=R2 W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 -90 0 1 {name=l21 lab=vr}
C {lab_pin.sym} 1320 -30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1300 -60 0 0 {name=l23 lab=vss}
T {R2: W=0.35 L=62
sets the pair sources near 0.4 V} 1410 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1740 -60 0 0 {name=R3 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1740 -90 0 1 {name=l24 lab=vgb}
C {lab_pin.sym} 1740 -30 0 1 {name=l25 lab=gp}
C {lab_pin.sym} 1720 -60 0 0 {name=l26 lab=vss}
T {R3: W=0.35 L=300
gate feed, high pass at 0.5 MHz} 1830 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 -60 0 0 {name=R4 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2160 -90 0 1 {name=l27 lab=vgb}
C {lab_pin.sym} 2160 -30 0 1 {name=l28 lab=gn}
C {lab_pin.sym} 2140 -60 0 0 {name=l29 lab=vss}
T {R4: W=0.35 L=300
gate feed} 2250 -100 0 0 0.2 0.2 {}
T {Input coupling} 0 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 200 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 170 0 1 {name=l30 lab=gp}
C {lab_pin.sym} 60 230 0 1 {name=l31 lab=inp}
T {C1: W=30 L=30
frees the pair level from the rgc} 150 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 200 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l32 lab=gn}
C {lab_pin.sym} 480 230 0 1 {name=l33 lab=inn}
T {C2: W=30 L=30
matches C1} 570 160 0 0 0.2 0.2 {}
T {Degenerated pair} 0 340 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 460 0 0 {name=M1 L=0.2 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 430 0 1 {name=l34 lab=outp}
C {lab_pin.sym} 40 460 0 0 {name=l35 lab=gp}
C {lab_pin.sym} 80 490 0 1 {name=l36 lab=sp}
C {lab_pin.sym} 80 460 0 1 {name=l37 lab=vss}
T {M1: L=0.2 W=12 nf=2
pair, p half A} 150 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 460 0 0 {name=M2 L=0.2 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 430 0 1 {name=l38 lab=outn}
C {lab_pin.sym} 460 460 0 0 {name=l39 lab=gn}
C {lab_pin.sym} 500 490 0 1 {name=l40 lab=sn}
C {lab_pin.sym} 500 460 0 1 {name=l41 lab=vss}
T {M2: L=0.2 W=12 nf=2
pair, n half A} 570 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 460 0 0 {name=M3 L=0.2 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 430 0 1 {name=l42 lab=outn}
C {lab_pin.sym} 880 460 0 0 {name=l43 lab=gn}
C {lab_pin.sym} 920 490 0 1 {name=l44 lab=sn}
C {lab_pin.sym} 920 460 0 1 {name=l45 lab=vss}
T {M3: L=0.2 W=12 nf=2
pair, n half B} 990 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 460 0 0 {name=M4 L=0.2 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 430 0 1 {name=l46 lab=outp}
C {lab_pin.sym} 1300 460 0 0 {name=l47 lab=gp}
C {lab_pin.sym} 1340 490 0 1 {name=l48 lab=sp}
C {lab_pin.sym} 1340 460 0 1 {name=l49 lab=vss}
T {M4: L=0.2 W=12 nf=2
pair, p half B} 1410 420 0 0 0.2 0.2 {}
T {Source sinks and degeneration} 0 600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 720 0 0 {name=M5 L=1 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 690 0 1 {name=l50 lab=sp}
C {lab_pin.sym} 40 720 0 0 {name=l51 lab=ibias}
C {lab_pin.sym} 80 750 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 80 720 0 1 {name=l53 lab=vss}
T {M5: L=1 W=60 nf=4
sink 15x} 150 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 720 0 0 {name=M6 L=1 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 690 0 1 {name=l54 lab=sn}
C {lab_pin.sym} 460 720 0 0 {name=l55 lab=ibias}
C {lab_pin.sym} 500 750 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 500 720 0 1 {name=l57 lab=vss}
T {M6: L=1 W=60 nf=4
sink 15x} 570 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 720 0 0 {name=M7 L=0.3 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 690 0 1 {name=l58 lab=sp}
C {lab_pin.sym} 880 720 0 0 {name=l59 lab=vctrl}
C {lab_pin.sym} 920 750 0 1 {name=l60 lab=sn}
C {lab_pin.sym} 920 720 0 1 {name=l61 lab=vss}
T {M7: L=0.3 W=16 nf=1
triode degeneration, Ron sets the maximum gain} 990 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 720 0 0 {name=R5 W=0.35 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 690 0 1 {name=l62 lab=sp}
C {lab_pin.sym} 1320 750 0 1 {name=l63 lab=sn}
C {lab_pin.sym} 1300 720 0 0 {name=l64 lab=vss}
T {R5: W=0.35 L=38
floor, sets the minimum gain} 1410 680 0 0 0.2 0.2 {}
T {Loads and common-mode sense} 0 860 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 980 0 0 {name=M8 L=1 W=30 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 950 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 40 980 0 0 {name=l66 lab=pg}
C {lab_pin.sym} 80 1010 0 1 {name=l67 lab=outp}
C {lab_pin.sym} 80 980 0 1 {name=l68 lab=vdd}
T {M8: L=1 W=30 nf=4
load source} 150 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 980 0 0 {name=M9 L=1 W=30 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 950 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 460 980 0 0 {name=l70 lab=pg}
C {lab_pin.sym} 500 1010 0 1 {name=l71 lab=outn}
C {lab_pin.sym} 500 980 0 1 {name=l72 lab=vdd}
T {M9: L=1 W=30 nf=4
load source} 570 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 980 0 0 {name=R6 W=1.41 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 950 0 1 {name=l73 lab=outp}
C {lab_pin.sym} 900 1010 0 1 {name=l74 lab=cm}
C {lab_pin.sym} 880 980 0 0 {name=l75 lab=vss}
T {R6: W=1.41 L=55
sense resistor, also the differential load} 990 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 980 0 0 {name=R7 W=1.41 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 950 0 1 {name=l76 lab=outn}
C {lab_pin.sym} 1320 1010 0 1 {name=l77 lab=cm}
C {lab_pin.sym} 1300 980 0 0 {name=l78 lab=vss}
T {R7: W=1.41 L=55
sense resistor} 1410 940 0 0 0.2 0.2 {}
T {Common-mode amplifier} 0 1120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 1240 0 0 {name=M10 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 1210 0 1 {name=l79 lab=fa}
C {lab_pin.sym} 40 1240 0 0 {name=l80 lab=cm}
C {lab_pin.sym} 80 1270 0 1 {name=l81 lab=ft}
C {lab_pin.sym} 80 1240 0 1 {name=l82 lab=vss}
T {M10: L=0.5 W=4 nf=1
senses the output mean} 150 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 1240 0 0 {name=M11 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 1210 0 1 {name=l83 lab=pg}
C {lab_pin.sym} 460 1240 0 0 {name=l84 lab=vcm}
C {lab_pin.sym} 500 1270 0 1 {name=l85 lab=ft}
C {lab_pin.sym} 500 1240 0 1 {name=l86 lab=vss}
T {M11: L=0.5 W=4 nf=1
reference side} 570 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1240 0 0 {name=M12 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1210 0 1 {name=l87 lab=ft}
C {lab_pin.sym} 880 1240 0 0 {name=l88 lab=ibias}
C {lab_pin.sym} 920 1270 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 920 1240 0 1 {name=l90 lab=vss}
T {M12: L=1 W=8 nf=1
tail 2x} 990 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 1240 0 0 {name=M13 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 1210 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1300 1240 0 0 {name=l92 lab=pg}
C {lab_pin.sym} 1340 1270 0 1 {name=l93 lab=pg}
C {lab_pin.sym} 1340 1240 0 1 {name=l94 lab=vdd}
T {M13: L=1 W=2 nf=1
diode, loads mirror it} 1410 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 1240 0 0 {name=M14 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1760 1210 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1720 1240 0 0 {name=l96 lab=fa}
C {lab_pin.sym} 1760 1270 0 1 {name=l97 lab=fa}
C {lab_pin.sym} 1760 1240 0 1 {name=l98 lab=vdd}
T {M14: L=1 W=2 nf=1
balances M13} 1830 1200 0 0 0.2 0.2 {}
