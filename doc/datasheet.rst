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
band at a 5.12 MHz clock (OSR 128). Both integrators are balanced
passive-triode MOSFET-C integrators. Their input, DAC and zero resistors are
sg13_hv_nmos devices held in triode by one gate voltage VG, so a 5-bit trim
of VG sets every time constant while full scale stays set by the reference
and a W/L ratio. Every signal node sits at a 0.3 V common mode, so no triode
device carries DC drain-source voltage.

The loop is a CIFB cascade with an NRZ DAC delayed by half a clock period. A
resistor Rz in series with C2 gives the direct path that this delay needs.
The quantizer is a PMOS-input StrongArm that evaluates on the rising clock
edge, a NOR SR latch that holds the decision through precharge, and a
flip-flop that updates BS and the DAC on the falling edge.

2. Pins
=======

The pins of the hard macro are listed in the table below. DOUT, DVALID and
RESET_N belong to the decimator logic, which is not built yet.

.. csv-table::
   :header: Pin, Direction, Level, Function

   "VDD, VSS", supply, 1.08 to 1.32 V, core supply and ground
   VDDH, supply, 3.0 to 3.6 V, gate-voltage string and level shifters
   "INP, INN", analog in, 0.3 V common mode, "input, full scale 0.5 V peak differential"
   "VREFP, VREFN", analog in, "0.55 V, 0.05 V", "DAC reference, at most 100 ohm source impedance"
   CLK, digital in, VDD, "5.12 MHz, 50 % duty"
   TRIM[4:0], digital in, VDD, "time-constant code, static"
   HOLD, digital in, VDD, opens every DAC switch and connects OTA1's outputs to ATP and ATN
   "ATP, ATN", analog out, 0.1 to 0.5 V, "first-integrator outputs in hold, open otherwise"
   BS, digital out, VDD, "bitstream, 1 = positive, updated on the falling CLK edge"

3. Loop and blocks
==================

The loop values are given at the typical corner in the table below. Every
triode resistor sits on the same VG.

.. csv-table::
   :header: Quantity, Value

   "R1 = Rdac1, first integrator", "75 kohm a side (sg13_hv_nmos 2u/27.5u)"
   C1, "15.3 pF a side (four cap_cmim units)"
   "f_u1 target, 0.17 fs / 2 pi", 138.5 kHz
   R2, "150 kohm (1u/27.5u)"
   Rdac2, "554 kohm (1u/101.6u)"
   Rz, "38.7 kohm (2u/14.2u)"
   C2, "3.83 pF a side"
   Loop delay, "0.5 Ts, latch on the rising edge and DAC on the falling edge"

Each block is one subcircuit file in ``cells/``. Sizes and their reasons are
given beside the devices.

.. csv-table::
   :header: Block, Contents

   int1_resistors, "input pair R1 and DAC pair Rdac1"
   ota1, "two-stage PMOS-input Miller OTA, cascoded NMOS loads, resistive-sense CMFB, 40 uA tail"
   integrator1, "ota1, int1_resistors, C1 and the HOLD test switches"
   int2_resistors, "R2, Rdac2 and Rz"
   ota2, "as ota1 at half the current"
   integrator2, "ota2, int2_resistors and C2"
   quantizer, "PMOS StrongArm, NOR SR latch, falling-edge master-slave flip-flop"
   dac, "reference transmission gates with NOR drivers, HOLD opens every switch"
   gate_generator, "rppd string from VDDH, 5-bit PMOS tree, level shifters, 15.3 pF on VG"
   bias, "beta-multiplier reference with a start-up branch, three 5 uA sinks"
   vcm, "rppd divider between VREFP and VREFN with 3 pF decoupling"
   modulator, "top level with clock and BS buffers and estimated wire loads"

4. Trim
=======

The tester sets HOLD, parks OTA1 with -0.25 V at the input for 5 us, steps the
input to +0.25 V and times the differential ramp at ATP and ATN between
-0.15 V and +0.15 V. This gives R1 C1 alone, because HOLD opens the DAC. A
binary search over TRIM then compares the last code with its upper neighbour
and keeps the nearer one, so the residual error is half a step. The search
fails when it ends on code 0 or 31. The unity-gain frequency at the chosen
code is measured with a 138.5 kHz tone riding on a slow ramp and fitted in
the linear range. A plain AC run cannot be used, because the operating point
of the full trim circuit does not converge reliably (failure log).

