v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=tail}
C {iopin.sym} -400 40 0 0 {name=p2 lab=dump}
C {ipin.sym} -400 80 0 0 {name=p3 lab=q_trim0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=q_trim1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=q_trim2}
C {ipin.sym} -400 200 0 0 {name=p6 lab=q_trim3}
C {ipin.sym} -400 240 0 0 {name=p7 lab=q_trim4}
C {ipin.sym} -400 280 0 0 {name=p8 lab=q_trim5}
C {ipin.sym} -400 300 0 0 {name=p12 lab=q_trim6}
C {iopin.sym} -400 320 0 0 {name=p9 lab=ibias}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
T {Tail mirror, 2 uA units from ibias} 0 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 200 120 0 0 {name=RG W=1 L=82 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 90 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 200 150 0 0 {name=l2 lab=nmir}
C {lab_pin.sym} 180 120 0 0 {name=l3 lab=vss}
T {lifts ibias to pair gate level} 270 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 120 0 0 {name=MIB L=0.25 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 90 0 0 {name=l4 lab=nmir}
C {lab_pin.sym} 740 120 0 0 {name=l5 lab=nmir}
C {lab_pin.sym} 780 150 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 780 120 0 0 {name=l7 lab=vss}
T {20 uA diode, short units for a light gate node} 830 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 120 0 0 {name=MTF L=0.25 W=1 nf=1 mult=440 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 90 0 0 {name=l8 lab=tail}
C {lab_pin.sym} 1300 120 0 0 {name=l9 lab=nmir}
C {lab_pin.sym} 1340 150 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 1340 120 0 0 {name=l11 lab=vss}
T {fixed 0.88 mA, code 0 tail: codes 0 to 127 span the crossed corners} 1390 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 120 0 0 {name=MDF L=0.25 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 90 0 0 {name=l12 lab=dump}
C {lab_pin.sym} 1860 120 0 0 {name=l13 lab=nmir}
C {lab_pin.sym} 1900 150 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1900 120 0 0 {name=l15 lab=vss}
T {fixed 20 uA dump, keeps the dump pair on at code 127} 1950 160 0 0 0.2 0.2 {}
T {Binary bank, 10 uA LSB: one step is about 10 uS of pair conductance} 0 240 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MB0 L=0.25 W=1 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l16 lab=bit0}
C {lab_pin.sym} 180 320 0 0 {name=l17 lab=nmir}
C {lab_pin.sym} 220 350 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 220 320 0 0 {name=l19 lab=vss}
T {bit 0, 10 uA} 270 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 320 0 0 {name=MT0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 290 0 0 {name=l20 lab=tail}
C {lab_pin.sym} 740 320 0 0 {name=l21 lab=q_trim0}
C {lab_pin.sym} 780 350 0 0 {name=l22 lab=bit0}
C {lab_pin.sym} 780 320 0 0 {name=l23 lab=vss}
T {steer to tail} 830 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 320 0 0 {name=MD0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 290 0 0 {name=l24 lab=dump}
C {lab_pin.sym} 1300 320 0 0 {name=l25 lab=qb0}
C {lab_pin.sym} 1340 350 0 0 {name=l26 lab=bit0}
C {lab_pin.sym} 1340 320 0 0 {name=l27 lab=vss}
T {steer to dump} 1390 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 320 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 290 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1860 320 0 0 {name=l29 lab=q_trim0}
C {lab_pin.sym} 1900 350 0 0 {name=l30 lab=qb0}
C {lab_pin.sym} 1900 320 0 0 {name=l31 lab=vdd}
T {bit complement} 1950 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 320 0 0 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 290 0 0 {name=l32 lab=qb0}
C {lab_pin.sym} 2420 320 0 0 {name=l33 lab=q_trim0}
C {lab_pin.sym} 2460 350 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 2460 320 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MB1 L=0.25 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l36 lab=bit1}
C {lab_pin.sym} 180 520 0 0 {name=l37 lab=nmir}
C {lab_pin.sym} 220 550 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 220 520 0 0 {name=l39 lab=vss}
T {bit 1, 20 uA} 270 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 520 0 0 {name=MT1 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 490 0 0 {name=l40 lab=tail}
C {lab_pin.sym} 740 520 0 0 {name=l41 lab=q_trim1}
C {lab_pin.sym} 780 550 0 0 {name=l42 lab=bit1}
C {lab_pin.sym} 780 520 0 0 {name=l43 lab=vss}
T {steer to tail} 830 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 520 0 0 {name=MD1 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 490 0 0 {name=l44 lab=dump}
C {lab_pin.sym} 1300 520 0 0 {name=l45 lab=qb1}
C {lab_pin.sym} 1340 550 0 0 {name=l46 lab=bit1}
C {lab_pin.sym} 1340 520 0 0 {name=l47 lab=vss}
T {steer to dump} 1390 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 520 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 490 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1860 520 0 0 {name=l49 lab=q_trim1}
C {lab_pin.sym} 1900 550 0 0 {name=l50 lab=qb1}
C {lab_pin.sym} 1900 520 0 0 {name=l51 lab=vdd}
T {bit complement} 1950 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 520 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 490 0 0 {name=l52 lab=qb1}
C {lab_pin.sym} 2420 520 0 0 {name=l53 lab=q_trim1}
C {lab_pin.sym} 2460 550 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 2460 520 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=MB2 L=0.25 W=1 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=l56 lab=bit2}
C {lab_pin.sym} 180 720 0 0 {name=l57 lab=nmir}
C {lab_pin.sym} 220 750 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 220 720 0 0 {name=l59 lab=vss}
T {bit 2, 40 uA} 270 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 720 0 0 {name=MT2 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 690 0 0 {name=l60 lab=tail}
C {lab_pin.sym} 740 720 0 0 {name=l61 lab=q_trim2}
C {lab_pin.sym} 780 750 0 0 {name=l62 lab=bit2}
C {lab_pin.sym} 780 720 0 0 {name=l63 lab=vss}
T {steer to tail} 830 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 720 0 0 {name=MD2 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 690 0 0 {name=l64 lab=dump}
C {lab_pin.sym} 1300 720 0 0 {name=l65 lab=qb2}
C {lab_pin.sym} 1340 750 0 0 {name=l66 lab=bit2}
C {lab_pin.sym} 1340 720 0 0 {name=l67 lab=vss}
T {steer to dump} 1390 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 720 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 690 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 1860 720 0 0 {name=l69 lab=q_trim2}
C {lab_pin.sym} 1900 750 0 0 {name=l70 lab=qb2}
C {lab_pin.sym} 1900 720 0 0 {name=l71 lab=vdd}
T {bit complement} 1950 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 720 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 690 0 0 {name=l72 lab=qb2}
C {lab_pin.sym} 2420 720 0 0 {name=l73 lab=q_trim2}
C {lab_pin.sym} 2460 750 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 2460 720 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 920 0 0 {name=MB3 L=0.25 W=1 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 890 0 0 {name=l76 lab=bit3}
C {lab_pin.sym} 180 920 0 0 {name=l77 lab=nmir}
C {lab_pin.sym} 220 950 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 220 920 0 0 {name=l79 lab=vss}
T {bit 3, 80 uA} 270 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 920 0 0 {name=MT3 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 890 0 0 {name=l80 lab=tail}
C {lab_pin.sym} 740 920 0 0 {name=l81 lab=q_trim3}
C {lab_pin.sym} 780 950 0 0 {name=l82 lab=bit3}
C {lab_pin.sym} 780 920 0 0 {name=l83 lab=vss}
T {steer to tail} 830 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 920 0 0 {name=MD3 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 890 0 0 {name=l84 lab=dump}
C {lab_pin.sym} 1300 920 0 0 {name=l85 lab=qb3}
C {lab_pin.sym} 1340 950 0 0 {name=l86 lab=bit3}
C {lab_pin.sym} 1340 920 0 0 {name=l87 lab=vss}
T {steer to dump} 1390 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 920 0 0 {name=MIP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 890 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1860 920 0 0 {name=l89 lab=q_trim3}
C {lab_pin.sym} 1900 950 0 0 {name=l90 lab=qb3}
C {lab_pin.sym} 1900 920 0 0 {name=l91 lab=vdd}
T {bit complement} 1950 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 920 0 0 {name=MIN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 890 0 0 {name=l92 lab=qb3}
C {lab_pin.sym} 2420 920 0 0 {name=l93 lab=q_trim3}
C {lab_pin.sym} 2460 950 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2460 920 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1120 0 0 {name=MB4 L=0.25 W=1 nf=1 mult=80 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1090 0 0 {name=l96 lab=bit4}
C {lab_pin.sym} 180 1120 0 0 {name=l97 lab=nmir}
C {lab_pin.sym} 220 1150 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 220 1120 0 0 {name=l99 lab=vss}
T {bit 4, 160 uA} 270 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1120 0 0 {name=MT4 L=0.15 W=4.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1090 0 0 {name=l100 lab=tail}
C {lab_pin.sym} 740 1120 0 0 {name=l101 lab=q_trim4}
C {lab_pin.sym} 780 1150 0 0 {name=l102 lab=bit4}
C {lab_pin.sym} 780 1120 0 0 {name=l103 lab=vss}
T {steer to tail} 830 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1120 0 0 {name=MD4 L=0.15 W=4.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1090 0 0 {name=l104 lab=dump}
C {lab_pin.sym} 1300 1120 0 0 {name=l105 lab=qb4}
C {lab_pin.sym} 1340 1150 0 0 {name=l106 lab=bit4}
C {lab_pin.sym} 1340 1120 0 0 {name=l107 lab=vss}
T {steer to dump} 1390 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1120 0 0 {name=MIP4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1090 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 1860 1120 0 0 {name=l109 lab=q_trim4}
C {lab_pin.sym} 1900 1150 0 0 {name=l110 lab=qb4}
C {lab_pin.sym} 1900 1120 0 0 {name=l111 lab=vdd}
T {bit complement} 1950 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1120 0 0 {name=MIN4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 1090 0 0 {name=l112 lab=qb4}
C {lab_pin.sym} 2420 1120 0 0 {name=l113 lab=q_trim4}
C {lab_pin.sym} 2460 1150 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 2460 1120 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1320 0 0 {name=MB5 L=0.25 W=1 nf=1 mult=160 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1290 0 0 {name=l116 lab=bit5}
C {lab_pin.sym} 180 1320 0 0 {name=l117 lab=nmir}
C {lab_pin.sym} 220 1350 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 220 1320 0 0 {name=l119 lab=vss}
T {bit 5, 320 uA} 270 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1320 0 0 {name=MT5 L=0.15 W=9.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1290 0 0 {name=l120 lab=tail}
C {lab_pin.sym} 740 1320 0 0 {name=l121 lab=q_trim5}
C {lab_pin.sym} 780 1350 0 0 {name=l122 lab=bit5}
C {lab_pin.sym} 780 1320 0 0 {name=l123 lab=vss}
T {steer to tail} 830 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1320 0 0 {name=MD5 L=0.15 W=9.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1290 0 0 {name=l124 lab=dump}
C {lab_pin.sym} 1300 1320 0 0 {name=l125 lab=qb5}
C {lab_pin.sym} 1340 1350 0 0 {name=l126 lab=bit5}
C {lab_pin.sym} 1340 1320 0 0 {name=l127 lab=vss}
T {steer to dump} 1390 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1320 0 0 {name=MIP5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1290 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 1860 1320 0 0 {name=l129 lab=q_trim5}
C {lab_pin.sym} 1900 1350 0 0 {name=l130 lab=qb5}
C {lab_pin.sym} 1900 1320 0 0 {name=l131 lab=vdd}
T {bit complement} 1950 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1320 0 0 {name=MIN5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 1290 0 0 {name=l132 lab=qb5}
C {lab_pin.sym} 2420 1320 0 0 {name=l133 lab=q_trim5}
C {lab_pin.sym} 2460 1350 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 2460 1320 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1520 0 0 {name=MB6 L=0.25 W=1 nf=1 mult=320 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1490 0 0 {name=l136 lab=bit6}
C {lab_pin.sym} 180 1520 0 0 {name=l137 lab=nmir}
C {lab_pin.sym} 220 1550 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 220 1520 0 0 {name=l139 lab=vss}
T {bit 6, 640 uA} 270 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1520 0 0 {name=MT6 L=0.15 W=19.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1490 0 0 {name=l140 lab=tail}
C {lab_pin.sym} 740 1520 0 0 {name=l141 lab=q_trim6}
C {lab_pin.sym} 780 1550 0 0 {name=l142 lab=bit6}
C {lab_pin.sym} 780 1520 0 0 {name=l143 lab=vss}
T {steer to tail} 830 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1520 0 0 {name=MD6 L=0.15 W=19.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1490 0 0 {name=l144 lab=dump}
C {lab_pin.sym} 1300 1520 0 0 {name=l145 lab=qb6}
C {lab_pin.sym} 1340 1550 0 0 {name=l146 lab=bit6}
C {lab_pin.sym} 1340 1520 0 0 {name=l147 lab=vss}
T {steer to dump} 1390 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1520 0 0 {name=MIP6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1490 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 1860 1520 0 0 {name=l149 lab=q_trim6}
C {lab_pin.sym} 1900 1550 0 0 {name=l150 lab=qb6}
C {lab_pin.sym} 1900 1520 0 0 {name=l151 lab=vdd}
T {bit complement} 1950 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1520 0 0 {name=MIN6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 1490 0 0 {name=l152 lab=qb6}
C {lab_pin.sym} 2420 1520 0 0 {name=l153 lab=q_trim6}
C {lab_pin.sym} 2460 1550 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 2460 1520 0 0 {name=l155 lab=vss}
