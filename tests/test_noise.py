# ============================================================================
# test_noise.py            band noise against known answers
# ============================================================================

import math

import numpy
import pytest

from subrail import noise

FREQUENCY = numpy.logspace(0, 6, 121)


def test_white_noise():
    result = noise.integrated_rms(FREQUENCY, numpy.full_like(FREQUENCY, 10e-9))
    assert result == pytest.approx(10e-9 * math.sqrt(20e3 - 20), rel=1e-3)


def test_flicker_noise():
    density = numpy.sqrt(1e-12 / FREQUENCY)
    assert noise.integrated_rms(FREQUENCY, density) == pytest.approx(math.sqrt(1e-12 * math.log(1000)), rel=1e-3)


def test_complex_density_uses_magnitude():
    result = noise.integrated_rms(FREQUENCY, -1j * numpy.full_like(FREQUENCY, 10e-9))
    assert result == pytest.approx(10e-9 * math.sqrt(20e3 - 20), rel=1e-3)


def test_spectrum_short_of_band_fails():
    with pytest.raises(noise.NoiseError):
        noise.integrated_rms(FREQUENCY[FREQUENCY > 100], numpy.full(sum(FREQUENCY > 100), 1e-9))
    with pytest.raises(noise.NoiseError):
        noise.integrated_rms(FREQUENCY[FREQUENCY < 1e4], numpy.full(sum(FREQUENCY < 1e4), 1e-9))


def test_garbled_spectrum_fails():
    density = numpy.full_like(FREQUENCY, 1e-9)
    density[7] = math.nan
    with pytest.raises(noise.NoiseError):
        noise.integrated_rms(FREQUENCY, density)
    with pytest.raises(noise.NoiseError):
        noise.integrated_rms(FREQUENCY[::-1], density)
    with pytest.raises(noise.NoiseError):
        noise.integrated_rms(FREQUENCY, density[:10])


# ----------------------------------------------------------------------------
# Contributors
# ----------------------------------------------------------------------------

BAND_POWER = 20e3 - 20
CUBIC = (20e3 ** 3 - 20.0 ** 3) / 3


def two_devices(gain):
    """Output densities of two white devices, and the total spectra, through an input-to-output gain."""
    devices = {"xa": numpy.full_like(FREQUENCY, 30e-9), "xb": numpy.full_like(FREQUENCY, 40e-9)}
    output = numpy.sqrt(sum(density ** 2 for density in devices.values()))
    return devices, output / gain, output


def test_contributors_known_answer_flat_gain():
    devices, input_density, output = two_devices(2.0)
    ranked = noise.contributors(FREQUENCY, input_density, output, devices)
    assert [name for name, _ in ranked] == ["xb", "xa"]
    assert ranked[0][1] == pytest.approx(20e-9 * math.sqrt(BAND_POWER), rel=1e-3)
    assert ranked[1][1] == pytest.approx(15e-9 * math.sqrt(BAND_POWER), rel=1e-3)


def test_contributors_divide_by_a_falling_gain():
    # gain 1000/f: the input-referred density rises with f
    devices, input_density, output = two_devices(1e3 / FREQUENCY)
    ranked = dict(noise.contributors(FREQUENCY, input_density, output, devices))
    assert ranked["xa"] == pytest.approx(30e-9 / 1e3 * math.sqrt(CUBIC), rel=1e-3)
    assert ranked["xb"] == pytest.approx(40e-9 / 1e3 * math.sqrt(CUBIC), rel=1e-3)


def test_contributors_rank_in_both_orders():
    devices, input_density, output = two_devices(2.0)
    reversed_devices = dict(reversed(list(devices.items())))
    for order in (devices, reversed_devices):
        ranked = noise.contributors(FREQUENCY, input_density, output, order)
        assert [name for name, _ in ranked] == ["xb", "xa"]


