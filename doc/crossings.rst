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
2026-12-25 (``doc/records/crossings.txt``) on commit 02b5ee2, with the first
integrator's drawn cells extracted, the other blocks from their schematics,
and no mismatch. The OTA figures come from both integrators at the top level
(the ota1_loop and ota2_loop benches), and each is the worse of normal mode
and HOLD. The common-mode columns give the margin at the crossing and at the
crossing's transistors and passives at 1.08 V, 125 C and VDDH 3.0 V. Misses
are marked with an asterisk.

.. csv-table::
   :header: Crossing, HD3 (dBc), OTA1 gain (dB), OTA1 PM (deg), "OTA1 CM PM, at 1.08 V and 125 C (deg)", OTA2 gain (dB), OTA2 PM (deg), "OTA2 CM PM, at 1.08 V and 125 C (deg)", OTA2 crossover (MHz), Noise (uV), f_u error (%), String step (%)

   ss_cold, -77.1, 74.8, 74.7, "56.1, 55.0", 71.1, 85.3, "65.7, 62.6", 12.1, 17.06, +0.98, 2.12 *
   ff_hot_low, -82.3, 67.2, 65.0, "58.2, 58.2", 63.7, 67.6, "63.1, 63.1", 10.7, 16.68, +0.22, 1.66
   ss_bcs_cold, -91.3, 74.9, 67.5, "58.5, 52.9 *", 70.8, 76.3, "64.1, 58.6", 13.6, 17.67, +0.32, 2.13 *
   ss_bcs, -79.2, 73.2, 65.5, "57.7, 52.9 *", 68.7, 70.1, "62.8, 58.6", 12.9, 17.67, +0.32, 1.92
   ss_bcs_hot, -80.4, 64.0, 62.6, "57.3, 52.9 *", 64.7, 61.7, "60.2, 58.6", 11.3, 17.67, +0.32, 1.75
   ff_wcs_cold, -83.2, 74.4, 70.1, "64.3, 60.0", 71.3, 89.4, "70.2, 66.3", 12.1, 16.20, +0.04, 1.99
   ff_wcs, -77.9, 73.0, 68.0, "63.8, 60.0", 69.3, 83.1, "69.9, 66.3", 11.8, 16.20, +0.04, 1.81
   ff_wcs_hot, -81.5, 68.3, 65.5, "63.1, 60.0", 63.9, 74.3, "67.4, 66.3", 10.3, 16.20, +0.04, 1.65

The limits are those of the sign-off rows: HD3 at most -72 dBc, DC gain at
least 60 dB, phase margin at least 55 deg, noise at most 20 uV, f_u error
within 3 % and string steps of at most 2 %. OTA1's loop crossed at 8.80 MHz
or more in normal mode. At every crossing the quantizer made no wrong
decision and decided within 1.6 ns, the worst DAC switch was at most 0.75 %
of its DAC resistor, the bias started to at least 3.63 uA, the gate string
was monotonic and drew at most 8.5 uA from VDDH, and the trim's f_u moved by
at most 0.001 % between VDDH 3.0 and 3.6 V.

3. Misses
=========

The misses of this record are listed below. Each stands in the pending list.

.. csv-table::
   :header: Bench, Crossing, Finding

   ota1_loop, "ss_bcs_cold, ss_bcs, ss_bcs_hot at 1.08 V and 125 C", "Common-mode margin 54.1 deg in normal mode and 52.9 deg in HOLD, DC gain 59.3 dB, output common mode 0.254 V (crossing_ota1_ss_bcs_hot_low)."
   bias_startup, ff_wcs_cold, "The bias settles 10.02 us after the ramp, against the 3 us of bias_start (crossing_bias_start)."
   gate_sweep, "ss_cold, ss_bcs_cold", "Steps of 2.12 and 2.13 %, as at slow_cold (part of the open gate_step row)."

The record of 2026-12-23, on an earlier design, also found a fit range of
the linearity bench too wide for a fast part and 54.4 deg of differential
margin for OTA1 at ff_wcs_cold. Both were repaired before this record.

4. Mismatch
===========

half_scale was run at typical with five mismatch samples (``make mismatch``
on 2026-12-23, ``doc/records/mismatch.txt``), with the first integrator's
drawn cells extracted. That run was made on an earlier design, before the
Rdac2 T-network, the faster OTAs and the mended common-mode loops, and has
not been repeated. Each sample searched its own trim code. The spread is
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
