..  ==========================================================================
..  crossings.rst            block benches at the crossings and with mismatch
..  ==========================================================================

==========================================
Crossings of the ranges and mismatch runs
==========================================

1. Corners
==========

The three corners of the sign-off pair slow transistors with cold, low
supply and high-capacitance passives, and fast transistors with hot, high
supply and low-capacitance passives. The ranges of the specification allow
other pairings, so each block's shortest bench was also run at the eight
crossings listed below (``tools/crossings.toml``). Benches whose row sets its
own temperature (trim at 27 C, noise at 125 C) run at that temperature, so
crossings that differ only in temperature give the same figure there.

.. csv-table::
   :header: Crossing, MOS, VDD (V), Temperature (C), VDDH (V), Passives

   ss_cold, ss, 1.08, -40, 3.0, typical
   ff_hot_low, ff, 1.08, 125, 3.0, typical
   ss_bcs_cold, ss, 1.2, -40, 3.3, bcs
   ss_bcs, ss, 1.2, 27, 3.3, bcs
   ss_bcs_hot, ss, 1.2, 125, 3.3, bcs
   ff_wcs_cold, ff, 1.2, -40, 3.3, wcs
   ff_wcs, ff, 1.2, 27, 3.3, wcs
   ff_wcs_hot, ff, 1.2, 125, 3.3, wcs

2. Results at the crossings
===========================

The figures below were read from the record of ``make crossings`` run on
2026-12-23 (``doc/records/crossings.txt``), with the first integrator's drawn
cells extracted, the other blocks from their schematics, and no mismatch.
Misses are marked with an asterisk.

.. csv-table::
   :header: Crossing, HD3 (dBc), OTA1 gain (dB), OTA1 PM (deg), OTA2 gain (dB), OTA2 PM (deg), OTA2 crossover (MHz), Noise (uV), f_u error (%), String step (%)

   ss_cold, -77.1, 70.2, 70.9, 69.1, 82.6, 14.9, 16.12, -2.58, 2.12 *
   ff_hot_low, -82.4, 60.7, 65.3, 63.4, 73.4, 7.7, 15.96, -2.85, 1.66
   ss_bcs_cold, -91.3, 70.3, 77.6, 69.2, 78.7, 14.2, 16.77, -1.06, 2.13 *
   ss_bcs, -79.2, 69.1, 69.1, 67.9, 73.9, 10.4, 16.77, -1.06, 1.92
   ss_bcs_hot, -80.4, 62.6, 55.8, 63.1, 65.6, 7.4, 16.77, -1.06, 1.75
   ff_wcs_cold, -83.3, 69.2, 54.4 *, 69.4, 76.8, 21.3, 15.34, -1.32, 1.99
   ff_wcs, -78.0, 68.1, 75.8, 68.0, 84.0, 12.7, 15.34, -1.32, 1.81
   ff_wcs_hot, -81.5, 60.9, 70.8, 63.6, 78.5, 7.8, 15.34, -1.32, 1.65

The limits are those of the sign-off rows: HD3 at most -72 dBc, DC gain at
least 60 dB, phase margin at least 55 deg, noise at most 20 uV, f_u error
within 3 % and string steps of at most 2 %. The common-mode margins are at
least 57.8 deg for OTA1 and 59.4 deg for OTA2. At every crossing the
quantizer made no wrong decision and decided within 1.6 ns, the worst DAC
switch was at most 0.68 % of Rdac, the bias started to at least 3.49 uA
within 8.0 us, the gate string was monotonic and drew at most 8.6 uA from
VDDH, and the trim's f_u moved by at most 0.005 % between VDDH 3.0 and
3.6 V.

3. Misses and repairs
=====================

The crossings found three faults, which are listed below with what was done.

.. csv-table::
   :header: Bench, Crossing, Finding, Action

   linearity, "ff_hot_low, ff_wcs, ff_wcs_hot", "The seventh-order fit over the whole +-0.5 V ramp did not follow the sweep, because a fast part at its low trimmed VG bends near the ends.", "The fit keeps to +-0.45 V (failure log). All eight crossings now pass."
   ota1_loop, ff_wcs_cold, "54.4 deg of differential phase margin in normal mode, with the loop crossing at 10.3 MHz.", "Listed in the pending list as crossing_ota1_phase_margin."
   gate_sweep, "ss_cold, ss_bcs_cold", "Steps of 2.12 and 2.13 %, as at slow_cold.", "Part of the open gate_step row, with its three attempts."

The first record of this run, before the OTA2 and linearity repairs, also
showed OTA2 crossing at 1.3 to 3.9 MHz at every crossing, which led to the
faster OTA2 (design review, finding CR1).

4. Mismatch
===========

half_scale was run at typical with five mismatch samples (``make mismatch``
on 2026-12-23, ``doc/records/mismatch.txt``), with the first integrator's
drawn cells extracted. Each sample searched its own trim code. The spread is
given in the table below.

.. csv-table::
   :header: Figure, Nominal, Samples (range), Sigma, Limit

   Trim code, 18, 16 to 19, 1.14 codes, not 0 or 31
   VG after trim, 2.054 V, 2.054 to 2.064 V, 4.2 mV, ""
   "Density at +0.5 FS", 0.7539, 0.7461 to 0.7578, 0.0043, 0.735 to 0.765
   Power, 0.228 mW, 0.219 to 0.238 mW, 0.009 mW, at most 0.7 mW
   "Peak of integrator 1, integrator 2", "0.49, 0.39 VFS", "0.52 to 0.61, 0.45 to 0.63 VFS", "0.04, 0.09 VFS", clip at 0.8 (architecture)

The density's sigma is close to one count of the 256-clock window (0.0039),
so the mismatch moves it by about a count. The highest sample lies 1.8
counts below the upper limit and the lowest 2.8 counts above the lower one.

5. Loop benches on the faster OTAs
==================================

Sections 2 to 4 describe the design before the Rdac2 T-network and the
faster OTAs, and ``make crossings`` and ``make mismatch`` have not been
rerun since. The loop benches of both OTAs were run at all eight crossings
with ``signoff sim`` on the new cells (ota1 extracted, ota2 schematic, VG
2.05 V), with the worst figures given in the table below.

.. csv-table::
   :header: Figure, Worst, Crossing, Limit

   ota1 loop crossover (normal mode), 8.04 MHz, ff_wcs_hot, at least 7.7 MHz (project)
   "ota1 phase margin, normal and hold", 59.3 deg, "ss_bcs_hot, hold", at least 55 deg
   "ota1 phase margin, common mode", 56.3 deg, "ss_cold, hold", at least 55 deg
   "ota1 at ff, wcs, -40 C (54.4 deg before)", "70.0, 65.8 deg", ff_wcs_cold, at least 55 deg
   ota2 loop crossover, 8.98 MHz, ss_bcs_hot, at least 7.7 MHz (project)
   ota2 phase margin, 62.6 deg, ss_bcs_hot, at least 55 deg
   ota2 DC gain, 63.4 dB, ff_hot_low, at least 60 dB
   "ota2 phase margin, common mode", 63.7 deg, "", at least 55 deg
