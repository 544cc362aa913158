* keiband top level: the analog front (tank, DAC, references) and the loop (clocks, comparator, latches)
* Each net between blocks carries an estimated wire load. No kit device models a wire's capacitance,
* so these are plain capacitors to vss; the values are estimates for the planned floorplan.

.subckt keiband_front vdd vss inp inn lp ln lct sinp sinn sump sumn dn dnb dp dpb
+ f_trim0 f_trim1 f_trim2 f_trim3 f_trim4 f_trim5 q_trim0 q_trim1 q_trim2 q_trim3 q_trim4 q_trim5 q_trim6
+ ibias_l1 ibias_l2 ibias_l3 ibias_l4
xbias ibias_gm ibias_q ibias_cm ibias_l1 ibias_l2 ibias_l3 ibias_l4 vdd vss bias
xgm inp inn lp ln ibias_gm vdd vss gm_in
xcore lp ln sump sumn vgn vgp vcn vcp dn dnb dp dpb tail dump pu pub ibias_q vdd vss core
xqtrim tail dump q_trim0 q_trim1 q_trim2 q_trim3 q_trim4 q_trim5 q_trim6 ibias_q vdd vss qtrim
xpor pu pub vdd vss por
xdacbias sinp sinn vgn vgp vcn vcp vdd vss dacbias
xcap lp ln f_trim0 f_trim1 f_trim2 f_trim3 f_trim4 f_trim5 vdd vss captrim
xcm lp ln lct ibias_cm vdd vss tankcm

* wire loads: tank rails run past every block and out to the pads
cwlp lp vss 60f
cwln ln vss 60f
cwsump sump vss 5f
cwsumn sumn vss 5f
cwvgn vgn vss 15f
cwvgp vgp vss 15f
cwvcn vcn vss 10f
cwvcp vcp vss 10f
cwbgm ibias_gm vss 10f
cwbq ibias_q vss 10f
cwbcm ibias_cm vss 10f
cwtail tail vss 20f
cwdump dump vss 20f
cwpu pu vss 5f
cwpub pub vss 5f
.ends keiband_front

.subckt keiband_loop vdd vss clk p_trim0 p_trim1 p_trim2 p_trim3 sump sumn dn dnb dp dpb
+ ibias_l1 ibias_l2 ibias_l3 ibias_l4 dout clkout
xclk clk p_trim0 p_trim1 p_trim2 p_trim3 clks clkl clklb clkout vdd vss clkbuf
xsa sump sumn clks sap san vdd vss strongarm
xl1 sap san q1 q1b clkl clklb ibias_l1 vdd vss cmlatch
xl2 q1 q1b q2 q2b clklb clkl ibias_l2 vdd vss cmlatch
xl3 q2 q2b q3 q3b clkl clklb ibias_l3 vdd vss cmlatch
xl4 q3 q3b q4 q4b clklb clkl ibias_l4 vdd vss cmlatch
* The DAC follows the decision: sump above sumn pushes current into lp, as the FIRDAC coefficients ask.
xsw q4 q4b dn dnb dp dpb vdd vss swdrv
xout q2 q2b dout vdd vss outbuf

* wire loads: clocks fan out to five blocks, data runs block to block
cwclks clks vss 10f
cwclkl clkl vss 25f
cwclklb clklb vss 25f
cwsap sap vss 5f
cwsan san vss 5f
cwq1 q1 vss 5f
cwq1b q1b vss 5f
cwq2 q2 vss 8f
cwq2b q2b vss 8f
cwq3 q3 vss 5f
cwq3b q3b vss 5f
cwq4 q4 vss 5f
cwq4b q4b vss 5f
cwdn dn vss 10f
cwdnb dnb vss 10f
cwdp dp vss 10f
cwdpb dpb vss 10f
cwbl1 ibias_l1 vss 10f
cwbl2 ibias_l2 vss 10f
cwbl3 ibias_l3 vss 10f
cwbl4 ibias_l4 vss 10f
.ends keiband_loop

.subckt keiband vdd vss inp inn lp ln lct clk sinp sinn
+ f_trim0 f_trim1 f_trim2 f_trim3 f_trim4 f_trim5 q_trim0 q_trim1 q_trim2 q_trim3 q_trim4 q_trim5 q_trim6
+ p_trim0 p_trim1 p_trim2 p_trim3 dout clkout
xfront vdd vss inp inn lp ln lct sinp sinn sump sumn dn dnb dp dpb
+ f_trim0 f_trim1 f_trim2 f_trim3 f_trim4 f_trim5 q_trim0 q_trim1 q_trim2 q_trim3 q_trim4 q_trim5 q_trim6
+ ibias_l1 ibias_l2 ibias_l3 ibias_l4 keiband_front
xloop vdd vss clk p_trim0 p_trim1 p_trim2 p_trim3 sump sumn dn dnb dp dpb
+ ibias_l1 ibias_l2 ibias_l3 ibias_l4 dout clkout keiband_loop
.ends keiband
