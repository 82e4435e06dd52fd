..  ==========================================================================
..  datasheet.rst            subrail telemetry modulator datasheet
..  ==========================================================================

========================================
Subrail telemetry modulator, datasheet
========================================

1. Description
==============

The macro is a second-order, single-bit, continuous-time delta-sigma modulator
on IHP SG13G2 for current-sense and rail-sense telemetry in power-management
chips. It digitises a differential input of up to 500 mV peak over a 20 kHz
band at a 5.12 MHz clock (OSR 128), and a sinc3 decimator turns its
bitstream into 22-bit unsigned words at 40 kS/s. Both integrators are
balanced passive-triode MOSFET-C integrators. Their input, DAC and zero
resistors are chains of one sg13_hv_nmos unit device held in triode by one
gate voltage VG, so a 5-bit trim of VG sets every time constant while full
scale stays set by the reference and a count ratio. Every signal node sits
at a 0.3 V common mode, so no triode device carries DC drain-source voltage.

VG comes from an rppd string whose top is held by a bandgap loop inside the
gate generator, so it follows neither VDDH nor temperature. The loop is a
CIFB cascade with an NRZ DAC delayed by half a clock period. A resistor Rz in
series with C2 gives the direct path that this delay needs. The quantizer is
a PMOS-input StrongArm that evaluates on the rising clock edge, a NOR SR
latch that holds the decision through precharge, and a flip-flop that
updates BS and the DAC on the falling edge. A real-number model of the loop,
whose parameters come from block runs at each corner, gives the SNDR and is
held to the transistors' bitstream density.

2. Pins
=======

The pins of the hard macro are listed in the table below.

.. csv-table::
   :header: Pin, Direction, Level, Function

   "VDD, VSS", supply, 1.08 to 1.32 V, core supply and ground
   VDDH, supply, 3.0 to 3.6 V, "gate generator, string and level shifters"
   "INP, INN", analog in, 0.3 V common mode, "input, full scale 0.5 V peak differential, at most 100 ohm source impedance"
   "VREFP, VREFN", analog in, "0.55 V, 0.05 V", "DAC reference, at most 100 ohm source impedance"
   CLK, digital in, VDD, "5.12 MHz, 50 % duty"
   TRIM[4:0], digital in, VDD, "time-constant code, static"
   HOLD, digital in, VDD, "opens every DAC switch, connects OTA1's outputs to ATP and ATN, and clears the decimator"
   RESET_N, digital in, VDD, "clears the logic, asserted asynchronously, released through two flops"
   PD, digital in, VDD, "power-down, high = off; stops every bias, opens every branch from VDDH and the vcm divider, holds the quantizer and the decimator in reset and gates the logic's clock"
   "ATP, ATN", analog out, 0.1 to 0.5 V, "first-integrator outputs in hold, open otherwise"
   BS, digital out, VDD, "bitstream, 1 = positive, updated on the falling CLK edge"
   DOUT[21:0], digital out, VDD, "unsigned word: 0 for all zeros, 2^20 at zero input, 2^21 for all ones"
   DVALID, digital out, VDD, "one-clock pulse with each word, 40 kS/s"

3. Electrical characteristics
=============================

3.1 Summary
-----------

The table below gives each figure as its lowest, typical and highest value
over the three corners of the specification: typical (tt, 1.2 V, 27 C, VDDH
3.3 V), slow_cold (ss, 1.08 V, -40 C, VDDH 3.0 V, resistors and capacitors
wcs) and fast_hot (ff, 1.32 V, 125 C, VDDH 3.6 V, bcs). Every figure comes
from the CI run of 2026-12-25 on a clean clone (``make test``, commit
36f1cf2). "Extracted" means that the first integrator's three drawn cells
are simulated from the merged extraction of ``make layout`` and every other
block from its schematic with junction areas and estimated wire loads. "Model" means the
real-number model of section 5 with the parameters of that run's block runs.
Where a row takes mismatch samples, the figure is the worst of ten.

