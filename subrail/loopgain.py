# ============================================================================
# loopgain.py              loop-gain figures of the OTA benches
# ============================================================================
"""Reads the AC tables of an OTA loop bench and prints its gain and margins."""

import math
from pathlib import Path

import numpy as np

MODES_FILE = "loop_modes.txt"
OUTPUT_CM_RANGE = (0.25, 0.35)
DIFFERENTIAL_COLUMNS = ("vret", "vfwd", "iret", "ifwd", "gout", "gin", "ocm")
COLUMNS = DIFFERENTIAL_COLUMNS + ("cvret", "cvfwd", "ciret", "cifwd")


class LoopGainError(RuntimeError):
    """A table is missing or unreadable, or a loop gain has no unity crossing."""


# ----------------------------------------------------------------------------
# Loop algebra
# ----------------------------------------------------------------------------

def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current injection ratios Tv and Ti."""
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def injection_ratio(returned, forward):
    """Tv = -v_return / v_forward, or the same for currents."""
    return -np.asarray(returned, dtype=complex) / np.asarray(forward, dtype=complex)


def unity_crossings(frequency, gain):
    """Every frequency where |T| passes through 1, with the phase there in degrees.

    Magnitude and phase are interpolated linearly against log frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.size != gain.size:
        raise LoopGainError("a loop gain needs two or more points, one per frequency")
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    logf = np.log10(frequency)
    crossings = []
    for index in range(frequency.size - 1):
        low, high = magnitude[index], magnitude[index + 1]
        if (low >= 0 > high) or (low < 0 <= high):
            fraction = low / (low - high)
            at = logf[index] + fraction * (logf[index + 1] - logf[index])
            angle = phase[index] + fraction * (phase[index + 1] - phase[index])
            crossings.append((10 ** at, angle, low >= 0))
    return crossings


def margin(angle):
    """Distance in degrees from -180 of a loop-gain phase, on any branch."""
    wrapped = (angle + 180.0) % 360.0 - 180.0
    return 180.0 - abs(wrapped)


def phase_margin(frequency, gain):
    """Worst phase margin over every unity crossing, and the highest falling crossing."""
    crossings = unity_crossings(frequency, gain)
    if not crossings:
        raise LoopGainError("the loop gain never crosses unity in the swept band")
    worst = min(margin(angle) for _, angle, _ in crossings)
    falling = [f for f, _, down in crossings if down]
    if not falling:
        raise LoopGainError("the loop gain never falls through unity in the swept band")
    return worst, max(falling)


def gain_db(output, input_, index=0):
    """Magnitude in dB of output over input at one frequency point."""
    ratio = complex(np.asarray(output)[index]) / complex(np.asarray(input_)[index])
    if ratio == 0 or not math.isfinite(abs(ratio)):
        raise LoopGainError("the open-loop gain is zero or not finite")
    return 20 * math.log10(abs(ratio))


def worst(values):
    """The lowest of the figures of all modes."""
    values = list(values)
    if not values:
        raise LoopGainError("no mode gave a figure")
    return min(values)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def read_table(path, required=COLUMNS):
    """A wrdata table (single scale, vector names) as frequency and complex columns."""
    path = Path(path)
    if not path.is_file():
        raise LoopGainError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise LoopGainError(f"{path}: fewer than two data rows")
    header, rows = lines[0], lines[1:]
    if header[0] != "frequency" or (len(header) - 1) % 2:
        raise LoopGainError(f"{path}: header is not a frequency and real-imaginary pairs")
    names = [name.split(".")[-1] for name in header[1::2]]
    if names != [name.split(".")[-1] for name in header[2::2]]:
        raise LoopGainError(f"{path}: header pairs do not match")
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise LoopGainError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise LoopGainError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise LoopGainError(f"{path}: holds a value that is not finite")
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopGainError(f"{path}: frequencies are not positive and rising")
    columns = {name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, name in enumerate(names)}
    missing = [name for name in required if name not in columns]
    if missing:
        raise LoopGainError(f"{path}: missing columns {', '.join(missing)}")
    return frequency, columns


def differential_figures(frequency, columns):
    """DC gain, differential phase margin and crossover of one mode."""
    output_cm = float(np.real(columns["ocm"][0]))
    if not OUTPUT_CM_RANGE[0] <= output_cm <= OUTPUT_CM_RANGE[1]:
        raise LoopGainError(f"output common mode {output_cm:.3f} V is out of range")
    differential = middlebrook(injection_ratio(columns["vret"], columns["vfwd"]),
                               injection_ratio(columns["iret"], columns["ifwd"]))
    pm, crossover = phase_margin(frequency, differential)
    return {
        "dc_gain_db": gain_db(columns["gout"], columns["gin"]),
        "phase_margin_deg": pm,
        "unity_gain_mhz": crossover / 1e6,
        "output_cm_v": output_cm,
    }


def mode_figures(frequency, columns):
    """Gain, margins and crossovers of one mode, the common-mode loop by double injection too."""
    figures = differential_figures(frequency, columns)
    common = middlebrook(injection_ratio(columns["cvret"], columns["cvfwd"]),
                         injection_ratio(columns["ciret"], columns["cifwd"]))
    cm_pm, cm_crossover = phase_margin(frequency, common)
    figures["cm_phase_margin_deg"] = cm_pm
    figures["cm_unity_gain_mhz"] = cm_crossover / 1e6
    return figures


def report(folder, table="loop_{mode}.dat"):
    """Prints the figures of every mode named in the modes file, and the worst of them."""
    folder = Path(folder)
    modes_path = folder / MODES_FILE
    if not modes_path.is_file():
        raise LoopGainError(f"{modes_path}: missing")
    modes = modes_path.read_text().split()
    if not modes:
        raise LoopGainError(f"{modes_path}: names no mode")
    if "normal" not in modes:
        raise LoopGainError(f"{modes_path}: no normal mode, so no crossover")
    figures = {mode: mode_figures(*read_table(folder / table.format(mode=mode))) for mode in modes}

    for mode in modes:
        for name, value in figures[mode].items():
            print(f"{mode}_{name} = {value:.4g}")
    for name in ("dc_gain_db", "phase_margin_deg", "cm_phase_margin_deg"):
        print(f"{name} = {worst(f[name] for f in figures.values()):.4g}")
    print(f"gbw_mhz = {worst(f['unity_gain_mhz'] for f in figures.values()):.4g}")

    # The crossover that the loop's timing needs is that of normal operation;
    # hold mode carries the tester's load and serves only the trim ramp.
    print(f"crossover_mhz = {figures['normal']['unity_gain_mhz']:.4g}")
