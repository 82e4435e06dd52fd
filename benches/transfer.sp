transfer: modulator density at one DC level of the staircase
* ============================================================================
* transfer.sp              modulator at the row's DC level
* ============================================================================
* dc_fs comes from the row's at points.

.include benches/modulator_bench.inc
.end