.. csv-table::
   :header: Parameter, Min, Typ, Max, Limit, Source

   "SNDR at -6 dBFS, 5 kHz, 20 kHz band", 73.68 dB, 77.35 dB, 77.35 dB, at least 70 dB (stretch 76 dB), "model, four seeds pooled"
   "SNDR at -1 dBFS, 5 kHz", 64.79 dB, 77.67 dB, 79.87 dB, at least 70 dB (project; typical),"model, four seeds pooled"
   "SNDR of a part trimmed at 27 C, at -40 and 125 C", 72.94 dB, "77.23, 73.33 dB", 73.82 dB, at least 70 dB (project), "model, four seeds pooled"
   "Density at +0.5 FS, clocks 128 to 383", 0.7500, 0.7500, 0.7539, 0.735 to 0.765, "transistors, extracted"
   "Model density minus transistor density, same clocks", 0, +0.0039, +0.0039, -0.01 to +0.01, "model and transistors, extracted"
   "Density error at -0.5, -0.25, +0.25 FS", 0, 0, 0, at most 0.015 (typical), "transistors, extracted"
   "Power from VDD and VDDH, +0.5 FS", 0.189 mW, 0.303 mW, 0.485 mW, at most 0.7 mW (typical), "transistors, extracted"
   "Current in PD from VDD, VDDH, VREFP and VREFN", 0.0055 uA, 0.033 uA, 1.78 uA, at most 1 uA (project; typical), "transistors, extracted"
   "Input noise at 125 C and zero input, 20 Hz to 20 kHz", 16.60 uV, 16.86 uV, 17.28 uV, at most 20 uV, "estimate from .noise, extracted"
   "HD3 of the R1 pair at 250 mV, 10 samples", -87.15 dBc, -78.05 dBc, -73.83 dBc, at most -72 dBc, "transient sweep, extracted pair"
   "f_u1 error after the 27 C trim", +0.46 %, +0.83 %, +1.34 %, -3 to +3 %, "tester procedure, extracted"
   "f_u1 shift at VDDH 3.0 and 3.6 V", -0.0008 %, -0.0006 %, -0.0004 %, -1.5 to +1.5 % (project), "tester procedure, extracted"
   "OTA1 DC gain, worse of normal and hold", 64.78 dB, 73.33 dB, 74.76 dB, at least 60 dB, "extracted ota1, top level"
   "OTA1 phase margin, differential, worse of normal and hold", 57.8 deg, 66.9 deg, 77.8 deg, at least 55 deg, "extracted ota1, top level"
   "OTA1 phase margin, common mode, worse of normal and hold", 58.7 deg, 61.0 deg, 61.6 deg, at least 55 deg, "extracted ota1, top level"
   "OTA1 common mode at 1.08 V and 125 C, each corner's process", 56.0 deg, 56.7 deg, 57.1 deg, at least 55 deg (project), "extracted ota1, top level"
   "OTA1 loop crossover in the integrator, normal mode", 8.83 MHz, 10.13 MHz, 10.90 MHz, at least 7.7 MHz (project), "extracted ota1, top level"
   "OTA2 DC gain, worse of normal and hold", 64.14 dB, 69.06 dB, 71.47 dB, at least 60 dB, "schematic, top level"
   "OTA2 phase margin, differential", 59.5 deg, 77.3 deg, 92.2 deg, at least 55 deg, "schematic, top level"
   "OTA2 phase margin, common mode, worse of normal and hold", 61.2 deg, 66.8 deg, 68.5 deg, at least 55 deg, "schematic, top level"
   "OTA2 common mode at 1.08 V and 125 C, each corner's process", 59.1 deg, 62.9 deg, 65.7 deg, at least 55 deg (project), "schematic, top level"
   "OTA2 loop crossover, also with the network at 125 C", 9.84 MHz, 12.21 MHz, 12.21 MHz, at least 7.7 MHz (project), "schematic, top level"
   "DAC1 and DAC2 step, DFF edge to half the current", 2.19 ns, 2.19 ns, 2.71 ns, at most 10 ns (project), "dac_step, extracted"
   "Linear range of integrator 1 and 2", "0.81, 0.93 VFS", "1.10, 1.04 VFS", "1.21, 1.08 VFS", at least 0.8 VFS (project), "integrator_range, extracted"
   "Common modes settled after the supply ramp", 3.08 us, 3.08 us, 7.29 us, at most 10 us (project), "transistors, extracted"
   "Common modes settled after a PD release", 4.64 us, 4.64 us, 8.14 us, at most 10 us (project), "transistors, extracted"
   "Bias current after a slow ramp, -40 to 125 C", 3.43 uA, 5.00 uA, 7.38 uA, "3.3 to 7.9 uA (project), at least 1 uA", schematic
   "Bias settled within 2 % after the ramp and after a PD release", 1.70 us, 2.00 us, 2.32 us, "at most 3 us (project), 20 us", schematic
   Quantizer decision at 1 mV, 0.57 ns, 0.82 ns, 1.60 ns, at most 20 ns (project), schematic
   "Largest step of the string in R", 1.67 %, 1.86 %, 2.10 %, at most 2 % (project), schematic
   "Logic setup and hold slack, slow and fast Liberty, 5 % derate", "", "74.24 ns, 0.120 ns", "", at least 0, "routed logic, stock OpenROAD flow"
   Logic route violations, "", 0, "", 0, "routed logic"

The density over 256 clocks moves in counts of 0.0039. The noise figure is
an estimate from ``.noise``, because ngspice has no periodic noise analysis
and its devices are silent in transient. It is taken at zero input, where no
triode device carries DC. A DC input makes the triode resistors carry
current, and their flicker noise then adds to the figure, which does not
include it. Its largest contributors at every corner are the two halves of
OTA1's input pair (40 merged fingers each in the extraction), at 4.4 to 4.6
uV each, and then units of the extracted R1 chains, at 3.3 to 3.7 uV each.

3.2 Per corner
--------------

The whole-modulator and block figures of the same run are given for each
corner in the table below.

