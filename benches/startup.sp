* Start-up of the main and DAC references from a supply ramp with all nodes at zero
.include ../build/xschem/bias.spice
.include ../build/xschem/dacbias.spice
.param vdd=1.8
.options num_threads=1

* ramped copy and kicked copy, each with its own supply ramp
vddr vddr 0 pwl(0 0 1u {vdd})
vddk vddk 0 pwl(0 0 1u {vdd})

* outputs into diode loads, as in the receiving blocks
xrbias ar0 or1 or2 or3 or4 or5 or6 vddr 0 bias
vram ar0 or0 0
xror0 or0 or0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xror1 or1 or1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xror2 or2 or2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xror3 or3 or3 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xror4 or4 or4 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xror5 or5 or5 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xror6 or6 or6 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

xkbias ak0 ok1 ok2 ok3 ok4 ok5 ok6 vddk 0 bias
vkam ak0 ok0 0
xkok0 ok0 ok0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xkok1 ok1 ok1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xkok2 ok2 ok2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xkok3 ok3 ok3 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xkok4 ok4 ok4 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xkok5 ok5 ok5 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xkok6 ok6 ok6 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* DAC reference, sine inputs terminated
rsr sinr 0 50
rsrb sinrb 0 50
xrdac sinr sinrb vgnr vgpr vcnr vcpr vddr 0 dacbias
rsk sink 0 50
rskb sinkb 0 50
xkdac sink sinkb vgnk vgpk vcnk vcpk vddk 0 dacbias

* kick: 50 uA for 100 ns into each reference diode of the second copy, long after the ramp
ikbias 0 xkbias.ng pulse(0 50u 2u 10n 10n 100n 10u)
ikdac 0 xkdac.nx pulse(0 50u 2u 10n 10n 100n 10u)

.control
set noaskquit
tran 2n 4u uic
meas tran i_ramp find i(vram) at=3.9u
meas tran i_kick find i(vkam) at=3.9u
meas tran v_dac_ramp find v(xrdac.nrs) at=3.9u
meas tran v_dac_kick find v(xkdac.nrs) at=3.9u
if i_kick > 1e-6
  let bias_pct = 100*i_ramp/i_kick
  let bias_ua = i_kick*1e6
  print bias_pct bias_ua
end
if v_dac_kick > 1e-3
  let dac_pct = 100*v_dac_ramp/v_dac_kick
  print dac_pct
end
.endc
.end
