* k3_sweep: balanced input pair against a fixed gate voltage
* ============================================================================
* k3_sweep.sp              input pair swept at a fixed VG
* ============================================================================
* tools/k3_sweep.py sets vgate and sweeps vdiff. Alone the deck sweeps once
* at 2.05 V.

.include ../cells/int1_resistors.sp

* gate, common mode and DAC ends
vgate   vg     0  2.05
vcm     cm     0  0.3
vdacp   dacp   0  0.3
vdacn   dacn   0  0.3

* differential input, inp = 0.3 + vd/2 and inn = 0.3 - vd/2
vdiff   diff   0  0
einp    inp    cm  diff 0  0.5
einn    inn    cm  diff 0 -0.5

* summing nodes held at 0.3 V, their currents read
vsump   sump   0  0.3
vsumn   sumn   0  0.3

xpair   inp inn dacp dacn sump sumn vg 0 int1_resistors

.dc vdiff -0.5 0.5 0.01
.end