.. csv-table::
   :header: Figure, typical, slow_cold, fast_hot, Limit

   "Trim code of the corner's part (DC search at 27 C)", 18, 28, 5, not 0 or 31
   "Model SNDR, seeds 1 to 4 alone", "77.8, 77.5, 77.4, 76.8 dB", "74.4, 73.2, 73.3, 73.9 dB", "75.6, 76.4, 75.4, 75.1 dB", ""
   "Density at +0.5 FS, first and second half of the window", "0.750, 0.750", "0.758, 0.750", "0.750, 0.750", ""
   "Peaks of integrator 1 and 2 at +0.5 FS, transistors (VFS)", "0.37, 0.28", "0.68, 0.69", "0.29, 0.23", ""
   "Peaks of integrator 1 and 2 at -6 dBFS, model (VFS)", "0.39, 0.33", "0.68, 0.77", "0.27, 0.24", ""
   "Longest run of equal bits at +0.5 FS, transistors and model", "5, 5", "10, 7", "5, 5", at most 6 (project)
   "HD3 margin of the R1 pair to -72 dBc, 10 samples", 6.05 dB, 1.83 dB, 13.75 dB, ""
   "f_u1 error after trim (tester code)", +0.83 % (19), +1.34 % (30), +0.46 % (6), -3 to +3 %
   "HD3, fast part at -40 C and slow part at 125 C, 10 samples", "", -78.4 dBc (125 C), -74.8 dBc (-40 C), at most -72 dBc (project)
   "Model SNDR, fast part at -40 C and slow part at 125 C", "", 72.94 dB (125 C), 73.82 dB (-40 C), at least 70 dB (project)
   "OTA1 phase margin, normal and hold mode", "71.1, 66.9 deg", "79.5, 77.8 deg", "61.0, 57.8 deg", at least 55 deg
   "OTA1 phase margin, common mode, normal and hold", "63.2, 61.0 deg", "63.5, 58.7 deg", "62.7, 61.6 deg", at least 55 deg
   "The same at the corner's process, 1.08 V and 125 C", "58.3, 56.7 deg", "59.1, 57.1 deg", "57.1, 56.0 deg", at least 55 deg (project)
   "OTA1 loop crossover, normal and hold mode", "10.1, 7.9 MHz", "8.8, 7.3 MHz", "10.9, 8.1 MHz", at least 7.7 MHz in normal mode (project)
   "OTA1 current on the bias block's current", 175 uA, 119 uA, 258 uA, ""
   "OTA2 phase margin, common mode, normal and hold", "67.4, 66.8 deg", "68.7, 68.5 deg", "62.3, 61.2 deg", at least 55 deg
   "The same at the corner's process, 1.08 V and 125 C", "64.3, 62.9 deg", "67.0, 65.7 deg", "60.6, 59.1 deg", at least 55 deg (project)
   "OTA2 loop crossover, at the corner and with the network at 125 C", "12.2, 10.8 MHz", "10.9, 9.8 MHz", "11.6, 11.6 MHz", at least 7.7 MHz (project)
   "Path delay, DFF edge to half the change of integrator 1 and 2's slope", "14.2, 9.5 ns", "12.7, 8.2 ns", "18.6, 13.1 ns", ""
   "T-network against 543/75 Rdac1", -0.56 %, +1.15 %, -0.87 %, -3 to +3 % (project)
   "Bias current at -40 and 125 C", "3.93, 6.53 uA", "3.43, 5.81 uA", "4.54, 7.38 uA", 3.3 to 7.9 uA (project)
   "Bias settling after the ramp and after a PD release", "2.0, 1.9 us", "2.3, 2.2 us", "1.7, 1.7 us", at most 3 us (project)
   Worst DAC switch as a share of its DAC resistor, 0.26 %, 0.74 %, 0.29 %, at most 1 % (project)
   Current from VDDH, 7.6 uA, 6.5 uA, 9.0 uA, at most 15 uA (project)
   VG shift over VDDH 3.0 to 3.6 V, 0.0004 %, 0.0002 %, 0.035 %, at most 0.2 % (project)
   "VG drift, -40 to 125 C", 0.11 %, 0.28 %, 0.15 %, at most 1 % (project)
   VG after a slow VDDH ramp, 2.017 V, 2.023 V, 2.009 V, 1.95 to 2.10 V (project)
   "VG settling after start-up and after a PD release", "12.8, 12.3 us", "13.2, 14.2 us", "9.2, 9.1 us", "at most 20, 15 us (project)"
   Gate reference loop phase margin, 71.7 deg, 67.8 deg, 75.4 deg, at least 55 deg (project)

The tester code can differ by up to two codes from the DC search's code
(28 and 30 at slow_cold), because the tester times the ramp of the whole
first integrator. The half-scale waveforms at the typical corner of the same
run are shown below.

.. image:: half_scale.png

3.3 Power-down and start-up
---------------------------

With PD high the bias block stops and pulls every mirror gate to its rail,
every OTA holds its bias nodes at the rails, the gate reference opens each
of its branches from VDDH and pulls VG to VSS, the vcm divider opens at its
VREFN end, the quantizer is held in reset with Q low, and the logic's clock
stops in the kit's clock gate while the decimator is held in reset. The bias
block makes a start-up pulse SU at power-up and at each PD release. While it
is high OTA1 ties its load gates to a faster replica of its cascode-bias
branch and OTA2 shorts its load filter. SU ends on its own, and the
common-mode loops then hold alone. PD empties the pulse's timing capacitor,
so a release after a long run gives the same pulse as a power-up. The table
below gives the figures of the CI run of section 3.1 at each corner.

.. csv-table::
   :header: Figure, typical, slow_cold, fast_hot, Limit

   "PD current from VDD, VDDH, VREFP and VREFN", 0.033 uA, 0.0055 uA, 1.78 uA, at most 1 uA (project; typical)
   "of which from VDD", 0.032 uA, 0.0050 uA, 1.67 uA, ""
   "Current from VDDH in PD, gate reference alone", 0.00004 uA, 0.00003 uA, 0.0041 uA, at most 0.2 uA (project; typical)
   "Density over the 4 us before PD, zero input", 0.462, 0.462, 0.492, ""
   "Bias settled within 2 %, after the ramp and after a PD release", "2.0, 1.9 us", "2.3, 2.2 us", "1.7, 1.7 us", at most 3 us (project)
   "SU pulse, power-up and longest", "3.7, 3.7 us", "4.8, 4.8 us", "2.9, 3.0 us", "at least 1.5 us, at most 6 us (project)"
   "Common modes within 10 mV, after the ramp and after a PD release", "3.08, 4.64 us", "4.12, 8.14 us", "7.29, 6.77 us", at most 10 us (project)
   "VG settled after a PD release", 12.3 us, 14.2 us, 9.1 us, at most 15 us (project)

