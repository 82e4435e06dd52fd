# ============================================================================
# trim_bench.py            tester trim procedure run on the transistors
# ============================================================================
"""Times the first integrator's ramp in HOLD, searches TRIM, then measures f_u by AC."""

import os
import sys

from . import spice, trim
from .session import Session

CIRCUIT = """\
.include {integrator}

* supplies and references
vvdd  vdd  0 {{vdd}}
vvddh vddh 0 {{vddh}}
vrp   vrefp_source 0 0.55
vrn   vrefn_source 0 0.05
rrp   vrefp_source vrefp 50
rrn   vrefn_source vrefn 50

* tester input: park, then step
vinp  inp_source 0 pwl(0 {park_p} {park_time} {park_p} {step_time} {step_p}) ac 0.5
vinn  inn_source 0 pwl(0 {park_n} {park_time} {park_n} {step_time} {step_n}) ac 0.5 180
rinp  inp_source inp 100
rinn  inn_source inn 100

* trim code, HOLD and a static DAC state
vt4   trim4 0 0
vt3   trim3 0 0
vt2   trim2 0 0
vt1   trim1 0 0
vt0   trim0 0 0
vhold hold 0 {{vdd}}
vq    q    0 {{vdd}}
vqb   qb   0 0

xgate trim4 trim3 trim2 trim1 trim0 vg vddh vdd 0 gate_generator
xbias ib1 ib2 ib3 vdd 0 bias
xvcm  vrefp vrefn vcm 0 vcm
xdac  q qb hold vrefp vrefn dac1p dac1n dac2p dac2n vdd 0 dac
xint1 inp inn dac1p dac1n o1p o1n atp atn hold vg vcm ib1 vdd 0 integrator1

* tester pins
catp  atp 0 10p
catn  atn 0 10p
ratp  atp vcm 1meg
ratn  atn vcm 1meg

* bench inductors close the integrator at DC for the operating point
lbp   o1n xint1.sump 1g
lbn   o1p xint1.sumn 1g
"""


def bits(code, supply):
    return {f"vt{bit}": supply * ((code >> bit) & 1) for bit in range(5)}


def main():
    header, netlist, folder = spice.environment()
    supply = float(os.environ["SIGNOFF_VDD"])
    half = trim.PARK_INPUT / 2, trim.STEP_INPUT / 2
    body = CIRCUIT.format(
        integrator=spice.ROOT / "cells" / "integrator1.sp", park_time=trim.PARK_TIME,
        step_time=trim.PARK_TIME + 1e-9, park_p=0.3 + half[0], park_n=0.3 - half[0],
        step_p=0.3 + half[1], step_n=0.3 - half[1])
    session = Session()
    session.load(f"trim search\n.include {header}\n.include {netlist}\n{body}")
    (folder / "trim.sp").write_text(body)

    def set_code(code):
        for source, volts in bits(code, supply).items():
            session.command(f"alter {source} dc={volts}")

    def ramp_tau(code):
        set_code(code)
        session.command("alter vhold dc=" + str(supply))
        session.command(f"tran 2n {trim.PARK_TIME + trim.RAMP_TIME} 0 5n")
        session.command("let ramp = v(atp) - v(atn)")
        tau = trim.time_constant(trim.ramp_interval(session.vector("time"), session.vector("ramp")))
        print(f"code {code:2d}: tau = {tau * 1e6:.4f} us", file=sys.stderr)
        return tau

    try:
        code, tau, visited = trim.search(ramp_tau)
        print(f"code = {code}")
        print(f"tau_us = {tau * 1e6:.5g}")
        trim.check_code(code)

        # AC at the chosen code, DAC connected as in operation
        set_code(code)
        session.command("alter vhold dc=0")
        session.command("op")
        common = float((session.vector("o1p")[0] + session.vector("o1n")[0]) / 2)
        print(f"output_cm_v = {common:.4g}", file=sys.stderr)
        if not 0.25 <= common <= 0.35:
            raise trim.TrimError(f"OTA1 output common mode {common:.3f} V lies outside 0.25 to 0.35 V")
        session.command("ac dec 100 10k 1meg")
        session.command("let gain = (v(o1p) - v(o1n)) / (v(inp) - v(inn))")
        ugf = trim.unity_gain_frequency(session.vector("frequency").real, session.vector("gain"))
    except (trim.TrimError, spice.SimulationError) as error:
        (folder / "trim.log").write_text("".join(session.log))
        sys.exit(f"trim: {error}")
    (folder / "trim.log").write_text("".join(session.log))
    print(f"ugf_khz = {ugf / 1e3:.5g}")
    print(f"ugf_error_pct = {trim.ugf_error_pct(ugf):.4g}")
    print(f"searched_codes = {len(visited)}")


if __name__ == "__main__":
    main()
