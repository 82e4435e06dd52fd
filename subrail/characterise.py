# ============================================================================
# characterise.py          loop parameters of the trimmed part at a corner
# ============================================================================
"""Block runs at the corner's temperature, with the code trimmed at 27 C, for the real-number model.

The decks model_*.sp and dac_step.sp run on the VG that the gate generator
gives at the corner, read from the pair's sweep.
"""

import math
import os
import sys
import time
from pathlib import Path

import numpy

from . import code_search, dac_step, linearity, linearity_bench, loopgain, noise_bench, spice

BENCHES = spice.ROOT / "benches"
CHAINS = BENCHES / "model_chains.sp"
DAC = BENCHES / "model_dac.sp"
DAC_STEP = BENCHES / "dac_step.sp"
CLIP = BENCHES / "model_clip.sp"
LOOPS = {"ota1": BENCHES / "model_ota1_loop.sp", "ota2": BENCHES / "model_ota2_loop.sp"}

FIGURES = (
    "code", "vg_v",
    "r1_kohm", "rdac1_kohm", "c1_pf",
    "r2_kohm", "rdac2_kohm", "rz_kohm", "c2_pf",
    "k2", "k3", "input_noise_uv",
    "dac_gain", "dac_offset_mv",
    "ota1_gain_db", "ota1_unity_mhz", "ota2_gain_db", "ota2_unity_mhz",
    "int1_clip_pos_v", "int1_clip_neg_v", "int2_clip_pos_v", "int2_clip_neg_v",
    "int1_range_pos_v", "int1_range_neg_v", "int2_range_pos_v", "int2_range_neg_v",
    "dac1_rise_ns", "dac1_fall_ns", "dac2_rise_ns", "dac2_fall_ns",
    "int1_path_rise_ns", "int1_path_fall_ns", "int2_path_rise_ns", "int2_path_fall_ns",
    "dac2_ratio_error_pct",
)

# VG is read over the last 5 us of the sweep's settling, where the input is
# parked and the string has settled.
GATE_WINDOW = 5e-6
# The chains deck runs on VG alone, so its R1 must match the sweep's slope.
HANDOFF_TOLERANCE = 0.01
COMMON_MODE = noise_bench.COMMON_MODE

# full scale of benches/modulator.sp, differential
FULL_SCALE = 0.5

# Each integrator ramps at about drive / (R C) over a swing assumed up to
# +-0.8 V, with half as much again in hand. drive2 is half of drive1,
# because R2 C2 is half of R1 C1, so both ramp at about the same rate.
DRIVE1 = 0.25
DRIVE2 = 0.125
SWING = 1.6
RAMP_MARGIN = 1.5
CLIP_STEP = 0.1e-6
# slope read over +-50 ns on a 10 ns grid, referred to its value within
# 50 mV of zero output
CLIP_GRID = 10e-9
CLIP_SPAN = 100e-9
ZERO_BAND = 0.05
# linear range: the slope within 10 % of its value at zero output
RANGE_BAND = 0.1
# the drive parks the outputs once it falls below -10 mV; before that the
# deck holds it balanced while the circuit powers up
PARK_LEVEL = 0.01


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

def finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise spice.SimulationError(f"{name} is not finite")
    return value


def resistance_kohm(name, conductance):
    """Resistance a side in kohm from the differential current for 1 V of drive."""
    conductance = finite(name, conductance)
    if not conductance > 0:
        raise spice.SimulationError(f"{name}: conductance {conductance!r} S is not positive")
    return 1e-3 / conductance


def capacitance_pf(name, susceptance, frequency):
    """Capacitance a side in pF from the differential current for 1 V of drive."""
    susceptance = finite(name, susceptance)
    frequency = finite(f"{name} frequency", frequency)
    if not susceptance > 0 or not frequency > 0:
        raise spice.SimulationError(f"{name}: susceptance {susceptance!r} S at {frequency!r} Hz")
    return 1e12 * susceptance / (2 * math.pi * frequency)


def dac_figures(zero_q1, zero_q0, positive, negative, full_scale=FULL_SCALE):
    """DAC-to-input gain and offset from the summing-node currents.

    The currents are differential, into the held summing nodes: at zero input
    with q = 1 and q = 0, then at +1 and -1 full scale. q = 1 feeds back
    against a positive input, so the gain is the DAC step against the input
    step with its sign turned, 1 for an ideal DAC. The offset is the mean of
    both DAC states over the input path's conductance, in mV.
    """
    currents = [finite("DAC current", value) for value in (zero_q1, zero_q0, positive, negative)]
    zero_q1, zero_q0, positive, negative = currents
    conductance = (positive - negative) / (2 * full_scale)
    if not conductance > 0:
        raise spice.SimulationError(f"input path conductance {conductance!r} S is not positive")
    gain = -(zero_q1 - zero_q0) / (positive - negative)
    if not gain > 0:
        raise spice.SimulationError(f"DAC step against input step is {-gain:.4g}: q = 1 does not feed back")
    offset = (zero_q1 + zero_q0) / 2 / conductance
    return gain, 1e3 * offset


