# ============================================================================
# trim.py                  tester procedure for the time-constant trim
# ============================================================================
"""Ramp timing of the first integrator and the binary search over TRIM."""

import math

import numpy

CODES = 32
SAMPLE_RATE = 5.12e6
UGF_TARGET = 0.17 * SAMPLE_RATE / (2 * math.pi)
TAU_TARGET = 1 / (2 * math.pi * UGF_TARGET)

# tester settings
PARK_INPUT = -0.25
STEP_INPUT = 0.25
PARK_TIME = 5e-6
RAMP_TIME = 8e-6
LOW_THRESHOLD = -0.15
HIGH_THRESHOLD = 0.15


class TrimError(ValueError):
    """The ramp or the search gave no usable answer."""


def rising_crossing(times, values, level, after=-math.inf):
    """First time after `after` at which values cross `level` upwards, interpolated."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 2 or not numpy.all(numpy.isfinite(values)):
        raise TrimError("ramp data is empty, ragged or not finite")
    below = values[:-1] < level
    above = values[1:] >= level
    for index in numpy.flatnonzero(below & above & (times[1:] > after)):
        share = (level - values[index]) / (values[index + 1] - values[index])
        return times[index] + share * (times[index + 1] - times[index])
    raise TrimError(f"the ramp never rises through {level:g} V after {after:g} s")


def ramp_interval(times, values, low=LOW_THRESHOLD, high=HIGH_THRESHOLD, after=PARK_TIME):
    """Time from the rising crossing of `low` to that of `high`, both after the step."""
    if not high > low:
        raise TrimError("the high threshold must lie above the low one")
    start = rising_crossing(times, values, low, after)
    return rising_crossing(times, values, high, start) - start


def time_constant(interval, step=STEP_INPUT, low=LOW_THRESHOLD, high=HIGH_THRESHOLD):
    """R1 C1 from the ramp: the differential output slews at step / (R1 C1)."""
    if not interval > 0:
        raise TrimError(f"ramp interval {interval!r} is not positive")
    return step * interval / (high - low)


def search(measure, target=TAU_TARGET, bits=5):
    """Binary search for the code nearest `target`; `measure` must fall as the code rises.

    Returns (code, value, visited), where visited maps every measured code to its value.
    """
    visited = {}

    def at(code):
        if code not in visited:
            visited[code] = measure(code)
        return visited[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if at(trial) >= target:
            code = trial

    # neighbours: code is the last one still at or above target
    candidates = [code] + ([code + 1] if code + 1 < (1 << bits) else [])
    best = min(candidates, key=lambda candidate: abs(at(candidate) - target))
    return best, at(best), visited


def check_code(code, bits=5):
    """A search that ends on either end of the range has lost the target."""
    if code in (0, (1 << bits) - 1):
        raise TrimError(f"the search ended on code {code}, so the target lies outside the trim range")
    return code


def ugf_error_pct(ugf, target=UGF_TARGET):
    return 100 * (ugf - target) / target


def worst_shift_pct(reference, *shifted):
    """The shift of f_u from its reference value that is largest in size, signed, in percent."""
    if not shifted:
        raise TrimError("no shifted f_u to compare")
    values = (reference,) + shifted
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise TrimError(f"f_u values {values} are not all positive")
    return max((100 * (value - reference) / reference for value in shifted), key=abs)


def tone_unity_gain(times, values, start, stop, frequency, amplitude):
    """Unity-gain frequency f |H(f)| from a tone riding on the ramp between start and stop.

    The output is fitted with an offset, a slope and the tone's sine and cosine,
    so the ramp carries the integrator through its linear range while the tone
    gives the gain at the one frequency.
    """
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if times.shape != values.shape or not numpy.all(numpy.isfinite(values)):
        raise TrimError("tone data is ragged or not finite")
    inside = (times >= start) & (times <= stop)
    if (stop - start) * frequency < 1 or inside.sum() < 50:
        raise TrimError("the fit window holds less than one period of the tone")
    phase = 2 * math.pi * frequency * times[inside]
    basis = numpy.column_stack([numpy.ones(inside.sum()), times[inside] - start, numpy.sin(phase), numpy.cos(phase)])
    coefficients, *_ = numpy.linalg.lstsq(basis, values[inside], rcond=None)
    gain = math.hypot(coefficients[2], coefficients[3]) / abs(amplitude)
    return frequency * gain
