# ============================================================================
# trim_bench.py            tester trim procedure run on the transistors
# ============================================================================
"""Times the first integrator's ramp in HOLD, searches TRIM, then measures f_u with a tone."""

import os
import sys

import numpy

from . import spice, trim
from .session import Session

# Every run starts from a supply ramp. The self-biased blocks and the level
# shifters have more than one DC solution, and a plain operating point can
# land on a wrong one, so no analysis here starts from .op alone.
RAMP = 1e-6
SETTLE = 25e-6
STEP_TIME = SETTLE + trim.PARK_TIME
TONE_STEP = 0.05
TONE_AMPLITUDE = 0.04
# The tone run starts from OTA1's lower limit, which lies near -0.7 V
# differential, and must pass +0.25 V, so it spans up to 1.2 V of ramp.
TONE_SPAN = 1.2

CIRCUIT = """\
.include {integrator}

* supplies and references ramped from zero
vvdd  vdd  0 pwl(0 0 {ramp} {{vdd}})
vvddh vddh 0 pwl(0 0 {ramp} {{vddh}})
vrp   vrefp_source 0 pwl(0 0 {ramp} 0.55)
vrn   vrefn_source 0 pwl(0 0 {ramp} 0.05)
rrp   vrefp_source vrefp 50
rrn   vrefn_source vrefn 50

* tester input: park, step, and a tone that is off during the search
vinp  inp_step 0 pwl({step_p})
vinn  inn_step 0 pwl({step_n})
vtp   inp_source inp_step sin(0 0 {frequency} 0 0)
vtn   inn_source inn_step sin(0 0 {frequency} 0 0)
rinp  inp_source inp 100
rinn  inn_source inn 100

* trim code, HOLD, and a DAC state that HOLD overrides
vt4   trim4 0 0
vt3   trim3 0 0
vt2   trim2 0 0
vt1   trim1 0 0
vt0   trim0 0 0
vhold hold 0 pwl(0 0 {ramp} {{vdd}})
vq    q    0 0
vqb   qb   0 0

xgate trim4 trim3 trim2 trim1 trim0 vg vddh vdd 0 gate_generator
xbias ib1 ib2 ib3 vdd 0 bias
xvcm  vrefp vrefn vcm 0 vcm
xdac  q qb hold vrefp vrefn dac1p dac1n dac2p dac2n vdd 0 dac
xint1 inp inn dac1p dac1n o1p o1n atp atn hold vg vcm ib1 vdd 0 integrator1

* tester pins
catp  atp 0 10p
catn  atn 0 10p
ratp  atp vcm 1meg
ratn  atn vcm 1meg
"""


def steps(step):
    """PWL points of each input side: park, then the differential step at STEP_TIME."""
    park, move = trim.PARK_INPUT / 2, step / 2
    return [f"0 {0.3 + sign * park} {STEP_TIME} {0.3 + sign * park} {STEP_TIME + 1e-9} {0.3 + sign * move}"
            for sign in (1, -1)]


def main():
    header, netlist, folder = spice.environment()
    supply = float(os.environ["SIGNOFF_VDD"])
    positive, negative = steps(trim.STEP_INPUT)
    body = CIRCUIT.format(integrator=spice.ROOT / "cells" / "integrator1.sp", ramp=RAMP,
                          step_p=positive, step_n=negative, frequency=trim.UGF_TARGET)
    (folder / "trim.sp").write_text(body)
    session = Session()

    def run(code, stop):
        for bit in range(5):
            session.command(f"alter vt{bit} dc={supply * ((code >> bit) & 1)}")
        session.command(f"tran 5n {stop} 0 10n")
        session.command("let ramp = v(atp) - v(atn)")
        return session.vector("time"), session.vector("ramp")

    def ramp_tau(code):
        times, values = run(code, STEP_TIME + trim.RAMP_TIME)
        numpy.savetxt(folder / f"ramp_{code:02d}.txt", numpy.column_stack([times, values, session.vector("vg")]))
        tau = trim.time_constant(trim.ramp_interval(times, values, after=STEP_TIME))
        print(f"code {code:2d}: tau = {tau * 1e6:.4f} us", file=sys.stderr)
        return tau

    try:
        session.load(f"trim search\n.include {header}\n.include {netlist}\n{body}")
        code, tau, visited = trim.search(ramp_tau)
        print(f"code = {code}")
        print(f"tau_us = {tau * 1e6:.5g}")
        trim.check_code(code)

        # tone on a slow ramp, fitted where the output is linear
        positive, negative = steps(TONE_STEP)
        session.command(f"alter @vinp[pwl] = [ {positive} ]")
        session.command(f"alter @vinn[pwl] = [ {negative} ]")
        session.command(f"alter @vtp[sin] = [ 0 {TONE_AMPLITUDE / 2} {trim.UGF_TARGET} {STEP_TIME} 0 ]")
        session.command(f"alter @vtn[sin] = [ 0 {-TONE_AMPLITUDE / 2} {trim.UGF_TARGET} {STEP_TIME} 0 ]")
        stop = STEP_TIME + TONE_SPAN * tau / TONE_STEP + 2e-6
        times, values = run(code, stop)
        start = trim.rising_crossing(times, values, -0.25, STEP_TIME)
        end = trim.rising_crossing(times, values, 0.25, start)
        ugf = trim.tone_unity_gain(times, values, start, end, trim.UGF_TARGET, TONE_AMPLITUDE)
    except (trim.TrimError, spice.SimulationError) as error:
        (folder / "trim.log").write_text("".join(session.log))
        sys.exit(f"trim: {error}")
    (folder / "trim.log").write_text("".join(session.log))
    vg = float(numpy.mean(session.vector("vg")[-10:]))
    print(f"vg_v = {vg:.4g}")
    print(f"ugf_khz = {ugf / 1e3:.5g}")
    print(f"ugf_error_pct = {trim.ugf_error_pct(ugf):.4g}")
    print(f"searched_codes = {len(visited)}")


if __name__ == "__main__":
    main()
