# Subrail telemetry modulator

A telemetry ADC hard macro for power-management chips on IHP SG13G2. It is a
second-order continuous-time delta-sigma modulator that digitises a
differential current-sense or rail-sense voltage of up to 500 mV peak over a
20 kHz band at a 5.12 MHz clock (OSR 128). Both integrators are balanced
passive-triode MOSFET-C integrators: their input, DAC and zero resistors are
sg13_hv_nmos devices held in triode by one gate voltage VG, which a 5-bit
trim selects from an rppd string on the 3.3 V rail. Every block is a
hand-written SPICE subcircuit in `cells/`, simulated on transistors in
ngspice.

```
          VDDH -- rppd string -- 5-bit tree ------------------------------ VG (every triode gate)
                                     ^ TRIM[4:0] through level shifters
INP/INN -- R1 pair --+-- OTA1 --+-- R2 pair --+-- OTA2 --+--> StrongArm --> NOR SR --> DFF (fall) --> BS
                     |   C1     |             |  Rz + C2 |     (CLK rise)
VREFP/N -- DAC1 R ---+          |  DAC2 R ----+          |
    ^ switches <----------------+------------------------+------------ Q, HOLD opens every switch
                                +-- test switches --> ATP/ATN (HOLD = 1)
bias: beta multiplier with start-up          vcm: rppd midpoint of VREFP and VREFN
```

## Results

The table below holds every row of the sign-off configuration as a CI run
of 2026-12-22 (`signoff run signoff/modulator.toml`, 980 s) measured it.
Whole-modulator runs can stop with "timestep too small" at a clock edge, so a
CI run can fail on a stalled simulation (see the failure log). Every
figure comes from the schematic with junction areas and estimated wire loads.
No layout is drawn and no model is built yet, so no figure comes from an
extracted layout or from the model. Rows marked open are in `signoff/pending`.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| density_half_scale (half_scale) | 0.735 to 0.765 | 0.7461 typical, 0.7578 slow_cold, 0.7500 fast_hot | every corner | met |
| transfer_typical (transfer) | at most 0.015 | 0.0039 | typical, -0.5 FS | met |
| total_power (half_scale) | at most 0.7 mW | 0.239 mW | typical | met |
| pair_hd3 (linearity, 10 samples) | at most -72 dBc | -65.6 dBc (-68.1 typical, -71.5 fast_hot) | slow_cold | open |
| ota1_gain (ota1_loop) | at least 60 dB | 51.7 dB (61.8 typical, 62.1 slow_cold) | fast_hot | open |
| ota1_phase_margin | at least 55 deg | 59.2 deg | fast_hot, hold mode | met |
| ota1_cm_phase_margin | at least 55 deg | 68.6 deg | fast_hot | met |
| ota2_gain (ota2_loop) | at least 60 dB | 53.2 dB (61.4 typical, 63.0 slow_cold) | fast_hot | open |
| ota2_phase_margin | at least 55 deg | 63.4 deg | slow_cold | met |
| ota2_cm_phase_margin | at least 55 deg | 99.3 deg | fast_hot | met |
| bias_startup_current | at least 1 uA | 3.15 uA | slow_cold | met |
| bias_startup_settle | at most 20 us | 7.99 us | slow_cold | met |
| ugf_after_trim (trim) | -3 to +3 % | +1.35 % (range -0.97 to +1.35) | typical | met |
| input_noise (noise, 125 C) | at most 20 uV | 43.7 uV at typical, 42.1 uV at fast_hot, no operating point at slow_cold | all | open |
| model_sndr, model_agreement | 70 dB, 0.01 | not built | | open |
| logic rows | | not built | | open |
| quantizer_decisions (project) | 0 | 0 | every corner | met |
| quantizer_delay (project) | at most 20 ns | 1.56 ns | slow_cold | met |
| dac_switch_ratio (project) | at most 1 % | 0.68 % | slow_cold | met |
| gate_step (project) | at most 2 % | 3.88 % (2.43 % at typical) | slow_cold | open |
| gate_monotonic (project) | 1 | 1 | every corner | met |
| gate_vddh_current (project) | at most 15 uA | 13.1 uA | fast_hot | met |

The noise figure is an estimate from `.noise`, because ngspice has no
periodic noise analysis and its devices are silent in transient. The planted
fault (crossed Miller capacitors in ota1) is caught by ota1_phase_margin.

## Use

`make run` simulates the whole modulator at the typical corner and prints its
bitstream density and power. `make bench BENCH=ota1_loop CORNER=slow_cold`
runs one bench at one corner. `make test` runs the unit tests and then
`signoff run` on every configuration in `signoff/`, and prints the pending
list. CI runs `.ci/run`, which installs what it uses and calls `make test`.

The project needs the `signoff` command, which is installed on the machine and
not part of this repository. It also needs ngspice with libngspice, the
IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest, and
matplotlib for `tools/plots.py`. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is on the pending
list.

One whole-modulator run (384 clocks at one corner) takes about 13 minutes on
one core, and it is the longest run of the configuration. A whole CI run takes
16 to 20 minutes on eight cores.

## Layout of the repository

The folders are listed in the table below.

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top level `modulator.sp` |
| `benches/` | ngspice decks of the sign-off benches |
| `subrail/` | measurement code, the tester's trim procedure and the command benches |
| `tests/` | pytest tests and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tools/` | the gate-string taper and the datasheet plots |
| `doc/` | datasheet, design review and failure log |
