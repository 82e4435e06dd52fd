# ============================================================================
# noise_bench.py           input-referred noise of both integrators
# ============================================================================
"""Trims at 27 C by the DC search, then runs .noise at the corner with the DAC held."""

import os
from pathlib import Path

import numpy

from . import noise, spice
from .linearity_bench import CIRCUIT as SEARCH_CIRCUIT, dc_search, check_code

SPECTRUM = "noise_spectrum.txt"
COMMON_MODE = (0.25, 0.35)

LOOP = """\
.include {integrator1}
.include {integrator2}

* references both at VCM through their source impedance, so the held DAC
* carries no current but its resistors still make noise
vrp   vrefp_source 0 0.3
vrn   vrefn_source 0 0.3
rrp   vrefp_source vrefp 50
rrn   vrefn_source vrefn 50

* differential input source, 100 ohm a side
vcmin cm_in 0 0.3
vin   in_source cm_in dc 0 ac 1
rinp  in_source in_p 100
rinn  cm_in in_n 100

* DAC held at q = 1
vhold hold 0 0
vq    q    0 {{vdd}}
vqb   qb   0 0

xbias ib1 ib2 ib3 vdd 0 bias
xvcm  vrefp vrefn vcm_loop 0 vcm
xdac  q qb hold vrefp vrefn dac1p dac1n dac2p dac2n vdd 0 dac
xint1 in_p in_n dac1p dac1n o1p o1n atp atn hold vg vcm_loop ib1 vdd 0 integrator1
xint2 o1p o1n dac2p dac2n o2p o2n vg vcm_loop ib2 vdd 0 integrator2
catp  atp 0 10p
catn  atn 0 10p
cqp   o2p 0 30f
cqn   o2n 0 30f

* bench inductors close both integrators at DC, resonating below 2 Hz
lb1p  o1n xint1.sump 1g
lb1n  o1p xint1.sumn 1g
lb2p  o2n xint2.sump 1g
lb2n  o2p xint2.sumn 1g
"""


SEARCH = """\
.control
set num_threads=1
{search}
.endc
"""

NOISE = """\
.control
set num_threads=1
{options}
option temp={temperature}
op
let fraction = v(vg) / v(vddh)
let common1 = (v(o1p) + v(o1n)) / 2
let common2 = (v(o2p) + v(o2n)) / 2
echo "vg_fraction = $&fraction"
echo "output_cm1_v = $&common1"
echo "output_cm2_v = $&common2"
noise v(o2p, o2n) vin dec 20 10 40k
setplot noise1
set wr_singlescale
wrdata {spectrum} inoise_spectrum
echo "noise_done = 1"
.endc
"""

# A fresh operating point of both loops, the string's level shifters and the
# bias reference does not always converge, so a failed one is tried again
# with another solver path. The result is checked either way.
SOLVER_PATHS = ("", "option noopiter", "option rshunt=1e12")


def fixed_code(code):
    """The trim sources of the search circuit, set to one code at VDD."""
    return "\n".join(f"alter vtrim{bit} dc = {float(os.environ['SIGNOFF_VDD']) * ((code >> bit) & 1)}"
                     for bit in range(5))


def main():
    _, _, folder = spice.environment()
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    spectrum = Path(folder) / SPECTRUM

    # trim code from the DC search at 27 C, on the pair alone
    figures, _ = spice.run("noise_search.sp DC trim search", SEARCH_CIRCUIT + SEARCH.format(search=dc_search()),
                           folder, "noise_search", minutes=8)
    code, fraction = spice.need(figures, "code", "vg_fraction")
    check_code(code, fraction)
    code = int(code)

    loop = SEARCH_CIRCUIT + LOOP.format(integrator1=spice.ROOT / "cells" / "integrator1.sp",
                                        integrator2=spice.ROOT / "cells" / "integrator2.sp")
    failures = []
    for attempt, options in enumerate(SOLVER_PATHS):
        spectrum.unlink(missing_ok=True)
        control = NOISE.format(options=fixed_code(code) + "\n" + options, temperature=temperature,
                               spectrum=SPECTRUM)
        try:
            figures, _ = spice.run("noise_bench.sp trimmed integrators under .noise", loop + control, folder,
                                   f"noise_{attempt}", minutes=10)
            fraction, common1, common2, _ = spice.need(figures, "vg_fraction", "output_cm1_v", "output_cm2_v",
                                                       "noise_done")
            break
        except spice.SimulationError as error:
            failures.append(str(error))
    else:
        raise spice.SimulationError("no operating point: " + "; ".join(failures))
    check_code(code, fraction)
    for stage, common in (("OTA1", common1), ("OTA2", common2)):
        if not COMMON_MODE[0] <= common <= COMMON_MODE[1]:
            raise spice.SimulationError(f"{stage} output common mode {common:.3f} V lies outside "
                                        f"{COMMON_MODE[0]} to {COMMON_MODE[1]} V")
    data = spice.columns(spectrum)
    try:
        total = noise.integrated_rms(data[:, 0], data[:, 1])
    except (noise.NoiseError, IndexError) as error:
        raise spice.SimulationError(f"{spectrum}: {error}") from error
    density = float(numpy.interp(1e3, data[:, 0], data[:, 1]))

    print(f"input_noise_uv = {total * 1e6:.4g}")
    print(f"density_1khz_nv = {density * 1e9:.4g}")
    print(f"code = {code}")
    print(f"solver_path = {attempt}")


if __name__ == "__main__":
    spice.command(main, "noise")