def crossing(times, values, level, after, direction):
    """First time after `after` where values cross level rising (+1) or falling (-1)."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise spice.SimulationError("a waveform needs matching time and value vectors")
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(values))):
        raise spice.SimulationError("a waveform holds a value that is not finite")
    above = direction * (values - level) > 0
    for index in range(max(1, int(numpy.searchsorted(times, after))), times.size):
        if above[index] and not above[index - 1] and times[index - 1] >= after:
            low, high = values[index - 1], values[index]
            fraction = (level - low) / (high - low) if high != low else 0.0
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    raise spice.SimulationError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:.4g} "
                                f"after {after * 1e9:.2f} ns")


def clip_level(times, output, start, stop, direction):
    """Output at which a ramp's slope has fallen to half of its slope at zero output."""
    return slope_limit(times, output, start, stop, direction, lambda gain: gain <= 0.5, 0.5)


def linear_level(times, output, start, stop, direction, band=RANGE_BAND):
    """Output at which a ramp's slope first leaves its slope at zero output by more than band."""
    return slope_limit(times, output, start, stop, direction, lambda gain: abs(gain - 1) > band,
                       None, band)


def slope_limit(times, output, start, stop, direction, beyond, threshold, band=None):
    """First output past zero where the slope against its value at zero output is beyond limits.

    The ramp runs from start to stop, up (+1) or down (-1), from one limit
    through zero towards the other. The level is interpolated between grid
    points to where the slope ratio meets threshold, or 1 - band or 1 + band.
    """
    times = numpy.asarray(times, dtype=float)
    output = numpy.asarray(output, dtype=float)
    if times.ndim != 1 or times.shape != output.shape or times.size < 2:
        raise spice.SimulationError("a ramp needs matching time and output vectors")
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(output))):
        raise spice.SimulationError("a ramp holds a value that is not finite")
    if not (times[0] <= start < stop <= times[-1]):
        raise spice.SimulationError(f"ramp window {start * 1e6:.3g} to {stop * 1e6:.3g} us lies outside the run")

    grid = numpy.arange(start, stop, CLIP_GRID)
    values = numpy.interp(grid, times, output)
    half = int(round(CLIP_SPAN / CLIP_GRID / 2))
    if values.size < 8 * half:
        raise spice.SimulationError("ramp window too short")
    slope = (values[2 * half:] - values[:-2 * half]) / (grid[2 * half:] - grid[:-2 * half])
    level = values[half:-half]
    moment = grid[half:-half]

    # Recovery from the old limit can reach well into the swing at the fast
    # hot corner, so the reference slope is taken only close to zero output.
    near_zero = numpy.abs(level) <= ZERO_BAND
    if near_zero.sum() < 4:
        raise spice.SimulationError("the ramp does not pass through zero output")
    reference = numpy.polyfit(moment[near_zero], level[near_zero], 1)[0]
    if not direction * reference > 0:
        raise spice.SimulationError("the slope at zero output has the wrong sign")

    past = numpy.nonzero(direction * level >= 0)[0]
    gain = slope / reference
    for index in range(past[0] + 1, gain.size):
        if beyond(gain[index]):
            if threshold is None:
                threshold = 1 - band if gain[index] < 1 else 1 + band
            fraction = (gain[index - 1] - threshold) / (gain[index - 1] - gain[index])
            return float(level[index - 1] + fraction * (level[index] - level[index - 1]))
    raise spice.SimulationError("the ramp ended before its slope left its limits")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def trimmed_pair(folder, supply, temperature):
    """Code at 27 C, then VG, the slope and k2, k3 of the pair's sweep at the corner."""
    session = code_search.open_session("code search and pair sweep for the model")
    try:
        trimmed = code_search.find(session, supply)
        voltage, current = linearity_bench.sweep(session, temperature)
        times = session.vector("time")
        gate = session.vector("vg")
    finally:
        (folder / "code_search.log").write_text("".join(session.log))
    settled = (times > linearity_bench.SETTLE - GATE_WINDOW) & (times <= linearity_bench.SETTLE)
    if not settled.any():
        raise spice.SimulationError("the pair sweep holds no points where VG has settled")
    try:
        coefficients = linearity.fit(voltage, current)
        k2, k3 = linearity.ratios(coefficients)
    except linearity.SweepError as error:
        raise spice.SimulationError(f"pair sweep at the corner: {error}") from error
    return trimmed.code, float(numpy.mean(gate[settled])), 1 / coefficients[1], k2, k3


