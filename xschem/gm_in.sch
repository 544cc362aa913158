v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_in: degenerated LVT pair, split tail} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 80 0 0 {name=p3 lab=tp}
C {iopin.sym} -300 120 0 0 {name=p4 lab=tn}
C {iopin.sym} -300 160 0 0 {name=p5 lab=ibias}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=0.5 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 180 100 0 1 {name=l2 lab=ibias}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
T {20 uA reference diode, 3 um fingers as tails} 140 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 100 0 0 {name=M2 L=0.5 W=111 nf=37 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 70 0 0 {name=l5 lab=sp}
C {lab_pin.sym} 600 100 0 1 {name=l6 lab=ibias}
C {lab_pin.sym} 640 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 640 100 0 0 {name=l8 lab=vss}
T {tail 0.35 mA, x18.5 of diode at tt} 560 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 100 0 0 {name=M3 L=0.5 W=111 nf=37 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 70 0 0 {name=l9 lab=sn}
C {lab_pin.sym} 1020 100 0 1 {name=l10 lab=ibias}
C {lab_pin.sym} 1060 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1060 100 0 0 {name=l12 lab=vss}
T {second tail, own instance for matching} 980 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 100 0 0 {name=M4 L=0.3 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 70 0 0 {name=l13 lab=tp}
C {lab_pin.sym} 1440 100 0 1 {name=l14 lab=gp}
C {lab_pin.sym} 1480 130 0 0 {name=l15 lab=sp}
C {lab_pin.sym} 1480 100 0 0 {name=l16 lab=vss}
T {LVT, wide for gm/Id, L 0.3 for output resistance} 1400 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 100 0 0 {name=M5 L=0.3 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 70 0 0 {name=l17 lab=tn}
C {lab_pin.sym} 1860 100 0 1 {name=l18 lab=gn}
C {lab_pin.sym} 1900 130 0 0 {name=l19 lab=sn}
C {lab_pin.sym} 1900 100 0 0 {name=l20 lab=vss}
T {matched half of the pair} 1820 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2300 100 0 0 {name=R1 L=3.1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 70 0 0 {name=l21 lab=sp}
C {lab_pin.sym} 2300 130 0 0 {name=l22 lab=sn}
C {lab_pin.sym} 2280 100 0 1 {name=l23 lab=vss}
T {degeneration, sets Gm 1.5 mS} 2240 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 360 0 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=2 spiceprefix=X}
C {lab_pin.sym} 200 330 0 0 {name=l24 lab=gp}
C {lab_pin.sym} 200 390 0 0 {name=l25 lab=inp}
T {2 pF coupling, bottom plate on the pin} 140 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 360 0 0 {name=C2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=2 spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l26 lab=gn}
C {lab_pin.sym} 620 390 0 0 {name=l27 lab=inn}
T {2 pF coupling, bottom plate on the pin} 560 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 360 0 0 {name=R2 L=6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 330 0 0 {name=l28 lab=vb}
C {lab_pin.sym} 1040 390 0 0 {name=l29 lab=gp}
C {lab_pin.sym} 1020 360 0 1 {name=l30 lab=vss}
T {6 kOhm gate bias, corner 13 MHz, settles in 12 ns} 980 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1460 360 0 0 {name=R3 L=6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1460 330 0 0 {name=l31 lab=vb}
C {lab_pin.sym} 1460 390 0 0 {name=l32 lab=gn}
C {lab_pin.sym} 1440 360 0 1 {name=l33 lab=vss}
T {6 kOhm gate bias, corner 13 MHz, settles in 12 ns} 1400 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1880 360 0 0 {name=R4 L=4.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1880 330 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1880 390 0 0 {name=l35 lab=vbt}
C {lab_pin.sym} 1860 360 0 1 {name=l36 lab=vss}
T {divider unit 5 kOhm, top: 6 kOhm source charges the coupling MIMs in 25 ns} 1820 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 360 0 0 {name=R5 L=4.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 330 0 0 {name=l37 lab=vbt}
C {lab_pin.sym} 2300 390 0 0 {name=l38 lab=vb}
C {lab_pin.sym} 2280 360 0 1 {name=l39 lab=vss}
T {divider unit, top} 2240 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 620 0 0 {name=R6 L=4.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 590 0 0 {name=l40 lab=vb}
C {lab_pin.sym} 200 650 0 0 {name=l41 lab=vbm1}
C {lab_pin.sym} 180 620 0 1 {name=l42 lab=vss}
T {divider unit, bottom} 140 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 620 0 0 {name=R7 L=4.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 620 590 0 0 {name=l43 lab=vbm1}
C {lab_pin.sym} 620 650 0 0 {name=l44 lab=vbm2}
C {lab_pin.sym} 600 620 0 1 {name=l45 lab=vss}
T {divider unit, bottom} 560 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 620 0 0 {name=R8 L=4.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 590 0 0 {name=l46 lab=vbm2}
C {lab_pin.sym} 1040 650 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1020 620 0 1 {name=l48 lab=vss}
T {divider unit, bottom; gates at 0.6 vdd} 980 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 620 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 590 0 0 {name=l49 lab=vb}
C {lab_pin.sym} 1460 650 0 0 {name=l50 lab=vss}
T {bias level decoupling} 1400 675 0 0 0.2 0.2 {}