The string spans 0.56 to 0.95 of VDDH in 31 steps of 2.7 % in triode
resistance at tt and 27 C. The VG of every code at the typical corner (VDDH
3.3 V) is given below, from the gate_sweep bench of the CI run (schematic).

.. code-block:: text

   code  VG (V)   code  VG (V)   code  VG (V)   code  VG (V)
      0   1.848      8   2.038     16   2.292     24   2.648
      1   1.869      9   2.066     17   2.329     25   2.704
      2   1.891     10   2.094     18   2.369     26   2.763
      3   1.913     11   2.124     19   2.410     27   2.827
      4   1.936     12   2.155     20   2.453     28   2.894
      5   1.961     13   2.187     21   2.498     29   2.967
      6   1.985     14   2.221     22   2.546     30   3.047
      7   2.011     15   2.255     23   2.596     31   3.135

The curve is plotted in ``gate_codes.png``, which ``tools/plots.py`` draws
from the same run. Because the triode resistance flattens at high VG, the
taps grow apart towards the top of the string.

.. image:: gate_codes.png

5. Results
==========

All figures below come from the CI sign-off run of 2026-12-22 on the
schematic, with junction areas and estimated wire loads. No layout is drawn
and the model is not built yet, so no figure comes from an extracted layout or
the model. The corners are typical (tt, 1.2 V, 27 C, VDDH 3.3 V), slow_cold
(ss, 1.08 V, -40 C, VDDH 3.0 V, resistors and capacitors wcs) and fast_hot
(ff, 1.32 V, 125 C, VDDH 3.6 V, bcs).

.. csv-table::
   :header: Figure, typical, slow_cold, fast_hot, Limit

   "Density at +0.5 FS, clocks 128 to 383", 0.7461, 0.7578, 0.7500, 0.735 to 0.765
   "Density error at -0.5, -0.25, +0.25 FS", "0.0039, 0, 0", not run, not run, at most 0.015 (typical)
   "Power from VDD and VDDH", 0.239 mW, 0.137 mW, 0.427 mW, at most 0.7 mW (typical)
   "f_u error after trim (27 C)", +1.35 %, +0.49 %, -0.97 %, 3 %
   "Trim code (27 C)", 19, 30, 3, not 0 or 31
   "HD3 of the R1 pair at 250 mV, swept k3, 10 samples", -68.1 dBc, -65.6 dBc, -71.5 dBc, at most -72 dBc
   "OTA1 DC gain", 61.8 dB, 62.1 dB, 51.7 dB, at least 60 dB
   "OTA2 DC gain", 61.4 dB, 63.0 dB, 53.2 dB, at least 60 dB
   "Input noise at 125 C, 20 Hz to 20 kHz", 43.7 uV, no operating point, 42.1 uV, at most 20 uV
   "Bias current after a slow ramp", 5.2 uA, 3.15 uA, 8.84 uA, at least 1 uA
   "Quantizer decision at 1 mV", 0.79 ns, 1.56 ns, 0.55 ns, at most 20 ns
   "Worst DAC switch as a share of Rdac", 0.23 %, 0.68 %, 0.24 %, at most 1 %

The waveforms of the typical half-scale run are shown in ``half_scale.png``. The
first integrator peaks at 0.57 VFS and the second at 0.50 VFS at the typical
corner, against a clip level of 0.8 VFS.

.. image:: half_scale.png

6. Known limitations
====================

The first-integrator pair misses its HD3 row at every corner. Its k3 stays
near -0.025 /V2 whatever the gate voltage (2.35 to 3.3 V), channel length
(10 to 110 um) or bulk bias (-1 to 0.3 V), so the block budget of 0.004 /V2 (architecture, section 4)
cannot be reached by resizing the sg13_hv_nmos device.

Both OTAs lose gain at fast_hot, where the NMOS cascode of the first stage
leaves saturation at a 0.3 V output common mode.

The input noise is about twice the limit. Flicker noise of OTA1 dominates
below 5 kHz. At ss and 125 C the OTA1 output common mode falls to 0.22 V and
the operating point of the noise bench does not converge.

VG is a fraction of VDDH, so after trim the time constant moves with VDDH,
and every triode resistor rises with temperature after a 27 C trim. No row
yet holds a part trimmed at one VDDH and run at another.

7. Verification status
======================

Every sign-off bench runs in CI at the three corners. The model, the
decimator logic, its flow and the layout of the first integrator are not
built, and their rows stand in ``signoff/pending``. The shortest benches have
not yet been run at the crossings of the specified ranges (slow and hot, fast
and cold at low supply, passives against transistors).
