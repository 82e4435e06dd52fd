half_scale: modulator density and power at +0.5 full scale
* ============================================================================
* half_scale.sp            modulator at +0.5 full scale
* ============================================================================

.param dc_fs = 0.5
.include benches/modulator_bench.inc
.end
