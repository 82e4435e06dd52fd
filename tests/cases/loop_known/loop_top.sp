* loop_top: linear stand-in with a known common-mode loop gain
* ============================================================================
* loop_top.sp              linear loops under the OTA loop deck's names
* ============================================================================
* Each stage is a differential integrator whose outputs are driven by
* controlled currents, and whose common mode is fed back from a resistive
* sense node with a capacitive gate, as in the OTAs, through a buffered RC
* pole. HOLD doubles the common-mode transconductance, so both modes have a
* known answer.

.param gc = 20u
.param rload = 1meg
.param cload = 1p
.param cint = 5p
.param rin = 100k
.param rsense = 500k
.param csense = 200f
.param cgate = 400f
.param gd = 1m
.param rz = 10k
.param rfilter = 100k
.param cfilter = 1.6p

vvdd     vdd   0  dc 1.2
vsupply1 vdd   vdd1  dc 0
vsupply2 vdd   vdd2  dc 0
vhold    hold  0  dc {hold_level}
vinp     inp   0  dc 0.3 ac 0
vinn     inn   0  dc 0.3 ac 0

* stage 1
rin1p  inp  xint1.sump  {rin}
rin1n  inn  xint1.sumn  {rin}
cint1p xint1.sump o1n  {cint}
cint1n xint1.sumn o1p  {cint}
bout1p 0 o1p i = {gd / 2} * (v(xint1.sump) - v(xint1.sumn)) + {gc} * (1 + v(hold) / 1.2) * (0.3 - v(xint1.xota.cmc))
bout1n 0 o1n i = {gd / 2} * (v(xint1.sumn) - v(xint1.sump)) + {gc} * (1 + v(hold) / 1.2) * (0.3 - v(xint1.xota.cmc))
rl1p   o1p  0  {rload}
rl1n   o1n  0  {rload}
cl1p   o1p  0  {cload}
cl1n   o1n  0  {cload}
rs1p   o1p  xint1.xota.cms  {rsense}
rs1n   o1n  xint1.xota.cms  {rsense}
cs1p   o1p  xint1.xota.cms  {csense}
cs1n   o1n  xint1.xota.cms  {csense}
cg1    xint1.xota.cms  0  {cgate}
ef1    filter1 0  xint1.xota.cms 0  1
rf1    filter1 xint1.xota.cmc  {rfilter}
cf1    xint1.xota.cmc  0  {cfilter}
rdd1   vdd1 0  1meg

* stage 2, its capacitors behind rz
rin2p  inp  xint2.sump  {rin}
rin2n  inn  xint2.sumn  {rin}
rz2p   xint2.sump  xint2.zp  {rz}
rz2n   xint2.sumn  xint2.zn  {rz}
cint2p xint2.zp o2n  {cint}
cint2n xint2.zn o2p  {cint}
bout2p 0 o2p i = {gd / 2} * (v(xint2.sump) - v(xint2.sumn)) + {gc} * (1 + v(hold) / 1.2) * (0.3 - v(xint2.xota.cmc))
bout2n 0 o2n i = {gd / 2} * (v(xint2.sumn) - v(xint2.sump)) + {gc} * (1 + v(hold) / 1.2) * (0.3 - v(xint2.xota.cmc))
rl2p   o2p  0  {rload}
rl2n   o2n  0  {rload}
cl2p   o2p  0  {cload}
cl2n   o2n  0  {cload}
rs2p   o2p  xint2.xota.cms  {rsense}
rs2n   o2n  xint2.xota.cms  {rsense}
cs2p   o2p  xint2.xota.cms  {csense}
cs2n   o2n  xint2.xota.cms  {csense}
cg2    xint2.xota.cms  0  {cgate}
ef2    filter2 0  xint2.xota.cms 0  1
rf2    filter2 xint2.xota.cmc  {rfilter}
cf2    xint2.xota.cmc  0  {cfilter}
rdd2   vdd2 0  2meg

* replicas
vrep1   repsrc1 0  dc 0 ac 1
rrep1   repsrc1 rep1  1
crep1   rep1  0  {cint}
vrep2   repsrc2 0  dc 0 ac 1
rrep2   repsrc2 rep2  1
crep2   rep2  0  {cint}
vsen1   sen1  0  dc 0.3 ac 1
rsen1   sen1  sen1_far  {rsense}
csen1   sen1  sen1_far  {csense}
vsen1m  sen1_far  0  dc 0.3
vsen2   sen2  0  dc 0.3 ac 1
rsen2   sen2  sen2_far  {rsense}
csen2   sen2  sen2_far  {csense}
vsen2m  sen2_far  0  dc 0.3

* injections
idv1p   o1n  xint1.sump  dc 0 ac 0
idv1n   o1p  xint1.sumn  dc 0 ac 0
idi1p   0    o1n         dc 0 ac 0
idi1n   0    o1p         dc 0 ac 0
idv2p   o2n  xint2.zp    dc 0 ac 0
idv2n   o2p  xint2.zn    dc 0 ac 0
idi2p   0    o2n         dc 0 ac 0
idi2n   0    o2p         dc 0 ac 0
icv1p   o1p  xint1.xota.cms  dc 0 ac 0
icv1n   o1n  xint1.xota.cms  dc 0 ac 0
ici1    0    xint1.xota.cms  dc 0 ac 0
icv2p   o2p  xint2.xota.cms  dc 0 ac 0
icv2n   o2n  xint2.xota.cms  dc 0 ac 0
ici2    0    xint2.xota.cms  dc 0 ac 0
