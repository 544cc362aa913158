* captrim: bank capacitance, steps and Q at 432 MHz
.include ../build/xschem/captrim.spice
.param vdd=1.8
.options num_threads=1

vdd vdd 0 {vdd}

* tank nodes at vdd/2, driven differentially
vtp tp 0 dc {vdd/2} ac 0.5
vtn tn 0 dc {vdd/2} ac 0.5 180

* trim pins from CMOS drivers
vf0 fs0 0 dc 0
rf0 fs0 f_trim0 500
vf1 fs1 0 dc 0
rf1 fs1 f_trim1 500
vf2 fs2 0 dc 0
rf2 fs2 f_trim2 500
vf3 fs3 0 dc 0
rf3 fs3 f_trim3 500
vf4 fs4 0 dc 0
rf4 fs4 f_trim4 500
vf5 fs5 0 dc 0
rf5 fs5 f_trim5 500

x1 tp tn f_trim0 f_trim1 f_trim2 f_trim3 f_trim4 f_trim5 vdd 0 captrim

.control
set noaskquit
let w0 = 2*pi*432e6
op
let vh = v(vdd)
set vh = $&vh

* code 0
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
ac lin 1 432e6 432e6
let y = (i(vtn) - i(vtp))/2/(v(tp) - v(tn))
let c0 = imag(y)/w0
let g0 = real(y)
set c0v = $&c0
set g0v = $&g0

* code 1
alter vf0 dc=$vh
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
ac lin 1 432e6 432e6
let y = (i(vtn) - i(vtp))/2/(v(tp) - v(tn))
let c1 = imag(y)/w0
let g1 = real(y)
set c1v = $&c1
set g1v = $&g1

* code 31
alter vf0 dc=$vh
alter vf1 dc=$vh
alter vf2 dc=$vh
alter vf3 dc=$vh
alter vf4 dc=$vh
alter vf5 dc=0
ac lin 1 432e6 432e6
let y = (i(vtn) - i(vtp))/2/(v(tp) - v(tn))
let c31 = imag(y)/w0
let g31 = real(y)
set c31v = $&c31
set g31v = $&g31

* code 32
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=$vh
ac lin 1 432e6 432e6
let y = (i(vtn) - i(vtp))/2/(v(tp) - v(tn))
let c32 = imag(y)/w0
let g32 = real(y)
set c32v = $&c32
set g32v = $&g32

* code 63
alter vf0 dc=$vh
alter vf1 dc=$vh
alter vf2 dc=$vh
alter vf3 dc=$vh
alter vf4 dc=$vh
alter vf5 dc=$vh
ac lin 1 432e6 432e6
let y = (i(vtn) - i(vtp))/2/(v(tp) - v(tn))
let c63 = imag(y)/w0
let g63 = real(y)
set c63v = $&c63
set g63v = $&g63

let c_code0_pf = $c0v*1e12
let c_code63_pf = $c63v*1e12
let lsb_ff = ($c1v - $c0v)*1e15
let span_pf = ($c63v - $c0v)*1e12
let step_low = ($c1v - $c0v)*1e15
let step_mid = ($c32v - $c31v)*1e15
let largest_step_ff = step_low
if step_mid > step_low
  let largest_step_ff = step_mid
end
let q_bank63 = w0*($c63v - $c0v)/$g63v
print c_code0_pf c_code63_pf lsb_ff span_pf largest_step_ff q_bank63
.endc
.end
