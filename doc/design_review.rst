..  ==========================================================================
..  design_review.rst        plan review findings and their coverage
..  ==========================================================================

=====================================
Design review of the modulator plan
=====================================

1. Findings
===========

The plan was reviewed before design work by readers who had no part in it. They
worked concrete cases through it at the worst corner and reported only faults
they could show. The table below keeps each finding, its severity, the fix now
in the design and the run that covers it. Status is "covered" only where that
run exists in the sign-off configuration and has been run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run, status
   * - DR1
     - The triode resistors track temperature after a 27 C trim, so every loop
       coefficient scales by 0.67 (hot) to 1.46 (cold). Coefficients checked
       only at 30 % lost stability at 1.4 once the integrators clip.
     - Blocks density and model SNDR at slow_cold
     - Coefficients at 0.85 of the NTF-matched set, second-integrator output
       scale halved, Rdac2 and Rz on VG too.
     - half_scale prints both integrators' peak swings at every corner
       (covered). The model bench runs the model at every corner with the
       code trimmed at 27 C, and ``make model-records`` sweeps k from 0.6 to
       1.6 at each corner's parameters (covered).
   * - DR2
     - An integrator has no DC operating point, so an AC or noise bench with a
       held DAC linearises saturated amplifiers.
     - Blocks OTA, noise and trim rows
     - Bench inductors of 1 GH across C1 and across Rz plus C2. The noise
       bench puts VREFP and VREFN at VCM.
     - ota1_loop, ota2_loop and noise check the OTA output common mode and
       print no figure outside 0.25 to 0.35 V (covered). The trim bench
       starts every run from a supply ramp and needs no operating point.
   * - DR3
     - With the DAC held in one state the ramp runs one way, starts wherever
       the loop left OTA1 and leaves the linear range in about 1 us.
     - Blocks the trim row
     - HOLD opens every DAC switch. The tester parks OTA1 with -0.25 V for
       5 us, steps to +0.25 V and times the ramp between two thresholds.
     - trim bench; tester unit tests on a known ramp, a reversed ramp and a
       missing crossing (covered).
   * - DR4
     - A uniform string steps about 3.5 % in R at fast_hot and code 0 cannot
       reach the fast target, so plain bisection ends up to 7 % off.
     - Blocks the trim row
     - Tapered string from 0.56 to 0.95 VDDH. The search ends by comparing
       the two neighbouring codes. Five bits of at most 2 % cannot span the
       trim range, so the steps are 2.7 % at typical (open, listed).
     - trim prints the code and fails on code 0 or 31; gate_sweep steps all
       32 codes at every corner (covered).
   * - DR5
     - A PMOS-input StrongArm pulls both outputs low in precharge, so a NAND
       latch forces Q = QB = 1 as the falling-edge flop samples.
     - Blocks the density rows
     - NOR SR latch.
     - quantizer bench with 1 mV inputs in both orders at every corner
       (covered).
   * - DR6
     - The second integrator reaches 194 mV a side at -6 dBFS and clips at
       -1 dBFS.
     - Degrades margin
     - Second-integrator output scale halved (R2 150 kohm, Rdac2 554 kohm,
       C2 3.83 pF).
     - half_scale peak swings (covered). ``make model-records`` runs the
       model at -1 dBFS and 0 dBFS at every corner with each integrator
       clipped at the limit that its block run measured (covered).
   * - DR7
     - A window opening at clock 64 could count start-up clocks while the
       bias may take 20 us to settle.
     - Can block density_half_scale
     - Density counted over clocks 128 to 383, moved to 192 to 447 by CR3.
     - half_scale prints the density of each half of the window (covered).
   * - DR8
     - No pin clears the decimator, so its outputs start and stay unknown.
     - Blocks the reset test
     - RESET_N pin, asserted asynchronously, released through two flops.
     - logic_reset with unknown inputs and flops at start, and logic_bench
       with a reset in mid-stream (covered).
   * - DR9
     - A transistor run may take about 2 s a clock, so a serial staircase
       exceeds the run limit.
     - Blocks transfer_typical by time-out
     - Three transfer runs through the row's DC points, no decimator in a
       transistor deck.
     - CI wall time and the longest run in the README (covered).
   * - DR10
     - Reference impedance, switch resistance and the count window can move
       the density by 0.014 against the model's 0.01.
     - Can block model agreement
     - Reference impedance at most 100 ohm in benches, DAC switch at most
       1 % of Rdac, model takes the gain ratio and offset from corner runs.
     - dac_switch at every corner (covered). The model bench takes the DAC
       gain ratio and offset of the real dac cell and pair at each corner,
       and model_agreement holds the model to the transistors' density
       (covered).

