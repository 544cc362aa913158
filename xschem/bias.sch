v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta multiplier with start-up} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=ibias_gm}
C {iopin.sym} -300 40 0 0 {name=p2 lab=ibias_q}
C {iopin.sym} -300 80 0 0 {name=p3 lab=ibias_cm}
C {iopin.sym} -300 120 0 0 {name=p4 lab=ibias_l1}
C {iopin.sym} -300 160 0 0 {name=p5 lab=ibias_l2}
C {iopin.sym} -300 200 0 0 {name=p6 lab=ibias_l3}
C {iopin.sym} -300 240 0 0 {name=p7 lab=ibias_l4}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=ng}
C {lab_pin.sym} 180 100 0 1 {name=l2 lab=ng}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
T {beta multiplier unit device} 140 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 100 0 0 {name=M2 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 70 0 0 {name=l5 lab=pg}
C {lab_pin.sym} 600 100 0 1 {name=l6 lab=ng}
C {lab_pin.sym} 640 130 0 0 {name=l7 lab=nr}
C {lab_pin.sym} 640 100 0 0 {name=l8 lab=vss}
T {K = 4 device} 560 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 100 0 0 {name=R1 L=3.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 70 0 0 {name=l9 lab=nr}
C {lab_pin.sym} 1040 130 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l11 lab=vss}
T {sets 20 uA at tt} 980 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 100 0 0 {name=M3 L=0.75 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 130 0 0 {name=l12 lab=pg}
C {lab_pin.sym} 1440 100 0 1 {name=l13 lab=pg}
C {lab_pin.sym} 1480 70 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1480 100 0 0 {name=l15 lab=vdd}
T {PMOS mirror diode} 1400 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 100 0 0 {name=M4 L=0.75 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 130 0 0 {name=l16 lab=ng}
C {lab_pin.sym} 1860 100 0 1 {name=l17 lab=pg}
C {lab_pin.sym} 1900 70 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1900 100 0 0 {name=l19 lab=vdd}
T {PMOS mirror, 1:1} 1820 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 100 0 0 {name=M10 L=0.75 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 130 0 0 {name=l20 lab=ibias_gm}
C {lab_pin.sym} 2280 100 0 1 {name=l21 lab=pg}
C {lab_pin.sym} 2320 70 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 2320 100 0 0 {name=l23 lab=vdd}
T {20 uA output, copy of M3} 2240 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 360 0 0 {name=M11 L=0.75 W=18 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 390 0 0 {name=l24 lab=ibias_q}
C {lab_pin.sym} 180 360 0 1 {name=l25 lab=pg}
C {lab_pin.sym} 220 330 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 220 360 0 0 {name=l27 lab=vdd}
T {160 uA output, eight copies of M3: 20 uA for q_trim, 140 uA for the replica} 140 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 360 0 0 {name=M12 L=0.75 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 390 0 0 {name=l28 lab=ibias_cm}
C {lab_pin.sym} 600 360 0 1 {name=l29 lab=pg}
C {lab_pin.sym} 640 330 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 640 360 0 0 {name=l31 lab=vdd}
T {20 uA output, copy of M3} 560 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 360 0 0 {name=M13 L=0.75 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 390 0 0 {name=l32 lab=ibias_l1}
C {lab_pin.sym} 1020 360 0 1 {name=l33 lab=pg}
C {lab_pin.sym} 1060 330 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1060 360 0 0 {name=l35 lab=vdd}
T {20 uA output, copy of M3} 980 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 360 0 0 {name=M14 L=0.75 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 390 0 0 {name=l36 lab=ibias_l2}
C {lab_pin.sym} 1440 360 0 1 {name=l37 lab=pg}
C {lab_pin.sym} 1480 330 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1480 360 0 0 {name=l39 lab=vdd}
T {20 uA output, copy of M3} 1400 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 360 0 0 {name=M15 L=0.75 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 390 0 0 {name=l40 lab=ibias_l3}
C {lab_pin.sym} 1860 360 0 1 {name=l41 lab=pg}
C {lab_pin.sym} 1900 330 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1900 360 0 0 {name=l43 lab=vdd}
T {20 uA output, copy of M3} 1820 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 360 0 0 {name=M16 L=0.75 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 390 0 0 {name=l44 lab=ibias_l4}
C {lab_pin.sym} 2280 360 0 1 {name=l45 lab=pg}
C {lab_pin.sym} 2320 330 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 2320 360 0 0 {name=l47 lab=vdd}
T {20 uA output, copy of M3} 2240 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 620 0 0 {name=M20 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 650 0 0 {name=l48 lab=su}
C {lab_pin.sym} 180 620 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 220 590 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 220 620 0 0 {name=l51 lab=vdd}
T {start-up pull-up, under 1 uA} 140 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 620 0 0 {name=M21 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 590 0 0 {name=l52 lab=su}
C {lab_pin.sym} 600 620 0 1 {name=l53 lab=ng}
C {lab_pin.sym} 640 650 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 640 620 0 0 {name=l55 lab=vss}
T {start-up sense, pulls su low once on} 560 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 620 0 0 {name=M22 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 590 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1020 620 0 1 {name=l57 lab=su}
C {lab_pin.sym} 1060 650 0 0 {name=l58 lab=ng}
C {lab_pin.sym} 1060 620 0 0 {name=l59 lab=vss}
T {start-up kick from vdd into ng, no pg-ng short} 980 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 620 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 590 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 1460 650 0 0 {name=l61 lab=su}
T {lifts su with a fast supply ramp} 1400 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 880 0 0 {name=RQR W=1 L=82 model=res_high_po spiceprefix=X mult=7}
C {lab_pin.sym} 200 850 0 0 {name=l62 lab=ibias_q}
C {lab_pin.sym} 200 910 0 0 {name=l63 lab=qrep}
C {lab_pin.sym} 180 880 0 0 {name=l64 lab=vss}
T {seven q_trim lift units, so ibias_q sees 3.3 kOhm and charges the pair gates within the power-up pulse} 140 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 880 0 0 {name=MQR L=0.25 W=1 nf=1 mult=70 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 850 0 0 {name=l65 lab=qrep}
C {lab_pin.sym} 600 880 0 1 {name=l66 lab=qrep}
C {lab_pin.sym} 640 910 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 640 880 0 0 {name=l68 lab=vss}
T {seven times the q_trim diode, same units} 560 935 0 0 0.2 0.2 {}