def chains(folder, gate):
    body = f".param gate = {gate}\n.include {CHAINS}"
    figures, _ = spice.run("model chains at the trimmed VG", body, folder, "model_chains", minutes=5)
    names = ("chain_r1_s", "chain_rdac1_s", "chain_r2_s", "chain_rdac2_s", "chain_rz_s",
             "capacitor_c1_s", "capacitor_c2_s", "capacitor_hz")
    r1, rdac1, r2, rdac2, rz, c1, c2, frequency = spice.need(figures, *names)
    return {
        "r1_kohm": resistance_kohm("R1", r1),
        "rdac1_kohm": resistance_kohm("Rdac1", rdac1),
        "r2_kohm": resistance_kohm("R2", r2),
        "rdac2_kohm": resistance_kohm("Rdac2", rdac2),
        "rz_kohm": resistance_kohm("Rz", rz),
        "c1_pf": capacitance_pf("C1", c1, frequency),
        "c2_pf": capacitance_pf("C2", c2, frequency),
    }


def dac(folder, gate):
    body = f".param gate = {gate}\n.include {DAC}"
    figures, _ = spice.run("model DAC gain at the trimmed VG", body, folder, "model_dac", minutes=5)
    currents = spice.need(figures, "zero_q1_a", "zero_q0_a", "positive_q0_a", "negative_q0_a")
    gain, offset = dac_figures(*currents)
    return {"dac_gain": gain, "dac_offset_mv": offset}


def loop_deck(deck, gate, options=""):
    """A loop bench's deck with VG set to the trimmed value and its cells found from anywhere."""
    lines = deck.read_text().splitlines()
    text = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    local = ".include cells/"
    if local not in text or "\nvgate " not in text:
        raise spice.SimulationError(f"{deck.name} no longer includes its cells or sets VG as expected")
    text = text.replace(local, f".include {spice.ROOT / 'cells'}/")
    control = f"alter vgate dc = {gate}\n" + (f"{options}\n" if options else "")
    return f".control\n{control}.endc\n{text}"


# At the fast_hot part's trimmed VG of 1.8377 V the DAC-step transient
# stopped at its first step ("timestep too small" at vg) after a plain
# operating point, and ran at 1.8391 V and with any of the other paths. A
# run that fails is tried again on the next path; each path solves the same
# circuit, and the figures are checked either way.
def run_loop_deck(title, deck, gate, folder, name, minutes):
    """Runs a loop bench's deck at the trimmed VG on the first solver path that finishes."""
    figures, log, _ = spice.run_on_paths(title, lambda options: loop_deck(deck, gate, options), folder, name,
                                         minutes=minutes)
    return figures, log


def loops(folder, gate):
    result = {}
    for name, deck in LOOPS.items():
        run_folder = folder / f"{name}_loop"
        run_folder.mkdir(exist_ok=True)
        table = run_folder / "loop_normal.dat"
        table.unlink(missing_ok=True)
        run_loop_deck(f"{name} loop at the trimmed VG", deck, gate, run_folder, f"{name}_loop", 5)
        try:
            figures = loopgain.differential_figures(*loopgain.read_table(table, loopgain.DIFFERENTIAL_COLUMNS))
        except loopgain.LoopGainError as error:
            raise spice.SimulationError(f"{name} loop: {error}") from error
        result[f"{name}_gain_db"] = figures["dc_gain_db"]
        result[f"{name}_unity_mhz"] = figures["unity_gain_mhz"]
    return result


def steps(folder, gate):
    """DAC steps, path delays and the T's ratio from benches/dac_step.sp at the trimmed VG."""
    run_folder = folder / "dac_step"
    run_folder.mkdir(exist_ok=True)
    (run_folder / dac_step.DATA_FILE).unlink(missing_ok=True)
    run_loop_deck("DAC steps at the trimmed VG", DAC_STEP, gate, run_folder, "dac_step", 10)
    try:
        figures = dac_step.figures(run_folder)
    except dac_step.StepError as error:
        raise spice.SimulationError(f"dac steps: {error}") from error
    names = [f"{name}_{step}_ns" for name in ("dac1", "dac2", "int1_path", "int2_path") for step in dac_step.STEPS]
    return {name: figures[name] for name in names + ["dac2_ratio_error_pct"]}


