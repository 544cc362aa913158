keiband comparator sampling instant against its clock crossing
.param vdd=1.8
.param per=1.736n
.param tdel=6n
.options num_threads=1

.include ../build/xschem/clkbuf.spice
.include ../build/xschem/strongarm.spice
.include ../build/xschem/cmlatch.spice

vdd vdd 0 pwl(0 0 0.5n {vdd})
vhalf vhalf 0 {vdd/2}

* clock from the PLL through 50 Ohm, trim code 0
vclk clksrc 0 pulse(0 {vdd} 1n 50p 50p {per/2-50p} {per})
rclk clksrc clk 50
xclk clk 0 0 0 0 clks clkl clklb clkout vdd 0 clkbuf

* 432 MHz, 100 mV peak differential, rising through zero at tdel; 250 Ohm from the tank
vcm cm 0 0.9
bdif dif 0 v = 0.05*sin(2*3.141592653589793*432e6*(time - tdel))
ep sp cm dif 0 1
en sn cm dif 0 -1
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
* the fourth clks edge is observed; the sine's zero crossing is bisected around it
set fail = 0
alterparam tdel = 6n
reset
save clks outp outn vhalf
tran 1p 7.6n
let vh = mean(v(vhalf))
let tck = -1
meas tran tck when v(clks)=$&vh rise=4 td=0.9n
if tck < 0
  set fail = 1
end
set tclks = "$&tck"
let lo0 = tck - 200p
let hi0 = tck + 200p
set lo = "$&lo0"
set hi = "$&hi0"

set it = 0
repeat 12
  if $it = 0
    set td = "$lo"
  end
  if $it = 1
    set td = "$hi"
  end
  if $it > 1
    let tdv = ( $lo + $hi ) / 2
    set td = "$&tdv"
  end
  alterparam tdel = $td
  reset
  save clks outp outn vhalf
  tran 1p 7.6n
  let tread = $tclks + 0.8n
  let vp = 0
  let vn = 0
  meas tran vp find v(outp) at=$&tread
  meas tran vn find v(outn) at=$&tread
  let dec = vp - vn
  if $it = 0
    if dec < 0.5
      set fail = 1
    end
  end
  if $it = 1
    if dec > -0.5
      set fail = 1
    end
  end
  if $it > 1
    * near the flip the comparator may still be regenerating, so only its sign is used
    if abs(dec) < 0.05
      set fail = 1
    end
    if dec > 0
      set lo = "$td"
    else
      set hi = "$td"
    end
  end
  let itv = $it + 1
  set it = "$&itv"
end

if $fail = 0
  let aperture_ps = (( $lo + $hi ) / 2 - $tclks ) * 1e12
  let resolution_ps = ( $hi - $lo ) * 1e12
  print aperture_ps resolution_ps
else
  echo "aperture: no decision flip found, no figure printed"
end
.endc
.end
