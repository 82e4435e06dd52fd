# ============================================================================
# icarus.py                Icarus Verilog runs of the logic benches
# ============================================================================
"""Compiles a bench with iverilog, runs it in vvp and reads its final count."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from .spice import ROOT, SimulationError

RTL = [ROOT / "logic" / name for name in ("synchroniser.sv", "decimator.sv", "subrail_logic.sv")]
MODEL = ROOT / "model" / "modulator.sv"
COUNT = re.compile(r"^([A-Za-z_]\w*) = (\d+)$")


def folder():
    """The work folder that signoff hands over."""
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise SimulationError("not started by signoff: SIGNOFF_DIR unset")
    return Path(path)


def simulate(top, sources, work, minutes):
    """Compiles and runs the bench module top; returns the vvp log."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} not found on PATH")
    missing = [str(source) for source in sources if not Path(source).is_file()]
    if missing:
        raise SimulationError(f"missing sources: {', '.join(missing)}")

    compiled = f"{top}.vvp"
    steps = (("compile", ["iverilog", "-g2012", "-o", compiled, "-s", top, *map(str, sources)]),
             ("run", ["vvp", "-n", compiled]))
    for step, command in steps:
        try:
            done = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=60 * minutes)
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{top}: {command[0]} ran past {minutes} minutes") from error
        log = done.stdout + done.stderr
        (Path(work) / f"{top}_{step}.log").write_text(log)
        if done.returncode != 0:
            raise SimulationError(f"{top}: {command[0]} exited with {done.returncode}, see {top}_{step}.log")
    return done.stdout


def final_count(log, name):
    """The count that the bench's last line gives as 'name = N'."""
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    # vvp closes with the $finish line, which is not the bench's own
    if lines and "$finish called" in lines[-1]:
        lines.pop()
    if not lines:
        raise SimulationError(f"no output, so no {name} count")
    match = COUNT.match(lines[-1])
    if not match or match[1] != name:
        raise SimulationError(f"last line is '{lines[-1]}', not '{name} = N'")
    return int(match[2])
