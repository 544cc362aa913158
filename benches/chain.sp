keiband comparator, latch chain, switch drivers and clock buffer
.param vdd=1.8
.param per=1.736n
.param b0=0 b1=0 b2=0 b3=0
.options num_threads=1

.include ../build/xschem/clkbuf.spice
.include ../build/xschem/strongarm.spice
.include ../build/xschem/cmlatch.spice
.include ../build/xschem/swdrv.spice
.include ../build/xschem/outbuf.spice

* supplies: clkbuf on its own source so that its current reads apart
vdd vdd 0 pwl(0 0 0.5n {vdd})
vddc vddc 0 pwl(0 0 0.5n {vdd})
vhalf vhalf 0 {vdd/2}

* clock from the PLL through 50 Ohm
vclk clksrc 0 pulse(0 {vdd} 1n 50p 50p {per/2-50p} {per})
rclk clksrc clk 50

* p_trim bits at CMOS levels
et0 p_trim0 0 vddc 0 {b0}
et1 p_trim1 0 vddc 0 {b1}
et2 p_trim2 0 vddc 0 {b2}
et3 p_trim3 0 vddc 0 {b3}

* 1 mV differential input, sign changing every second cycle, through 250 Ohm
vcm cm 0 0.9
vdif dif 0 pulse(-0.5m 0.5m {1n+0.75*per} 100p 100p {2*per-100p} {4*per})
ep sp cm dif 0 1
en sn cm dif 0 -1
rsp sp sump 250
rsn sn sumn 250

* latch bias from the bias block's mirror
ib1 vdd ib1 20u
ib2 vdd ib2 20u
ib3 vdd ib3 20u
ib4 vdd ib4 20u

xclk clk p_trim0 p_trim1 p_trim2 p_trim3 clks clkl clklb clkout vddc 0 clkbuf
* dither pins tied together at the common mode through 2k, near the dither network's own 1.3k: no dither
rdit cm dit 2k
xsa sump sumn dit dit clks sap san vdd 0 strongarm
xl1 sap san q1 q1b clkl clklb ib1 vdd 0 cmlatch
xl2 q1 q1b q2 q2b clklb clkl ib2 vdd 0 cmlatch
xl3 q2 q2b q3 q3b clkl clklb ib3 vdd 0 cmlatch
xl4 q3 q3b q4 q4b clklb clkl ib4 vdd 0 cmlatch
xdrv q4 q4b dn dnb dp dpb vdd 0 swdrv
xob q2 q2b dout vdd 0 outbuf

* DAC switch gates as loads: kit copies of the core's main and aux switches (W=16+2 NMOS, W=48+6 PMOS)
vsn swn 0 0.5
vsp swp 0 1.3
xgn1 swn dn swn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xgn2 swn dn swn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn3 swn dnb swn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xgn4 swn dnb swn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgp1 swp dp swp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xgp2 swp dp swp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgp3 swp dpb swp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xgp4 swp dpb swp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* about 20 fF of gates on dout and clkout
xdl1 0 dout 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdl2 vdd dout vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcl1 0 clkout 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcl2 vddc clkout vddc vddc sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
* clks delay against the trim code, short runs
set fail = 0
set nstep = 0
let code = 0
while code < 16
  let c0 = code - 2*floor(code/2)
  let c1 = floor(code/2) - 2*floor(code/4)
  let c2 = floor(code/4) - 2*floor(code/8)
  let c3 = floor(code/8)
  alterparam b0 = $&c0
  alterparam b1 = $&c1
  alterparam b2 = $&c2
  alterparam b3 = $&c3
  reset
  save clk clks vhalf
  tran 2p 7n
  let vh2 = mean(v(vhalf))
  let ta2 = -1
  let tb2 = -1
  meas tran ta2 when v(clk)=$&vh2 rise=3
  meas tran tb2 when v(clks)=$&vh2 rise=1 td=$&ta2
  if ta2 > 0 and tb2 > 0
    let dnow = tb2 - ta2
    if code = 0
      set d0 = "$&dnow"
      set stmin = 1
      set stmax = -1
    else
      let st = dnow - $dprev
      if st < $stmin
        set stmin = "$&st"
      end
      if st > $stmax
        set stmax = "$&st"
      end
    end
    set dprev = "$&dnow"
  else
    set fail = 1
  end
  let code = code + 1
end
set d15 = "$dprev"
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
reset

save clk clks clkl clklb sap san q1 q1b q2 q2b q3 q3b q4 q4b dn dnb dp dpb dout vhalf vdd#branch vddc#branch
tran 2p 25.5n
let vh = mean(v(vhalf))
let tper = 1.736e-9

