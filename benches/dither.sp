keiband dither generator from power-up: sequence, settling at the sampling instant, low-pass of the decisions
.param vdd=1.8
.param per=1.736n
.param tclk=0.8u
.param tstep={tclk + 132*per}
.options num_threads=1

.include ../spice/keiband.spice
.include ../build/xschem/por.spice
.include ../build/xschem/dff.spice
.include ../build/xschem/dither.spice
.include ../build/xschem/clkbuf.spice
.include ../build/xschem/strongarm.spice
.include ../build/xschem/cmlatch.spice

* supplies ramp in 10 ns, the generator and its power-up pulse on their own source
vddg vddg 0 pwl(0 0 10n {vdd})
vdd vdd 0 pwl(0 0 10n {vdd})
vhalf vhalf 0 {vdd/2}

* Clock from the PLL through 50 Ohm, started after the power-up pulse. It stops low after 130 periods,
* so that the low-pass step is seen on a still register.
vclk clkraw 0 pulse(0 {vdd} {tclk} 50p 50p {per/2-50p} {per})
bclk clksrc 0 v = v(clkraw) * (time < {tclk + 130.75*per} ? 1 : 0)
rclk clksrc clk 50

* decisions held low through the sequence, then one step, from a source of about outbuf's own 1k
vdout dsrc 0 pwl(0 0 {tstep} 0 {tstep + 50p} {vdd})
rdout dsrc dout 1k

xpor pu pub vddg 0 por
xgen clk pu dout ditp ditn vddg 0 dithergen
cwditp ditp 0 10f
cwditn ditn 0 10f

* the comparator on the dither, with no input: sum nodes at the tank common mode through 250 Ohm
xclk clk 0 0 0 0 clks clkl clklb clkout vdd 0 clkbuf
vcm cm 0 {vdd/2}
rsp cm sump 250
rsn cm sumn 250
xsa sump sumn ditp ditn clks outp outn vdd 0 strongarm
ib1 vdd ib1 20u
xl1 outp outn l1 l1b clkl clklb ib1 vdd 0 cmlatch
xcl1 0 clkout 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcl2 vdd clkout vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set fail = 0
let ncyc = 128
let tper = 1.736e-9
let tstart = 0.8e-6
let tstep = tstart + 132*tper
let tend = tstep + 150e-9

* Values kept across the loops must exist before the first one.
let expect = vector(17*128)
let uexp = vector(128)
let reg = vector(17)*0 + 1
let preset_err = 0
let state_err = 0
let level_err = 0
let settle_min = 1
let settle_at = -1
let settle_fs_min = 1
let hold_min = 1
let n = 0
let i = 0
let s = 0
let fb = 0

* expected register from the all-ones preset, one row a sampling instant; taps 1, 3, 7 at 4:2:1
while n < ncyc
  let uexp[n] = (4*(2*reg[0] - 1) + 2*(2*reg[2] - 1) + (2*reg[6] - 1))/7
  let i = 0
  while i < 17
    let expect[17*n + i] = reg[i]
    let i = i + 1
  end
  let fb = reg[16] + reg[13] - 2*reg[16]*reg[13]
  let i = 16
  while i > 0
    let reg[i] = reg[i-1]
    let i = i - 1
  end
  let reg[0] = fb
  let n = n + 1
end

save clk clks ditp ditn pu vhalf vddg#branch
save xgen.s1 xgen.s2 xgen.s3 xgen.s4 xgen.s5 xgen.s6 xgen.s7 xgen.s8 xgen.s9
save xgen.s10 xgen.s11 xgen.s12 xgen.s13 xgen.s14 xgen.s15 xgen.s16 xgen.s17
save xgen.q1 xgen.q3 xgen.q7
tran 50p 1.1795u 0 50p
let vh = mean(v(vhalf))
let vd = v(ditp) - v(ditn)

* the power-up pulse must end before the clock starts
let tpor = -1
meas tran tpor when v(pu)=$&vh fall=1
if tpor < 0 or tpor > tstart - 50n
  set fail = 1
end

* preset: every stage high before the first clock edge
let tpre = tstart - 5n
let s = 1
while s < 18
  set sn = "$&s"
  let qv = -1
  meas tran qv find v(xgen.s{$sn}) at=$&tpre
  if qv < 1.8*vh
    let preset_err = preset_err + 1
  end
  let s = s + 1
end

* Each sampling instant is the clks edge; the generator's value is read where the edge starts (clks at
* 10 %), before the comparator's own kickback reaches the dither pins.
let ts = vector(128)
let tr = vector(128)
let vds = vector(128)
let vlow = 0.2*vh
let n = 0
while n < ncyc
  let ne = n + 1
  let tc = -1
  let tb = -1
  meas tran tc when v(clks)=$&vh rise=$&ne td=$&tstart
  meas tran tb when v(clks)=$&vlow rise=$&ne td=$&tstart
  if tc < 0 or tb < 0
    set fail = 1
  end
  let ts[n] = tc
  let tr[n] = tb
  let vv = 0
  meas tran vv find vd at=$&tb
  let vds[n] = vv
  let s = 1
  while s < 18
    set sn = "$&s"
    let qv = -1
    meas tran qv find v(xgen.s{$sn}) at=$&tc
    let bit = 0
    if qv > vh
      let bit = 1
    end
    if bit <> expect[17*n + s - 1]
      let state_err = state_err + 1
    end
    let s = s + 1
  end
  let n = n + 1
