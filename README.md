# Subrail telemetry modulator

A telemetry ADC hard macro for power-management chips on IHP SG13G2. It is a
second-order continuous-time delta-sigma modulator that digitises a
differential current-sense or rail-sense voltage of up to 500 mV peak over a
20 kHz band at a 5.12 MHz clock (OSR 128). Both integrators are balanced
passive-triode MOSFET-C integrators: their input, DAC and zero resistors are
chains of one sg13_hv_nmos unit device held in triode by one gate voltage VG,
which a 5-bit trim selects from an rppd string held by a bandgap loop, so VG
follows neither VDDH nor temperature. Every block is a hand-written SPICE
subcircuit in `cells/`, simulated on transistors in ngspice. The first
integrator's OTA, triode chains and capacitors are also drawn, by a Magic
script in `layout/`, and the modulator benches simulate them extracted.

```
VDDH -- bandgap loop -- rppd string -- 5-bit tree --------------------------- VG (every triode gate)
                                           ^ TRIM[4:0] through level shifters
INP/INN -- R1 chains --+-- OTA1 --+-- R2 chains --+-- OTA2 --+--> StrongArm --> NOR SR --> DFF (fall) --> BS
                       |   C1     |               |  Rz + C2 |     (CLK rise)
VREFP/N -- Rdac1 ------+          |  Rdac2 T -----+          |
    ^ switches <------------------+--------------------------+-------- Q, HOLD opens every switch
                                  +-- test switches --> ATP/ATN (HOLD = 1)
bias: beta multiplier with start-up          vcm: rppd midpoint of VREFP and VREFN
```

## Results

The table below holds every row of the modulator configuration as the CI run
of 2026-12-25 on a clean clone of commit 36f1cf2 measured it (`signoff run
signoff/modulator.toml`, from `.ci/run` with an empty HOME). The first
integrator's three drawn cells (int1_resistors, int1_capacitors, ota1) are
simulated in every modulator bench from the merged extraction that `make
layout` writes, and the other blocks from their schematics with junction
areas and estimated wire loads. The rows of the drawn first integrator's own
configuration come from the same run, on the same extraction. The model rows
come from the real-number model with the parameters of that run's block
runs, and the logic rows from the RTL in Icarus and the routed logic. Rows
marked open or listed are in `signoff/pending`. The run ended SIGNOFF OPEN
for the modulator, with idle_run_length, gate_step and the ota1 fault open,
and SIGNOFF PASS for integrator1. The OTA rows come from both integrators
at the top level, each OTA on the bias block's current and VG at the
corner's trimmed code, with the common-mode loops broken by double
injection at the CMFB sense gate. The figures that moved against the CI run
of commit 8fcd6aa are set out in the failure log (Design failures,
section 7).