2. Cases from the second reading
================================

A second reading of the plan, with no simulation, reported four more cases. Each
one holds for the plan as written. They are kept here with their status.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run, status
   * - SR1
     - VG is a fraction of VDDH, so a part trimmed at 3.3 V and run at 3.0 V
       and 125 C has k near 0.59 and loses SQNR below 68 dB. At 3.6 V and
       -40 C the first integrator passes its clip level.
     - Blocks model SNDR at a legal operating point
     - Feed the string from a supply-independent reference, and trim at 27 C
       and 3.3 V before running at the corner's VDDH.
     - The gate generator's bandgap (RV2); gate_vddh_shift and
       trim_vddh_shift at every corner (covered). The first-integrator swing
       at -40 C stays listed in the pending list for the model.
   * - SR2
     - The hot-corner budget adds to about 69.5 dB SNDR, and a gate voltage
       that tracks temperature does not fit under VDDH once VG sits near the
       rail at the slow corner.
     - Blocks model SNDR at fast_hot
     - Temperature-tracking VG designed in, triode devices sized so that VG
       at 125 C stays below 3.0 V, 73 dB SQNR budgeted at every corner.
     - Superseded by RV9: VG is held near constant and sits near 2.05 V, well
       under VDDH. The model bench gives the hot-end SNDR at fast_hot, and
       ``make model-records`` the SNDR over k (covered).
   * - SR3
     - pair_hd3 can pass on the schematic with a miswired layout, because no
       configuration of kind analog checks DRC, LVS or the extracted pair.
     - Hides a broken layout at release
     - A configuration of kind analog for the first integrator, with DRC, LVS
       and pair_hd3 taken from its extracted netlist.
     - signoff/integrator1.toml: DRC and LVS of int1_resistors, ota1 and
       int1_capacitors, pair_hd3 on the extracted pair at every corner with
       10 samples, and a planted layout fault that LVS catches (covered).
   * - SR4
     - DOUT has no defined coding. As a signed 22-bit word it wraps to the
       largest negative value at positive full scale.
     - Misreports overcurrent
     - DOUT is unsigned with zero input at 2^20 (or signed with 23 bits), and
       the logic bench adds all-ones and all-zeros bitstreams.
     - logic_bench with all-ones, all-zeros and alternating streams, a
       -6 dBFS tone from the model, a reset and HOLD in mid-stream, every
       word checked against a sum computed in the bench (covered).

3. Findings on the first transistor design
==========================================

