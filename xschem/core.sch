v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=tp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=tn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=sump}
C {iopin.sym} -400 120 0 0 {name=p4 lab=sumn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vgn}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vgp}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vcn}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vcp}
C {ipin.sym} -400 320 0 0 {name=p9 lab=dn}
C {ipin.sym} -400 360 0 0 {name=p10 lab=dnb}
C {ipin.sym} -400 400 0 0 {name=p11 lab=dp}
C {ipin.sym} -400 440 0 0 {name=p12 lab=dpb}
C {ipin.sym} -400 480 0 0 {name=p13 lab=q_trim0}
C {ipin.sym} -400 520 0 0 {name=p14 lab=q_trim1}
C {ipin.sym} -400 560 0 0 {name=p15 lab=q_trim2}
C {ipin.sym} -400 600 0 0 {name=p16 lab=q_trim3}
C {ipin.sym} -400 640 0 0 {name=p17 lab=q_trim4}
C {ipin.sym} -400 680 0 0 {name=p18 lab=q_trim5}
C {ipin.sym} -400 720 0 0 {name=p19 lab=ibias}
C {iopin.sym} -400 760 0 0 {name=p20 lab=vdd}
C {iopin.sym} -400 800 0 0 {name=p21 lab=vss}
T {N sources, 12.5 uA mean per finger} 0 120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=MN1 L=0.5 W=42 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=l1 lab=nmain}
C {lab_pin.sym} 180 240 0 0 {name=l2 lab=vgn}
C {lab_pin.sym} 220 270 0 0 {name=l3 lab=nsm1}
C {lab_pin.sym} 220 240 0 0 {name=l4 lab=vss}
T {main N, 7 of 23 fingers} 270 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 240 0 0 {name=RN1 W=1 L=38 model=res_high_po spiceprefix=X mult=7}
C {lab_pin.sym} 760 210 0 0 {name=l5 lab=nsm1}
C {lab_pin.sym} 760 270 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 740 240 0 0 {name=l7 lab=vss}
T {degeneration, 7 units} 830 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 240 0 0 {name=MN2 L=0.5 W=42 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 210 0 0 {name=l8 lab=nmain}
C {lab_pin.sym} 1300 240 0 0 {name=l9 lab=vgn}
C {lab_pin.sym} 1340 270 0 0 {name=l10 lab=nsm2}
C {lab_pin.sym} 1340 240 0 0 {name=l11 lab=vss}
T {main N, 7 of 23 fingers} 1390 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 240 0 0 {name=RN2 W=1 L=38 model=res_high_po spiceprefix=X mult=7}
C {lab_pin.sym} 1880 210 0 0 {name=l12 lab=nsm2}
C {lab_pin.sym} 1880 270 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 1860 240 0 0 {name=l14 lab=vss}
T {degeneration, 7 units} 1950 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=MN3 L=0.5 W=42 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 410 0 0 {name=l15 lab=nmain}
C {lab_pin.sym} 180 440 0 0 {name=l16 lab=vgn}
C {lab_pin.sym} 220 470 0 0 {name=l17 lab=nsm3}
C {lab_pin.sym} 220 440 0 0 {name=l18 lab=vss}
T {main N, 7 of 23 fingers} 270 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 440 0 0 {name=RN3 W=1 L=38 model=res_high_po spiceprefix=X mult=7}
C {lab_pin.sym} 760 410 0 0 {name=l19 lab=nsm3}
C {lab_pin.sym} 760 470 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 740 440 0 0 {name=l21 lab=vss}
T {degeneration, 7 units} 830 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 440 0 0 {name=MNA L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 410 0 0 {name=l22 lab=naux}
C {lab_pin.sym} 1300 440 0 0 {name=l23 lab=vgn}
C {lab_pin.sym} 1340 470 0 0 {name=l24 lab=nsa}
C {lab_pin.sym} 1340 440 0 0 {name=l25 lab=vss}
T {aux N, 2 fingers} 1390 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 440 0 0 {name=RNA W=1 L=38 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 1880 410 0 0 {name=l26 lab=nsa}
C {lab_pin.sym} 1880 470 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1860 440 0 0 {name=l28 lab=vss}
T {degeneration, 2 units} 1950 480 0 0 0.2 0.2 {}
T {P sources, 12.5 uA mean per finger} 0 720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 840 0 0 {name=MP1 L=0.5 W=84 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 810 0 0 {name=l29 lab=psm1}
C {lab_pin.sym} 180 840 0 0 {name=l30 lab=vgp}
C {lab_pin.sym} 220 870 0 0 {name=l31 lab=pmain}
C {lab_pin.sym} 220 840 0 0 {name=l32 lab=vdd}
T {main P, 7 of 23 fingers} 270 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 840 0 0 {name=RP1 W=1 L=38 model=res_high_po spiceprefix=X mult=7}
C {lab_pin.sym} 760 810 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 760 870 0 0 {name=l34 lab=psm1}
C {lab_pin.sym} 740 840 0 0 {name=l35 lab=vss}
T {degeneration, 7 units} 830 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 840 0 0 {name=MP2 L=0.5 W=84 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 810 0 0 {name=l36 lab=psm2}
C {lab_pin.sym} 1300 840 0 0 {name=l37 lab=vgp}
C {lab_pin.sym} 1340 870 0 0 {name=l38 lab=pmain}
C {lab_pin.sym} 1340 840 0 0 {name=l39 lab=vdd}
T {main P, 7 of 23 fingers} 1390 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 840 0 0 {name=RP2 W=1 L=38 model=res_high_po spiceprefix=X mult=7}
C {lab_pin.sym} 1880 810 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1880 870 0 0 {name=l41 lab=psm2}
C {lab_pin.sym} 1860 840 0 0 {name=l42 lab=vss}
T {degeneration, 7 units} 1950 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1040 0 0 {name=MP3 L=0.5 W=84 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1010 0 0 {name=l43 lab=psm3}
C {lab_pin.sym} 180 1040 0 0 {name=l44 lab=vgp}
C {lab_pin.sym} 220 1070 0 0 {name=l45 lab=pmain}
C {lab_pin.sym} 220 1040 0 0 {name=l46 lab=vdd}
T {main P, 7 of 23 fingers} 270 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 1040 0 0 {name=RP3 W=1 L=38 model=res_high_po spiceprefix=X mult=7}
C {lab_pin.sym} 760 1010 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 760 1070 0 0 {name=l48 lab=psm3}
C {lab_pin.sym} 740 1040 0 0 {name=l49 lab=vss}
T {degeneration, 7 units} 830 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1040 0 0 {name=MPA L=0.5 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1010 0 0 {name=l50 lab=psa}
C {lab_pin.sym} 1300 1040 0 0 {name=l51 lab=vgp}
C {lab_pin.sym} 1340 1070 0 0 {name=l52 lab=paux}
C {lab_pin.sym} 1340 1040 0 0 {name=l53 lab=vdd}
T {aux P, 2 fingers} 1390 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 1040 0 0 {name=RPA W=1 L=38 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 1880 1010 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1880 1070 0 0 {name=l55 lab=psa}
C {lab_pin.sym} 1860 1040 0 0 {name=l56 lab=vss}
T {degeneration, 2 units} 1950 1080 0 0 0.2 0.2 {}
T {Cascodes and switches} 0 1320 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1440 0 0 {name=MCN L=0.15 W=21 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1410 0 0 {name=l57 lab=nmainx}
C {lab_pin.sym} 180 1440 0 0 {name=l58 lab=vcn}
C {lab_pin.sym} 220 1470 0 0 {name=l59 lab=nmain}
C {lab_pin.sym} 220 1440 0 0 {name=l60 lab=vss}
T {LVT for headroom} 270 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 1440 0 0 {name=MCNA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 1410 0 0 {name=l61 lab=nauxx}
C {lab_pin.sym} 740 1440 0 0 {name=l62 lab=vcn}
C {lab_pin.sym} 780 1470 0 0 {name=l63 lab=naux}
C {lab_pin.sym} 780 1440 0 0 {name=l64 lab=vss}
T {aux cascode, same density} 830 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1440 0 0 {name=MCP L=0.15 W=84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1410 0 0 {name=l65 lab=pmain}
C {lab_pin.sym} 1300 1440 0 0 {name=l66 lab=vcp}
C {lab_pin.sym} 1340 1470 0 0 {name=l67 lab=pmainx}
C {lab_pin.sym} 1340 1440 0 0 {name=l68 lab=vdd}
T {main P cascode} 1390 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1440 0 0 {name=MCPA L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1410 0 0 {name=l69 lab=paux}
C {lab_pin.sym} 1860 1440 0 0 {name=l70 lab=vcp}
C {lab_pin.sym} 1900 1470 0 0 {name=l71 lab=pauxx}
C {lab_pin.sym} 1900 1440 0 0 {name=l72 lab=vdd}
T {aux cascode, same density} 1950 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1640 0 0 {name=MSN1 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1610 0 0 {name=l73 lab=tp}
C {lab_pin.sym} 180 1640 0 0 {name=l74 lab=dnb}
C {lab_pin.sym} 220 1670 0 0 {name=l75 lab=nmainx}
C {lab_pin.sym} 220 1640 0 0 {name=l76 lab=vss}
T {triode switch, small drop} 270 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1640 0 0 {name=MSN2 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1610 0 0 {name=l77 lab=tn}
C {lab_pin.sym} 740 1640 0 0 {name=l78 lab=dn}
C {lab_pin.sym} 780 1670 0 0 {name=l79 lab=nmainx}
C {lab_pin.sym} 780 1640 0 0 {name=l80 lab=vss}
T {triode switch, small drop} 830 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1640 0 0 {name=MSP1 L=0.15 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1610 0 0 {name=l81 lab=pmainx}
C {lab_pin.sym} 1300 1640 0 0 {name=l82 lab=dp}
C {lab_pin.sym} 1340 1670 0 0 {name=l83 lab=tp}
C {lab_pin.sym} 1340 1640 0 0 {name=l84 lab=vdd}
T {wide, low Vsg} 1390 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1640 0 0 {name=MSP2 L=0.15 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1610 0 0 {name=l85 lab=pmainx}
C {lab_pin.sym} 1860 1640 0 0 {name=l86 lab=dpb}
C {lab_pin.sym} 1900 1670 0 0 {name=l87 lab=tn}
C {lab_pin.sym} 1900 1640 0 0 {name=l88 lab=vdd}
T {wide, low Vsg} 1950 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1840 0 0 {name=MSNA1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1810 0 0 {name=l89 lab=sump}
C {lab_pin.sym} 180 1840 0 0 {name=l90 lab=dnb}
C {lab_pin.sym} 220 1870 0 0 {name=l91 lab=nauxx}
C {lab_pin.sym} 220 1840 0 0 {name=l92 lab=vss}
T {aux switch} 270 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1840 0 0 {name=MSNA2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1810 0 0 {name=l93 lab=sumn}
C {lab_pin.sym} 740 1840 0 0 {name=l94 lab=dn}
C {lab_pin.sym} 780 1870 0 0 {name=l95 lab=nauxx}
C {lab_pin.sym} 780 1840 0 0 {name=l96 lab=vss}
T {aux switch} 830 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1840 0 0 {name=MSPA1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1810 0 0 {name=l97 lab=pauxx}
C {lab_pin.sym} 1300 1840 0 0 {name=l98 lab=dp}
C {lab_pin.sym} 1340 1870 0 0 {name=l99 lab=sump}
C {lab_pin.sym} 1340 1840 0 0 {name=l100 lab=vdd}
T {aux switch} 1390 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1840 0 0 {name=MSPA2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1810 0 0 {name=l101 lab=pauxx}
C {lab_pin.sym} 1860 1840 0 0 {name=l102 lab=dpb}
C {lab_pin.sym} 1900 1870 0 0 {name=l103 lab=sumn}
C {lab_pin.sym} 1900 1840 0 0 {name=l104 lab=vdd}
T {aux switch} 1950 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 2040 0 0 {name=RSUMP W=5 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2010 0 0 {name=l105 lab=tp}
C {lab_pin.sym} 200 2070 0 0 {name=l106 lab=sump}
C {lab_pin.sym} 180 2040 0 0 {name=l107 lab=vss}
T {R_sum, 250 Ohm} 270 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 2040 0 0 {name=RSUMN W=5 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 2010 0 0 {name=l108 lab=tn}
C {lab_pin.sym} 760 2070 0 0 {name=l109 lab=sumn}
C {lab_pin.sym} 740 2040 0 0 {name=l110 lab=vss}
T {R_sum, 250 Ohm} 830 2080 0 0 0.2 0.2 {}
T {Q-enhancement pair and dump} 0 2120 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2240 0 0 {name=CQ1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 2210 0 0 {name=l111 lab=tn}
C {lab_pin.sym} 200 2270 0 0 {name=l112 lab=qg1}
T {gates above tank CM, tail room} 270 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 2240 0 0 {name=CQ2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 2210 0 0 {name=l113 lab=tp}
C {lab_pin.sym} 760 2270 0 0 {name=l114 lab=qg2}
T {gates above tank CM, tail room} 830 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 2240 0 0 {name=RQB1 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 2210 0 0 {name=l115 lab=ibias}
C {lab_pin.sym} 1320 2270 0 0 {name=l116 lab=qg1}
C {lab_pin.sym} 1300 2240 0 0 {name=l117 lab=vss}
T {gate DC, light tank load} 1390 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 2240 0 0 {name=RQB2 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 2210 0 0 {name=l118 lab=ibias}
C {lab_pin.sym} 1880 2270 0 0 {name=l119 lab=qg2}
C {lab_pin.sym} 1860 2240 0 0 {name=l120 lab=vss}
T {gate DC, light tank load} 1950 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2440 0 0 {name=MQ1 L=0.15 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2410 0 0 {name=l121 lab=tp}
C {lab_pin.sym} 180 2440 0 0 {name=l122 lab=qg1}
C {lab_pin.sym} 220 2470 0 0 {name=l123 lab=qs1}
C {lab_pin.sym} 220 2440 0 0 {name=l124 lab=vss}
T {LVT, wide for gm at 0.6 mA} 270 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 2440 0 0 {name=MQ2 L=0.15 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 2410 0 0 {name=l125 lab=tn}
C {lab_pin.sym} 740 2440 0 0 {name=l126 lab=qg2}
C {lab_pin.sym} 780 2470 0 0 {name=l127 lab=qs2}
C {lab_pin.sym} 780 2440 0 0 {name=l128 lab=vss}
T {LVT, wide for gm at 0.6 mA} 830 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 2440 0 0 {name=RQ1 W=10 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 2410 0 0 {name=l129 lab=qs1}
C {lab_pin.sym} 1320 2470 0 0 {name=l130 lab=tail}
C {lab_pin.sym} 1300 2440 0 0 {name=l131 lab=vss}
T {degeneration for linear G} 1390 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 2440 0 0 {name=RQ2 W=10 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 2410 0 0 {name=l132 lab=qs2}
C {lab_pin.sym} 1880 2470 0 0 {name=l133 lab=tail}
C {lab_pin.sym} 1860 2440 0 0 {name=l134 lab=vss}
T {degeneration for linear G} 1950 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2640 0 0 {name=MDU1 L=0.15 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2610 0 0 {name=l135 lab=tp}
C {lab_pin.sym} 180 2640 0 0 {name=l136 lab=ibias}
C {lab_pin.sym} 220 2670 0 0 {name=l137 lab=ds1}
C {lab_pin.sym} 220 2640 0 0 {name=l138 lab=vss}
T {dump, gate on bias, no feedback} 270 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 2640 0 0 {name=MDU2 L=0.15 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 2610 0 0 {name=l139 lab=tn}
C {lab_pin.sym} 740 2640 0 0 {name=l140 lab=ibias}
C {lab_pin.sym} 780 2670 0 0 {name=l141 lab=ds2}
C {lab_pin.sym} 780 2640 0 0 {name=l142 lab=vss}
T {dump, gate on bias, no feedback} 830 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 2640 0 0 {name=RDU1 W=10 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 2610 0 0 {name=l143 lab=ds1}
C {lab_pin.sym} 1320 2670 0 0 {name=l144 lab=dump}
C {lab_pin.sym} 1300 2640 0 0 {name=l145 lab=vss}
T {as RQ1, dump node tracks tail} 1390 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 2640 0 0 {name=RDU2 W=10 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 2610 0 0 {name=l146 lab=ds2}
C {lab_pin.sym} 1880 2670 0 0 {name=l147 lab=dump}
C {lab_pin.sym} 1860 2640 0 0 {name=l148 lab=vss}
T {as RQ2, dump node tracks tail} 1950 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2840 0 0 {name=CDV model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 2810 0 0 {name=l149 lab=ibias}
C {lab_pin.sym} 200 2870 0 0 {name=l150 lab=vss}
T {holds gate bias at RF} 270 2880 0 0 0.2 0.2 {}
T {Tail mirror, 2 uA units from ibias} 0 2920 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 200 3040 0 0 {name=RG W=1 L=82 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 3010 0 0 {name=l151 lab=ibias}
C {lab_pin.sym} 200 3070 0 0 {name=l152 lab=nmir}
C {lab_pin.sym} 180 3040 0 0 {name=l153 lab=vss}
T {lifts ibias to pair gate level} 270 3080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 3040 0 0 {name=MIB L=0.5 W=2 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 3010 0 0 {name=l154 lab=nmir}
C {lab_pin.sym} 740 3040 0 0 {name=l155 lab=nmir}
C {lab_pin.sym} 780 3070 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 780 3040 0 0 {name=l157 lab=vss}
T {20 uA diode, 10 units} 830 3080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 3040 0 0 {name=MTF L=0.5 W=2 nf=1 mult=300 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 3010 0 0 {name=l158 lab=tail}
C {lab_pin.sym} 1300 3040 0 0 {name=l159 lab=nmir}
C {lab_pin.sym} 1340 3070 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 1340 3040 0 0 {name=l161 lab=vss}
T {fixed 0.6 mA, code 0 tail} 1390 3080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 3040 0 0 {name=MB0 L=0.5 W=2 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 3010 0 0 {name=l162 lab=bit0}
C {lab_pin.sym} 1860 3040 0 0 {name=l163 lab=nmir}
C {lab_pin.sym} 1900 3070 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 1900 3040 0 0 {name=l165 lab=vss}
T {bit 0, 18 uA} 1950 3080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3240 0 0 {name=MT0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3210 0 0 {name=l166 lab=tail}
C {lab_pin.sym} 180 3240 0 0 {name=l167 lab=q_trim0}
C {lab_pin.sym} 220 3270 0 0 {name=l168 lab=bit0}
C {lab_pin.sym} 220 3240 0 0 {name=l169 lab=vss}
T {steer to tail} 270 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 3240 0 0 {name=MD0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 3210 0 0 {name=l170 lab=dump}
C {lab_pin.sym} 740 3240 0 0 {name=l171 lab=qb0}
C {lab_pin.sym} 780 3270 0 0 {name=l172 lab=bit0}
C {lab_pin.sym} 780 3240 0 0 {name=l173 lab=vss}
T {steer to dump} 830 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 3240 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 3210 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 1300 3240 0 0 {name=l175 lab=q_trim0}
C {lab_pin.sym} 1340 3270 0 0 {name=l176 lab=qb0}
C {lab_pin.sym} 1340 3240 0 0 {name=l177 lab=vdd}
T {bit complement} 1390 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 3240 0 0 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 3210 0 0 {name=l178 lab=qb0}
C {lab_pin.sym} 1860 3240 0 0 {name=l179 lab=q_trim0}
C {lab_pin.sym} 1900 3270 0 0 {name=l180 lab=vss}
C {lab_pin.sym} 1900 3240 0 0 {name=l181 lab=vss}
T {bit complement} 1950 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3440 0 0 {name=MB1 L=0.5 W=2 nf=1 mult=18 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3410 0 0 {name=l182 lab=bit1}
C {lab_pin.sym} 180 3440 0 0 {name=l183 lab=nmir}
C {lab_pin.sym} 220 3470 0 0 {name=l184 lab=vss}
C {lab_pin.sym} 220 3440 0 0 {name=l185 lab=vss}
T {bit 1, 36 uA} 270 3480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 3440 0 0 {name=MT1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 3410 0 0 {name=l186 lab=tail}
C {lab_pin.sym} 740 3440 0 0 {name=l187 lab=q_trim1}
C {lab_pin.sym} 780 3470 0 0 {name=l188 lab=bit1}
C {lab_pin.sym} 780 3440 0 0 {name=l189 lab=vss}
T {steer to tail} 830 3480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 3440 0 0 {name=MD1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 3410 0 0 {name=l190 lab=dump}
C {lab_pin.sym} 1300 3440 0 0 {name=l191 lab=qb1}
C {lab_pin.sym} 1340 3470 0 0 {name=l192 lab=bit1}
C {lab_pin.sym} 1340 3440 0 0 {name=l193 lab=vss}
T {steer to dump} 1390 3480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 3440 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 3410 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 1860 3440 0 0 {name=l195 lab=q_trim1}
C {lab_pin.sym} 1900 3470 0 0 {name=l196 lab=qb1}
C {lab_pin.sym} 1900 3440 0 0 {name=l197 lab=vdd}
T {bit complement} 1950 3480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3640 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3610 0 0 {name=l198 lab=qb1}
C {lab_pin.sym} 180 3640 0 0 {name=l199 lab=q_trim1}
C {lab_pin.sym} 220 3670 0 0 {name=l200 lab=vss}
C {lab_pin.sym} 220 3640 0 0 {name=l201 lab=vss}
T {bit complement} 270 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 3640 0 0 {name=MB2 L=0.5 W=2 nf=1 mult=36 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 3610 0 0 {name=l202 lab=bit2}
C {lab_pin.sym} 740 3640 0 0 {name=l203 lab=nmir}
C {lab_pin.sym} 780 3670 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 780 3640 0 0 {name=l205 lab=vss}
T {bit 2, 72 uA} 830 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 3640 0 0 {name=MT2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 3610 0 0 {name=l206 lab=tail}
C {lab_pin.sym} 1300 3640 0 0 {name=l207 lab=q_trim2}
C {lab_pin.sym} 1340 3670 0 0 {name=l208 lab=bit2}
C {lab_pin.sym} 1340 3640 0 0 {name=l209 lab=vss}
T {steer to tail} 1390 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 3640 0 0 {name=MD2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 3610 0 0 {name=l210 lab=dump}
C {lab_pin.sym} 1860 3640 0 0 {name=l211 lab=qb2}
C {lab_pin.sym} 1900 3670 0 0 {name=l212 lab=bit2}
C {lab_pin.sym} 1900 3640 0 0 {name=l213 lab=vss}
T {steer to dump} 1950 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3840 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3810 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 180 3840 0 0 {name=l215 lab=q_trim2}
C {lab_pin.sym} 220 3870 0 0 {name=l216 lab=qb2}
C {lab_pin.sym} 220 3840 0 0 {name=l217 lab=vdd}
T {bit complement} 270 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 3840 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 3810 0 0 {name=l218 lab=qb2}
C {lab_pin.sym} 740 3840 0 0 {name=l219 lab=q_trim2}
C {lab_pin.sym} 780 3870 0 0 {name=l220 lab=vss}
C {lab_pin.sym} 780 3840 0 0 {name=l221 lab=vss}
T {bit complement} 830 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 3840 0 0 {name=MB3 L=0.5 W=2 nf=1 mult=72 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 3810 0 0 {name=l222 lab=bit3}
C {lab_pin.sym} 1300 3840 0 0 {name=l223 lab=nmir}
C {lab_pin.sym} 1340 3870 0 0 {name=l224 lab=vss}
C {lab_pin.sym} 1340 3840 0 0 {name=l225 lab=vss}
T {bit 3, 144 uA} 1390 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 3840 0 0 {name=MT3 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 3810 0 0 {name=l226 lab=tail}
C {lab_pin.sym} 1860 3840 0 0 {name=l227 lab=q_trim3}
C {lab_pin.sym} 1900 3870 0 0 {name=l228 lab=bit3}
C {lab_pin.sym} 1900 3840 0 0 {name=l229 lab=vss}
T {steer to tail} 1950 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4040 0 0 {name=MD3 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4010 0 0 {name=l230 lab=dump}
C {lab_pin.sym} 180 4040 0 0 {name=l231 lab=qb3}
C {lab_pin.sym} 220 4070 0 0 {name=l232 lab=bit3}
C {lab_pin.sym} 220 4040 0 0 {name=l233 lab=vss}
T {steer to dump} 270 4080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 4040 0 0 {name=MIP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 4010 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} 740 4040 0 0 {name=l235 lab=q_trim3}
C {lab_pin.sym} 780 4070 0 0 {name=l236 lab=qb3}
C {lab_pin.sym} 780 4040 0 0 {name=l237 lab=vdd}
T {bit complement} 830 4080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 4040 0 0 {name=MIN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 4010 0 0 {name=l238 lab=qb3}
C {lab_pin.sym} 1300 4040 0 0 {name=l239 lab=q_trim3}
C {lab_pin.sym} 1340 4070 0 0 {name=l240 lab=vss}
C {lab_pin.sym} 1340 4040 0 0 {name=l241 lab=vss}
T {bit complement} 1390 4080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 4040 0 0 {name=MB4 L=0.5 W=2 nf=1 mult=144 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 4010 0 0 {name=l242 lab=bit4}
C {lab_pin.sym} 1860 4040 0 0 {name=l243 lab=nmir}
C {lab_pin.sym} 1900 4070 0 0 {name=l244 lab=vss}
C {lab_pin.sym} 1900 4040 0 0 {name=l245 lab=vss}
T {bit 4, 288 uA} 1950 4080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4240 0 0 {name=MT4 L=0.15 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4210 0 0 {name=l246 lab=tail}
C {lab_pin.sym} 180 4240 0 0 {name=l247 lab=q_trim4}
C {lab_pin.sym} 220 4270 0 0 {name=l248 lab=bit4}
C {lab_pin.sym} 220 4240 0 0 {name=l249 lab=vss}
T {steer to tail} 270 4280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 4240 0 0 {name=MD4 L=0.15 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 4210 0 0 {name=l250 lab=dump}
C {lab_pin.sym} 740 4240 0 0 {name=l251 lab=qb4}
C {lab_pin.sym} 780 4270 0 0 {name=l252 lab=bit4}
C {lab_pin.sym} 780 4240 0 0 {name=l253 lab=vss}
T {steer to dump} 830 4280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 4240 0 0 {name=MIP4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 4210 0 0 {name=l254 lab=vdd}
C {lab_pin.sym} 1300 4240 0 0 {name=l255 lab=q_trim4}
C {lab_pin.sym} 1340 4270 0 0 {name=l256 lab=qb4}
C {lab_pin.sym} 1340 4240 0 0 {name=l257 lab=vdd}
T {bit complement} 1390 4280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 4240 0 0 {name=MIN4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 4210 0 0 {name=l258 lab=qb4}
C {lab_pin.sym} 1860 4240 0 0 {name=l259 lab=q_trim4}
C {lab_pin.sym} 1900 4270 0 0 {name=l260 lab=vss}
C {lab_pin.sym} 1900 4240 0 0 {name=l261 lab=vss}
T {bit complement} 1950 4280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4440 0 0 {name=MB5 L=0.5 W=2 nf=1 mult=288 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4410 0 0 {name=l262 lab=bit5}
C {lab_pin.sym} 180 4440 0 0 {name=l263 lab=nmir}
C {lab_pin.sym} 220 4470 0 0 {name=l264 lab=vss}
C {lab_pin.sym} 220 4440 0 0 {name=l265 lab=vss}
T {bit 5, 576 uA} 270 4480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 4440 0 0 {name=MT5 L=0.15 W=16.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 4410 0 0 {name=l266 lab=tail}
C {lab_pin.sym} 740 4440 0 0 {name=l267 lab=q_trim5}
C {lab_pin.sym} 780 4470 0 0 {name=l268 lab=bit5}
C {lab_pin.sym} 780 4440 0 0 {name=l269 lab=vss}
T {steer to tail} 830 4480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 4440 0 0 {name=MD5 L=0.15 W=16.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 4410 0 0 {name=l270 lab=dump}
C {lab_pin.sym} 1300 4440 0 0 {name=l271 lab=qb5}
C {lab_pin.sym} 1340 4470 0 0 {name=l272 lab=bit5}
C {lab_pin.sym} 1340 4440 0 0 {name=l273 lab=vss}
T {steer to dump} 1390 4480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 4440 0 0 {name=MIP5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 4410 0 0 {name=l274 lab=vdd}
C {lab_pin.sym} 1860 4440 0 0 {name=l275 lab=q_trim5}
C {lab_pin.sym} 1900 4470 0 0 {name=l276 lab=qb5}
C {lab_pin.sym} 1900 4440 0 0 {name=l277 lab=vdd}
T {bit complement} 1950 4480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4640 0 0 {name=MIN5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4610 0 0 {name=l278 lab=qb5}
C {lab_pin.sym} 180 4640 0 0 {name=l279 lab=q_trim5}
C {lab_pin.sym} 220 4670 0 0 {name=l280 lab=vss}
C {lab_pin.sym} 220 4640 0 0 {name=l281 lab=vss}
T {bit complement} 270 4680 0 0 0.2 0.2 {}
