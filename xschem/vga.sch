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
C {iopin.sym} -300 150 0 0 {name=p10 lab=cm}
C {iopin.sym} -300 180 0 0 {name=p11 lab=cm_i}
T {Bias mirror and gate bias replica} 0 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -60 0 0 {name=M0 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -90 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 40 -60 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 80 -30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 80 -60 0 1 {name=l4 lab=vss}
T {M0: L=1 W=8 nf=1
10 uA reference diode, wide so that
the sinks can be wide} 150 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 -60 0 0 {name=R1 W=0.35 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 -90 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 480 -30 0 1 {name=l6 lab=vgb}
C {lab_pin.sym} 460 -60 0 0 {name=l7 lab=vss}
T {R1: W=0.35 L=90
feeds the pair replica} 570 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -60 0 0 {name=M15 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -90 0 1 {name=l8 lab=vgb}
C {lab_pin.sym} 880 -60 0 0 {name=l9 lab=vgb}
C {lab_pin.sym} 920 -30 0 1 {name=l10 lab=vr}
C {lab_pin.sym} 920 -60 0 1 {name=l11 lab=vss}
T {M15: L=0.15 W=1.6 nf=1
pair replica at the pair current density} 990 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 -60 0 0 {name=R2 W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 -90 0 1 {name=l12 lab=vr}
C {lab_pin.sym} 1320 -30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1300 -60 0 0 {name=l14 lab=vss}
T {R2: W=0.35 L=62
sets the pair sources near 0.4 V} 1410 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1740 -60 0 0 {name=R3 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1740 -90 0 1 {name=l15 lab=vgb}
C {lab_pin.sym} 1740 -30 0 1 {name=l16 lab=gp}
C {lab_pin.sym} 1720 -60 0 0 {name=l17 lab=vss}
T {R3: W=0.35 L=300
gate feed, high pass at 0.5 MHz} 1830 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 -60 0 0 {name=R4 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2160 -90 0 1 {name=l18 lab=vgb}
C {lab_pin.sym} 2160 -30 0 1 {name=l19 lab=gn}
C {lab_pin.sym} 2140 -60 0 0 {name=l20 lab=vss}
T {R4: W=0.35 L=300
gate feed} 2250 -100 0 0 0.2 0.2 {}
T {Input coupling} 0 340 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 460 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 430 0 1 {name=l21 lab=gp}
C {lab_pin.sym} 60 490 0 1 {name=l22 lab=inp}
T {C1: W=30 L=30
frees the pair level from the rgc} 150 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 460 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 430 0 1 {name=l23 lab=gn}
C {lab_pin.sym} 480 490 0 1 {name=l24 lab=inn}
T {C2: W=30 L=30
matches C1} 570 420 0 0 0.2 0.2 {}
T {Degenerated pair} 0 600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 720 0 0 {name=M1 L=0.2 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 690 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 40 720 0 0 {name=l26 lab=gp}
C {lab_pin.sym} 80 750 0 1 {name=l27 lab=sp}
C {lab_pin.sym} 80 720 0 1 {name=l28 lab=vss}
T {M1: L=0.2 W=12 nf=2
pair, p half A} 150 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 720 0 0 {name=M2 L=0.2 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 690 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 460 720 0 0 {name=l30 lab=gn}
C {lab_pin.sym} 500 750 0 1 {name=l31 lab=sn}
C {lab_pin.sym} 500 720 0 1 {name=l32 lab=vss}
T {M2: L=0.2 W=12 nf=2
pair, n half A} 570 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 720 0 0 {name=M3 L=0.2 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 690 0 1 {name=l33 lab=outn}
C {lab_pin.sym} 880 720 0 0 {name=l34 lab=gn}
C {lab_pin.sym} 920 750 0 1 {name=l35 lab=sn}
C {lab_pin.sym} 920 720 0 1 {name=l36 lab=vss}
T {M3: L=0.2 W=12 nf=2
pair, n half B} 990 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 720 0 0 {name=M4 L=0.2 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 690 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 1300 720 0 0 {name=l38 lab=gp}
C {lab_pin.sym} 1340 750 0 1 {name=l39 lab=sp}
C {lab_pin.sym} 1340 720 0 1 {name=l40 lab=vss}
T {M4: L=0.2 W=12 nf=2
pair, p half B} 1410 680 0 0 0.2 0.2 {}
T {Source sinks and degeneration} 0 860 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 980 0 0 {name=M5 L=1 W=124 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 950 0 1 {name=l41 lab=sp}
C {lab_pin.sym} 40 980 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 80 1010 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 80 980 0 1 {name=l44 lab=vss}
T {M5: L=1 W=124 nf=8
sink 15.5x, wide for a low saturation voltage
at fast, 1.62 V and hot, and 3% over the fixed
loads' share to hold the output common mode} 150 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 980 0 0 {name=M6 L=1 W=124 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 950 0 1 {name=l45 lab=sn}
C {lab_pin.sym} 460 980 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} 500 1010 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 500 980 0 1 {name=l48 lab=vss}
T {M6: L=1 W=124 nf=8
sink, as M5} 570 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 900 980 0 0 {name=M29 L=0.9 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 920 950 0 1 {name=l49 lab=sp}
C {lab_pin.sym} 880 980 0 0 {name=l50 lab=ga}
C {lab_pin.sym} 920 1010 0 1 {name=l51 lab=sn}
C {lab_pin.sym} 920 980 0 1 {name=l52 lab=vss}
T {M29: L=0.9 W=0.42 nf=1
low-gain segment, native, alone at the 79.3 dBOhm point
long, so it needs about 0.3 V of overdrive there at ss_cold
and works in strong inversion, where a triode device does not expand} 990 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1320 980 0 0 {name=M30 L=0.9 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1340 950 0 1 {name=l53 lab=sp}
C {lab_pin.sym} 1300 980 0 0 {name=l54 lab=gb}
C {lab_pin.sym} 1340 1010 0 1 {name=l55 lab=sn}
C {lab_pin.sym} 1340 980 0 1 {name=l56 lab=vss}
T {M30: L=0.9 W=2 nf=1
mid segment, native, on gb
off through the 79.3 dBOhm peaks, carries the 91.0 dBOhm point
long for about 0.22 V of overdrive there at ss_cold} 1410 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 980 0 0 {name=M7 L=0.3 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1760 950 0 1 {name=l57 lab=sp}
C {lab_pin.sym} 1720 980 0 0 {name=l58 lab=gc}
C {lab_pin.sym} 1760 1010 0 1 {name=l59 lab=sn}
C {lab_pin.sym} 1760 980 0 1 {name=l60 lab=vss}
T {M7: L=0.3 W=18 nf=1
high-gain segment, Ron sets the maximum gain
on gc, which starts last and clips by vctrl = 1.2 V} 1830 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 980 0 0 {name=R5 W=0.35 L=109 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2160 950 0 1 {name=l61 lab=sp}
C {lab_pin.sym} 2160 1010 0 1 {name=l62 lab=sn}
C {lab_pin.sym} 2140 980 0 0 {name=l63 lab=vss}
T {R5: W=0.35 L=109
floor, sets the minimum gain
small, so that M29 carries the 79.3 dBOhm point} 2250 940 0 0 0.2 0.2 {}
T {Control law} 0 1380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 1500 0 0 {name=M23 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 1470 0 1 {name=l64 lab=pm}
C {lab_pin.sym} 40 1500 0 0 {name=l65 lab=vctrl}
C {lab_pin.sym} 80 1530 0 1 {name=l66 lab=sc}
C {lab_pin.sym} 80 1500 0 1 {name=l67 lab=vss}
T {M23: L=1 W=8 nf=1
converts vctrl to a current} 150 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 1500 0 0 {name=R9 W=0.35 L=36 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 1470 0 1 {name=l68 lab=sc}
C {lab_pin.sym} 480 1530 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 460 1500 0 0 {name=l70 lab=vss}
T {R9: W=0.35 L=36
sets the control current} 570 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1500 0 0 {name=M24 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 880 1500 0 0 {name=l72 lab=pm}
C {lab_pin.sym} 920 1530 0 1 {name=l73 lab=pm}
C {lab_pin.sym} 920 1500 0 1 {name=l74 lab=vdd}
T {M24: L=1 W=4 nf=1
control current diode} 990 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 1500 0 0 {name=M25 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 1470 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1300 1500 0 0 {name=l76 lab=pm}
C {lab_pin.sym} 1340 1530 0 1 {name=l77 lab=ga}
C {lab_pin.sym} 1340 1500 0 1 {name=l78 lab=vdd}
T {M25: L=1 W=4 nf=1
mirror into R10} 1410 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1740 1500 0 0 {name=R10 W=0.35 L=375 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1740 1470 0 1 {name=l79 lab=ga}
C {lab_pin.sym} 1740 1530 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1720 1500 0 0 {name=l81 lab=vss}
T {R10: W=0.35 L=375
ga rises 1.5 times as fast as gb, for the overdrive
that the longer M29 needs, and clips near vdd
above the 91.0 dBOhm point} 1830 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 1500 0 0 {name=M26 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 1470 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 2140 1500 0 0 {name=l83 lab=pm}
C {lab_pin.sym} 2180 1530 0 1 {name=l84 lab=gb}
C {lab_pin.sym} 2180 1500 0 1 {name=l85 lab=vdd}
T {M26: L=1 W=4 nf=1
mirror into R11} 2250 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 60 1760 0 0 {name=R11 W=0.35 L=375 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 1730 0 1 {name=l86 lab=gb}
C {lab_pin.sym} 60 1790 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 40 1760 0 0 {name=l88 lab=vss}
T {R11: W=0.35 L=375
matches R10} 150 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1760 0 0 {name=M27 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1730 0 1 {name=l89 lab=gb}
C {lab_pin.sym} 460 1760 0 0 {name=l90 lab=ibias}
C {lab_pin.sym} 500 1790 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 500 1760 0 1 {name=l92 lab=vss}
T {M27: L=1 W=3 nf=1
about 3 uA through R11 holds gb about 0.7 V below ga
the offset follows ibias, so it is largest at ff, where M29 needs most overdrive} 570 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1760 0 0 {name=M31 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1730 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 880 1760 0 0 {name=l162 lab=pm}
C {lab_pin.sym} 920 1790 0 1 {name=l163 lab=gc}
C {lab_pin.sym} 920 1760 0 1 {name=l164 lab=vdd}
T {M31: L=1 W=4 nf=1
mirror into R12} 990 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 1760 0 0 {name=R12 W=0.35 L=375 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 1730 0 1 {name=l165 lab=gc}
C {lab_pin.sym} 1320 1790 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 1300 1760 0 0 {name=l167 lab=vss}
T {R12: W=0.35 L=375
gc rises 1.5 times as fast as ga} 1410 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 1760 0 0 {name=M32 L=1 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 1730 0 1 {name=l168 lab=gc}
C {lab_pin.sym} 1720 1760 0 0 {name=l169 lab=ibias}
C {lab_pin.sym} 1760 1790 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 1760 1760 0 1 {name=l171 lab=vss}
T {M32: L=1 W=4.2 nf=1
offset sink, gc starts about 1 V of ga after M29} 1830 1720 0 0 0.2 0.2 {}
T {Loads} 0 1900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 2020 0 0 {name=M16 L=1 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 1990 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 40 2020 0 0 {name=l94 lab=pf}
C {lab_pin.sym} 80 2050 0 1 {name=l95 lab=outp}
C {lab_pin.sym} 80 2020 0 1 {name=l96 lab=vdd}
T {M16: L=1 W=28 nf=4
fixed load, 14x, about 80% of the sink} 150 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 2020 0 0 {name=M17 L=1 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 1990 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 460 2020 0 0 {name=l98 lab=pf}
C {lab_pin.sym} 500 2050 0 1 {name=l99 lab=outn}
C {lab_pin.sym} 500 2020 0 1 {name=l100 lab=vdd}
T {M17: L=1 W=28 nf=4
fixed load, 14x} 570 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2020 0 0 {name=M18 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1990 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 880 2020 0 0 {name=l102 lab=pf}
C {lab_pin.sym} 920 2050 0 1 {name=l103 lab=pf}
C {lab_pin.sym} 920 2020 0 1 {name=l104 lab=vdd}
T {M18: L=1 W=2 nf=1
fixed load reference diode} 990 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 2020 0 0 {name=M19 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1990 0 1 {name=l105 lab=pf}
C {lab_pin.sym} 1300 2020 0 0 {name=l106 lab=ibias}
C {lab_pin.sym} 1340 2050 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1340 2020 0 1 {name=l108 lab=vss}
T {M19: L=1 W=8 nf=1
10 uA into M18} 1410 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 2020 0 0 {name=M8 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1760 1990 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1720 2020 0 0 {name=l110 lab=pg}
C {lab_pin.sym} 1760 2050 0 1 {name=l111 lab=outp}
C {lab_pin.sym} 1760 2020 0 1 {name=l112 lab=vdd}
T {M8: L=1 W=6 nf=1
controlled load, 3x M13
only this share is steered, so the loop gain stays near 19 dB} 1830 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 2020 0 0 {name=M9 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 1990 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2140 2020 0 0 {name=l114 lab=pg}
C {lab_pin.sym} 2180 2050 0 1 {name=l115 lab=outn}
C {lab_pin.sym} 2180 2020 0 1 {name=l116 lab=vdd}
T {M9: L=1 W=6 nf=1
controlled load, 3x M13} 2250 1980 0 0 0.2 0.2 {}
T {Common-mode sense} 0 2420 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 60 2540 0 0 {name=R6 W=1.41 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 2510 0 1 {name=l117 lab=outp}
C {lab_pin.sym} 60 2570 0 1 {name=l118 lab=cm}
C {lab_pin.sym} 40 2540 0 0 {name=l119 lab=vss}
T {R6: W=1.41 L=55
sense resistor, also the differential load} 150 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 2540 0 0 {name=R7 W=1.41 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 2510 0 1 {name=l120 lab=outn}
C {lab_pin.sym} 480 2570 0 1 {name=l121 lab=cm}
C {lab_pin.sym} 460 2540 0 0 {name=l122 lab=vss}
T {R7: W=1.41 L=55
sense resistor} 570 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2540 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 2510 0 1 {name=l123 lab=cm}
C {lab_pin.sym} 900 2570 0 1 {name=l124 lab=vss}
T {C3: W=30 L=30
dominant pole of the common-mode loop
carries no differential signal} 990 2500 0 0 0.2 0.2 {}
T {Common-mode amplifier} 0 2680 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 2800 0 0 {name=M10 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 2770 0 1 {name=l125 lab=fa}
C {lab_pin.sym} 40 2800 0 0 {name=l126 lab=cm_i}
C {lab_pin.sym} 80 2830 0 1 {name=l127 lab=fta}
C {lab_pin.sym} 80 2800 0 1 {name=l128 lab=vss}
T {M10: L=0.5 W=16 nf=1
senses the output mean
wide for a low gate-source drop at ss_cold} 150 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 2800 0 0 {name=M11 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 2770 0 1 {name=l129 lab=pg}
C {lab_pin.sym} 460 2800 0 0 {name=l130 lab=vcm}
C {lab_pin.sym} 500 2830 0 1 {name=l131 lab=ftb}
C {lab_pin.sym} 500 2800 0 1 {name=l132 lab=vss}
T {M11: L=0.5 W=16 nf=1
reference side} 570 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 2800 0 0 {name=R8 W=0.35 L=11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 2770 0 1 {name=l133 lab=fta}
C {lab_pin.sym} 900 2830 0 1 {name=l134 lab=ftb}
C {lab_pin.sym} 880 2800 0 0 {name=l135 lab=vss}
T {R8: W=0.35 L=11
degenerates the pair, about -6 dB of loop gain
no DC drop with split tails} 990 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 2800 0 0 {name=M12 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 2770 0 1 {name=l136 lab=fta}
C {lab_pin.sym} 1300 2800 0 0 {name=l137 lab=nt}
C {lab_pin.sym} 1340 2830 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 1340 2800 0 1 {name=l139 lab=vss}
T {M12: L=1 W=16 nf=1
tail, 10 uA at low saturation voltage} 1410 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 2800 0 0 {name=M20 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 2770 0 1 {name=l140 lab=ftb}
C {lab_pin.sym} 1720 2800 0 0 {name=l141 lab=nt}
C {lab_pin.sym} 1760 2830 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1760 2800 0 1 {name=l143 lab=vss}
T {M20: L=1 W=16 nf=1
tail, 10 uA} 1830 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 2800 0 0 {name=M21 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 2770 0 1 {name=l144 lab=nt}
C {lab_pin.sym} 2140 2800 0 0 {name=l145 lab=nt}
C {lab_pin.sym} 2180 2830 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 2180 2800 0 1 {name=l147 lab=vss}
T {M21: L=1 W=16 nf=1
tail reference diode} 2250 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 3060 0 0 {name=M22 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 3030 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 40 3060 0 0 {name=l149 lab=pf}
C {lab_pin.sym} 80 3090 0 1 {name=l150 lab=nt}
C {lab_pin.sym} 80 3060 0 1 {name=l151 lab=vdd}
T {M22: L=1 W=2 nf=1
10 uA into M21} 150 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 3060 0 0 {name=M13 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 3030 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 460 3060 0 0 {name=l153 lab=pg}
C {lab_pin.sym} 500 3090 0 1 {name=l154 lab=pg}
C {lab_pin.sym} 500 3060 0 1 {name=l155 lab=vdd}
T {M13: L=1 W=2 nf=1
diode, M8 and M9 mirror it} 570 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 3060 0 0 {name=M14 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 3030 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 880 3060 0 0 {name=l157 lab=fa}
C {lab_pin.sym} 920 3090 0 1 {name=l158 lab=fa}
C {lab_pin.sym} 920 3060 0 1 {name=l159 lab=vdd}
T {M14: L=1 W=2 nf=1
balances M13} 990 3020 0 0 0.2 0.2 {}
