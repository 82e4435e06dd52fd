# ============================================================================
# startup.py               supply-ramp start-up figures of the bias
# ============================================================================
"""Reads the waveforms that benches/bias_startup.sp writes and prints the end
current and settling over the supply ramps, the start-up pulse widths, and the
supply current of one block running and in PD."""

import math
import os
import sys
from pathlib import Path

DATA_FILE = "startup.dat"
SUPPLY_FRACTION = 0.9
BAND = 0.02
FINAL_WINDOW = 0.05
SETTLED_SPAN = 0.25

# PD current is averaged from half to nine tenths of the PD interval, after
# the mirror gates have reached their rails and before PD falls
PD_WINDOW = (0.5, 0.9)

CYCLE_COLUMNS = ("cycle_supply", "cycle_current", "cycle_outputs", "cycle_block",
                 "cycle_pd", "cycle_pulse")


class StartupError(RuntimeError):
    """The waveform file is missing or unusable, or a current never settles."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def parse(text):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise StartupError("waveform file holds no data")
    names = lines[0]
    if len(set(names)) != len(names):
        raise StartupError("waveform file repeats a column name")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise StartupError(f"line {number}: {len(fields)} fields, header has {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError as error:
                raise StartupError(f"line {number}: '{field}' is not a number") from error
            if not math.isfinite(value):
                raise StartupError(f"line {number}: {field} in column {name}")
            columns[name].append(value)
    return columns


def ramps(columns):
    """(name, time, supply, current) for every supply_NAME with its current_NAME."""
    if "time" not in columns:
        raise StartupError("waveform file has no time column")
    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise StartupError("time column is not increasing")
    found = []
    for column in columns:
        if column.startswith("supply_"):
            name = column[len("supply_"):]
            if "current_" + name not in columns:
                raise StartupError(f"ramp {name} has no current column")
            found.append((name, time, columns[column], columns["current_" + name]))
    if not found:
        raise StartupError("waveform file holds no supply ramp")
    return found


# ----------------------------------------------------------------------------
# Figures of one ramp
# ----------------------------------------------------------------------------

def crossing(time, values, level):
    """First time at which values reach level, interpolated between samples."""
    for index in range(1, len(values)):
        if values[index] >= level:
            earlier, later = values[index - 1], values[index]
            if later == earlier or earlier >= level:
                return time[index]
            part = (level - earlier) / (later - earlier)
            return time[index - 1] + part * (time[index] - time[index - 1])
    raise StartupError(f"supply never reaches {level:.4g} V")


def final_current(time, current):
    """Mean magnitude over the last FINAL_WINDOW of the record."""
    start = time[-1] - FINAL_WINDOW * (time[-1] - time[0])
    window = [abs(value) for moment, value in zip(time, current) if moment >= start]
    return sum(window) / len(window), start


def settle_after(time, current, start):
    """Seconds from start until the current stays within BAND of its final
    value.

    The current must hold the band over the last SETTLED_SPAN of the record,
    so that a slow drift or a ringing current is not taken as settled."""
    final, _ = final_current(time, current)
    if final <= 0:
        raise StartupError("final current is zero")
    limit = BAND * final
    outside = [index for index, value in enumerate(current) if abs(abs(value) - final) > limit]
    span_start = time[-1] - SETTLED_SPAN * (time[-1] - time[0])
    if outside and time[outside[-1]] >= span_start:
        raise StartupError(f"current still moves by more than {100 * BAND:g}% late in the record")
    if not outside:
        return 0.0
    last = outside[-1]
    earlier, later = abs(current[last]) - final, abs(current[last + 1]) - final
    edge = limit if earlier > 0 else -limit
    part = (edge - earlier) / (later - earlier) if later != earlier else 0.0
    settled = time[last] + part * (time[last + 1] - time[last])
    return max(0.0, settled - start)


def settle_time(time, supply, current):
    """Seconds from SUPPLY_FRACTION of the final supply until the current
    stays within BAND of its final value."""
    start = crossing(time, supply, SUPPLY_FRACTION * supply[-1])
    return settle_after(time, current, start)


# ----------------------------------------------------------------------------
# PD cycle and start-up pulse
# ----------------------------------------------------------------------------

def edges(time, values, level):
    """Rising and falling crossings of level, each interpolated."""
    rising, falling = [], []
    for index in range(1, len(values)):
        earlier, later = values[index - 1], values[index]
        if (earlier < level) == (later < level):
            continue
        part = (level - earlier) / (later - earlier)
        moment = time[index - 1] + part * (time[index] - time[index - 1])
        (rising if later >= level else falling).append(moment)
    return rising, falling


def pd_interval(time, pd):
    """Rise and fall of the one PD pulse of the record."""
    level = 0.5 * max(pd)
    if level <= 0:
        raise StartupError("PD never rises")
    rising, falling = edges(time, pd, level)
    if len(rising) != 1 or len(falling) != 1 or falling[0] <= rising[0]:
        raise StartupError(f"PD has {len(rising)} rises and {len(falling)} falls, expected one pulse")
    return rising[0], falling[0]


def pulse_width(time, pulse, level, start, stop=None):
    """Seconds from start until the pulse falls below level for the last time
    before stop (the end of the record if None), or zero if it is never high
    in between.

    A pulse that is still high at stop has not ended and raises, and a pulse
    that falls and rises again counts until its last fall."""
    inside = [index for index, moment in enumerate(time)
              if moment >= start and (stop is None or moment < stop)]
    if len(inside) < 2:
        raise StartupError("no samples between the pulse's start and stop")
    first, last = inside[0], inside[-1]
    if pulse[last] >= level:
        raise StartupError(f"start-up pulse still high at {1e6 * time[last]:.4g} us")
    _, falling = edges(time[first:last + 1], pulse[first:last + 1], level)
    if not falling:
        return 0.0
    return max(0.0, falling[-1] - start)


def mean_over(time, values, begin, end):
    """Time-weighted mean of values between begin and end."""
    points = [(moment, value) for moment, value in zip(time, values) if begin <= moment <= end]
    if len(points) < 2:
        raise StartupError(f"too few samples from {1e6 * begin:.4g} to {1e6 * end:.4g} us")
    area = sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2
               for earlier, later in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def pd_current(time, supply_current, rise, fall):
    """Magnitude of the mean supply current over PD_WINDOW of the PD
    interval, clear of both PD edges."""
    span = fall - rise
    begin, end = (rise + share * span for share in PD_WINDOW)
    return abs(mean_over(time, supply_current, begin, end))


def cycle(columns):
    """Figures of the instance that powers up, runs and goes through one PD
    cycle: release settling, the power-up and release pulse widths, the PD
    current of the block with its output sinks, and the running current of
    the block alone."""
    missing = [name for name in CYCLE_COLUMNS if name not in columns]
    if missing:
        raise StartupError(f"waveform file has no {', '.join(missing)}")
    time = columns["time"]
    supply = columns["cycle_supply"]
    rise, fall = pd_interval(time, columns["cycle_pd"])
    level = 0.5 * supply[-1]
    powered = crossing(time, supply, SUPPLY_FRACTION * supply[-1])
    if powered >= rise:
        raise StartupError("PD rises before the supply is up")
    pulses = [pulse_width(time, columns["cycle_pulse"], level, powered, rise),
              pulse_width(time, columns["cycle_pulse"], level, fall)]
    total = [block + outputs for block, outputs in zip(columns["cycle_block"], columns["cycle_outputs"])]
    return {
        "release_settle": settle_after(time, columns["cycle_current"], fall),
        "pulses": pulses,
        "pd_supply": pd_current(time, total, rise, fall),
        "supply": final_current(time, columns["cycle_block"])[0],
    }


# ----------------------------------------------------------------------------
# Worst case over the ramps
# ----------------------------------------------------------------------------

def ramp_figures(columns):
    """End current in uA and settling in us of every supply ramp."""
    currents, settles = [], []
    for _, time, supply, current in ramps(columns):
        currents.append(1e6 * final_current(time, current)[0])
        settles.append(1e6 * settle_time(time, supply, current))
    return currents, settles


def worst(columns):
    """Lowest end current in uA and longest settling in us over every ramp."""
    currents, settles = ramp_figures(columns)
    return min(currents), max(settles)


def figures(columns):
    """Every printed figure, by name, in uA and us.

    current_ua is the lower end current of the slow and fast ramps and
    current_high_ua the higher. The pulse widths are those of the fast ramp's
    power-up and of the cycle's power-up and release, each from 90 % supply
    or from PD falling until su falls through half the supply. On the slow
    ramp su falls long before 90 % supply, so it is only checked to end low."""
    currents, settles = ramp_figures(columns)
    missing = [name for name in ("pulse_fast", "pulse_slow") if name not in columns]
    if missing:
        raise StartupError(f"waveform file has no {', '.join(missing)}")
    time = columns["time"]
    slow_end = 0.5 * columns["supply_slow"][-1]
    if columns["pulse_slow"][-1] >= slow_end:
        raise StartupError("start-up pulse of the slow ramp is still high at the end")
    supply = columns["supply_fast"]
    powered = crossing(time, supply, SUPPLY_FRACTION * supply[-1])
    fast_pulse = pulse_width(time, columns["pulse_fast"], 0.5 * supply[-1], powered)
    result = cycle(columns)
    widths = [1e6 * width for width in [fast_pulse] + result["pulses"]]
    return {
        "current_ua": min(currents),
        "current_high_ua": max(currents),
        "settle_us": max(settles),
        "release_settle_us": 1e6 * result["release_settle"],
        "su_width_us": min(widths),
        "su_width_max_us": max(widths),
        "pd_supply_ua": 1e6 * result["pd_supply"],
        "bias_supply_ua": 1e6 * result["supply"],
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("startup: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    path = Path(folder) / DATA_FILE
    try:
        values = figures(parse(path.read_text()))
    except OSError as error:
        print(f"startup: cannot read {path}: {error}", file=sys.stderr)
        return 1
    except StartupError as error:
        print(f"startup: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
