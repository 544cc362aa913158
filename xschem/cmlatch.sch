v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diode for the 20 uA bias input} -560 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 800 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 770 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -420 800 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -380 830 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -380 800 0 1 {name=l4 lab=vss}

T {tail, 5x the bias for 0.4 V swing} 40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M2 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -20 800 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 830 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l8 lab=vss}

T {track switch, full CMOS drive} -360 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 600 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 570 0 1 {name=l9 lab=strack}
C {lab_pin.sym} -220 600 0 0 {name=l10 lab=clk}
C {lab_pin.sym} -180 630 0 1 {name=l11 lab=tail}
C {lab_pin.sym} -180 600 0 1 {name=l12 lab=vss}

T {hold switch, matched to M3} 240 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l13 lab=shold}
C {lab_pin.sym} 180 600 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 220 630 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 220 600 0 1 {name=l16 lab=vss}

T {input pair, steers fully on 0.4 V} -520 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -350 400 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -330 370 0 1 {name=l17 lab=qb}
C {lab_pin.sym} -370 400 0 0 {name=l18 lab=d}
C {lab_pin.sym} -330 430 0 1 {name=l19 lab=strack}
C {lab_pin.sym} -330 400 0 1 {name=l20 lab=vss}

T {input pair, matched to M5} -160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 400 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 370 0 1 {name=l21 lab=q}
C {lab_pin.sym} -120 400 0 0 {name=l22 lab=db}
C {lab_pin.sym} -80 430 0 1 {name=l23 lab=strack}
C {lab_pin.sym} -80 400 0 1 {name=l24 lab=vss}

T {cross pair, loop gain about 2} 140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 400 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 370 0 1 {name=l25 lab=q}
C {lab_pin.sym} 130 400 0 0 {name=l26 lab=qb}
C {lab_pin.sym} 170 430 0 1 {name=l27 lab=shold}
C {lab_pin.sym} 170 400 0 1 {name=l28 lab=vss}

T {cross pair, matched to M7} 440 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l29 lab=qb}
C {lab_pin.sym} 380 400 0 0 {name=l30 lab=q}
C {lab_pin.sym} 420 430 0 1 {name=l31 lab=shold}
C {lab_pin.sym} 420 400 0 1 {name=l32 lab=vss}

T {load, 4 k for 0.4 V at 100 uA} -300 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 100 0 0 {name=R1 W=1 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 70 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -200 130 0 1 {name=l34 lab=qb}
C {lab_pin.sym} -220 100 0 0 {name=l35 lab=vss}

T {load, matched to R1} 140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 100 0 0 {name=R2 W=1 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 70 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 200 130 0 1 {name=l37 lab=q}
C {lab_pin.sym} 180 100 0 0 {name=l38 lab=vss}

C {ipin.sym} -800 -200 0 0 {name=p1 lab=d}
C {ipin.sym} -800 -160 0 0 {name=p2 lab=db}
C {opin.sym} -600 -200 0 0 {name=p3 lab=q}
C {opin.sym} -600 -160 0 0 {name=p4 lab=qb}
C {ipin.sym} -800 -120 0 0 {name=p5 lab=clk}
C {ipin.sym} -800 -80 0 0 {name=p6 lab=clkb}
C {ipin.sym} -800 -40 0 0 {name=p7 lab=ibias}
C {iopin.sym} -800 0 0 0 {name=p8 lab=vdd}
C {iopin.sym} -800 40 0 0 {name=p9 lab=vss}
