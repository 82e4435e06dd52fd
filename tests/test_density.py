# ============================================================================
# test_density.py          density, power and swing against known answers
# ============================================================================

import numpy
import pytest

from subrail import density

PERIOD = 1 / 5.12e6
STEP = PERIOD / 40


def run(bits, dc_fs=0.5, clocks=470, vdd_current=-100e-6, vddh_current=-10e-6, pd_span=None):
    """A run whose BS holds bits[k] from the falling edge before rising edge k.

    pd_span, a (rise, fall) pair in seconds, holds PD high between the two.
    """
    times = numpy.arange(0, (clocks + 1) * PERIOD, STEP)
    phase = (times % PERIOD) / PERIOD
    clock = numpy.where((phase >= 0.25) & (phase < 0.75), 1.2, 0.0)   # rises at 0.25 T, falls at 0.75 T
    period_index = numpy.floor(times / PERIOD + 0.25).astype(int)          # changes at each falling edge
    stream = numpy.array([bits(index) for index in range(clocks + 2)])
    table = {
        "time": times, "v(clk)": clock, "v(bs)": 1.2 * stream[period_index],
        "v(vdd)": numpy.full_like(times, 1.2), "v(vddh)": numpy.full_like(times, 3.3),
        "i(vvdd)": numpy.full_like(times, vdd_current), "i(vvddh)": numpy.full_like(times, vddh_current),
        "v(dc_fs)": numpy.full_like(times, dc_fs), "v(pd)": numpy.zeros_like(times),
        "o1p": 0.3 + 0.1 * numpy.sin(times * 1e6), "o1n": 0.3 - 0.1 * numpy.sin(times * 1e6),
        "o2p": numpy.full_like(times, 0.35), "o2n": numpy.full_like(times, 0.25),
    }
    if pd_span is not None:
        table["v(pd)"] = numpy.where((times >= pd_span[0]) & (times < pd_span[1]), 1.2, 0.0)
    return table


def three_quarters(index):
    return int(128 <= index < 384 and index % 4 != 0)


def write(table, path):
    names = list(density.COLUMNS)
    rows = numpy.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows))
    return path


def test_known_density_in_window(tmp_path):
    result = density.figures(density.read_table(write(run(three_quarters), tmp_path / "run.dat")))
    assert result["density"] == pytest.approx(0.75)
    assert result["worst_density_error"] == pytest.approx(0.0)
    assert result["density_first_half"] == pytest.approx(0.75)


def test_window_starts_at_clock_128():
    result = density.figures(run(lambda index: int(index < 128 or index >= 384)))
    assert result["density"] == 0.0
    result = density.figures(run(lambda index: int(index == 128)))
    assert result["density"] == pytest.approx(1 / 256)
    result = density.figures(run(lambda index: int(index == 127)))
    assert result["density"] == 0.0


def test_halves_are_reported_apart():
    result = density.figures(run(lambda index: int(index >= 256)))
    assert result["density_first_half"] == 0.0
    assert result["density_second_half"] == 1.0


def test_error_against_negative_input():
    result = density.figures(run(three_quarters, dc_fs=-0.5))
    assert result["worst_density_error"] == pytest.approx(0.5)
    assert density.expected_density(-0.5) == pytest.approx(0.25)
    assert density.expected_density(0.25) == pytest.approx(0.625)


def test_rising_not_falling_edges():
    times = numpy.linspace(0, 100e-9, 1001)
    clock = numpy.where((times > 10e-9) & (times < 60e-9), 1.2, 0.0)
    edges = density.rising_edges(times, clock, 0.6)
    assert len(edges) == 1 and edges[0] == pytest.approx(10e-9, abs=0.2e-9)


def test_power_and_swings():
    result = density.figures(run(three_quarters))
    assert result["power_mw"] == pytest.approx(0.12 + 0.033, rel=1e-6)
    assert result["int1_peak_vfs"] == pytest.approx(0.4, rel=1e-3)
    assert result["int2_peak_vfs"] == pytest.approx(0.2, rel=1e-6)


def test_missing_and_garbled_input_fail(tmp_path):
    with pytest.raises(density.MeasureError):
        density.read_table(tmp_path / "absent.dat")
    path = write(run(three_quarters), tmp_path / "run.dat")
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:50] + ["1.0 nonsense"] + text[51:]))
    with pytest.raises(density.MeasureError):
        density.read_table(path)
    path.write_text(text[0].replace("v(bs)", "v(other)") + "\n" + "\n".join(text[1:]))
    with pytest.raises(density.MeasureError):
        density.read_table(path)


def test_short_run_fails():
    with pytest.raises(density.MeasureError):
        density.figures(run(three_quarters, clocks=300))


