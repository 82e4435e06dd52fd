# ============================================================================
# test_trim.py             tester procedure against known answers
# ============================================================================

import math

import numpy
import pytest

from subrail import trim


def ramp(tau, direction=1.0, limit=0.4, stop=None):
    times = numpy.linspace(0, trim.PARK_TIME + trim.RAMP_TIME, 20001)
    slope = direction * trim.STEP_INPUT / tau
    values = -direction * limit + slope * numpy.clip(times - trim.PARK_TIME, 0, None)
    values = numpy.clip(values, -limit, limit if stop is None else stop)
    return times, values


# ramp timing

def test_known_time_constant():
    times, values = ramp(1.1489e-6)
    interval = trim.ramp_interval(times, values)
    assert interval == pytest.approx(0.3 / 0.25 * 1.1489e-6, rel=1e-3)
    assert trim.time_constant(interval) == pytest.approx(1.1489e-6, rel=1e-3)


def test_slower_ramp_gives_longer_time_constant():
    fast = trim.time_constant(trim.ramp_interval(*ramp(1.0e-6)))
    slow = trim.time_constant(trim.ramp_interval(*ramp(2.0e-6)))
    assert slow / fast == pytest.approx(2.0, rel=1e-3)


def test_reversed_ramp_fails():
    with pytest.raises(trim.TrimError):
        trim.ramp_interval(*ramp(1.1489e-6, direction=-1.0))


def test_ramp_without_high_crossing_fails():
    with pytest.raises(trim.TrimError):
        trim.ramp_interval(*ramp(1.1489e-6, stop=0.1))


def test_crossing_before_step_is_ignored():
    times, values = ramp(1.1489e-6)
    values[100:110] = 0.3
    assert trim.ramp_interval(times, values) == pytest.approx(0.3 / 0.25 * 1.1489e-6, rel=1e-3)


def test_garbled_ramp_fails():
    times, values = ramp(1.1489e-6)
    values[5000] = math.nan
    with pytest.raises(trim.TrimError):
        trim.ramp_interval(times, values)
    with pytest.raises(trim.TrimError):
        trim.ramp_interval(times[:10], values)
    with pytest.raises(trim.TrimError):
        trim.time_constant(-1e-6)


# binary search

def curve(code):
    return 1.6e-6 * 0.98 ** code


@pytest.mark.parametrize("code", [3, 12, 17, 29])
@pytest.mark.parametrize("share", [0.3, 0.7])
def test_search_lands_on_nearest_code(code, share):
    target = curve(code) + share * (curve(code + 1) - curve(code))
    nearest = code if share < 0.5 else code + 1
    found, value, visited = trim.search(curve, target)
    assert found == nearest
    assert value == curve(nearest)
    assert len(visited) <= 7


def test_search_at_range_ends_is_refused():
    found, _, _ = trim.search(curve, 10e-6)
    with pytest.raises(trim.TrimError):
        trim.check_code(found)
    found, _, _ = trim.search(curve, 0.1e-6)
    with pytest.raises(trim.TrimError):
        trim.check_code(found)
    assert trim.check_code(15) == 15


# unity-gain frequency from a tone on the ramp

def tone_run(tau, frequency=trim.UGF_TARGET, amplitude=0.04, slope=0.05):
    times = numpy.linspace(0, 20e-6, 40001)
    # an ideal integrator turns A sin(wt) into -A cos(wt) / (w tau)
    omega = 2 * math.pi * frequency
    values = -0.3 + slope / tau * times - amplitude / (omega * tau) * numpy.cos(omega * times)
    return times, values


def test_tone_gives_unity_gain_frequency():
    times, values = tone_run(trim.TAU_TARGET)
    found = trim.tone_unity_gain(times, values, 1e-6, 19e-6, trim.UGF_TARGET, 0.04)
    assert found == pytest.approx(trim.UGF_TARGET, rel=1e-3)
    assert trim.ugf_error_pct(found) == pytest.approx(0.0, abs=0.1)


def test_tone_on_a_slower_integrator():
    times, values = tone_run(2 * trim.TAU_TARGET)
    found = trim.tone_unity_gain(times, values, 1e-6, 19e-6, trim.UGF_TARGET, 0.04)
    assert found == pytest.approx(trim.UGF_TARGET / 2, rel=1e-3)
    assert trim.ugf_error_pct(trim.UGF_TARGET * 1.02) == pytest.approx(2.0)
    assert trim.ugf_error_pct(trim.UGF_TARGET * 0.97) == pytest.approx(-3.0)


def test_tone_window_too_short_fails():
    times, values = tone_run(trim.TAU_TARGET)
    with pytest.raises(trim.TrimError):
        trim.tone_unity_gain(times, values, 1e-6, 3e-6, trim.UGF_TARGET, 0.04)
    values[100] = math.nan
    with pytest.raises(trim.TrimError):
        trim.tone_unity_gain(times, values, 1e-6, 19e-6, trim.UGF_TARGET, 0.04)


# f_u shift over VDDH

def test_worst_shift_keeps_its_sign():
    assert trim.worst_shift_pct(100e3, 99e3, 102e3) == pytest.approx(2.0)
    assert trim.worst_shift_pct(100e3, 102e3, 99e3) == pytest.approx(2.0)
    assert trim.worst_shift_pct(100e3, 97e3, 101e3) == pytest.approx(-3.0)
    assert trim.worst_shift_pct(100e3, 101e3, 97e3) == pytest.approx(-3.0)


def test_worst_shift_is_relative_to_the_reference():
    assert trim.worst_shift_pct(50e3, 51e3) == pytest.approx(2.0)


@pytest.mark.parametrize("values", [(100e3,), (0.0, 99e3), (100e3, float("nan")), (100e3, -1.0)])
def test_worst_shift_refuses_missing_or_bad_values(values):
    with pytest.raises(trim.TrimError):
        trim.worst_shift_pct(*values)
