integrator_range: linear output range of both integrators
* ============================================================================
* integrator_range.sp      linear output range of both integrators
* ============================================================================
* VG of the typical part after trim. Each ramp lasts 16 us, so both outputs
* cross more than the 1.6 V of a full swing at the slowest time constant of
* any corner.

.param gate = 2.05 drive1 = 0.25 drive2 = 0.125 park = 8u ramp = 16u
.include model_clip.sp