| Row (bench) | Limit | Worst figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| density_half_scale (half_scale, clocks 128 to 383) | 0.735 to 0.765 | 0.7539 (0.7500 typical and fast_hot) | slow_cold | extracted first integrator | met |
| transfer_typical (transfer) | at most 0.015 | 0 at -0.5, -0.25 and +0.25 FS | typical | extracted first integrator | met |
| total_power (half_scale) | at most 0.7 mW | 0.303 mW | typical | extracted first integrator | met |
| pair_hd3 (linearity, 10 samples) | at most -72 dBc | -73.83 dBc (-87.15 dBc best) | slow_cold | extracted pair | met |
| ota1_gain (ota1_loop, worse of normal and hold) | at least 60 dB | 64.78 dB (73.33 typical, 74.76 slow_cold) | fast_hot | extracted ota1 | met |
| ota1_phase_margin | at least 55 deg | 57.83 deg in HOLD (66.9 typical) | fast_hot | extracted ota1 | met |
| ota1_cm_phase_margin | at least 55 deg | 58.69 deg in HOLD (61.04 typical, 61.64 fast_hot) | slow_cold | extracted ota1 | met |
| ota1_cm_hot_low_supply (ota1_loop, project, 1.08 V, 125 C) | at least 55 deg | 56.0 deg in HOLD (56.71 tt, 57.09 ss) | ff | extracted ota1 | met |
| ota2_gain (ota2_loop, worse of normal and hold) | at least 60 dB | 64.14 dB (69.06 typical) | fast_hot | schematic | met |
| ota2_phase_margin | at least 55 deg | 59.54 deg (77.29 typical) | fast_hot | schematic | met |
| ota2_cm_phase_margin | at least 55 deg | 61.16 deg in HOLD (66.78 typical) | fast_hot | schematic | met |
| ota2_cm_hot_low_supply (ota2_loop, project, 1.08 V, 125 C) | at least 55 deg | 59.06 deg in HOLD (62.85 tt, 65.71 ss) | ff | schematic | met |
| bias_startup_current (bias_startup) | at least 1 uA | 3.43 uA | slow_cold | schematic | met |
| bias_startup_settle | at most 20 us | 2.32 us | slow_cold | schematic | met |
| ugf_after_trim (trim) | -3 to +3 % | +1.34 % (+0.83 typical, +0.46 fast_hot) | slow_cold | extracted first integrator | met |
| input_noise (noise, 125 C, zero input; a DC input adds the triode resistors' flicker noise, not included) | at most 20 uV | 17.28 uV (16.60 to 17.28) | fast_hot | extracted first integrator | met |
| model_sndr (model, four seeds pooled) | at least 70 dB | 73.68 dB (77.35 typical, 75.59 fast_hot) | slow_cold | model | met |
| model_sndr_stretch (printed, gates nothing) | at least 76 dB | 73.68 dB (75.59 fast_hot) | slow_cold | model | missed at slow_cold and fast_hot, listed |
| model_agreement (model) | -0.01 to +0.01 | +0.0039 at typical, 0 at slow_cold and fast_hot | | model against extracted first integrator | met |
| logic_bench_failures (logic_bench) | 0 | 0 | | RTL and model in Icarus | met |
| logic_reset_unknowns (logic_reset) | 0 | 0 | | RTL in Icarus | met |
| logic_setup_slack (logic_flow) | at least 0 | 74.24 ns | slow Liberty, 5 % derate | routed logic | met |
| logic_hold_slack (logic_flow) | at least 0 | 0.120 ns | fast Liberty, 5 % derate | routed logic | met |
| logic_derate (logic_flow) | at least 5 % | 5 % | | routed logic | met |
| logic_route_violations (logic_flow) | 0 | 0 | | routed logic | met |
| pair_hd3_fast_cold (project, 10 samples) | at most -72 dBc | -74.84 dBc | fast_hot part at -40 C | extracted pair | met |
| pair_hd3_slow_hot (project, 10 samples) | at most -72 dBc | -78.41 dBc | slow_cold part at 125 C | extracted pair | met |
| ota1_crossover (project) | at least 7.7 MHz | 8.83 MHz (10.13 typical, 10.90 fast_hot) | slow_cold | extracted ota1 | met |
| ota2_crossover (project) | at least 7.7 MHz | 10.91 MHz (12.21 typical, 11.61 fast_hot) | slow_cold | schematic | met |
| ota2_hot_network_crossover, _phase_margin (project) | at least 7.7 MHz, 55 deg | 9.84 MHz (ss), 59.54 deg (ff) | each corner's process at 125 C | schematic | met |
| dac1_delay, dac2_delay (dac_step, project) | at most 10 ns | 2.71 ns, 2.69 ns | slow_cold | extracted first integrator | met |
| dac2_ratio_error (dac_step, project) | -3 to +3 % | +1.15 % (-0.56 typical, -0.87 fast_hot) | slow_cold | schematic T | met |
| int1_range (integrator_range, project) | at least 0.8 VFS | 0.813 VFS (1.10 typical, 1.21 slow_cold) | fast_hot | extracted ota1 | met |
| int2_range (integrator_range, project) | at least 0.8 VFS | 0.93 VFS (1.04 typical, 1.08 slow_cold) | fast_hot | schematic | met |
| loop_settling (half_scale, project) | at most 10 us | 7.29 us (3.08 typical, 4.12 slow_cold) | fast_hot | extracted first integrator | met |
| pd_release_settling (model, project) | at most 10 us | 8.14 us (4.64 typical, 6.77 fast_hot) | slow_cold | extracted first integrator | met |
| idle_run_length (half_scale, project) | at most 6 | 10 (5 typical and fast_hot) | slow_cold | extracted first integrator | open |
| model_temperature_typical (project) | at least 70 dB | 73.33 dB at 125 C (77.23 at -40 C) | typical part | model | met |
| model_temperature_fast_cold (project) | at least 70 dB | 73.82 dB | fast_hot part at -40 C | model | met |
| model_temperature_slow_hot (project) | at least 70 dB | 72.94 dB | slow_cold part at 125 C | model | met |
| model_sndr_m1dbfs (project) | at least 70 dB | 77.67 dB at -1 dBFS | typical | model | met |
| model_sndr_m1dbfs_stretch (printed, gates nothing) | at least 70 dB | 64.79 dB (79.87 fast_hot) | slow_cold | model | missed at slow_cold, listed |
| quantizer_decisions (project) | 0 | 0 | every corner | schematic | met |
| quantizer_delay (project) | at most 20 ns | 1.60 ns | slow_cold | schematic | met |
| dac_switch_ratio (project) | at most 1 % | 0.74 % | slow_cold | schematic | met |
| trim_vddh_shift (project) | -1.5 to +1.5 % | -0.0008 % | fast_hot | extracted first integrator | met |
| gate_step (project) | at most 2 % | 2.10 % (1.86 typical) | slow_cold | schematic | open, three attempts |
| gate_monotonic (project) | 1 | 1 | every corner | schematic | met |
| gate_vddh_current (project) | at most 15 uA | 8.95 uA | fast_hot | schematic | met |
| gate_vddh_shift (project) | at most 0.2 % | 0.035 % | fast_hot | schematic | met |
| gate_temperature_drift (project) | at most 1 % | 0.28 % | slow_cold | schematic | met |
| gate_startup_vg (project) | 1.95 to 2.10 V | 2.009 to 2.023 V | every corner | schematic | met |
| gate_startup_settle (project) | at most 20 us | 13.2 us | slow_cold | schematic | met |
| gate_phase_margin (project) | at least 55 deg | 67.8 deg | slow_cold | schematic | met |
| bias_current (bias_startup, project) | 3.3 to 7.9 uA | 3.43 to 7.38 uA (5.00 typical) | slow_cold, fast_hot | schematic | met |
| bias_current_temperature (project) | 3.3 to 7.9 uA | 3.43 to 7.38 uA (3.93 to 6.53 typical part) | slow_cold part at -40 C, fast_hot part at 125 C | schematic | met |
| bias_start, bias_release (project) | at most 3 us | 2.32 us, 2.22 us | slow_cold | schematic | met |
| bias_pulse, bias_pulse_max (project) | at least 1.5 us, at most 6 us | 2.92 us (fast_hot), 4.84 us (slow_cold) | | schematic | met |
| gate_release_settle (gate_startup, project) | at most 15 us | 14.2 us (12.3 typical, 9.1 fast_hot) | slow_cold | schematic | met |
| gate_pd_current (gate_startup, project) | at most 0.2 uA | 0.00004 uA | typical | schematic | met |
| pd_current (pd, project) | at most 1 uA | 0.033 uA | typical | extracted first integrator | met |
| pd_current_stretch (pd, printed, gates nothing) | at most 1 uA | 1.78 uA (0.0055 slow_cold) | fast_hot | extracted first integrator | missed at fast_hot, listed |
| integrator1: drc, lvs | 0 errors, match | 0, all three cells match | | layout | met |
| integrator1: pair_hd3 (pair_linearity, 10 samples) | at most -72 dBc | -73.94 dBc (-87.35 dBc best) | slow_cold | extracted pair | met |

The noise figure is an estimate from `.noise`, because ngspice has no
periodic noise analysis and its devices are silent in transient. The planted
faults are a layout fault in the integrator1 configuration (half of an R1
chain on the wrong summing node), which LVS catches, crossed Miller
capacitors in ota1 and in ota2, which ota1_phase_margin and
ota2_phase_margin are to catch (the ota1 patch crosses the drawing too,
because ota1 is simulated extracted), one of the twelve PMOS devices of a DAC1
reference switch, which moves the DAC gain and offset that the model takes
and which dac_switch_ratio catches, a shunt of one unit where the Rdac2
T-network has two, which dac2_ratio_error catches, and a comb register of
the decimator one bit short, which logic_bench catches. Five were caught in
the CI run. With ota1's capacitors crossed, ota1_loop missed its phase
margin at typical and fast_hot but found no operating point at slow_cold,
where the faulted OTA oscillates through its power-up, so that fault is
listed as not caught. The datasheet (`doc/datasheet.rst`) gives the block figures
at every corner, the crossings record (`doc/crossings.rst`) the runs at the
crossings of the ranges and with mismatch, and the pending list the open
items with their best figures.

## Use

The make targets are listed in the table below.

| Target | Does |
|---|---|
| `make run` | the whole modulator at the typical corner, printing its density, power and integrator peaks |
| `make bench BENCH=ota1_loop CORNER=slow_cold` | one bench at one corner |
| `make test` | the unit tests, then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make layout` | the drawn first-integrator cells into `build/gds` (every bench target runs it first) |
| `make layout-png` | the datasheet pictures of the drawn cells |
| `make delay-sweep` | model SNDR against the loop's total delay at both ends of k, and the choice of Rz, into `doc/records/delay_sweep.txt` |
| `make unit-sweep` | k3 of the input pair against the unit's length at the cold ends of VG, into `doc/records/unit_sweep.rst` |
| `make k3-sweep` | k3 of the input pair over VG, corner and temperature, into `doc/records/k3_sweep.rst` |
| `make crossings` | each block's shortest bench at eight crossings of the ranges, into `doc/records/crossings.txt` |
| `make mismatch` | half_scale at typical with five mismatch samples, into `doc/records/mismatch.txt` |
| `make model-bench` | the model bench at the three corners, into `doc/records/model_bench.txt` |
| `make model-records` | the model's long sweeps with those parameters (SNDR against level and k, DC transfer, overload), into `doc/records/model_records.txt` |
| `make logic` | the logic bench and the reset test in Icarus, into `build/logic`, without signoff |
| `make flow` | the logic through the stock OpenROAD flow in `build/flow`, printing its slack, derate and route violations |
| `make logic-png` | the flow, then the datasheet picture of the routed logic |

CI runs `.ci/run`, which installs what it uses and calls `make test`. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the pending list.

The project needs the `signoff` command, which is installed on the machine and
not part of this repository. It also needs ngspice with libngspice, Magic,
Icarus Verilog (iverilog and vvp), the IHP SG13G2 PDK under `$PDK_ROOT`, and
Python 3 with NumPy, pytest and the klayout module. `tools/plots.py` needs
matplotlib, and `python3 tools/plots.py records` redraws the plots of the
records. The logic flow needs the OpenROAD flow scripts at `$FLOW_HOME`,
with Yosys, OpenROAD and KLayout.

The CI run of the results table, on a clean clone of commit 36f1cf2 of
2026-12-25, took 4196 s on eight cores against the aim of 30 minutes. Its
spec group took 2934 s and its faults group 1240 s, whose last runs to end
were the OTA loop benches with the planted crossed Miller capacitors, each
with two power-ups of an oscillating circuit at each corner. The CI run of
commit 8fcd6aa took 2892 s, with a spec group of 2792 s; the nine
whole-modulator runs of 76 to 88 us (half_scale, transfer and the model
bench's transistor run) took 20.0 to 24.5 minutes each of ngspice analysis
there. The pending list records the time.

Each drawn cell is simulated from the project's own extraction. `make
layout` reads each cell's GDS into Magic, flattens it, extracts
capacitance only and writes it with parallel fingers of equal length
merged into one device (`tools/pex_netlist.py` gives the netlist the
schematic's name and port order). The layout script labels internal nets,
so the benches' probes keep their names. A typical half_scale run of the
landed design (commit 4fae596) was profiled with `tools/profile_run.py` on
both netlists, with other runs sharing the machine. The results are given
in the table below, and `doc/records/profile.txt` holds them.

| Netlist of the drawn cells | Device instances (MOS) | Accepted steps a clock | Rejected steps a clock | Seconds a clock | Share loading models |
|---|---|---|---|---|---|
| one device a finger, as signoff extracts | 728 (524) | 330.7 | 44.3 | 3.77 | 83 % |
| merged fingers, as `make layout` extracts | 518 (314) | 330.3 | 44.1 | 2.32 | 80 % |

The time steps are the same, and each step costs 38 % less. A 4 ns
maximum step in place of 2 ns saved 9 % of an earlier run and was not
adopted, because the stalls that the clock's breakpoints cured came from
steps that grew across the edges.

## Layout of the repository

The folders are listed in the table below.

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top level `modulator.sp` |
| `layout/` | the Magic script that draws the first integrator's cells |
| `model/` | the real-number SystemVerilog model of the loop and its run wrapper |
| `logic/` | the SystemVerilog logic (synchronisers and sinc3 decimator), its bench and its reset test |
| `flow/` | settings, constraints and hooks of the stock OpenROAD flow for the logic |
| `benches/` | ngspice decks of the sign-off benches and of the command benches |
| `subrail/` | measurement code, the tester's trim procedure and the command benches |
| `tests/` | pytest tests and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tools/` | the gate-string taper, the k3 sweep, the crossing runs, the EXTBlock fix for rppd and the datasheet plots |
| `doc/` | datasheet, crossings, design review, failure log and the generated records in `doc/records/` |
