v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch   Constant-gm bias, start-up, enable and vcm} -200 -400 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=en}
C {opin.sym} -400 -210 0 0 {name=p4 lab=en_int}
C {opin.sym} -400 -180 0 0 {name=p5 lab=bias_ok}
C {opin.sym} -400 -150 0 0 {name=p6 lab=vcm}
C {opin.sym} -400 -120 0 0 {name=p7 lab=ib_rgc}
C {opin.sym} -400 -90 0 0 {name=p8 lab=ib_vga}
C {opin.sym} -400 -60 0 0 {name=p9 lab=ib_ssf}
C {opin.sym} -400 -30 0 0 {name=p10 lab=ib_agc}
C {opin.sym} -400 0 0 0 {name=p11 lab=ib_clk}
T {Reference core} 0 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M4 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l12 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -230 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l14 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -200 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {M4: W=8 L=2 nf=2
mirror diode, L=2 for output resistance} -60 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M3 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l16 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 -230 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -170 0 1 {name=l18 sig_type=std_logic lab=ng}
C {lab_pin.sym} 320 -200 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {M3: W=8 L=2 nf=2
copies the reference into M1} 240 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 50 0 0 {name=M1 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 50 0 0 {name=l20 sig_type=std_logic lab=ng}
C {lab_pin.sym} 320 20 0 1 {name=l21 sig_type=std_logic lab=ng}
C {lab_pin.sym} 320 80 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 50 0 1 {name=l23 sig_type=std_logic lab=vss}
T {M1: W=5 L=1 nf=1
unit device of the K=4 pair} 240 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 50 0 0 {name=M2a L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 50 0 0 {name=l24 sig_type=std_logic lab=ng}
C {lab_pin.sym} 620 20 0 1 {name=l25 sig_type=std_logic lab=pg}
C {lab_pin.sym} 620 80 0 1 {name=l26 sig_type=std_logic lab=nr}
C {lab_pin.sym} 620 50 0 1 {name=l27 sig_type=std_logic lab=vss}
T {M2a: W=5 L=1 nf=1
one of four, K=4 by repeated instances} 540 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 50 0 0 {name=M2b L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 50 0 0 {name=l28 sig_type=std_logic lab=ng}
C {lab_pin.sym} 870 20 0 1 {name=l29 sig_type=std_logic lab=pg}
C {lab_pin.sym} 870 80 0 1 {name=l30 sig_type=std_logic lab=nr}
C {lab_pin.sym} 870 50 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 50 0 0 {name=M2c L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 50 0 0 {name=l32 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1120 20 0 1 {name=l33 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1120 80 0 1 {name=l34 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1120 50 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 50 0 0 {name=M2d L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1330 50 0 0 {name=l36 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1370 20 0 1 {name=l37 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1370 80 0 1 {name=l38 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1370 50 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 50 0 0 {name=R1 W=0.69 L=13.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 20 0 1 {name=l40 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1700 80 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 50 0 0 {name=l42 sig_type=std_logic lab=vss}
T {R1: W=0.69 L=13.0
sets Iref = 10 uA, gm of M1 = 1/R1 at K=4} 1640 95 0 0 0.2 0.2 {}
T {Start-up} 0 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M5 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l43 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 370 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l45 sig_type=std_logic lab=st}
C {lab_pin.sym} 20 400 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {M5: W=0.5 L=20 nf=1
weak pull-up, about 1 uA} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M6 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l47 sig_type=std_logic lab=ng}
C {lab_pin.sym} 320 370 0 1 {name=l48 sig_type=std_logic lab=st}
C {lab_pin.sym} 320 430 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l50 sig_type=std_logic lab=vss}
T {M6: W=5 L=1 nf=1
sinks a copy of Iref, so st falls once the core runs} 240 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M7 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l51 sig_type=std_logic lab=st}
C {lab_pin.sym} 620 370 0 1 {name=l52 sig_type=std_logic lab=pg}
C {lab_pin.sym} 620 430 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l54 sig_type=std_logic lab=vss}
T {M7: W=0.42 L=1 nf=1
injects into the PMOS diode while st is high} 540 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l55 sig_type=std_logic lab=enb}
C {lab_pin.sym} 920 370 0 1 {name=l56 sig_type=std_logic lab=st}
C {lab_pin.sym} 920 430 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l58 sig_type=std_logic lab=vss}
T {M8: W=0.42 L=0.15 nf=1
holds the start-up off while en is low} 840 445 0 0 0.2 0.2 {}
T {Power-down} 1200 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l59 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 370 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 430 0 1 {name=l61 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1220 400 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {M9: W=0.42 L=0.15 nf=1
PMOS gates to vdd} 1140 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 400 0 0 {name=l63 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1520 370 0 1 {name=l64 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1520 430 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 400 0 1 {name=l66 sig_type=std_logic lab=vss}
T {M10: W=0.42 L=0.15 nf=1
NMOS gates to vss} 1440 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 400 0 0 {name=l67 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 370 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 430 0 1 {name=l69 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 400 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 400 0 0 {name=l71 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 370 0 1 {name=l72 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2120 430 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 400 0 1 {name=l74 sig_type=std_logic lab=vss}
T {Current comparator for bias_ok} 0 650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M13 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l301 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 770 0 1 {name=l302 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l303 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 20 800 0 1 {name=l304 sig_type=std_logic lab=vdd}
T {M13: W=2 L=2 nf=1
a quarter of the core current} -60 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M14 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 800 0 0 {name=l305 sig_type=std_logic lab=ng}
C {lab_pin.sym} 320 770 0 1 {name=l306 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 320 830 0 1 {name=l307 sig_type=std_logic lab=cs}
C {lab_pin.sym} 320 800 0 1 {name=l308 sig_type=std_logic lab=vss}
T {M14: W=20 L=1 nf=4
four M1 units over R4 sink more than M13 until
the core current nears its final value; four units
rather than one make the crossing steep} 240 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M44 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l309 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 970 0 1 {name=l310 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1030 0 1 {name=l311 sig_type=std_logic lab=hy}
C {lab_pin.sym} 20 1000 0 1 {name=l312 sig_type=std_logic lab=vdd}
T {M44, M45: W=1 L=2, W=0.42 L=0.15
add Iref/8 into cmp once bias_ok is high,
for hysteresis} -60 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1000 0 0 {name=l313 sig_type=std_logic lab=cmpb}
C {lab_pin.sym} 320 970 0 1 {name=l314 sig_type=std_logic lab=hy}
C {lab_pin.sym} 320 1030 0 1 {name=l315 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 320 1000 0 1 {name=l316 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=R4 W=0.69 L=105.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 770 0 1 {name=l317 sig_type=std_logic lab=cs}
C {lab_pin.sym} 600 830 0 1 {name=l318 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 800 0 0 {name=l319 sig_type=std_logic lab=vss}
T {R4: W=0.69 L=105.0
8.1 times R1 sets the trip near 70% of the
final current and leaves M13 18% ahead there} 540 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 800 0 0 {name=l87 sig_type=std_logic lab=enb}
C {lab_pin.sym} 920 770 0 1 {name=l88 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 920 830 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 800 0 1 {name=l90 sig_type=std_logic lab=vss}
T {M16: W=0.42 L=0.15 nf=1
clears bias_ok while en is low} 840 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 800 0 0 {name=l91 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 1220 770 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 830 0 1 {name=l93 sig_type=std_logic lab=cmpb}
C {lab_pin.sym} 1220 800 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 800 0 0 {name=l95 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 1520 770 0 1 {name=l96 sig_type=std_logic lab=cmpb}
C {lab_pin.sym} 1520 830 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 800 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 800 0 0 {name=l99 sig_type=std_logic lab=cmpb}
C {lab_pin.sym} 1820 770 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 830 0 1 {name=l101 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 1820 800 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 800 0 0 {name=l103 sig_type=std_logic lab=cmpb}
C {lab_pin.sym} 2120 770 0 1 {name=l104 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 2120 830 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 800 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 800 0 0 {name=l320 sig_type=std_logic lab=lowv}
C {lab_pin.sym} 2420 770 0 1 {name=l321 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2420 830 0 1 {name=l322 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 800 0 1 {name=l323 sig_type=std_logic lab=vss}
T {M15: W=1 L=0.15 nf=1
holds cmp low until the supply
detector releases it} 2340 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 800 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 770 0 1 {name=l324 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2700 830 0 1 {name=l325 sig_type=std_logic lab=vss}
T {C1: 5 x 5 um
keeps cmp from following vdd} 2640 845 0 0 0.2 0.2 {}

T {Supply detector} 2400 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=M38 L=3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 400 0 0 {name=l326 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 370 0 1 {name=l327 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 430 0 1 {name=l328 sig_type=std_logic lab=sup}
C {lab_pin.sym} 2420 400 0 1 {name=l329 sig_type=std_logic lab=vdd}
T {M38: W=0.42 L=3 nf=1
outpulls the long sink once vdd passes
about 1.3 V (1.5 V at ss and -40 C)} 2340 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 400 0 0 {name=M39 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 400 0 0 {name=l330 sig_type=std_logic lab=en}
C {lab_pin.sym} 2720 370 0 1 {name=l331 sig_type=std_logic lab=sup}
C {lab_pin.sym} 2720 430 0 1 {name=l332 sig_type=std_logic lab=sdm}
C {lab_pin.sym} 2720 400 0 1 {name=l333 sig_type=std_logic lab=vss}
T {M39, M42: W=0.5 L=20 nf=1
weak sink in two pieces, off while en is low} 2640 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 600 0 0 {name=M42 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 600 0 0 {name=l334 sig_type=std_logic lab=en}
C {lab_pin.sym} 2720 570 0 1 {name=l335 sig_type=std_logic lab=sdm}
C {lab_pin.sym} 2720 630 0 1 {name=l336 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 600 0 1 {name=l337 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 400 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 370 0 1 {name=l338 sig_type=std_logic lab=sup}
C {lab_pin.sym} 3000 430 0 1 {name=l339 sig_type=std_logic lab=vss}
T {C3: 5 x 5 um
holds sup low on a fast ramp} 2940 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 400 0 0 {name=M41 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 400 0 0 {name=l340 sig_type=std_logic lab=sup}
C {lab_pin.sym} 3320 370 0 1 {name=l341 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 430 0 1 {name=l342 sig_type=std_logic lab=lowv}
C {lab_pin.sym} 3320 400 0 1 {name=l343 sig_type=std_logic lab=vdd}
T {M40, M41: W=0.42 L=0.5 nf=1
lowv is high while the supply is low} 3240 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 600 0 0 {name=M40 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 600 0 0 {name=l344 sig_type=std_logic lab=sup}
C {lab_pin.sym} 3320 570 0 1 {name=l345 sig_type=std_logic lab=lowv}
C {lab_pin.sym} 3320 630 0 1 {name=l346 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 600 0 1 {name=l347 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 400 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 370 0 1 {name=l348 sig_type=std_logic lab=lowv}
C {lab_pin.sym} 3600 430 0 1 {name=l349 sig_type=std_logic lab=vdd}
T {C2: 5 x 5 um
lowv follows a fast supply ramp} 3540 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 800 0 0 {name=C5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 770 0 1 {name=l350 sig_type=std_logic lab=cmpb}
C {lab_pin.sym} 3000 830 0 1 {name=l351 sig_type=std_logic lab=vdd}
T {C5: 5 x 5 um
holds cmpb at vdd on a fast ramp} 2940 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 800 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 800 0 0 {name=l352 sig_type=std_logic lab=lowv}
C {lab_pin.sym} 3620 770 0 1 {name=l353 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 3620 830 0 1 {name=l354 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 800 0 1 {name=l355 sig_type=std_logic lab=vss}
T {M46, M47: W=0.42 L=0.15 nf=1
hold bias_ok and en_int low below the detector trip,
where the high PMOS threshold upsets the logic} 3540 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 800 0 0 {name=C6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 770 0 1 {name=l356 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 3300 830 0 1 {name=l357 sig_type=std_logic lab=vss}
T {C6: 5 x 5 um
holds bias_ok low on a fast ramp} 3240 845 0 0 0.2 0.2 {}

T {en_int = en and bias_ok} 0 1050 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l107 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1170 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l109 sig_type=std_logic lab=enib}
C {lab_pin.sym} 20 1200 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1200 0 0 {name=l111 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 320 1170 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1230 0 1 {name=l113 sig_type=std_logic lab=enib}
C {lab_pin.sym} 320 1200 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1200 0 0 {name=l115 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 1170 0 1 {name=l116 sig_type=std_logic lab=enib}
C {lab_pin.sym} 620 1230 0 1 {name=l117 sig_type=std_logic lab=nand}
C {lab_pin.sym} 620 1200 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1200 0 0 {name=l119 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 920 1170 0 1 {name=l120 sig_type=std_logic lab=nand}
C {lab_pin.sym} 920 1230 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1200 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l123 sig_type=std_logic lab=enib}
C {lab_pin.sym} 1220 1170 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1230 0 1 {name=l125 sig_type=std_logic lab=en_int}
C {lab_pin.sym} 1220 1200 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1200 0 0 {name=l127 sig_type=std_logic lab=enib}
C {lab_pin.sym} 1520 1170 0 1 {name=l128 sig_type=std_logic lab=en_int}
C {lab_pin.sym} 1520 1230 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1200 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1200 0 0 {name=C7 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 1 {name=l358 sig_type=std_logic lab=enib}
C {lab_pin.sym} 1800 1230 0 1 {name=l359 sig_type=std_logic lab=vdd}
T {C7: 5 x 5 um
enib follows vdd while the
subthreshold logic cannot} 1740 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1200 0 0 {name=C8 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 1 {name=l360 sig_type=std_logic lab=en_int}
C {lab_pin.sym} 2100 1230 0 1 {name=l361 sig_type=std_logic lab=vss}
T {C8: 5 x 5 um
outweighs the drain coupling
of M25 to vdd} 2040 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 1200 0 0 {name=l362 sig_type=std_logic lab=lowv}
C {lab_pin.sym} 2420 1170 0 1 {name=l363 sig_type=std_logic lab=en_int}
C {lab_pin.sym} 2420 1230 0 1 {name=l364 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1200 0 1 {name=l365 sig_type=std_logic lab=vss}
T {Outputs, 10 uA each, off while en_int is low} 0 1450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M27 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l131 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 1570 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1630 0 1 {name=l133 sig_type=std_logic lab=po_rgc}
C {lab_pin.sym} 20 1600 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {M27: W=8 L=2 nf=2
1:1 copy of M4} -60 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1850 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1850 0 0 {name=l135 sig_type=std_logic lab=enib}
C {lab_pin.sym} 20 1820 0 1 {name=l136 sig_type=std_logic lab=po_rgc}
C {lab_pin.sym} 20 1880 0 1 {name=l137 sig_type=std_logic lab=ib_rgc}
C {lab_pin.sym} 20 1850 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {M28: W=2 L=0.15 nf=1
series switch, 0.1 V drop at most} -60 1895 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1600 0 0 {name=M29 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1600 0 0 {name=l139 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 1570 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1630 0 1 {name=l141 sig_type=std_logic lab=po_vga}
C {lab_pin.sym} 320 1600 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1850 0 0 {name=M30 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1850 0 0 {name=l143 sig_type=std_logic lab=enib}
C {lab_pin.sym} 320 1820 0 1 {name=l144 sig_type=std_logic lab=po_vga}
C {lab_pin.sym} 320 1880 0 1 {name=l145 sig_type=std_logic lab=ib_vga}
C {lab_pin.sym} 320 1850 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1600 0 0 {name=M31 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1600 0 0 {name=l147 sig_type=std_logic lab=pg}
C {lab_pin.sym} 620 1570 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1630 0 1 {name=l149 sig_type=std_logic lab=po_ssf}
C {lab_pin.sym} 620 1600 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1850 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1850 0 0 {name=l151 sig_type=std_logic lab=enib}
C {lab_pin.sym} 620 1820 0 1 {name=l152 sig_type=std_logic lab=po_ssf}
C {lab_pin.sym} 620 1880 0 1 {name=l153 sig_type=std_logic lab=ib_ssf}
C {lab_pin.sym} 620 1850 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 1600 0 0 {name=M33 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1600 0 0 {name=l155 sig_type=std_logic lab=pg}
C {lab_pin.sym} 920 1570 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1630 0 1 {name=l157 sig_type=std_logic lab=po_agc}
C {lab_pin.sym} 920 1600 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 1850 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1850 0 0 {name=l159 sig_type=std_logic lab=enib}
C {lab_pin.sym} 920 1820 0 1 {name=l160 sig_type=std_logic lab=po_agc}
C {lab_pin.sym} 920 1880 0 1 {name=l161 sig_type=std_logic lab=ib_agc}
C {lab_pin.sym} 920 1850 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=M35 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1600 0 0 {name=l163 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1220 1570 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1630 0 1 {name=l165 sig_type=std_logic lab=po_clk}
C {lab_pin.sym} 1220 1600 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1850 0 0 {name=M36 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1850 0 0 {name=l167 sig_type=std_logic lab=enib}
C {lab_pin.sym} 1220 1820 0 1 {name=l168 sig_type=std_logic lab=po_clk}
C {lab_pin.sym} 1220 1880 0 1 {name=l169 sig_type=std_logic lab=ib_clk}
C {lab_pin.sym} 1220 1850 0 1 {name=l170 sig_type=std_logic lab=vdd}
T {vcm divider} 1700 1450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1600 0 0 {name=M37 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1600 0 0 {name=l171 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1720 1570 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 1630 0 1 {name=l173 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1720 1600 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {M37: W=2 L=0.15 nf=1
removes the divider current while en is low} 1640 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1600 0 0 {name=R2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1570 0 1 {name=l175 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 2000 1630 0 1 {name=l176 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1980 1600 0 0 {name=l177 sig_type=std_logic lab=vss}
T {R2: W=0.35 L=200
about 4 uA at 1.8 V} 1940 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1800 0 0 {name=R3 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1770 0 1 {name=l178 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2000 1830 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 1800 0 0 {name=l180 sig_type=std_logic lab=vss}
