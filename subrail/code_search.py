# ============================================================================
# code_search.py           trim code of a corner's part by DC search
# ============================================================================
"""Finds the code that trims R1 C1 at 27 C on the input pair of benches/pair.sp.

The tester trims the product by timing the integrator's ramp (subrail.trim).
The corner benches stand in for that with a DC search of R1 against 75 kohm
scaled by the corner's own C1, read from a replica of C1's four units.
"""

import math
from dataclasses import dataclass
from pathlib import Path

from . import spice, trim
from .session import Session

DECK = spice.ROOT / "benches" / "pair.sp"
R1_DESIGN = 75e3
C1_DESIGN = 15.3e-12
TRIM_TEMPERATURE = 27
PROBE = 0.02
CAPACITANCE_FREQUENCY = 1e5


@dataclass
class Trim:
    code: int
    target_ohm: float
    r1_ohm: float
    c1_farad: float
    vg: float


def target(capacitance):
    """R1 that gives the design R1 C1 with the part's own C1."""
    if not capacitance > 0:
        raise spice.SimulationError(f"C1 replica reads {capacitance!r} F")
    return R1_DESIGN * C1_DESIGN / capacitance


def open_session(title):
    """One libngspice session holding the pair deck with the corner's models."""
    header, netlist, _ = spice.environment()
    session = Session()
    session.load(f"{title}\n.include {header}\n.include {netlist}\n.include {DECK}")
    return session


def set_code(session, code, supply):
    for bit in range(5):
        session.command(f"alter vtrim{bit} dc = {supply * ((code >> bit) & 1)}")


def capacitance(session):
    session.command(f"ac lin 1 {CAPACITANCE_FREQUENCY} {CAPACITANCE_FREQUENCY}")
    current = session.vector("vcap#branch")
    return abs(current[0].imag) / (2 * math.pi * CAPACITANCE_FREQUENCY)


def resistance(session, code, supply):
    """R1 of one side with its input PROBE / 2 above the summing node."""
    set_code(session, code, supply)
    session.command("op")
    current = abs(float(session.vector("vsump#branch")[0]))
    if not current > 0:
        raise spice.SimulationError(f"no current through R1 at code {code}")
    return PROBE / 2 / current


def find(session, supply):
    """Searches at 27 C and leaves the session at the found code with no input."""
    session.command(f"option temp={TRIM_TEMPERATURE}")
    # The string at 3.6 V gives a singular matrix on a direct solve from zero,
    # so every operating point starts with gmin stepping.
    session.command("option noopiter")
    c1 = capacitance(session)
    aim = target(c1)
    session.command(f"alter vdiff dc = {PROBE}")
    try:
        code, r1, _ = trim.search(lambda trial: resistance(session, trial, supply), target=aim)
        trim.check_code(code)
    except trim.TrimError as error:
        raise spice.SimulationError(str(error)) from error
    set_code(session, code, supply)
    session.command("alter vdiff dc = 0")
    session.command("op")
    vg = float(session.vector("vg")[0])
    return Trim(code, aim, r1, c1, vg)


def search_in_folder(title, supply, folder):
    """find() in a session of its own, whose log is kept as code_search.log in folder."""
    session = open_session(title)
    try:
        return find(session, supply)
    finally:
        (Path(folder) / "code_search.log").write_text("".join(session.log))


def report(result):
    """The code and the target that the bench used, as figures."""
    print(f"code = {result.code}")
    print(f"target_r1_kohm = {result.target_ohm / 1e3:.5g}")
    print(f"r1_kohm = {result.r1_ohm / 1e3:.5g}")
    print(f"c1_pf = {result.c1_farad * 1e12:.5g}")
    print(f"vg_v = {result.vg:.5g}")
