powerup: the analog front from a 10 ns supply ramp, all nodes at zero
.include ../spice/keiband.spice
.include ../spice/coil.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/gm_in.spice
.include ../build/xschem/core.spice
.include ../build/xschem/qtrim.spice
.include ../build/xschem/por.spice
.include ../build/xschem/dacbias.spice
.include ../build/xschem/captrim.spice
.include ../build/xschem/tankcm.spice

vsupply vdd 0 pwl(0 0 10n {vdd})
vground vss 0 0

* DAC sine through 50 Ohm, input pins terminated
vsinp sinp_src 0 sin({vdd/2} 0.3 576meg 0 0 90)
rsinp sinp_src sinp 50
vsinn sinn_src 0 sin({vdd/2} -0.3 576meg 0 0 90)
rsinn sinn_src sinn 50
rinp inp 0 50
rinn inn 0 50

* trim at mid codes, DAC held at d = 1 as the supply comes up
vf0 f_trim0 0 0
vf1 f_trim1 0 0
vf2 f_trim2 0 0
vf3 f_trim3 0 0
vf4 f_trim4 0 0
vf5 f_trim5 0 pwl(0 0 10n {vdd})
vq0 q_trim0 0 pwl(0 0 10n {vdd})
vq1 q_trim1 0 0
vq2 q_trim2 0 0
vq3 q_trim3 0 0
vq4 q_trim4 0 pwl(0 0 10n {vdd})
vq5 q_trim5 0 pwl(0 0 10n {vdd})
vq6 q_trim6 0 0
vdn dn 0 pwl(0 0 10n {vdd})
vdnb dnb 0 0
vdp dp 0 0
vdpb dpb 0 pwl(0 0 10n {vdd})

xfront vdd vss inp inn lp ln lct sinp sinn sump sumn dn dnb dp dpb
+ f_trim0 f_trim1 f_trim2 f_trim3 f_trim4 f_trim5 q_trim0 q_trim1 q_trim2 q_trim3 q_trim4 q_trim5 q_trim6
+ ibias_l1 ibias_l2 ibias_l3 ibias_l4 keiband_front
xcoil lp ln lct coil

* latch bias inputs: a diode NMOS each, as in the latches
xd1 ibias_l1 ibias_l1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 ibias_l2 ibias_l2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 ibias_l3 ibias_l3 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4 ibias_l4 ibias_l4 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save v(lct) v(xfront.vcn) v(xfront.vcp) v(xfront.vgn) v(xfront.vgp) v(xfront.ibias_gm) v(xfront.ibias_q) v(xfront.xcore.qg1)
* 2 us, so that a drift as slow as the pair gate resistors (about 0.8 us) does not end inside the last 100 ns
tran 20p 2u 0 50p
linearize v(lct) v(xfront.vcn) v(xfront.vcp) v(xfront.vgn) v(xfront.vgp) v(xfront.ibias_gm) v(xfront.ibias_q) v(xfront.xcore.qg1)
wrdata powerup.txt v(lct) v(xfront.vcn) v(xfront.vcp) v(xfront.vgn) v(xfront.vgp) v(xfront.ibias_gm) v(xfront.ibias_q) v(xfront.xcore.qg1)
.endc
.end
