# ============================================================================
# dac_step.py              DAC step and integrator path delays
# ============================================================================
"""Reads the waveforms that benches/dac_step.sp writes and prints the DAC
steps, the integrator path delays and the T-network's ratio error."""

import math
import os
import sys
from pathlib import Path

import numpy

DATA_FILE = "dac_step.dat"
COLUMNS = ("time", "clock", "decision", "dac1p", "dac1n", "dac2p", "dac2n",
           "unit1", "unit2", "out1", "cap2", "sum1", "sum2")

# falling clock edges of the deck that take the 0-to-1 and the 1-to-0
# decision, and the last moment that a figure reads
PERIOD = 195.3125e-9
RISE_EDGE = 2 * PERIOD
FALL_EDGE = 3 * PERIOD
RUN_END = 780e-9
EDGE_SEARCH = 5e-9
SETTLED_AHEAD = 2e-9

# Levels are straight lines fitted over the last 60 ns ahead of an edge and
# ahead of the next one, so that a slow trend under a step (the R2 current
# of the ramping first integrator in C2) is not taken as part of the step.
FIT_SPAN = 60e-9

# slopes on a 50 ps grid, averaged over 1 ns
GRID = 50e-12
SMOOTH = 1e-9

# Rdac2 against Rdac1 by unit counts, Ra + Rc + Ra Rc / Rb over four units
T_RATIO = 543 / 75

# The ramping integrator holds its summing nodes about 24 mV (OTA1) and 8 mV
# (OTA2) apart while q = 1, which moves the last unit's current by up to 10 %.
# That share is added back through each network's resistance seen from its
# summing node, in units: Rdac1 is four, the T is Rc + Ra Rb / (Ra + Rb).
RDAC1_OUTPUT = 4
T_OUTPUT = 3 + 2 * 0.25 / 2.25

STEPS = ("rise", "fall")


class StepError(RuntimeError):
    """The waveform file is missing or unusable, or a step is not found."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read(path):
    """Columns of the wrdata file, by name, checked for shape and order."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise StepError(f"cannot read {path}: {error}") from error
    if not lines or tuple(lines[0]) != COLUMNS:
        raise StepError(f"{path}: header is not {' '.join(COLUMNS)}")
    if len(lines) < 100:
        raise StepError(f"{path}: only {len(lines) - 1} rows")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise StepError(f"{path}: line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise StepError(f"{path}: line {number}: {error}") from error
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise StepError(f"{path}: a value is not finite")
    columns = dict(zip(COLUMNS, data.T))
    times = columns["time"]
    if numpy.any(numpy.diff(times) <= 0):
        raise StepError(f"{path}: time is not increasing")
    if times[0] > 0 or times[-1] < RUN_END - SETTLED_AHEAD / 2:
        raise StepError(f"{path}: the run covers {times[0] * 1e9:.1f} to {times[-1] * 1e9:.1f} ns, "
                        f"not 0 to {RUN_END * 1e9:.0f} ns")
    return columns


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def crossing(times, values, level, after, direction):
    """First time after `after` where values cross level rising (+1) or falling (-1)."""
    above = direction * (values - level) > 0
    start = max(1, int(numpy.searchsorted(times, after)))
    for index in range(start, times.size):
        if above[index] and not above[index - 1]:
            low, high = values[index - 1], values[index]
            fraction = (level - low) / (high - low) if high != low else 0.0
            return max(after, times[index - 1] + fraction * (times[index] - times[index - 1]))
    raise StepError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:.4g} "
                    f"after {after * 1e9:.2f} ns")


def clock_edge(times, clock, edge):
    """The clock's falling half-supply crossing within EDGE_SEARCH of edge."""
    supply = float(numpy.max(clock))
    if not supply > 0:
        raise StepError("the clock never rises")
    moment = crossing(times, clock, supply / 2, edge - EDGE_SEARCH, -1)
    if moment > edge + EDGE_SEARCH:
        raise StepError(f"no falling clock edge within {EDGE_SEARCH * 1e9:.0f} ns of {edge * 1e9:.2f} ns")
    return moment


def slope(times, values):
    """Time derivative on a uniform grid, averaged over SMOOTH."""
    grid = numpy.arange(times[0], times[-1], GRID)
    resampled = numpy.interp(grid, times, values)
    derivative = numpy.gradient(resampled, GRID)
    width = int(round(SMOOTH / GRID))
    window = numpy.ones(width) / width
    smoothed = numpy.convolve(derivative, window, mode="same")
    # the ends of the window see a truncated average
    return grid[width:-width], smoothed[width:-width]


