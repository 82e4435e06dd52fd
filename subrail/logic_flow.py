# ============================================================================
# logic_flow.py            stock OpenROAD flow run of the logic
# ============================================================================
"""Places and routes the logic with the stock flow in $SIGNOFF_DIR and prints its slack, violations and leakage."""

import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "subrail_logic"
CORNERS = ("slow", "fast")
CORES = 2
MINUTES = 25
# the flow rounds its metrics, the corner report gives four digits
AGREEMENT_NS = 1e-3
# In PD the logic's clock is stopped, so its supply carries leakage alone.
# Each corner's leakage power is computed at its Liberty supply (flow/config.mk:
# sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C).
SUPPLY_V = {"slow": 1.08, "fast": 1.32}

CORNER_LINE = re.compile(r"^(\w+)\s+(setup|hold)\s+([-+]?\d+\.\d+)\s+ns$")
DERATE_LINE = re.compile(r"^set_timing_derate((?:\s+-[a-z_]+)+)\s+(\d+\.\d+)$")
POWER_SECTION = re.compile(r"^\w+ report_power$")
POWER_CORNER = re.compile(r"^Corner: (\w+)$")
POWER_HEADER = re.compile(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total$")
POWER_UNIT = re.compile(r"^Power\s+Power\s+Power\s+Power \(Watts\)$")
NUMBER = r"(\d+\.\d+e[-+]\d+)"
POWER_TOTAL = re.compile(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+\d+\.\d+%$")


class FlowError(RuntimeError):
    """The flow failed, or a figure is missing from its reports."""


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def corner_slacks(text):
    """{(corner, 'setup' or 'hold'): ns} from the corner report that flow/corner_slack.tcl writes."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = CORNER_LINE.match(line.strip())
        if not match:
            raise FlowError(f"corner report line {number} not understood: {line.strip()!r}")
        key = (match[1], match[2])
        if key in slacks:
            raise FlowError(f"corner report gives {key[1]} at {key[0]} twice")
        slacks[key] = float(match[3])
    return slacks


def worst_slacks(slacks, corners=CORNERS):
    """Worst setup and worst hold slack over the corners, each of which must be in the report."""
    missing = [f"{check} at {corner}" for corner in corners for check in ("setup", "hold")
               if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"corner report lacks {', '.join(missing)}")
    setup = min(slacks[(corner, "setup")] for corner in corners)
    hold = min(slacks[(corner, "hold")] for corner in corners)
    return setup, hold


def derate_percent(text):
    """The smaller of the early and late derates that the flow's final SDC holds, in percent."""
    early, late = [], []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("set_timing_derate"):
            continue
        match = DERATE_LINE.match(line)
        if not match:
            raise FlowError(f"derate not understood: {line!r}")
        flags = match[1].split()
        factor = float(match[2])
        if "-early" in flags:
            early.append(100 * (1 - factor))
        elif "-late" in flags:
            late.append(100 * (factor - 1))
        else:
            raise FlowError(f"derate is neither early nor late: {line!r}")
    if not early or not late:
        raise FlowError("final SDC lacks an early or a late derate")
    return min(early + late)


def leakage_watts(text, corners=CORNERS):
    """{corner: leakage in W} from the power tables of the flow's finish report, one for each corner."""
    # Timing paths in the same report carry "Corner:" lines too, so only the
    # report_power section is read.
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if POWER_SECTION.match(line.strip())]
    if len(starts) != 1:
        raise FlowError(f"finish report holds {len(starts)} report_power sections, not one")
    leakage = {}
    corner, stage = None, None
    for number, line in enumerate(lines[starts[0] + 1:], starts[0] + 2):
        line = line.strip()
        if line.startswith("====="):
            break
        title = POWER_CORNER.match(line)
        if title:
            corner, stage = title[1], "title"
        elif corner is None or not line or line.startswith("-----"):
            continue
        elif stage == "title" and POWER_HEADER.match(line):
            stage = "header"
        elif stage == "header":
            if not POWER_UNIT.match(line):
                raise FlowError(f"power report line {number} gives no power in watts: {line!r}")
            stage = "table"
        elif stage == "table" and line.startswith("Total"):
            match = POWER_TOTAL.match(line)
            if not match:
                raise FlowError(f"power report line {number} not understood: {line!r}")
            if corner in leakage:
                raise FlowError(f"power report gives {corner} twice")
            leakage[corner] = float(match[3])
            corner, stage = None, None
        elif stage == "title":
            raise FlowError(f"power report line {number} is no power table under corner {corner}: {line!r}")
    missing = [corner for corner in corners if corner not in leakage]
    if missing:
        raise FlowError(f"power report lacks the total at {', '.join(missing)}")
    return {corner: leakage[corner] for corner in corners}


def metrics(text, source):
    """A metrics JSON that the flow wrote, as {key: [values]}."""
    # The flow writes some keys twice, such as the instance count with and
    # without fillers, so every value is kept.
    def pairs(items):
        found = {}
        for key, value in items:
            found.setdefault(key, []).append(value)
        return found
    try:
        values = json.loads(text, object_pairs_hook=pairs)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source}: {error}") from error
    if not isinstance(values, dict):
        raise FlowError(f"{source} holds no metrics")
    return values


