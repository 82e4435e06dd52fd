..  ==========================================================================
..  failures.rst             design failures met and their fixes
..  ==========================================================================

=================
Design failures
=================

Each failure met during design is kept here with its cause and its fix. The
runs were made in ngspice through ``signoff sim``, on the schematic until the
first integrator was drawn and on its extracted cells after that.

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
     - HD3 of the pair was -68 dBc at 250 mV. Each resistor was one device
       of 14 to 102 um, beyond the 10 um that the kit's sg13_hv_nmos model
       is valid for, and its k3 stayed near -0.025 /V2 whatever the VG, L
       or bulk bias. The same channel cut into shorter devices in series
       gave a k3 near -0.01 /V2, so the figure followed the netlisting.
     - Every triode resistor of both integrators is a chain of one unit
       device, 1.35u/3.6u. Sweeps of 2u/10u, 2u/5.4u, 2u/2.7u, 1u/2.7u and
       1.35u/3.6u chains (``make k3-sweep``) chose the unit whose pair keeps
       k3 within +-0.008 /V2 at tt and 27 C and within +-0.016 /V2 over the
       trimmed VG of every corner and crossing. The pair now gives -78 dBc
       at typical.
   * - ota1, ota2
     - Both OTAs lost gain at fast_hot (51.7 and 53.2 dB). The cascode bias
       diode (1u/4u) gave 0.55 V at every corner, so the cascode ran in
       triode there.
     - The cascode bias comes from a copy of a load under a copy of a
       cascode, so it tracks the threshold.
   * - ota1
     - Loads of 2000 um2 put about 30 pF on the common-mode node, and the
       common-mode margin fell to between 1 and 30 degrees.
     - One fifth of each load sits on the common-mode node, and four fifths
       follow it through 1 Mohm.
   * - ota1
     - With fixed-bias loads and only a small controlled part, the bench
       found both outputs high, because the inductor lifts the input common
       mode and starves the tail.
     - Every load follows the common-mode loop at DC.
   * - ota1
     - Wide loads leak about 1 uA at zero gate voltage at ff and 125 C,
       more than the 0.25 uA pull-ups, so the both-outputs-high state came
       back.
     - Steering devices gated by VCM replace the pull-ups.
   * - ota1, ota2
     - The replica width sets the output common mode steeply (25 to 28 um
       moved it from 0.318 to 0.276 V, and fast_hot gain from 64.6 to
       57.5 dB).
     - 26.5 um in ota1 and 14.8 um in ota2.
   * - ota2
     - The load copy ran at twice the loads' current density, so the
       cascode bias sat high and the cascode entered triode.
     - The copy runs at the loads' density (25u).
   * - ota1
     - An 18 kohm zero resistor let the loop gain hover near 0 dB at
       slow_cold (8.5 degrees), because the cascode feedforward held the
       gain above 1 up to about 30 MHz.
     - 11 kohm.
   * - ota1, integrator1
     - After the resize for flicker noise, f_u after the trim read 3.0 %
       below its target at typical and slow_cold. The loop's crossover in
       hold mode was low, because the 10 pF tester load sat behind 2 kohm
       switches and needed an 11.6 pF Miller capacitor. A 3200 um2 input
       pair had given -4.8 %, and moving current into the output stage cost
       fast_hot gain.
     - 1600 um2 input pair, 1u test switches, and 10.3 pF.
   * - ota2
     - The loop crossed at 1.4 to 3.1 MHz in integrator2, far below the
       GBW of the plan. Each 100u/4u input device put about 2.6 pF on its
       summing node, so against Rz the feedback factor fell to about 0.3 at
       a few MHz, and the 5.8 pF Miller capacitor set a low crossover.
     - A 16u/1.6u input pair on a 10 uA tail, a 15 uA output stage and
       0.68 pF Miller capacitors with a 29 kohm zero resistor. The loop now
       crosses at 8.0 to 16.8 MHz.
   * - gate_generator
     - The bandgap sat at zero current at most temperatures.
     - A kick and release start-up branch.
   * - gate_generator
     - The second weak PMOS of the start-up chain had its gate on the
       previous node, so the chain never pulled up.
     - Its gate is on VSS.
   * - gate_generator
     - With the cascode gates on the string top, operating points reported
       a singular matrix on string nodes at most temperatures.
     - The cascode gates sit on a separate weak chain into two long diodes.
   * - gate_generator
     - A string from 1.78 V stepped by 2.1 % at ss and -40 C, because the
       span and the reference's spread need more than 31 steps of 2 % there.
       Starting it at 1.82 V cut the step to 1.89 %, but 2 of 10 fast_hot
       mismatch samples then trimmed to code 0, because each npn13G2 of the
       reference varied its area by 10 % whatever its size.
     - NPN banks of 8 and 64 devices cut the reference's mismatch from 2.4
       to 1.1 codes (sigma), and the string spans 1.78 to 2.35 V again. The
       step stays 2.10 % at slow_cold, listed in the pending list.
   * - dac
     - A DAC2 switch sized to 540 ohm for the T's 543 kohm read 1.3 % on
       dac_switch_ratio, because the T loads its switch with only Ra plus Rb
       parallel to Rc, 41.8 kohm, not with its transresistance.
     - DAC2 has its own 160u PMOS and 6u NMOS switches, 311 ohm at
       slow_cold (0.74 % of 41.8 kohm), and the gate drivers were widened for
       their load. dac_switch loads DAC2 with the T.
   * - ota2
     - With the Rdac2 T-network behind its summing nodes, the loop crossed
       at only 6.0 to 7.1 MHz at fast_hot and with the network at 125 C.
     - Miller capacitors from 0.68 to 0.47 pF.
   * - ota2
     - The common mode settled 20 to 22 us after the supply ramp, because
       the outputs sat at the low rail until about 7.5 pF of 10 um load
       gates had charged through 3 Mohm.
     - 3u/3u load fingers. Short loads behind 1.5 to 3 Mohm of rppd then put
       the load doublet near the common-mode crossover (47 to 56 deg at
       fast_hot), so the slow share hangs behind a 6 Mohm rhigh. The loop
       now settles in 3.0 to 7.5 us.
   * - ota2
     - At fast_hot the bias cell's 8.8 uA drove 26 uA into each output
       device, the 7u/2.5u device entered triode and the slope fell 10 % at
       +-0.25 V.
     - 13u/2.5u output devices, and the cascode bias from a copy of the
       output device, because the wider device left the cascode of a
       load-copy bias in triode (54.5 to 59.5 dB).
   * - ota2
     - With the loads near 0.1 V of drain voltage, plain diode copies in the
       common-mode loop spread the output common mode from 0.28 to 0.33 V.
     - Cascoded copies.
   * - ota2
     - 2 um loads raised the input noise at fast_hot from 18.72 to
       19.09 uV through their flicker noise.
     - 3 um loads (18.85 uV).
   * - ota1
     - The loop in the integrator crossed at only 2.5 to 10 MHz, and at ff,
       wcs and -40 C its phase margin was 54.4 deg. With the currents
       doubled and the Miller capacitors still on the first-stage outputs,
       the crossover spread from 7.3 to 19.6 MHz at 47 deg, because the
       output stage's gm was small against about 6 pF of load.
     - 5.75 pF Miller capacitors into the cascode sources, with no zero
       resistor, a 60 uA tail and 45 uA a side in the output stage. The loop
       crosses at 8.9 to 11.0 MHz with at least 55.7 deg (extracted).
   * - ota1
     - An 800u/2u input pair lowered the tail, the pair ran at 0.16 V of
       drain-source voltage at fast_hot and the gain fell to 56.8 dB.
     - The 400u/4u pair is kept.
   * - ota1
     - With the bias block's 8.8 uA at fast_hot the input pair entered
       triode with its wells on the tail.
     - The input wells sit on VDD, whose body effect lifts the tail by about
       0.1 V.
   * - ota1
     - 80u/1u output current sources raised the input noise at fast_hot to
       20.9 uV through their flicker noise.
     - 160u/2u.
   * - ota1
     - Loads biased from the cascode-bias copy alone let the loop bench find
       both outputs high (1.18 V), because the 10u/10u steering devices could
       not lift the first stage.
     - A 190 kohm tie from the copy beside the 2 Mohm feed, and 10u/2u
       steering devices.
   * - ota1
     - At ss, 1.08 V and 125 C the 2u/4u common-mode amplifier pair left its
       tail source in triode, and the noise bench found the output common
       mode at 0.21 V.
     - A 4u/4u pair with 27.3u diodes.
   * - ota1
     - A smaller load feed resistor (500 or 250 kohm) for a faster start-up
       brought the load-bias pole up to the common-mode crossover, which fell
       to 13 to 28 deg of margin and rang at start-up. The common mode still
       settles only 16 to 20 us after the supply ramp.
     - Not used. Listed in the pending list.
   * - bias
     - A thin-oxide pair in weak inversion with stacked-diode cascodes gave
       9.78 uA at fast_hot (+36 %). The diode ran at 41 mV, near 1.2 VT, so
       it was not saturated, and the cascodes did not match the drain
       voltages.
     - A thick-oxide pair and thick-oxide output sinks.
   * - bias
     - Long thin-oxide NMOS devices leaked 0.1 uA in PD at typical.
     - Footer switches, then the thick-oxide devices (3 nA).
   * - bias
     - A single 0.3u/1u kick device, its gate about 10 mV up, added 2 % to
       the current at fast_hot.
     - A 0.13 um device in series.
   * - bias
     - With a thick-oxide kick and pull-up the reference started 4.4 us
       after the ramp at slow_cold.
     - A thin-oxide kick and pull-up, a larger release device and a 1.5 uA
       core (2.3 us).
   * - bias
     - The start-up pulse fell at 2.9 us at slow_cold while the current
       settled at 4.4 us, because its timer charged during the kick.
     - The kick holds the timer empty.
   * - bias
     - A timer tripped by an inverter threshold gave pulses of 2.2 to 4.7 us
       over the corners.
     - A PMOS comparator against a reference trips 0.3 to 0.45 V below VDD.
   * - bias
     - Units of 40 and 60 squares left the pair at an inversion coefficient
       of 0.12 to 0.15 at slow_cold.
     - 75 squares a unit.
   * - bias
     - An rppd between the diode's gate and the output gates sped the
       release, but at the cold corners the slow ramp's current ran 2 % high
       until the ramp ended, and settle_us read 10 us.
     - Not used.
   * - ota1
     - A 48u/4u output device reached 0.91 VFS at fast_hot, but its gate
       capacitance on the first-stage outputs left 49.3 deg of hold-mode
       phase margin. At 24u/2u and 30u/2.5u the slow_cold loop gain rose to
       0 dB near 50 MHz (13 to 14 deg).
     - 24u/3u.
   * - ota1
     - A lower cascode bias took the loads out of saturation at fast_hot,
       and the output common mode fell to 0.1 V. Cascodes of 240u/2u left
       6 deg at slow_cold, and 120u/1u crossed at 7.8 MHz at fast_hot.
     - Cascodes and their bias kept.
   * - ota1
     - A 24 to 25u sense diode, to lift the output common mode, left 52.9
       to 54.8 deg of common-mode margin at slow_cold.
     - A 5.5 uA common-mode amplifier tail instead.
   * - ota1, ota2
     - A PD pull-down on bg leaked 2 to 10 nA at fast_hot, which moved the
       output common mode by 45 to 70 mV through the 190 kohm tie.
     - bg has no pull-down and follows bc and cmc to VSS.
   * - ota1
     - Start-up copies switched at their drains stepped bc by 8 to 18 mV
       through their channel charge, a copy switched in its PMOS source
       left a 25 mV common-mode tail over 10 us, and a load copy switched
       at its gate leaked 0.5 uA at fast_hot.
     - A replica of the cascode-bias branch at the same current density,
       switched at its gate, joins bc while SU is high, and bg stays joined
       to bc until a delayed copy of SU falls.
   * - ota1
     - A MOS capacitor in the start-up delay drew 120 nA of gate current,
       and 4u/0.5u start-up switches leaked enough at fast_hot to pull the
       output common mode down by 40 mV.
     - A 300 fF cap_cmim, and 4u/2u switches.
   * - ota1
     - Internal start-up nodes that floated while SU was low stopped the
       extracted integrator_range operating point at typical.
     - Every start-up node is held by a device in both states.
   * - ota2
     - The switch that shorts rbg during start-up moved the output common
       mode by 36 mV for about 1 us as SU fell, through its channel charge.
     - A half-size dummy switch on the inverted pulse (1.5 mV left).
   * - gate_generator
     - VG stayed at 1.37 V after 30 us of PD, because the tree's PMOS
       switches turn off as the taps fall and leave VG floating.
     - An hv NMOS pulls VG to VSS in PD.
   * - gate_generator
     - A PD release stopped ngspice with "timestep too small". With d1 held
       at VDDH in PD, it stepped down on release and the 1 pF Miller
       capacitor drove the empty string top to -1.2 V.
     - PD opens the output stage at its source and holds d1 low, as at
       power-up.
   * - gate_generator
     - A 2u/0.5u PD switch in the output stage slowed the start-up at
       slow_cold from 13.2 to 14.5 us.
     - 8u/0.4u (13.2 us, release 14.2 us).
   * - ota1
     - dac2_ratio_error read 3.07 % at slow_cold in the CI run of commit
       d654261, against 3 %. The 5.5 uA common-mode tail of the 11u
       device raised the output common mode there, and with it the bias of
       the T-network's units, whose resistance follows their common mode.
     - A 10.5u tail for 5.25 uA, redrawn: -0.52 to +1.73 % over the three
       corners on the merged extraction, with int1_range 0.82 VFS and the
       OTA1 rows met at fast_hot (signoff sim).
   * - ota2
     - At the top level its common-mode loop had 48.6 deg at fast_hot and
       45.8 deg at ff, 1.08 V and 125 C, and 37.1 and 34.1 deg in HOLD. The
       5u/10u steering devices put 0.74 pF between the tail and vcm (59
       kohm, 3 pF), and the tail's capacitance and output conductance
       turned the input common mode, which follows the outputs through C2,
       into positive feedback against the CMFB. With the T-network floating
       in HOLD this gave right-half-plane poles. The rbg doublet near 50 kHz
       cost about 9 deg more.
     - 1u/2u steering devices (same W/L), a tail of two 40u/1u in series
       and 1 pF on bg: 59.0 deg or more in both modes at the three corners
       and four crossings (top-level harness, schematic).
   * - ota1
     - At the top level its common-mode loop had 53.7 deg at fast_hot and
       47.8 deg at ff, 1.08 V and 125 C, and 52.3 and 46.5 deg in HOLD
       (extracted). The cmc pole, the sense node's wiring (74 fF) and the
       bg doublet cost most of it.
     - The CMFB amplifier at three times its current with diodes three times
       as wide (same density, so the output common mode moved by 1 mV at
       most), a 6u/2u pair, the sense network placed beside the CMFB pair
       (36 fF of wiring) and 10 pF more on bg. Dropped on the way: a 2u/4u
       pair (the CMFB tail left saturation at ff, 1.08 V, 125 C), 5 or 7 um
       loads and diodes on cmc (+8 to +11 deg, but an output common mode of
       0.262 to 0.338 V over the corners against 0.278 to 0.305 V), a
       degenerated CMFB pair (worse in HOLD), a halved direct load path and
       a longer or stacked input tail (operating point lost or moved by up
       to 29 mV), rbg and rbc twice as long (fast_hot common mode 11 mV
       lower) and capacitors from cms to xp or sp (worse).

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
     - Whole-modulator runs stopped now and then with "timestep too small"
       at a clock edge, and which run stalled moved with small unrelated
       changes. ngspice breaks only at a pulse's corners and doubles the
       step along a straight ramp, so a step of 100 to 350 ps had to solve
       the clock buffers, the StrongArm's regeneration and the flop and DAC
       drivers at once, and Newton sometimes never recovered. VREFP, which
       ngspice named, was only the first unconverged node in its numbering.
       Reference decoupling, node shunts, a 1 ns maximum step and a smooth
       clock did not cure it.
     - The clock is a repeating PWL with a point every 0.1 ns along each
       1 ns edge and a few over the next 3 ns, which keeps the step short
       through every edge.
   * - half_scale, transfer
     - With the bandgap in the gate generator, the operating point at t = 0
       did not converge at slow_cold.
     - Every modulator run starts from zero (``uic``), as the supplies do,
       and the first 128 clocks (25 us) pass before the density is counted.
   * - linearity
     - The pair's DC sweep at the cold corners failed, because the operating
       point of the bandgap did not converge below 0 C.
     - The input is ramped in a transient that starts from zero at the
       corner's temperature. The ramp gives a k3 about 3 % larger than the
       DC sweep at typical, which is kept as the figure.
   * - half_scale, transfer
     - Every corner ran code 19, the typical part's code, so the slow and
       fast runs did not simulate the part that the trim makes.
     - The modulator runs are command benches that first search, at 27 C,
       the code that sets R1 to 75 kohm scaled by the corner's own C1, and
       print the code and the target.
   * - trim
     - The tone window ended before the ramp reached +0.25 V, because with
       the chained pair OTA1 parks near -0.53 V rather than -0.4 V.
     - The window allows 1 V of travel.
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
     - At the fast crossings (ff with wcs capacitors at 27 and 125 C, ff at
       125 C and 1.08 V) the seventh-order fit over the whole +-0.5 V ramp
       missed the sweep by 1.5e-4 of full current. At a fast part's low
       trimmed VG the pair bends near the ends more than the fit can follow.
       Its k3 would have given -89.9 dBc at ff, wcs and 125 C, where an FFT
       of the recorded sweep at 250 mV peak, run by hand, gives -81.6 dBc.
     - The fit keeps to +-0.45 V, where it follows the sweep and gives
       -81.5 dBc there.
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
   * - noise
     - ngspice's summary inoise_total overstates the band noise (6 % on an
       RC test whose answer is 4kTR, 11 % on the modulator).
     - Each device is integrated from its own density in the raw file.
   * - gate_startup
     - A start-up transient stopped with "timestep too small" in an npn13G2
       at VDDH near 1 V with a 100 ns maximum step.
     - The gate benches hold the step at 10 ns.
   * - gate_temperature
     - A DC sweep of temperature landed on wrong states of the reference.
     - Each temperature repeats a transient from a VDDH ramp.
   * - gate_loop
     - Trim sources set from a vector inside an AC result ran code 0 twice.
     - The bench starts at code 31 with its sources at VDD.
   * - faults
     - The planted fault that crosses ota1's Miller capacitors patches
       cells/ota1.sp, but ota1 is simulated from its drawing. The patched
       schematic then no longer matched the layout, the extracted netlist
       lost its inner net names, and ota1_loop stopped with ngspice exit code
       -11 instead of failing its phase margin.
     - The case stays in, listed as a miss in the pending list. The same
       fault on ota2, which is still simulated from its schematic, fails
       ota2_phase_margin (47 degrees at fast_hot).
   * - layout
     - Magic exits 0 after a script error, so a broken script left stale or
       missing GDS unnoticed.
     - make layout fails on an error in Magic's log or a missing GDS.
   * - layout
     - Magic's device check clamps cap_cmim to 30 um a side, so LVS saw
       30u units.
     - The units are made without that check, and the kit's MIM.g rule
       allows 50.5 um.
   * - layout
     - magic::gencell places a device by its bounding box, not its origin,
       so devices sat off the routing.
     - gencell_makecell with getcell at the origin.
   * - half_scale, model
     - At fast_hot the loop started only about 28 us after the supply ramp,
       because both OTAs hold most of their load gates behind 1 to 3 Mohm
       from the common-mode loop. The density window from clock 128 counted
       start-up clocks, and its first half read three counts low.
     - The window starts at clock 192 and the runs last 88 us. The slow
       start-up is listed in the pending list.
   * - model
     - The model bench searched the trim code in one libngspice session and
       then loaded the block runs' circuit in a second one in the same
       process, which ngspice refused at load.
     - The block runs search the code themselves and run first. The
       transistor run then starts as a batch ngspice beside the model.
   * - model
     - The first clip level fitted the integrator's slope over mid-swing, and
       at fast_hot it took in OTA1's slow recovery from its opposite limit,
       about 16 mV too high.
     - The slope is referred to its value near zero output.
   * - model
     - NumPy figures reached iverilog as np.float64(...) in its -P options.
       iverilog accepted that text without a word, so the DAC delays, k2, k3
       and the OTA bandwidths of the first model bench runs were not the
       measured ones, and the printed SNDR was wrong.
     - Every parameter is written as a plain number, and anything else fails
       the run.
   * - model
     - With the path delays of dac_step, the typical part at -40 C gave
       51 dB. The model moved each DAC level only at whole steps of 3.05 ns,
       so the 1.8 ns between the measured rise and fall of OTA1's path became
       a 3 ns pulse-width error at every DAC edge. Even 0.2 ns of difference
       between rise and fall costs about 4 dB.
     - The step that holds a DAC edge takes the old and new levels in
       proportion. The DAC keeps its own rise and fall from dac_step, and the
       rest of each path's delay is added to both edges, because OTA1 is
       linear over a step and the difference comes from the bench's state.
       The same part then gives 76.5 dB (one seed).
   * - dac_step
     - A first deck held the decision at one for four periods, which drove
       OTA2 past its linear range before the falling step.
     - The decision is one for a single period, and the bench inductors
       carry the currents of the other state.
   * - dac_step
     - The drawn int1_resistors has no terminal at its summing end, so a
       bench ammeter cannot read the DAC current there.
     - Each DAC current is read across the last unit of its network, and the
       offset of the two summing nodes while the OTAs ramp is added back
       through each network's output resistance in unit counts.
   * - bias_startup
     - A mean of the PD current over an untimed span reached the PD edge and
       read 0.35 uA for a block that draws 3 nA.
     - A time-weighted mean over 50 to 90 % of the PD interval.
   * - logic_flow
     - The first leakage parser read "Corner:" lines of the timing paths in
       the finish report as well as the power report's.
     - Only the report_power section is read.
   * - modulator benches
     - The first merged extraction lost every internal net name, because
       only ports were labelled, so ota1_loop injected into a new node
       (ngspice exit -11) and dac_step lost its probe. Metal left touching
       no device made nets of capacitors alone, and the operating point
       was singular. An OTA net named sub was taken for Magic's substrate
       and grounded.
     - The layout script labels internal nets (not as ports), nets of
       capacitors alone get 1 Tohm to ground, and only a sub net that the
       schematic lacks is grounded.
   * - noise (and the model benches that run it)
     - In the CI run of commit d654261 every operating point of the noise
       deck at -40 C ended in NaN, so the model at slow_cold and
       model_temperature at -40 C gave no figure. Newton from zero on both
       loops, the gate reference and the bias with its PD and start-up
       devices fails at 27 C and 125 C too, and each failed solver path
       took about 5 minutes, so a path stepping the temperature from 27 C
       was not reached within the bench's 20 minutes.
     - The deck first runs a 30 us power-up transient with the supplies
       ramped, and every node voltage of its last point seeds the operating
       point as a nodeset. Newton then converges in about 3 s, and the
       operating point is checked as before. 15 us was too short at
       slow_cold, where the gate reference settles 13.2 us after the ramp.
   * - model (its DAC-step block run)
     - In the CI run of commit ef9473a the fast_hot part's DAC-step
       transient stopped at its first step ("timestep too small" at vg) at
       the trimmed VG of 1.837743909671953 V, so the model at fast_hot gave
       no figure. The same deck ran at 1.8391 V, at 1.8377439097331933 V
       (a later run's VG) and with any other solver path.
     - The loop-bench decks that the model runs at the trimmed VG are tried
       again with option noopiter, then with rshunt, when ngspice fails;
       noopiter ran the failing deck.
   * - half_scale and the model bench at slow_cold
     - In the CI run of commit 55127cd both whole-modulator runs at
       slow_cold stopped at 1.86 us, during the supply ramp, with "timestep
       too small" in the gate reference's NPN. The CI run before it had run
       the same circuit, which Magic had written in another element order,
       and the stopped deck ran with rshunt, gmin, abstol or chgtol set.
       The figures of the other runs moved in their last digits between
       the two CI runs for the same reason.
     - tools/pex_netlist.py sorts and numbers each kind of element, so one
       layout gives one netlist. A whole-modulator run that stops is run
       once more with 1 Tohm from every node to ground.
   * - integrator_range, model_temperature at fast_hot and -40 C
     - In the CI run of commit be8ce83, with the extraction in its canonical
       order, the operating point of integrator_range failed at typical and
       slow_cold and that of the model's clip run at the fast part at -40 C
       (gmin and source stepping, then the transient fallback). The same
       decks had run in the CI run of commit ef9473a on the other element
       order. The operating points of these benches depend on the order in
       which ngspice meets the elements.
     - benches/model_clip.sp, which integrator_range includes and the
       model's clip run writes, solves no operating point. It powers up
       from zero with uic as the whole-modulator runs do: every source
       ramps over 2 us, the inputs stay balanced until 12 us, and each
       output's common mode is read over the last 0.5 us before the input
       parks. The ramps are read from the park on. signoff sim on the
       canonical extraction gave int1_range 1.121, 1.231 and 0.8214 VFS and
       int2_range 1.01, 1.055 and 0.9007 VFS (typical, slow_cold,
       fast_hot), the figures of the CI run of commit ef9473a, and
       model_temperature_fast_cold 73.86 dB against 73.81 dB then.
   * - model records
     - make model-records stopped at its overload runs, because the level
       runs now return HD3 beside SNDR and both peaks, and the overload
       limits took every value after SNDR.
     - The limits take the two peaks alone.
   * - gate_startup
     - signoff read pd_vddh_ua, 4.1e-5 uA at slow_cold, as a figure in
       the wrong unit and failed gate_pd_current in the CI run of commit
       d654261.
     - The bench lists pd_vddh_ua as printed in uA.
   * - ota1_loop, ota2_loop
     - Each OTA's common-mode loop was read as -v(output common mode)/
       v(cms) with a voltage injection alone, which leaves the sense
       network's division against the CMFB gate out, in an integrator with
       vcm through 1 kohm from 0.3 V, an ideal 5 uA reference and VG at
       2.05 V at every corner. It read 4 to 11 deg high, and the loops
       through vcm were not there at all.
     - Both loops of both OTAs at the top level, with the gate generator at
       the code of the DC search, the bias block and the vcm block.
       Double injection at the CMFB sense gate, converted by a replica of
       one sense branch, matched a series source at the gate to 0.01 deg on
       the schematic. A linear stand-in with a known loop gain checks the
       deck's algebra in the unit tests.
   * - ota1_loop, ota2_loop
     - HOLD's operating point from the normal mode's nodesets fell back to
       a transient at slow_cold, and the +1 FS operating point from a
       power-up with balanced sources failed at tt, 1.08 V and 125 C.
     - Each mode has its own power-up, which moves the references and the
       input to their DC levels in its last 0.6 us.
   * - dac_step
     - With the new OTA cells the first transient step after the operating
       point failed at slow_cold ("timestep too small" at vg).
     - 1 Tohm from every node to ground, as the other solver paths do.
   * - ota1_loop, ota2_loop
     - Under the planted crossed Miller capacitors both benches ran past
       signoff's 20 minutes at typical in the CI run of commit b1e4470, so
       neither fault was caught. The faulted OTA oscillates rail to rail,
       OTA1 at about 6 MHz from 5 us after the supply ramp, and the
       nodesets of the power-up's last point put Newton at one extreme of
       that swing. Every solver path then fell back to a transient, which
       ended with every bias off, or ran past its 10 minutes. From a
       settled guess the same operating point converged in 7 s.
     - A node that moves more than 10 mV over the last microsecond ahead of
       the power-up's level move, several periods of such an oscillation,
       is seeded at its mean over that microsecond; a settled node keeps its
       last value, so the fault-free runs seed as before (widest swing 0.8
       mV at typical). With ota2 faulted, ota2_loop then solves on the
       first path and misses ota2_phase_margin with 33.9, 17.1 and 52.3
       deg at typical, slow_cold and fast_hot. With ota1 faulted and
       extracted, ota1_loop misses it with 49.3 deg in HOLD at typical, but
       at slow_cold the OTA's output common mode sits near 0.12 V over the
       oscillation against 0.30 V at its operating point, and no path
       solves from those seeds (signoff sim on the patched copies). That
       fault is listed as not caught.

3. Figures that moved the wrong way
===================================

The figures below met their rows in the CI run of 2026-12-24 but were worse
than in the CI run of 2026-12-23. Each was read before it was accepted, and
the reason is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Row
     - 2026-12-23 to 2026-12-24
     - Reason
   * - ota1_phase_margin
     - 57.0 to 55.7 deg, fast_hot, hold mode (extracted)
     - The faster ota1 crosses at 6.5 MHz in hold mode with the 10 pF tester
       load, against 1.8 MHz before, and the Miller capacitors that keep the
       ff, wcs, 125 C crossover above 8 MHz set this margin. Normal mode
       gives 59.9 deg.
   * - ota1_cm_phase_margin
     - 60.3 deg at fast_hot to 57.8 deg at slow_cold
     - The same compensation capacitors close the common-mode loop, and the
       wider 4u/4u amplifier pair that holds the output common mode at ss,
       1.08 V and 125 C raises its gain.
   * - ota2_phase_margin
     - 67.5 to 64.0 deg, fast_hot
     - The T-network lowers OTA2's feedback factor from about 0.75 to 0.53,
       and the 0.47 pF Miller capacitors that restore the crossover leave
       less margin.
   * - total_power
     - 0.228 to 0.316 mW, typical
     - ota1 draws 167 uA for its faster loop, inside the 0.40 mW budget.
   * - model_sndr
     - 77.87 to 77.22 dB at typical (71.06 to 73.26 dB at slow_cold)
     - Both the model and its blocks changed between the runs: the model
       clips each integrator at its 10 % linear range rather than at half
       slope and carries each path's measured delay, and the blocks gained
       the T-network and both new OTAs. The two causes were not separated.
       The four seeds lie within 0.2 dB of each other.
   * - dac_switch_ratio
     - 0.68 to 0.74 %, slow_cold
     - DAC2 now has switches of its own, judged against the 41.8 kohm that
       the T presents, and its VREFP switch is now the worst.

4. Merged extraction against one device a finger
================================================

The landed design (commit 4fae596) was run by ``signoff sim`` on 2026-12-24
with its drawn cells from the merged extraction of ``make layout``, and every
figure was compared with the CI run of the same commit, which simulated
signoff's own extraction with one device a finger. The benches run were
half_scale at typical, and ota1_loop, dac_step, integrator_range, linearity,
noise, trim and model_temperature at the three corners. transfer and the
model bench were not run on the merged netlist. Every other figure agreed
to its last printed digit. The figures that moved further are listed in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 26 30 44

   * - Row
     - One device a finger, merged
     - Reason
   * - idle_run_length, and the integrator peaks of half_scale
     - 5 to 6 (limit 6), 0.378 to 0.414 VFS and 0.288 to 0.307 VFS, typical
     - The bitstream is chaotic, so a netlist with other time steps gives
       another bit pattern with the same density (0.750 in both). The peaks
       and the longest run follow the pattern.
   * - pair_hd3, pair_hd3_fast_cold, pair_hd3_slow_hot
     - -73.95 to -73.94, -74.44 to -74.46 and -78.43 to -78.47 dBc
     - The two dummies of int1_resistors merge into one device with M = 2,
       so the mismatch samples draw their numbers in another order.
   * - model_temperature
     - 78.47 to 78.07 and 73.82 to 73.43 dB (typical part at -40 and
       125 C), 73.90 to 73.41 dB (fast part at -40 C), 72.69 to 72.83 dB
       (slow part at 125 C)
     - The block runs that feed the model moved in their last digits (for
       example the OTA1 crossover from 8.86 to 8.85 MHz and the path delays
       by up to 0.2 ns). The model's SNDR moves by up to 0.5 dB for such
       changes, as it does between seeds (0.5 to 1.5 dB).

5. Figures that moved the wrong way with PD and the fast start
==============================================================

The figures below met their rows in the CI run of 2026-12-24 on commit
ef9473a but were worse than in the CI run of commit 694fdc3, before PD, the
start-up pulse, the exact bias law and the merged extraction. Each was read
before it was accepted, and each reason is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 26 30 44

   * - Row
     - 694fdc3 to ef9473a, where
     - Reason
   * - ota1_cm_phase_margin
     - 57.8 to 56.56 deg, slow_cold
     - OTA1's output devices grew to 24u/3u for its range at fast_hot (RV28)
       and its common-mode tail moved to its own ibias branch (RV33). The
       CI run of commit d654261 gave 55.66 deg with the 5.5 uA tail, and
       the 5.25 uA tail of the ratio fix gave back 0.9 deg.
   * - model_sndr at typical, model_temperature_typical at -40 C
     - 77.22 to 76.94 dB, and 78.47 to 77.24 dB
     - The block runs moved the right way at -40 C (int1's range 0.57 to
       0.61 V, its path delay 13.3 to 11.8 ns, OTA1's gain 72.9 to 73.9 dB),
       and the seeds moved both ways: 77.95 to 76.05 dB for seed 1 and
       77.55 to 78.21 dB for seed 4 against the merged run of the landed
       design. The pooled figure lies inside the four seeds' spread of 2.2
       dB.
   * - model_temperature_fast_cold, model_sndr_m1dbfs, and its stretch at slow_cold
     - 73.90 to 73.81 dB, 77.20 to 77.17 dB, 65.58 to 65.36 dB
     - The same seed spread, at less than a quarter of its size.
   * - transfer_typical
     - 0 to 0.0039 at -0.5 FS
     - One count of 256. The bit pattern is chaotic, and another netlist's
       time steps give another pattern with the same mean.
   * - pair_hd3, pair_hd3_fast_cold, pair_hd3_slow_hot, and the integrator1 pair
     - -73.95 to -73.88, -74.44 to -74.27, -78.43 to -78.39 and -73.86 to
       -73.85 dBc
     - The merged extraction draws the mismatch samples in another order
       (section 4), and the pair now sits on the VG of the new bias and
       OTA1. Ten samples give the worst of ten draws, which moves by about
       0.2 dB between draws.
   * - dac1_delay, dac2_delay
     - 2.68 to 2.71 ns, 2.67 to 2.69 ns, slow_cold
     - The DAC and its drivers are unchanged, while OTA1's new output stage
       and tail moved both integrators' operating points. The 0.03 ns was
       not traced further.
   * - quantizer_delay
     - 1.56 to 1.60 ns, slow_cold
     - PD puts a series NMOS in the quantizer's clock inverter and reset
       devices on its SR latch and master latch.
   * - logic_setup_slack
     - 74.30 to 74.24 ns
     - The kit's clock gate now sits in the clock path, and the flow placed
       and routed the changed logic anew.
   * - input_noise
     - 16.79 to 16.83, 16.55 to 16.57 and 17.19 to 17.26 uV (typical,
       slow_cold, fast_hot), CI runs of d654261 and ef9473a
     - OTA1's common-mode tail went from 5.5 to 5.25 uA in the same change
       as the noise deck's operating point from a power-up transient, and
       the two were not separated. The figure stays below the 17.58 uV of
       694fdc3.

6. Figures that moved with the clip deck's power-up start
=========================================================

The CI run of 2026-12-24 on commit 8fcd6aa ran the same circuits as the CI
run of commit be8ce83, with the clip deck started from a power-up transient
in place of an operating point. Every figure that both runs measured is
identical except model_sndr_m1dbfs_stretch at slow_cold, which rose from
64.41 to 65.52 dB. The rows below had no value in the run of be8ce83 and
are set against the CI run of commit ef9473a.

.. list-table::
   :header-rows: 1
   :widths: 26 30 44

   * - Row
     - ef9473a to 8fcd6aa
     - Reason
   * - int1_range, int2_range
     - identical at every corner (0.8214, 1.121, 1.231 and 0.9007, 1.01,
       1.055 VFS)
     - The ramps start from the same settled state: both common modes
       read 0.284 to 0.317 V at the end of the balanced input.
   * - model_temperature_fast_cold
     - 73.81 to 73.78 dB
     - The clip and range levels of the fast part at -40 C are the same to
       six digits. k2, the DAC offset and the T's ratio moved in their
       fifth digit or beyond, and the chaotic bitstream turns that into
       another draw of the four seeds (73.36 to 74.30 dB a seed). A
       ``signoff sim`` run of the same commit on the working tree gave
       73.86 dB with seeds of 73.46 to 74.58 dB.

7. Figures that moved with the mended common-mode loops
=======================================================

The CI run of 2026-12-25 on commit 36f1cf2 ran the mended OTAs (section 1)
with the loop benches at the top level (section 2). Its figures are set
against the CI run of commit 8fcd6aa in the table below; every other figure
that both runs measured is the same. "Not separated" means that no run of
its own took the change apart.

.. list-table::
   :header-rows: 1
   :widths: 26 30 44

   * - Row
     - 8fcd6aa to 36f1cf2
     - Reason
   * - ota1_gain, ota1_phase_margin, ota1_crossover
     - 68.48 to 64.78 dB and 60.0 to 57.8 deg at fast_hot; crossover
       11.03 to 8.83 MHz at slow_cold and 8.99 to 10.90 MHz at fast_hot
     - The bench changed. OTA1 now runs on the bias block's current at the
       corner (7.38 uA at fast_hot, 3.43 uA at slow_cold) in place of an
       ideal 5 uA, so the crossover follows the current, and at fast_hot
       the output resistance and the margin fall with it. The circuit
       change's own share was not separated.
   * - ota1_cm_phase_margin, ota2_cm_phase_margin
     - 56.56 to 58.69 deg (OTA1, slow_cold) and 65.01 to 61.16 deg (OTA2,
       fast_hot)
     - The old figures came from a single voltage injection, which read 4
       to 11 deg high (section 2); the new ones are exact double-injection
       figures of the mended loops.
   * - ota2_phase_margin, ota2_crossover
     - 64.02 to 59.54 deg at fast_hot; crossover 9.55 to 11.61 MHz at
       fast_hot and 18.88 to 10.91 MHz at slow_cold
     - The same change of bench: OTA2 on 7.38 uA crosses higher at fast_hot
       and keeps less margin, and on 3.43 uA at slow_cold crosses lower.
       Not separated from the circuit change.
   * - int1_range
     - 0.8214 to 0.8132 VFS at fast_hot
     - Harness runs of the OTA1 steps before the CI run gave 0.8205 with
       the 6u/2u CMFB pair, 0.8173 with the CMFB amplifier at three times
       its current and 0.8132 with the 10 pF on bg. How each step takes
       from the range was not analysed. The row holds.
   * - loop_settling, pd_release_settling
     - 3.41 to 4.12 us and 3.91 to 8.14 us at slow_cold, 4.02 to 4.64 us
       after a PD release at typical
     - OTA1's load gates now sit on 10 pF behind the 190 kohm tie, a time
       constant near 2 us that is longer with the slow_cold resistors, and
       the common mode follows bg after SU releases it. Not separated by a
       run of its own; both rows hold within their 10 us.
   * - idle_run_length
     - 8 to 10 at slow_cold
     - The change of either OTA moves it. half_scale at slow_cold by
       ``signoff sim`` on 2026-12-25 gave 8 (peaks 0.60 and 0.55 VFS) at
       commit 97b7a3f, 10 (0.67, 0.63 VFS) with the mended ota1 and the old
       ota2, 10 (0.68, 0.68 VFS) with the old ota1 and the mended ota2, and
       10 (0.68, 0.69 VFS) at commit 36f1cf2, as in the CI run. The runs of
       10 come in bursts when both integrators swing out; the model with the
       new block runs still gives 7. The pattern at +0.5 FS at the cold end
       of k is this sensitive to small changes of either OTA, and the
       binding common-mode rows that the change mends come first. The row
       stays open, with its new figure.
   * - total_power
     - 0.291 to 0.303 mW at typical
     - OTA1's CMFB amplifier draws 15.75 uA in place of 5.25 uA, 12.6 uW
       more at 1.2 V.
   * - input_noise
     - 16.83 to 16.86, 16.57 to 16.60 and 17.26 to 17.28 uV
     - Not separated; the CMFB amplifier's devices are the new noise
       sources of the change.
   * - pd_current, pd_current_stretch
     - 0.0017 to 0.0055 uA at slow_cold, 1.76 to 1.78 uA at fast_hot
       (0.036 to 0.033 uA at typical)
     - Not separated; OTA1's CMFB devices are three times wider.
   * - dac2_ratio_error
     - -0.05 to -0.56 % at typical and -0.52 to -0.87 % at fast_hot (+1.73
       to +1.15 % at slow_cold)
     - Not separated. The row holds.
   * - model_sndr, model_temperature rows, model_sndr_m1dbfs_stretch
     - 75.72 to 75.59 dB at fast_hot; 73.73 to 73.33 and 77.87 to 77.23 dB
       for the typical part at 125 and -40 C; 73.08 to 72.94 dB for the
       slow part at 125 C; 65.52 to 64.79 dB at -1 dBFS at slow_cold
     - The block runs that set the model moved a little (path delays of
       integrator 1 by 0.3 ns, OTA2's loop unity gain at slow_cold from
       20.3 to 19.6 MHz), and the chaotic bitstream turns that into another
       draw of the four seeds, which spread by about 1 dB at each corner.
       Every gating row holds.
   * - pair_hd3
     - -73.88 to -73.83 dBc (linearity) and -73.85 to -73.94 dBc
       (integrator1's pair_linearity), slow_cold
     - Not analysed. Both benches hold only int1_resistors and the gate
       generator, which did not change. The rows hold.
