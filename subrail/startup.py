# ============================================================================
# startup.py               supply-ramp start-up figures of the bias
# ============================================================================
"""Reads the supply ramps that benches/bias_startup.sp writes and prints the
worst end current and the worst settling time over the ramps."""

import math
import os
import sys
from pathlib import Path

DATA_FILE = "startup.dat"
SUPPLY_FRACTION = 0.9
BAND = 0.02
FINAL_WINDOW = 0.05
SETTLED_SPAN = 0.25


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


def settle_time(time, supply, current):
    """Seconds from SUPPLY_FRACTION of the final supply until the current
    stays within BAND of its final value.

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
    start = crossing(time, supply, SUPPLY_FRACTION * supply[-1])
    if not outside:
        return 0.0
    last = outside[-1]
    earlier, later = abs(current[last]) - final, abs(current[last + 1]) - final
    edge = limit if earlier > 0 else -limit
    part = (edge - earlier) / (later - earlier) if later != earlier else 0.0
    settled = time[last] + part * (time[last + 1] - time[last])
    return max(0.0, settled - start)


# ----------------------------------------------------------------------------
# Worst case over the ramps
# ----------------------------------------------------------------------------

def worst(columns):
    """Lowest end current in uA and longest settling in us over every ramp."""
    currents, settles = [], []
    for _, time, supply, current in ramps(columns):
        currents.append(1e6 * final_current(time, current)[0])
        settles.append(1e6 * settle_time(time, supply, current))
    return min(currents), max(settles)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("startup: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    path = Path(folder) / DATA_FILE
    try:
        current, settle = worst(parse(path.read_text()))
    except OSError as error:
        print(f"startup: cannot read {path}: {error}", file=sys.stderr)
        return 1
    except StartupError as error:
        print(f"startup: {path}: {error}", file=sys.stderr)
        return 1
    print(f"current_ua = {current:.4g}")
    print(f"settle_us = {settle:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
