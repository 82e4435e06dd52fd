* model_clip: both integrators ramped into their limits, each on its own
* ============================================================================
* model_clip.sp            integrator output limits from overdriven ramps
* ============================================================================
* The corner header and the leaf cells go ahead of this deck, and so do the
* parameters gate (VG of the trimmed part at the corner's temperature),
* drive1 and drive2 (differential input of each integrator in V), park (end
* of the negative input that parks both outputs low) and ramp (time of each
* ramp). The input goes positive at park and negative again at park + ramp,
* so each output ramps up and then down through its whole range.

.include ../cells/integrator1.sp
.include ../cells/integrator2.sp

* ----------------------------------------------------------------------------
* Supplies, gate, bias and common mode
* ----------------------------------------------------------------------------

vvdd   vdd           0  {vdd}
vgate  vg            0  {gate}
vrp    vrefp_source  0  0.55
vrn    vrefn_source  0  0.05
rrp    vrefp_source  vrefp  50
rrn    vrefn_source  vrefn  50
vhold  hold          0  0

xbias  ib1 ib2 ib3 su 0 vdd 0 bias
xvcm   vrefp vrefn vcm 0 vdd 0 vcm
cw_vcm vcm 0 60f

* DAC inputs held at the common mode
vdac   dac  0  0.3

* ----------------------------------------------------------------------------
* Inputs, 0.3 V common mode through 100 ohm
* ----------------------------------------------------------------------------

vin1p  in1p_source 0 pwl(0 0.3 10n {0.3 - drive1 / 2} {park} {0.3 - drive1 / 2} {park + 1n} {0.3 + drive1 / 2}
+ {park + ramp} {0.3 + drive1 / 2} {park + ramp + 1n} {0.3 - drive1 / 2})
vin1n  in1n_source 0 pwl(0 0.3 10n {0.3 + drive1 / 2} {park} {0.3 + drive1 / 2} {park + 1n} {0.3 - drive1 / 2}
+ {park + ramp} {0.3 - drive1 / 2} {park + ramp + 1n} {0.3 + drive1 / 2})
rin1p  in1p_source in1p 100
rin1n  in1n_source in1n 100

vin2p  in2p_source 0 pwl(0 0.3 10n {0.3 - drive2 / 2} {park} {0.3 - drive2 / 2} {park + 1n} {0.3 + drive2 / 2}
+ {park + ramp} {0.3 + drive2 / 2} {park + ramp + 1n} {0.3 - drive2 / 2})
vin2n  in2n_source 0 pwl(0 0.3 10n {0.3 + drive2 / 2} {park} {0.3 + drive2 / 2} {park + 1n} {0.3 - drive2 / 2}
+ {park + ramp} {0.3 - drive2 / 2} {park + ramp + 1n} {0.3 + drive2 / 2})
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
vload  load 0 0.3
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
* Operating point and run
* ----------------------------------------------------------------------------
* Bench resistors of 1 Gohm close both integrators at DC, so the run starts
* from a solved operating point at zero input. They leak under 0.1 % of the
* input current at the limits. The 1 GH inductors of the AC benches stopped
* the run at its first time step.

rc1p   o1n xint1.sump 1g
rc1n   o1p xint1.sumn 1g
rc2p   o2n xint2.sump 1g
rc2n   o2p xint2.sumn 1g
.nodeset v(o1p)=0.3 v(o1n)=0.3 v(o2p)=0.3 v(o2n)=0.3
* The start-up pulse is over in the steady state. Without SU set low the
* operating point search failed at typical.
.nodeset v(su)=0

.tran 5n {park + 2 * ramp + 50n} 0 10n

.control
set num_threads=1
set wr_singlescale
save v(o1p) v(o1n) v(o2p) v(o2n) v(in1p) v(in1n)
op
let output_cm1_v = (v(o1p) + v(o1n)) / 2
let output_cm2_v = (v(o2p) + v(o2n)) / 2
print output_cm1_v output_cm2_v
run
let out1 = v(o1p) - v(o1n)
let out2 = v(o2p) - v(o2n)
let drive = v(in1p) - v(in1n)
wrdata clip.dat out1 out2 drive
echo "clip_done = 1"
.endc
