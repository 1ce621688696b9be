v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ssf.sch   Super source follower output driver} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -90 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -30 0 0 {name=p4 lab=inn}
C {opin.sym} -300 0 0 0 {name=p5 lab=outp}
C {opin.sym} -300 30 0 0 {name=p6 lab=outn}
C {ipin.sym} -300 60 0 0 {name=p7 lab=ibias}
C {iopin.sym} -300 90 0 0 {name=p8 lab=xp}
C {iopin.sym} -300 120 0 0 {name=p9 lab=xp_i}
C {iopin.sym} -300 150 0 0 {name=p10 lab=xn}
C {iopin.sym} -300 180 0 0 {name=p11 lab=xn_i}
T {Bias} 0 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -60 0 0 {name=M0 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -90 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 40 -60 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 80 -30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 80 -60 0 1 {name=l4 lab=vss}
T {M0: L=1 W=2 nf=1
10 uA reference diode} 150 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -60 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -90 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 460 -60 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 500 -30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 500 -60 0 1 {name=l8 lab=vss}
T {M1: L=1 W=4 nf=1
feeds the PMOS diode} 570 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -60 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -90 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 880 -60 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 920 -30 0 1 {name=l11 lab=pb}
C {lab_pin.sym} 920 -60 0 1 {name=l12 lab=vdd}
T {M2: L=0.5 W=4 nf=1
PMOS reference diode} 990 -100 0 0 0.2 0.2 {}
T {Super source follower, p side} 0 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 200 0 0 {name=C1 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 170 0 1 {name=l19 lab=gp}
C {lab_pin.sym} 60 230 0 1 {name=l20 lab=inp}
T {C1: W=17 L=17
coupling, its high pass lead centres the chain phase} 150 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 200 0 0 {name=R3 W=0.35 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 170 0 1 {name=l21 lab=glev}
C {lab_pin.sym} 480 230 0 1 {name=l22 lab=gp}
C {lab_pin.sym} 460 200 0 0 {name=l23 lab=vss}
T {R3: W=0.35 L=90
gate feed from glev, with C1 a high pass near 3.3 MHz
whose lead holds the phase at ss_cold after extraction} 570 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 200 0 0 {name=R5 W=0.35 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 170 0 1 {name=l24 lab=gp}
C {lab_pin.sym} 900 230 0 1 {name=l25 lab=gpg}
C {lab_pin.sym} 880 200 0 0 {name=l26 lab=vss}
T {R5: W=0.35 L=38
gate stopper, keeps the input resistance
positive up to 300 MHz with 4 pF on the pin} 990 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 200 0 0 {name=M3 L=0.25 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 170 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 1300 200 0 0 {name=l28 lab=gpg}
C {lab_pin.sym} 1340 230 0 1 {name=l29 lab=xp}
C {lab_pin.sym} 1340 200 0 1 {name=l30 lab=outp}
T {M3: L=0.25 W=30 nf=3
regular-threshold follower in its own n-well, body on source
its Vsg alone holds the drive common mode 0.3 V or more above xp
at ff and 1.62 V, where an LVT follower sat at the edge of triode} 1410 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 200 0 0 {name=M4 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 170 0 1 {name=l31 lab=xp}
C {lab_pin.sym} 1720 200 0 0 {name=l32 lab=ibias}
C {lab_pin.sym} 1760 230 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1760 200 0 1 {name=l34 lab=vss}
T {M4: L=1 W=8 nf=2
follower current, 40 uA, so the diode and shunt
keep current on the 4 pF peaks at ss_cold
up to 400 mV of differential drive} 1830 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 200 0 0 {name=M11 L=0.2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 170 0 1 {name=l35 lab=xp}
C {lab_pin.sym} 2140 200 0 0 {name=l36 lab=xp}
C {lab_pin.sym} 2180 230 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 2180 200 0 1 {name=l38 lab=vss}
T {M11: L=0.2 W=10 nf=1
diode load at xp, sets the local loop gain
to the 1:4 mirror ratio into M5} 2250 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 460 0 0 {name=M5 L=0.2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 430 0 1 {name=l39 lab=outp}
C {lab_pin.sym} 40 460 0 0 {name=l40 lab=xp_i}
C {lab_pin.sym} 80 490 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 80 460 0 1 {name=l42 lab=vss}
T {M5: L=0.2 W=40 nf=4
shunt device closes the local loop
longer than minimum for its output conductance} 150 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 460 0 0 {name=M6 L=0.5 W=44 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 430 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 460 460 0 0 {name=l44 lab=pb}
C {lab_pin.sym} 500 490 0 1 {name=l45 lab=outp}
C {lab_pin.sym} 500 460 0 1 {name=l46 lab=vdd}
T {M6: L=0.5 W=44 nf=4
output source, 220 uA} 570 420 0 0 0.2 0.2 {}
T {Super source follower, n side} 0 600 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 720 0 0 {name=C2 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 690 0 1 {name=l47 lab=gn}
C {lab_pin.sym} 60 750 0 1 {name=l48 lab=inn}
T {C2: W=17 L=17
matches C1} 150 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 720 0 0 {name=R4 W=0.35 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 690 0 1 {name=l49 lab=glev}
C {lab_pin.sym} 480 750 0 1 {name=l50 lab=gn}
C {lab_pin.sym} 460 720 0 0 {name=l51 lab=vss}
T {R4: W=0.35 L=90
gate feed, as R3} 570 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 720 0 0 {name=R6 W=0.35 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 690 0 1 {name=l52 lab=gn}
C {lab_pin.sym} 900 750 0 1 {name=l53 lab=gng}
C {lab_pin.sym} 880 720 0 0 {name=l54 lab=vss}
T {R6: W=0.35 L=38
gate stopper} 990 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 720 0 0 {name=M7 L=0.25 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 690 0 1 {name=l55 lab=outn}
C {lab_pin.sym} 1300 720 0 0 {name=l56 lab=gng}
C {lab_pin.sym} 1340 750 0 1 {name=l57 lab=xn}
C {lab_pin.sym} 1340 720 0 1 {name=l58 lab=outn}
T {M7: L=0.25 W=30 nf=3
follower, as M3} 1410 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 720 0 0 {name=M8 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 690 0 1 {name=l59 lab=xn}
C {lab_pin.sym} 1720 720 0 0 {name=l60 lab=ibias}
C {lab_pin.sym} 1760 750 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1760 720 0 1 {name=l62 lab=vss}
T {M8: L=1 W=8 nf=2
follower current, 40 uA} 1830 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 720 0 0 {name=M12 L=0.2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 690 0 1 {name=l63 lab=xn}
C {lab_pin.sym} 2140 720 0 0 {name=l64 lab=xn}
C {lab_pin.sym} 2180 750 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 2180 720 0 1 {name=l66 lab=vss}
T {M12: L=0.2 W=10 nf=1
diode load at xn, sets the local loop gain
to the 1:4 mirror ratio into M9} 2250 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 980 0 0 {name=M9 L=0.2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 950 0 1 {name=l67 lab=outn}
C {lab_pin.sym} 40 980 0 0 {name=l68 lab=xn_i}
C {lab_pin.sym} 80 1010 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 80 980 0 1 {name=l70 lab=vss}
T {M9: L=0.2 W=40 nf=4
shunt device closes the local loop} 150 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 980 0 0 {name=M10 L=0.5 W=44 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 950 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 460 980 0 0 {name=l72 lab=pb}
C {lab_pin.sym} 500 1010 0 1 {name=l73 lab=outn}
C {lab_pin.sym} 500 980 0 1 {name=l74 lab=vdd}
T {M10: L=0.5 W=44 nf=4
output source, 220 uA} 570 940 0 0 0.2 0.2 {}
T {Gate level} 0 1120 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 60 1240 0 0 {name=R7 W=0.35 L=54 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 1210 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 60 1270 0 1 {name=l76 lab=gtop}
C {lab_pin.sym} 40 1240 0 0 {name=l77 lab=vss}
T {R7, R8: W=0.35 L=54 and 77
ratio-matched divider at 0.59 vdd} 150 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 1240 0 0 {name=R8 W=0.35 L=77 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 1210 0 1 {name=l78 lab=gtop}
C {lab_pin.sym} 480 1270 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 460 1240 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1240 0 0 {name=M13 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1210 0 1 {name=l81 lab=gtop}
C {lab_pin.sym} 880 1240 0 0 {name=l82 lab=glev}
C {lab_pin.sym} 920 1270 0 1 {name=l83 lab=glev}
C {lab_pin.sym} 920 1240 0 1 {name=l84 lab=gtop}
T {M13: L=0.25 W=1 nf=1
replica of M3 at its current density, body on source
glev is the divider less the follower's Vsg, so the
drive common mode follows the divider at every corner
instead of the follower's Vsg, which fell to 0.88 V hot} 990 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1240 0 0 {name=M14 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1210 0 1 {name=l85 lab=glev}
C {lab_pin.sym} 1300 1240 0 0 {name=l86 lab=ibias}
C {lab_pin.sym} 1340 1270 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1340 1240 0 1 {name=l88 lab=vss}
T {M14: L=1 W=0.5 nf=1
replica current, 2.5 uA} 1410 1200 0 0 0.2 0.2 {}