The PD current is the sum of the magnitudes of the mean currents from VDD,
VDDH, VREFP and VREFN over 8 to 10 us after PD rises, in the pd bench's
transient (trim code 16, zero input). The logic is not in that bench. Its
leakage from the flow's power report is 1.29 uW at the slow Liberty corner
(1.08 V, 125 C) and 0.74 uW at the fast corner (1.32 V, -40 C).
logic_flow prints the larger of each corner's power over its Liberty
supply, 1.19 uA at the slow corner in the CI run of section 3.1. The cases
below were run once at the typical corner by ``signoff sim`` on 2026-12-24
with the pd bench's parameters, before OTA1's common-mode tail went from 5.5
to 5.25 uA and before the common-mode loops were mended, and each ran
before PD rose.

.. csv-table::
   :header: Case, PD current, Density over the 4 us before PD

   "HOLD raised with PD", 0.031 uA, 0.492
   "VDD first, VDDH 5 us later", 0.034 uA, 0.539
   "VDDH first, VDD 5 us later", 0.034 uA, 0.539

4. Loop and blocks
==================

The loop values at the typical corner are given in the table below. Every
triode resistor is a series chain of the same 1.35u/3.6u unit on the same
VG, so every loop ratio is a count ratio.

.. csv-table::
   :header: Quantity, Value, Units in series

   "R1 = Rdac1, first integrator", 75 kohm a side, 4
   C1, "15.3 pF a side, four 50.5 um cap_cmim units", ""
   "f_u1 target, 0.17 fs / 2 pi", 138.5 kHz, ""
   R2, 150 kohm, 8
   Rdac2, "T-network, 543 kohm by its counts (554 kohm wanted)", "arms of 2 and 3, shunt of 2 in parallel"
   Rz, "37.5 kohm (38.7 kohm for 0.5 Ts of delay, kept for the measured 0.55 to 0.61 Ts)", 2
   C2, "3.83 pF a side, one unit", ""
   Loop delay, "0.5 Ts, latch on the rising edge and DAC on the falling edge", ""

Each block is one subcircuit file in ``cells/``. Sizes and their reasons are
given beside the devices. The blocks are listed in the table below.

.. csv-table::
   :header: Block, Contents

   int1_resistors, "R1 and Rdac1 chains, drawn"
   ota1, "two-stage PMOS-input OTA, 400u/4u input pair, cascoded NMOS loads, 60 uA tail, 45 uA a side in the output stage, 5.75 pF compensation into the cascode sources, resistive-sense common-mode feedback with a 15.75 uA amplifier on 6u/2u devices and 10 pF on the load-gate filter, a replica that SU ties to the load gates at start-up, drawn"
   int1_capacitors, "C1 as two matched cap_cmim arrays, drawn"
   integrator1, "the three drawn cells, the HOLD test switches and the wire loads that join the cells"
   int2_resistors, "R2 and Rz chains and the Rdac2 T-network"
   ota2, "two-stage Miller OTA, 16u/1.6u input pair on a 10 uA tail of two stacked 40u/1u devices, 1u/2u steering devices on VCM, 3u/3u loads mostly behind 6 Mohm and 1 pF, which SU shorts at start-up, resistive-sense common-mode feedback, 15 uA output stage, 0.47 pF Miller with 29 kohm zero"
   integrator2, "ota2, int2_resistors and C2"
   quantizer, "PMOS StrongArm, NOR SR latch, falling-edge master-slave flip-flop"
   dac, "reference transmission gates with NOR drivers, DAC2 switches of their own for the T, HOLD opens every switch"
   gate_generator, "Brokaw bandgap loop with start-up, 587 kohm rppd string, 5-bit PMOS tree, level shifters, 15.3 pF on VG"
   bias, "constant-gm reference on a thick-oxide 1:8 pair in weak inversion (VT ln(8)/R), three 5 uA sinks, the start-up pulse SU and PD"
   vcm, "rppd divider between VREFP and VREFN with 3 pF decoupling"
   modulator, "top level with clock and BS buffers and estimated wire loads"

5. Real-number model
====================

5.1 Equations
-------------

The model (``model/modulator.sv``) is SystemVerilog with real numbers and
runs in Icarus. Every quantity is differential. Each clock period is stepped
in 64 equal steps from the falling CLK edge, so its cost is fixed per clock.
The first integrator follows

.. code-block:: text

   dv1/dt = k / (R1 C1) * [ vin (1 + k2 vin + k3 vin^2) - g VFS d1(t) + voff
                            - (1 + R1/Rdac1) v1 / A1 ]

with v1 clipped at the first integrator's measured limits and its output
lagged by a first-order pole at OTA1's loop unity-gain frequency. The second
integrator charges C2 at

.. code-block:: text

   dvc2/dt = k / (R2 C2) * v1 - k / (Rdac2 C2) * g VFS d2(t) - leak

where the leak is (1 + R2/Rdac2) vc2 k / (A2 R2 C2), and its output is
v2 = vc2 + (Rz C2 / k) dvc2/dt, clipped and lagged in the same way with
OTA2's figures. VFS is 0.5 V and g is the DAC-to-input gain
ratio. The StrongArm takes the sign of v2 at the rising edge. The DAC levels
d1 and d2 switch half a period later, at the falling edge, plus a delay
taken from the dac_step bench. Each DAC keeps its own rise and fall, and the
rest of its integrator's measured path delay, less the half-time of the
OTA's lag, ln 2 / (2 pi f), is added to both edges. The step that holds an
edge takes the old and new levels in proportion, so the delays are not
rounded to the model's 3 ns steps. Rdac2 is Rdac1 times the T's ratio to
Rdac1 as dac_step measured it, because each arm next to a switch carries
about 0.22 V. Each integrator is clipped at its measured linear range, where
its slope leaves 10 % of its value at zero output.
Input-referred noise is one seeded Gaussian sample per clock whose power in
20 Hz to 20 kHz equals the figure of the noise bench. The factor k is 1 at a
corner's own temperature and scales every triode conductance in the k sweep.

