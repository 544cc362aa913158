v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock, taken from clk with a small load} -40 -160 0 0 0.3 0.3 {}
T {ckb: 17 flops, the ck driver and wire, about 80 fF; 12 fF on clk, as clkbuf's input} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ckb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} -20 250 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 280 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l8 lab=vss}
T {ck, strong so that it trails ckb by little: the flops' transfer gates race while both are low} 290 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=M3 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 230 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 270 30 0 1 {name=l11 lab=ck}
C {lab_pin.sym} 270 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 250 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 220 0 1 {name=l13 lab=ck}
C {lab_pin.sym} 230 250 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 270 280 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 270 250 0 1 {name=l16 lab=vss}
T {preset from the power-up pulse} 960 -160 0 0 0.3 0.3 {}
T {setb, 17 NAND inputs} 1040 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=pu}
C {lab_pin.sym} 1020 30 0 1 {name=l19 lab=setb}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l21 lab=setb}
C {lab_pin.sym} 980 250 0 0 {name=l22 lab=pu}
C {lab_pin.sym} 1020 280 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1020 250 0 1 {name=l24 lab=vss}
T {set, 17 NOR inputs} 1290 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 0 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1230 0 0 0 {name=l26 lab=setb}
C {lab_pin.sym} 1270 30 0 1 {name=l27 lab=set}
C {lab_pin.sym} 1270 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1250 250 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 220 0 1 {name=l29 lab=set}
C {lab_pin.sym} 1230 250 0 0 {name=l30 lab=setb}
C {lab_pin.sym} 1270 280 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1270 250 0 1 {name=l32 lab=vss}
T {feedback: d1 = fa xor fb} 1460 -160 0 0 0.3 0.3 {}
T {passes fb while fa is high} 1540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l33 lab=xn}
C {lab_pin.sym} 1480 0 0 0 {name=l34 lab=fa}
C {lab_pin.sym} 1520 30 0 1 {name=l35 lab=fb}
C {lab_pin.sym} 1520 0 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l37 lab=fb}
C {lab_pin.sym} 1480 250 0 0 {name=l38 lab=fab}
C {lab_pin.sym} 1520 280 0 1 {name=l39 lab=xn}
C {lab_pin.sym} 1520 250 0 1 {name=l40 lab=vdd}
T {passes fbb while fa is low} 1790 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 0 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 1 {name=l41 lab=xn}
C {lab_pin.sym} 1730 0 0 0 {name=l42 lab=fab}
C {lab_pin.sym} 1770 30 0 1 {name=l43 lab=fbb}
C {lab_pin.sym} 1770 0 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1750 250 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 220 0 1 {name=l45 lab=fbb}
C {lab_pin.sym} 1730 250 0 0 {name=l46 lab=fa}
C {lab_pin.sym} 1770 280 0 1 {name=l47 lab=xn}
C {lab_pin.sym} 1770 250 0 1 {name=l48 lab=vdd}
T {xnor to xor, restores the level} 2040 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l50 lab=xn}
C {lab_pin.sym} 2020 30 0 1 {name=l51 lab=d1}
C {lab_pin.sym} 2020 0 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 250 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=l53 lab=d1}
C {lab_pin.sym} 1980 250 0 0 {name=l54 lab=xn}
C {lab_pin.sym} 2020 280 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2020 250 0 1 {name=l56 lab=vss}
T {decision, taken from dout} 2460 -160 0 0 0.3 0.3 {}
T {minimum, about 2 fF on dout} 2540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2480 0 0 0 {name=l58 lab=dout}
C {lab_pin.sym} 2520 30 0 1 {name=l59 lab=da}
C {lab_pin.sym} 2520 0 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 250 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 220 0 1 {name=l61 lab=da}
C {lab_pin.sym} 2480 250 0 0 {name=l62 lab=dout}
C {lab_pin.sym} 2520 280 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2520 250 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2750 0 0 0 {name=M17 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2770 -30 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2730 0 0 0 {name=l66 lab=da}
C {lab_pin.sym} 2770 30 0 1 {name=l67 lab=db}
C {lab_pin.sym} 2770 0 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2750 250 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2770 220 0 1 {name=l69 lab=db}
C {lab_pin.sym} 2730 250 0 0 {name=l70 lab=da}
C {lab_pin.sym} 2770 280 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2770 250 0 1 {name=l72 lab=vss}
T {filter drivers, about 0.15k against the filter's 1.6k} 3040 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=M19 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l74 lab=da}
C {lab_pin.sym} 3020 30 0 1 {name=l75 lab=ya}
C {lab_pin.sym} 3020 0 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 250 0 0 {name=M20 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 220 0 1 {name=l77 lab=ya}
C {lab_pin.sym} 2980 250 0 0 {name=l78 lab=da}
C {lab_pin.sym} 3020 280 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 3020 250 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3250 0 0 0 {name=M21 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3270 -30 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 3230 0 0 0 {name=l82 lab=db}
C {lab_pin.sym} 3270 30 0 1 {name=l83 lab=yb}
C {lab_pin.sym} 3270 0 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3250 250 0 0 {name=M22 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3270 220 0 1 {name=l85 lab=yb}
C {lab_pin.sym} 3230 250 0 0 {name=l86 lab=db}
C {lab_pin.sym} 3270 280 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 3270 250 0 1 {name=l88 lab=vss}
T {taps 1, 3 and 7 at 4:2:1 from matched units in series; the inverted taps make ditn, so the common mode sits at vdd/2} -40 840 0 0 0.3 0.3 {}
T {unit, 33k: 4:2:1 are one, two and four units, the taps' share of the 1.3k at ditp} 40 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1100 0 0 {name=R1 W=0.35 L=34.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1070 0 1 {name=l89 lab=ta}
C {lab_pin.sym} 0 1130 0 1 {name=l90 lab=ditp}
C {lab_pin.sym} -20 1100 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 250 1100 0 0 {name=R2 W=0.35 L=34.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 1070 0 1 {name=l92 lab=tb}
C {lab_pin.sym} 250 1130 0 1 {name=l93 lab=tb_1}
C {lab_pin.sym} 230 1100 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 1100 0 0 {name=R3 W=0.35 L=34.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 1070 0 1 {name=l95 lab=tb_1}
C {lab_pin.sym} 500 1130 0 1 {name=l96 lab=ditp}
C {lab_pin.sym} 480 1100 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 750 1100 0 0 {name=R4 W=0.35 L=34.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 750 1070 0 1 {name=l98 lab=tc}
C {lab_pin.sym} 750 1130 0 1 {name=l99 lab=tc_1}
C {lab_pin.sym} 730 1100 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 1100 0 0 {name=R5 W=0.35 L=34.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1070 0 1 {name=l101 lab=tc_1}
C {lab_pin.sym} 1000 1130 0 1 {name=l102 lab=tc_2}
C {lab_pin.sym} 980 1100 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1250 1100 0 0 {name=R6 W=0.35 L=34.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1250 1070 0 1 {name=l104 lab=tc_2}
C {lab_pin.sym} 1250 1130 0 1 {name=l105 lab=tc_3}
C {lab_pin.sym} 1230 1100 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 1100 0 0 {name=R7 W=0.35 L=34.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1070 0 1 {name=l107 lab=tc_3}
C {lab_pin.sym} 1500 1130 0 1 {name=l108 lab=ditp}
C {lab_pin.sym} 1480 1100 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=R8 W=0.35 L=34.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1370 0 1 {name=l110 lab=tab}
C {lab_pin.sym} 0 1430 0 1 {name=l111 lab=ditn}
C {lab_pin.sym} -20 1400 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 250 1400 0 0 {name=R9 W=0.35 L=34.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 1370 0 1 {name=l113 lab=tbb}
C {lab_pin.sym} 250 1430 0 1 {name=l114 lab=tbb_1}
C {lab_pin.sym} 230 1400 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 1400 0 0 {name=R10 W=0.35 L=34.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 1370 0 1 {name=l116 lab=tbb_1}
C {lab_pin.sym} 500 1430 0 1 {name=l117 lab=ditn}
C {lab_pin.sym} 480 1400 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 750 1400 0 0 {name=R11 W=0.35 L=34.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 750 1370 0 1 {name=l119 lab=tcb}
C {lab_pin.sym} 750 1430 0 1 {name=l120 lab=tcb_1}
C {lab_pin.sym} 730 1400 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 1400 0 0 {name=R12 W=0.35 L=34.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1370 0 1 {name=l122 lab=tcb_1}
C {lab_pin.sym} 1000 1430 0 1 {name=l123 lab=tcb_2}
C {lab_pin.sym} 980 1400 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1250 1400 0 0 {name=R13 W=0.35 L=34.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1250 1370 0 1 {name=l125 lab=tcb_2}
C {lab_pin.sym} 1250 1430 0 1 {name=l126 lab=tcb_3}
C {lab_pin.sym} 1230 1400 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 1400 0 0 {name=R14 W=0.35 L=34.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1370 0 1 {name=l128 lab=tcb_3}
C {lab_pin.sym} 1500 1430 0 1 {name=l129 lab=ditn}
C {lab_pin.sym} 1480 1400 0 0 {name=l130 lab=vss}
T {scale and impedance} 1710 840 0 0 0.3 0.3 {}
T {shunt, 3.3k: 1.3k at each side, so the taps and the comparator's reset kick settle before the sampling edge} 1790 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1750 1100 0 0 {name=R15 W=0.69 L=5.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1750 1070 0 1 {name=l131 lab=ditp}
C {lab_pin.sym} 1750 1130 0 1 {name=l132 lab=ditn}
C {lab_pin.sym} 1730 1100 0 0 {name=l133 lab=vss}
T {low-pass of the decisions, fed back against the comparator} -40 1640 0 0 0.3 0.3 {}
T {dout low pulls ditp up through the filter} 40 1945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1900 0 0 {name=R16 W=0.69 L=2.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1870 0 1 {name=l134 lab=yb}
C {lab_pin.sym} 0 1930 0 1 {name=l135 lab=lpp}
C {lab_pin.sym} -20 1900 0 0 {name=l136 lab=vss}
T {sum, 7.9k: about 3 % of a tap step comes back slowly through lpp} 290 1945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 1900 0 0 {name=R17 W=0.69 L=15.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 1870 0 1 {name=l137 lab=lpp}
C {lab_pin.sym} 250 1930 0 1 {name=l138 lab=ditp}
C {lab_pin.sym} 230 1900 0 0 {name=l139 lab=vss}
T {dout high pulls ditn up: the comparator leans to -1} 40 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2200 0 0 {name=R18 W=0.69 L=2.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2170 0 1 {name=l140 lab=ya}
C {lab_pin.sym} 0 2230 0 1 {name=l141 lab=lpn}
C {lab_pin.sym} -20 2200 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 250 2200 0 0 {name=R19 W=0.69 L=15.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 2170 0 1 {name=l143 lab=lpn}
C {lab_pin.sym} 250 2230 0 1 {name=l144 lab=ditn}
C {lab_pin.sym} 230 2200 0 0 {name=l145 lab=vss}
T {across lpp and lpn, so it counts twice: 13.8 ns at tt with R16 to R19} 540 1945 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1900 0 0 {name=C1 model=cap_mim_m3_1 W=32.2 L=32.2 MF=2 spiceprefix=X}
C {lab_pin.sym} 500 1870 0 1 {name=l146 lab=lpp}
C {lab_pin.sym} 500 1930 0 1 {name=l147 lab=lpn}
T {the common mode, for the drivers' skew} 790 1945 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 1900 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 1870 0 1 {name=l148 lab=lpp}
C {lab_pin.sym} 750 1930 0 1 {name=l149 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 2200 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 2170 0 1 {name=l150 lab=lpn}
C {lab_pin.sym} 750 2230 0 1 {name=l151 lab=vss}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=clk}
C {ipin.sym} -500 -160 0 0 {name=p2 lab=pu}
C {ipin.sym} -500 -120 0 0 {name=p3 lab=dout}
C {ipin.sym} -500 -80 0 0 {name=p4 lab=fa}
C {ipin.sym} -500 -40 0 0 {name=p5 lab=fab}
C {ipin.sym} -500 0 0 0 {name=p6 lab=fb}
C {ipin.sym} -500 40 0 0 {name=p7 lab=fbb}
C {ipin.sym} -500 80 0 0 {name=p8 lab=ta}
C {ipin.sym} -500 120 0 0 {name=p9 lab=tab}
C {ipin.sym} -500 160 0 0 {name=p10 lab=tb}
C {ipin.sym} -500 200 0 0 {name=p11 lab=tbb}
C {ipin.sym} -500 240 0 0 {name=p12 lab=tc}
C {ipin.sym} -500 280 0 0 {name=p13 lab=tcb}
C {opin.sym} -500 320 0 0 {name=p14 lab=ck}
C {opin.sym} -500 360 0 0 {name=p15 lab=ckb}
C {opin.sym} -500 400 0 0 {name=p16 lab=set}
C {opin.sym} -500 440 0 0 {name=p17 lab=setb}
C {opin.sym} -500 480 0 0 {name=p18 lab=d1}
C {opin.sym} -500 520 0 0 {name=p19 lab=ditp}
C {opin.sym} -500 560 0 0 {name=p20 lab=ditn}
C {iopin.sym} -500 600 0 0 {name=p21 lab=vdd}
C {iopin.sym} -500 640 0 0 {name=p22 lab=vss}
