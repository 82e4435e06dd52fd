* pair_linearity: extracted input pair on a bench gate source
* ============================================================================
* pair_linearity.sp        input pair alone with a C1 replica
* ============================================================================
* subrail/pair_linearity.py sets vgate for the target resistance at 27 C and
* sweeps vdiff at the corner. Alone the deck solves one operating point.

* ----------------------------------------------------------------------------
* Gate, common mode and DAC ends
* ----------------------------------------------------------------------------
vgate   vg     0  2.2
vcm     cm     0  0.3
vdacp   dacp   0  0.3
vdacn   dacn   0  0.3

* ----------------------------------------------------------------------------
* Differential input, inp = 0.3 + vd/2 and inn = 0.3 - vd/2
* ----------------------------------------------------------------------------
vdiff   diff   0  0
einp    inp    cm  diff 0  0.5
einn    inn    cm  diff 0 -0.5

* summing nodes held at 0.3 V, their currents read
vsump   sump   0  0.3
vsumn   sumn   0  0.3

xpair   inp inn dacp dacn sump sumn vg 0 int1_resistors

* ----------------------------------------------------------------------------
* C1 replica, the four units of one side, read by an AC run
* ----------------------------------------------------------------------------
vcap    capacitor 0 dc 0 ac 1
xc1     capacitor 0 cap_cmim w=50.5u l=50.5u
xc2     capacitor 0 cap_cmim w=50.5u l=50.5u
xc3     capacitor 0 cap_cmim w=50.5u l=50.5u
xc4     capacitor 0 cap_cmim w=50.5u l=50.5u

.op
.end
