..  ==========================================================================
..  failures.rst             design failures met and their fixes
..  ==========================================================================

=================
Design failures
=================

Each failure met during design is kept here with its cause and its fix. All
runs were schematic runs in ngspice through ``signoff sim``.

1. Circuits
===========

The failures met in the circuits are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Failure and cause
     - Fix
   * - ota1
     - The integrator had positive feedback, because the second-stage drains
       were swapped and the OTA was inverting.
     - Drains restored. The loop bench now shows a negative gain as a fault.
   * - ota1, ota2
     - With the bench inductor the input common mode follows the output, and
       an operating point with both outputs near VDD exists.
     - Pull-ups of 0.25 uA into each first-stage node remove that solution.
   * - ota1, ota2
     - A single-finger lv MOS wider than about 10 um gave a wrong drain
       current (80 um gave 0.23 uA instead of 40 uA).
     - Every device is split into fingers of 10 um or less.
   * - ota1, ota2
     - A CMFB copy device narrower than the loads skewed the mirror through
       the narrow-width effect and lifted the output common mode to 0.37 V.
     - The copy is one finger of the loads.
   * - ota1
     - A 15 kohm zero resistor made the loop gain hover near 0 dB from
       feedforward, and slow_cold phase margin fell to 39 degrees.
     - 12 kohm.
   * - quantizer
     - A +1 mV decision following a +1 mV decision came out negative. The
       NOR input whose gate sat in triode loaded one StrongArm output more,
       and which one depended on the last decision.
     - Two equal inverters between each StrongArm output and the NOR latch.
   * - dac
     - A 1 um VREFP switch was 370 kohm at 0.55 V at slow_cold because both
       devices sat near threshold.
     - The switch PMOS sits in an n-well tied to VREFP and is 96 um wide.
   * - gate_generator
     - Taps from 0.637 to 0.821 of VDDH could not reach the slow_cold and
       fast_hot targets. The trim search then ended on code 31 at slow_cold
       with f_u 2.8 % low.
     - The string spans 0.56 to 0.95 of VDDH with 2.7 % steps.
   * - int1_resistors
     - HD3 of the pair is -68 dBc at 250 mV. Its k3 stays near -0.025 /V2
       for VG from 2.35 to 3.3 V, for L from 10 to 110 um and for a bulk
       bias from -1 to 0.3 V, so neither the overdrive nor the length moves
       it (device sweeps at tt, 27 C).
     - None yet. The row stays in the pending list.

2. Benches and tools
====================

The failures met in the benches and with the tools are listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Bench
     - Failure and cause
     - Fix
   * - half_scale, transfer
     - Whole-modulator runs stop now and then with "timestep too small" at a
       clock edge (ngspice names VREFP, which is quiet there). Reference
       decoupling, a 1 ns step, node shunts and a smooth clock each moved
       the stall to another run, so the decks are kept as they first passed.
     - Open. The cause is not found yet.
   * - trim
     - A plain operating point of the trim circuit landed on wrong states of
       the level shifters and the bias reference (VG of 1.14 V at code 1),
       or did not converge at all.
     - Every trim run starts from a supply ramp, and f_u is measured with a
       tone on the ramp instead of an AC run.
   * - trim
     - libngspice reads no .spiceinit, so the kit's OSDI models were missing
       in the session.
     - The session sends the lines of the sign-off .spiceinit itself.
   * - trim
     - At slow_cold the ramp from the parked level needed more than the 5 us
       window.
     - The ramp window is 8 us.
   * - noise
     - The DC trim search did not converge with both loops in the circuit.
     - The search runs on the pair alone, and the noise run tries three
       solver paths before it fails.
   * - gate_sweep
     - A transient stopped with "timestep too small" at a trim edge.
     - Code times and edges are powers of two in seconds.
   * - linearity
     - At 3.6 V every operating point printed "singular matrix" on its first
       solve before gmin stepping rescued it.
     - ``option noopiter``, and a rescued singular matrix counts as a
       warning. VG must lie on the string, or the run fails.
   * - loop benches
     - A voltage source in parallel with the 1 GH inductor made the matrix
       singular at DC.
     - A 1 ohm series resistor.
   * - quantizer
     - A hand-built PWL assumed that the input sign alternated.
     - Each step is built from the previous sign.