* decisions: +1 mV on cycles 1, 2, 5, 6, 9, 10 and -1 mV on the others (cycle 0 at 1 ns)
let sa_res = 0
let cyc = 5
while cyc < 9
  let tedge = -1
  meas tran tedge when v(clks)=$&vh rise=$&cyc td=0.9n
  let tres = -1
  let hi = (v(sap)+v(san)+abs(v(sap)-v(san)))/2
  meas tran tres when hi=$&vh rise=1 td=$&tedge
  if tedge < 0 or tres < 0
    set fail = 1
  else
    let d = tres - tedge
    if d > sa_res
      let sa_res = d
    end
  end
  let cyc = cyc + 2
end

* L1 from the comparator output, L2 to L4 from the clock edge that opens them
let l1 = -1
let ta = -1
let tb = -1
meas tran ta when v(sap)=$&vh rise=3 td=0.9n
* L1 tracks while the comparator is still in reset, so its output is read at half swing
let x1 = v(q1)-v(q1b)
let tdd = ta - 100p
meas tran tb when x1=0.2 rise=1 td=$&tdd
if ta > 0 and tb > 0
  let l1 = tb - ta
else
  set fail = 1
end

let lmax = vector(5)
let lat = 2
while lat < 5
  if lat = 2
    let xq = v(q2)-v(q2b)
    let ckv = v(clklb)
  end
  if lat = 3
    let xq = v(q3)-v(q3b)
    let ckv = v(clkl)
  end
  if lat = 4
    let xq = v(q4)-v(q4b)
    let ckv = v(clklb)
  end
  let tq = -1
  meas tran tq when xq=0 cross=1 td=12n
  let tdd = tq - 0.6*tper
  let tck = -1
  meas tran tck when ckv=$&vh rise=1 td=$&tdd
  if tq > 0 and tck > 0 and tck < tq
    let lmax[lat] = tq - tck
  else
    set fail = 1
  end
  let lat = lat + 1
end

* switch drive against the sampling instant, at trim code 0 where the latch clocks lead clks least
let drive = -1
let dncv = 10
let dpcv = -10
let t1 = -1
meas tran t1 when v(clks)=$&vh rise=1 td=0.9n
let xn = v(dn)-v(dnb)
let xp = v(dp)-v(dpb)
let k = 1
while k < 5
  let tx = -1
  let ty = -1
  meas tran tx when xn=0 cross=$&k td=8n
  meas tran ty when xp=0 cross=$&k td=8n
  if tx < 0 or ty < 0 or t1 < 0
    set fail = 1
  else
    let vx = 0
    let vy = 0
    meas tran vx find v(dn) at=$&tx
    meas tran vy find v(dp) at=$&ty
    if vx < dncv
      let dncv = vx
    end
    if vy > dpcv
      let dpcv = vy
    end
    let tl = tx
    if ty > tx
      let tl = ty
    end
    let rel = tl - 1.5*tper - t1
    let nc = floor(rel/tper + 0.5)
    let dr = rel - nc*tper
    if dr > drive
      let drive = dr
    end
  end
  let k = k + 1
end

* output buffer: delay from L2 and polarity of dout
let dout_d = -1
let tq2 = -1
let tdo = -1
let x2 = v(q2)-v(q2b)
meas tran tq2 when x2=0 cross=1 td=12n
meas tran tdo when v(dout)=$&vh cross=1 td=$&tq2
if tq2 > 0 and tdo > 0
  let dout_d = tdo - tq2
  let tchk = tq2 + 0.8n
  let q2v = 0
  let dov = 0
  meas tran q2v find x2 at=$&tchk
  meas tran dov find v(dout) at=$&tchk
  if q2v*(dov - vh) < 0
    set fail = 1
  end
else
  set fail = 1
end

* supply current over eight whole cycles
let ic = 1
let ik = 1
meas tran ic avg vdd#branch from=9.68n to=23.568n
meas tran ik avg vddc#branch from=9.68n to=23.568n
if ic > 0 or ik > 0
  set fail = 1
end

if $fail = 0
  let sa_resolve_ps = sa_res*1e12
  let l1_tcq_ps = l1*1e12
  let l2_tcq_ps = lmax[2]*1e12
  let l3_tcq_ps = lmax[3]*1e12
  let l4_tcq_ps = lmax[4]*1e12
  let drive_ps = drive*1e12
  let dout_ps = dout_d*1e12
  let dn_cross_v = dncv
  let dp_cross_v = dpcv
  let clks_delay0_ps = $d0 * 1e12
  let clks_delay15_ps = $d15 * 1e12
  let p_step_ps = ( $d15 - $d0 ) / 15 * 1e12
  let p_step_min_ps = $stmin * 1e12
  let p_step_max_ps = $stmax * 1e12
  let i_chain_ma = -ic*1e3
  let i_clkbuf_ma = -ik*1e3
  print sa_resolve_ps l1_tcq_ps l2_tcq_ps l3_tcq_ps l4_tcq_ps drive_ps dn_cross_v dp_cross_v dout_ps
  print clks_delay0_ps clks_delay15_ps p_step_ps p_step_min_ps p_step_max_ps i_chain_ma i_clkbuf_ma
else
  echo "chain: a measurement failed, no figures printed"
end
.endc
.end
