v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=sinp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=sinn}
C {opin.sym} -400 80 0 0 {name=p3 lab=vgn}
C {opin.sym} -400 120 0 0 {name=p4 lab=vgp}
C {opin.sym} -400 160 0 0 {name=p5 lab=vcn}
C {opin.sym} -400 200 0 0 {name=p6 lab=vcp}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {Reference, Vt step between nfet and LVT over RS} 0 120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=MR1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=l1 lab=nx}
C {lab_pin.sym} 180 240 0 0 {name=l2 lab=nx}
C {lab_pin.sym} 220 270 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 240 0 0 {name=l4 lab=vss}
T {nfet side of the Vt step} 270 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 240 0 0 {name=MR2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 210 0 0 {name=l5 lab=nz}
C {lab_pin.sym} 740 240 0 0 {name=l6 lab=nx}
C {lab_pin.sym} 780 270 0 0 {name=l7 lab=nrs}
C {lab_pin.sym} 780 240 0 0 {name=l8 lab=vss}
T {LVT copy of MR1, I RS is the Vt step} 830 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 240 0 0 {name=RS W=1 L=24.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 210 0 0 {name=l9 lab=nrs}
C {lab_pin.sym} 1320 270 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 1300 240 0 0 {name=l11 lab=vss}
T {sets 11 uA} 1390 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 240 0 0 {name=MP1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 210 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 1860 240 0 0 {name=l13 lab=nz}
C {lab_pin.sym} 1900 270 0 0 {name=l14 lab=nz}
C {lab_pin.sym} 1900 240 0 0 {name=l15 lab=vdd}
T {mirror diode} 1950 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 440 0 0 {name=MP2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 410 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 180 440 0 0 {name=l17 lab=nz}
C {lab_pin.sym} 220 470 0 0 {name=l18 lab=nx}
C {lab_pin.sym} 220 440 0 0 {name=l19 lab=vdd}
T {feeds MR1} 270 480 0 0 0.2 0.2 {}
T {Start-up, off once nx is up} 0 760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 880 0 0 {name=MSU1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 850 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 180 880 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 220 910 0 0 {name=l22 lab=su}
C {lab_pin.sym} 220 880 0 0 {name=l23 lab=vdd}
T {weak pull-up, 0.5 uA} 270 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 880 0 0 {name=CSU model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 850 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 760 910 0 0 {name=l25 lab=su}
T {lifts su with the supply ramp} 830 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 880 0 0 {name=MSU2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 850 0 0 {name=l26 lab=su}
C {lab_pin.sym} 1300 880 0 0 {name=l27 lab=nx}
C {lab_pin.sym} 1340 910 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1340 880 0 0 {name=l29 lab=vss}
T {releases once nx is up} 1390 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 880 0 0 {name=MSU3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 850 0 0 {name=l30 lab=nz}
C {lab_pin.sym} 1860 880 0 0 {name=l31 lab=su}
C {lab_pin.sym} 1900 910 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1900 880 0 0 {name=l33 lab=vss}
T {turns the mirror on} 1950 920 0 0 0.2 0.2 {}
T {P gate level: three replica fingers carry 12.5 uA mean each with the sine} 0 1200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1320 0 0 {name=MN3 L=1 W=26.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1290 0 0 {name=l34 lab=na}
C {lab_pin.sym} 180 1320 0 0 {name=l35 lab=nx}
C {lab_pin.sym} 220 1350 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 220 1320 0 0 {name=l37 lab=vss}
T {37 uA out of the replica} 270 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1320 0 0 {name=MRP1 L=0.75 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1290 0 0 {name=l38 lab=pr1}
C {lab_pin.sym} 740 1320 0 0 {name=l39 lab=vgp}
C {lab_pin.sym} 780 1350 0 0 {name=l40 lab=pc1}
C {lab_pin.sym} 780 1320 0 0 {name=l41 lab=vdd}
T {three DAC fingers, loop gm for a fast start} 830 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1320 0 0 {name=MRCP1 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1290 0 0 {name=l42 lab=pc1}
C {lab_pin.sym} 1300 1320 0 0 {name=l43 lab=vcp}
C {lab_pin.sym} 1340 1350 0 0 {name=l44 lab=na}
C {lab_pin.sym} 1340 1320 0 0 {name=l45 lab=vdd}
T {same Vds as the array} 1390 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 1320 0 0 {name=RRP1 W=1 L=38 model=res_high_po spiceprefix=X mult=3}
C {lab_pin.sym} 1880 1290 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1880 1350 0 0 {name=l47 lab=pr1}
C {lab_pin.sym} 1860 1320 0 0 {name=l48 lab=vss}
T {three DAC units} 1950 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1520 0 0 {name=RBP W=1 L=2.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1490 0 0 {name=l49 lab=na}
C {lab_pin.sym} 200 1550 0 0 {name=l50 lab=vgp}
C {lab_pin.sym} 180 1520 0 0 {name=l51 lab=vss}
T {DC path, far above the MIM at fs} 270 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 1520 0 0 {name=CCP model=cap_mim_m3_1 W=47 L=47 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 1490 0 0 {name=l52 lab=sinn}
C {lab_pin.sym} 760 1550 0 0 {name=l53 lab=vgp}
T {sine onto P gates, sized for equal P and N fundamentals} 830 1560 0 0 0.2 0.2 {}
T {N gate level: N replica matches P replica with the sine} 0 1840 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1960 0 0 {name=MRP L=0.75 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1930 0 0 {name=l54 lab=pr}
C {lab_pin.sym} 180 1960 0 0 {name=l55 lab=vgp}
C {lab_pin.sym} 220 1990 0 0 {name=l56 lab=pc2}
C {lab_pin.sym} 220 1960 0 0 {name=l57 lab=vdd}
T {four DAC fingers} 270 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 1960 0 0 {name=RRP W=1 L=38 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 760 1930 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 760 1990 0 0 {name=l59 lab=pr}
C {lab_pin.sym} 740 1960 0 0 {name=l60 lab=vss}
T {four DAC units} 830 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1960 0 0 {name=MRCP L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1930 0 0 {name=l61 lab=pc2}
C {lab_pin.sym} 1300 1960 0 0 {name=l62 lab=vcp}
C {lab_pin.sym} 1340 1990 0 0 {name=l63 lab=pcx}
C {lab_pin.sym} 1340 1960 0 0 {name=l64 lab=vdd}
T {same Vds as the array} 1390 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1960 0 0 {name=MRSP L=0.15 W=9.14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1930 0 0 {name=l65 lab=pcx}
C {lab_pin.sym} 1860 1960 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1900 1990 0 0 {name=l67 lab=nb}
C {lab_pin.sym} 1900 1960 0 0 {name=l68 lab=vdd}
T {copy of the closed P switch} 1950 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2160 0 0 {name=MRCN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2130 0 0 {name=l69 lab=nb}
C {lab_pin.sym} 180 2160 0 0 {name=l70 lab=vcn}
C {lab_pin.sym} 220 2190 0 0 {name=l71 lab=nc2}
C {lab_pin.sym} 220 2160 0 0 {name=l72 lab=vss}
T {same Vds as the array} 270 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 2160 0 0 {name=MRN2 L=1 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2130 0 0 {name=l73 lab=nc2}
C {lab_pin.sym} 740 2160 0 0 {name=l74 lab=vgn}
C {lab_pin.sym} 780 2190 0 0 {name=l75 lab=nr2}
C {lab_pin.sym} 780 2160 0 0 {name=l76 lab=vss}
T {four DAC fingers, set by P} 830 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 2160 0 0 {name=RRN2 W=1 L=38 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 1320 2130 0 0 {name=l77 lab=nr2}
C {lab_pin.sym} 1320 2190 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1300 2160 0 0 {name=l79 lab=vss}
T {four DAC units} 1390 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 2160 0 0 {name=RBN W=1 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 2130 0 0 {name=l80 lab=nb}
C {lab_pin.sym} 1880 2190 0 0 {name=l81 lab=vgn}
C {lab_pin.sym} 1860 2160 0 0 {name=l82 lab=vss}
T {DC path, far above the MIM at fs} 1950 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2360 0 0 {name=CCN model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 2330 0 0 {name=l83 lab=sinp}
C {lab_pin.sym} 200 2390 0 0 {name=l84 lab=vgn}
T {sine onto N gates} 270 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 2360 0 0 {name=CB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 2330 0 0 {name=l85 lab=nb}
C {lab_pin.sym} 760 2390 0 0 {name=l86 lab=vss}
T {holds the chain node at fs} 830 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 2360 0 0 {name=MPRE L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 2330 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1300 2360 0 0 {name=l88 lab=vcn}
C {lab_pin.sym} 1340 2390 0 0 {name=l89 lab=nb}
C {lab_pin.sym} 1340 2360 0 0 {name=l90 lab=vss}
T {lifts vgn at power-up, off in use} 1390 2400 0 0 0.2 0.2 {}
T {Cascode levels} 0 2680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2800 0 0 {name=MP4 L=1 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2770 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 180 2800 0 0 {name=l92 lab=nz}
C {lab_pin.sym} 220 2830 0 0 {name=l93 lab=vcn}
C {lab_pin.sym} 220 2800 0 0 {name=l94 lab=vdd}
T {6 uA} 270 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 2800 0 0 {name=MNC L=2.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2770 0 0 {name=l95 lab=vcn0}
C {lab_pin.sym} 740 2800 0 0 {name=l96 lab=vcn0}
C {lab_pin.sym} 780 2830 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 780 2800 0 0 {name=l98 lab=vss}
T {long, vcn near nmain + Vgs} 830 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 2800 0 0 {name=CVCN model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 2770 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1320 2830 0 0 {name=l100 lab=vcn}
T {cascode gate at RF, starts high} 1390 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2800 0 0 {name=MN5 L=1 W=5.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 2770 0 0 {name=l101 lab=vcp}
C {lab_pin.sym} 1860 2800 0 0 {name=l102 lab=nx}
C {lab_pin.sym} 1900 2830 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1900 2800 0 0 {name=l104 lab=vss}
T {7.7 uA} 1950 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3000 0 0 {name=MPC L=1.5 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2970 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 180 3000 0 0 {name=l106 lab=vcp0}
C {lab_pin.sym} 220 3030 0 0 {name=l107 lab=vcp0}
C {lab_pin.sym} 220 3000 0 0 {name=l108 lab=vdd}
T {vcp tracks the P switch level} 270 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 3000 0 0 {name=CVCP model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 2970 0 0 {name=l109 lab=vcp}
C {lab_pin.sym} 760 3030 0 0 {name=l110 lab=vss}
T {cascode gate at RF, starts low} 830 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 3000 0 0 {name=RCN W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 2970 0 0 {name=l111 lab=vcn}
C {lab_pin.sym} 1320 3030 0 0 {name=l112 lab=vcn0}
C {lab_pin.sym} 1300 3000 0 0 {name=l113 lab=vss}
T {0.2 V over the diode: N units out of triode at the peak} 1390 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 3000 0 0 {name=RCP W=1 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 2970 0 0 {name=l114 lab=vcp0}
C {lab_pin.sym} 1880 3030 0 0 {name=l115 lab=vcp}
C {lab_pin.sym} 1860 3000 0 0 {name=l116 lab=vss}
T {0.12 V under the diode, the same for P} 1950 3040 0 0 0.2 0.2 {}
