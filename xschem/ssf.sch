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
T {Bias} 0 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -60 0 0 {name=M0 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -90 0 1 {name=l8 lab=ibias}
C {lab_pin.sym} 40 -60 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 80 -30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 80 -60 0 1 {name=l11 lab=vss}
T {M0: L=1 W=2 nf=1
10 uA reference diode} 150 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -60 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -90 0 1 {name=l12 lab=pb}
C {lab_pin.sym} 460 -60 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 500 -30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 500 -60 0 1 {name=l15 lab=vss}
T {M1: L=1 W=4 nf=1
feeds the PMOS diode} 570 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -60 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -90 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 880 -60 0 0 {name=l17 lab=pb}
C {lab_pin.sym} 920 -30 0 1 {name=l18 lab=pb}
C {lab_pin.sym} 920 -60 0 1 {name=l19 lab=vdd}
T {M2: L=0.5 W=4 nf=1
PMOS reference diode} 990 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 -60 0 0 {name=R1 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 -90 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=vb}
C {lab_pin.sym} 1300 -60 0 0 {name=l22 lab=vss}
T {R1: W=0.35 L=150
gate level, output near 0.9 V} 1410 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1740 -60 0 0 {name=R2 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1740 -90 0 1 {name=l23 lab=vb}
C {lab_pin.sym} 1740 -30 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1720 -60 0 0 {name=l25 lab=vss}
T {R2: W=0.35 L=40
gate level divider} 1830 -100 0 0 0.2 0.2 {}
T {Super source follower, p side} 0 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 200 0 0 {name=C1 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 170 0 1 {name=l26 lab=gp}
C {lab_pin.sym} 60 230 0 1 {name=l27 lab=inp}
T {C1: W=26 L=26
coupling, its high pass lead centres the chain phase} 150 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 200 0 0 {name=R3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 170 0 1 {name=l28 lab=vb}
C {lab_pin.sym} 480 230 0 1 {name=l29 lab=gp}
C {lab_pin.sym} 460 200 0 0 {name=l30 lab=vss}
T {R3: W=0.35 L=100
gate feed} 570 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=M3 L=1 W=90 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l31 lab=outp}
C {lab_pin.sym} 880 200 0 0 {name=l32 lab=gp}
C {lab_pin.sym} 920 230 0 1 {name=l33 lab=xp}
C {lab_pin.sym} 920 200 0 1 {name=l34 lab=outp}
T {M3: L=1 W=90 nf=6
follower in its own n-well, body on source} 990 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 200 0 0 {name=M4 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 170 0 1 {name=l35 lab=xp}
C {lab_pin.sym} 1300 200 0 0 {name=l36 lab=ibias}
C {lab_pin.sym} 1340 230 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1340 200 0 1 {name=l38 lab=vss}
T {M4: L=1 W=12 nf=1
follower current} 1410 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 200 0 0 {name=M5 L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1760 170 0 1 {name=l39 lab=outp}
C {lab_pin.sym} 1720 200 0 0 {name=l40 lab=xp}
C {lab_pin.sym} 1760 230 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1760 200 0 1 {name=l42 lab=vss}
T {M5: L=0.5 W=80 nf=8
shunt device closes the local loop} 1830 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 200 0 0 {name=M6 L=0.5 W=44 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 170 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2140 200 0 0 {name=l44 lab=pb}
C {lab_pin.sym} 2180 230 0 1 {name=l45 lab=outp}
C {lab_pin.sym} 2180 200 0 1 {name=l46 lab=vdd}
T {M6: L=0.5 W=44 nf=4
output source} 2250 160 0 0 0.2 0.2 {}
T {Super source follower, n side} 0 340 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 460 0 0 {name=C2 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 430 0 1 {name=l47 lab=gn}
C {lab_pin.sym} 60 490 0 1 {name=l48 lab=inn}
T {C2: W=26 L=26
coupling, its high pass lead centres the chain phase} 150 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 460 0 0 {name=R4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 430 0 1 {name=l49 lab=vb}
C {lab_pin.sym} 480 490 0 1 {name=l50 lab=gn}
C {lab_pin.sym} 460 460 0 0 {name=l51 lab=vss}
T {R4: W=0.35 L=100
gate feed} 570 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 460 0 0 {name=M7 L=1 W=90 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 430 0 1 {name=l52 lab=outn}
C {lab_pin.sym} 880 460 0 0 {name=l53 lab=gn}
C {lab_pin.sym} 920 490 0 1 {name=l54 lab=xn}
C {lab_pin.sym} 920 460 0 1 {name=l55 lab=outn}
T {M7: L=1 W=90 nf=6
follower in its own n-well, body on source} 990 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 460 0 0 {name=M8 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 430 0 1 {name=l56 lab=xn}
C {lab_pin.sym} 1300 460 0 0 {name=l57 lab=ibias}
C {lab_pin.sym} 1340 490 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1340 460 0 1 {name=l59 lab=vss}
T {M8: L=1 W=12 nf=1
follower current} 1410 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 460 0 0 {name=M9 L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1760 430 0 1 {name=l60 lab=outn}
C {lab_pin.sym} 1720 460 0 0 {name=l61 lab=xn}
C {lab_pin.sym} 1760 490 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1760 460 0 1 {name=l63 lab=vss}
T {M9: L=0.5 W=80 nf=8
shunt device closes the local loop} 1830 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 460 0 0 {name=M10 L=0.5 W=44 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 430 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 2140 460 0 0 {name=l65 lab=pb}
C {lab_pin.sym} 2180 490 0 1 {name=l66 lab=outn}
C {lab_pin.sym} 2180 460 0 1 {name=l67 lab=vdd}
T {M10: L=0.5 W=44 nf=4
output source} 2250 420 0 0 0.2 0.2 {}
