keiband comparator input offset, one mismatch sample a run
.param vdd=1.8
.param per=1.736n
.param vin=0
.options num_threads=1

.include ../build/xschem/clkbuf.spice
.include ../build/xschem/strongarm.spice
.include ../build/xschem/cmlatch.spice

vdd vdd 0 pwl(0 0 0.5n {vdd})

* clock from the PLL through 50 Ohm, trim code 0
vclk clksrc 0 pulse(0 {vdd} 1n 50p 50p {per/2-50p} {per})
rclk clksrc clk 50
xclk clk 0 0 0 0 clks clkl clklb clkout vdd 0 clkbuf

* DC differential input at the tank common mode, 250 Ohm from the sum nodes
vcm cm 0 0.9
vpos sp cm {vin/2}
vneg cm sn {vin/2}
rsp sp sump 250
rsn sn sumn 250

* dither pins tied together at the common mode through 2k, near the dither network's own 1.3k: no dither
rdit cm dit 2k
xsa sump sumn dit dit clks outp outn vdd 0 strongarm
ib1 vdd ib1 20u
xl1 outp outn q1 q1b clkl clklb ib1 vdd 0 cmlatch
xcl1 0 clkout 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcl2 vdd clkout vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
* the input at which the fourth decision flips, bisected from 30 mV either side
set fail = 0
set lo = -0.03
set hi = 0.03
set it = 0
repeat 14
  if $it = 0
    set vt = "$lo"
  end
  if $it = 1
    set vt = "$hi"
  end
  if $it > 1
    let vtv = ( $lo + $hi ) / 2
    set vt = "$&vtv"
  end
  alterparam vin = $vt
  reset
  save clks outp outn
  tran 2p 7.6n
  let vh = 0.9
  let tck = -1
  meas tran tck when v(clks)=0.9 rise=4 td=0.9n
  if tck < 0
    set fail = 1
  end
  let tread = tck + 0.8n
  let vp = 0
  let vn = 0
  meas tran vp find v(outp) at=$&tread
  meas tran vn find v(outn) at=$&tread
  let dec = vp - vn
  if $it = 0
    if dec > -0.5
      set fail = 1
    end
  end
  if $it = 1
    if dec < 0.5
      set fail = 1
    end
  end
  if $it > 1
    if abs(dec) < 0.05
      set fail = 1
    end
    if dec > 0
      set hi = "$vt"
    else
      set lo = "$vt"
    end
  end
  let itv = $it + 1
  set it = "$&itv"
end

if $fail = 0
  let offset_mv = ( $lo + $hi ) / 2 * 1e3
  let offset_step_mv = ( $hi - $lo ) * 1e3
  print offset_mv offset_step_mv
else
  echo "offset: no decision flip found, no figure printed"
end
.endc
.end