The first transistor design was read again block by block, with short DC
sweeps of the triode pair at the kit's MOS corners, and one more reader worked
concrete cases through the revised plan. The table below keeps those findings
with the fix in the design and the run that covers each one.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run, status
   * - RV1
     - Each triode resistor was one device of 14 to 102 um, beyond the
       model's 10 um, and the same channel cut into shorter devices gave a
       k3 about 0.02 /V2 smaller, so HD3 depended on the netlisting.
     - Blocks pair_hd3
     - Every triode resistor is a chain of one 1.35u/3.6u unit device. VG
       sits near 2.05 V at tt and 27 C, chosen from ``make k3-sweep``.
     - linearity at every corner with 10 samples on the extracted pair, the two
       crossing rows, pair_linearity in the drawn integrator's configuration,
       and ``make k3-sweep`` (covered).
   * - RV2
     - VG was a fraction of VDDH, so a part trimmed at 3.3 V moved its time
       constant by about 12 % at 3.0 or 3.6 V.
     - Blocks model SNDR at a supply that no corner pairs with its trim
     - The string is fed from a reference inside the gate generator that
       does not follow VDDH.
     - gate_vddh_shift at every corner and trim_vddh_shift, f_u at VDDH 3.0 and
       3.6 V against 3.3 V (covered).
   * - RV3
     - The modulator decks ran code 19 at every corner, and the noise and
       linearity benches trimmed R1 alone, so the corner runs hid the k
       extremes.
     - Hides lost margin on the density, noise, HD3 and model rows
     - half_scale, transfer, noise and linearity search, at 27 C, the code
       that sets R1 to 75 kohm scaled by the corner's own C1, and print the
       code and the target.
     - half_scale, transfer, noise and linearity print the code, the target and
       C1 at every corner (covered).
   * - RV4
     - A span reaching only part of the trim range left fast, low-capacitance
       parts on code 0.
     - Blocks ugf_after_trim at fast_hot
     - The string spans the VG of every corner's trim and the reference's own
       spread, in steps of at most 2 % in R.
     - trim fails on code 0 or 31; gate_sweep at every corner (covered).
       gate_step misses by 0.1 % at slow_cold, listed in the pending list.
   * - RV5
     - Triode resistors of different widths drift apart with temperature
       through their narrow-width excess resistance.
     - Degrades margin on model_sndr
     - One unit device for every triode resistor of both integrators, values
       by counts (R1 4, R2 8, Rdac2 30, Rz 2 in series).
     - cells int1_resistors and int2_resistors (covered). The model bench
       prints every chain's resistance at the corner's temperature
       (covered).
   * - RV6
     - Input noise was 43.6 uV at 125 C, dominated by OTA1's flicker noise.
     - Blocks input_noise
     - OTA1 sized for flicker noise first.
     - noise at every corner at 125 C, printing its five largest contributors
       (covered).
   * - RV7
     - At ss, 1.08 V and 125 C the noise bench found no operating point.
     - Blocks input_noise at slow_cold
     - OTA1's common-mode loop and headroom hold 0.3 V there.
     - noise at slow_cold at 125 C solves its operating point directly
       (covered).
   * - RV8
     - Both OTAs missed 60 dB at fast_hot, and ota2_loop's operating point
       came from a transient fallback.
     - Blocks ota1_gain and ota2_gain
     - More gain at the hot corner with the margins kept, and an operating
       point solved directly.
     - ota1_loop and ota2_loop at every corner, and the noise bench fails a run
       that fell back to a transient (covered).
   * - RV9
     - With a constant VG, k spans about 0.69 to 1.35 over temperature.
     - Degrades margin on model_sndr at the hot end
     - VG is held near constant over temperature. A VG rising by 2 mV/K
       would narrow k, but it would move the fast, low-capacitance part at
       -40 C out of the k3 window (k3 sweep, ff at -40 C).
     - gate_temperature at every corner (covered). The model's k sweep in
       ``make model-records`` (covered).
   * - RV10
     - The crossings that the lock does not pair move the trimmed VG furthest
       from the k3 window.
     - Can block pair_hd3 in a real part
     - The chained unit and its VG window of RV1.
     - pair_hd3_fast_cold and pair_hd3_slow_hot, 10 samples each (covered).
   * - RV11
     - Whole-modulator runs stalled at a clock edge, so whether CI landed
       depended on which run stalled.
     - Blocks every modulator row by chance
     - The clock is a repeating PWL with breakpoints along each edge, and
       every run starts from zero without an operating point.
     - half_scale at every corner and transfer at three levels complete in CI
       (covered).

4. Findings of the corner runs
==============================

The waveforms of the CI runs were read against the loop equations once the
first integrator was drawn. The findings are kept in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run, status
   * - CR1
     - ota2 closed its loop in integrator2 at 1.4 to 3.1 MHz, because its
       100u/4u input pair put about 2.6 pF on each summing node against the
       37.5 kohm of Rz. The step that Rz passes from DAC2 then reached the
       quantizer about 80 ns late, and at +0.5 FS the typical half_scale run
       gave runs of up to 13 ones, where a loop of ideal integrators with the
       same coefficients gives at most 4.
     - Degrades margin on model_sndr
     - ota2 with a 16u/1.6u input pair, a 15 uA output stage and 0.68 pF
       Miller capacitors crosses at 8 to 17 MHz with its margins kept.
     - ota2_loop at every corner and crossing (covered).
   * - CR2
     - With ota2 fast, the loop still reacts late to a DAC edge. The 30-unit
       Rdac2 chain passes half of a DAC2 step only after about 61 ns at
       typical, and ota1, crossing at 1.8 to 4.1 MHz in hold mode, lets
       integrator 1 step about 20 mV the wrong way at each DAC edge.
     - Degrades margin on model_sndr
     - A shorter Rdac2 chain (a smaller DAC2 swing from a divided
       reference) and a faster ota1, or a model that carries the delay.
     - dac_step prints each DAC's step at every corner. The model bench
       measures the DAC delays with the real quantizer, dac and chains (43 to
       100 ns for DAC2) and OTA1's loop bandwidth, the model carries both, and
       model_agreement holds it to the transistors (covered). The circuit fix
       is open, listed in the pending list.
   * - CR3
     - At fast_hot the loop started only about 28 us after the supply ramp,
       because both OTAs hold most of their load gates behind 1 to 3 Mohm
       from the common-mode loop. The window from clock 128 counted start-up
       clocks, three counts low in its first half.
     - Degrades margin on density_half_scale and model_agreement
     - The density window starts at clock 192 and the runs last 88 us. A
       faster common-mode start-up is open.
     - half_scale, transfer and the model bench print the density of each
       half of the window (covered). Listed in the pending list.

