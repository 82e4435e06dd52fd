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
       (covered). Model k sweep (to come).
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
     - half_scale peak swings (covered). Model at -1 dBFS (to come).
   * - DR7
     - A window opening at clock 64 could count start-up clocks while the
       bias may take 20 us to settle.
     - Can block density_half_scale
     - Density counted over clocks 128 to 383.
     - half_scale prints the density of each half of the window (covered).
   * - DR8
     - No pin clears the decimator, so its outputs start and stay unknown.
     - Blocks the reset test
     - RESET_N pin, asserted asynchronously, released through two flops.
     - logic_reset (to come with the logic).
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
     - dac_switch at every corner (covered). Model (to come).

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
     - Open, listed in the pending list.
   * - SR2
     - The hot-corner budget adds to about 69.5 dB SNDR, and a gate voltage
       that tracks temperature does not fit under VDDH once VG sits near the
       rail at the slow corner.
     - Blocks model SNDR at fast_hot
     - Temperature-tracking VG designed in, triode devices sized so that VG
       at 125 C stays below 3.0 V, 73 dB SQNR budgeted at every corner.
     - Open, listed in the pending list (the model is not built yet).
   * - SR3
     - pair_hd3 can pass on the schematic with a miswired layout, because no
       configuration of kind analog checks DRC, LVS or the extracted pair.
     - Hides a broken layout at release
     - A configuration of kind analog for the first integrator, with DRC, LVS
       and pair_hd3 taken from its extracted netlist.
     - Not built yet, listed in the pending list with the layout.
   * - SR4
     - DOUT has no defined coding. As a signed 22-bit word it wraps to the
       largest negative value at positive full scale.
     - Misreports overcurrent
     - DOUT is unsigned with zero input at 2^20 (or signed with 23 bits), and
       the logic bench adds all-ones and all-zeros bitstreams.
     - Not built yet, listed in the pending list with the logic.
