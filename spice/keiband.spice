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

.subckt dithergen clk pu dout ditp ditn vdd vss
* The taps and the feedback are wiring: the dither sums stages 1, 3 and 7 at 4:2:1, and d1 = s17 xor s14 (x^17 + x^14 + 1).
* Each stage feeds the next from qs, so q and qb carry only the dither resistors (and the feedback's gates).
xnet clk pu dout s17 q17b s14 q14b q1 q1b q3 q3b q7 q7b ck ckb set setb d1 ditp ditn vdd vss dither
xr1 d1 ck ckb set setb q1 q1b s1 vdd vss dff
xr2 s1 ck ckb set setb q2 q2b s2 vdd vss dff
xr3 s2 ck ckb set setb q3 q3b s3 vdd vss dff
xr4 s3 ck ckb set setb q4 q4b s4 vdd vss dff
xr5 s4 ck ckb set setb q5 q5b s5 vdd vss dff
xr6 s5 ck ckb set setb q6 q6b s6 vdd vss dff
xr7 s6 ck ckb set setb q7 q7b s7 vdd vss dff
xr8 s7 ck ckb set setb q8 q8b s8 vdd vss dff
xr9 s8 ck ckb set setb q9 q9b s9 vdd vss dff
xr10 s9 ck ckb set setb q10 q10b s10 vdd vss dff
xr11 s10 ck ckb set setb q11 q11b s11 vdd vss dff
xr12 s11 ck ckb set setb q12 q12b s12 vdd vss dff
xr13 s12 ck ckb set setb q13 q13b s13 vdd vss dff
xr14 s13 ck ckb set setb q14 q14b s14 vdd vss dff
xr15 s14 ck ckb set setb q15 q15b s15 vdd vss dff
xr16 s15 ck ckb set setb q16 q16b s16 vdd vss dff
xr17 s16 ck ckb set setb q17 q17b s17 vdd vss dff

* wire loads: clocks and preset run along the register, taps out to the dither resistors, 14 and 17 back to the feedback
cwck ck vss 20f
cwckb ckb vss 20f
cwset set vss 15f
cwsetb setb vss 15f
cwd1 d1 vss 3f
cws1 s1 vss 2f
cws2 s2 vss 2f
cws3 s3 vss 2f
cws4 s4 vss 2f
cws5 s5 vss 2f
cws6 s6 vss 2f
cws7 s7 vss 2f
cws8 s8 vss 2f
cws9 s9 vss 2f
cws10 s10 vss 2f
cws11 s11 vss 2f
cws12 s12 vss 2f
cws13 s13 vss 2f
cws14 s14 vss 5f
cws15 s15 vss 2f
cws16 s16 vss 2f
cws17 s17 vss 5f
cwq1 q1 vss 5f
cwq3 q3 vss 5f
cwq7 q7 vss 5f
cwq1b q1b vss 5f
cwq3b q3b vss 5f
cwq7b q7b vss 5f
cwq14b q14b vss 5f
cwq17b q17b vss 5f
.ends dithergen

.subckt keiband_loop vdd vss clk p_trim0 p_trim1 p_trim2 p_trim3 sump sumn dn dnb dp dpb
+ ibias_l1 ibias_l2 ibias_l3 ibias_l4 dout clkout
xclk clk p_trim0 p_trim1 p_trim2 p_trim3 clks clkl clklb clkout vdd vss clkbuf
xsa sump sumn ditp ditn clks sap san vdd vss strongarm
* The loop's own power-up pulse presets the dither register, so the front keeps its ports.
xpor pu pub vdd vss por
* The low-pass of the decisions takes dout, so it sees them as the pin does.
xdit clk pu dout ditp ditn vdd vss dithergen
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
cwditp ditp vss 10f
cwditn ditn vss 10f
cwpu pu vss 3f
cwdout dout vss 5f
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
