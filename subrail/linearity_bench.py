# ============================================================================
# linearity_bench.py       trimmed first-integrator pair, swept for HD3
# ============================================================================
"""Trims the R1 pair to 75 kohm at 27 C, then sweeps it at the corner for k2, k3 and HD3."""

import os
import sys
from pathlib import Path


from subrail import spice
from subrail.linearity import SweepError, fit, hd3_dbc, ratios

TARGET = 75e3
LOWEST_TAP, HIGHEST_TAP = 0.56, 0.95
AMPLITUDE = 0.25
SWEEP = "linearity_sweep.txt"

CIRCUIT = """\
* supplies and common mode
vvddh   vddh  0  {vddh}
vvdd    vdd   0  {vdd}
vcm     cm    0  0.3
vdacp   dacp  0  0.3
vdacn   dacn  0  0.3

* differential input, inp = 0.3 + vd/2 and inn = 0.3 - vd/2
vdiff   diff  0  0
einp    inp   cm  diff 0  0.5
einn    inn   cm  diff 0 -0.5

* summing nodes held at 0.3 V, their currents read
vsump   sump  0  0.3
vsumn   sumn  0  0.3

* trim code through 1 kohm
vtrim4  drive4 0  0
vtrim3  drive3 0  0
vtrim2  drive2 0  0
vtrim1  drive1 0  0
vtrim0  drive0 0  0
rtrim4  drive4 trim4 1k
rtrim3  drive3 trim3 1k
rtrim2  drive2 trim2 1k
rtrim1  drive1 trim1 1k
rtrim0  drive0 trim0 1k

xgate   trim4 trim3 trim2 trim1 trim0 vg vddh vdd 0 gate_generator
xpair   inp inn dacp dacn sump sumn vg 0 int1_resistors
"""


def select(code):
    """Control lines that put a code, held in a control variable, on the trim sources."""
    lines = []
    for bit in range(5):
        lines += [f"let level = $high * (floor(${code} / {2**bit}) - 2 * floor(${code} / {2**(bit + 1)}))",
                  f"alter vtrim{bit} dc = $&level"]
    return "\n".join(lines)


def measure(name):
    """Control lines that solve the operating point and read R1 into vector NAME."""
    return f"op\nlet {name} = 0.01 / abs(i(vsump))"


def dc_search():
    """Control lines that leave in $code the code whose R1 is nearest the target at 27 C."""
    # Every op opens a new plot and hides the vectors of the last one, so the
    # search state is kept in control variables.
    search = []
    for bit in (4, 3, 2, 1, 0):
        search += [f"let trial = $code + {2**bit}",
                   'set trial = "$&trial"',
                   select("trial"),
                   measure("resistance"),
                   f"if resistance ge {TARGET}",
                   "  set code = $trial",
                   "end"]
    return f"""\
* The string at 3.6 V gives a singular matrix on a direct solve from zero,
* so every operating point starts with gmin stepping.
option noopiter
option temp=27
op
let level = v(vdd)
set high = "$&level"

* R1 alone, inp 10 mV above its summing node
alter vdiff dc = 0.02

* successive approximation for the highest code at or above the target
set code = 0
{chr(10).join(search)}

* then the nearer of that code and the next
{select("code")}
{measure("resistance")}
set below = "$&resistance"
if $code lt 31
  let next = $code + 1
  set next = "$&next"
{select("next")}
{measure("resistance")}
  if abs(resistance - {TARGET}) lt abs($below - {TARGET})
    set code = $next
  end
end
{select("code")}
{measure("resistance")}
echo "code = $code"
echo "r1_ohm = $&resistance"
let fraction = v(vg) / v(vddh)
echo "vg_fraction = $&fraction"
alter vdiff dc = 0
"""


def check_code(code, fraction):
    """The search must end inside the range, on a VG that lies on the string."""
    if not LOWEST_TAP - 0.01 < fraction < HIGHEST_TAP + 0.01:
        raise spice.SimulationError(f"vg is {fraction:.3f} of VDDH at code {int(code)}, off the string")
    if int(code) in (0, 31):
        print(f"note: the DC search ended on code {int(code)}, the end of the trim range", file=sys.stderr)


def control(temperature):
    return f"""\
.control
set num_threads=1
{dc_search()}
* sweep at the corner temperature
option temp={temperature}
dc vdiff -0.5 0.5 0.01
let difference = i(vsump) - i(vsumn)
wrdata {SWEEP} difference
echo "sweep_done = 1"
.endc
"""


def main():
    _, _, folder = spice.environment()
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    sweep = Path(folder) / SWEEP
    if sweep.exists():
        sweep.unlink()

    body = CIRCUIT + control(temperature)
    figures, _ = spice.run("linearity_bench.sp trimmed R1 pair swept at the corner", body, folder,
                           "linearity", minutes=8)
    code, resistance, fraction, _ = spice.need(figures, "code", "r1_ohm", "vg_fraction", "sweep_done")
    check_code(code, fraction)
    data = spice.columns(sweep)
    try:
        k2, k3 = ratios(fit(data[:, 0], data[:, 1]))
    except (SweepError, IndexError) as error:
        raise spice.SimulationError(f"{sweep}: {error}") from error
    if abs(resistance / TARGET - 1) > 0.05:
        print(f"note: R1 at the chosen code is {resistance / 1e3:.1f} kohm", file=sys.stderr)

    print(f"hd3_dbc = {hd3_dbc(k3, AMPLITUDE):.2f}")
    print(f"k2 = {k2:.6g}")
    print(f"k3 = {k3:.6g}")
    print(f"code = {int(code)}")


if __name__ == "__main__":
    spice.command(main, "linearity")