5. Findings on the second transistor design
===========================================

The second design was read from its netlists, block runs and model records,
and the model was rerun with the loop's measured delays removed one at a
time. One more reader then worked concrete cases through the revised plan.
The table below keeps those findings with the fix in the design and the run
that covers each one. The figures quoted as covering come from ``signoff
sim`` runs of the merged design on 2026-12-24, with the first integrator
extracted and every other block from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run, status
   * - RV12
     - Rdac2 was a chain of 30 unit devices, a distributed RC line, so a DAC2
       step reached half of its final current 43 to 100 ns after the DFF
       edge, against a loop designed for 0.5 Ts.
     - Degrades model SNDR by up to 8.6 dB at a cold typical part
     - Rdac2 is a T-network of the unit device (two-unit and three-unit
       arms, a shunt of two units in parallel), with DAC2 switches of its
       own.
     - dac_step: both DAC steps 2.2 to 2.7 ns, dac2_ratio_error -2.1 to
       -0.4 %, and the one-unit shunt fault (covered).
   * - RV13
     - OTA1's loop in its integrator crossed at 2.5 to 10 MHz, and the ff,
       wcs, -40 C crossing gave 54.4 deg.
     - Degrades model SNDR, misses a margin at a crossing
     - Miller capacitors into the cascode sources, 60 uA tail and 45 uA a
       side in the output stage, 167 uA in all.
     - ota1_crossover, 8.9 to 11.0 MHz extracted, at least 55.7 deg;
       ota1_loop at the eight crossings, at least 8.04 MHz and 59.3 deg
       (covered).
   * - RV14
     - No row judged the typical part away from 27 C.
     - Can hide a part below the SNDR row
     - Project rows for the model at both ends of the temperature range.
     - model_temperature: 78.5 dB at -40 C and 73.8 dB at 125 C (covered).
   * - RV15
     - The OTAs followed only to 0.62 and 0.76 VFS at fast_hot, and the
       model gave 58.5 to 67.5 dB at -1 dBFS.
     - Degrades linearity up to full scale
     - ota2 with wider output devices and a stiffer cascode bias. The model
       clips each integrator at its measured linear range.
     - integrator_range: int2 0.85 to 1.06 VFS (met), int1 0.98 and
       1.19 VFS but 0.49 VFS at fast_hot, where the bias block gives
       8.8 uA (open, listed). sndr_m1dbfs 77.3 dB at typical (covered).
   * - RV16
     - Both OTAs reached most of their load gates through 1 to 3 Mohm, so
       the loop started about 28 us after the supply ramp at fast_hot.
     - Costs CI time, hides a slow start-up
     - ota2 with short loads behind 6 Mohm (3.0 to 7.5 us). ota1 with a
       tie from the cascode-bias copy (16 to 20 us).
     - loop_settling: 16.8 to 20.6 us against 10 us (open, listed). The
       window stays at clock 192.
   * - RV17
     - The bitstream at +0.5 FS held runs of up to 9 ones.
     - Degrades margin
     - The timing fixes of RV12, RV13 and RV21.
     - idle_run_length: 5 at typical and fast_hot, 10 at slow_cold, where
       the model with that part's block runs gives 8 and the high k sets it
       (open, listed).
   * - RV18
     - A VG rising by 2 mV/K takes a fast, low-capacitance part to 1.84 V
       at -40 C, outside the k3 window.
     - Blocks pair_hd3 at a crossing
     - VG stays flat within 1 % over temperature.
     - gate_temperature_drift, pair_hd3_fast_cold and model_temperature at
       fast_hot and -40 C, 73.9 dB (covered).
   * - RV19
     - The slow part trimmed to about 2.5 V at -40 C is limited by HD3 to
       about 72 dB.
     - Degrades model SNDR at slow_cold
     - The unit length was swept as the lever. Longer units of the same
       resistance lower the worst k3 magnitude at the slow end from 0.0165 to 0.0158
       but raise it at the fast end from 0.0100 to 0.0206 (``make
       unit-sweep``), so the 3.6 um unit stays.
     - unit-sweep record and pair_hd3 at every corner (covered).
   * - RV20
     - The T-network lowers the resistance behind OTA2's summing node, and
       its feedback factor falls from 0.75 to 0.53.
     - Can block ota2_phase_margin
     - 0.47 pF Miller capacitors, about 0.24 pF on each summing node.
     - ota2_crossover and the ota2 rows with the network at 125 C: at least
       8.4 MHz and 64 deg (covered).
   * - RV21
     - The measured delays put the paths beyond the 0.4 to 0.6 Ts of the
       sampled-data run, while Rz compensates 0.5 Ts, and Rz was 3 % short.
     - Degrades model SNDR
     - The model takes each DAC's step and each path's delay from dac_step.
       At 0.6 Ts the delay sweep puts the best worst case over k between
       1.67 and 2 units of Rz (74.0 and 72.1 dB, ideal OTAs), and the model
       with the block runs of slow_cold at -40 C, typical at 125 C and
       typical gives 73.2 and 73.3 dB worst case for the two, so Rz stays at
       37.5 kohm. A larger Rz costs the hot end.
     - ``make delay-sweep`` and the model bench (covered).
   * - RV22
     - PD stops the analog blocks but not the decimator.
     - Blocks the PD current row
     - The logic's clock stops in PD through the kit's clock gate, and the
       decimator is held in reset.
     - logic_bench with two PD cycles, logic_flow's leakage, and pd_current
       0.036 uA at typical (covered).
   * - RV23
     - The DAC2 switch budget was written as 0.1 % of the transresistance.
     - Minor
     - The T loads its switch with 41.8 kohm, and dac_switch judges the
       DAC2 switch against that (0.74 % at slow_cold).
     - dac_switch and dac_step (covered).
   * - RV24
     - Nine whole-modulator runs took 21 to 39 minutes each and CI 4032 s.
     - Costs CI time
     - One typical half_scale run was profiled. The window stays at clock
       192 until the common modes settle in 10 us.
     - CI wall time in the README; ci_time stays listed.
   * - RV25
     - A HOLD routed through the synchroniser would leave a bench source
       between blocks.
     - Minor
     - HOLD goes from its pin to the dac and the test switches.
     - trim and logic_bench (covered).
   * - RV26
     - The fast part with low-capacitance passives at -40 C gave 69.7 dB.
     - Blocks model SNDR at a crossing
     - The timing fixes of RV12, RV13 and RV21.
     - model_temperature_fast_cold, 73.9 dB, and model_temperature_slow_hot,
       72.7 dB (covered).

