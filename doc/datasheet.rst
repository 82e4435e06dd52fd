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
chains of one sg13_hv_nmos unit device held in triode by one gate voltage VG,
so a 5-bit trim of VG sets every time constant while full scale stays set by
the reference and a count ratio. Every signal node sits at a 0.3 V common
mode, so no triode device carries DC drain-source voltage.

VG comes from an rppd string whose top is held by a bandgap loop inside the
gate generator, so it follows neither VDDH nor temperature. The loop is a
CIFB cascade with an NRZ DAC delayed by half a clock period. A resistor Rz in
series with C2 gives the direct path that this delay needs. The quantizer is
a PMOS-input StrongArm that evaluates on the rising clock edge, a NOR SR
latch that holds the decision through precharge, and a flip-flop that
updates BS and the DAC on the falling edge.

2. Pins
=======

The pins of the hard macro are listed in the table below. DOUT, DVALID and
RESET_N belong to the decimator logic, which is not built yet.

.. csv-table::
   :header: Pin, Direction, Level, Function

   "VDD, VSS", supply, 1.08 to 1.32 V, core supply and ground
   VDDH, supply, 3.0 to 3.6 V, "gate generator, string and level shifters"
   "INP, INN", analog in, 0.3 V common mode, "input, full scale 0.5 V peak differential"
   "VREFP, VREFN", analog in, "0.55 V, 0.05 V", "DAC reference, at most 100 ohm source impedance"
   CLK, digital in, VDD, "5.12 MHz, 50 % duty"
   TRIM[4:0], digital in, VDD, "time-constant code, static"
   HOLD, digital in, VDD, opens every DAC switch and connects OTA1's outputs to ATP and ATN
   "ATP, ATN", analog out, 0.1 to 0.5 V, "first-integrator outputs in hold, open otherwise"
   BS, digital out, VDD, "bitstream, 1 = positive, updated on the falling CLK edge"

3. Loop and blocks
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
   Rdac2, "562 kohm (554 kohm wanted, 1.5 % high)", 30
   Rz, "37.5 kohm (38.7 kohm wanted, 3 % low)", 2
   C2, "3.83 pF a side, one unit", ""
   Loop delay, "0.5 Ts, latch on the rising edge and DAC on the falling edge", ""

Each block is one subcircuit file in ``cells/``. Sizes and their reasons are
given beside the devices. The blocks are listed in the table below.

.. csv-table::
   :header: Block, Contents

   int1_resistors, "R1 and Rdac1 chains, drawn"
   ota1, "two-stage PMOS-input Miller OTA, 400u/4u input pair, cascoded NMOS loads, 40 uA tail, 10.3 pF Miller with 11 kohm zero, drawn"
   int1_capacitors, "C1 as two matched cap_cmim arrays, drawn"
   integrator1, "the three drawn cells, the HOLD test switches and the wire loads that join the cells"
   int2_resistors, "R2, Rdac2 and Rz chains"
   ota2, "two-stage Miller OTA as ota1, 16u/1.6u input pair on a 10 uA tail, 15 uA output stage, 0.68 pF Miller with 29 kohm zero"
   integrator2, "ota2, int2_resistors and C2"
   quantizer, "PMOS StrongArm, NOR SR latch, falling-edge master-slave flip-flop"
   dac, "reference transmission gates with NOR drivers, HOLD opens every switch"
   gate_generator, "Brokaw bandgap loop with start-up, 587 kohm rppd string, 5-bit PMOS tree, level shifters, 15.3 pF on VG"
   bias, "beta-multiplier reference with a start-up branch, three 5 uA sinks"
   vcm, "rppd divider between VREFP and VREFN with 3 pF decoupling"
   modulator, "top level with clock and BS buffers and estimated wire loads"

4. Gate voltage
===============

4.1 Reference and string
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
passives), the reference's own spread and about two codes of its mismatch.
The tap lengths come from ``tools/gate_taper.py``, which makes the steps in
triode resistance equal at ss and -40 C, where they are largest.

4.2 Temperature coefficient
---------------------------

VG is held constant over temperature (within 0.3 % from -40 to 125 C in the
gate_temperature bench). A VG rising by about 2 mV/K would narrow the spread
of the loop coefficient k after a 27 C trim, but it would lower the fast,
low-capacitance part's VG to about 1.72 V at -40 C. The k3 sweep below shows
that the pair at ff and -40 C exceeds 0.016 /V2 already at 1.80 V, so the
pair_hd3 row of that crossing would fail. A constant VG keeps every trimmed
part inside the k3 window, and k then spans about 0.69 to 1.35 over
temperature, which the model must show.

4.3 k3 and f_u1 over VG, temperature and corner
-----------------------------------------------

