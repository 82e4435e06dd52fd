# ============================================================================
# model.py                 real-number model runs and their spectra
# ============================================================================
"""Compiles model/model_run.sv with Icarus for one parameter set and reads its bitstream."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy

from . import spice
from .dac_step import T_RATIO

SOURCES = [spice.ROOT / "model" / "modulator.sv", spice.ROOT / "model" / "model_run.sv"]
TOP = "model_run"
TRACE = "bits.txt"
CLOCK_HZ = 5.12e6
BAND_HZ = 20e3

# spectrum of the SNDR run: 2^15 clocks after 2048 of settling, a Hann window,
# and a 5 kHz tone that falls exactly on bin 32
SETTLE = 2048
POINTS = 32768
TONE_HZ = 5e3
TONE_FS = 10 ** (-6 / 20)
NEAR_FULL_FS = 10 ** (-1 / 20)
SIGNAL_BINS = 3
DC_BINS = 2


class ModelError(RuntimeError):
    """The model did not run, or its bitstream cannot give the figure."""


# ----------------------------------------------------------------------------
# Parameters from the block runs
# ----------------------------------------------------------------------------

def parameters(figures):
    """Model parameters in SI units from the figures of the block runs.

    Each Ra of the T carries about 0.22 V, so Rdac2 is Rdac1's small-signal
    value times the T's ratio to Rdac1 as the DAC steps measured it.
    """
    try:
        return {
            "R1": figures["r1_kohm"] * 1e3,
            "RDAC1": figures["rdac1_kohm"] * 1e3,
            "C1": figures["c1_pf"] * 1e-12,
            "R2": figures["r2_kohm"] * 1e3,
            "RDAC2": figures["rdac1_kohm"] * 1e3 * T_RATIO * (1 + figures["dac2_ratio_error_pct"] / 100),
            "RZ": figures["rz_kohm"] * 1e3,
            "C2": figures["c2_pf"] * 1e-12,
            "K2": figures["k2"],
            "K3": figures["k3"],
            "DAC_GAIN": figures["dac_gain"],
            "DAC_OFFSET": figures["dac_offset_mv"] * 1e-3,
            **dac_delays(figures, 1),
            **dac_delays(figures, 2),
            "OTA1_GAIN_DB": figures["ota1_gain_db"],
            "OTA2_GAIN_DB": figures["ota2_gain_db"],
            "OTA1_UNITY": figures["ota1_unity_mhz"] * 1e6,
            "OTA2_UNITY": figures["ota2_unity_mhz"] * 1e6,
            "INT1_CLIP_P": figures["int1_range_pos_v"],
            "INT1_CLIP_N": figures["int1_range_neg_v"],
            "INT2_CLIP_P": figures["int2_range_pos_v"],
            "INT2_CLIP_N": figures["int2_range_neg_v"],
            "NOISE_RMS": figures["input_noise_uv"] * 1e-6,
        }
    except KeyError as error:
        raise ModelError(f"the block runs gave no {error.args[0]}") from error


def dac_delays(figures, stage):
    """Model DAC delays in s of one integrator, which with the OTA's lag give the measured path delay.

    The model follows each integrator with a first-order lag at the OTA's
    loop crossover, whose slope passes half of a step ln 2 / (2 pi f) later.
    The DAC keeps its own rise and fall, and the rest of the path's delay, the
    mean of both steps less the DAC's mean and the lag, is added to both. The
    OTA is linear over a step, so a difference between the path's rise and
    fall is the bench's state, not a pulse-width error of the DAC. A path
    measured faster than the DAC and the lag adds nothing, and the model then
    errs late.
    """
    dac_rise, dac_fall = (figures[f"dac{stage}_{step}_ns"] * 1e-9 for step in ("rise", "fall"))
    path = (figures[f"int{stage}_path_rise_ns"] + figures[f"int{stage}_path_fall_ns"]) / 2 * 1e-9
    lag = math.log(2) / (2 * math.pi * figures[f"ota{stage}_unity_mhz"] * 1e6)
    excess = max(0.0, path - (dac_rise + dac_fall) / 2 - lag)
    return {f"DAC{stage}_RISE": dac_rise + excess, f"DAC{stage}_FALL": dac_fall + excess}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(folder, settings, clocks, minutes=10):
    """Trace of one model run, one row a clock: BS (0 or 1), integrator 1 and 2 outputs in volts.

    settings are model_run parameters.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    overrides = [override(name, value) for name, value in sorted(settings.items())]
    overrides.append(f"-P{TOP}.CLOCKS={int(clocks)}")
    compile_line = ["iverilog", "-g2012", "-o", "model.vvp", "-s", TOP, *overrides, *map(str, SOURCES)]
    (folder / TRACE).unlink(missing_ok=True)
    try:
        built = subprocess.run(compile_line, cwd=folder, capture_output=True, text=True, timeout=60)
        if built.returncode != 0:
            raise ModelError(f"iverilog failed: {built.stderr.strip()}")
        done = subprocess.run(["vvp", "-n", "model.vvp"], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"the model ran past its time limit: {error.cmd[0]}") from error
    (folder / "model.log").write_text(" ".join(compile_line) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or f"clocks = {int(clocks)}" not in done.stdout:
        raise ModelError(f"vvp did not finish its {clocks} clocks, see {folder / 'model.log'}")
    return read_trace(folder / TRACE, clocks)


def override(name, value):
    """One -P option of iverilog, the value written as a plain Verilog number.

    iverilog takes any text after the equals sign without complaint, so a
    NumPy scalar's repr (np.float64(...)) would silently not be a number.
    """
    if isinstance(value, (bool, numpy.bool_)) or not isinstance(value, (int, float, numpy.integer, numpy.floating)):
        raise ModelError(f"parameter {name} is {value!r}, not a number")
    if isinstance(value, (int, numpy.integer)):
        return f"-P{TOP}.{name}={int(value)}"
    if not math.isfinite(value):
        raise ModelError(f"parameter {name} is {value}")
    return f"-P{TOP}.{name}={float(value):.17g}"


def read_trace(path, clocks):
    """Rows of BS, integrator 1 and integrator 2; anything else in the file fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    try:
        rows = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from error
    if rows.shape != (clocks, 3) or not numpy.all(numpy.isfinite(rows)) or not numpy.all(numpy.isin(rows[:, 0], (0, 1))):
        raise ModelError(f"{path} is not {clocks} rows of a bit and two finite outputs")
    return rows


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def bipolar(bits):
    """A bitstream of 0 and 1 as -1 and +1."""
    bits = numpy.asarray(bits, dtype=float)
    if bits.ndim != 1 or not numpy.all(numpy.isin(bits, (0, 1))):
        raise ModelError("the bitstream holds values other than 0 and 1")
    return 2 * bits - 1


def band_powers(samples, tone_hz=TONE_HZ, clock_hz=CLOCK_HZ, band_hz=BAND_HZ):
    """Tone power and the power of everything else in the band, from a Hann-windowed spectrum.

    The tone must fall on a bin. Its power is summed over SIGNAL_BINS either
    side, and every other bin from above DC_BINS to the band edge counts as
    noise and distortion.
    """
    samples = numpy.asarray(samples, dtype=float)
    count = samples.size
    if samples.ndim != 1 or count < 1024 or not numpy.all(numpy.isfinite(samples)):
        raise ModelError("the record is too short, not one row or not finite")
    width = clock_hz / count
    tone_bin = tone_hz / width
    if abs(tone_bin - round(tone_bin)) > 1e-9:
        raise ModelError(f"the tone at {tone_hz} Hz falls between bins of {width} Hz")
    tone_bin = int(round(tone_bin))
    band_bin = int(band_hz / width)
    if not DC_BINS + SIGNAL_BINS < tone_bin < band_bin - SIGNAL_BINS:
        raise ModelError("the tone is not inside the band")

    power = numpy.abs(numpy.fft.rfft(samples * numpy.hanning(count))) ** 2
    signal = power[tone_bin - SIGNAL_BINS:tone_bin + SIGNAL_BINS + 1].sum()
    rest = power[DC_BINS + 1:band_bin + 1].sum() - signal
    if not signal > 0 or not rest > 0:
        raise ModelError("the spectrum has no tone or no noise in the band")
    return float(signal), float(rest)


def hd3_dbc(samples, tone_hz=TONE_HZ, clock_hz=CLOCK_HZ, band_hz=BAND_HZ):
    """Third harmonic against the tone, each summed over SIGNAL_BINS either side."""
    signal, _ = band_powers(samples, tone_hz, clock_hz, band_hz)
    width = clock_hz / numpy.asarray(samples).size
    third = int(round(3 * tone_hz / width))
    if third + SIGNAL_BINS > band_hz / width:
        raise ModelError("the third harmonic lies outside the band")
    power = numpy.abs(numpy.fft.rfft(numpy.asarray(samples, dtype=float) * numpy.hanning(len(samples)))) ** 2
    harmonic = power[third - SIGNAL_BINS:third + SIGNAL_BINS + 1].sum()
    if not harmonic > 0:
        raise ModelError("the spectrum holds no power at the third harmonic")
    return float(10 * math.log10(harmonic / signal))


def sndr_db(samples, **band):
    """SNDR of one record."""
    signal, rest = band_powers(samples, **band)
    return float(10 * math.log10(signal / rest))


def pooled_sndr_db(records, **band):
    """SNDR of several records of one tone, their tone and band powers summed.

    One record of a single-bit loop can sit a few dB above or below its
    neighbours, because idle tones move with the noise draw, so the model
    bench pools records of several seeds.
    """
    if not records:
        raise ModelError("no records to pool")
    powers = [band_powers(record, **band) for record in records]
    return float(10 * math.log10(sum(signal for signal, _ in powers) / sum(rest for _, rest in powers)))
