v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input buffer} -40 -120 0 0 0.3 0.3 {}
T {input inverter, drives three stages} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=c1b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}

T {input inverter NMOS} 40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=c1b}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}

T {clkout driver, 20 fF load} 290 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 30 0 1 {name=l9 lab=clkout}
C {lab_pin.sym} 230 0 0 0 {name=l10 lab=c1b}
C {lab_pin.sym} 270 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 270 0 0 1 {name=l12 lab=vdd}

T {clkout driver NMOS} 290 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 200 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 170 0 1 {name=l13 lab=clkout}
C {lab_pin.sym} 230 200 0 0 {name=l14 lab=c1b}
C {lab_pin.sym} 270 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 270 200 0 1 {name=l16 lab=vss}

T {trim node} 460 -120 0 0 0.3 0.3 {}
T {strong, so the poly resistor sets the step} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M5 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l17 lab=t0}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=c1b}
C {lab_pin.sym} 520 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l20 lab=vdd}

T {trim driver NMOS} 540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M6 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l21 lab=t0}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=c1b}
C {lab_pin.sym} 520 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l24 lab=vss}

T {series poly resistor, carries most of the trim delay} 620 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 650 0 0 0 {name=R1 W=1 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 650 -30 0 1 {name=lr1 lab=t0}
C {lab_pin.sym} 650 30 0 1 {name=lr2 lab=t}
C {lab_pin.sym} 630 0 0 0 {name=lr3 lab=vss}

T {trim bit 0, unit cap: about 10 ps, so that 15 steps cover ss to ff} 420 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 500 0 0 {name=C1 model=cap_mim_m3_1 W=1.47 L=1.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 470 0 1 {name=lc1 lab=t}
C {lab_pin.sym} 500 530 0 1 {name=lc2 lab=n0}

T {trim bit 1, two units} 670 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 500 0 0 {name=C2 model=cap_mim_m3_1 W=1.47 L=2.94 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 470 0 1 {name=lc3 lab=t}
C {lab_pin.sym} 750 530 0 1 {name=lc4 lab=n1}

T {trim bit 2, four units} 920 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 500 0 0 {name=C3 model=cap_mim_m3_1 W=2.94 L=2.94 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 470 0 1 {name=lc5 lab=t}
C {lab_pin.sym} 1000 530 0 1 {name=lc6 lab=n2}

T {trim bit 3, eight units} 1170 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 500 0 0 {name=C4 model=cap_mim_m3_1 W=2.94 L=5.88 MF=1 spiceprefix=X}
C {lab_pin.sym} 1250 470 0 1 {name=lc7 lab=t}
C {lab_pin.sym} 1250 530 0 1 {name=lc8 lab=n3}

T {switch, scaled with its cap} 540 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 750 0 0 {name=M7 L=0.15 W=0.63 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 720 0 1 {name=l25 lab=n0}
C {lab_pin.sym} 480 750 0 0 {name=l26 lab=p_trim0}
C {lab_pin.sym} 520 780 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 520 750 0 1 {name=l28 lab=vss}

T {switch, scaled with its cap} 790 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 750 0 0 {name=M8 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 720 0 1 {name=l29 lab=n1}
C {lab_pin.sym} 730 750 0 0 {name=l30 lab=p_trim1}
C {lab_pin.sym} 770 780 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 770 750 0 1 {name=l32 lab=vss}

T {switch, scaled with its cap} 1040 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 750 0 0 {name=M9 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 720 0 1 {name=l33 lab=n2}
C {lab_pin.sym} 980 750 0 0 {name=l34 lab=p_trim2}
C {lab_pin.sym} 1020 780 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1020 750 0 1 {name=l36 lab=vss}

T {switch, scaled with its cap} 1290 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 750 0 0 {name=M10 L=0.15 W=5.04 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 720 0 1 {name=l37 lab=n3}
C {lab_pin.sym} 1230 750 0 0 {name=l38 lab=p_trim3}
C {lab_pin.sym} 1270 780 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1270 750 0 1 {name=l40 lab=vss}

T {StrongARM driver} 710 -120 0 0 0.3 0.3 {}
T {small, keeps the trim node light} 940 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l41 lab=sb}
C {lab_pin.sym} 880 0 0 0 {name=l42 lab=t}
C {lab_pin.sym} 920 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l44 lab=vdd}

T {first stage NMOS} 940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l45 lab=sb}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=t}
C {lab_pin.sym} 920 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l48 lab=vss}

T {drives tail and reset gates} 1190 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1150 0 0 0 {name=M13 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 30 0 1 {name=l49 lab=clks}
C {lab_pin.sym} 1130 0 0 0 {name=l50 lab=sb}
C {lab_pin.sym} 1170 -30 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1170 0 0 1 {name=l52 lab=vdd}

T {clks NMOS} 1190 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 200 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 170 0 1 {name=l53 lab=clks}
C {lab_pin.sym} 1130 200 0 0 {name=l54 lab=sb}
C {lab_pin.sym} 1170 230 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1170 200 0 1 {name=l56 lab=vss}

T {latch clocks, ahead of the trim} 1460 -120 0 0 0.3 0.3 {}
T {pass gate, stands in for the input inverter} 1540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l57 lab=w}
C {lab_pin.sym} 1480 0 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1520 -30 0 1 {name=l59 lab=clk}
C {lab_pin.sym} 1520 0 0 1 {name=l60 lab=vdd}

T {pass gate NMOS} 1540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l61 lab=w}
C {lab_pin.sym} 1480 200 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1520 230 0 1 {name=l63 lab=clk}
C {lab_pin.sym} 1520 200 0 1 {name=l64 lab=vss}

T {drives four latch clock gates} 1790 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 0 0 0 {name=M17 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 30 0 1 {name=l65 lab=clkl}
C {lab_pin.sym} 1730 0 0 0 {name=l66 lab=c1b}
C {lab_pin.sym} 1770 -30 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1770 0 0 1 {name=l68 lab=vdd}

T {clkl NMOS} 1790 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 200 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 170 0 1 {name=l69 lab=clkl}
C {lab_pin.sym} 1730 200 0 0 {name=l70 lab=c1b}
C {lab_pin.sym} 1770 230 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1770 200 0 1 {name=l72 lab=vss}

T {drives four latch clock gates} 2040 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M19 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l73 lab=clklb}
C {lab_pin.sym} 1980 0 0 0 {name=l74 lab=w}
C {lab_pin.sym} 2020 -30 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l76 lab=vdd}

T {weak, slows the clklb fall against the clkl rise} 2040 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M20 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l77 lab=clklb}
C {lab_pin.sym} 1980 200 0 0 {name=l78 lab=w}
C {lab_pin.sym} 2020 230 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2020 200 0 1 {name=l80 lab=vss}

C {ipin.sym} -400 -200 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=p_trim0}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=p_trim1}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=p_trim2}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=p_trim3}
C {opin.sym} -200 -200 0 0 {name=p6 lab=clks}
C {opin.sym} -200 -160 0 0 {name=p7 lab=clkl}
C {opin.sym} -200 -120 0 0 {name=p8 lab=clklb}
C {opin.sym} -200 -80 0 0 {name=p9 lab=clkout}
C {iopin.sym} -400 0 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p11 lab=vss}