def trend(times, values, start, stop):
    """Slope and intercept of a straight line fitted between start and stop."""
    inside = (times >= start) & (times <= stop)
    if inside.sum() < 10:
        raise StepError(f"too few points between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return numpy.polyfit(times[inside], values[inside], 1)


def step_delay(times, values, clocked, edge, until):
    """Seconds from the clock edge to half of the step of values at edge.

    The step is the line fitted ahead of `until` against the line fitted
    ahead of the edge, both taken at the edge. The trend that the later
    line adds is taken off the waveform before its half level is sought.
    Returns the delay and the step.
    """
    before = trend(times, values, edge - FIT_SPAN, edge - SETTLED_AHEAD)
    after = trend(times, values, until - FIT_SPAN, until - SETTLED_AHEAD)
    change = numpy.polyval(after, edge) - numpy.polyval(before, edge)
    background = numpy.polyval(before, times) + (after[0] - before[0]) * numpy.clip(times - edge, 0, None)
    residue = values - background
    scale = numpy.max(numpy.abs(values[(times >= edge - FIT_SPAN) & (times <= until)]))
    if not abs(change) > 1e-3 * scale:
        raise StepError(f"no step at the edge of {edge * 1e9:.2f} ns")
    direction = 1 if change > 0 else -1
    halfway = crossing(times, residue, change / 2, clocked, direction)
    if halfway >= until - SETTLED_AHEAD:
        raise StepError(f"the step at {edge * 1e9:.2f} ns does not pass half before the next edge")
    return halfway - clocked, change


def level(times, values, moment):
    return float(numpy.interp(moment - SETTLED_AHEAD, times, values))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def check_decisions(columns):
    """The flop must go 0 to 1 at the first edge and 1 to 0 at the second."""
    times, decision = columns["time"], columns["decision"]
    supply = float(numpy.max(columns["clock"]))
    expected = ((RISE_EDGE, False), (FALL_EDGE, True), (RUN_END, False))
    for moment, high in expected:
        if (level(times, decision, moment) > supply / 2) != high:
            raise StepError(f"the flop is not {int(high)} ahead of {moment * 1e9:.2f} ns")


def ratio_error_pct(columns):
    """Rdac2 against Rdac1 times T_RATIO, from the settled levels, in %.

    Each transresistance is the differential DAC voltage step over the
    differential current step that a held summing node would take. Both
    networks end in the same unit, so the unit's resistance cancels.
    """
    times = columns["time"]
    resistances = []
    for dac, unit, summing, output_units in (("dac1", "unit1", "sum1", RDAC1_OUTPUT),
                                             ("dac2", "unit2", "sum2", T_OUTPUT)):
        steps = []
        for name in (f"{dac}p", f"{dac}n", unit, summing):
            levels = [level(times, columns[name], moment) for moment in (RISE_EDGE, FALL_EDGE, RUN_END)]
            steps.append(levels[1] - (levels[0] + levels[2]) / 2)
        positive, negative, reading, error = steps
        voltage = positive - negative
        current = reading + error / output_units
        # q = 1 feeds back against a positive input, so it drives the p side low
        if not voltage < 0:
            raise StepError(f"{dac} does not fall when the flop goes to 1 ({voltage:.4g} V)")
        if not current < 0:
            raise StepError(f"{unit} does not follow {dac} ({current:.4g} V)")
        resistances.append(voltage / current)
    return 100 * (resistances[1] / resistances[0] / T_RATIO - 1)


def skew_ns(times, positive, negative, clocked, until):
    """Time between the half-swing crossings of the two sides of one DAC."""
    moments = []
    for side in (positive, negative):
        start = level(times, side, clocked + SETTLED_AHEAD)
        end = level(times, side, until)
        moments.append(crossing(times, side, (start + end) / 2, clocked, 1 if end > start else -1))
    return 1e9 * abs(moments[0] - moments[1])


def figures(folder):
    """Every figure of the bench from the waveform file in folder, by name."""
    columns = read(Path(folder) / DATA_FILE)
    check_decisions(columns)
    times = columns["time"]
    edges = {"rise": (RISE_EDGE, FALL_EDGE), "fall": (FALL_EDGE, RUN_END)}
    slope1 = slope(times, columns["out1"])
    slope2 = slope(times, columns["cap2"])
    signals = {
        "dac1": (times, columns["unit1"]),
        "dac2": (times, columns["unit2"]),
        "int1_path": slope1,
        "int2_path": slope2,
    }
    result = {}
    for name, (grid, values) in signals.items():
        for step in STEPS:
            edge, until = edges[step]
            clocked = clock_edge(times, columns["clock"], edge)
            delay, _ = step_delay(grid, values, clocked, edge, until)
            result[f"{name}_{step}_ns"] = 1e9 * delay
        result[f"{name}_delay_ns"] = max(result[f"{name}_{step}_ns"] for step in STEPS)
    result["dac2_ratio_error_pct"] = ratio_error_pct(columns)
    for dac in ("dac1", "dac2"):
        result[f"{dac}_skew_ns"] = max(
            skew_ns(times, columns[f"{dac}p"], columns[f"{dac}n"], clock_edge(times, columns["clock"], edge),
                    until)
            for edge, until in edges.values())
    for name, value in result.items():
        if not math.isfinite(value):
            raise StepError(f"{name} is not finite")
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("dac_step: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        result = figures(folder)
    except StepError as error:
        print(f"dac_step: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
