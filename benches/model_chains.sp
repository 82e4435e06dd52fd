* model_chains: triode chains and integrating capacitors at the trimmed VG
* ============================================================================
* model_chains.sp          small-signal chains and capacitors at one VG
* ============================================================================
* The corner header and the leaf cells go ahead of this deck, and so does
* .param gate, the VG of the trimmed part at the corner's temperature.
* Every chain has its own instance with both summing nodes held at 0.3 V, so
* each held source reads one chain alone.

* ----------------------------------------------------------------------------
* Gate and drive
* ----------------------------------------------------------------------------

vgate  vg   0  {gate}
vcm    cm   0  0.3

* differential drive, 0.3 V each side at DC and +-0.5 of the AC unit
vdrp   drp  0  dc 0.3 ac 0.5
vdrn   drn  0  dc 0.3 ac 0.5 180

* ----------------------------------------------------------------------------
* First integrator: R1, Rdac1 and C1
* ----------------------------------------------------------------------------

xr1    drp drn cm  cm  s1p s1n vg 0 int1_resistors
vs1p   s1p  0  0.3
vs1n   s1n  0  0.3

xrd1   cm  cm  drp drn d1p d1n vg 0 int1_resistors
vd1p   d1p  0  0.3
vd1n   d1n  0  0.3

* summing nodes driven, outputs held: the held sources read C1 alone
xc1    drp drn c1p c1n int1_capacitors
vc1p   c1p  0  0.3
vc1n   c1n  0  0.3

* ----------------------------------------------------------------------------
* Second integrator: R2, Rdac2, Rz and C2
* ----------------------------------------------------------------------------

xr2    drp drn cm  cm  s2p s2n cm  cm  vg 0 int2_resistors
vs2p   s2p  0  0.3
vs2n   s2n  0  0.3

xrd2   cm  cm  drp drn d2p d2n cm  cm  vg 0 int2_resistors
vd2p   d2p  0  0.3
vd2n   d2n  0  0.3

xrz    cm  cm  cm  cm  z2p z2n drp drn vg 0 int2_resistors
vz2p   z2p  0  0.3
vz2n   z2n  0  0.3

* C2 as integrator2.sp draws it, one unit a side
xc2p   drp  c2n  cap_cmim w=50.5u l=50.5u
xc2n   drn  c2p  cap_cmim w=50.5u l=50.5u
vc2p   c2p  0  0.3
vc2n   c2n  0  0.3

* ----------------------------------------------------------------------------
* Admittances
* ----------------------------------------------------------------------------
* The chains are read at 10 Hz, where their gate capacitance carries nothing,
* and the capacitors at 100 kHz. Each figure is the differential current into
* the held nodes for 1 V of differential drive.

.control
set num_threads=1
op

ac lin 1 10 10
let chain_r1_s = real(i(vs1p) - i(vs1n))
let chain_rdac1_s = real(i(vd1p) - i(vd1n))
let chain_r2_s = real(i(vs2p) - i(vs2n))
let chain_rdac2_s = real(i(vd2p) - i(vd2n))
let chain_rz_s = real(i(vz2p) - i(vz2n))
print chain_r1_s chain_rdac1_s chain_r2_s chain_rdac2_s chain_rz_s

ac lin 1 100k 100k
let capacitor_c1_s = imag(i(vc1n) - i(vc1p))
let capacitor_c2_s = imag(i(vc2n) - i(vc2p))
let capacitor_hz = real(frequency)
print capacitor_c1_s capacitor_c2_s capacitor_hz
.endc
