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
C {iopin.sym} -400 480 0 0 {name=p13 lab=tail}
C {iopin.sym} -400 520 0 0 {name=p14 lab=dump}
C {ipin.sym} -400 560 0 0 {name=p15 lab=pu}
C {ipin.sym} -400 600 0 0 {name=p16 lab=pub}
C {ipin.sym} -400 640 0 0 {name=p17 lab=ibias}
C {iopin.sym} -400 680 0 0 {name=p18 lab=vdd}
C {iopin.sym} -400 720 0 0 {name=p19 lab=vss}
T {N sources, 12.5 uA mean per finger, 3/1 so that their gm tracks the P units' over temperature} 0 120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=MN1 L=1 W=21 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=l1 lab=nmain}
C {lab_pin.sym} 180 240 0 0 {name=l2 lab=vgn}
C {lab_pin.sym} 220 270 0 0 {name=l3 lab=nsm1}
C {lab_pin.sym} 220 240 0 0 {name=l4 lab=vss}
T {main N, 7 of 23 fingers} 270 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3500 240 0 0 {name=RN1a W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 210 0 0 {name=l5 lab=nsm1}
C {lab_pin.sym} 3500 270 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 3480 240 0 0 {name=l7 lab=vss}
T {degeneration, 7 separate units, one mismatch draw each} 3570 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3640 240 0 0 {name=RN1b W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3640 210 0 0 {name=l8 lab=nsm1}
C {lab_pin.sym} 3640 270 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 3620 240 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3780 240 0 0 {name=RN1c W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3780 210 0 0 {name=l11 lab=nsm1}
C {lab_pin.sym} 3780 270 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 3760 240 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3920 240 0 0 {name=RN1d W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3920 210 0 0 {name=l14 lab=nsm1}
C {lab_pin.sym} 3920 270 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 3900 240 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4060 240 0 0 {name=RN1e W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4060 210 0 0 {name=l17 lab=nsm1}
C {lab_pin.sym} 4060 270 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 4040 240 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4200 240 0 0 {name=RN1f W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4200 210 0 0 {name=l20 lab=nsm1}
C {lab_pin.sym} 4200 270 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 4180 240 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4340 240 0 0 {name=RN1g W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4340 210 0 0 {name=l23 lab=nsm1}
C {lab_pin.sym} 4340 270 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 4320 240 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 240 0 0 {name=MN2 L=1 W=21 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 210 0 0 {name=l26 lab=nmain}
C {lab_pin.sym} 1300 240 0 0 {name=l27 lab=vgn}
C {lab_pin.sym} 1340 270 0 0 {name=l28 lab=nsm2}
C {lab_pin.sym} 1340 240 0 0 {name=l29 lab=vss}
T {main N, 7 of 23 fingers} 1390 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5700 240 0 0 {name=RN2a W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5700 210 0 0 {name=l30 lab=nsm2}
C {lab_pin.sym} 5700 270 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 5680 240 0 0 {name=l32 lab=vss}
T {degeneration, 7 separate units, one mismatch draw each} 5770 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5840 240 0 0 {name=RN2b W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5840 210 0 0 {name=l33 lab=nsm2}
C {lab_pin.sym} 5840 270 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 5820 240 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5980 240 0 0 {name=RN2c W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5980 210 0 0 {name=l36 lab=nsm2}
C {lab_pin.sym} 5980 270 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 5960 240 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6120 240 0 0 {name=RN2d W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6120 210 0 0 {name=l39 lab=nsm2}
C {lab_pin.sym} 6120 270 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 6100 240 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6260 240 0 0 {name=RN2e W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6260 210 0 0 {name=l42 lab=nsm2}
C {lab_pin.sym} 6260 270 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 6240 240 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6400 240 0 0 {name=RN2f W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6400 210 0 0 {name=l45 lab=nsm2}
C {lab_pin.sym} 6400 270 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 6380 240 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6540 240 0 0 {name=RN2g W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6540 210 0 0 {name=l48 lab=nsm2}
C {lab_pin.sym} 6540 270 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 6520 240 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=MN3 L=1 W=21 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 410 0 0 {name=l51 lab=nmain}
C {lab_pin.sym} 180 440 0 0 {name=l52 lab=vgn}
C {lab_pin.sym} 220 470 0 0 {name=l53 lab=nsm3}
C {lab_pin.sym} 220 440 0 0 {name=l54 lab=vss}
T {main N, 7 of 23 fingers} 270 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3500 440 0 0 {name=RN3a W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 410 0 0 {name=l55 lab=nsm3}
C {lab_pin.sym} 3500 470 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 3480 440 0 0 {name=l57 lab=vss}
T {degeneration, 7 separate units, one mismatch draw each} 3570 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3640 440 0 0 {name=RN3b W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3640 410 0 0 {name=l58 lab=nsm3}
C {lab_pin.sym} 3640 470 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 3620 440 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3780 440 0 0 {name=RN3c W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3780 410 0 0 {name=l61 lab=nsm3}
C {lab_pin.sym} 3780 470 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 3760 440 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3920 440 0 0 {name=RN3d W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3920 410 0 0 {name=l64 lab=nsm3}
C {lab_pin.sym} 3920 470 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 3900 440 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4060 440 0 0 {name=RN3e W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4060 410 0 0 {name=l67 lab=nsm3}
C {lab_pin.sym} 4060 470 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 4040 440 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4200 440 0 0 {name=RN3f W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4200 410 0 0 {name=l70 lab=nsm3}
C {lab_pin.sym} 4200 470 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 4180 440 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4340 440 0 0 {name=RN3g W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4340 410 0 0 {name=l73 lab=nsm3}
C {lab_pin.sym} 4340 470 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 4320 440 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 440 0 0 {name=MNA L=1 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 410 0 0 {name=l76 lab=naux}
C {lab_pin.sym} 1300 440 0 0 {name=l77 lab=vgn}
C {lab_pin.sym} 1340 470 0 0 {name=l78 lab=nsa}
C {lab_pin.sym} 1340 440 0 0 {name=l79 lab=vss}
T {aux N, 2 fingers} 1390 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5700 440 0 0 {name=RNAa W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5700 410 0 0 {name=l80 lab=nsa}
C {lab_pin.sym} 5700 470 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 5680 440 0 0 {name=l82 lab=vss}
T {degeneration, 2 separate units, one mismatch draw each} 5770 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5840 440 0 0 {name=RNAb W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5840 410 0 0 {name=l83 lab=nsa}
C {lab_pin.sym} 5840 470 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 5820 440 0 0 {name=l85 lab=vss}
T {P sources, 12.5 uA mean per finger, 10/0.75 against the N units' 3/1} 0 720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 840 0 0 {name=MP1 L=0.75 W=70 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 810 0 0 {name=l86 lab=psm1}
C {lab_pin.sym} 180 840 0 0 {name=l87 lab=vgp}
C {lab_pin.sym} 220 870 0 0 {name=l88 lab=pmain}
C {lab_pin.sym} 220 840 0 0 {name=l89 lab=vdd}
T {main P, 7 of 23 fingers} 270 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3500 840 0 0 {name=RP1a W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 810 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 3500 870 0 0 {name=l91 lab=psm1}
C {lab_pin.sym} 3480 840 0 0 {name=l92 lab=vss}
T {degeneration, 7 separate units, one mismatch draw each} 3570 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3640 840 0 0 {name=RP1b W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3640 810 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 3640 870 0 0 {name=l94 lab=psm1}
C {lab_pin.sym} 3620 840 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3780 840 0 0 {name=RP1c W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3780 810 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 3780 870 0 0 {name=l97 lab=psm1}
C {lab_pin.sym} 3760 840 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3920 840 0 0 {name=RP1d W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3920 810 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 3920 870 0 0 {name=l100 lab=psm1}
C {lab_pin.sym} 3900 840 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4060 840 0 0 {name=RP1e W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4060 810 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 4060 870 0 0 {name=l103 lab=psm1}
C {lab_pin.sym} 4040 840 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4200 840 0 0 {name=RP1f W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4200 810 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 4200 870 0 0 {name=l106 lab=psm1}
C {lab_pin.sym} 4180 840 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4340 840 0 0 {name=RP1g W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4340 810 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 4340 870 0 0 {name=l109 lab=psm1}
C {lab_pin.sym} 4320 840 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 840 0 0 {name=MP2 L=0.75 W=70 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 810 0 0 {name=l111 lab=psm2}
C {lab_pin.sym} 1300 840 0 0 {name=l112 lab=vgp}
C {lab_pin.sym} 1340 870 0 0 {name=l113 lab=pmain}
C {lab_pin.sym} 1340 840 0 0 {name=l114 lab=vdd}
T {main P, 7 of 23 fingers} 1390 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5700 840 0 0 {name=RP2a W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5700 810 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 5700 870 0 0 {name=l116 lab=psm2}
C {lab_pin.sym} 5680 840 0 0 {name=l117 lab=vss}
T {degeneration, 7 separate units, one mismatch draw each} 5770 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5840 840 0 0 {name=RP2b W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5840 810 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 5840 870 0 0 {name=l119 lab=psm2}
C {lab_pin.sym} 5820 840 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5980 840 0 0 {name=RP2c W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5980 810 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 5980 870 0 0 {name=l122 lab=psm2}
C {lab_pin.sym} 5960 840 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6120 840 0 0 {name=RP2d W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6120 810 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 6120 870 0 0 {name=l125 lab=psm2}
C {lab_pin.sym} 6100 840 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6260 840 0 0 {name=RP2e W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6260 810 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 6260 870 0 0 {name=l128 lab=psm2}
C {lab_pin.sym} 6240 840 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6400 840 0 0 {name=RP2f W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6400 810 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 6400 870 0 0 {name=l131 lab=psm2}
C {lab_pin.sym} 6380 840 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6540 840 0 0 {name=RP2g W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6540 810 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 6540 870 0 0 {name=l134 lab=psm2}
C {lab_pin.sym} 6520 840 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1040 0 0 {name=MP3 L=0.75 W=70 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1010 0 0 {name=l136 lab=psm3}
C {lab_pin.sym} 180 1040 0 0 {name=l137 lab=vgp}
C {lab_pin.sym} 220 1070 0 0 {name=l138 lab=pmain}
C {lab_pin.sym} 220 1040 0 0 {name=l139 lab=vdd}
T {main P, 7 of 23 fingers} 270 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3500 1040 0 0 {name=RP3a W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 1010 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} 3500 1070 0 0 {name=l141 lab=psm3}
C {lab_pin.sym} 3480 1040 0 0 {name=l142 lab=vss}
T {degeneration, 7 separate units, one mismatch draw each} 3570 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3640 1040 0 0 {name=RP3b W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3640 1010 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 3640 1070 0 0 {name=l144 lab=psm3}
C {lab_pin.sym} 3620 1040 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3780 1040 0 0 {name=RP3c W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3780 1010 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 3780 1070 0 0 {name=l147 lab=psm3}
C {lab_pin.sym} 3760 1040 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3920 1040 0 0 {name=RP3d W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3920 1010 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 3920 1070 0 0 {name=l150 lab=psm3}
C {lab_pin.sym} 3900 1040 0 0 {name=l151 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4060 1040 0 0 {name=RP3e W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4060 1010 0 0 {name=l152 lab=vdd}
C {lab_pin.sym} 4060 1070 0 0 {name=l153 lab=psm3}
C {lab_pin.sym} 4040 1040 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4200 1040 0 0 {name=RP3f W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4200 1010 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 4200 1070 0 0 {name=l156 lab=psm3}
C {lab_pin.sym} 4180 1040 0 0 {name=l157 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4340 1040 0 0 {name=RP3g W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4340 1010 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 4340 1070 0 0 {name=l159 lab=psm3}
C {lab_pin.sym} 4320 1040 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1040 0 0 {name=MPA L=0.75 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1010 0 0 {name=l161 lab=psa}
C {lab_pin.sym} 1300 1040 0 0 {name=l162 lab=vgp}
C {lab_pin.sym} 1340 1070 0 0 {name=l163 lab=paux}
C {lab_pin.sym} 1340 1040 0 0 {name=l164 lab=vdd}
T {aux P, 2 fingers} 1390 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5700 1040 0 0 {name=RPAa W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5700 1010 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 5700 1070 0 0 {name=l166 lab=psa}
C {lab_pin.sym} 5680 1040 0 0 {name=l167 lab=vss}
T {degeneration, 2 separate units, one mismatch draw each} 5770 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5840 1040 0 0 {name=RPAb W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5840 1010 0 0 {name=l168 lab=vdd}
C {lab_pin.sym} 5840 1070 0 0 {name=l169 lab=psa}
C {lab_pin.sym} 5820 1040 0 0 {name=l170 lab=vss}
T {Cascodes and switches} 0 1320 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1440 0 0 {name=MCN L=0.15 W=21 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1410 0 0 {name=l171 lab=nmainx}
C {lab_pin.sym} 180 1440 0 0 {name=l172 lab=vcn}
C {lab_pin.sym} 220 1470 0 0 {name=l173 lab=nmain}
C {lab_pin.sym} 220 1440 0 0 {name=l174 lab=vss}
T {LVT for headroom} 270 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 1440 0 0 {name=MCNA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 1410 0 0 {name=l175 lab=nauxx}
C {lab_pin.sym} 740 1440 0 0 {name=l176 lab=vcn}
C {lab_pin.sym} 780 1470 0 0 {name=l177 lab=naux}
C {lab_pin.sym} 780 1440 0 0 {name=l178 lab=vss}
T {aux cascode, same density} 830 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1440 0 0 {name=MCP L=0.15 W=84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1410 0 0 {name=l179 lab=pmain}
C {lab_pin.sym} 1300 1440 0 0 {name=l180 lab=vcp}
C {lab_pin.sym} 1340 1470 0 0 {name=l181 lab=pmainx}
C {lab_pin.sym} 1340 1440 0 0 {name=l182 lab=vdd}
T {main P cascode} 1390 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1440 0 0 {name=MCPA L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1410 0 0 {name=l183 lab=paux}
C {lab_pin.sym} 1860 1440 0 0 {name=l184 lab=vcp}
C {lab_pin.sym} 1900 1470 0 0 {name=l185 lab=pauxx}
C {lab_pin.sym} 1900 1440 0 0 {name=l186 lab=vdd}
T {aux cascode, same density} 1950 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1640 0 0 {name=MSN1 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1610 0 0 {name=l187 lab=tp}
C {lab_pin.sym} 180 1640 0 0 {name=l188 lab=dnb}
C {lab_pin.sym} 220 1670 0 0 {name=l189 lab=nmainx}
C {lab_pin.sym} 220 1640 0 0 {name=l190 lab=vss}
T {triode switch, small drop} 270 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1640 0 0 {name=MSN2 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1610 0 0 {name=l191 lab=tn}
C {lab_pin.sym} 740 1640 0 0 {name=l192 lab=dn}
C {lab_pin.sym} 780 1670 0 0 {name=l193 lab=nmainx}
C {lab_pin.sym} 780 1640 0 0 {name=l194 lab=vss}
T {triode switch, small drop} 830 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1640 0 0 {name=MSP1 L=0.15 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1610 0 0 {name=l195 lab=pmainx}
C {lab_pin.sym} 1300 1640 0 0 {name=l196 lab=dp}
C {lab_pin.sym} 1340 1670 0 0 {name=l197 lab=tp}
C {lab_pin.sym} 1340 1640 0 0 {name=l198 lab=vdd}
T {wide, low Vsg} 1390 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1640 0 0 {name=MSP2 L=0.15 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1610 0 0 {name=l199 lab=pmainx}
C {lab_pin.sym} 1860 1640 0 0 {name=l200 lab=dpb}
C {lab_pin.sym} 1900 1670 0 0 {name=l201 lab=tn}
C {lab_pin.sym} 1900 1640 0 0 {name=l202 lab=vdd}
T {wide, low Vsg} 1950 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1840 0 0 {name=MSNA1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1810 0 0 {name=l203 lab=sump}
C {lab_pin.sym} 180 1840 0 0 {name=l204 lab=dnb}
C {lab_pin.sym} 220 1870 0 0 {name=l205 lab=nauxx}
C {lab_pin.sym} 220 1840 0 0 {name=l206 lab=vss}
T {aux switch} 270 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1840 0 0 {name=MSNA2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1810 0 0 {name=l207 lab=sumn}
C {lab_pin.sym} 740 1840 0 0 {name=l208 lab=dn}
C {lab_pin.sym} 780 1870 0 0 {name=l209 lab=nauxx}
C {lab_pin.sym} 780 1840 0 0 {name=l210 lab=vss}
T {aux switch} 830 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1840 0 0 {name=MSPA1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1810 0 0 {name=l211 lab=pauxx}
C {lab_pin.sym} 1300 1840 0 0 {name=l212 lab=dp}
C {lab_pin.sym} 1340 1870 0 0 {name=l213 lab=sump}
C {lab_pin.sym} 1340 1840 0 0 {name=l214 lab=vdd}
T {aux switch} 1390 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1840 0 0 {name=MSPA2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1810 0 0 {name=l215 lab=pauxx}
C {lab_pin.sym} 1860 1840 0 0 {name=l216 lab=dpb}
C {lab_pin.sym} 1900 1870 0 0 {name=l217 lab=sumn}
C {lab_pin.sym} 1900 1840 0 0 {name=l218 lab=vdd}
T {aux switch} 1950 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 2040 0 0 {name=RSUMP W=5 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2010 0 0 {name=l219 lab=tp}
C {lab_pin.sym} 200 2070 0 0 {name=l220 lab=sump}
C {lab_pin.sym} 180 2040 0 0 {name=l221 lab=vss}
T {R_sum, 181 Ohm: aux weight 0.78 at tt, 0.91 at ss} 270 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 2040 0 0 {name=RSUMN W=5 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 2010 0 0 {name=l222 lab=tn}
C {lab_pin.sym} 760 2070 0 0 {name=l223 lab=sumn}
C {lab_pin.sym} 740 2040 0 0 {name=l224 lab=vss}
T {R_sum, 181 Ohm: aux weight 0.78 at tt, 0.91 at ss} 830 2080 0 0 0.2 0.2 {}
T {Q-enhancement pair and dump} 0 2120 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2240 0 0 {name=CQ1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 2210 0 0 {name=l225 lab=tn}
C {lab_pin.sym} 200 2270 0 0 {name=l226 lab=qg1}
T {gates above tank CM, tail room} 270 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 2240 0 0 {name=CQ2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 2210 0 0 {name=l227 lab=tp}
C {lab_pin.sym} 760 2270 0 0 {name=l228 lab=qg2}
T {gates above tank CM, tail room} 830 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 2240 0 0 {name=RQB1 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 2210 0 0 {name=l229 lab=ibias}
C {lab_pin.sym} 1320 2270 0 0 {name=l230 lab=qg1}
C {lab_pin.sym} 1300 2240 0 0 {name=l231 lab=vss}
T {gate DC, light tank load} 1390 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 2240 0 0 {name=RQB2 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 2210 0 0 {name=l232 lab=ibias}
C {lab_pin.sym} 1880 2270 0 0 {name=l233 lab=qg2}
C {lab_pin.sym} 1860 2240 0 0 {name=l234 lab=vss}
T {gate DC, light tank load} 1950 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2440 0 0 {name=MQ1 L=0.15 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2410 0 0 {name=l235 lab=tp}
C {lab_pin.sym} 180 2440 0 0 {name=l236 lab=qg1}
C {lab_pin.sym} 220 2470 0 0 {name=l237 lab=qs1}
C {lab_pin.sym} 220 2440 0 0 {name=l238 lab=vss}
T {LVT, wide for gm at 0.6 mA} 270 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 2440 0 0 {name=MQ2 L=0.15 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 2410 0 0 {name=l239 lab=tn}
C {lab_pin.sym} 740 2440 0 0 {name=l240 lab=qg2}
C {lab_pin.sym} 780 2470 0 0 {name=l241 lab=qs2}
C {lab_pin.sym} 780 2440 0 0 {name=l242 lab=vss}
T {LVT, wide for gm at 0.6 mA} 830 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 2440 0 0 {name=RQ1 W=10 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 2410 0 0 {name=l243 lab=qs1}
C {lab_pin.sym} 1320 2470 0 0 {name=l244 lab=tail}
C {lab_pin.sym} 1300 2440 0 0 {name=l245 lab=vss}
T {degeneration for linear G} 1390 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 2440 0 0 {name=RQ2 W=10 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 2410 0 0 {name=l246 lab=qs2}
C {lab_pin.sym} 1880 2470 0 0 {name=l247 lab=tail}
C {lab_pin.sym} 1860 2440 0 0 {name=l248 lab=vss}
T {degeneration for linear G} 1950 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2640 0 0 {name=MDU1 L=0.15 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2610 0 0 {name=l249 lab=tp}
C {lab_pin.sym} 180 2640 0 0 {name=l250 lab=ibias}
C {lab_pin.sym} 220 2670 0 0 {name=l251 lab=ds1}
C {lab_pin.sym} 220 2640 0 0 {name=l252 lab=vss}
T {dump, gate on bias, no feedback} 270 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 2640 0 0 {name=MDU2 L=0.15 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 2610 0 0 {name=l253 lab=tn}
C {lab_pin.sym} 740 2640 0 0 {name=l254 lab=ibias}
C {lab_pin.sym} 780 2670 0 0 {name=l255 lab=ds2}
C {lab_pin.sym} 780 2640 0 0 {name=l256 lab=vss}
T {dump, gate on bias, no feedback} 830 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 2640 0 0 {name=RDU1 W=10 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 2610 0 0 {name=l257 lab=ds1}
C {lab_pin.sym} 1320 2670 0 0 {name=l258 lab=dump}
C {lab_pin.sym} 1300 2640 0 0 {name=l259 lab=vss}
T {as RQ1, dump node tracks tail} 1390 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 2640 0 0 {name=RDU2 W=10 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 2610 0 0 {name=l260 lab=ds2}
C {lab_pin.sym} 1880 2670 0 0 {name=l261 lab=dump}
C {lab_pin.sym} 1860 2640 0 0 {name=l262 lab=vss}
T {as RQ2, dump node tracks tail} 1950 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2840 0 0 {name=CDV model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 2810 0 0 {name=l263 lab=ibias}
C {lab_pin.sym} 200 2870 0 0 {name=l264 lab=vss}
T {holds gate bias at RF} 270 2880 0 0 0.2 0.2 {}
T {Power-up switches across the gate resistors} 0 2920 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3040 0 0 {name=MPU1 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3010 0 0 {name=l265 lab=qg1}
C {lab_pin.sym} 180 3040 0 0 {name=l266 lab=pub}
C {lab_pin.sym} 220 3070 0 0 {name=l267 lab=ibias}
C {lab_pin.sym} 220 3040 0 0 {name=l268 lab=vdd}
T {charges CQ1 at power-up} 270 3080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 3040 0 0 {name=MNU1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 3010 0 0 {name=l269 lab=qg1}
C {lab_pin.sym} 740 3040 0 0 {name=l270 lab=pu}
C {lab_pin.sym} 780 3070 0 0 {name=l271 lab=ibias}
C {lab_pin.sym} 780 3040 0 0 {name=l272 lab=vss}
T {charges CQ1 at power-up} 830 3080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 3040 0 0 {name=MPU2 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 3010 0 0 {name=l273 lab=qg2}
C {lab_pin.sym} 1300 3040 0 0 {name=l274 lab=pub}
C {lab_pin.sym} 1340 3070 0 0 {name=l275 lab=ibias}
C {lab_pin.sym} 1340 3040 0 0 {name=l276 lab=vdd}
T {charges CQ2 at power-up} 1390 3080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 3040 0 0 {name=MNU2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 3010 0 0 {name=l277 lab=qg2}
C {lab_pin.sym} 1860 3040 0 0 {name=l278 lab=pu}
C {lab_pin.sym} 1900 3070 0 0 {name=l279 lab=ibias}
C {lab_pin.sym} 1900 3040 0 0 {name=l280 lab=vss}
T {charges CQ2 at power-up} 1950 3080 0 0 0.2 0.2 {}