5.2 Parameters
--------------

The model bench runs the blocks at each corner with the code trimmed at 27 C
and passes their figures to the model. The table below lists them as the
model bench of the CI run of section 3.1 printed them (doc/records/model_bench.txt,
written by ``tools/model_records.py from-run``; first integrator extracted,
other blocks schematic, no mismatch).

.. csv-table::
   :header: Parameter, typical, slow_cold, fast_hot

   "Trim code at 27 C", 18, 28, 5
   "VG (V)", 2.054, 2.277, 1.838
   "R1 = Rdac1 (kohm)", 74.4, 50.3, 117.2
   "C1 (pF)", 15.35, 16.88, 13.83
   "R2 (kohm)", 148.9, 100.6, 234.5
   "Rdac2, small-signal T (kohm)", 540, 365, 850
   "T against 543/75 Rdac1, DAC steps (%)", -0.56, 0.92, -1.13
   "Rz (kohm)", 37.2, 25.2, 58.6
   "C2 (pF)", 3.83, 4.22, 3.45
   "k2 of the pair (1/V)", -5.7e-06, -4.1e-06, -1.1e-05
   "k3 of the pair (1/V2)", -0.0077, -0.0125, -0.0028
   "Input noise at the corner's temperature (uV)", 12.36, 9.49, 17.28
   "DAC-to-input gain ratio", 0.9969, 0.9928, 0.9978
   "OTA1 DC gain (dB)", 73.0, 73.4, 69.2
   "OTA1 loop unity gain (MHz)", 10.30, 11.07, 9.04
   "OTA2 DC gain (dB)", 69.0, 70.2, 63.6
   "OTA2 loop unity gain (MHz)", 12.50, 19.63, 9.13
   "Integrator 1 linear range, + and - (V)", "0.548, -0.555", "0.626, -0.611", "0.404, -0.406"
   "Integrator 2 linear range, + and - (V)", "0.520, -0.521", "0.533, -0.535", "0.467, -0.467"
   "DAC1 step, rise and fall (ns)", "2.18, 2.19", "2.52, 2.55", "2.52, 2.50"
   "DAC2 step, rise and fall (ns)", "2.19, 2.19", "2.49, 2.53", "2.52, 2.51"
   "Integrator 1 path delay, rise and fall (ns)", "14.1, 14.2", "12.5, 12.7", "18.4, 18.6"
   "Integrator 2 path delay, rise and fall (ns)", "9.5, 9.5", "8.2, 8.2", "13.1, 13.1"

The resistances are small-signal values at the corner's temperature. C1 and
C2 follow the capacitor corner. k2 and k3 come from a seventh-order fit of a
transient ramp of the pair on the gate generator, limited to +-0.45 V. The
linear range is the output at which a DC ramp's slope leaves 10 % of its
value at zero output. The DAC steps and path delays come from dac_step at
the trimmed VG, with both integrators closed around their OTAs. The loop's
total delay is thus 0.5 Ts plus 12 to 19 ns (0.56 to 0.60 Ts) through
integrator 1 and plus 8 to 13 ns (0.54 to 0.57 Ts) through integrator 2,
against 43 to 100 ns of DAC2 step alone before the T-network. The DAC offset
is zero without mismatch.

5.3 Results
-----------

The model's figures at each corner are given in the table below, from the
model bench of the CI run of section 3.1 and the model_temperature rows of
the same run. The SNDR pools four records of 32768 clocks (seeds 1 to 4) after
2048 clocks of settling, with a Hann window. The density is counted over the
same clocks 190 to 445 as the transistor run that the bench makes beside it,
which holds PD high from 12 to 17 us.

.. csv-table::
   :header: Figure, typical, slow_cold, fast_hot, Limit

   "SNDR at -6 dBFS and 5 kHz, four seeds pooled", 77.35 dB, 73.68 dB, 75.59 dB, at least 70 dB (stretch 76 dB)
   "SNDR at -1 dBFS and 5 kHz, four seeds pooled", 77.67 dB, 64.79 dB, 79.87 dB, at least 70 dB at typical (project)
   "SNDR of the part at -40 C and at 125 C", "77.23, 73.33 dB", "-, 72.94 dB", "73.82 dB, -", at least 70 dB (project)
   "Density at +0.5 FS, model", 0.7539, 0.7500, 0.7500, ""
   "Density at +0.5 FS, transistors (extracted)", 0.7500, 0.7500, 0.7500, 0.735 to 0.765
   "Model minus transistors", +0.0039, 0, 0, -0.01 to +0.01

The delay sweep (``make delay-sweep``, doc/records/delay_sweep.txt) runs the
model at its design values with ideal OTAs and the whole excess delay in
both DACs. With Rz at two units it gives 70.5 to 75.9 dB at k = 0.69 and
69.7 to 75.0 dB at k = 1.35 over a total delay of 0.5 to 0.75 Ts. At the
measured 0.55 to 0.61 Ts it gives 70.9 to 72.1 dB at k = 0.69 and 74.7 to
74.9 dB at k = 1.35, so the hot end has the least margin and the cold end
keeps about 0.1 Ts of delay in hand before it falls. The same record gives
the ideal loop's longest run of equal bits at +0.5 FS, 5, on which the idle
run row is set.

