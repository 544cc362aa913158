v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level shift} -900 -100 0 0 0.3 0.3 {}
T {divider, moves the CML level to about vdd/2} -1060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -900 0 0 0 {name=R1 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -900 -30 0 1 {name=l1 lab=d}
C {lab_pin.sym} -900 30 0 1 {name=l2 lab=a}
C {lab_pin.sym} -920 0 0 0 {name=l3 lab=vss}

T {divider lower leg, 10 uA, ratio 0.65} -1060 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -900 200 0 0 {name=R2 L=111 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -900 170 0 1 {name=l4 lab=a}
C {lab_pin.sym} -900 230 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -920 200 0 0 {name=l6 lab=vss}

T {speed-up cap, compensates the divider} -800 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -750 0 0 0 {name=C1 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} -750 -30 0 1 {name=l7 lab=d}
C {lab_pin.sym} -750 30 0 1 {name=l8 lab=a}

T {divider, matched to R1} -660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 0 0 0 {name=R3 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -500 -30 0 1 {name=l9 lab=db}
C {lab_pin.sym} -500 30 0 1 {name=l10 lab=ab}
C {lab_pin.sym} -520 0 0 0 {name=l11 lab=vss}

T {divider, matched to R2} -660 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 200 0 0 {name=R4 L=111 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -500 170 0 1 {name=l12 lab=ab}
C {lab_pin.sym} -500 230 0 1 {name=l13 lab=vss}
C {lab_pin.sym} -520 200 0 0 {name=l14 lab=vss}

T {speed-up cap, matched to C1} -400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -350 0 0 0 {name=C2 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} -350 -30 0 1 {name=l15 lab=db}
C {lab_pin.sym} -350 30 0 1 {name=l16 lab=ab}

T {comparator} -100 -100 0 0 0.3 0.3 {}
T {LVT pair at the divided level, narrow for the a/ab load} -260 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 400 0 0 {name=M1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 370 0 1 {name=l17 lab=m}
C {lab_pin.sym} -120 400 0 0 {name=l18 lab=a}
C {lab_pin.sym} -80 430 0 1 {name=l19 lab=s}
C {lab_pin.sym} -80 400 0 1 {name=l20 lab=vss}

T {LVT pair, matched to M1} 140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=M2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l21 lab=y}
C {lab_pin.sym} 180 400 0 0 {name=l22 lab=ab}
C {lab_pin.sym} 220 430 0 1 {name=l23 lab=s}
C {lab_pin.sym} 220 400 0 1 {name=l24 lab=vss}

T {tail, about 290 uA at tt: y's edge sets the switch instant} 100 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 50 600 0 0 {name=R5 W=1 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 50 570 0 1 {name=l25 lab=s}
C {lab_pin.sym} 50 630 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 30 600 0 0 {name=l27 lab=vss}

T {mirror diode, narrow: its gates make the mirror pole} -260 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 200 0 0 {name=M3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 170 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} -120 200 0 0 {name=l29 lab=m}
C {lab_pin.sym} -80 230 0 1 {name=l30 lab=m}
C {lab_pin.sym} -80 200 0 1 {name=l31 lab=vdd}

T {mirror output, pulls y to vdd} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l33 lab=m}
C {lab_pin.sym} 220 230 0 1 {name=l34 lab=y}
C {lab_pin.sym} 220 200 0 1 {name=l35 lab=vdd}

T {drivers} 500 -100 0 0 0.3 0.3 {}
T {the only load on y, 4/2 for a fast r1 at ss} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l101 lab=r1}
C {lab_pin.sym} 480 0 0 0 {name=l102 lab=y}
C {lab_pin.sym} 520 -30 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l104 lab=vdd}

T {first buffer NMOS} 540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l105 lab=r1}
C {lab_pin.sym} 480 200 0 0 {name=l106 lab=y}
C {lab_pin.sym} 520 230 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l108 lab=vss}

