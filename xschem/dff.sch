v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {master, open while ck is high} -40 -160 0 0 0.3 0.3 {}
T {input gate} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=m1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=d}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input gate PMOS} 40 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l5 lab=d}
C {lab_pin.sym} -20 250 0 0 {name=l6 lab=ckb}
C {lab_pin.sym} 20 280 0 1 {name=l7 lab=m1}
C {lab_pin.sym} 20 250 0 1 {name=l8 lab=vdd}
T {NOR, set forces m2 low; strong, it charges s1 through the slave gate} 290 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 230 0 0 0 {name=l10 lab=set}
C {lab_pin.sym} 270 30 0 1 {name=l11 lab=nor1}
C {lab_pin.sym} 270 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 250 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 220 0 1 {name=l13 lab=nor1}
C {lab_pin.sym} 230 250 0 0 {name=l14 lab=m1}
C {lab_pin.sym} 270 280 0 1 {name=l15 lab=m2}
C {lab_pin.sym} 270 250 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 500 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 470 0 1 {name=l17 lab=m2}
C {lab_pin.sym} 230 500 0 0 {name=l18 lab=m1}
C {lab_pin.sym} 270 530 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 270 500 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 750 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 720 0 1 {name=l21 lab=m2}
C {lab_pin.sym} 230 750 0 0 {name=l22 lab=set}
C {lab_pin.sym} 270 780 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 270 750 0 1 {name=l24 lab=vss}
T {keeper, minimum} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l26 lab=m2}
C {lab_pin.sym} 520 30 0 1 {name=l27 lab=mf}
C {lab_pin.sym} 520 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 220 0 1 {name=l29 lab=mf}
C {lab_pin.sym} 480 250 0 0 {name=l30 lab=m2}
C {lab_pin.sym} 520 280 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 520 250 0 1 {name=l32 lab=vss}
T {keeper gate, closed while ck is low} 790 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l33 lab=m1}
C {lab_pin.sym} 730 0 0 0 {name=l34 lab=ckb}
C {lab_pin.sym} 770 30 0 1 {name=l35 lab=mf}
C {lab_pin.sym} 770 0 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 250 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 220 0 1 {name=l37 lab=mf}
C {lab_pin.sym} 730 250 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 770 280 0 1 {name=l39 lab=m1}
C {lab_pin.sym} 770 250 0 1 {name=l40 lab=vdd}
T {slave, open while ck is low: q moves on the falling edge} 960 -160 0 0 0.3 0.3 {}
T {transfer gate, twice the input gate for a fast q} 1040 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l41 lab=s1}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=ckb}
C {lab_pin.sym} 1020 30 0 1 {name=l43 lab=m2}
C {lab_pin.sym} 1020 0 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l45 lab=m2}
C {lab_pin.sym} 980 250 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 1020 280 0 1 {name=l47 lab=s1}
C {lab_pin.sym} 1020 250 0 1 {name=l48 lab=vdd}
T {NAND, setb low forces s2 high} 1290 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 0 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1230 0 0 0 {name=l50 lab=s1}
C {lab_pin.sym} 1270 30 0 1 {name=l51 lab=s2}
C {lab_pin.sym} 1270 0 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1250 250 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 220 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1230 250 0 0 {name=l54 lab=setb}
C {lab_pin.sym} 1270 280 0 1 {name=l55 lab=s2}
C {lab_pin.sym} 1270 250 0 1 {name=l56 lab=vdd}
T {series NMOS, W=2x for its stack} 1290 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 500 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 470 0 1 {name=l57 lab=s2}
C {lab_pin.sym} 1230 500 0 0 {name=l58 lab=s1}
C {lab_pin.sym} 1270 530 0 1 {name=l59 lab=nand1}
C {lab_pin.sym} 1270 500 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 750 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 720 0 1 {name=l61 lab=nand1}
C {lab_pin.sym} 1230 750 0 0 {name=l62 lab=setb}
C {lab_pin.sym} 1270 780 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1270 750 0 1 {name=l64 lab=vss}
T {keeper, minimum} 1540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l66 lab=s2}
C {lab_pin.sym} 1520 30 0 1 {name=l67 lab=sf}
C {lab_pin.sym} 1520 0 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l69 lab=sf}
C {lab_pin.sym} 1480 250 0 0 {name=l70 lab=s2}
C {lab_pin.sym} 1520 280 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1520 250 0 1 {name=l72 lab=vss}
T {keeper gate, closed while ck is high} 1790 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 0 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 1 {name=l73 lab=s1}
C {lab_pin.sym} 1730 0 0 0 {name=l74 lab=ck}
C {lab_pin.sym} 1770 30 0 1 {name=l75 lab=sf}
C {lab_pin.sym} 1770 0 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1750 250 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 220 0 1 {name=l77 lab=sf}
C {lab_pin.sym} 1730 250 0 0 {name=l78 lab=ckb}
C {lab_pin.sym} 1770 280 0 1 {name=l79 lab=s1}
C {lab_pin.sym} 1770 250 0 1 {name=l80 lab=vdd}
T {outputs} 1960 -160 0 0 0.3 0.3 {}
T {q, for the dither resistors only; about 1k on} 2040 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M21 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l82 lab=s1}
C {lab_pin.sym} 2020 30 0 1 {name=l83 lab=q}
C {lab_pin.sym} 2020 0 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 250 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=l85 lab=q}
C {lab_pin.sym} 1980 250 0 0 {name=l86 lab=s1}
C {lab_pin.sym} 2020 280 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2020 250 0 1 {name=l88 lab=vss}
T {qb, matched to q so that the dither levels are symmetric} 2290 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 0 0 0 {name=M23 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -30 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2230 0 0 0 {name=l90 lab=s2}
C {lab_pin.sym} 2270 30 0 1 {name=l91 lab=qb}
C {lab_pin.sym} 2270 0 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2250 250 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 220 0 1 {name=l93 lab=qb}
C {lab_pin.sym} 2230 250 0 0 {name=l94 lab=s2}
C {lab_pin.sym} 2270 280 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2270 250 0 1 {name=l96 lab=vss}
T {qs to the next stage: the next input gate shares its charge here as it opens, away from q} 2540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2480 0 0 0 {name=l98 lab=s1}
C {lab_pin.sym} 2520 30 0 1 {name=l99 lab=qs}
C {lab_pin.sym} 2520 0 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 250 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 220 0 1 {name=l101 lab=qs}
C {lab_pin.sym} 2480 250 0 0 {name=l102 lab=s1}
C {lab_pin.sym} 2520 280 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2520 250 0 1 {name=l104 lab=vss}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=d}
C {ipin.sym} -500 -160 0 0 {name=p2 lab=ck}
C {ipin.sym} -500 -120 0 0 {name=p3 lab=ckb}
C {ipin.sym} -500 -80 0 0 {name=p4 lab=set}
C {ipin.sym} -500 -40 0 0 {name=p5 lab=setb}
C {opin.sym} -500 0 0 0 {name=p6 lab=q}
C {opin.sym} -500 40 0 0 {name=p7 lab=qb}
C {opin.sym} -500 80 0 0 {name=p8 lab=qs}
C {iopin.sym} -500 120 0 0 {name=p9 lab=vdd}
C {iopin.sym} -500 160 0 0 {name=p10 lab=vss}
