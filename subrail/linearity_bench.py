# ============================================================================
# linearity_bench.py       trimmed first-integrator pair, swept for HD3
# ============================================================================
"""Trims the pair of benches/pair.sp at 27 C, then ramps it at the corner for k2, k3 and HD3."""

import os

import numpy

from . import code_search, spice
from .linearity import SweepError, fit, hd3_dbc, ratios

AMPLITUDE = 0.25
# the deck's vdiff ramp: -0.5 V held while the supply and VG settle, then
# +1 V over 100 us, slow enough that the pair's capacitive current is
# a constant offset of 1e-4 of its signal current
SETTLE, RAMP_END = 30e-6, 130e-6
# A fast part at its low trimmed VG bends near +-0.5 V more than a
# seventh-order fit can follow, so the fit keeps to +-0.45 V, which still
# holds the 250 mV amplitude with room.
FIT_SPAN = 0.45


def sweep(session, temperature):
    """Differential current against input over the fit span, on a trimmed session's ramp."""
    session.command(f"option temp={temperature}")
    session.command(f"tran 20n {RAMP_END} 0 20n uic")
    times = session.vector("time")
    ramp = session.vector("v(diff)")
    inside = (times > SETTLE) & (times <= RAMP_END) & (numpy.abs(ramp) <= FIT_SPAN)
    current = session.vector("vsump#branch") - session.vector("vsumn#branch")
    return ramp[inside], current[inside]


def main():
    _, _, folder = spice.environment()
    supply = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])

    session = code_search.open_session("linearity of the trimmed input pair")
    try:
        trimmed = code_search.find(session, supply)
        voltage, current = sweep(session, temperature)
    finally:
        (folder / "linearity.log").write_text("".join(session.log))
    numpy.savetxt(folder / "linearity_sweep.txt", numpy.column_stack([voltage, current]))
    try:
        k2, k3 = ratios(fit(voltage, current))
    except SweepError as error:
        raise spice.SimulationError(f"sweep at the corner: {error}") from error

    code_search.report(trimmed)
    print(f"hd3_dbc = {hd3_dbc(k3, AMPLITUDE):.2f}")
    print(f"k2 = {k2:.6g}")
    print(f"k3 = {k3:.6g}")


if __name__ == "__main__":
    spice.command(main, "linearity")