The plots below come from ``make model-records`` (doc/records/model_records.txt),
which runs one seed per point with the parameters of the model bench of the
CI run of commit 8fcd6aa, before the common-mode loops were mended; it has
not been rerun since (listed). The first shows the spectrum at the typical
corner at -6 dBFS.

.. image:: model_spectrum.png

SNDR against input level and against k, at each corner's own parameters, is
shown below, with the same parameters. SNDR is highest between -12 and -1
dBFS (77.9 dB at typical, 77.0 dB at slow_cold and 79.9 dB at fast_hot in
this single-seed record). At -1 dBFS it is 77.5, 61.6 and 79.9 dB. The k sweep multiplies every triode
conductance of the corner's part, as temperature does after a 27 C trim. At
the typical part SNDR is below 70 dB only at k = 0.6, 1.55 and 1.6 (61.4 dB
at 1.6). The slow_cold part, already at -40 C, falls below 70 dB above
k = 1.1, and the fast_hot part, already at 125 C, below k = 0.85.

.. image:: model_sndr.png

Near full scale the loop is limited by distortion. The plot below gives SNDR
and HD3 from -20 to -1 dBFS (make model-records, single seed). At slow_cold,
where k3 of the pair is -0.0125 per V2, HD3 rises from -85 dBc at -10 dBFS
to -66 dBc at -1 dBFS and SNDR falls from 77.0 to 61.6 dB. At typical HD3
reaches -74.5 dBc at -2 dBFS, and at fast_hot it stays below -78 dBc from
-12 dBFS up.

.. image:: model_near_full.png

The DC transfer of the model over 8192 clocks stays within 0.0022 of
(1 + x) / 2 from -0.9 to +0.9 FS at every corner (worst errors -0.00078,
+0.00215 and +0.00068 at typical, slow_cold and fast_hot), the largest being
the 0.72 % gain deficit of the DAC at slow_cold. The transistors' density at
+0.5 FS is plotted with it.

.. image:: model_transfer.png

After 2048 clocks at 1.25 FS, where both integrators sit at their limits,
the loop returns within 1.2 times its -5 dBFS swing in 13, 19 and 17 clocks
at typical, slow_cold and fast_hot.


6. Gate voltage
===============

6.1 Reference and string
------------------------

The gate generator's Brokaw core runs two banks of 8 and 64 npn13G2 devices
at 1 uA a side. The kit varies the area of every npn13G2 by 10 % whatever its
size, so only parallel devices average that mismatch. The loop amplifier
drives a PMOS output stage into the top of the string, and the string's lower
part is the divider that lifts the bandgap voltage to the taps, so VG is set
by rppd ratios alone. A weak kick branch starts the loop from zero current and
is released once the NPN bases rise.

The 32 taps span 1.78 to 2.35 V at tt and 27 C. That covers the trimmed VG of
every process and capacitor corner (about 1.85 V for a fast part with
low-capacitance passives, 2.34 V for a slow part with high-capacitance
passives) and the reference's own spread. At the slow part with
high-capacitance passives the tester's search ends on code 30 of 31, so less
than two codes of the reference's mismatch are covered there, and a part
whose mismatch needs more ends on code 31, where the search fails.
The tap lengths come from ``tools/gate_taper.py``, which makes the steps in
triode resistance equal at ss and -40 C, where they are largest.

6.2 Temperature coefficient
---------------------------

VG is held constant over temperature (within 0.3 % from -40 to 125 C in the
gate_temperature bench). A VG rising by about 2 mV/K would narrow the spread
of the loop coefficient k after a 27 C trim, but it would lower the fast,
low-capacitance part's VG to about 1.72 V at -40 C. The k3 sweep below shows
that the pair at ff and -40 C exceeds 0.016 /V2 already at 1.80 V, so the
pair_hd3 row of that crossing would fail. A constant VG keeps every trimmed
part inside the k3 window, and k then spans about 0.69 to 1.35 over
temperature, which the model must show.

6.3 k3 and f_u1 over VG, temperature and corner
-----------------------------------------------

The table below is the record of ``make k3-sweep`` (schematic of the
four-unit chain pair, no mismatch). The window of the architecture
(section 4) is a k3 magnitude of at most 0.008 /V2 at 27 C and 0.016 /V2 everywhere.

.. include:: records/k3_sweep.rst

With a constant VG, f_u1 = 1/(2 pi R1 C1) follows R1 in the same table. At
VG 2.05 V and tt, R1 is 55.8, 74.7 and 107.3 kohm at -40, 27 and 125 C, so
with C1 at 15.3 pF f_u1 is 186, 139 and 97 kHz, or +34 % and -30 % about
its 27 C value.

7. Trim
=======

The tester sets HOLD, parks OTA1 with -0.25 V at the input for 5 us, steps the
input to +0.25 V and times the differential ramp at ATP and ATN between
-0.15 V and +0.15 V. This gives R1 C1 alone, because HOLD opens the DAC. A
binary search over TRIM then compares the last code with its upper neighbour
and keeps the nearer one, so the residual error is half a step. The search
fails when it ends on code 0 or 31. The unity-gain frequency at the chosen
code is measured with a 138.5 kHz tone riding on a slow ramp and fitted in
the linear range. A plain AC run cannot be used, because the operating point
of the full trim circuit does not converge reliably (failure log). The same
part is then run at VDDH 3.0 and 3.6 V with its code kept, which gives the
trim_vddh_shift row.

In the CI run of section 3.1 the tone read f_u1 0.84, 1.43 and 0.46 % above
its target at typical, slow_cold and fast_hot (codes 19, 30 and 6). With the
slow ota1 of the earlier design it read 2.2 % below at typical and slow_cold,
because the tone sees the whole integrator while the ramp times R1 C1. The
part of the tone figure beyond the ramp's own residual now spans -0.5 to
+0.9 % over the corners, so the slow_cold figure sits near the half step
of a search that ends on the nearer code. It is listed in the pending
list.

