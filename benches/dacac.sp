dacac: DAC output admittance and Q pair conductance at 432 MHz
.include ../build/xschem/core.spice
.include ../build/xschem/qtrim.spice
.include ../build/xschem/dacbias.spice
.options num_threads=1
* vdd comes from the corner, whose parameters signoff places after the deck; the 1.8 V here is a default for runs by hand
.param vdd=1.8
.param dstate=1 ion=0 b0=1 b1=0 b2=0 b3=0 b4=1 b5=1 b6=0

* supplies, sine sources at DC
vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}
vsp sp 0 {vdd/2}
vsn sn 0 {vdd/2}
rsp sp sinp 50
rsn sn sinn 50
xbias sinp sinn vgn vgp vcn vcp vddb 0 dacbias

* tank held at vdd/2, AC drive, 0.1 V peak differential transient drive
vtp tp 0 dc {vdd/2} ac 0.5 sin({vdd/2} 0.05 432e6 0 0 0)
vtn tn 0 dc {vdd/2} ac 0.5 180 sin({vdd/2} -0.05 432e6 0 0 0)

* comparator input copies on the sum nodes
xlp vdd sump 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xln vdd sumn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0

* static data and trim code through small source resistances
vdn dn0 0 {vdd*dstate}
vdnb dnb0 0 {vdd*(1-dstate)}
vdp dp0 0 {vdd*(1-dstate)}
vdpb dpb0 0 {vdd*dstate}
rdn dn0 dn 20
rdnb dnb0 dnb 20
rdp dp0 dp 20
rdpb dpb0 dpb 20
vq0 q_trim0 0 {vdd*b0}
vq1 q_trim1 0 {vdd*b1}
vq2 q_trim2 0 {vdd*b2}
vq3 q_trim3 0 {vdd*b3}
vq4 q_trim4 0 {vdd*b4}
vq5 q_trim5 0 {vdd*b5}
vq6 q_trim6 0 {vdd*b6}
iib vdd ibias {20u*ion}
rib ibias 0 1g

xcore tp tn sump sumn vgn vgp vcn vcp dn dnb dp dpb tail dump pu pub ibias vdd 0 core
xqtrim tail dump q_trim0 q_trim1 q_trim2 q_trim3 q_trim4 q_trim5 q_trim6 ibias vdd 0 qtrim
* power-up switches open, as after the power-up pulse
vpu pu 0 0
vpub pub 0 {vdd}

.control
let w0 = 2.714336e9

* DAC alone, pair unbiased, both data states
alterparam ion=0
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

* pair at codes 49 (the tt working code, 1.37 mA of tail), 0 and 127
alterparam dstate=1
alterparam ion=1
reset
op
let it = -1e3 * (i(vtp) + i(vtn))
set it49 = "$&it"
ac lin 1 432e6 432e6
let yr = real((-i(vtp) + i(vtn)) / 2)
let yi = imag((-i(vtp) + i(vtn)) / 2)
set y49r = "$&yr"
set y49i = "$&yi"

alterparam b0=0
alterparam b4=0
alterparam b5=0
reset
op
let it = -1e3 * (i(vtp) + i(vtn))
set it0 = "$&it"
ac lin 1 432e6 432e6
let yr = real((-i(vtp) + i(vtn)) / 2)
let yi = imag((-i(vtp) + i(vtn)) / 2)
set y0r = "$&yr"
set y0i = "$&yi"

alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=1
alterparam b6=1
reset
op
let it = -1e3 * (i(vtp) + i(vtn))
set it127 = "$&it"
ac lin 1 432e6 432e6
let yr = real((-i(vtp) + i(vtn)) / 2)
let yi = imag((-i(vtp) + i(vtn)) / 2)
set y127r = "$&yr"
set y127i = "$&yi"

* large signal at code 49, fundamental over the last 10 cycles
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b6=0
reset
tran 1p 50.925926n 27.777778n 5p
linearize i(vtp) i(vtn)
let w0 = 2.714336e9
let id = (-i(vtp) + i(vtn)) / 2
let a1 = 2 * mean(id * sin(w0 * time))
let glarge = a1 / 0.1

let rout_kohm_d1 = 1e-3 / $yd1r
let rout_kohm_d0 = 1e-3 / $yd0r
let rout_kohm = rout_kohm_d1
if rout_kohm_d0 < rout_kohm_d1
  let rout_kohm = rout_kohm_d0
end
let cout_ff = 1e15 * $yd1i / w0
let cout_ff_d0 = 1e15 * $yd0i / w0
let pair_g_ms = 1e3 * ($y49r - $yd1r)
let cve_ff = 1e15 * ($y49i - $yd1i) / w0
let pair_g_ms_code0 = 1e3 * ($y0r - $yd1r)
let cve_ff_code0 = 1e15 * ($y0i - $yd1i) / w0
let pair_g_ms_code127 = 1e3 * ($y127r - $yd1r)
let cve_ff_code127 = 1e15 * ($y127i - $yd1i) / w0
let pair_gdrop_pct = 100 * (1 - glarge / $y49r)
let itank_ma_code0 = $it0
let itank_ma_code49 = $it49
let itank_ma_code127 = $it127
let itank_delta_pct = 100 * ($it127 - $it0) / $it0
print rout_kohm rout_kohm_d1 rout_kohm_d0 cout_ff cout_ff_d0
print pair_g_ms cve_ff pair_g_ms_code0 cve_ff_code0 pair_g_ms_code127 cve_ff_code127 pair_gdrop_pct
print itank_ma_code0 itank_ma_code49 itank_ma_code127 itank_delta_pct
.endc
.end
