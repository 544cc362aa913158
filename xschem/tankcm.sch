v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tankcm: PMOS loads and CM loop} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=tp}
C {iopin.sym} -300 40 0 0 {name=p2 lab=tn}
C {ipin.sym} -300 80 0 0 {name=p3 lab=lct}
C {iopin.sym} -300 120 0 0 {name=p4 lab=ibias}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 180 100 0 1 {name=l2 lab=ibias}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
T {20 uA reference diode} 140 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 100 0 0 {name=M2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 70 0 0 {name=l5 lab=pfix}
C {lab_pin.sym} 600 100 0 1 {name=l6 lab=ibias}
C {lab_pin.sym} 640 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 640 100 0 0 {name=l8 lab=vss}
T {20 uA into the fixed-load diode} 560 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 100 0 0 {name=M3 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 70 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 1020 100 0 1 {name=l10 lab=ibias}
C {lab_pin.sym} 1060 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1060 100 0 0 {name=l12 lab=vss}
T {CM amplifier tail 80 uA} 980 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 100 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 130 0 0 {name=l13 lab=pfix}
C {lab_pin.sym} 1440 100 0 1 {name=l14 lab=pfix}
C {lab_pin.sym} 1480 70 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1480 100 0 0 {name=l16 lab=vdd}
T {fixed-load diode, 20 uA} 1400 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 100 0 0 {name=M5 L=0.5 W=235 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 130 0 0 {name=l17 lab=tp}
C {lab_pin.sym} 1860 100 0 1 {name=l18 lab=pfix}
C {lab_pin.sym} 1900 70 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1900 100 0 0 {name=l20 lab=vdd}
T {fixed load 1.05 mA, three quarters of the tank current with the 7-bit Q trim} 1820 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 100 0 0 {name=M6 L=0.5 W=235 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 130 0 0 {name=l21 lab=tn}
C {lab_pin.sym} 2280 100 0 1 {name=l22 lab=pfix}
C {lab_pin.sym} 2320 70 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2320 100 0 0 {name=l24 lab=vdd}
T {fixed load 1.05 mA, three quarters of the tank current with the 7-bit Q trim} 2240 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 360 0 0 {name=M7 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l25 lab=dummy}
C {lab_pin.sym} 180 360 0 1 {name=l26 lab=lct}
C {lab_pin.sym} 220 390 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 220 360 0 0 {name=l28 lab=vss}
T {CM sense, LVT for tail headroom} 140 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 360 0 0 {name=M8 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 330 0 0 {name=l29 lab=steer}
C {lab_pin.sym} 600 360 0 1 {name=l30 lab=vref}
C {lab_pin.sym} 640 390 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 640 360 0 0 {name=l32 lab=vss}
T {reference side of CM pair} 560 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 360 0 0 {name=M9 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 390 0 0 {name=l33 lab=dummy}
C {lab_pin.sym} 1020 360 0 1 {name=l34 lab=dummy}
C {lab_pin.sym} 1060 330 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1060 360 0 0 {name=l36 lab=vdd}
T {balances the sense side} 980 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 360 0 0 {name=M10 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 390 0 0 {name=l37 lab=steer}
C {lab_pin.sym} 1440 360 0 1 {name=l38 lab=steer}
C {lab_pin.sym} 1480 330 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1480 360 0 0 {name=l40 lab=vdd}
T {steering diode, 40 uA} 1400 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 360 0 0 {name=M11 L=0.5 W=60.8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 390 0 0 {name=l41 lab=tp}
C {lab_pin.sym} 1860 360 0 1 {name=l42 lab=steer}
C {lab_pin.sym} 1900 330 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1900 360 0 0 {name=l44 lab=vdd}
T {steered load x7.6, ratio <= 8} 1820 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 360 0 0 {name=M12 L=0.5 W=60.8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 390 0 0 {name=l45 lab=tn}
C {lab_pin.sym} 2280 360 0 1 {name=l46 lab=steer}
C {lab_pin.sym} 2320 330 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2320 360 0 0 {name=l48 lab=vdd}
T {steered load x7.6, ratio <= 8} 2240 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 620 0 0 {name=R1 L=99.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 590 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 200 650 0 0 {name=l50 lab=vref}
C {lab_pin.sym} 180 620 0 1 {name=l51 lab=vss}
T {vdd/2 reference, 100 kOhm} 140 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 620 0 0 {name=R2 L=99.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 620 590 0 0 {name=l52 lab=vref}
C {lab_pin.sym} 620 650 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 600 620 0 1 {name=l54 lab=vss}
T {vdd/2 reference, 100 kOhm} 560 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 620 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 1040 590 0 0 {name=l55 lab=lct}
C {lab_pin.sym} 1040 650 0 0 {name=l56 lab=vss}
T {CM dominant pole at the centre tap} 980 675 0 0 0.2 0.2 {}