6. Findings on the loop-timing design
=====================================

The loop-timing design was read from its netlists, its CI run and the
typical half_scale waveform, and the model was rerun with the corners'
block-run parameters at -1 dBFS. The revised plan (PD, the start-up pulse,
the bias branches and the merged extraction) was then worked through
concrete cases. The table below keeps those findings with the fix in
the design and the run that covers each one. The figures quoted as covering
come from the CI run of 2026-12-24 on commit 8fcd6aa, with the first integrator's drawn cells
from their merged extraction and every other block from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run, status
   * - RV27
     - OTA1's output common mode sat at 25 mV until about 15 us after the
       supply ramp, because its loads put 50 to 70 pF of gate behind 190
       kohm and 2 Mohm, and the bias took up to 8 us at slow_cold. The
       common modes settled 16.8 to 20.6 us after the ramp.
     - Degrades start-up and CI time
     - The bias block makes a start-up pulse SU at power-up and at each PD
       release. While it is high OTA1 joins a replica of its cascode-bias
       branch to its load copy and ties the load gates to it, and OTA2
       shorts its load filter. The bias runs within 2.3 us.
     - loop_settling 3.41 to 7.34 us, pd_release_settling 3.91 to 6.94 us,
       bias_start 1.70 to 2.32 us (covered). The window counts from clock 128.
   * - RV28
     - The beta multiplier's diode ran in moderate inversion, so its current
       spanned 3.2 to 8.8 uA, and at fast_hot the first integrator followed
       only to 0.49 VFS.
     - Misses int1_range
     - A thick-oxide pair at an inversion coefficient of 0.07 to 0.12, whose
       bulk on VSS gives VT ln(8)/R. OTA1's output devices are 24u/3u and its
       common-mode tail 5.5 uA.
     - bias_current 3.43 to 7.38 uA, int1_range 0.82 VFS at fast_hot (covered).
   * - RV29
     - A typical run had 712 device instances, 276 of them ota1's fingers,
       and spent 82 % of its analysis loading device models.
     - Costs CI time
     - make layout extracts each drawn cell flattened, with parallel fingers
       merged, and every bench simulates that netlist.
     - The profile of the landed design's half_scale: 728 to 518 instances
       and 3.77 to 2.32 s a clock (covered, README).
   * - RV30
     - PD was missing, and it adds devices to every block.
     - Blocks the PD row
     - PD is built into every block before the rest of the core is drawn.
     - pd_current 0.036 uA at typical (covered).
   * - RV31
     - The pending list put the -1 dBFS miss at slow_cold on the second
       integrator's range, while the model shows distortion.
     - Minor
     - The pending list gives the cause, and the model records give SNDR
       and HD3 against level near full scale.
     - make model-records (covered).
   * - RV32
     - A temperature-flat branch for OTA1's output stage would cut its gm at
       fast_hot and the hold-mode phase margin with it.
     - Blocks ota1_phase_margin
     - Every OTA stage stays on the constant-gm branch. No flat branch is
       used.
     - ota1_phase_margin 60.0 deg at fast_hot in hold mode (covered).
   * - RV33
     - A stage whose tail and load copy come from branches that spread apart
       leaves its common-mode loop a current error it cannot absorb.
     - Blocks OTA1 at fast_hot
     - Each OTA takes its tail, load copy and common-mode tail from its own
       ibias diode on one branch.
     - ota1_loop and integrator_range at every corner (covered).
   * - RV34
     - A flat branch on rsil with the moderate-inversion error spans -23 to
       +44 %.
     - Breaks the bias budget
     - The core in deep weak inversion, and no flat branch.
     - bias_current_temperature 3.43 to 7.38 uA (covered).
   * - RV35
     - A PD release during the supply ramp starts from empty nodes and hides
       a one-shot whose timing capacitor stays charged.
     - Hides a fault
     - half_scale and transfer power up with PD low. The model bench's
       transistor run has PD high from 12 to 17 us and counts from clock
       190. PD empties the pulse's timing capacitor.
     - pd_release_settling and model_agreement at every corner, bias_release
       and bias_pulse (covered).
   * - RV36
     - Merged fingers and the shorter window leave CI near 35 to 45 min.
     - Costs CI time
     - The README records the measured time and the profile.
     - 2892 s in that run (ci_time listed).
   * - RV37
     - In PD the bias kick pulls against PD's pull-up, and the gate
       reference draws from VDDH through four branches.
     - Minor
     - PD holds every kick and weak pull-up off and opens every VDDH branch
       of the gate reference.
     - gate_pd_current 0.00004 uA, pd_current (covered).
   * - RV38
     - The vcm divider stays across the reference in PD and draws 2.1 to
       2.3 uA from VREFP.
     - Minor
     - PD opens the divider at its VREFN end, and pd_current counts VDD,
       VDDH, VREFP and VREFN.
     - pd_current (covered).
   * - RV39
     - The plan's -1 dBFS level and slow_cold VG were misstated.
     - Minor
     - Corrected in the plan.
     - None needed.
   * - RV40
     - Both CMFB loops had 34 to 54 deg hot at the top level; the benches
       omitted vcm, the real bias and the sense division.
     - Blocks a binding row
     - OTA2 steering, tail and bg; OTA1 CMFB current and layout.
     - ota1_cm_hot_low_supply, ota2_cm_hot_low_supply (project).
