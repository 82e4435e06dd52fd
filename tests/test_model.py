# ============================================================================
# test_model.py            model spectrum and bitstream reading
# ============================================================================

import math
import re

import numpy
import pytest

from subrail import model

COUNT = 32768
TIME = numpy.arange(COUNT) / model.CLOCK_HZ


def tone(amplitude, hz=model.TONE_HZ):
    return amplitude * numpy.sin(2 * math.pi * hz * TIME)


# known answers
def test_second_tone_sets_sndr():
    # a 15 kHz tone 60 dB down is the only error in the band
    record = tone(0.5) + tone(0.0005, 15e3)
    assert model.sndr_db(record) == pytest.approx(60.0, abs=0.05)


def test_white_noise_sets_sndr():
    # 0.01 V rms over the whole Nyquist band, 20 / 2560 of it in the band
    noise = numpy.random.default_rng(7).normal(0, 0.01, COUNT)
    expected = 10 * math.log10((0.5 ** 2 / 2) / (0.01 ** 2 * 20e3 / 2.56e6))
    assert model.sndr_db(tone(0.5) + noise) == pytest.approx(expected, abs=0.7)


def test_error_outside_band_is_ignored():
    record = tone(0.5) + tone(0.0005, 15e3) + tone(0.05, 100e3)
    assert model.sndr_db(record) == pytest.approx(60.0, abs=0.05)


def test_halving_the_error_gains_six_db():
    loud = model.sndr_db(tone(0.5) + tone(0.001, 15e3))
    quiet = model.sndr_db(tone(0.5) + tone(0.0005, 15e3))
    assert quiet - loud == pytest.approx(6.02, abs=0.05)


def test_third_harmonic_against_the_tone():
    noise = numpy.random.default_rng(3).normal(0, 1e-6, COUNT)
    record = tone(0.5) + tone(0.0005, 15e3) + tone(0.005, 10e3) + noise
    assert model.hd3_dbc(record) == pytest.approx(-60.0, abs=0.05)
    record = tone(0.5) + tone(0.05, 15e3) + noise
    assert model.hd3_dbc(record) == pytest.approx(-20.0, abs=0.05)


def test_third_harmonic_outside_the_band_fails():
    record = tone(0.5, 10e3) + tone(0.0005, 30e3)
    with pytest.raises(model.ModelError, match="outside the band"):
        model.hd3_dbc(record, tone_hz=10e3 - 10e3 % (model.CLOCK_HZ / COUNT))


def test_pooled_records_sum_their_powers():
    # errors of 1 and 2 mV at 15 kHz pool to 5 units of power against 2 of signal
    first = tone(0.5) + tone(0.001, 15e3)
    second = tone(0.5) + tone(0.002, 15e3)
    expected = 10 * math.log10(2 * 0.5 ** 2 / (0.001 ** 2 + 0.002 ** 2))
    assert model.pooled_sndr_db([first, second]) == pytest.approx(expected, abs=0.05)
    assert model.pooled_sndr_db([second, first]) == pytest.approx(expected, abs=0.05)
    assert model.pooled_sndr_db([first]) == pytest.approx(model.sndr_db(first), abs=1e-9)
    with pytest.raises(model.ModelError):
        model.pooled_sndr_db([])


def test_overrides_are_plain_numbers():
    written = model.override("K3", numpy.float64(-0.0027675))
    assert re.fullmatch(r"-Pmodel_run\.K3=[-+0-9.e]+", written)
    assert float(written.split("=")[1]) == -0.0027675
    assert model.override("SEED", numpy.int64(3)) == "-Pmodel_run.SEED=3"
    assert model.override("R1", 75e3) == "-Pmodel_run.R1=75000"
    assert float(model.override("C1", 1.53e-11).split("=")[1]) == 1.53e-11
    for bad in (float("nan"), "1.0", None, True):
        with pytest.raises(model.ModelError):
            model.override("K2", bad)


# inputs that must fail
def test_tone_between_bins_fails():
    with pytest.raises(model.ModelError):
        model.sndr_db(tone(0.5, 5.05e3), tone_hz=5.05e3)