def test_contributors_garbled_input_fails():
    devices, input_density, output = two_devices(2.0)
    with pytest.raises(noise.NoiseError):
        noise.contributors(FREQUENCY, input_density, output, {"xa": devices["xa"]})
    with pytest.raises(noise.NoiseError):
        noise.contributors(FREQUENCY, input_density, output, {})
    broken = dict(devices, xa=devices["xa"][:10])
    with pytest.raises(noise.NoiseError):
        noise.contributors(FREQUENCY, input_density, output, broken)
    broken = dict(devices, xa=numpy.where(FREQUENCY > 1e3, math.nan, devices["xa"]))
    with pytest.raises(noise.NoiseError):
        noise.contributors(FREQUENCY, input_density, output, broken)
    with pytest.raises(noise.NoiseError):
        noise.contributors(FREQUENCY, input_density, numpy.zeros_like(output), devices)


def test_device_names_and_readable_paths():
    names = ["frequency", "inoise_spectrum", "onoise_n.xint1.xota.xpip.nsg13_lv_pmos",
             "onoise_n.xint1.xota.xpip.nsg13_lv_pmos_flicker", "onoise_rinp", "onoise_rinp_thermal",
             "onoise_n.xvcm.xrtopa.nr1", "onoise_n.xvcm.xrtopa.nr1_body thermal noise", "onoise_spectrum"]
    devices = noise.device_names(names)
    assert devices == ["onoise_n.xint1.xota.xpip.nsg13_lv_pmos", "onoise_rinp", "onoise_n.xvcm.xrtopa.nr1"]
    assert [noise.readable(name) for name in devices] == ["xint1.xota.xpip", "rinp", "xvcm.xrtopa"]


def raw_text(names, rows, plot="Noise Spectral Density Curves", kind="voltage-density"):
    header = ["Title: test", f"Plotname: {plot}", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, name in enumerate(names)]
    values = []
    for point, row in enumerate(rows):
        values.append(f" {point}\t{row[0]:.15e}")
        values += [f"\t{value:.15e}" for value in row[1:]]
        values.append("")
    return "\n".join(header + ["Values:"] + values) + "\n"


def test_raw_contributors_known_answer(tmp_path):
    names = ["frequency", "inoise_spectrum", "onoise_ra", "onoise_ra_thermal", "onoise_n.xb.nr1",
             "onoise_n.xb.nr1_body thermal noise", "onoise_spectrum"]
    rows = [[f, 25e-9, 30e-9, 30e-9, 40e-9, 40e-9, 50e-9] for f in FREQUENCY]
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(names, rows))
    total, ranked = noise.raw_contributors(path)
    assert total == pytest.approx(25e-9 * math.sqrt(BAND_POWER), rel=1e-3)
    assert [name for name, _ in ranked] == ["xb", "ra"]
    assert ranked[0][1] == pytest.approx(20e-9 * math.sqrt(BAND_POWER), rel=1e-3)


def test_raw_garbled_fails(tmp_path):
    names = ["frequency", "inoise_spectrum", "onoise_ra", "onoise_ra_thermal", "onoise_spectrum"]
    rows = [[f, 25e-9, 50e-9, 50e-9, 50e-9] for f in FREQUENCY]
    text = raw_text(names, rows)
    path = tmp_path / "short.raw"
    path.write_text(text.rsplit("\n", 8)[0] + "\n")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)
    path = tmp_path / "count.raw"
    path.write_text(text.replace("No. Variables: 5", "No. Variables: 6"))
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)
    path = tmp_path / "total.raw"
    path.write_text(raw_text(names[:-1], [row[:-1] for row in rows]))
    with pytest.raises(noise.NoiseError):
        noise.raw_contributors(path)
    with pytest.raises(OSError):
        noise.read_raw(tmp_path / "missing.raw")


def settle_text(names, rows):
    return raw_text(names, rows, "Transient Analysis", "voltage")


def nodesets(path, window=None):
    return noise.seed_lines(noise.settle_window(path, window))


def widest_swing(path, window=None):
    return noise.widest(noise.settle_window(path, window))


SETTLE_NAMES = ["time", "v(o1p)", "i(vvdd)", "v(xint1.xota.tail)", "v(n.xbias.m1.nsg13_lv_nmos#gp)"]


