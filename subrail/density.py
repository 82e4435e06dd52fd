# ============================================================================
# density.py               bitstream density, power and swings of a run
# ============================================================================
"""Figures of a whole-modulator run from its wrdata table."""

from pathlib import Path

import numpy

FULL_SCALE = 0.5
# A run from power-up counts from clock 128 (25 us). A run with a PD cycle
# counts from clock 190, which must lie at least 20 us after PD falls.
FIRST_CLOCK = 128
RELEASE_FIRST_CLOCK = 190
RELEASE_WAIT = 20e-6
CLOCKS = 256
PERIOD = 1 / 5.12e6
# common modes settled: within 10 mV of their final values, each averaged
# over a clock period on a 1 ns grid, counted from the end of the supply ramp
SETTLE_BAND = 0.01
GRID = 1e-9
RAMP_DONE = 0.99
DATA_FILE = "modulator.dat"
COLUMNS = ("time", "v(clk)", "v(bs)", "v(vdd)", "v(vddh)", "i(vvdd)", "i(vvddh)",
           "v(dc_fs)", "v(pd)", "o1p", "o1n", "o2p", "o2n")


class MeasureError(ValueError):
    """The run's data cannot give the figure."""


def read_table(path, columns=COLUMNS):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    try:
        rows = numpy.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from error
    if rows.ndim != 2 or rows.shape[1] != len(names) or rows.shape[0] < 2 or not numpy.all(numpy.isfinite(rows)):
        raise MeasureError(f"{path}: ragged, short or not finite")
    return {name: rows[:, names.index(name)] for name in columns}


def rising_edges(times, clock, threshold):
    """Interpolated times at which the clock rises through the threshold."""
    index = numpy.flatnonzero((clock[:-1] < threshold) & (clock[1:] >= threshold))
    share = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return times[index] + share * (times[index + 1] - times[index])


def bits_at(times, signal, edges, threshold):
    """The bitstream as the logic sees it: BS taken at each rising clock edge."""
    return (numpy.interp(edges, times, signal) > threshold).astype(int)


def window(edges, first=FIRST_CLOCK, count=CLOCKS):
    if len(edges) < first + count:
        raise MeasureError(f"only {len(edges)} clock edges, {first + count} needed")
    return edges[first:first + count]


def density(bits):
    bits = numpy.asarray(bits)
    if bits.size == 0:
        raise MeasureError("no bits to count")
    return float(bits.mean())


def expected_density(dc_fs):
    """A DC input of dc_fs (in full scale) settles to a density of (1 + dc_fs) / 2."""
    return (1 + dc_fs) / 2


def mean_power(times, start, stop, *rails):
    """Mean power over [start, stop] from (voltage, current into the source) pairs."""
    inside = (times >= start) & (times <= stop)
    if inside.sum() < 2:
        raise MeasureError("too few points in the power window")
    power = sum(-volts[inside] * amps[inside] for volts, amps in rails)
    return float(numpy.trapezoid(power, times[inside]) / (times[inside][-1] - times[inside][0]))


def peak(times, start, stop, positive, negative):
    inside = (times >= start) & (times <= stop)
    return float(numpy.max(numpy.abs(positive[inside] - negative[inside])))


def longest_run(bits):
    """Longest run of equal bits."""
    bits = numpy.asarray(bits)
    if bits.size == 0:
        raise MeasureError("no bits to count")
    changes = numpy.flatnonzero(numpy.diff(bits) != 0)
    bounds = numpy.concatenate(([-1], changes, [bits.size - 1]))
    return int(numpy.max(numpy.diff(bounds)))


def ramp_end(times, supply_voltage, supply):
    """Time at which the supply first reaches 99 % of its final value."""
    reached = numpy.flatnonzero(supply_voltage >= RAMP_DONE * supply)
    if reached.size == 0:
        raise MeasureError("the supply never reaches its final value")
    return float(times[reached[0]])


def period_mean(times, values, start, stop):
    """Values on a 1 ns grid from start to stop, each the mean over the clock period ending there."""
    grid = numpy.arange(start, stop, GRID)
    resampled = numpy.interp(grid, times, values)
    width = int(round(PERIOD / GRID))
    if grid.size <= width:
        raise MeasureError("too short a run to average over a clock period")
    total = numpy.concatenate(([0.0], numpy.cumsum(resampled)))
    return grid[width - 1:], (total[width:] - total[:-width]) / width


def pd_release(times, pd, supply):
    """Time at which PD last falls through half the supply, or None if it never rises."""
    high = pd > supply / 2
    if not high.any():
        return None
    if high[-1]:
        raise MeasureError("PD is still asserted at the end of the run")
    index = numpy.flatnonzero(high[:-1] & ~high[1:])[-1]
    share = (pd[index] - supply / 2) / (pd[index] - pd[index + 1])
    return float(times[index] + share * (times[index + 1] - times[index]))


def settle_time(times, start, final_start, final_stop, *levels):
    """Seconds from start until every level stays within SETTLE_BAND of its mean over the final span.

    Each level is first averaged over one clock period, so the clock's own
    kickback on the common mode does not count as unsettled.
    """
    if not start < final_start < final_stop:
        raise MeasureError("the final span does not follow the start")
    if not levels:
        raise MeasureError("no levels to settle")
    latest = start
    for values in levels:
        moments, averaged = period_mean(times, values, start, final_stop)
        final = float(numpy.mean(averaged[moments >= final_start]))
        outside = numpy.flatnonzero(numpy.abs(averaged - final) > SETTLE_BAND)
        if outside.size:
            latest = max(latest, float(moments[outside[-1]]))
    return latest - start


def figures(table):
    times = table["time"]
    supply = float(numpy.median(table["v(vdd)"][len(times) // 2:]))
    edges = rising_edges(times, table["v(clk)"], supply / 2)
    released = pd_release(times, table["v(pd)"], supply)
    counted = window(edges, FIRST_CLOCK if released is None else RELEASE_FIRST_CLOCK)
    if released is not None and counted[0] < released + RELEASE_WAIT:
        raise MeasureError(f"PD falls at {1e6 * released:.2f} us, less than "
                           f"{1e6 * RELEASE_WAIT:.0f} us before the window")
    bits = bits_at(times, table["v(bs)"], counted, supply / 2)
    dc_fs = float(table["v(dc_fs)"][-1])
    start, stop = counted[0], counted[-1]
    result = {
        "density": density(bits),
        "density_first_half": density(bits[:CLOCKS // 2]),
        "density_second_half": density(bits[CLOCKS // 2:]),
        "power_mw": 1e3 * mean_power(times, start, stop, (table["v(vdd)"], table["i(vvdd)"]),
                                     (table["v(vddh)"], table["i(vvddh)"])),
        "int1_peak_vfs": peak(times, start, stop, table["o1p"], table["o1n"]) / FULL_SCALE,
        "int2_peak_vfs": peak(times, start, stop, table["o2p"], table["o2n"]) / FULL_SCALE,
        "dc_fs": dc_fs,
        "longest_run": longest_run(bits),
    }
    common1 = (table["o1p"] + table["o1n"]) / 2
    common2 = (table["o2p"] + table["o2n"]) / 2
    if released is None:
        ramped = ramp_end(times, table["v(vdd)"], supply)
        result["settle_us"] = 1e6 * settle_time(times, ramped, start, stop, common1, common2)
    else:
        result["pd_release_settle_us"] = 1e6 * settle_time(times, released, start, stop, common1, common2)
    result["worst_density_error"] = abs(result["density"] - expected_density(dc_fs))
    return result