The table below is the record of ``make k3-sweep`` (schematic of the
four-unit chain pair, no mismatch). The window of the architecture
(section 4) is |k3| at most 0.008 /V2 at 27 C and 0.016 /V2 everywhere.

.. include:: records/k3_sweep.rst

With a constant VG, f_u1 = 1/(2 pi R1 C1) follows R1 in the same table. At
VG 2.05 V and tt, R1 is 55.8, 74.7 and 107.3 kohm at -40, 27 and 125 C, so
with C1 at 15.3 pF f_u1 is 186, 139 and 97 kHz, or +34 % and -30 % about
its 27 C value.

5. Trim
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

The benches of the whole modulator, the noise and the linearity do not run
the tester's ramp. They find, at 27 C, the code whose R1 is 75 kohm scaled
by 15.3 pF over the corner's own C1, in a DC search on the pair, and print
the code and the target.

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

6. Layout
=========

OTA1, the first integrator's triode chains and C1 are drawn by
``layout/integrator1.tcl`` from the kit's device generators in Magic, and
``make layout`` writes their GDS into ``build/gds``. The GDS is never
committed. The cells are listed in the table below with the outline areas
that LVS reports in the CI run of 2026-12-23 (signoff run of the integrator1
configuration) and the wiring capacitance of each extracted cell.

.. csv-table::
   :header: Cell, Outline (um), Area (um2), Wiring (fF), Devices matched by LVS

   int1_resistors, 84.7 x 14.7, 1248, 51, 16
   int1_capacitors, 114.2 x 213.2, 24347, 256, 8
   ota1, 310.2 x 434.6, 134797, 2696, 35

int1_resistors splits every four-unit chain of R1 and Rdac1 into two
two-unit halves and places the eight halves in one common-centroid row under
a VG strip, with a dummy at each end. The chains are wired exactly as the
schematic chains them.

.. image:: int1_resistors.png

ota1 places its input pair and its loads as cross-coupled quads.

.. image:: ota1.png

int1_capacitors places the two C1 arrays of four units symmetrically.

.. image:: int1_capacitors.png

7. Results
==========

All figures below come from the CI run of 2026-12-23 (``make test`` on a
clean clone). In the modulator configuration the three drawn cells of the
first integrator (int1_resistors, int1_capacitors and ota1) are simulated
from their extracted layout, and every other block from its schematic with
junction areas and estimated wire loads. No figure comes from the model,
which is not built yet. The corners are typical (tt, 1.2 V, 27 C, VDDH
3.3 V), slow_cold (ss, 1.08 V, -40 C, VDDH 3.0 V, resistors and capacitors
wcs) and fast_hot (ff, 1.32 V, 125 C, VDDH 3.6 V, bcs).

7.1 Whole modulator and first integrator
-----------------------------------------

The rows of the specification are given in the table below. The trim code
of each corner is the one that its DC search chose at 27 C.

.. csv-table::
   :header: Figure, typical, slow_cold, fast_hot, Limit

   "Trim code of the corner's part (DC search)", 18, 28, 5, not 0 or 31
   "Density at +0.5 FS, clocks 128 to 383", 0.7539, 0.7422, 0.7383, 0.735 to 0.765
   "Density error at -0.5, -0.25, +0.25 FS", "0, 0, 0.0039", not run, not run, at most 0.015 (typical)
   "Power from VDD and VDDH", 0.228 mW, 0.128 mW, 0.411 mW, at most 0.7 mW (typical)
   "Peak of integrator 1, integrator 2 at +0.5 FS (VFS)", "0.49, 0.39", "1.06, 1.50", "0.40, 0.35", clip at 0.8 (architecture)
   "f_u error after trim at 27 C (trim code)", -2.22 % (18), -2.31 % (29), -0.75 % (6), -3 to +3 %
   "f_u shift at VDDH 3.0 and 3.6 V after a 3.3 V trim", -0.0005 %, -0.0020 %, -0.0006 %, -1.5 to +1.5 % (project)
   "HD3 of the R1 pair at 250 mV, worst of 10 samples", -78.1 dBc, -74.0 dBc, -86.1 dBc, at most -72 dBc
   "HD3, fast part at -40 C and slow part at 125 C, 10 samples", "", -78.4 dBc (125 C), -74.4 dBc (-40 C), at most -72 dBc (project)
   "HD3 of the extracted pair alone, worst of 10 samples", -78.2 dBc, -73.9 dBc, -86.4 dBc, at most -72 dBc
   "Input noise at 125 C, 20 Hz to 20 kHz", 15.94 uV, 15.59 uV, 17.66 uV, at most 20 uV

