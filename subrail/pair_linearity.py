# ============================================================================
# pair_linearity.py        extracted input pair, gate set and swept for HD3
# ============================================================================
"""Sets VG of benches/pair_linearity.sp at 27 C for the pair's target, then sweeps it at the corner."""

import math
import os

import numpy

from . import code_search, spice
from .linearity import SweepError, fit, hd3_dbc, ratios
from .linearity_bench import AMPLITUDE
from .session import Session

DECK = spice.ROOT / "benches" / "pair_linearity.sp"
SPAN, STEP = 0.5, 0.01
GATE_LOW, GATE_HIGH = 1.5, 3.3
TOLERANCE = 1e-4
STEPS = 40


class GateSearchError(ValueError):
    """The gate search has no bracket, or a reading that is not finite."""


def search_gate(measure, target, low=GATE_LOW, high=GATE_HIGH, tolerance=TOLERANCE, steps=STEPS):
    """Bisects for the gate voltage at which `measure` equals `target`.

    `measure` must fall as the gate rises. Returns (gate, value).
    """
    if not (math.isfinite(target) and target > 0):
        raise GateSearchError(f"target {target!r} is not a positive number")

    def reading(gate):
        value = measure(gate)
        if not (math.isfinite(value) and value > 0):
            raise GateSearchError(f"reading {value!r} at {gate:.4f} V is not a positive number")
        return value

    top, bottom = reading(low), reading(high)
    if not top > bottom:
        raise GateSearchError(f"the reading rises from {top:.6g} to {bottom:.6g} with the gate")
    if not bottom <= target <= top:
        raise GateSearchError(f"target {target:.6g} lies outside {bottom:.6g} to {top:.6g}")

    for _ in range(steps):
        gate = (low + high) / 2
        value = reading(gate)
        if abs(value / target - 1) <= tolerance:
            return gate, value
        if value > target:
            low = gate
        else:
            high = gate
    raise GateSearchError(f"no gate within {tolerance:g} of the target after {steps} steps")


def resistance(session, gate):
    """R1 of one side with its input PROBE / 2 above the summing node."""
    session.command(f"alter vgate dc = {gate}")
    session.command("op")
    current = abs(float(session.vector("vsump#branch")[0]))
    return code_search.PROBE / 2 / current if current > 0 else math.inf


def main():
    header, netlist, folder = spice.environment()
    temperature = float(os.environ["SIGNOFF_TEMP"])

    session = Session()
    try:
        session.command("set num_threads=1")
        session.load(f"extracted input pair\n.include {header}\n.include {netlist}\n.include {DECK}")

        # gate for the target at 27 C
        session.command(f"option temp={code_search.TRIM_TEMPERATURE}")
        c1 = code_search.capacitance(session)
        aim = code_search.target(c1)
        session.command(f"alter vdiff dc = {code_search.PROBE}")
        try:
            gate, r1 = search_gate(lambda trial: resistance(session, trial), aim)
        except GateSearchError as error:
            raise spice.SimulationError(f"gate search: {error}") from error
        session.command(f"alter vgate dc = {gate}")
        session.command("alter vdiff dc = 0")

        # sweep at the corner
        session.command(f"option temp={temperature}")
        session.command(f"dc vdiff {-SPAN} {SPAN} {STEP}")
        voltage = session.vector("v(diff)")
        current = session.vector("vsump#branch") - session.vector("vsumn#branch")
    finally:
        (folder / "pair_linearity.log").write_text("".join(session.log))
    numpy.savetxt(folder / "pair_linearity_sweep.txt", numpy.column_stack([voltage, current]))
    try:
        k2, k3 = ratios(fit(voltage, current))
    except SweepError as error:
        raise spice.SimulationError(f"sweep at the corner: {error}") from error

    print(f"target_r1_kohm = {aim / 1e3:.5g}")
    print(f"r1_kohm = {r1 / 1e3:.5g}")
    print(f"c1_pf = {c1 * 1e12:.5g}")
    print(f"vg_v = {gate:.5g}")
    print(f"hd3_dbc = {hd3_dbc(k3, AMPLITUDE):.2f}")
    print(f"k2 = {k2:.6g}")
    print(f"k3 = {k3:.6g}")


if __name__ == "__main__":
    spice.command(main, "pair_linearity")
