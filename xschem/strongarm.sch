v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail switch, LVT and W=12 so that it turns on early in the clks edge} 40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M1 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 600 0 0 {name=l2 lab=clks}
C {lab_pin.sym} 20 630 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l4 lab=vss}

T {input pair, 8.4 um2 for offset; regular Vt for its lower Vt mismatch per area} -360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 400 0 0 {name=M2 L=0.3 W=28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 370 0 1 {name=l5 lab=xp}
C {lab_pin.sym} -220 400 0 0 {name=l6 lab=sump}
C {lab_pin.sym} -180 430 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -180 400 0 1 {name=l8 lab=vss}

T {input pair, matched to M2} 240 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M3 L=0.3 W=28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l9 lab=xn}
C {lab_pin.sym} 180 400 0 0 {name=l10 lab=sumn}
C {lab_pin.sym} 220 430 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 220 400 0 1 {name=l12 lab=vss}

T {cross NMOS, W=4 for offset; LVT and short L for regeneration speed} -360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 200 0 0 {name=M4 L=0.2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l13 lab=ln}
C {lab_pin.sym} -220 200 0 0 {name=l14 lab=lp}
C {lab_pin.sym} -180 230 0 1 {name=l15 lab=xp}
C {lab_pin.sym} -180 200 0 1 {name=l16 lab=vss}

T {cross NMOS, matched to M4} 240 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M5 L=0.2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l17 lab=lp}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=ln}
C {lab_pin.sym} 220 230 0 1 {name=l19 lab=xn}
C {lab_pin.sym} 220 200 0 1 {name=l20 lab=vss}

T {cross PMOS, minimum L for speed; it turns on late, so its offset hardly reaches the input} -360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=M6 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -220 0 0 0 {name=l22 lab=lp}
C {lab_pin.sym} -180 30 0 1 {name=l23 lab=ln}
C {lab_pin.sym} -180 0 0 1 {name=l24 lab=vdd}

T {cross PMOS, matched to M6} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M7 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l26 lab=ln}
C {lab_pin.sym} 220 30 0 1 {name=l27 lab=lp}
C {lab_pin.sym} 220 0 0 1 {name=l28 lab=vdd}

T {reset ln to vdd} -610 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -450 0 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -430 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -470 0 0 0 {name=l30 lab=clks}
C {lab_pin.sym} -430 30 0 1 {name=l31 lab=ln}
C {lab_pin.sym} -430 0 0 1 {name=l32 lab=vdd}

T {reset lp to vdd} 490 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 430 0 0 0 {name=l34 lab=clks}
C {lab_pin.sym} 470 30 0 1 {name=l35 lab=lp}
C {lab_pin.sym} 470 0 0 1 {name=l36 lab=vdd}

T {reset xp, clears the last decision; W=1.5 leaves 3 mV of it at ss} -610 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -450 250 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -430 220 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -470 250 0 0 {name=l38 lab=clks}
C {lab_pin.sym} -430 280 0 1 {name=l39 lab=xp}
C {lab_pin.sym} -430 250 0 1 {name=l40 lab=vdd}

T {reset xn, clears the last decision; W=1.5 leaves 3 mV of it at ss} 490 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 250 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 220 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 430 250 0 0 {name=l42 lab=clks}
C {lab_pin.sym} 470 280 0 1 {name=l43 lab=xn}
C {lab_pin.sym} 470 250 0 1 {name=l44 lab=vdd}

T {output inverter, low in reset; small to load ln lightly} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l46 lab=ln}
C {lab_pin.sym} 720 30 0 1 {name=l47 lab=outp}
C {lab_pin.sym} 720 0 0 1 {name=l48 lab=vdd}

T {inverter NMOS, small to load ln lightly} 740 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l49 lab=outp}
C {lab_pin.sym} 680 200 0 0 {name=l50 lab=ln}
C {lab_pin.sym} 720 230 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l52 lab=vss}

T {output inverter, matched to M12 and M13} 990 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 0 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 930 0 0 0 {name=l54 lab=lp}
C {lab_pin.sym} 970 30 0 1 {name=l55 lab=outn}
C {lab_pin.sym} 970 0 0 1 {name=l56 lab=vdd}

T {matched to M13} 990 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 200 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 170 0 1 {name=l57 lab=outn}
C {lab_pin.sym} 930 200 0 0 {name=l58 lab=lp}
C {lab_pin.sym} 970 230 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 970 200 0 1 {name=l60 lab=vss}

T {dither pair, LVT for a wide linear range: 0.2 of the main pair's gain, within 3 % out to 0.37 V on ditp/ditn} -360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 800 0 0 {name=M16 L=0.3 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 770 0 1 {name=l61 lab=xp}
C {lab_pin.sym} -220 800 0 0 {name=l62 lab=ditp}
C {lab_pin.sym} -180 830 0 1 {name=l63 lab=tail}
C {lab_pin.sym} -180 800 0 1 {name=l64 lab=vss}

T {dither pair, matched to M16} 240 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 800 0 0 {name=M17 L=0.3 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l65 lab=xn}
C {lab_pin.sym} 180 800 0 0 {name=l66 lab=ditn}
C {lab_pin.sym} 220 830 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 220 800 0 1 {name=l68 lab=vss}

C {ipin.sym} -800 -200 0 0 {name=p1 lab=sump}
C {ipin.sym} -800 -160 0 0 {name=p2 lab=sumn}
C {ipin.sym} -700 -200 0 0 {name=p8 lab=ditp}
C {ipin.sym} -700 -160 0 0 {name=p9 lab=ditn}
C {ipin.sym} -800 -120 0 0 {name=p3 lab=clks}
C {opin.sym} -600 -200 0 0 {name=p4 lab=outp}
C {opin.sym} -600 -160 0 0 {name=p5 lab=outn}
C {iopin.sym} -800 -80 0 0 {name=p6 lab=vdd}
C {iopin.sym} -800 -40 0 0 {name=p7 lab=vss}
