v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkbuf.sch   Hysteresis comparator and clock driver} -200 -400 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=en_int}
C {opin.sym} -400 -150 0 0 {name=p6 lab=clk}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=ibias}
T {AC coupling and input bias} 0 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=C1 W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 1 {name=l8 sig_type=std_logic lab=gp}
C {lab_pin.sym} 0 -170 0 1 {name=l9 sig_type=std_logic lab=inp}
T {C1: W=16 L=16
0.5 pF, bottom plate on the driven side} -60 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=C2 W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 1 {name=l10 sig_type=std_logic lab=gn}
C {lab_pin.sym} 300 -170 0 1 {name=l11 sig_type=std_logic lab=inn}
C {sky130_fd_pr/res_high_po.sym} 600 -200 0 0 {name=R1 W=0.35 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -230 0 1 {name=l12 sig_type=std_logic lab=vb}
C {lab_pin.sym} 600 -170 0 1 {name=l13 sig_type=std_logic lab=gp}
C {lab_pin.sym} 580 -200 0 0 {name=l14 sig_type=std_logic lab=vss}
T {R1: W=0.35 L=90
100 kOhm, high-pass at 3 MHz with C1} 540 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -200 0 0 {name=R2 W=0.35 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -230 0 1 {name=l15 sig_type=std_logic lab=vb}
C {lab_pin.sym} 900 -170 0 1 {name=l16 sig_type=std_logic lab=gn}
C {lab_pin.sym} 880 -200 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l18 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 -230 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -170 0 1 {name=l20 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1220 -200 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {M20: W=1 L=0.15 nf=1
divider off while en_int is low} 1140 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -200 0 0 {name=R3 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -230 0 1 {name=l22 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1500 -170 0 1 {name=l23 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1480 -200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {R3: W=0.35 L=200
vb = 0.6 vdd, headroom for the NMOS pair} 1440 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -200 0 0 {name=R4 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -230 0 1 {name=l25 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1800 -170 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 -200 0 0 {name=l27 sig_type=std_logic lab=vss}
T {Bias} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M0 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l28 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 120 0 1 {name=l29 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 180 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l31 sig_type=std_logic lab=vss}
T {M0: W=2 L=1 nf=1
diode for the 10 uA from the bias cell} -60 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M5a L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 150 0 0 {name=l32 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 120 0 1 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 180 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 150 0 1 {name=l35 sig_type=std_logic lab=vss}
T {M5a: W=2 L=1 nf=1
tail copies, repeated for matching} 240 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 150 0 0 {name=M5b L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 530 150 0 0 {name=l36 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 570 120 0 1 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 570 180 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 570 150 0 1 {name=l39 sig_type=std_logic lab=vss}
T {First stage, hysteresis by cross-coupled loads} 0 350 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l40 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 470 0 1 {name=l41 sig_type=std_logic lab=x1}
C {lab_pin.sym} 20 530 0 1 {name=l42 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 500 0 1 {name=l43 sig_type=std_logic lab=vss}
T {M1: W=4 L=0.5 nf=1
input pair, offset under 5 mV} -60 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 500 0 0 {name=l44 sig_type=std_logic lab=gn}
C {lab_pin.sym} 320 470 0 1 {name=l45 sig_type=std_logic lab=x2}
C {lab_pin.sym} 320 530 0 1 {name=l46 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 500 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l48 sig_type=std_logic lab=x1}
C {lab_pin.sym} 620 470 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 530 0 1 {name=l50 sig_type=std_logic lab=x1}
C {lab_pin.sym} 620 500 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {M3: W=1 L=0.5 nf=1
diode load} 540 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 500 0 0 {name=l52 sig_type=std_logic lab=x2}
C {lab_pin.sym} 920 470 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 530 0 1 {name=l54 sig_type=std_logic lab=x2}
C {lab_pin.sym} 920 500 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=M6 L=0.5 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l56 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1220 470 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 530 0 1 {name=l58 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1220 500 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {M6: W=1.3 L=0.5 nf=1
cross-coupled, W ratio to M3 sets the hysteresis} 1140 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=M7 L=0.5 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 500 0 0 {name=l60 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1520 470 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 530 0 1 {name=l62 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1520 500 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {Second stage, differential to single-ended} 0 750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l64 sig_type=std_logic lab=x1}
C {lab_pin.sym} 20 870 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 930 0 1 {name=l66 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 900 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 900 0 0 {name=l68 sig_type=std_logic lab=x2}
C {lab_pin.sym} 320 870 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 930 0 1 {name=l70 sig_type=std_logic lab=out2}
C {lab_pin.sym} 320 900 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=l72 sig_type=std_logic lab=y}
C {lab_pin.sym} 620 870 0 1 {name=l73 sig_type=std_logic lab=y}
C {lab_pin.sym} 620 930 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 900 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 900 0 0 {name=l76 sig_type=std_logic lab=y}
C {lab_pin.sym} 920 870 0 1 {name=l77 sig_type=std_logic lab=out2}
C {lab_pin.sym} 920 930 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 900 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l80 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 870 0 1 {name=l81 sig_type=std_logic lab=out2}
C {lab_pin.sym} 1220 930 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l83 sig_type=std_logic lab=vss}
T {M12: W=0.42 L=0.15 nf=1
parks out2 low while en_int is low} 1140 945 0 0 0.2 0.2 {}
T {Clock driver, clk low while en_int is low} 0 1150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=l84 sig_type=std_logic lab=out2}
C {lab_pin.sym} 20 1270 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1330 0 1 {name=l86 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 1300 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1300 0 0 {name=l88 sig_type=std_logic lab=out2}
C {lab_pin.sym} 320 1270 0 1 {name=l89 sig_type=std_logic lab=a}
C {lab_pin.sym} 320 1330 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1300 0 1 {name=l91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1300 0 0 {name=l92 sig_type=std_logic lab=a}
C {lab_pin.sym} 620 1270 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1330 0 1 {name=l94 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 1300 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 1300 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1300 0 0 {name=l96 sig_type=std_logic lab=en_int}
C {lab_pin.sym} 920 1270 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1330 0 1 {name=l98 sig_type=std_logic lab=b}
C {lab_pin.sym} 920 1300 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1300 0 0 {name=l100 sig_type=std_logic lab=a}
C {lab_pin.sym} 1220 1270 0 1 {name=l101 sig_type=std_logic lab=b}
C {lab_pin.sym} 1220 1330 0 1 {name=l102 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1220 1300 0 1 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1300 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1300 0 0 {name=l104 sig_type=std_logic lab=en_int}
C {lab_pin.sym} 1520 1270 0 1 {name=l105 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1520 1330 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1300 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1300 0 0 {name=M19 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1300 0 0 {name=l108 sig_type=std_logic lab=b}
C {lab_pin.sym} 1820 1270 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1330 0 1 {name=l110 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1820 1300 0 1 {name=l111 sig_type=std_logic lab=vdd}
T {M19: W=4 L=0.15 nf=1
drives 100 fF in about 0.3 ns} 1740 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1300 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 1300 0 0 {name=l112 sig_type=std_logic lab=b}
C {lab_pin.sym} 2120 1270 0 1 {name=l113 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2120 1330 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1300 0 1 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1300 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 1300 0 0 {name=l116 sig_type=std_logic lab=en_int}
C {lab_pin.sym} 2420 1270 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1330 0 1 {name=l118 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2420 1300 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1300 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 1300 0 0 {name=l120 sig_type=std_logic lab=en_int}
C {lab_pin.sym} 2720 1270 0 1 {name=l121 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2720 1330 0 1 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 1300 0 1 {name=l123 sig_type=std_logic lab=vss}