end

* Levels: a straight line through the samples against the expected weighted sum gives the scale and the
* centre; a sample more than a quarter of the smallest step off that line is an error.
let um = mean(uexp)
let vm = mean(vds)
let sxy = mean((uexp - um)*(vds - vm))
let sxx = mean((uexp - um)*(uexp - um))
let scale = sxy/sxx
let centre = vm - scale*um
let resid = abs(vds - centre - scale*uexp)
let lsb = 2*abs(scale)/7
let n = 0
while n < ncyc
  if resid[n] > 0.25*lsb
    let level_err = level_err + 1
  end
  let n = n + 1
end
if scale <= 0
  let level_err = ncyc
end
let tap_step = 2*scale

* Settling: the last time point outside 1 % of the step, and outside 1 % of the taps' full step, before the
* sampling edge starts (meas's fall=last ignores its window here).
let n = 1
while n < ncyc
  let step = vds[n] - vds[n-1]
  if abs(step) > 0.5*lsb
    let t0 = ts[n-1]
    let t1 = tr[n]
    let band = 0.01*abs(step)
    let vf = vds[n]
    let outside = (time ge t0) and (time le t1) and (abs(vd - vf) gt band)
    let tl = vecmax(time*outside)
    let outfs = (time ge t0) and (time le t1) and (abs(vd - vf) gt 0.01*abs(tap_step))
    let tlfs = vecmax(time*outfs)
    if tl < t0 or tlfs < t0
      set fail = 1
    else
      if t1 - tl < settle_min
        let settle_min = t1 - tl
        let settle_at = n
      end
      if t1 - tlfs < settle_fs_min
        let settle_fs_min = t1 - tlfs
      end
    end
  end
  let n = n + 1
end

* hold: after each sampling instant, the first tap to move by 5 % of the supply
let n = 0
while n < ncyc - 1
  let t0 = ts[n]
  let first = 1
  foreach tap 1 3 7
    let bitnow = expect[17*n + $tap - 1]
    let bitnext = expect[17*(n+1) + $tap - 1]
    if bitnow <> bitnext
      let qnow = 0
      meas tran qnow find v(xgen.q{$tap}) at=$&t0
      let edge = qnow + 0.1*vh*(1 - 2*bitnow)
      let th = -1
      meas tran th when v(xgen.q{$tap})=$&edge cross=1 td=$&t0
      if th < 0
        set fail = 1
      else
        if th - t0 < first
          let first = th - t0
        end
      end
    end
  end
  if first < hold_min
    let hold_min = first
  end
  let n = n + 1
end

* generator current over whole periods, register running, decisions low
let ig = 1
let t0 = tstart + 4*tper
let t1 = tstart + 124*tper
meas tran ig avg vddg#branch from=$&t0 to=$&t1
if ig > 0
  set fail = 1
end

* Low-pass: the decisions step from low to high on a still register. The time constant comes from the
* 10 % and 90 % points, and the step is taken 10.8 time constants on.
let tb0 = tstep - 1n
let tb1 = tend - 0.1n
let vd0 = 0
let vd1 = 0
meas tran vd0 find vd at=$&tb0
meas tran vd1 find vd at=$&tb1
let lp_step = vd1 - vd0
let v10 = vd0 + 0.1*lp_step
let v90 = vd0 + 0.9*lp_step
let t10 = -1
let t90 = -1
meas tran t10 when vd=$&v10 cross=1 td=$&tstep
meas tran t90 when vd=$&v90 cross=1 td=$&tstep
if t10 < 0 or t90 < 0 or abs(lp_step) < 0.1*abs(tap_step)
  set fail = 1
end

if $fail = 0
  let preset_errors = preset_err
  let state_errors = state_err
  let dither_errors = level_err
  let dither_resid_lsb = vecmax(resid)/lsb
  let tap_step_mv = tap_step*1e3
  let centre_mv = centre*1e3
  let settle_margin_ps = settle_min*1e12
  let settle_at_cycle = settle_at
  let settle_fs_margin_ps = settle_fs_min*1e12
  let hold_ps = hold_min*1e12
  let i_gen_ua = -ig*1e6
  let por_release_ns = tpor*1e9
  let lp_tau_ns = (t90 - t10)/ln(9)*1e9
  let lp_step_mv = lp_step*1e3
  * against the taps' full step, for y from 0 to +1 (half the decisions' full swing); negative if the low-pass adds
  let lp_ratio = -lp_step/2/tap_step
  print preset_errors state_errors dither_errors dither_resid_lsb settle_margin_ps settle_at_cycle settle_fs_margin_ps hold_ps
  print tap_step_mv centre_mv lp_step_mv lp_ratio lp_tau_ns i_gen_ua por_release_ns
else
  echo "dither: a measurement failed, no figures printed"
end
.endc
.end
