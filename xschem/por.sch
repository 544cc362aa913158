v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p1 lab=pu}
C {opin.sym} -400 40 0 0 {name=p2 lab=pub}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
T {Power-up pulse, about 430 ns after a fast supply ramp} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 40 0 0 {name=CPOR model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 10 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 200 70 0 0 {name=l2 lab=porc}
T {lifts porc with the ramp} 270 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 40 0 0 {name=RPOR W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 10 0 0 {name=l3 lab=porc}
C {lab_pin.sym} 760 70 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 740 40 0 0 {name=l5 lab=vss}
T {RC about 560 ns: the core switches conduct poorly at ss_1v71_m40, so the pair gates need a long pulse} 830 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 240 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 180 240 0 0 {name=l7 lab=porc}
C {lab_pin.sym} 220 270 0 0 {name=l8 lab=pub}
C {lab_pin.sym} 220 240 0 0 {name=l9 lab=vdd}
T {pub low while porc is high} 270 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 240 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 210 0 0 {name=l10 lab=pub}
C {lab_pin.sym} 740 240 0 0 {name=l11 lab=porc}
C {lab_pin.sym} 780 270 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 780 240 0 0 {name=l13 lab=vss}
T {} 830 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 240 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 210 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1300 240 0 0 {name=l15 lab=pub}
C {lab_pin.sym} 1340 270 0 0 {name=l16 lab=pu}
C {lab_pin.sym} 1340 240 0 0 {name=l17 lab=vdd}
T {drives the core switches} 1390 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 240 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 210 0 0 {name=l18 lab=pu}
C {lab_pin.sym} 1860 240 0 0 {name=l19 lab=pub}
C {lab_pin.sym} 1900 270 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 1900 240 0 0 {name=l21 lab=vss}
T {} 1950 280 0 0 0.2 0.2 {}