The benches of the whole modulator, the noise and the linearity do not run
the tester's ramp. They find, at 27 C, the code whose R1 is 75 kohm scaled
by 15.3 pF over the corner's own C1, in a DC search on the pair, and print
the code and the target. The whole-modulator figures of this datasheet are
therefore those of a part trimmed to the DC search's code. The tester's
code, two codes higher at slow_cold, gives larger integrator swings there,
with which the second integrator can be driven past its linear range at
+0.5 FS.

The VG of every code at the typical corner (VDDH 3.3 V) is given below, from
the gate_sweep bench of the CI run of 2026-12-23 (schematic). The largest
step in triode resistance is 1.86 % at typical, 2.10 % at slow_cold and
1.67 % at fast_hot.

.. code-block:: text

   code  VG (V)   code  VG (V)   code  VG (V)   code  VG (V)
      0   1.780      8   1.888     16   2.017     24   2.176
      1   1.793      9   1.902     17   2.035     25   2.199
      2   1.805     10   1.918     18   2.054     26   2.222
      3   1.818     11   1.933     19   2.073     27   2.246
      4   1.832     12   1.949     20   2.092     28   2.271
      5   1.845     13   1.965     21   2.112     29   2.297
      6   1.859     14   1.982     22   2.133     30   2.323
      7   1.873     15   1.999     23   2.154     31   2.351

The curve is plotted below from the same run.

.. image:: gate_codes.png

8. Logic
========

The logic is synthesisable SystemVerilog in ``logic/``. It contains a
two-flop synchroniser on RESET_N, a two-flop synchroniser on HOLD and a sinc3
decimator by 128 (three integrators at 5.12 MHz and three combs at 40 kS/s,
all 22 bits wide with wrap-around arithmetic). RESET_N clears every flop at
once and is released through the two flops. While the synchronised HOLD is
high, the loop is open and BS carries no information, so the decimator is
held clear, DOUT reads 0 and DVALID stays low. After either release the
decimator starts afresh and flags no word until its three blocks hold only
bits taken after the restart. The decimator never enters a transistor deck,
because it does not act on the loop.

The logic's pins are listed in the table below.

.. csv-table::
   :header: Pin, Direction, Function

   CLK, in, "5.12 MHz; BS is taken and every output is updated on the rising edge"
   RESET_N, in, "active low, clears all the logic at once, released through two flops"
   HOLD, in, "through two flops; while high the decimator is cleared, DVALID is low and DOUT is 0"
   BS, in, "bitstream from the modulator, taken on the rising CLK edge"
   DOUT[21:0], out, "unsigned word, registered, held until the next word, 0 after reset or HOLD"
   DVALID, out, "registered pulse one clock wide with each new word"

DOUT is the sum of the bits weighted by the coefficients of
(1 + z^-1 + ... + z^-127)^3, where a 1 counts as one and a 0 as zero, so
DOUT is 2^21 times the density. The coding and timing are given in the table
below.

.. csv-table::
   :header: Item, Value

   All-zeros bitstream, 0
   "Zero input (density one half)", "2^20 = 1 048 576"
   All-ones bitstream, "2^21 = 2 097 152"
   "Input of +x full scale, settled", "2^20 (1 + x)"
   Word rate, "40 kS/s, DVALID every 128 clocks, one clock (195.3 ns) wide"
   Word p after a restart, "bits 128 p to 128 p + 381; DVALID rises 3 clocks after the last bit"
   First bit after RESET_N release, "taken at the 5th rising edge"
   First bit after HOLD falls, "taken at the 3rd rising edge"
   First DVALID after RESET_N release, "389 rising edges (about 76.0 us)"
   First DVALID after HOLD falls, "387 rising edges (about 75.6 us)"
   HOLD rising, "bits at the 1st and 2nd edges still count; a word due at either edge is still delivered"

The logic is placed and routed by the stock OpenROAD flow of the PDK
(ORFS, platform ihp-sg13g2) from ``flow/``, timed at the slow and fast Liberty
corners with a 5 % derate on every delay and CLK at 195.3125 ns. BS is
constrained to change between 0.5 and 0.6 of a period after the rising edge,
because the modulator updates it on the falling edge.

The flow's figures from the logic_flow bench of the same CI run are given in
the table below.

.. csv-table::
   :header: Figure, Value, Limit

   "Worst setup slack, slow corner", 74.30 ns, at least 0
   "Worst hold slack, fast corner", 0.103 ns, at least 0
   Derate applied, 5 %, at least 5 %
   Detailed-route violations, 0, 0
   "Cells, without fillers", 1683, ""
   Core area, "41 739 um2 (204.5 x 204.1 um)", ""

The hold slack is the flow's 0.1 ns repair margin on the removal check of
the reset synchroniser's first flop. The logic's own bench (logic_bench)
checks every word against a sum computed in the bench, over all-ones,
all-zeros and alternating streams, the model's -6 dBFS tone, a reset in
mid-stream and HOLD in mid-stream, and found no failure in the same run. The reset test
(logic_reset) starts from unknown inputs and flops and found no unknown
output after the reset.

9. Layout
=========

OTA1, the first integrator's triode chains and C1 are drawn by
``layout/integrator1.tcl`` from the kit's device generators in Magic, and
``make layout`` writes their GDS into ``build/gds``. The GDS is never
committed. The cells are listed in the table below with the outline areas
that LVS reports in the CI run of section 3.1 (signoff run of the
integrator1 configuration) and the wiring capacitance of each extracted cell. The
outline of ota1 is read from its GDS.

