* Tank common-mode loop: return ratio at the coil centre tap
.include ../spice/coil.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/gm_in.spice
.include ../build/xschem/captrim.spice
.include ../build/xschem/tankcm.spice
.include ../build/xschem/core.spice
.include ../build/xschem/qtrim.spice
.include ../build/xschem/dacbias.spice
.param vdd=1.8
.options num_threads=1

vdd vdd 0 {vdd}

* references
xbias ibgm ibq ibcm ibl1 ibl2 ibl3 ibl4 vdd 0 bias
xl1 ibl1 ibl1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xl2 ibl2 ibl2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xl3 ibl3 ibl3 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xl4 ibl4 ibl4 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
vsinp sinp_s 0 0
vsinn sinn_s 0 0
rsinp sinp_s sinp 50
rsinn sinn_s sinn 50
xdacbias sinp sinn vgn vgp vcn vcp vdd 0 dacbias

* tank: coil, trim bank, input stage, loads, core
x1 tp tn lctc coil
vf0 f_trim0 0 {vdd}
vf1 f_trim1 0 0
vf2 f_trim2 0 0
vf3 f_trim3 0 {vdd}
vf4 f_trim4 0 {vdd}
vf5 f_trim5 0 0
xtrim tp tn f_trim0 f_trim1 f_trim2 f_trim3 f_trim4 f_trim5 vdd 0 captrim
vin inp_s 0 0
vinb inn_s 0 0
rin inp_s inp 50
rinb inn_s inn 50
xgm inp inn tp tn ibgm vdd 0 gm_in
xcm tp tn lcts ibcm vdd 0 tankcm

* DAC held in one state, decision pins through 100 Ohm
vdn dn_s 0 {vdd}
vdnb dnb_s 0 0
vdp dp_s 0 0
vdpb dpb_s 0 {vdd}
rdn dn_s dn 100
rdnb dnb_s dnb 100
rdp dp_s dp 100
rdpb dpb_s dpb 100
vq0 q0_s 0 0
vq1 q1_s 0 0
vq2 q2_s 0 0
vq3 q3_s 0 0
vq4 q4_s 0 0
vq5 q5_s 0 0
vq6 q6_s 0 0
rq0 q0_s q_trim0 100
rq1 q1_s q_trim1 100
rq2 q2_s q_trim2 100
rq3 q3_s q_trim3 100
rq4 q4_s q_trim4 100
rq5 q5_s q_trim5 100
rq6 q6_s q_trim6 100
xcore tp tn sump sumn vgn vgp vcn vcp dn dnb dp dpb tail dump pu pub ibq vdd 0 core
xqtrim tail dump q_trim0 q_trim1 q_trim2 q_trim3 q_trim4 q_trim5 q_trim6 ibq vdd 0 qtrim
* power-up switches open, as after the power-up pulse
vpu pu 0 0
vpub pub 0 {vdd}

* comparator input pair as load on the sum nodes
vsat sat 0 0.3
xsa1 sat sump sat 0 sky130_fd_pr__nfet_01v8_lvt L=0.25 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1 m=1
xsa2 sat sumn sat 0 sky130_fd_pr__nfet_01v8_lvt L=0.25 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1 m=1

* loop broken at the sense input: series voltage and shunt current injection
vinj lcts lctc dc 0 ac 0
iinj 0 lcts dc 0 ac 0

.control
set noaskquit
op
let vh = v(vdd)
set vh = $&vh
foreach code 0 127
  if $code = 127
    alter vq0 dc=$vh
    alter vq1 dc=$vh
    alter vq2 dc=$vh
    alter vq3 dc=$vh
    alter vq4 dc=$vh
    alter vq5 dc=$vh
    alter vq6 dc=$vh
  end
  op
  let vcm_v = (v(tp) + v(tn))/2
  let vcm_err_mv = 1e3 * (vcm_v - v(vdd)/2)
  print vcm_v vcm_err_mv

  alter vinj acmag=1
  alter iinj acmag=0
  ac dec 20 1e4 1e10
  let tv = -v(lctc)/v(lcts)
  set vplot = $curplot

  alter vinj acmag=0
  alter iinj acmag=1
  ac dec 20 1e4 1e10
  let ti = i(vinj)/(1 - i(vinj))
  let tv = {$vplot}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tmag=1 fall=1
  meas ac ph_ugf find tph at=ugf
  let pm_deg = 180 + ph_ugf
  let ugf_mhz = ugf/1e6
  let t_dc_db = 20*log10(tmag[0])
  print pm_deg ugf_mhz t_dc_db
end
.endc
.end
