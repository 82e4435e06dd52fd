* k3_unit: balanced pair of four-unit chains of a chosen unit size
* ============================================================================
* k3_unit.sp               four-unit chain pair of any unit size
* ============================================================================
* tools/unit_sweep.py sets .param width and length ahead of this deck, then
* sets vgate and sweeps vdiff. Junction areas follow the single-finger rule
* of int1_resistors (0.34 um ends).

.param junction = {width * 0.34u} perimeter = {2 * (width + 0.34u)}

.subckt unit_pair inp inn sump sumn vg vss
xp1 inp vg p1   vss sg13_hv_nmos w={width} l={length} ng=1 as={junction} ad={junction} ps={perimeter} pd={perimeter}
xp2 p1  vg p2   vss sg13_hv_nmos w={width} l={length} ng=1 as={junction} ad={junction} ps={perimeter} pd={perimeter}
xp3 p2  vg p3   vss sg13_hv_nmos w={width} l={length} ng=1 as={junction} ad={junction} ps={perimeter} pd={perimeter}
xp4 p3  vg sump vss sg13_hv_nmos w={width} l={length} ng=1 as={junction} ad={junction} ps={perimeter} pd={perimeter}
xn1 inn vg n1   vss sg13_hv_nmos w={width} l={length} ng=1 as={junction} ad={junction} ps={perimeter} pd={perimeter}
xn2 n1  vg n2   vss sg13_hv_nmos w={width} l={length} ng=1 as={junction} ad={junction} ps={perimeter} pd={perimeter}
xn3 n2  vg n3   vss sg13_hv_nmos w={width} l={length} ng=1 as={junction} ad={junction} ps={perimeter} pd={perimeter}
xn4 n3  vg sumn vss sg13_hv_nmos w={width} l={length} ng=1 as={junction} ad={junction} ps={perimeter} pd={perimeter}
.ends unit_pair

* gate and common mode
vgate   vg     0  2.05
vcm     cm     0  0.3

* differential input, inp = 0.3 + vd/2 and inn = 0.3 - vd/2
vdiff   diff   0  0
einp    inp    cm  diff 0  0.5
einn    inn    cm  diff 0 -0.5

* summing nodes held at 0.3 V, their currents read
vsump   sump   0  0.3
vsumn   sumn   0  0.3

xpair   inp inn sump sumn vg 0 unit_pair
