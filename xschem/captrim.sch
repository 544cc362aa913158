v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {captrim: fixed MIM and 6-bit unit bank} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=tp}
C {iopin.sym} -300 40 0 0 {name=p2 lab=tn}
C {ipin.sym} -300 80 0 0 {name=p3 lab=f_trim0}
C {ipin.sym} -300 120 0 0 {name=p4 lab=f_trim1}
C {ipin.sym} -300 160 0 0 {name=p5 lab=f_trim2}
C {ipin.sym} -300 200 0 0 {name=p6 lab=f_trim3}
C {ipin.sym} -300 240 0 0 {name=p7 lab=f_trim4}
C {ipin.sym} -300 280 0 0 {name=p8 lab=f_trim5}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 360 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=C1 model=cap_mim_m3_1 W=18.31 L=18.31 MF=4 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l1 lab=tp}
C {lab_pin.sym} 200 130 0 0 {name=l2 lab=tn}
T {fixed half, top plate on tp; 5.54 pF in all puts ss and ff inside the bank with the drawn core} 140 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 100 0 0 {name=C2 model=cap_mim_m3_1 W=18.31 L=18.31 MF=4 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l3 lab=tn}
C {lab_pin.sym} 620 130 0 0 {name=l4 lab=tp}
T {fixed half, top plate on tn} 560 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 100 0 0 {name=C10 model=cap_mim_m3_1 W=5.33 L=5.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 70 0 0 {name=l5 lab=tp}
C {lab_pin.sym} 1040 130 0 0 {name=l6 lab=a0}
T {bit 0: 1 unit(s), 60 fF a side} 980 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 100 0 0 {name=C11 model=cap_mim_m3_1 W=5.33 L=5.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 70 0 0 {name=l7 lab=tn}
C {lab_pin.sym} 1460 130 0 0 {name=l8 lab=b0}
T {bit 0: 1 unit(s), 60 fF a side} 1400 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 100 0 0 {name=M10 L=0.15 W=3.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 0 {name=l9 lab=a0}
C {lab_pin.sym} 1860 100 0 1 {name=l10 lab=f_trim0}
C {lab_pin.sym} 1900 130 0 0 {name=l11 lab=b0}
C {lab_pin.sym} 1900 100 0 0 {name=l12 lab=vss}
T {unit switch, width set by off/on 5%} 1820 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=M11 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l13 lab=a0}
C {lab_pin.sym} 180 360 0 1 {name=l14 lab=f_trim0}
C {lab_pin.sym} 220 390 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 360 0 0 {name=l16 lab=vss}
T {bottom plate to 0 V when on} 140 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 360 0 0 {name=M12 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 330 0 0 {name=l17 lab=b0}
C {lab_pin.sym} 600 360 0 1 {name=l18 lab=f_trim0}
C {lab_pin.sym} 640 390 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 640 360 0 0 {name=l20 lab=vss}
T {bottom plate to 0 V when on} 560 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 360 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 390 0 0 {name=l21 lab=a0}
C {lab_pin.sym} 1020 360 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1060 330 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1060 360 0 0 {name=l24 lab=vdd}
T {off leaker: lifts the off plate, no loss} 980 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 360 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 390 0 0 {name=l25 lab=b0}
C {lab_pin.sym} 1440 360 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1480 330 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1480 360 0 0 {name=l28 lab=vdd}
T {off leaker: lifts the off plate, no loss} 1400 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 360 0 0 {name=C12 model=cap_mim_m3_1 W=5.33 L=5.33 MF=2 spiceprefix=X}
C {lab_pin.sym} 1880 330 0 0 {name=l29 lab=tp}
C {lab_pin.sym} 1880 390 0 0 {name=l30 lab=a1}
T {bit 1: 2 unit(s), 60 fF a side} 1820 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 620 0 0 {name=C13 model=cap_mim_m3_1 W=5.33 L=5.33 MF=2 spiceprefix=X}
C {lab_pin.sym} 200 590 0 0 {name=l31 lab=tn}
C {lab_pin.sym} 200 650 0 0 {name=l32 lab=b1}
T {bit 1: 2 unit(s), 60 fF a side} 140 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 620 0 0 {name=M15 L=0.15 W=3.8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 590 0 0 {name=l33 lab=a1}
C {lab_pin.sym} 600 620 0 1 {name=l34 lab=f_trim1}
C {lab_pin.sym} 640 650 0 0 {name=l35 lab=b1}
C {lab_pin.sym} 640 620 0 0 {name=l36 lab=vss}
T {unit switch, width set by off/on 5%} 560 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 620 0 0 {name=M16 L=1 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 590 0 0 {name=l37 lab=a1}
C {lab_pin.sym} 1020 620 0 1 {name=l38 lab=f_trim1}
C {lab_pin.sym} 1060 650 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1060 620 0 0 {name=l40 lab=vss}
T {bottom plate to 0 V when on} 980 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 620 0 0 {name=M17 L=1 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 590 0 0 {name=l41 lab=b1}
C {lab_pin.sym} 1440 620 0 1 {name=l42 lab=f_trim1}
C {lab_pin.sym} 1480 650 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1480 620 0 0 {name=l44 lab=vss}
T {bottom plate to 0 V when on} 1400 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 620 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 650 0 0 {name=l45 lab=a1}
C {lab_pin.sym} 1860 620 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1900 590 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1900 620 0 0 {name=l48 lab=vdd}
T {off leaker: lifts the off plate, no loss} 1820 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 880 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 910 0 0 {name=l49 lab=b1}
C {lab_pin.sym} 180 880 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 220 850 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 220 880 0 0 {name=l52 lab=vdd}
T {off leaker: lifts the off plate, no loss} 140 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 880 0 0 {name=C14 model=cap_mim_m3_1 W=5.33 L=5.33 MF=4 spiceprefix=X}
C {lab_pin.sym} 620 850 0 0 {name=l53 lab=tp}
C {lab_pin.sym} 620 910 0 0 {name=l54 lab=a2}
T {bit 2: 4 unit(s), 60 fF a side} 560 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 880 0 0 {name=C15 model=cap_mim_m3_1 W=5.33 L=5.33 MF=4 spiceprefix=X}
C {lab_pin.sym} 1040 850 0 0 {name=l55 lab=tn}
C {lab_pin.sym} 1040 910 0 0 {name=l56 lab=b2}
T {bit 2: 4 unit(s), 60 fF a side} 980 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 880 0 0 {name=M20 L=0.15 W=3.8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 850 0 0 {name=l57 lab=a2}
C {lab_pin.sym} 1440 880 0 1 {name=l58 lab=f_trim2}
C {lab_pin.sym} 1480 910 0 0 {name=l59 lab=b2}
C {lab_pin.sym} 1480 880 0 0 {name=l60 lab=vss}
T {unit switch, width set by off/on 5%} 1400 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 880 0 0 {name=M21 L=1 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 850 0 0 {name=l61 lab=a2}
C {lab_pin.sym} 1860 880 0 1 {name=l62 lab=f_trim2}
C {lab_pin.sym} 1900 910 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1900 880 0 0 {name=l64 lab=vss}
T {bottom plate to 0 V when on} 1820 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1140 0 0 {name=M22 L=1 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1110 0 0 {name=l65 lab=b2}
C {lab_pin.sym} 180 1140 0 1 {name=l66 lab=f_trim2}
C {lab_pin.sym} 220 1170 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 220 1140 0 0 {name=l68 lab=vss}
T {bottom plate to 0 V when on} 140 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1140 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1170 0 0 {name=l69 lab=a2}
C {lab_pin.sym} 600 1140 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 640 1110 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 640 1140 0 0 {name=l72 lab=vdd}
T {off leaker: lifts the off plate, no loss} 560 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1140 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l73 lab=b2}
C {lab_pin.sym} 1020 1140 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1060 1110 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1060 1140 0 0 {name=l76 lab=vdd}
T {off leaker: lifts the off plate, no loss} 980 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1140 0 0 {name=C16 model=cap_mim_m3_1 W=5.33 L=5.33 MF=8 spiceprefix=X}
C {lab_pin.sym} 1460 1110 0 0 {name=l77 lab=tp}
C {lab_pin.sym} 1460 1170 0 0 {name=l78 lab=a3}
T {bit 3: 8 unit(s), 60 fF a side} 1400 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 1140 0 0 {name=C17 model=cap_mim_m3_1 W=5.33 L=5.33 MF=8 spiceprefix=X}
C {lab_pin.sym} 1880 1110 0 0 {name=l79 lab=tn}
C {lab_pin.sym} 1880 1170 0 0 {name=l80 lab=b3}
T {bit 3: 8 unit(s), 60 fF a side} 1820 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=M25 L=0.15 W=3.8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l81 lab=a3}
C {lab_pin.sym} 180 1400 0 1 {name=l82 lab=f_trim3}
C {lab_pin.sym} 220 1430 0 0 {name=l83 lab=b3}
C {lab_pin.sym} 220 1400 0 0 {name=l84 lab=vss}
T {unit switch, width set by off/on 5%} 140 1455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1400 0 0 {name=M26 L=1 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1370 0 0 {name=l85 lab=a3}
C {lab_pin.sym} 600 1400 0 1 {name=l86 lab=f_trim3}
C {lab_pin.sym} 640 1430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 640 1400 0 0 {name=l88 lab=vss}
T {bottom plate to 0 V when on} 560 1455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1400 0 0 {name=M27 L=1 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 0 {name=l89 lab=b3}
C {lab_pin.sym} 1020 1400 0 1 {name=l90 lab=f_trim3}
C {lab_pin.sym} 1060 1430 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1060 1400 0 0 {name=l92 lab=vss}
T {bottom plate to 0 V when on} 980 1455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1400 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1430 0 0 {name=l93 lab=a3}
C {lab_pin.sym} 1440 1400 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1480 1370 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1480 1400 0 0 {name=l96 lab=vdd}
T {off leaker: lifts the off plate, no loss} 1400 1455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1400 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1430 0 0 {name=l97 lab=b3}
C {lab_pin.sym} 1860 1400 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1900 1370 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1900 1400 0 0 {name=l100 lab=vdd}
T {off leaker: lifts the off plate, no loss} 1820 1455 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1660 0 0 {name=C18 model=cap_mim_m3_1 W=5.33 L=5.33 MF=16 spiceprefix=X}
C {lab_pin.sym} 200 1630 0 0 {name=l101 lab=tp}
C {lab_pin.sym} 200 1690 0 0 {name=l102 lab=a4}
T {bit 4: 16 unit(s), 60 fF a side} 140 1715 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1660 0 0 {name=C19 model=cap_mim_m3_1 W=5.33 L=5.33 MF=16 spiceprefix=X}
C {lab_pin.sym} 620 1630 0 0 {name=l103 lab=tn}
C {lab_pin.sym} 620 1690 0 0 {name=l104 lab=b4}
T {bit 4: 16 unit(s), 60 fF a side} 560 1715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1660 0 0 {name=M30 L=0.15 W=3.8 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1630 0 0 {name=l105 lab=a4}
C {lab_pin.sym} 1020 1660 0 1 {name=l106 lab=f_trim4}
C {lab_pin.sym} 1060 1690 0 0 {name=l107 lab=b4}
C {lab_pin.sym} 1060 1660 0 0 {name=l108 lab=vss}
T {unit switch, width set by off/on 5%} 980 1715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1660 0 0 {name=M31 L=1 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1630 0 0 {name=l109 lab=a4}
C {lab_pin.sym} 1440 1660 0 1 {name=l110 lab=f_trim4}
C {lab_pin.sym} 1480 1690 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1480 1660 0 0 {name=l112 lab=vss}
T {bottom plate to 0 V when on} 1400 1715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1660 0 0 {name=M32 L=1 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1630 0 0 {name=l113 lab=b4}
C {lab_pin.sym} 1860 1660 0 1 {name=l114 lab=f_trim4}
C {lab_pin.sym} 1900 1690 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1900 1660 0 0 {name=l116 lab=vss}
T {bottom plate to 0 V when on} 1820 1715 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1920 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1950 0 0 {name=l117 lab=a4}
C {lab_pin.sym} 180 1920 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 220 1890 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 220 1920 0 0 {name=l120 lab=vdd}
T {off leaker: lifts the off plate, no loss} 140 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1920 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1950 0 0 {name=l121 lab=b4}
C {lab_pin.sym} 600 1920 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 640 1890 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 640 1920 0 0 {name=l124 lab=vdd}
T {off leaker: lifts the off plate, no loss} 560 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1920 0 0 {name=C20 model=cap_mim_m3_1 W=5.33 L=5.33 MF=32 spiceprefix=X}
C {lab_pin.sym} 1040 1890 0 0 {name=l125 lab=tp}
C {lab_pin.sym} 1040 1950 0 0 {name=l126 lab=a5}
T {bit 5: 32 unit(s), 60 fF a side} 980 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1920 0 0 {name=C21 model=cap_mim_m3_1 W=5.33 L=5.33 MF=32 spiceprefix=X}
C {lab_pin.sym} 1460 1890 0 0 {name=l127 lab=tn}
C {lab_pin.sym} 1460 1950 0 0 {name=l128 lab=b5}
T {bit 5: 32 unit(s), 60 fF a side} 1400 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1920 0 0 {name=M35 L=0.15 W=3.8 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1890 0 0 {name=l129 lab=a5}
C {lab_pin.sym} 1860 1920 0 1 {name=l130 lab=f_trim5}
C {lab_pin.sym} 1900 1950 0 0 {name=l131 lab=b5}
C {lab_pin.sym} 1900 1920 0 0 {name=l132 lab=vss}
T {unit switch, width set by off/on 5%} 1820 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2180 0 0 {name=M36 L=1 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2150 0 0 {name=l133 lab=a5}
C {lab_pin.sym} 180 2180 0 1 {name=l134 lab=f_trim5}
C {lab_pin.sym} 220 2210 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 220 2180 0 0 {name=l136 lab=vss}
T {bottom plate to 0 V when on} 140 2235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2180 0 0 {name=M37 L=1 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2150 0 0 {name=l137 lab=b5}
C {lab_pin.sym} 600 2180 0 1 {name=l138 lab=f_trim5}
C {lab_pin.sym} 640 2210 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 640 2180 0 0 {name=l140 lab=vss}
T {bottom plate to 0 V when on} 560 2235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2180 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2210 0 0 {name=l141 lab=a5}
C {lab_pin.sym} 1020 2180 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 1060 2150 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1060 2180 0 0 {name=l144 lab=vdd}
T {off leaker: lifts the off plate, no loss} 980 2235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2180 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2210 0 0 {name=l145 lab=b5}
C {lab_pin.sym} 1440 2180 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 1480 2150 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1480 2180 0 0 {name=l148 lab=vdd}
T {off leaker: lifts the off plate, no loss} 1400 2235 0 0 0.2 0.2 {}
