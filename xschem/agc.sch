v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {agc.sch  peak detector, integrator and amp_ok comparator} 0 -300 0 0 0.6 0.6 {}
T {----------------------------------------------------------------------} 0 -270 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 60 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 90 0 0 {name=p4 lab=inn}
C {ipin.sym} -300 120 0 0 {name=p5 lab=vamp}
C {ipin.sym} -300 150 0 0 {name=p6 lab=en_int}
C {opin.sym} -300 180 0 0 {name=p7 lab=vctrl}
C {opin.sym} -300 210 0 0 {name=p8 lab=amp_ok}
C {ipin.sym} -300 240 0 0 {name=p9 lab=ibias}
C {iopin.sym} -300 270 0 0 {name=p10 lab=vfb}
C {iopin.sym} -300 300 0 0 {name=p11 lab=vfb_i}
T {Bias and enable} 0 -120 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=20 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=vss}
T {10 uA diode, 1 um fingers like every sink} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} 20 200 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=ibias}
C {lab_pin.sym} 20 230 0 1 {name=l8 lab=vss}
T {shorts the diode while en_int is low} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l9 lab=en_int}
C {lab_pin.sym} 20 400 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 370 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l12 lab=en_b}
T {enable inverter} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l13 lab=en_int}
C {lab_pin.sym} 20 600 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 20 570 0 1 {name=l15 lab=en_b}
C {lab_pin.sym} 20 630 0 1 {name=l16 lab=vss}
T {enable inverter} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M5 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 20 800 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 20 770 0 1 {name=l19 lab=pb}
C {lab_pin.sym} 20 830 0 1 {name=l20 lab=vss}
T {2 uA into the PMOS reference} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=M6 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 20 1000 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 20 970 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 1030 0 1 {name=l24 lab=pb}
T {PMOS reference diode, lvt for headroom at 1.62 V} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l25 lab=en_int}
C {lab_pin.sym} 20 1200 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 20 1170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l28 lab=pb}
T {turns PMOS sources off while en_int is low} 60 1190 0 0 0.2 0.2 {}
T {Rectifier and replicas} 1040 -120 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=M10 L=1 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l29 lab=inp}
C {lab_pin.sym} 1060 0 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1060 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1060 30 0 1 {name=l32 lab=hold}
T {weak-inversion follower, fingers as wide as the replica's} 1100 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 200 0 0 {name=M11 L=1 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 200 0 0 {name=l33 lab=inn}
C {lab_pin.sym} 1060 200 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1060 170 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1060 230 0 1 {name=l36 lab=hold}
T {matched to M10} 1100 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=M12 L=2 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 400 0 0 {name=l37 lab=ibias}
C {lab_pin.sym} 1060 400 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1060 370 0 1 {name=l39 lab=hold}
C {lab_pin.sym} 1060 430 0 1 {name=l40 lab=vss}
T {1 uA release, sets the detector pole with the hold cap} 1100 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 600 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 570 0 1 {name=l41 lab=hold}
C {lab_pin.sym} 1040 630 0 1 {name=l42 lab=vss}
T {hold cap, pole above 3 MHz at 105 C including ripple} 1100 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 800 0 0 {name=M13 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 800 0 0 {name=l43 lab=ref_t}
C {lab_pin.sym} 1060 800 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1060 770 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1060 830 0 1 {name=l46 lab=rep_t}
T {M13: L=1 W=16 nf=4, 4 um fingers like M10. 2.5 times the followers' density keeps the reading flat over -40 to 105 C} 1100 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1000 0 0 {name=M14 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1000 0 0 {name=l47 lab=ibias}
C {lab_pin.sym} 1060 1000 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1060 970 0 1 {name=l49 lab=rep_t}
C {lab_pin.sym} 1060 1030 0 1 {name=l50 lab=vss}
T {replica sink} 1100 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1200 0 0 {name=M15 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1200 0 0 {name=l51 lab=ref_k}
C {lab_pin.sym} 1060 1200 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1060 1170 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1060 1230 0 1 {name=l54 lab=rep_k}
T {threshold replica for amp_ok, copy of M13} 1100 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1400 0 0 {name=M16 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1400 0 0 {name=l55 lab=ibias}
C {lab_pin.sym} 1060 1400 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1060 1370 0 1 {name=l57 lab=rep_k}
C {lab_pin.sym} 1060 1430 0 1 {name=l58 lab=vss}
T {replica sink} 1100 1390 0 0 0.2 0.2 {}
T {Common mode and reference shift} 2080 -120 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} 2080 0 0 0 {name=R1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 -30 0 1 {name=l59 lab=inp}
C {lab_pin.sym} 2080 30 0 1 {name=l60 lab=cm}
C {lab_pin.sym} 2060 0 0 0 {name=l61 lab=vss}
T {averaging pair, 400 kOhm differential load} 2140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 200 0 0 {name=R2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 170 0 1 {name=l62 lab=inn}
C {lab_pin.sym} 2080 230 0 1 {name=l63 lab=cm}
C {lab_pin.sym} 2060 200 0 0 {name=l64 lab=vss}
T {averaging pair} 2140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 400 0 0 {name=R3 W=0.35 L=6.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 370 0 1 {name=l65 lab=ref_lo}
C {lab_pin.sym} 2080 430 0 1 {name=l66 lab=cm}
C {lab_pin.sym} 2060 400 0 0 {name=l67 lab=vss}
T {R3: W=0.35 L=6.4, ref_lo at 75.8% of the shift, falling threshold} 2140 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 600 0 0 {name=R4 W=0.35 L=29.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 570 0 1 {name=l68 lab=ref_t}
C {lab_pin.sym} 2080 630 0 1 {name=l69 lab=ref_hi}
C {lab_pin.sym} 2060 600 0 0 {name=l70 lab=vss}
T {R4: W=0.35 L=29.2, top of the ladder at ref_t} 2140 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 800 0 0 {name=R5 W=0.35 L=347.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 770 0 1 {name=l71 lab=vfb}
C {lab_pin.sym} 2080 830 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 2060 800 0 0 {name=l73 lab=vss}
T {R5: W=0.35 L=347.4, vamp/R5 into the chain, about 0.4 vamp of shift; centres the reading over the corners} 2140 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 1000 0 0 {name=R6 W=0.35 L=4.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 970 0 1 {name=l301 lab=ref_hi}
C {lab_pin.sym} 2080 1030 0 1 {name=l302 lab=ref_lo}
C {lab_pin.sym} 2060 1000 0 0 {name=l303 lab=vss}
T {R6: W=0.35 L=4.8, ref_hi at 79.2% of the shift, rising threshold.
The replica tracks the detector's gain, so the taps are placed for the comparator lag
on a 10 mV/us ramp alone, and amp_ok switches near 84% and 76% of the regulated amplitude} 2140 990 0 0 0.2 0.2 {}
T {vamp to current} 3120 -120 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 0 0 0 {name=M20 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3100 0 0 0 {name=l74 lab=pb}
C {lab_pin.sym} 3140 0 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 3140 -30 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 3140 30 0 1 {name=l77 lab=vi_tail}
T {1 uA tail} 3180 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 200 0 0 {name=M21 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3100 200 0 0 {name=l78 lab=vamp}
C {lab_pin.sym} 3140 200 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 3140 170 0 1 {name=l80 lab=vi_tail}
C {lab_pin.sym} 3140 230 0 1 {name=l81 lab=vi_a}
T {M21, M22: L=4 W=10, body on vdd lifts the tail, so M22 stays saturated at 1.62 V and 105 C.
Long L for gain, because the copy of vamp on R5 is only as good as this stage} 3180 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 400 0 0 {name=M22 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3100 400 0 0 {name=l82 lab=vfb_i}
C {lab_pin.sym} 3140 400 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 3140 370 0 1 {name=l84 lab=vi_tail}
C {lab_pin.sym} 3140 430 0 1 {name=l85 lab=vi_b}
T {feedback side, loop broken at vfb/vfb_i for the margin bench} 3180 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 600 0 0 {name=M23 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 600 0 0 {name=l86 lab=vi_a}
C {lab_pin.sym} 3140 600 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 3140 570 0 1 {name=l88 lab=vi_a}
C {lab_pin.sym} 3140 630 0 1 {name=l89 lab=vss}
T {mirror load} 3180 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 800 0 0 {name=M24 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 800 0 0 {name=l90 lab=vi_a}
C {lab_pin.sym} 3140 800 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 3140 770 0 1 {name=l92 lab=vi_b}
C {lab_pin.sym} 3140 830 0 1 {name=l93 lab=vss}
T {mirror load} 3180 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 1000 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 3120 970 0 1 {name=l94 lab=vi_b}
C {lab_pin.sym} 3120 1030 0 1 {name=l95 lab=vss}
T {0.2 pF, keeps the follower loop stable} 3180 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3120 1200 0 0 {name=M25 L=1 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3100 1200 0 0 {name=l96 lab=vi_b}
C {lab_pin.sym} 3140 1200 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 3140 1170 0 1 {name=l98 lab=pv}
C {lab_pin.sym} 3140 1230 0 1 {name=l99 lab=vfb}
T {M25: L=1 W=80 nf=4, forces vamp across R5; wide for a low vi_b under M22} 3180 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 1400 0 0 {name=M26 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3100 1400 0 0 {name=l100 lab=pv}
C {lab_pin.sym} 3140 1400 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 3140 1370 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 3140 1430 0 1 {name=l103 lab=pv}
T {M26, M27: L=8 W=8, long L keeps the copy within 0.7% from 1.62 to 1.98 V} 3180 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 1600 0 0 {name=M27 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3100 1600 0 0 {name=l104 lab=pv}
C {lab_pin.sym} 3140 1600 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 3140 1570 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 3140 1630 0 1 {name=l107 lab=ref_t}
T {sources vamp/R5 into the shift chain} 3180 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 1800 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 1800 0 0 {name=l108 lab=en_int}
C {lab_pin.sym} 3140 1800 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 3140 1770 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 3140 1830 0 1 {name=l111 lab=pv}
T {off while en_int is low} 3180 1790 0 0 0.2 0.2 {}
T {Integrator} 4160 -120 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4160 0 0 0 {name=M30 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4140 0 0 0 {name=l112 lab=pb}
C {lab_pin.sym} 4180 0 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 4180 -30 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 4180 30 0 1 {name=l115 lab=int_t}
T {M30: L=2 W=4, one 1 uA tail, so tail mismatch moves only the common mode} 4220 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4160 200 0 0 {name=M31 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4140 200 0 0 {name=l116 lab=hold}
C {lab_pin.sym} 4180 200 0 1 {name=l117 lab=int_sa}
C {lab_pin.sym} 4180 170 0 1 {name=l118 lab=int_sa}
C {lab_pin.sym} 4180 230 0 1 {name=l119 lab=int_a}
T {M31, M32: L=2 W=40 lvt, weak inversion at 0.5 uA, body on its source.
Area for a pair offset near 1.7 mV sigma}  4220 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4160 400 0 0 {name=M32 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4140 400 0 0 {name=l120 lab=rep_t}
C {lab_pin.sym} 4180 400 0 1 {name=l121 lab=int_sb}
C {lab_pin.sym} 4180 370 0 1 {name=l122 lab=int_sb}
C {lab_pin.sym} 4180 430 0 1 {name=l123 lab=int_b}
T {matched to the other input} 4220 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4160 600 0 0 {name=M33 L=6 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4140 600 0 0 {name=l124 lab=int_a}
C {lab_pin.sym} 4180 600 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 4180 570 0 1 {name=l126 lab=int_a}
C {lab_pin.sym} 4180 630 0 1 {name=l127 lab=vss}
T {M33 to M36: L=6 W=8, regular Vt for matching.
Each mirror error refers to the input through I/Gm, about 67 mV} 4220 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4160 800 0 0 {name=M34 L=6 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4140 800 0 0 {name=l128 lab=int_b}
C {lab_pin.sym} 4180 800 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 4180 770 0 1 {name=l130 lab=int_b}
C {lab_pin.sym} 4180 830 0 1 {name=l131 lab=vss}
T {diode load} 4220 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4160 1000 0 0 {name=M35 L=6 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4140 1000 0 0 {name=l132 lab=int_b}
C {lab_pin.sym} 4180 1000 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 4180 970 0 1 {name=l134 lab=vctrl}
C {lab_pin.sym} 4180 1030 0 1 {name=l135 lab=vss}
T {output sink, long L for gain} 4220 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4160 1200 0 0 {name=M36 L=6 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4140 1200 0 0 {name=l136 lab=int_a}
C {lab_pin.sym} 4180 1200 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 4180 1170 0 1 {name=l138 lab=int_p}
C {lab_pin.sym} 4180 1230 0 1 {name=l139 lab=vss}
T {turns the other side up} 4220 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4160 1400 0 0 {name=M37 L=6 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4140 1400 0 0 {name=l140 lab=int_p}
C {lab_pin.sym} 4180 1400 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 4180 1370 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 4180 1430 0 1 {name=l143 lab=int_p}
T {M37, M38: L=6 W=12, PMOS mirror diode} 4220 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4160 1600 0 0 {name=M38 L=6 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4140 1600 0 0 {name=l144 lab=int_p}
C {lab_pin.sym} 4180 1600 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 4180 1570 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 4180 1630 0 1 {name=l147 lab=vctrl}
T {output source, long L for gain} 4220 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4160 1800 0 0 {name=C3 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 4160 1770 0 1 {name=l148 lab=vctrl}
C {lab_pin.sym} 4160 1830 0 1 {name=l149 lab=vdd}
T {C3: W=50 L=50, 5 pF to vdd} 4220 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4160 2000 0 0 {name=M39 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4140 2000 0 0 {name=l150 lab=en_int}
C {lab_pin.sym} 4180 2000 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 4180 1970 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 4180 2030 0 1 {name=l153 lab=park_top}
T {M39: L=0.15 W=2, feeds the park divider while en_int is low} 4220 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4160 2200 0 0 {name=R10 W=0.7 L=115 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4160 2170 0 1 {name=l304 lab=int_t}
C {lab_pin.sym} 4160 2230 0 1 {name=l305 lab=int_sb}
C {lab_pin.sym} 4140 2200 0 0 {name=l306 lab=vss}
T {R9, R10: W=0.7 L=115, about 55 kOhm from the tail to each source} 4220 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4160 2400 0 0 {name=R9 W=0.7 L=115 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4160 2370 0 1 {name=l308 lab=int_sa}
C {lab_pin.sym} 4160 2430 0 1 {name=l309 lab=int_t}
C {lab_pin.sym} 4140 2400 0 0 {name=l310 lab=vss}
T {Gm = 1/(R9 + 1/gm), near 7.5 uS, so gm/C3 near 1.5e6 /s.
The drop is kept small beside nUt/I to hold I/Gm, and the offset, low} 4220 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4160 2700 0 0 {name=R7 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4160 2670 0 1 {name=l311 lab=park_top}
C {lab_pin.sym} 4160 2730 0 1 {name=l312 lab=vctrl}
C {lab_pin.sym} 4140 2700 0 0 {name=l313 lab=vss}
T {R7, R8: W=0.35 L=70 and L=180, about 280 kOhm.
Park vctrl at 0.72 vdd (1.29 V at 1.8 V) while en_int is low,
near the top of the vga range rather than at vdd, so the loop
starts at high gain without a long wind-down} 4220 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4160 2900 0 0 {name=R8 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4160 2870 0 1 {name=l314 lab=vctrl}
C {lab_pin.sym} 4160 2930 0 1 {name=l315 lab=park_bot}
C {lab_pin.sym} 4140 2900 0 0 {name=l316 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4160 3100 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4140 3100 0 0 {name=l317 lab=en_b}
C {lab_pin.sym} 4180 3070 0 1 {name=l318 lab=park_bot}
C {lab_pin.sym} 4180 3130 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 4180 3100 0 1 {name=l320 lab=vss}
T {M29: L=0.15 W=1, opens the divider when en_int rises} 4220 3090 0 0 0.2 0.2 {}
T {amp_ok comparator} 5200 -120 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 0 0 0 {name=M40 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5180 0 0 0 {name=l154 lab=pb}
C {lab_pin.sym} 5220 0 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 5220 -30 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 5220 30 0 1 {name=l157 lab=cmp_tail}
T {2 uA tail} 5260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 200 0 0 {name=M41 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5180 200 0 0 {name=l158 lab=hold}
C {lab_pin.sym} 5220 200 0 1 {name=l159 lab=cmp_tail}
C {lab_pin.sym} 5220 170 0 1 {name=l160 lab=cmp_tail}
C {lab_pin.sym} 5220 230 0 1 {name=l161 lab=cmp_a}
T {weak inversion, gm about 28 uS at 1 uA, body on the tail} 5260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 400 0 0 {name=M42 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5180 400 0 0 {name=l162 lab=rep_k}
C {lab_pin.sym} 5220 400 0 1 {name=l163 lab=cmp_tail}
C {lab_pin.sym} 5220 370 0 1 {name=l164 lab=cmp_tail}
C {lab_pin.sym} 5220 430 0 1 {name=l165 lab=cmp_b}
T {matched to the other input} 5260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5200 600 0 0 {name=M43 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5180 600 0 0 {name=l166 lab=cmp_a}
C {lab_pin.sym} 5220 600 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 5220 570 0 1 {name=l168 lab=cmp_a}
C {lab_pin.sym} 5220 630 0 1 {name=l169 lab=vss}
T {lvt diode load keeps the pair saturated at low input} 5260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5200 800 0 0 {name=M44 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5180 800 0 0 {name=l170 lab=cmp_b}
C {lab_pin.sym} 5220 800 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 5220 770 0 1 {name=l172 lab=cmp_b}
C {lab_pin.sym} 5220 830 0 1 {name=l173 lab=vss}
T {diode load} 5260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5200 1000 0 0 {name=M45 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5180 1000 0 0 {name=l174 lab=cmp_b}
C {lab_pin.sym} 5220 1000 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 5220 970 0 1 {name=l176 lab=cmp}
C {lab_pin.sym} 5220 1030 0 1 {name=l177 lab=vss}
T {output sink, long L for gain} 5260 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5200 1200 0 0 {name=M46 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5180 1200 0 0 {name=l178 lab=cmp_a}
C {lab_pin.sym} 5220 1200 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 5220 1170 0 1 {name=l180 lab=cmp_p}
C {lab_pin.sym} 5220 1230 0 1 {name=l181 lab=vss}
T {turns the other side up} 5260 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 1400 0 0 {name=M47 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5180 1400 0 0 {name=l182 lab=cmp_p}
C {lab_pin.sym} 5220 1400 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 5220 1370 0 1 {name=l184 lab=vdd}
C {lab_pin.sym} 5220 1430 0 1 {name=l185 lab=cmp_p}
T {M37, M38: L=6 W=12, PMOS mirror diode} 5260 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 1600 0 0 {name=M48 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5180 1600 0 0 {name=l186 lab=cmp_p}
C {lab_pin.sym} 5220 1600 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 5220 1570 0 1 {name=l188 lab=vdd}
C {lab_pin.sym} 5220 1630 0 1 {name=l189 lab=cmp}
T {output source, long L for gain} 5260 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 1800 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5200 1770 0 1 {name=l190 lab=cmp}
C {lab_pin.sym} 5200 1830 0 1 {name=l191 lab=vss}
T {C4: W=5 L=5, filters the 36 MHz ripple; larger slows amp_ok on a ramp} 5260 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 2000 0 0 {name=M49 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5180 2000 0 0 {name=l192 lab=cmp}
C {lab_pin.sym} 5220 2000 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 5220 1970 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 5220 2030 0 1 {name=l195 lab=x1}
T {long L limits crowbar current on the slow edge} 5260 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 2200 0 0 {name=M50 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5180 2200 0 0 {name=l196 lab=cmp}
C {lab_pin.sym} 5220 2200 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 5220 2170 0 1 {name=l198 lab=x1}
C {lab_pin.sym} 5220 2230 0 1 {name=l199 lab=vss}
T {slow-edge inverter} 5260 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5720 0 0 0 {name=M51 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5700 0 0 0 {name=l200 lab=x1}
C {lab_pin.sym} 5740 0 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 5740 -30 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 5740 30 0 1 {name=l203 lab=x2}
T {inverter} 5780 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5720 200 0 0 {name=M52 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5700 200 0 0 {name=l204 lab=x1}
C {lab_pin.sym} 5740 200 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 5740 170 0 1 {name=l206 lab=x2}
C {lab_pin.sym} 5740 230 0 1 {name=l207 lab=vss}
T {inverter} 5780 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5720 400 0 0 {name=M53 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5700 400 0 0 {name=l208 lab=x2}
C {lab_pin.sym} 5740 400 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 5740 370 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 5740 430 0 1 {name=l211 lab=n_nor}
T {NOR with en_b} 5780 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5720 600 0 0 {name=M54 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5700 600 0 0 {name=l212 lab=en_b}
C {lab_pin.sym} 5740 600 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 5740 570 0 1 {name=l214 lab=n_nor}
C {lab_pin.sym} 5740 630 0 1 {name=l215 lab=amp_ok}
T {NOR, drives one flip-flop input} 5780 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5720 800 0 0 {name=M55 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5700 800 0 0 {name=l216 lab=x2}
C {lab_pin.sym} 5740 800 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 5740 770 0 1 {name=l218 lab=amp_ok}
C {lab_pin.sym} 5740 830 0 1 {name=l219 lab=vss}
T {NOR} 5780 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5720 1000 0 0 {name=M56 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5700 1000 0 0 {name=l220 lab=en_b}
C {lab_pin.sym} 5740 1000 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 5740 970 0 1 {name=l222 lab=amp_ok}
C {lab_pin.sym} 5740 1030 0 1 {name=l223 lab=vss}
T {NOR, low while en_int is low} 5780 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5720 1200 0 0 {name=M57 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5700 1200 0 0 {name=l224 lab=amp_ok}
C {lab_pin.sym} 5740 1200 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 5740 1170 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 5740 1230 0 1 {name=l227 lab=amp_okb}
T {threshold select} 5780 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5720 1400 0 0 {name=M58 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5700 1400 0 0 {name=l228 lab=amp_ok}
C {lab_pin.sym} 5740 1400 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 5740 1370 0 1 {name=l230 lab=amp_okb}
C {lab_pin.sym} 5740 1430 0 1 {name=l231 lab=vss}
T {threshold select} 5780 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5720 1600 0 0 {name=M59 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5700 1600 0 0 {name=l232 lab=amp_okb}
C {lab_pin.sym} 5740 1600 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 5740 1570 0 1 {name=l234 lab=ref_hi}
C {lab_pin.sym} 5740 1630 0 1 {name=l235 lab=ref_k}
T {rising tap while amp_ok is low} 5780 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5720 1800 0 0 {name=M60 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5700 1800 0 0 {name=l236 lab=amp_ok}
C {lab_pin.sym} 5740 1800 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 5740 1770 0 1 {name=l238 lab=ref_k}
C {lab_pin.sym} 5740 1830 0 1 {name=l239 lab=ref_hi}
T {transmission gate} 5780 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5720 2000 0 0 {name=M61 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5700 2000 0 0 {name=l240 lab=amp_ok}
C {lab_pin.sym} 5740 2000 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 5740 1970 0 1 {name=l242 lab=ref_lo}
C {lab_pin.sym} 5740 2030 0 1 {name=l243 lab=ref_k}
T {falling tap while amp_ok is high} 5780 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5720 2200 0 0 {name=M62 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5700 2200 0 0 {name=l244 lab=amp_okb}
C {lab_pin.sym} 5740 2200 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 5740 2170 0 1 {name=l246 lab=ref_k}
C {lab_pin.sym} 5740 2230 0 1 {name=l247 lab=ref_lo}
T {transmission gate} 5780 2190 0 0 0.2 0.2 {}
