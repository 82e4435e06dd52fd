dac_switch: DAC reference switches, on-resistance and hold leakage
* ============================================================================
* dac_switch.sp            DAC switch resistance and hold leakage
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vsupply vdd 0 dc {vdd}
vrefpsrc vrefpsrc 0 dc 0.55
vrefnsrc vrefnsrc 0 dc 0.05
vvcm     vcm      0 dc 0.3
rrefp vrefpsrc vrefp 100
rrefn vrefnsrc vrefn 100

* ----------------------------------------------------------------------------
* Digital inputs through 1 kohm
* ----------------------------------------------------------------------------

vq    qsrc    0 dc {vdd}
vqb   qbsrc   0 dc 0
vhold holdsrc 0 dc 0
rq    qsrc    q    1k
rqb   qbsrc   qb   1k
rhold holdsrc hold 1k

xdut q qb hold vrefp vrefn dac1p dac1n dac2p dac2n vdd 0 dac

* ----------------------------------------------------------------------------
* DAC resistors to the virtual ground
* ----------------------------------------------------------------------------
* rppd at 260 ohm/sq: 146u for 75 kohm, and a T for DAC2 with 73u (Ra,
* 37.5 kohm), 109.5u (Rc, 56.25 kohm) and a 18.25u shunt (9.38 kohm). The T
* loads its switch with Ra + Rb Rc / (Rb + Rc) = 41.8 kohm, Rb being half the
* shunt, and a switch moves its transresistance by that share.

vs1p dac1p s1p dc 0
vs1n dac1n s1n dc 0
vs2p dac2p s2p dc 0
vs2n dac2n s2n dc 0
xr1p s1p vcm 0 rppd w=0.5u l=146u b=0
xr1n s1n vcm 0 rppd w=0.5u l=146u b=0
xr2pa s2p t2p 0 rppd w=0.5u l=73u b=0
xr2pc t2p vcm 0 rppd w=0.5u l=109.5u b=0
xr2na s2n t2n 0 rppd w=0.5u l=73u b=0
xr2nc t2n vcm 0 rppd w=0.5u l=109.5u b=0
xr2s  t2p t2n 0 rppd w=0.5u l=18.25u b=0

.control
set noaskquit

* q = 1: p outputs on VREFN, n outputs on VREFP
op
let vsup = v(vdd)
set vsupply = "$&vsup"
let r = abs(v(dac1p) - v(vrefn)) / abs(i(vs1p)) / 75e3
set r0 = "$&r"
let r = abs(v(dac1n) - v(vrefp)) / abs(i(vs1n)) / 75e3
set r1 = "$&r"
let r = abs(v(dac2p) - v(vrefn)) / abs(i(vs2p)) / 41.8e3
set r2 = "$&r"
let r = abs(v(dac2n) - v(vrefp)) / abs(i(vs2n)) / 41.8e3
set r3 = "$&r"

* q = 0: p outputs on VREFP, n outputs on VREFN
alter vq dc=0
alter vqb dc=$vsupply
op
let r = abs(v(dac1p) - v(vrefp)) / abs(i(vs1p)) / 75e3
set r4 = "$&r"
let r = abs(v(dac1n) - v(vrefn)) / abs(i(vs1n)) / 75e3
set r5 = "$&r"
let r = abs(v(dac2p) - v(vrefp)) / abs(i(vs2p)) / 41.8e3
set r6 = "$&r"
let r = abs(v(dac2n) - v(vrefn)) / abs(i(vs2n)) / 41.8e3
set r7 = "$&r"

* hold in both q states
alter vhold dc=$vsupply
op
let l = abs(i(vs1p))
set l0 = "$&l"
let l = abs(i(vs1n))
set l1 = "$&l"
let l = abs(i(vs2p))
set l2 = "$&l"
let l = abs(i(vs2n))
set l3 = "$&l"
alter vq dc=$vsupply
alter vqb dc=0
op
let l = abs(i(vs1p))
set l4 = "$&l"
let l = abs(i(vs1n))
set l5 = "$&l"
let l = abs(i(vs2p))
set l6 = "$&l"
let l = abs(i(vs2n))
set l7 = "$&l"

* figures
compose ratios values $r0 $r1 $r2 $r3 $r4 $r5 $r6 $r7
compose leaks  values $l0 $l1 $l2 $l3 $l4 $l5 $l6 $l7
print 100*ratios 1e9*leaks
let switch_ratio_pct = 100 * vecmax(ratios)
let hold_leak_na = 1e9 * vecmax(leaks)
echo "switch_ratio_pct = $&switch_ratio_pct"
echo "hold_leak_na = $&hold_leak_na"
.endc

.end
