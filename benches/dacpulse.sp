dacpulse: DAC and its bias, 1010 pulses, 4 periods after settling
.include ../build/xschem/core.spice
.include ../build/xschem/qtrim.spice
.include ../build/xschem/dacbias.spice
.options num_threads=1
* vdd comes from the corner, whose parameters signoff places after the deck; the 1.8 V here is a default for runs by hand
.param vdd=1.8
.param per=1.7361111n vsine=0.3 lead=250p

* The bench clock rises through vdd/2 at every nT. The sine peaks a little earlier, at nT - lead,
* so that the delayed current pulse for the decision held over [nT - T/2, nT + T/2] is centred on nT.

* supplies
vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}

* sine through 50 Ohm each side, starting at its mean so the coupling MIMs start uncharged
vsp sp 0 sin({vdd/2} {vsine} 576e6 {0.75*per-lead} 0 0)
vsn sn 0 sin({vdd/2} {vsine} 576e6 {0.75*per-lead} 0 180)
rsp sp sinp 50
rsn sn sinn 50
xbias sinp sinn vgn vgp vcn vcp vddb 0 dacbias

* tank and sum nodes held at vdd/2 through ammeters
vcm cm 0 {vdd/2}
vtp cm tp 0
vtn cm tn 0
vsump cm sump 0
vsumn cm sumn 0

* switch gates, 1010 from t = 0, switching at nT + T/2 with 40 ps edges
* The NMOS pair crosses high and the PMOS pair low, both at the switching instant.
vdn dn0 0 pulse({vdd} 0 {per/2-10p} 40p 40p {per-60p} {2*per})
vdnb dnb0 0 pulse(0 {vdd} {per/2-30p} 40p 40p {per-20p} {2*per})
vdp dp0 0 pulse(0 {vdd} {per/2-10p} 40p 40p {per-60p} {2*per})
vdpb dpb0 0 pulse({vdd} 0 {per/2-30p} 40p 40p {per-20p} {2*per})
rdn dn0 dn 20
rdnb dnb0 dnb 20
rdp dp0 dp 20
rdpb dpb0 dpb 20

* Q pair unbiased and trim at code 49, the tt working code
iib vdd ibias 0
rib ibias 0 1g
vq0 q_trim0 0 {vdd}
vq1 q_trim1 0 0
vq2 q_trim2 0 0
vq3 q_trim3 0 0
vq4 q_trim4 0 {vdd}
vq5 q_trim5 0 {vdd}
vq6 q_trim6 0 0

xcore tp tn sump sumn vgn vgp vcn vcp dn dnb dp dpb tail dump pu pub ibias vdd 0 core
xqtrim tail dump q_trim0 q_trim1 q_trim2 q_trim3 q_trim4 q_trim5 q_trim6 ibias vdd 0 qtrim
* power-up switches open, as after the power-up pulse
vpu pu 0 0
vpub pub 0 {vdd}

.control
save i(vtp) i(vtn) i(vsump) i(vsumn) i(vsupb) v(vgn) v(vgp)
let per = 1.7361111e-9
* vgn settles from the operating point with a time constant of about 35 ns (tt); 200 ns leave it within
* 0.05 mV of its final level. A 20 ps step limit (86 points a period) moved one mismatch sample's
* pn_charge_pct by 0.05 % against 10 ps, less than moving the four read periods does (up to 0.37 %).
tran 1p 215n 200n 20p
linearize i(vtp) i(vtn) i(vsump) i(vsumn) i(vsupb)
let w0 = 2 * pi * 432e6
let ws = 2 * pi * 576e6
let q = vector(4)
let qa = vector(4)
let pk = vector(4)
let tc = vector(4)
let fw = vector(4)

* pulses centred on 116T to 119T; odd ones are negative at tp
foreach k 0 1 2 3
  let n = 116 + $k
  let sgn = 1 - 2 * ($k % 2)
  let win = (time ge (n - 0.5) * per) * (time lt (n + 0.5) * per)
  let ip = -sgn * i(vtp) * win
  let ia = -sgn * i(vsump) * win
  let qk = mean(ip) * length(ip) * 1e-12
  let q[$k] = qk
  let qa[$k] = mean(ia) * length(ia) * 1e-12
  let mid = (time ge (n - 0.35) * per) * (time lt (n + 0.35) * per)
  let pk[$k] = vecmax(ip * mid) * per / qk
  let tck = mean(ip * time) * length(ip) * 1e-12 / qk
  let tc[$k] = (tck - n * per) * 1e12
  let fw[$k] = mean(ip * cos(w0 * (time - tck))) * length(ip) * 1e-12 / qk
end

* Each source's own current over 116T to 123T: the P source feeds tp in even periods and tn in odd
* ones, the N source the other node. Its amplitude is the fundamental at fs, which the pulse charge
* does not see, because the reference sets the mean current alone.
let cycle = floor(time / per + 0.5)
let odd = 2 * (cycle / 2 - floor(cycle / 2))
let win8 = (time ge 115.5 * per) * (time lt 123.5 * per)
let ip8 = -(i(vtp) * (1 - odd) + i(vtn) * odd) * win8
let in8 = (i(vtn) * (1 - odd) + i(vtp) * odd) * win8
let ipa8 = -(i(vsump) * (1 - odd) + i(vsumn) * odd) * win8
let ina8 = (i(vsumn) * (1 - odd) + i(vsump) * odd) * win8
let scale = 2 * length(time) * 1e-12 / (8 * per)
define fundamental(x) scale * sqrt(mean(x * cos(ws * time))^2 + mean(x * sin(ws * time))^2)
let fund_p = fundamental(ip8)
let fund_n = fundamental(in8)
let fund_pa = fundamental(ipa8)
let fund_na = fundamental(ina8)

let pn_mismatch_pct = 100 * (fund_p - fund_n) / ((fund_p + fund_n) / 2)
let pn_aux_pct = 100 * (fund_pa - fund_na) / ((fund_pa + fund_na) / 2)
let fund_p_ua = 1e6 * fund_p
let fund_n_ua = 1e6 * fund_n
let qp = (q[0] + q[2]) / 2
let qn = (q[1] + q[3]) / 2
let pn_charge_pct = 100 * (qp - qn) / ((qp + qn) / 2)
let fp = (q[0] * fw[0] + q[2] * fw[2]) / 2
let fn = (q[1] * fw[1] + q[3] * fw[3]) / 2
let pn_f0_pct = 100 * (fp - fn) / ((fp + fn) / 2)
let peak_to_mean = mean(pk)
let f0_weight = mean(fw)
let centre_ps = mean(tc)
let centre_p_ps = (tc[0] + tc[2]) / 2
let centre_n_ps = (tc[1] + tc[3]) / 2
let peak_to_mean_p = (pk[0] + pk[2]) / 2
let peak_to_mean_n = (pk[1] + pk[3]) / 2
let i2_ua = 1e6 * mean(qa) / per
let i1_ua = 1e6 * mean(q) / per + i2_ua
let dacbias_ua = -1e6 * mean(i(vsupb))
print pn_mismatch_pct pn_aux_pct fund_p_ua fund_n_ua pn_charge_pct pn_f0_pct
print peak_to_mean f0_weight centre_ps i1_ua i2_ua dacbias_ua
print centre_p_ps centre_n_ps peak_to_mean_p peak_to_mean_n
.endc
.end