.. csv-table::
   :header: Cell, Outline (um), Area (um2), Wiring (fF), Devices matched by LVS

   int1_resistors, 84.7 x 14.7, 1248, 51, 16
   int1_capacitors, 114.2 x 213.2, 24347, 256, 8
   ota1, 341.6 x 512.4, 175036, 4279, 53

int1_resistors splits every four-unit chain of R1 and Rdac1 into two
two-unit halves and places the eight halves in one common-centroid row under
a VG strip, with a dummy at each end. The chains are wired exactly as the
schematic chains them.

.. image:: int1_resistors.png

ota1 places its input pair and its loads as cross-coupled quads.

.. image:: ota1.png

int1_capacitors places the two C1 arrays of four units symmetrically.

.. image:: int1_capacitors.png

The logic is placed and routed by the stock flow (section 8) on a core of
204.5 x 204.1 um. Its routed layout from ``make logic-png`` is shown below.

.. image:: logic_layout.png

10. Known sensitivities
=======================

Near VG = 2.2 V the triode resistance moves by about 8 % for 100 mV of VG,
which is why VG is taken from a bandgap loop and not from VDDH. With VG held
constant and the code trimmed at 27 C, every triode resistor follows
temperature, so f_u1 falls by about 30 % at 125 C and rises by about 34 % at
-40 C. The loop coefficient k then spans about 0.69 to 1.35. The plots below
show k3 against VG at each MOS corner and temperature, and f_u1 of a part
held at 2.05 V against temperature (``make k3-sweep``, schematic chain pair).

.. image:: triode_temperature.png

Both ends of temperature cost SNDR. At fast_hot the triode resistors are
about 57 % above their typical value and OTA1's loop crosses at 10.9 MHz on
the bias block's 7.4 uA. At slow_cold the loop coefficients are about 1.48
times their typical value, and the second integrator reaches 0.77 VFS at -6
dBFS in the model. The model gives 75.59 dB at fast_hot and 73.68 dB at
slow_cold against 77.35 dB at typical (CI run of section 3.1). The k sweep
of section 5 shows how SNDR falls at both ends of k.

Each integrator answers a DAC edge 8 to 19 ns after the half-clock delay
(the path delays of section 5.2). At +0.5 FS the bitstream at slow_cold, at
the DC search's code 28, holds runs of up to 10 ones between runs of two or
three zeros, in bursts when both integrators swing out to about 0.68 VFS,
against 5 at typical and fast_hot and the ideal loop's 5. The model with the
slow_cold part's block runs gives 7. The model carries the measured delays
and agrees with the transistors' density within one count at every corner.

The start-up pulse SU ties OTA1's load gates to a fast replica and shorts
OTA2's load filter, so both common modes settle, at the DC search's codes,
within 10 mV 3.1 to 7.3 us after the supply ramp and 4.6 to 8.1 us after a
PD release. VG settles 9.1 to 14.2 us after either. The density rows count
from clock 128 (25 us), and a user must allow 25 us from the supply ramp or
a PD release to the first valid bit.

At fast_hot OTA1 follows to 0.81 VFS (integrator_range), above the 0.8 VFS
that the loop was planned for. At slow_cold, at the DC search's code 28,
the integrators reach 0.68 and 0.69 VFS at +0.5 FS on the transistors,
within their linear ranges of 1.21 and 1.08 VFS there. The tester's code 30
gives larger swings, with which the second integrator can be driven past
its linear range.

The largest step of the gate string is 2.10 % at slow_cold, against the 2 %
of the project row. The span from 1.78 to 2.35 V that the trim needs over
process, capacitor corners and the reference's mismatch takes 31 steps of
that size at ss and -40 C. Three attempts are recorded in the pending list.

The crossings record, made on the mended common-mode loops, finds two misses
beside the string's steps. OTA1 at ss transistors with low-capacitance
passives, 1.08 V and 125 C keeps 54.1 deg of common-mode margin in normal
mode and 52.9 deg in HOLD, with 59.3 dB of DC gain and its output common
mode at 0.254 V, and the bias block of a fast part with high-capacitance
passives at -40 C settles 10.02 us after the supply ramp against 3 us. Both
are listed. The ota1 layout is large (0.175 mm2). It is drawn in device rows
with a routing channel above and below each row and one Metal4 trunk for
each net, and it has not been compacted.

11. Verification status
=======================

Every bench of both configurations ran in the CI run of section 3.1 at the
three corners, as listed in the README, with the drawn cells from the merged
extraction of ``make layout``. The integrator1 configuration signs off with
zero DRC errors, an LVS match of all three drawn cells, its pair's HD3 met
and its planted layout fault caught. The modulator configuration meets every
binding row. The project rows idle_run_length and gate_step are missed and
listed with their best figures and attempts. Five of the six planted faults
are caught; the crossed Miller capacitors of ota1 are caught at typical and
fast_hot, but at slow_cold the faulted OTA oscillates through the loop
bench's power-up and no operating point is found, so that fault is listed.
The stretch rows are printed and gate nothing. ``make crossings`` was run on
the mended common-mode loops (``crossings.rst``); ``make mismatch`` was not
rerun on this design, so the mismatch record describes an earlier design.
The model's long sweeps of ``make model-records`` hold the parameters of the
CI run of commit 8fcd6aa and were not rerun. Only ota1 and the first
integrator's passives are drawn, and the logic is placed and routed by the
flow. The other blocks are simulated from their schematics. Every open item
is in ``signoff/pending``.
