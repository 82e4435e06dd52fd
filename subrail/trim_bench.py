# ============================================================================
# trim_bench.py            tester trim procedure run on the transistors
# ============================================================================
"""Times the first integrator's ramp in HOLD, searches TRIM, then measures f_u with a tone.

The found code is then measured again at VDDH 3.0, 3.3 and 3.6 V, which gives
the shift of f_u that a part trimmed at 3.3 V sees across its gate rail.
"""

import os
import sys

import numpy

from . import spice, trim
from .session import Session

DECK = spice.ROOT / "benches" / "trim.sp"

# Every run starts from zero (uic) and a supply ramp. The self-biased blocks
# and the level shifters have more than one DC solution, a plain operating
# point can land on a wrong one, and at zero supply the bandgap's NPN banks
# do not always converge.
RAMP = 1e-6
SETTLE = 25e-6
STEP_TIME = SETTLE + trim.PARK_TIME
TONE_STEP = 0.05
TONE_AMPLITUDE = 0.04
# The tone run starts from OTA1's lower limit, which lies near -0.7 V
# differential, and must pass +0.25 V, so it spans up to 1.2 V of ramp.
TONE_SPAN = 1.2
RAIL_REFERENCE = 3.3
RAIL_ENDS = (3.0, 3.6)


def steps(step):
    """PWL points of each input side: park, then the differential step at STEP_TIME."""
    park, move = trim.PARK_INPUT / 2, step / 2
    return [f"0 {0.3 + sign * park} {STEP_TIME} {0.3 + sign * park} {STEP_TIME + 1e-9} {0.3 + sign * move}"
            for sign in (1, -1)]


def main():
    header, netlist, folder = spice.environment()
    supply = float(os.environ["SIGNOFF_VDD"])
    session = Session()

    def run(code, stop):
        for bit in range(5):
            session.command(f"alter vt{bit} dc={supply * ((code >> bit) & 1)}")
        session.command(f"tran 5n {stop} 0 10n uic")
        session.command("let ramp = v(atp) - v(atn)")
        return session.vector("time"), session.vector("ramp")

    def ramp_tau(code):
        times, values = run(code, STEP_TIME + trim.RAMP_TIME)
        numpy.savetxt(folder / f"ramp_{code:02d}.txt", numpy.column_stack([times, values, session.vector("vg")]))
        tau = trim.time_constant(trim.ramp_interval(times, values, after=STEP_TIME))
        print(f"code {code:2d}: tau = {tau * 1e6:.4f} us", file=sys.stderr)
        return tau

    def rail(volts):
        session.command(f"alter @vvddh[pwl] = [ 0 0 {RAMP} {volts} ]")

    def tone_ugf(code, tau):
        stop = STEP_TIME + TONE_SPAN * tau / TONE_STEP + 2e-6
        times, values = run(code, stop)
        start = trim.rising_crossing(times, values, -0.25, STEP_TIME)
        end = trim.rising_crossing(times, values, 0.25, start)
        return trim.tone_unity_gain(times, values, start, end, trim.UGF_TARGET, TONE_AMPLITUDE)

    try:
        session.load(f"trim search\n.include {header}\n.include {netlist}\n.include {DECK}")
        positive, negative = steps(trim.STEP_INPUT)
        session.command(f"alter @vinp[pwl] = [ {positive} ]")
        session.command(f"alter @vinn[pwl] = [ {negative} ]")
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
        ugf = tone_ugf(code, tau)
        vg = float(numpy.mean(session.vector("vg")[-10:]))

        # the same code across the gate rail
        rail_ugf = {}
        for volts in (RAIL_REFERENCE,) + RAIL_ENDS:
            rail(volts)
            rail_ugf[volts] = tone_ugf(code, tau)
        shift = trim.worst_shift_pct(rail_ugf[RAIL_REFERENCE], *(rail_ugf[volts] for volts in RAIL_ENDS))
    except (trim.TrimError, spice.SimulationError) as error:
        (folder / "trim.log").write_text("".join(session.log))
        sys.exit(f"trim: {error}")
    (folder / "trim.log").write_text("".join(session.log))
    print(f"vg_v = {vg:.4g}")
    print(f"ugf_khz = {ugf / 1e3:.5g}")
    print(f"ugf_error_pct = {trim.ugf_error_pct(ugf):.4g}")
    print(f"searched_codes = {len(visited)}")
    for volts in RAIL_ENDS:
        print(f"ugf_khz_vddh_{round(10 * volts)} = {rail_ugf[volts] / 1e3:.5g}")
    print(f"vddh_shift_pct = {shift:.4g}")


if __name__ == "__main__":
    main()
