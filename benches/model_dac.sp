* model_dac: DAC1 and input currents into held first-integrator summing nodes
* ============================================================================
* model_dac.sp             DAC-to-input gain and offset at the trimmed VG
* ============================================================================
* The corner header and the leaf cells go ahead of this deck, and so does
* .param gate, the VG of the trimmed part at the corner's temperature. The
* sources and their impedances are those of benches/modulator.sp.

* ----------------------------------------------------------------------------
* Supplies, gate and references
* ----------------------------------------------------------------------------

vvdd   vdd           0  {vdd}
vgate  vg            0  {gate}
vrp    vrefp_source  0  0.55
vrn    vrefn_source  0  0.05
rrp    vrefp_source  vrefp  50
rrn    vrefn_source  vrefn  50

* input through 100 ohm a side, zero to start
vinp   inp_source    0  0.3
vinn   inn_source    0  0.3
rinp   inp_source    inp  100
rinn   inn_source    inn  100

* decision and HOLD through 1 kohm, q = 1 to start
vq     q_source      0  {vdd}
vqb    qb_source     0  0
vhold  hold_source   0  0
rq     q_source      q     1k
rqb    qb_source     qb    1k
rhold  hold_source   hold  1k

* ----------------------------------------------------------------------------
* DAC, chains and held summing nodes
* ----------------------------------------------------------------------------

xdac   q qb hold vrefp vrefn dac1p dac1n dac2p dac2n vdd 0 dac
xvcm   vrefp vrefn vcm 0 vdd 0 vcm
xres1  inp inn dac1p dac1n sum1p sum1n vg 0 int1_resistors
vsum1p sum1p  0  0.3
vsum1n sum1n  0  0.3

* DAC2 draws its own current from the shared references
vcm2   cm2    0  0.3
xres2  cm2 cm2 dac2p dac2n sum2p sum2n cm2 cm2 vg 0 int2_resistors
vsum2p sum2p  0  0.3
vsum2n sum2n  0  0.3

* ----------------------------------------------------------------------------
* Operating points
* ----------------------------------------------------------------------------
* Differential current into the first integrator's summing nodes at zero
* input in both DAC states, then at +-1 full scale with q = 0.

.control
set num_threads=1
op
let supply = v(vdd)
set high = "$&supply"
let zero_q1_a = i(vsum1p) - i(vsum1n)
print zero_q1_a

alter vq dc = 0
alter vqb dc = $high
op
let zero_q0_a = i(vsum1p) - i(vsum1n)
print zero_q0_a

alter vinp dc = 0.55
alter vinn dc = 0.05
op
let positive_q0_a = i(vsum1p) - i(vsum1n)
print positive_q0_a

alter vinp dc = 0.05
alter vinn dc = 0.55
op
let negative_q0_a = i(vsum1p) - i(vsum1n)
print negative_q0_a
.endc