def test_short_or_garbled_record_fails():
    with pytest.raises(model.ModelError):
        model.sndr_db(tone(0.5)[:100])
    record = tone(0.5)
    record[10] = numpy.nan
    with pytest.raises(model.ModelError):
        model.sndr_db(record)


def test_bipolar_rejects_other_values():
    assert list(model.bipolar([0, 1, 1])) == [-1, 1, 1]
    with pytest.raises(model.ModelError):
        model.bipolar([0, 2, 1])


def test_read_trace(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0 0.1 -0.2\n1 0.2 0.3\n1 -0.1 0.0\n")
    trace = model.read_trace(path, 3)
    assert list(trace[:, 0]) == [0, 1, 1]
    assert trace[1, 2] == pytest.approx(0.3)
    with pytest.raises(model.ModelError):
        model.read_trace(path, 4)
    path.write_text("0 0.1 -0.2\n2 0.2 0.3\n1 -0.1 0.0\n")
    with pytest.raises(model.ModelError):
        model.read_trace(path, 3)
    path.write_text("0 0.1 -0.2\n1 x 0.3\n1 -0.1 0.0\n")
    with pytest.raises(model.ModelError):
        model.read_trace(path, 3)
    with pytest.raises(model.ModelError):
        model.read_trace(tmp_path / "none.txt", 3)


FIGURES = {"r1_kohm": 75, "rdac1_kohm": 75, "c1_pf": 15.3, "r2_kohm": 150, "rdac2_kohm": 554, "rz_kohm": 38.7,
           "c2_pf": 3.83, "k2": 0.001, "k3": -0.009, "dac_gain": 1.0, "dac_offset_mv": 0.5, "dac1_rise_ns": 2,
           "dac1_fall_ns": 3, "dac2_rise_ns": 4, "dac2_fall_ns": 4, "int1_path_rise_ns": 20,
           "int1_path_fall_ns": 30, "int2_path_rise_ns": 60, "int2_path_fall_ns": 5, "ota1_gain_db": 68,
           "ota2_gain_db": 68, "ota1_unity_mhz": 10, "ota2_unity_mhz": 11, "int1_range_pos_v": 0.8,
           "int1_range_neg_v": -0.8, "int2_range_pos_v": 0.7, "int2_range_neg_v": -0.7, "input_noise_uv": 16,
           "dac2_ratio_error_pct": 1.0}


def test_parameters_in_si_units():
    settings = model.parameters(FIGURES)
    assert settings["R1"] == pytest.approx(75e3)
    assert settings["C2"] == pytest.approx(3.83e-12)
    assert settings["DAC_OFFSET"] == pytest.approx(0.5e-3)
    # A 10 MHz lag passes half of a step after ln 2 / (2 pi 10 MHz) = 11.03 ns,
    # so a 25 ns path with a 2.5 ns DAC leaves 11.47 ns to add to both steps.
    assert (settings["DAC1_RISE"], settings["DAC1_FALL"]) == pytest.approx((13.47e-9, 14.47e-9), abs=0.01e-9)
    # 32.5 ns with 4 ns of DAC and 10.03 ns of lag at 11 MHz
    assert settings["DAC2_RISE"] == pytest.approx(4e-9 + 18.47e-9, abs=0.01e-9)
    assert settings["DAC2_FALL"] == settings["DAC2_RISE"]


def test_path_faster_than_its_lag_adds_nothing():
    figures = dict(FIGURES, int1_path_rise_ns=5, int1_path_fall_ns=5)
    settings = model.parameters(figures)
    assert (settings["DAC1_RISE"], settings["DAC1_FALL"]) == pytest.approx((2e-9, 3e-9))
    assert settings["INT2_CLIP_N"] == pytest.approx(-0.7)
    assert settings["RDAC2"] == pytest.approx(75e3 * 543 / 75 * 1.01)
    assert settings["NOISE_RMS"] == pytest.approx(16e-6)


def test_missing_figure_fails():
    figures = dict(FIGURES)
    del figures["k3"]
    with pytest.raises(model.ModelError, match="k3"):
        model.parameters(figures)
