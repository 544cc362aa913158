"""The p_trim search: put the StrongARM's sampling instant on the DAC pulse's centre.

The sampling instant is the clock edge, plus the clkbuf delay at each code to the StrongARM's clks pin,
plus the StrongARM's aperture offset measured at the same corner. The DAC centre is the bench sine's
peak plus the pulse centre measured by the dacpulse deck at that corner.
"""

import re

import numpy as np

from . import ngspice, stimulus, trim


def clock_delays(vdd):
    """Delay from the clock source's mid-edge to the clks crossing at vdd/2, for each of the 16 codes."""
    lines = [".control"]
    for code in range(16):
        lines.append(stimulus.alter_pins("p_trim", code, vdd).strip())
        lines.append(f"tran 2p {stimulus.CLOCK_DELAY + 3 * stimulus.PERIOD:.6g}")
        lines.append(f"meas tran delay{code} when v(clks)={vdd / 2:.6g} rise=1 td={stimulus.CLOCK_DELAY + 1.0 * stimulus.PERIOD - 0.2 * stimulus.PERIOD:.6g}")
        lines.append(f"print delay{code}")
        lines.append("destroy all")
    lines.append(".endc")
    body = f"""
{stimulus.supply()}
{stimulus.clock()}
{stimulus.pins('p_trim', 0)}
xclk clk p_trim0 p_trim1 p_trim2 p_trim3 clks clkl clklb clkout vdd vss clkbuf
* next stages: the StrongARM on clks and four latches on clkl and clklb
vcm cm 0 {{vdd/2}}
xsa cm cm cm cm clks sap san vdd vss strongarm
iib vdd ibias 80u
xl1 sap san q1 q1b clkl clklb ibias vdd vss cmlatch
xl2 q1 q1b q2 q2b clklb clkl ibias vdd vss cmlatch
xl3 q2 q2b q3 q3b clkl clklb ibias vdd vss cmlatch
xl4 q3 q3b q4 q4b clklb clkl ibias vdd vss cmlatch
{stimulus.digital_loads('clkout')}
""" + "\n".join(lines)
    values = ngspice.run("clkdelay", ngspice.deck("clock delay over p_trim codes", body, includes=()))
    edge = stimulus.CLOCK_DELAY + stimulus.PERIOD
    try:
        return [values[f"delay{code}"] - edge for code in range(16)]
    except KeyError as missing:
        raise ngspice.SimulationError(f"clkdelay printed no {missing.args[0]}") from None


def aperture():
    values = ngspice.run("aperture", ngspice.deck("StrongARM aperture", ngspice.bench_body("benches/aperture.sp"), includes=()))
    if "aperture_ps" not in values:
        raise ngspice.SimulationError("the aperture deck printed no aperture_ps")
    return values["aperture_ps"] * 1e-12


def dac_centre():
    """The DAC pulse centre after the sine's peak. The dacpulse deck leads its sine by `lead` before its clock."""
    text = (ngspice.ROOT / "benches/dacpulse.sp").read_text()
    lead = re.search(r"(?m)^\.param .*\blead=(\S+)", text)
    if not lead:
        raise ngspice.SimulationError("benches/dacpulse.sp sets no lead of its sine")
    # the currents of both tank and both sum nodes over the four read periods go to dacpulse_wave.txt, for
    # the model's pulse
    currents = "i(vtp) i(vtn) i(vsump) i(vsumn)"
    body = ngspice.bench_body("benches/dacpulse.sp", replace={
        "save": f"save {currents} i(vsupb) v(vgn) v(vgp)",
        "linearize": f"linearize {currents} i(vsupb)\nwrdata dacpulse_wave.txt {currents}"})
    values = ngspice.run("dacpulse", ngspice.deck("DAC pulse", body, includes=()))
    if "centre_ps" not in values:
        raise ngspice.SimulationError("the dacpulse deck printed no centre_ps")
    return values["centre_ps"] * 1e-12 + spice_number(lead[1])


def spice_number(word):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnumk]?)\w*", word.lower())
    if not match:
        raise ngspice.SimulationError(f"{word} is not a number")
    return float(match[1]) * scales.get(match[2], 1.0)


def offsets(delays, aperture_s, centre_s):
    """Sampling instant less DAC centre for each code, wrapped into one period about zero."""
    sample = stimulus.CLOCK_DELAY + np.asarray(delays) + aperture_s
    peak = stimulus.SINE_PEAK + centre_s
    return list(np.mod(sample - peak + stimulus.PERIOD / 2, stimulus.PERIOD) - stimulus.PERIOD / 2)


def search(vdd, log=print):
    """The p_trim code and its offset from the DAC centre, with the clks delays, the sampling instant after each
    clock edge and the DAC centre after the sine's peak that gave them."""
    delays = clock_delays(vdd)
    sample_offset, centre = aperture(), dac_centre()
    table = offsets(delays, sample_offset, centre)
    code, offset = trim.alignment_code(table)
    log(f"# p search: clks delay {delays[0] * 1e12:.1f} to {delays[15] * 1e12:.1f} ps, aperture {sample_offset * 1e12:.1f} ps, "
        f"DAC centre {centre * 1e12:.1f} ps after the sine peak; code {code}, offset {offset * 1e12:.1f} ps")
    return {"code": code, "offset": offset, "delays": delays, "sample_delay": delays[code] + sample_offset, "centre": centre}
