# ============================================================================
# pd_current.py            supply current of the powered-down modulator
# ============================================================================
"""Reads the table that benches/pd.sp writes and prints the mean current of
each supply in PD, their sum, and the state of the loop just before PD."""

import os
import sys
from pathlib import Path

import numpy

from .density import MeasureError, read_table

DATA_FILE = "pd.dat"
SUPPLIES = {"vdd": "i(vvdd)", "vddh": "i(vvddh)", "vrefp": "i(vrp)", "vrefn": "i(vrn)"}
COLUMNS = ("time", "v(pd)", "v(bs)", "o1p", "o1n", "o2p", "o2n", *SUPPLIES.values())

# window after PD rises, late enough that the blocks have settled
WINDOW = (8e-6, 10e-6)
# The sums over the two halves of the window may differ by this share of the
# figure or by the floor, whichever is larger, or the current still moves.
DRIFT_SHARE = 0.05
DRIFT_FLOOR_UA = 0.01
# the loop's state over this span, ending just before PD rises
RUN_SPAN = 4e-6
RUN_GAP = 10e-9


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def pd_rise(times, pd):
    """The time at which PD rises through half its final level, once, from low."""
    level = pd[-1] / 2
    if level <= 0 or pd[0] >= level:
        raise MeasureError("PD does not start low and end high")
    crossings = numpy.flatnonzero((pd[:-1] < level) & (pd[1:] >= level))
    if len(crossings) != 1 or numpy.any(pd[crossings[0] + 1:] < level):
        raise MeasureError("PD does not rise exactly once and stay high")
    index = crossings[0]
    share = (level - pd[index]) / (pd[index + 1] - pd[index])
    return times[index] + share * (times[index + 1] - times[index])


def mean(times, values, start, stop):
    """Time average of values over [start, stop], on the simulator's uneven steps."""
    if stop <= start:
        raise MeasureError(f"empty span {start:g} to {stop:g} s")
    if start < times[0] or stop > times[-1]:
        raise MeasureError(f"the record ({times[0]:g} to {times[-1]:g} s) does not cover {start:g} to {stop:g} s")
    inside = (times > start) & (times < stop)
    grid = numpy.concatenate(([start], times[inside], [stop]))
    samples = numpy.interp(grid, times, values)
    return float(numpy.sum(numpy.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def supply_currents(columns, start, stop):
    """Mean current into the macro from each supply in uA; ngspice gives a source's current out of it as negative."""
    return {name: -1e6 * mean(columns["time"], columns[column], start, stop)
            for name, column in SUPPLIES.items()}


def total(currents):
    """Every supply counted as the magnitude of its mean, so a return into one cannot cancel another's draw."""
    return sum(abs(value) for value in currents.values())


def figures(columns):
    times = columns["time"]
    rise = pd_rise(times, columns["v(pd)"])
    start, stop = rise + WINDOW[0], rise + WINDOW[1]
    middle = (start + stop) / 2

    currents = supply_currents(columns, start, stop)
    current = total(currents)
    drift = total(supply_currents(columns, middle, stop)) - total(supply_currents(columns, start, middle))
    if abs(drift) > max(DRIFT_SHARE * current, DRIFT_FLOOR_UA):
        raise MeasureError(f"the PD current still moves: {drift:+.4g} uA between the halves of the window "
                           f"against {current:.4g} uA")

    before, after = rise - RUN_SPAN, rise - RUN_GAP
    high = columns["v(bs)"] > columns["v(pd)"][-1] / 2
    span = (times >= before) & (times <= after)
    result = {"pd_current_ua": current}
    result.update({f"pd_{name}_ua": value for name, value in currents.items()})
    result["pd_drift_ua"] = drift
    result["run_density"] = mean(times, high.astype(float), before, after)
    result["run_toggles"] = int(numpy.count_nonzero(numpy.diff(high[span].astype(int))))
    result["run_cm1_v"] = mean(times, (columns["o1p"] + columns["o1n"]) / 2, before, after)
    result["run_cm2_v"] = mean(times, (columns["o2p"] + columns["o2n"]) / 2, before, after)
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("pd_current: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        result = figures(read_table(Path(folder) / DATA_FILE, COLUMNS))
    except MeasureError as error:
        print(f"pd_current: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
