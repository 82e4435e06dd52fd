* model_clip: both integrators ramped into their limits, each on its own
* ============================================================================
* model_clip.sp            integrator output limits from overdriven ramps
* ============================================================================
* The corner header and the leaf cells go ahead of this deck, and so do the
* parameters gate (VG of the trimmed part at the corner's temperature),
* drive1 and drive2 (differential input of each integrator in V), park (end
* of the negative input that parks both outputs low) and ramp (time of each
* ramp). The run powers up from zero: every source ramps up over the first
* 2 us and the inputs stay balanced until settle, so the bias and both
* common-mode loops start as on the chip. The input then goes negative, goes
* positive at settle + park and negative again at settle + park + ramp, so
* each output ramps up and then down through its whole range.

.include ../cells/integrator1.sp
.include ../cells/integrator2.sp

* 2 us supply ramp, then 10 us for the bias and both common-mode loops
* (bias_startup within 3 us, loop_settling within 10 us of the ramp)
.param rise = 2u settle = 12u

* ----------------------------------------------------------------------------
* Supplies, gate, bias and common mode
* ----------------------------------------------------------------------------

vvdd   vdd           0  pwl(0 0 {rise} {vdd})
vgate  vg            0  pwl(0 0 {rise} {gate})
vrp    vrefp_source  0  pwl(0 0 {rise} 0.55)
vrn    vrefn_source  0  pwl(0 0 {rise} 0.05)
rrp    vrefp_source  vrefp  50
rrn    vrefn_source  vrefn  50
vhold  hold          0  0

xbias  ib1 ib2 ib3 su 0 vdd 0 bias
xvcm   vrefp vrefn vcm 0 vdd 0 vcm
cw_vcm vcm 0 60f

* DAC inputs held at the common mode
vdac   dac  0  pwl(0 0 {rise} 0.3)

* ----------------------------------------------------------------------------
* Inputs, 0.3 V common mode through 100 ohm
* ----------------------------------------------------------------------------

vin1p  in1p_source 0 pwl(0 0 {rise} 0.3 {settle} 0.3 {settle + 10n} {0.3 - drive1 / 2}
+ {settle + park} {0.3 - drive1 / 2} {settle + park + 1n} {0.3 + drive1 / 2}
+ {settle + park + ramp} {0.3 + drive1 / 2} {settle + park + ramp + 1n} {0.3 - drive1 / 2})
vin1n  in1n_source 0 pwl(0 0 {rise} 0.3 {settle} 0.3 {settle + 10n} {0.3 + drive1 / 2}
+ {settle + park} {0.3 + drive1 / 2} {settle + park + 1n} {0.3 - drive1 / 2}
+ {settle + park + ramp} {0.3 - drive1 / 2} {settle + park + ramp + 1n} {0.3 + drive1 / 2})
rin1p  in1p_source in1p 100
rin1n  in1n_source in1n 100

vin2p  in2p_source 0 pwl(0 0 {rise} 0.3 {settle} 0.3 {settle + 10n} {0.3 - drive2 / 2}
+ {settle + park} {0.3 - drive2 / 2} {settle + park + 1n} {0.3 + drive2 / 2}
+ {settle + park + ramp} {0.3 + drive2 / 2} {settle + park + ramp + 1n} {0.3 - drive2 / 2})
vin2n  in2n_source 0 pwl(0 0 {rise} 0.3 {settle} 0.3 {settle + 10n} {0.3 + drive2 / 2}
+ {settle + park} {0.3 + drive2 / 2} {settle + park + 1n} {0.3 - drive2 / 2}
+ {settle + park + ramp} {0.3 - drive2 / 2} {settle + park + ramp + 1n} {0.3 + drive2 / 2})
rin2p  in2p_source in2p 100
rin2n  in2n_source in2n 100

* ----------------------------------------------------------------------------
* First integrator, loaded by R2 into a held virtual ground
* ----------------------------------------------------------------------------

xint1  in1p in1n dac dac o1p o1n atp atn hold vg vcm ib1 su 0 vdd 0 integrator1
catp   atp 0 10p
catn   atn 0 10p
cw_o1p o1p 0 40f
cw_o1n o1n 0 40f
vload  load 0 pwl(0 0 {rise} 0.3)
xload  o1p o1n load load load load load load vg 0 int2_resistors

* ----------------------------------------------------------------------------
* Second integrator, loaded by the quantizer's input and its wires
* ----------------------------------------------------------------------------

xint2  in2p in2n dac dac o2p o2n vg vcm ib2 su 0 vdd 0 integrator2
cq2p   o2p 0 30f
cq2n   o2n 0 30f
cw_o2p o2p 0 30f
cw_o2n o2n 0 30f

* ----------------------------------------------------------------------------
* Power-up and run
* ----------------------------------------------------------------------------
* uic: the run starts from zero, as the supplies do. No operating point is
* solved, so none can hang on the order of an extracted netlist's elements.
* The common mode of each output is read over the last 0.5 us of the
* balanced input.

.tran 5n {settle + park + 2 * ramp + 50n} 0 10n uic

.control
set num_threads=1
set wr_singlescale
save v(o1p) v(o1n) v(o2p) v(o2n) v(in1p) v(in1n)
run
let out1 = v(o1p) - v(o1n)
let out2 = v(o2p) - v(o2n)
let drive = v(in1p) - v(in1n)
let cm1 = (v(o1p) + v(o1n)) / 2
let cm2 = (v(o2p) + v(o2n)) / 2
meas tran parked when drive=-0.01 fall=1
let balanced_end = parked - 10n
let balanced_start = parked - 0.5u
meas tran output_cm1_v avg cm1 from=$&balanced_start to=$&balanced_end
meas tran output_cm2_v avg cm2 from=$&balanced_start to=$&balanced_end
print output_cm1_v output_cm2_v
wrdata clip.dat out1 out2 drive
echo "clip_done = 1"
.endc
