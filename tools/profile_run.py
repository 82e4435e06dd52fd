# ============================================================================
# profile_run.py           device count and time profile of a modulator run
# ============================================================================
"""Profiles one whole-modulator run that signoff left in a folder.

    python3 tools/profile_run.py RUN_FOLDER

RUN_FOLDER holds the run's cells.spice, its deck modulator.sp and its
ngspice log (the bench writes `rusage all` after the transient). A deck
with no stop_time ran the earlier 88 us. Device instances are the kit's
devices under the modulator subcircuit, one for each instance line, so a
merged device with M counts once, as ngspice loads it once.
"""

import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = [ROOT / "cells" / name for name in ("integrator1.sp", "integrator2.sp", "modulator.sp")]
PERIOD = 1 / 5.12e6
RUSAGE = {
    "accepted": r"Accepted timepoints = (\d+)",
    "rejected": r"Rejected timepoints = (\d+)",
    "iterations": r"Transient iterations = (\d+)",
    "analysis_s": r"Transient analysis time = ([0-9.eE+-]+)",
    "load_s": r"Transient load time = ([0-9.eE+-]+)",
}


class ProfileError(ValueError):
    """The run folder cannot give the profile."""


def statements(text):
    """Netlist lines with their continuations joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def subcircuits(texts):
    """Each subcircuit's instances, as the names of what they instantiate."""
    found, current = {}, None
    for text in texts:
        for line in statements(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                found[current] = []
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword[0] == "x":
                found[current].append([word for word in words[1:] if "=" not in word][-1].lower())
    return found


def devices(found, top):
    """Kit devices under top, by model name."""
    if top not in found:
        raise ProfileError(f"no subcircuit {top}")
    count = Counter()
    for name in found[top]:
        if name in found:
            count.update(devices(found, name))
        else:
            count[name] += 1
    return count


def rusage(log_text):
    values = {}
    for name, pattern in RUSAGE.items():
        match = re.findall(pattern, log_text)
        if not match:
            raise ProfileError(f"the log has no '{pattern.split(' =')[0]}'")
        values[name] = float(match[-1])
    return values


def stop_time(deck_text):
    match = re.search(r"^\.csparam stop_time\s*=\s*([0-9.eE+-]+)", deck_text, re.M)
    return float(match[1]) if match else 88e-6


def profile(folder, levels=LEVELS):
    folder = Path(folder)
    cells, deck, log = folder / "cells.spice", folder / "modulator.sp", folder / "modulator.log"
    for path in (cells, deck, log):
        if not path.is_file():
            raise ProfileError(f"{folder} lacks {path.name}")
    found = subcircuits([cells.read_text()] + [path.read_text() for path in levels])
    count = devices(found, "modulator")
    values = rusage(log.read_text())
    clocks = stop_time(deck.read_text()) / PERIOD
    return {
        "instances": sum(count.values()),
        "mos": sum(number for name, number in count.items() if "mos" in name),
        "accepted_per_clock": values["accepted"] / clocks,
        "rejected_per_clock": values["rejected"] / clocks,
        "iterations_per_point": values["iterations"] / (values["accepted"] + values["rejected"]),
        "seconds_per_clock": values["analysis_s"] / clocks,
        "load_share": values["load_s"] / values["analysis_s"],
        "analysis_s": values["analysis_s"],
    }


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: python3 tools/profile_run.py RUN_FOLDER")
    try:
        result = profile(arguments[0])
    except (OSError, ProfileError) as error:
        sys.exit(f"profile_run: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
