coreac: DAC output resistance at 432 MHz, core alone with bench bias
.include ../build/xschem/core.spice
.options num_threads=1
* vdd and the bias levels vgn_dc, vgp_dc, vcn_dc, vcp_dc come from the corner header
.param dstate=1

* supplies
vsup vdd 0 {vdd}

* DAC bias at the dacbias levels of this corner, through 10 kOhm source impedances
vgn0 vgn0 0 {vgn_dc}
vgp0 vgp0 0 {vgp_dc}
vcn0 vcn0 0 {vcn_dc}
vcp0 vcp0 0 {vcp_dc}
rgn vgn0 vgn 10k
rgp vgp0 vgp 10k
rcn vcn0 vcn 10k
rcp vcp0 vcp 10k

* tank held at vdd/2, AC drive
vtp tp 0 dc {vdd/2} ac 0.5
vtn tn 0 dc {vdd/2} ac 0.5 180

* comparator input copies on the sum nodes
xlp vdd sump 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xln vdd sumn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0

* static data through small source resistances
vdn dn0 0 {vdd*dstate}
vdnb dnb0 0 {vdd*(1-dstate)}
vdp dp0 0 {vdd*(1-dstate)}
vdpb dpb0 0 {vdd*dstate}
rdn dn0 dn 20
rdnb dnb0 dnb 20
rdp dp0 dp 20
rdpb dpb0 dpb 20

* Q pair off: no bias current, so its gates and the dump gates sit at 0 V
rib ibias 0 1meg
rtail tail 0 1meg
rdump dump 0 1meg
vpu pu 0 0
vpub pub 0 {vdd}

xcore tp tn sump sumn vgn vgp vcn vcp dn dnb dp dpb tail dump pu pub ibias vdd 0 core

.control
let w0 = 2.714336e9

* both data states
alterparam dstate=1
reset
ac lin 1 432e6 432e6
let yr = real((-i(vtp) + i(vtn)) / 2)
let yi = imag((-i(vtp) + i(vtn)) / 2)
set yd1r = "$&yr"
set yd1i = "$&yi"
alterparam dstate=0
reset
ac lin 1 432e6 432e6
let yr = real((-i(vtp) + i(vtn)) / 2)
let yi = imag((-i(vtp) + i(vtn)) / 2)
set yd0r = "$&yr"
set yd0i = "$&yi"

let rout_kohm_d1 = 1e-3 / $yd1r
let rout_kohm_d0 = 1e-3 / $yd0r
let rout_kohm = rout_kohm_d1
if rout_kohm_d0 < rout_kohm_d1
  let rout_kohm = rout_kohm_d0
end
let cout_ff = 1e15 * $yd1i / w0
let cout_ff_d0 = 1e15 * $yd0i / w0
print rout_kohm rout_kohm_d1 rout_kohm_d0 cout_ff cout_ff_d0
.endc
.end