def metric(values, key, source):
    """One number from a metrics dict, which the flow must give once."""
    found = values.get(key, [])
    if len(found) > 1:
        raise FlowError(f"{source} gives {key} {len(found)} times")
    if not found or isinstance(found[0], bool) or not isinstance(found[0], (int, float)):
        raise FlowError(f"{source} lacks {key}")
    return found[0]


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} was not written")
    return path.read_text()


def figures(work):
    """Every printed figure, from the reports under the flow's work folder."""
    tail = Path(PLATFORM) / DESIGN / "base"
    logs = Path(work) / "logs" / tail
    final = metrics(read(logs / "6_report.json"), "6_report.json")
    route = metrics(read(logs / "5_2_route.json"), "5_2_route.json")

    setup, hold = worst_slacks(corner_slacks(read(Path(work) / "reports" / tail / "6_corner_slack.rpt")))
    for name, worst, key in (("setup", setup, "finish__timing__setup__ws"),
                             ("hold", hold, "finish__timing__hold__ws")):
        flow = metric(final, key, "6_report.json")
        if abs(worst - flow) > AGREEMENT_NS:
            raise FlowError(f"worst {name} slack {worst} ns from the corners, {flow} ns in the flow's metrics")

    leakage = leakage_watts(read(Path(work) / "reports" / tail / "6_finish.rpt"))
    worst_leakage = max(leakage.values())
    unknown = sorted(set(leakage) - set(SUPPLY_V))
    if unknown:
        raise FlowError(f"no Liberty supply for the corners {', '.join(unknown)}")
    worst_current = max(watts / SUPPLY_V[corner] for corner, watts in leakage.items())

    violations = metric(route, "detailedroute__route__drc_errors", "5_2_route.json")
    if violations != int(violations) or violations < 0:
        raise FlowError(f"route violations read as {violations}")
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "derate_percent": derate_percent(read(Path(work) / "results" / tail / "6_final.sdc")),
        "route_violations": int(violations),
        "cell_count": int(metric(final, "finish__design__instance__count__stdcell", "6_report.json")),
        "core_area_um2": metric(final, "finish__design__core__area", "6_report.json"),
        **{f"logic_leakage_{corner}_uw": 1e6 * watts for corner, watts in leakage.items()},
        "logic_leakage_uw": 1e6 * worst_leakage,
        "logic_pd_current_ua": 1e6 * worst_current,
    }


# ----------------------------------------------------------------------------
# Flow run
# ----------------------------------------------------------------------------

def run_flow(work, log):
    """make in the stock flow, with every output under work; returns the wall time in seconds."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is unset")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", "finish"]
    # an outer make's flags and variables would reach the flow's own make
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    start = time.monotonic()
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, env=environment,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=60 * MINUTES)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"the flow ran past {MINUTES} minutes, see {log}") from None
    if code != 0:
        raise FlowError(f"the flow failed with exit code {code}, see {log}")
    return time.monotonic() - start


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FlowError("SIGNOFF_DIR is unset")
    folder = Path(folder).resolve()
    work = folder / "orfs"
    # stale results would let make skip steps
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    seconds = run_flow(work, folder / "flow.log")
    values = figures(work)
    values["flow_seconds"] = round(seconds)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