T {8/4 (taper x2 from r1): drives dnb, dp and M9; wider than 6/3 for 6 ps at ss_1v71_105} 790 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 0 0 0 {name=M7 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 30 0 1 {name=l109 lab=r2}
C {lab_pin.sym} 730 0 0 0 {name=l110 lab=r1}
C {lab_pin.sym} 770 -30 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 770 0 0 1 {name=l112 lab=vdd}

T {second buffer NMOS} 790 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 200 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 170 0 1 {name=l113 lab=r2}
C {lab_pin.sym} 730 200 0 0 {name=l114 lab=r1}
C {lab_pin.sym} 770 230 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 770 200 0 1 {name=l116 lab=vss}

T {third buffer 8/4, drives dn and dpb} 1040 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M9 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l117 lab=r3}
C {lab_pin.sym} 980 0 0 0 {name=l118 lab=r2}
C {lab_pin.sym} 1020 -30 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l120 lab=vdd}

T {third buffer NMOS} 1040 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l121 lab=r3}
C {lab_pin.sym} 980 200 0 0 {name=l122 lab=r2}
C {lab_pin.sym} 1020 230 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l124 lab=vss}

T {dnb rises fast, core switch W=16+2} 1290 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 0 0 0 {name=M11 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 30 0 1 {name=l125 lab=dnb}
C {lab_pin.sym} 1230 0 0 0 {name=l126 lab=r2}
C {lab_pin.sym} 1270 -30 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1270 0 0 1 {name=l128 lab=vdd}

T {dnb falls late, so dn and dnb cross high} 1290 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 200 0 0 {name=M12 L=0.4 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 170 0 1 {name=l129 lab=dnb}
C {lab_pin.sym} 1230 200 0 0 {name=l130 lab=r2}
C {lab_pin.sym} 1270 230 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1270 200 0 1 {name=l132 lab=vss}

T {dn rises fast} 1540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M13 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l133 lab=dn}
C {lab_pin.sym} 1480 0 0 0 {name=l134 lab=r3}
C {lab_pin.sym} 1520 -30 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l136 lab=vdd}

T {dn NMOS} 1540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l137 lab=dn}
C {lab_pin.sym} 1480 200 0 0 {name=l138 lab=r3}
C {lab_pin.sym} 1520 230 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l140 lab=vss}

T {dp rises late, so dp and dpb cross low} 1790 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 0 0 0 {name=M15 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 30 0 1 {name=l141 lab=dp}
C {lab_pin.sym} 1730 0 0 0 {name=l142 lab=r2}
C {lab_pin.sym} 1770 -30 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1770 0 0 1 {name=l144 lab=vdd}

T {dp falls fast, core switch W=48+6} 1790 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 200 0 0 {name=M16 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 170 0 1 {name=l145 lab=dp}
C {lab_pin.sym} 1730 200 0 0 {name=l146 lab=r2}
C {lab_pin.sym} 1770 230 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1770 200 0 1 {name=l148 lab=vss}

T {dpb PMOS} 2040 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M17 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l149 lab=dpb}
C {lab_pin.sym} 1980 0 0 0 {name=l150 lab=r3}
C {lab_pin.sym} 2020 -30 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l152 lab=vdd}

T {dpb falls fast} 2040 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M18 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l153 lab=dpb}
C {lab_pin.sym} 1980 200 0 0 {name=l154 lab=r3}
C {lab_pin.sym} 2020 230 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2020 200 0 1 {name=l156 lab=vss}

C {ipin.sym} -1300 -200 0 0 {name=p1 lab=d}
C {ipin.sym} -1300 -160 0 0 {name=p2 lab=db}
C {opin.sym} -1100 -200 0 0 {name=p3 lab=dn}
C {opin.sym} -1100 -160 0 0 {name=p4 lab=dnb}
C {opin.sym} -1100 -120 0 0 {name=p5 lab=dp}
C {opin.sym} -1100 -80 0 0 {name=p6 lab=dpb}
C {iopin.sym} -1300 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -1300 -80 0 0 {name=p8 lab=vss}
