# ============================================================================
# spice.py                 batch ngspice runs for command benches
# ============================================================================
"""Runs ngspice decks built from the corner header and the cell netlists."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

from . import noise

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# a singular matrix that gmin stepping then solves is only a warning
FAILURE = re.compile(r"(?im)^\s*(error|.*\btimestep too small\b|.*\bno convergence\b|.*\baborted\b)")
# Control lines of the solver paths a bench tries in turn when ngspice
# fails: the plain path, then no plain Newton ahead of gmin stepping, then
# 1 Tohm from every node to ground. Each solves the same circuit.
SOLVER_PATHS = ("", "option noopiter", "option rshunt=1e12")
# ngspice falls back to a transient when Newton fails, and that state is not
# the operating point, so a run that took it counts as a failed solver path
TRANSIENT_FALLBACK = re.compile(r"(?i)transient op")


class SimulationError(RuntimeError):
    """ngspice failed, or a figure that the bench needs is missing."""


def environment():
    """The corner header, the leaf cells and the work folder that signoff hands over."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not started by signoff: {', '.join(missing)} unset")
    return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])


def cells(*names):
    """.include lines for the project's own levels above the leaf cells."""
    return "\n".join(f".include {ROOT / 'cells' / (name + '.sp')}" for name in names)


def write_deck(title, body, folder, name):
    header, netlist, _ = environment()
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    return deck


def start(title, body, folder, name):
    """Starts one deck in the background; finish() waits for it."""
    deck = write_deck(title, body, folder, name)
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True), deck


def finish(started, minutes=20):
    """The printed figures and the log of a started deck, or SimulationError; the log goes beside the deck."""
    process, deck = started
    try:
        log, _ = process.communicate(timeout=60 * minutes)
    except subprocess.TimeoutExpired as error:
        process.kill()
        process.communicate()
        raise SimulationError(f"{deck}: ngspice ran past {minutes} minutes") from error
    deck.with_suffix(".log").write_text(log)
    if process.returncode != 0 or FAILURE.search(log):
        raise SimulationError(f"{deck}: ngspice failed, see {deck.stem}.log")
    return parse(log), log


def run(title, body, folder, name, minutes=20):
    """Writes and runs one deck; returns its printed figures and the log."""
    return finish(start(title, body, folder, name), minutes)


def run_on_paths(title, body_for, folder, name, minutes=20, check=None):
    """Runs body_for(path) on each of SOLVER_PATHS in turn, until a run finishes and passes check.

    body_for takes the control line of a solver path and returns the deck's
    text. check(figures, log) raises SimulationError to reject a run that
    finished. Returns the figures, the log and the index of the path; the
    first run is named name, the later ones name_1 and name_2.
    """
    failures = []
    for attempt, path in enumerate(SOLVER_PATHS):
        run_name = name if attempt == 0 else f"{name}_{attempt}"
        try:
            figures, log = run(title, body_for(path), folder, run_name, minutes=minutes)
        except SimulationError as error:
            failures.append(str(error))
            continue
        try:
            if check is not None:
                check(figures, log)
            return figures, log, attempt
        except SimulationError as error:
            failures.append(f"{run_name}: {error}")
    raise SimulationError("; ".join(failures))


# From zero with the supplies ramped, in steps of at most 2 ns. The points
# from the settling window's start on are kept, and every node gets a
# nodeset for the operating point of the same circuit (noise.seed_lines).
POWER_UP = """\
{prelude}
.control
set num_threads=1
{setup}option temp={temperature}
tran 10n {stop:.6g}u {first:.6g}u 2n uic
set filetype=ascii
write {state}
echo "settle_done = 1"
.endc
"""


def power_up(title, prelude, folder, name, temperature, stop_us, setup="", minutes=10, window_us=None):
    """Runs a power-up transient and writes the nodesets of its end to NAME_nodesets.sp.

    prelude includes the circuit, setup holds control lines ahead of the
    transient. A node that settles over window_us, a (start, stop) pair in
    us that defaults to the last 0.1 us, is seeded at its last value, and one
    that does not at its mean over the window. Returns the path of the
    nodeset file.
    """
    folder = Path(folder)
    state = folder / f"{name}.raw"
    state.unlink(missing_ok=True)
    window_us = window_us or (stop_us - 0.1, stop_us)
    first = min(window_us[0], stop_us - 0.1)
    control = POWER_UP.format(prelude=prelude, setup=setup, temperature=temperature, stop=stop_us,
                              first=first, state=state.name)
    figures, _ = run(title, control, folder, name, minutes=minutes)
    need(figures, "settle_done")
    window = (window_us[0] * 1e-6, window_us[1] * 1e-6)
    try:
        settled = noise.settle_window(state, window)
    except (noise.NoiseError, OSError) as error:
        raise SimulationError(f"{folder}: {error}") from error
    lines = noise.seed_lines(settled)
    node, swing = noise.widest(settled)
    path = folder / f"{name}_nodesets.sp"
    comment = (f"* from {window_us[0]:g} to {window_us[1]:g} us the widest swing is {swing * 1e3:.4g} mV, at {node};"
               f" nodes that moved over {noise.SETTLED_SWING * 1e3:g} mV there are seeded at their mean")
    path.write_text("\n".join([comment] + lines) + "\n")
    return path


def parse(log):
    """Figures printed as 'name = number'; a name printed twice keeps its last value."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1].lower()] = float(match[2])
    return figures


def need(figures, *names):
    """The named figures, or SimulationError naming those that are missing."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"missing figures: {', '.join(missing)}")
    return [figures[name] for name in names]


def columns(path):
    """The numbers of a wrdata file, or SimulationError when it is missing or garbled."""
    if not Path(path).exists():
        raise SimulationError(f"{path} was not written")
    try:
        return numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from error


def command(main, name):
    """Runs a command bench's main; a failed simulation exits non-zero with its reason."""
    try:
        main()
    except SimulationError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
