# ============================================================================
# noise_bench.py           input-referred noise of both integrators
# ============================================================================
"""Trims at 27 C by the DC search, then runs benches/noise.sp at the corner with the DAC held."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import code_search, noise, spice

DECK = spice.ROOT / "benches" / "noise.sp"
SPECTRUM = "noise_spectrum.txt"
DEVICES = "noise_devices.raw"
COMMON_MODE = (0.25, 0.35)
CONTRIBUTORS = 5

SETTLE_STOP_US = 30

NOISE = """\
.include {deck}
.include {nodesets}
.control
set num_threads=1
alterparam code = {code}
reset
{options}
option temp={temperature}
op
let common1 = (v(o1p) + v(o1n)) / 2
let common2 = (v(o2p) + v(o2n)) / 2
let gate = v(vg)
echo "noise_vg_v = $&gate"
echo "output_cm1_v = $&common1"
echo "output_cm2_v = $&common2"
run
setplot noise1
set wr_singlescale
wrdata {spectrum} inoise_spectrum
set filetype=ascii
write {devices}
echo "noise_done = 1"
.endc
"""

# Newton from zero on both loops, the string's level shifters and the bias
# reference ended in NaN at -40 C and at 27 C once the blocks had their PD
# and start-up devices, so the operating point starts from the state that
# a power-up transient reaches after SETTLE_STOP_US. The nodesets only seed
# Newton; the operating point is solved and checked as before. A failed one
# is tried again with another solver path (spice.SOLVER_PATHS).


@dataclass
class Noise:
    total_v: float
    density_1khz: float
    shares: list
    solver_path: int


def measure(folder, code, temperature):
    """Input-referred noise over the band of both integrators at one trim code."""
    spectrum = Path(folder) / SPECTRUM
    devices = Path(folder) / DEVICES
    nodesets = spice.power_up("noise_bench.sp power-up ahead of the operating point", f".include {DECK}", folder,
                              "noise_settle", temperature, SETTLE_STOP_US, setup=f"alterparam code = {code}\nreset\n")
    spectrum.unlink(missing_ok=True)
    devices.unlink(missing_ok=True)

    def body(options):
        return NOISE.format(deck=DECK, nodesets=nodesets.name, code=code, options=options,
                            temperature=temperature, spectrum=SPECTRUM, devices=DEVICES)

    def check(figures, log):
        if spice.TRANSIENT_FALLBACK.search(log):
            raise spice.SimulationError("operating point only through a transient")
        spice.need(figures, "output_cm1_v", "output_cm2_v", "noise_done")

    try:
        figures, _, attempt = spice.run_on_paths("noise_bench.sp trimmed integrators under .noise", body, folder,
                                                 "noise", minutes=10, check=check)
    except spice.SimulationError as error:
        raise spice.SimulationError(f"no operating point: {error}") from error
    common1, common2 = figures["output_cm1_v"], figures["output_cm2_v"]
    for stage, common in (("OTA1", common1), ("OTA2", common2)):
        if not COMMON_MODE[0] <= common <= COMMON_MODE[1]:
            raise spice.SimulationError(f"{stage} output common mode {common:.3f} V lies outside "
                                        f"{COMMON_MODE[0]} to {COMMON_MODE[1]} V")
    data = spice.columns(spectrum)
    try:
        total = noise.integrated_rms(data[:, 0], data[:, 1])
        device_total, shares = noise.raw_contributors(devices)
    except (noise.NoiseError, IndexError, OSError) as error:
        raise spice.SimulationError(f"{folder}: {error}") from error
    if abs(device_total / total - 1) > noise.RSS_TOLERANCE:
        raise spice.SimulationError(f"{DEVICES} gives {device_total * 1e6:.4g} uV against {total * 1e6:.4g} uV")
    density = float(numpy.interp(1e3, data[:, 0], data[:, 1]))
    return Noise(total, density, shares, attempt)


def main():
    _, _, folder = spice.environment()
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))

    # trim code from the DC search at 27 C, on the pair alone
    trimmed = code_search.search_in_folder("code search for the noise run", float(os.environ["SIGNOFF_VDD"]), folder)

    result = measure(folder, trimmed.code, temperature)
    print(f"input_noise_uv = {result.total_v * 1e6:.4g}")
    print(f"density_1khz_nv = {result.density_1khz * 1e9:.4g}")
    for rank, (_, share) in enumerate(result.shares[:CONTRIBUTORS], 1):
        print(f"contributor_{rank}_uv = {share * 1e6:.4g}")
    code_search.report(trimmed)
    print(f"solver_path = {result.solver_path}")
    listing = ", ".join(f"{name} {share * 1e6:.2f}" for name, share in result.shares[:CONTRIBUTORS])
    print(f"noise: largest contributors in uV over the band: {listing}", file=sys.stderr)


if __name__ == "__main__":
    spice.command(main, "noise")