def clip(folder, gate, resistances):
    """Both integrators ramped up, then down, into their limits."""
    slope1 = DRIVE1 / (resistances["r1_kohm"] * 1e3 * resistances["c1_pf"] * 1e-12)
    slope2 = DRIVE2 / (resistances["r2_kohm"] * 1e3 * resistances["c2_pf"] * 1e-12)
    ramp = math.ceil(RAMP_MARGIN * SWING / min(slope1, slope2) / CLIP_STEP) * CLIP_STEP
    park = math.ceil(ramp / 2 / CLIP_STEP) * CLIP_STEP
    data_file = folder / "clip.dat"
    data_file.unlink(missing_ok=True)
    body = (f".param gate = {gate} drive1 = {DRIVE1} drive2 = {DRIVE2} park = {park:.7g} ramp = {ramp:.7g}\n"
            f".include {CLIP}")
    figures, _ = spice.run("model integrator limits at the trimmed VG", body, folder, "model_clip", minutes=10)
    common1, common2, _ = spice.need(figures, "output_cm1_v", "output_cm2_v", "clip_done")
    for stage, common in (("OTA1", common1), ("OTA2", common2)):
        if not COMMON_MODE[0] <= common <= COMMON_MODE[1]:
            raise spice.SimulationError(f"{stage} output common mode {common:.3f} V lies outside "
                                        f"{COMMON_MODE[0]} to {COMMON_MODE[1]} V")
    return ramp_figures(spice.columns(data_file))


def ramp_figures(data):
    """Half-slope limits and linear range of both integrators from the ramps' table.

    The table holds time, both outputs and the input drive. The drive may
    start balanced while the circuit powers up; once it has parked the
    outputs low, its sign changes mark the up ramp and the down ramp.
    """
    if data.ndim != 2 or data.shape[1] != 4:
        raise spice.SimulationError("the ramp table is not time, two outputs and the drive")
    times, out1, out2, drive = data.T
    parked = times[0] if drive[0] < -PARK_LEVEL else crossing(times, drive, -PARK_LEVEL, times[0], -1)
    rising = crossing(times, drive, 0.0, parked, 1)
    falling = crossing(times, drive, 0.0, rising, -1)
    park, ramp = rising, falling - rising
    if park + 2 * ramp > times[-1] + CLIP_STEP:
        raise spice.SimulationError("the run ends before the down ramp does")
    ending = min(park + 2 * ramp, times[-1])
    result = {}
    for stage, output in (("int1", out1), ("int2", out2)):
        up = (times, output, park, park + ramp, 1)
        down = (times, output, park + ramp, ending, -1)
        result[f"{stage}_clip_pos_v"] = clip_level(*up)
        result[f"{stage}_clip_neg_v"] = clip_level(*down)
        result[f"{stage}_range_pos_v"] = linear_level(*up)
        result[f"{stage}_range_neg_v"] = linear_level(*down)
    return result


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def measure(folder):
    """Every figure of the model at the corner that signoff hands over."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise spice.SimulationError(f"corner supply or temperature not readable: {error}") from error
    spent = {}

    def timed(part, run, *arguments):
        started = time.monotonic()
        result = run(*arguments)
        spent[part] = time.monotonic() - started
        return result

    code, gate, slope_ohm, k2, k3 = timed("pair", trimmed_pair, folder, supply, temperature)
    figures = {"code": code, "vg_v": gate, "k2": k2, "k3": k3}
    figures.update(timed("chains", chains, folder, gate))
    if abs(figures["r1_kohm"] * 1e3 / slope_ohm - 1) > HANDOFF_TOLERANCE:
        raise spice.SimulationError(f"R1 is {figures['r1_kohm']:.4g} kohm at VG {gate:.4g} V but "
                                    f"{slope_ohm / 1e3:.4g} kohm on the pair's sweep")
    figures.update(timed("dac", dac, folder, gate))
    figures.update(timed("loops", loops, folder, gate))
    figures.update(timed("steps", steps, folder, gate))
    figures.update(timed("clip", clip, folder, gate, figures))
    noise = timed("noise", noise_bench.measure, folder, code, temperature)
    figures["input_noise_uv"] = noise.total_v * 1e6

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise spice.SimulationError(f"missing figures: {', '.join(missing)}")
    for name in FIGURES:
        finite(name, figures[name])
    listing = ", ".join(f"{part} {seconds:.0f} s" for part, seconds in spent.items())
    print(f"model parameters: {listing}", file=sys.stderr)
    return {name: figures[name] for name in FIGURES}


def report(figures):
    """Each figure as 'name = value', in the order of FIGURES."""
    for name in FIGURES:
        if name not in figures:
            raise spice.SimulationError(f"missing figure {name}")
        value = finite(name, figures[name])
        print(f"{name} = {int(value)}" if name == "code" else f"{name} = {value:.6g}")


def main():
    _, _, folder = spice.environment()
    report(measure(folder))


if __name__ == "__main__":
    spice.command(main, "model parameters")