The density is counted over 256 clocks, so one count is 0.0039. The fast_hot
figure lies three counts below 0.75, within the limit by less than one count.
The k3 of the pair at typical spans -0.0076 to -0.0080 /V2 over the 10
samples, within the 0.008 /V2 of the architecture at 27 C.
The HD3 rows take k3 from a transient ramp of the pair on the gate generator
(linearity) and, in the integrator1 configuration, from a DC sweep of the
extracted pair on a bench VG (pair_linearity). The noise figure is an
estimate from ``.noise``, because ngspice has no periodic noise analysis and
its devices are silent in transient. Its five largest contributors at every
corner are units of the extracted R1 chains, at 3.3 to 3.7 uV each.

7.2 Blocks
----------

The block rows are given in the table below.

.. csv-table::
   :header: Figure, typical, slow_cold, fast_hot, Limit

   OTA1 DC gain, 68.8 dB, 70.3 dB, 60.8 dB, at least 60 dB
   "OTA1 phase margin, differential and common mode", "76.3, 65.7 deg", "60.3, 69.2 deg", "57.0, 60.3 deg", at least 55 deg
   OTA1 loop crossover in hold mode, 2.5 MHz, 4.1 MHz, 1.8 MHz, ""
   OTA2 DC gain, 68.1 dB, 69.2 dB, 63.4 dB, at least 60 dB
   "OTA2 phase margin, differential and common mode", "80.3, 67.4 deg", "82.6, 64.0 deg", "67.5, 65.0 deg", at least 55 deg
   OTA2 loop crossover, 11.1 MHz, 16.8 MHz, 8.0 MHz, ""
   Bias current after a slow ramp, 5.23 uA, 3.15 uA, 8.84 uA, at least 1 uA
   Bias settling, 7.4 us, 8.0 us, 6.5 us, at most 20 us
   Quantizer decision at 1 mV, 0.79 ns, 1.56 ns, 0.55 ns, at most 20 ns (project)
   Worst DAC switch as a share of Rdac, 0.23 %, 0.68 %, 0.24 %, at most 1 % (project)
   Largest step of the string in R, 1.86 %, 2.10 %, 1.67 %, at most 2 % (project)
   Current from VDDH, 7.6 uA, 6.5 uA, 9.0 uA, at most 15 uA (project)
   VG shift over VDDH 3.0 to 3.6 V, 0.0005 %, 0.0003 %, 0.035 %, at most 0.2 % (project)
   "VG drift, -40 to 125 C", 0.11 %, 0.28 %, 0.15 %, at most 1 % (project)
   VG after a slow VDDH ramp, 2.017 V, 2.023 V, 2.009 V, 1.95 to 2.10 V (project)
   VG settling after start-up, 12.6 us, 13.2 us, 9.1 us, at most 20 us (project)
   Gate reference loop phase margin, 71.8 deg, 67.9 deg, 75.6 deg, at least 55 deg (project)

The half-scale waveforms at the typical corner are shown below.

.. image:: half_scale.png

8. Known limitations
====================

The largest step of the gate string is 2.10 % at slow_cold, against 2 %.
The span from 1.78 to 2.35 V that the trim needs over process, capacitor
corners and the reference's mismatch takes 31 steps of that size at ss and
-40 C. Three attempts are recorded in the pending list.

The loop reacts to a DAC edge later than the half-clock delay that Rz is
sized for. The 30-unit Rdac2 chain passes half of a DAC2 step after about
61 ns at typical (chain_step), and OTA1, whose loop crosses at 1.8 to 4.1 MHz
in hold mode, lets integrator 1 step about 20 mV the wrong way at each DAC
edge. At +0.5 FS the bitstream then shows runs of up to 9 ones, where a loop
of ideal integrators with these coefficients gives at most 4. The density
rows hold, but the noise shaping is weaker than designed, and the model must
carry the delay.

At slow_cold the integrators peak at 1.06 and 1.50 VFS at +0.5 FS, above the
0.8 VFS clip level of the architecture, because the triode resistors are
about 26 % lower at -40 C after a 27 C trim. The density still holds.

At the crossing of a fast part, wcs capacitors and -40 C, OTA1 keeps 54.4
deg of phase margin against 55 (crossings record).

The ota1 layout is large (0.135 mm2). It is drawn in device rows with a
routing channel above and below each row and one Metal4 trunk for each net,
and it has not been compacted.

9. Verification status
======================

Every bench of both configurations ran in the CI run of 2026-12-23 at the
three corners, and the integrator1 configuration signs off with zero DRC
errors, an LVS match of all three drawn cells and its planted layout fault
caught. Each block's shortest bench was also run at eight crossings of the
ranges, and half_scale at typical with five mismatch samples
(``make crossings`` and ``make mismatch``), and both are summarised in the
crossings and mismatch record (``crossings.rst``).
The model, the decimator logic and its flow are not built, and their rows
stand in ``signoff/pending`` with every other open item. Only ota1 and the
first integrator's passives are drawn. The other blocks are simulated from
their schematics.
