v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rgc.sch   Regulated-cascode transimpedance input stage} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -90 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -30 0 0 {name=p4 lab=inn}
C {opin.sym} -300 0 0 0 {name=p5 lab=outp}
C {opin.sym} -300 30 0 0 {name=p6 lab=outn}
C {ipin.sym} -300 60 0 0 {name=p7 lab=ibias}
C {opin.sym} -300 90 0 0 {name=p8 lab=gbp}
C {ipin.sym} -300 120 0 0 {name=p9 lab=gbp_i}
C {opin.sym} -300 150 0 0 {name=p10 lab=gbn}
C {ipin.sym} -300 180 0 0 {name=p11 lab=gbn_i}
T {Bias mirror} 0 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -60 0 0 {name=M0 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -90 0 1 {name=l8 lab=ibias}
C {lab_pin.sym} 40 -60 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 80 -30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 80 -60 0 1 {name=l11 lab=vss}
T {M0: L=2 W=2 nf=1
10 uA reference diode} 150 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -60 0 0 {name=M5 L=2 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -90 0 1 {name=l12 lab=inp}
C {lab_pin.sym} 460 -60 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 500 -30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 500 -60 0 1 {name=l15 lab=vss}
T {M5: L=2 W=24 nf=2
long input sink 12x, low gm for low noise} 570 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -60 0 0 {name=M6 L=2 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -90 0 1 {name=l16 lab=inn}
C {lab_pin.sym} 880 -60 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 920 -30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 920 -60 0 1 {name=l19 lab=vss}
T {M6: L=2 W=24 nf=2
matches M5} 990 -100 0 0 0.2 0.2 {}
T {Regulated cascode, p side} 0 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 60 200 0 0 {name=M1 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 80 170 0 1 {name=l20 lab=outp}
C {lab_pin.sym} 40 200 0 0 {name=l21 lab=gbp_i}
C {lab_pin.sym} 80 230 0 1 {name=l22 lab=inp}
C {lab_pin.sym} 80 200 0 1 {name=l23 lab=vss}
T {M1: L=0.5 W=20 nf=4
native common gate, Vgs near 0.2 V leaves the booster
its headroom, short and narrow to keep gbp and outp light} 150 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 480 200 0 0 {name=M2 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l24 lab=outp}
C {lab_pin.sym} 460 200 0 0 {name=l25 lab=gbp_i}
C {lab_pin.sym} 500 230 0 1 {name=l26 lab=inp}
C {lab_pin.sym} 500 200 0 1 {name=l27 lab=vss}
T {M2: L=0.5 W=20 nf=4
second half of the common gate} 570 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 200 0 0 {name=M7 L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l28 lab=gbp}
C {lab_pin.sym} 880 200 0 0 {name=l29 lab=inp}
C {lab_pin.sym} 920 230 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l31 lab=vss}
T {M7: L=0.5 W=32 nf=4
booster half, weak inversion} 990 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 200 0 0 {name=M8 L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 170 0 1 {name=l32 lab=gbp}
C {lab_pin.sym} 1300 200 0 0 {name=l33 lab=inp}
C {lab_pin.sym} 1340 230 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1340 200 0 1 {name=l35 lab=vss}
T {M8: L=0.5 W=32 nf=4
booster half} 1410 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1740 200 0 0 {name=R1 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1740 170 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1740 230 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 1720 200 0 0 {name=l38 lab=vss}
T {R1: W=1.41 L=20.5
near 5 kOhm, 2*R2 sets Zt, carries only part of the cascode current} 1830 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 200 0 0 {name=R3 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2160 170 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 2160 230 0 1 {name=l40 lab=gbp}
C {lab_pin.sym} 2140 200 0 0 {name=l41 lab=vss}
T {R3: W=0.35 L=14
booster load, loop gain near 14} 2250 160 0 0 0.2 0.2 {}
T {Regulated cascode, n side} 0 340 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 60 460 0 0 {name=M3 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 80 430 0 1 {name=l42 lab=outn}
C {lab_pin.sym} 40 460 0 0 {name=l43 lab=gbn_i}
C {lab_pin.sym} 80 490 0 1 {name=l44 lab=inn}
C {lab_pin.sym} 80 460 0 1 {name=l45 lab=vss}
T {M3: L=0.5 W=20 nf=4
native common gate, Vgs near 0.2 V leaves the booster
its headroom, short and narrow to keep gbn and outn light} 150 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 480 460 0 0 {name=M4 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 500 430 0 1 {name=l46 lab=outn}
C {lab_pin.sym} 460 460 0 0 {name=l47 lab=gbn_i}
C {lab_pin.sym} 500 490 0 1 {name=l48 lab=inn}
C {lab_pin.sym} 500 460 0 1 {name=l49 lab=vss}
T {M4: L=0.5 W=20 nf=4
second half of the common gate} 570 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 460 0 0 {name=M9 L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 430 0 1 {name=l50 lab=gbn}
C {lab_pin.sym} 880 460 0 0 {name=l51 lab=inn}
C {lab_pin.sym} 920 490 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 920 460 0 1 {name=l53 lab=vss}
T {M9: L=0.5 W=32 nf=4
booster half, weak inversion} 990 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 460 0 0 {name=M10 L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 430 0 1 {name=l54 lab=gbn}
C {lab_pin.sym} 1300 460 0 0 {name=l55 lab=inn}
C {lab_pin.sym} 1340 490 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1340 460 0 1 {name=l57 lab=vss}
T {M10: L=0.5 W=32 nf=4
booster half} 1410 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1740 460 0 0 {name=R2 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1740 430 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1740 490 0 1 {name=l59 lab=outn}
C {lab_pin.sym} 1720 460 0 0 {name=l60 lab=vss}
T {R2: W=1.41 L=20.5
near 5 kOhm, 2*R2 sets Zt, carries only part of the cascode current} 1830 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 460 0 0 {name=R4 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2160 430 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2160 490 0 1 {name=l62 lab=gbn}
C {lab_pin.sym} 2140 460 0 0 {name=l63 lab=vss}
T {R4: W=0.35 L=14
booster load, loop gain near 14} 2250 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -60 0 0 {name=M11 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -90 0 1 {name=l64 lab=pb}
C {lab_pin.sym} 1300 -60 0 0 {name=l65 lab=ibias}
C {lab_pin.sym} 1340 -30 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1340 -60 0 1 {name=l67 lab=vss}
T {M11: L=2 W=2 nf=1
matches M0, 10 uA into the PMOS diode} 1410 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -60 0 0 {name=M12 L=0.5 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 -90 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 1720 -60 0 0 {name=l69 lab=pb}
C {lab_pin.sym} 1760 -30 0 1 {name=l70 lab=pb}
C {lab_pin.sym} 1760 -60 0 1 {name=l71 lab=vdd}
T {M12: L=0.5 W=2.8 nf=1
PMOS reference diode for M13 and M14} 1830 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 200 0 0 {name=M13 L=0.5 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 170 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 2560 200 0 0 {name=l73 lab=pb}
C {lab_pin.sym} 2600 230 0 1 {name=l74 lab=outp}
C {lab_pin.sym} 2600 200 0 1 {name=l75 lab=vdd}
T {M13: L=0.5 W=14 nf=2
5x M12, 26 to 56 uA over the corners, so R1 drops 0.2 V less
and M1/M2 keep their margin at the crest at 1.62 V} 2670 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 200 0 0 {name=R5 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 170 0 1 {name=l76 lab=gbp}
C {lab_pin.sym} 3000 230 0 1 {name=l77 lab=zp}
C {lab_pin.sym} 2980 200 0 0 {name=l78 lab=vss}
T {R5: W=0.35 L=6
with C1, lead-lag on gbp, HF loop gain R3||R5} 3090 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3420 200 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 3420 170 0 1 {name=l79 lab=zp}
C {lab_pin.sym} 3420 230 0 1 {name=l80 lab=vss}
T {C1: W=10 L=10
pole near 40 MHz, zero near 140 MHz, 62 deg margin} 3510 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 460 0 0 {name=M14 L=0.5 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 430 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 2560 460 0 0 {name=l82 lab=pb}
C {lab_pin.sym} 2600 490 0 1 {name=l83 lab=outn}
C {lab_pin.sym} 2600 460 0 1 {name=l84 lab=vdd}
T {M14: L=0.5 W=14 nf=2
matches M13} 2670 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 460 0 0 {name=R6 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 430 0 1 {name=l85 lab=gbn}
C {lab_pin.sym} 3000 490 0 1 {name=l86 lab=zn}
C {lab_pin.sym} 2980 460 0 0 {name=l87 lab=vss}
T {R6: W=0.35 L=6
matches R5} 3090 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3420 460 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 3420 430 0 1 {name=l88 lab=zn}
C {lab_pin.sym} 3420 490 0 1 {name=l89 lab=vss}
T {C2: W=10 L=10
matches C1} 3510 420 0 0 0.2 0.2 {}