def test_nodesets_take_the_time_weighted_mean_of_each_node(tmp_path):
    path = tmp_path / "settle.raw"
    # steps of 1 and 2 us: the mean weighted by time is 2.5 / 3 of the last
    # value, where the plain mean of the points would be 2 / 3 of it
    path.write_text(settle_text(SETTLE_NAMES, [[0, 0.0, -1e-3, 0.15, 0.0], [1e-6, 0.3, -2e-4, 0.15, 0.6],
                                               [3e-6, 0.3, -2e-4, 0.15, 0.6]]))
    assert nodesets(path) == [".nodeset v(o1p)=0.25", ".nodeset v(xint1.xota.tail)=0.15"]


def test_nodesets_seed_an_oscillating_node_at_its_centre(tmp_path):
    path = tmp_path / "ringing.raw"
    rows = [[k * 1e-9, 0.04 if k % 2 else 0.66, 0.0, 0.15, 0.0] for k in range(9)]
    path.write_text(settle_text(SETTLE_NAMES, rows))
    assert nodesets(path)[0] == ".nodeset v(o1p)=0.35"


def test_nodesets_keep_the_last_value_of_a_settled_node(tmp_path):
    path = tmp_path / "settled.raw"
    # v(o1p) moves 8 mV, within the settled swing, so its last value stands
    path.write_text(settle_text(SETTLE_NAMES, [[0, 0.292, 0.0, 0.15, 0.0], [1e-6, 0.3, 0.0, 0.15, 0.0]]))
    assert nodesets(path)[0] == ".nodeset v(o1p)=0.3"


def test_nodesets_judge_and_average_over_the_window_alone(tmp_path):
    path = tmp_path / "window.raw"
    # a ringing node between 1 and 3 us, which then steps to 0.5 V at 4 us
    rows = [[0, 0.0, 0.0, 0.15, 0.0], [1e-6, 0.1, 0.0, 0.15, 0.0], [2e-6, 0.5, 0.0, 0.15, 0.0],
            [3e-6, 0.1, 0.0, 0.15, 0.0], [4e-6, 0.5, 0.0, 0.16, 0.0]]
    path.write_text(settle_text(SETTLE_NAMES, rows))
    assert nodesets(path, (1e-6, 3e-6)) == [".nodeset v(o1p)=0.3", ".nodeset v(xint1.xota.tail)=0.16"]
    assert widest_swing(path, (1e-6, 3e-6)) == ("v(o1p)", pytest.approx(0.4))
    with pytest.raises(noise.NoiseError):
        nodesets(path, (5e-6, 6e-6))


def test_widest_swing_names_the_node_and_its_peak_to_peak(tmp_path):
    path = tmp_path / "swing.raw"
    for first, second in ((0.3, 0.1), (0.1, 0.3)):
        rows = [[0, 0.3, 0.0, 0.15, 0.0], [1e-6, 0.3 + first, 0.0, 0.15 + second, 0.0]]
        path.write_text(settle_text(SETTLE_NAMES, rows))
        node, swing = widest_swing(path)
        assert node == ("v(o1p)" if first > second else "v(xint1.xota.tail)")
        assert swing == pytest.approx(0.3)


def test_nodesets_garbled_or_missing_fail(tmp_path):
    path = tmp_path / "nan.raw"
    path.write_text(settle_text(SETTLE_NAMES, [[0, 0.0, 0.0, 0.0, 0.0], [1e-6, math.nan, 0.0, 0.1, 0.0]]))
    with pytest.raises(noise.NoiseError):
        nodesets(path)
    path = tmp_path / "currents.raw"
    path.write_text(settle_text(["time", "i(vvdd)"], [[0, 1e-3]]))
    with pytest.raises(noise.NoiseError):
        nodesets(path)
    path = tmp_path / "short.raw"
    path.write_text(settle_text(SETTLE_NAMES, [[0, 0.3, 0.0, 0.1, 0.0]]).rsplit("\n", 3)[0] + "\n")
    with pytest.raises(noise.NoiseError):
        nodesets(path)
    path = tmp_path / "one_point.raw"
    path.write_text(settle_text(SETTLE_NAMES, [[0, 0.3, 0.0, 0.1, 0.0]]))
    with pytest.raises(noise.NoiseError):
        nodesets(path)
    with pytest.raises(noise.NoiseError):
        widest_swing(path)
    with pytest.raises(OSError):
        nodesets(tmp_path / "missing.raw")
