* gm_in: transconductance, compression and output admittance at 432 MHz
.include ../build/xschem/gm_in.spice
.param vdd=1.8
.param amp=0.07
.options num_threads=1

vdd vdd 0 {vdd}
ib vdd ibias 20u

* tank nodes held at vdd/2, the sources double as ammeters
vtp tp 0 dc {vdd/2} ac 0
vtn tn 0 dc {vdd/2} ac 0 180

* differential 432 MHz drive through 50 Ohm a side
vsp sp 0 dc 0 ac 0 sin(0 {amp/2} 432e6)
vsn sn 0 dc 0 ac 0 180 sin(0 {-amp/2} 432e6)
rsp sp inp 50
rsn sn inn 50

x1 inp inn tp tn ibias vdd 0 gm_in

.control
set noaskquit
let f0 = 432e6
let w0 = 2*pi*f0
let t0 = 20/f0
let t1 = 30/f0

op
let i_tail_ma = -(i(vtp) + i(vtn))*1e3
if i_tail_ma > 0
  print i_tail_ma
end

* small-signal Gm, tank current (ip - in)/2 over the pin voltage
alter vsp acmag=0.5
alter vsn acmag=0.5
ac lin 1 432e6 432e6
let gm = mag((i(vtn) - i(vtp))/2/(v(inp) - v(inn)))
let gm_ms = gm*1e3
print gm_ms
set gmv = $&gm

* differential output admittance with the inputs terminated
alter vsp acmag=0
alter vsn acmag=0
alter vtp acmag=0.5
alter vtn acmag=0.5
ac lin 1 432e6 432e6
let y = (i(vtn) - i(vtp))/2/(v(tp) - v(tn))
let gout_us = real(y)*1e6
let cout_ff = imag(y)/w0*1e15
print gout_us
print cout_ff

* compression at -6 dBFS (70 mV) and 0 dBFS (140 mV), last 10 of 30 cycles
foreach a 0.07 0.14
  alterparam amp=$a
  reset
  tran 2p 69.5n 0 2p
  linearize v(inp) v(inn) i(vtp) i(vtn)
  let win = (time ge t0) and (time lt t1)
  let vd = v(inp) - v(inn)
  let id = (i(vtn) - i(vtp))/2
  let n = mean(win)
  let vc = mean(vd*cos(w0*time)*win)/n
  let vs = mean(vd*sin(w0*time)*win)/n
  let ic = mean(id*cos(w0*time)*win)/n
  let is = mean(id*sin(w0*time)*win)/n
  let v1 = 2*sqrt(vc^2 + vs^2)
  let i1 = 2*sqrt(ic^2 + is^2)
  let comp = 20*log10(i1/($gmv*v1))
  if $a = 0.07
    let comp_db_m6 = comp
    print comp_db_m6
  else
    let comp_db_0 = comp
    print comp_db_0
  end
  let vin_mv = v1*1e3
  print vin_mv
end
.endc
.end
