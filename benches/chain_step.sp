chain_step: delay of the Rdac2 chain to a DAC2 step
* ============================================================================
* chain_step.sp            Rdac2 chain delay to a DAC2 step
* ============================================================================
* The summing nodes are held at 0.3 V, as the OTA's virtual ground would hold
* them, so the delay is the chain's own distributed RC.

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

* VG of the typical part after trim, as in the loop benches
vgate  gsrc  0  dc 2.05
rgate  gsrc  vg    1k
vsump  sump  0  dc 0.3
vsumn  sumn  0  dc 0.3
vinp   inp   0  dc 0.3
vinn   inn   0  dc 0.3
vzp    zp    0  dc 0.3
vzn    zn    0  dc 0.3

* DAC2 step from the common mode to full swing through the switch's 100 ohm
vdacp  dacpsrc 0  dc 0.3 pwl(0 0.3 100n 0.3 101n 0.55)
vdacn  dacnsrc 0  dc 0.3 pwl(0 0.3 100n 0.3 101n 0.05)
rdacp  dacpsrc dacp 100
rdacn  dacnsrc dacn 100

xdut inp inn dacp dacn sump sumn zp zn vg 0 int2_resistors

* ----------------------------------------------------------------------------
* Delay to half and to 90 % of the final current
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 0.2n 800n
let step = i(vsump) - i(vsumn)
let final = step[length(step) - 1]
let half_level = final * 0.5
let ninety_level = final * 0.9
meas tran half   when step=$&half_level cross=1
meas tran ninety when step=$&ninety_level cross=1
let delay_half_ns = (half - 101n) * 1e9
let delay_ninety_ns = (ninety - 101n) * 1e9
echo "delay_half_ns = $&delay_half_ns"
echo "delay_ninety_ns = $&delay_ninety_ns"
.endc

.end
