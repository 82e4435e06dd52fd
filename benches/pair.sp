* pair: first-integrator input pair on its gate generator
* ============================================================================
* pair.sp                  trimmed input pair with a C1 replica
* ============================================================================
* The trim code search and the linearity sweep drive this deck from Python.
* Alone it solves one operating point at code 16.

* ----------------------------------------------------------------------------
* Supplies and common mode
* ----------------------------------------------------------------------------
vvddh   vddh   0  dc {vddh} pwl(0 0 5u {vddh})
vvdd    vdd    0  {vdd}
vcm     cm     0  0.3
vdacp   dacp   0  0.3
vdacn   dacn   0  0.3

* ----------------------------------------------------------------------------
* Differential input, inp = 0.3 + vd/2 and inn = 0.3 - vd/2
* ----------------------------------------------------------------------------
* The linearity sweep is a slow transient ramp, because a fresh operating
* point of the bandgap at -40 C does not always converge.
vdiff   diff   0  dc 0 pwl(0 -0.5 30u -0.5 130u 0.5)
einp    inp    cm  diff 0  0.5
einn    inn    cm  diff 0 -0.5

* summing nodes held at 0.3 V, their currents read
vsump   sump   0  0.3
vsumn   sumn   0  0.3

* ----------------------------------------------------------------------------
* Trim code through 1 kohm
* ----------------------------------------------------------------------------
vtrim4  drive4 0  {vdd}
vtrim3  drive3 0  0
vtrim2  drive2 0  0
vtrim1  drive1 0  0
vtrim0  drive0 0  0
rtrim4  drive4 trim4 1k
rtrim3  drive3 trim3 1k
rtrim2  drive2 trim2 1k
rtrim1  drive1 trim1 1k
rtrim0  drive0 trim0 1k

xgate   trim4 trim3 trim2 trim1 trim0 vg 0 vddh vdd 0 gate_generator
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
