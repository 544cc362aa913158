"""Size bench: the DAC's and the other loads' admittance at 432 MHz, then the pair's Gm and the tank's Cp."""

import sys

from . import ngspice, stimulus, tank

W0 = tank.w0()


def dac_and_pair():
    values = ngspice.run("dacac", ngspice.deck("size: DAC and pair admittance", ngspice.bench_body("benches/dacac.sp"), includes=()))
    wanted = ["rout_kohm", "cout_ff", "pair_g_ms", "cve_ff", "pair_gdrop_pct"]
    if missing := [name for name in wanted if name not in values]:
        raise ngspice.SimulationError(f"the dacac deck printed no {', '.join(missing)}")
    return values


def other_loads():
    """gm_in and tankcm on the coil, with their own bias and common-mode loop; the coil is taken out after.

    The centre tap is fed from vdd/2 through a 1 H choke, which takes up whatever DC the core would draw,
    so that the loads sit at their working point without the core's own admittance in the result.
    """
    body = f"""
{stimulus.supply()}
vinp inp_src 0 0
rinp inp_src inp 50
vinn inn_src 0 0
rinn inn_src inn 50
xbias ibias_gm ibias_q ibias_cm ibias_l1 ibias_l2 ibias_l3 ibias_l4 vdd vss bias
xgm inp inn lp ln ibias_gm vdd vss gm_in
xcm lp ln lct ibias_cm vdd vss tankcm
xcoil lp ln lct coil
lfeed lct lct_dc 1
vfeed lct_dc vss {{vdd/2}}
* the other bias outputs into diode loads, as the latches and core present them
xd1 ibias_q ibias_q vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 ibias_l1 ibias_l1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 ibias_l2 ibias_l2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4 ibias_l3 ibias_l3 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd5 ibias_l4 ibias_l4 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iinject ln lp dc 0 ac 1
.control
ac lin 1 432meg 432meg
let zr = real(v(lp) - v(ln))
let zi = imag(v(lp) - v(ln))
print zr zi
.endc
"""
    values = ngspice.run("loads", ngspice.deck("size: gm_in and tankcm admittance", body, includes=("spice/coil.spice",)))
    if "zr" not in values or "zi" not in values:
        raise ngspice.SimulationError("the loads deck printed no impedance")
    y_total = 1 / complex(values["zr"], values["zi"])
    y_coil = 1 / complex(2 * 3.393, W0 * tank.L_COIL)
    return y_total - y_coil


def main():
    dac = dac_and_pair()
    rout = dac["rout_kohm"] * 1e3
    cout, cve = dac["cout_ff"] * 1e-15, dac["cve_ff"] * 1e-15
    others = other_loads()
    c_pole, g_pole = tank.size_for_pole()
    figures = {
        "rout_kohm": dac["rout_kohm"], "cout_ff": dac["cout_ff"], "cve_ff": dac["cve_ff"],
        "gm_ms": tank.gm_required(rout) * 1e3,
        "gm_loaded_ms": (tank.gm_required(rout) - others.real) * 1e3,
        "gm_pole_ms": (g_pole - 1 / rout - others.real) * 1e3,
        "pair_g_ms": dac["pair_g_ms"], "pair_gdrop_pct": dac["pair_gdrop_pct"],
        "cp_pf": tank.cp_required(cout, cve) * 1e12,
        "cp_parallel_pf": tank.cp_parallel_equivalent(cout, cve) * 1e12,
        "cp_pole_pf": (c_pole - cout - cve - others.imag / W0) * 1e12,
        "others_g_us": others.real * 1e6, "others_c_ff": others.imag / W0 * 1e15,
    }
    ngspice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError, ZeroDivisionError) as error:
        print(f"size bench failed: {error}", file=sys.stderr)
        sys.exit(1)