def test_longest_run():
    assert density.longest_run([1, 1, 0, 1, 1, 1, 0, 0]) == 3
    assert density.longest_run([0, 0, 0, 0, 1]) == 4
    assert density.longest_run([1, 0, 1, 0]) == 1
    assert density.longest_run([1]) == 1
    with pytest.raises(density.MeasureError):
        density.longest_run([])


def test_longest_run_in_window():
    # runs of three ones and one zero inside the window, a run of 128 zeros before it
    result = density.figures(run(three_quarters))
    assert result["longest_run"] == 3


def settling(tau1, tau2, ramp=2e-6, stop=60e-6):
    times = numpy.arange(0, stop, 2e-9)
    supply = numpy.clip(times / ramp, 0, 1) * 1.2
    after = numpy.clip(times - ramp, 0, None)
    common1 = 0.3 + 0.2 * numpy.exp(-after / tau1)
    common2 = 0.3 - 0.2 * numpy.exp(-after / tau2)
    return times, supply, common1, common2


@pytest.mark.parametrize("taus", [(2e-6, 0.5e-6), (0.5e-6, 2e-6)])
def test_settle_time_takes_the_slower_loop(taus):
    times, supply, common1, common2 = settling(*taus)
    start = density.ramp_end(times, supply, 1.2)
    assert start == pytest.approx(0.99 * 2e-6, abs=4e-9)
    settled = density.settle_time(times, start, 40e-6, 60e-6, common1, common2)
    # 0.2 exp(-t / 2 us) falls to 10 mV at 2 us ln 20, counted from 99 % of the
    # ramp (20 ns earlier), and the period average lags by half a period
    expected = 2e-6 * numpy.log(20) + 0.01 * 2e-6 + density.PERIOD / 2
    assert settled == pytest.approx(expected, rel=0.03)


def test_clock_ripple_does_not_count():
    times = numpy.arange(0, 40e-6, 1e-9)
    ripple = 0.3 + 0.03 * numpy.sign(numpy.sin(2 * numpy.pi * times / density.PERIOD))
    assert density.settle_time(times, 0.0, 20e-6, 40e-6, ripple) < 0.5e-6


def test_settle_fails_without_a_ramp_or_span():
    times = numpy.linspace(0, 10e-6, 1001)
    with pytest.raises(density.MeasureError):
        density.ramp_end(times, numpy.zeros_like(times), 1.2)
    with pytest.raises(density.MeasureError):
        density.settle_time(times, 5e-6, 2e-6, 10e-6, numpy.zeros_like(times))


def test_settled_run_reports_zero_settling():
    result = density.figures(run(three_quarters))
    assert result["settle_us"] == pytest.approx(0.0, abs=1e-9)


# ----------------------------------------------------------------------------
# PD cycle
# ----------------------------------------------------------------------------

def test_pd_release_is_the_falling_edge():
    times = numpy.linspace(0, 30e-6, 3001)
    pd = numpy.where((times >= 12e-6) & (times < 17e-6), 1.2, 0.0)
    assert density.pd_release(times, pd, 1.2) == pytest.approx(17e-6, abs=1e-8)
    assert density.pd_release(times, numpy.zeros_like(times), 1.2) is None
    with pytest.raises(density.MeasureError, match="still asserted"):
        density.pd_release(times, numpy.where(times >= 12e-6, 1.2, 0.0), 1.2)


def test_pd_run_counts_from_clock_190():
    table = run(lambda index: int(index == 190), pd_span=(12e-6, 17e-6))
    result = density.figures(table)
    assert result["density"] == pytest.approx(1 / 256)
    assert "settle_us" not in result
    table = run(lambda index: int(index == 189), pd_span=(12e-6, 17e-6))
    assert density.figures(table)["density"] == 0.0


def test_release_settling_counts_from_pd_falling():
    table = run(lambda index: int(index >= 190), pd_span=(12e-6, 17e-6))
    times = table["time"]
    after = numpy.clip(times - 17e-6, 0, None)
    # the common mode of o1 sits 0.2 V low in PD and recovers with 1 us
    table["o1p"] = numpy.where(times < 17e-6, 0.1, 0.3 - 0.2 * numpy.exp(-after / 1e-6))
    table["o1n"] = table["o1p"].copy()
    expected = 1e-6 * numpy.log(20) + density.PERIOD / 2
    assert density.figures(table)["pd_release_settle_us"] == pytest.approx(1e6 * expected, rel=0.05)


def test_pd_too_close_to_the_window_fails():
    with pytest.raises(density.MeasureError, match="before the window"):
        density.figures(run(three_quarters, pd_span=(12e-6, 19e-6)))
