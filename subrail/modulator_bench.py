# ============================================================================
# modulator_bench.py       whole modulator on its corner's trimmed part
# ============================================================================
"""Finds the corner's trim code at 27 C, then runs benches/modulator.sp at the corner.

`python3 -m subrail.modulator_bench 0.5` runs at +0.5 full scale; with no
argument the DC input comes from the row's dc_fs point (SIGNOFF_DC_FS).
"""

import os
import sys
from pathlib import Path

from . import code_search, density, spice

DECK = spice.ROOT / "benches" / "modulator.sp"


def dc_input(arguments):
    text = arguments[0] if arguments else os.environ.get("SIGNOFF_DC_FS")
    if text is None:
        raise spice.SimulationError("no DC input: give it as an argument or set the row's dc_fs")
    try:
        value = float(text)
    except ValueError as error:
        raise spice.SimulationError(f"DC input {text!r} is not a number") from error
    if not -1 <= value <= 1:
        raise spice.SimulationError(f"DC input {value} lies outside full scale")
    return value


def main():
    _, _, folder = spice.environment()
    dc_fs = dc_input(sys.argv[1:])
    supply = float(os.environ["SIGNOFF_VDD"])

    session = code_search.open_session("code search for the modulator run")
    try:
        trimmed = code_search.find(session, supply)
    finally:
        (folder / "code_search.log").write_text("".join(session.log))
    code_search.report(trimmed)

    (folder / density.DATA_FILE).unlink(missing_ok=True)
    text = body(trimmed.code, dc_fs)
    try:
        spice.run("modulator run on the trimmed part", text, folder, "modulator", minutes=40)
    except spice.SimulationError as error:
        run_again("modulator run on the trimmed part", text, folder, error)
    for name, value in figures(folder).items():
        print(f"{name} = {value:.6g}")


# A run from power-up ends 1 us after clock 383, the last it counts. PD
# rises and falls after the end, so it stays low.
STOP = 76e-6
NO_PD = (1.0, 1.0)


# One slow_cold run stopped with "timestep too small" in the gate reference's
# NPN during the supply ramp, and the same circuit ran when written in
# another element order or with any of several options. A run that stops
# is run once more with 1 Tohm from every node to ground; its figures are
# checked as any run's.
RETRY_OPTION = ".option rshunt=1e12"


def run_again(title, text, folder, first_error):
    """The second run of a whole-modulator deck that stopped, or SimulationError naming both."""
    try:
        return spice.run(title, f"{text}\n{RETRY_OPTION}", folder, "modulator_1", minutes=40)
    except spice.SimulationError as error:
        raise spice.SimulationError(f"{first_error}; again with {RETRY_OPTION}: {error}") from error


def body(code, dc_fs, pd_times=NO_PD, stop=STOP):
    pd_high, pd_low = pd_times
    return (f".param code = {code}\n.param dc_fs = {dc_fs}\n"
            f".param pd_high = {pd_high}\n.param pd_low = {pd_low}\n"
            f".csparam stop_time = {stop}\n.include {DECK}")


def figures(folder):
    """Density, power and swings of the run in folder, or SimulationError."""
    try:
        return density.figures(density.read_table(Path(folder) / density.DATA_FILE))
    except density.MeasureError as error:
        raise spice.SimulationError(str(error)) from error


if __name__ == "__main__":
    spice.command(main, "modulator")
