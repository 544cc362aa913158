v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level shift} -900 -100 0 0 0.3 0.3 {}
T {divider, moves the CML level to about vdd/2} -1060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -900 0 0 0 {name=R1 L=77 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -900 -30 0 1 {name=l1 lab=d}
C {lab_pin.sym} -900 30 0 1 {name=l2 lab=a}
C {lab_pin.sym} -920 0 0 0 {name=l3 lab=vss}

T {divider lower leg, 10 uA} -1060 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -900 200 0 0 {name=R2 L=94 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -900 170 0 1 {name=l4 lab=a}
C {lab_pin.sym} -900 230 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -920 200 0 0 {name=l6 lab=vss}

T {speed-up cap} -800 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -750 0 0 0 {name=C1 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} -750 -30 0 1 {name=l7 lab=d}
C {lab_pin.sym} -750 30 0 1 {name=l8 lab=a}

T {divider, matched to R1} -660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 0 0 0 {name=R3 L=77 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -500 -30 0 1 {name=l9 lab=db}
C {lab_pin.sym} -500 30 0 1 {name=l10 lab=ab}
C {lab_pin.sym} -520 0 0 0 {name=l11 lab=vss}

T {divider, matched to R2} -660 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 200 0 0 {name=R4 L=94 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -500 170 0 1 {name=l12 lab=ab}
C {lab_pin.sym} -500 230 0 1 {name=l13 lab=vss}
C {lab_pin.sym} -520 200 0 0 {name=l14 lab=vss}

T {speed-up cap, matched to C1} -400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -350 0 0 0 {name=C2 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} -350 -30 0 1 {name=l15 lab=db}
C {lab_pin.sym} -350 30 0 1 {name=l16 lab=ab}

T {comparator} -100 -100 0 0 0.3 0.3 {}
T {LVT pair; y falls when d is high} -260 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 400 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 370 0 1 {name=l17 lab=y}
C {lab_pin.sym} -120 400 0 0 {name=l18 lab=a}
C {lab_pin.sym} -80 430 0 1 {name=l19 lab=s}
C {lab_pin.sym} -80 400 0 1 {name=l20 lab=vss}

T {LVT pair, matched to M1} 140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l21 lab=m}
C {lab_pin.sym} 180 400 0 0 {name=l22 lab=ab}
C {lab_pin.sym} 220 430 0 1 {name=l23 lab=s}
C {lab_pin.sym} 220 400 0 1 {name=l24 lab=vss}

T {tail, about 70 uA at tt, for dout setup at ss} 100 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 50 600 0 0 {name=R5 W=1 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 50 570 0 1 {name=l25 lab=s}
C {lab_pin.sym} 50 630 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 30 600 0 0 {name=l27 lab=vss}

T {mirror diode} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l29 lab=m}
C {lab_pin.sym} 220 230 0 1 {name=l30 lab=m}
C {lab_pin.sym} 220 200 0 1 {name=l31 lab=vdd}

T {mirror output, y} -260 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 200 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 170 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} -120 200 0 0 {name=l33 lab=m}
C {lab_pin.sym} -80 230 0 1 {name=l34 lab=y}
C {lab_pin.sym} -80 200 0 1 {name=l35 lab=vdd}

T {output inverter for 20 fF} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l37 lab=y}
C {lab_pin.sym} 520 30 0 1 {name=l38 lab=dout}
C {lab_pin.sym} 520 0 0 1 {name=l39 lab=vdd}

T {output inverter NMOS} 540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l40 lab=dout}
C {lab_pin.sym} 480 200 0 0 {name=l41 lab=y}
C {lab_pin.sym} 520 230 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l43 lab=vss}

C {ipin.sym} -1300 -200 0 0 {name=p1 lab=d}
C {ipin.sym} -1300 -160 0 0 {name=p2 lab=db}
C {opin.sym} -1100 -200 0 0 {name=p3 lab=dout}
C {iopin.sym} -1300 -120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -1300 -80 0 0 {name=p5 lab=vss}
