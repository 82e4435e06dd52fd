.param code = 16
.csparam stop_time = 76e-6
.include benches/modulator.sp
