* noise: both integrators of the modulator under .noise at one trim code
* ============================================================================
* noise.sp                 trimmed integrators under .noise
* ============================================================================
* The corner header (models, vdd, vddh) and the leaf cells go ahead of this
* deck. The trim code is the parameter code, which the noise bench sets with
* alterparam and reset. Read alone, the deck runs .noise at code 18.

.include ../cells/integrator1.sp
.include ../cells/integrator2.sp

.param code = 18

* ----------------------------------------------------------------------------
* Supplies and trim
* ----------------------------------------------------------------------------

* DC for the operating point; the ramp is for the power-up transient from
* which the noise bench takes the nodesets of that operating point
vvddh   vddh   0  dc {vddh} pwl(0 0 2u {vddh})
vvdd    vdd    0  dc {vdd}  pwl(0 0 2u {vdd})

* trim code through 1 kohm, bit k of code at VDD
vtrim4  drive4 0  {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vtrim3  drive3 0  {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim2  drive2 0  {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim1  drive1 0  {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim0  drive0 0  {vdd * (code - 2 * floor(code / 2))}
rtrim4  drive4 trim4 1k
rtrim3  drive3 trim3 1k
rtrim2  drive2 trim2 1k
rtrim1  drive1 trim1 1k
rtrim0  drive0 trim0 1k

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

* References both at VCM through their source impedance, so the held DAC
* carries no current but its resistors still make noise.
vrp     vrefp_source 0  0.3
vrn     vrefn_source 0  0.3
rrp     vrefp_source vrefp 50
rrn     vrefn_source vrefn 50

* differential input, 100 ohm a side
vcmin   cm_in     0      0.3
vin     in_source cm_in  dc 0 ac 1
rinp    in_source in_p   100
rinn    cm_in     in_n   100

* DAC held at q = 1, HOLD low
vhold   hold_source 0  0
vq      q_source    0  {vdd}
vqb     qb_source   0  0
rhold   hold_source hold 1k
rq      q_source    q    1k
rqb     qb_source   qb   1k

* ----------------------------------------------------------------------------
* Blocks and loads
* ----------------------------------------------------------------------------

xgate   trim4 trim3 trim2 trim1 trim0 vg 0 vddh vdd 0 gate_generator
xbias   ib1 ib2 ib3 su 0 vdd 0 bias
xvcm    vrefp vrefn vcm_loop 0 vdd 0 vcm
xdac    q qb hold vrefp vrefn dac1p dac1n dac2p dac2n vdd 0 dac
xint1   in_p in_n dac1p dac1n o1p o1n atp atn hold vg vcm_loop ib1 su 0 vdd 0 integrator1
xint2   o1p o1n dac2p dac2n o2p o2n vg vcm_loop ib2 su 0 vdd 0 integrator2

* tester pins and quantizer input
catp    atp  0  10p
catn    atn  0  10p
cqp     o2p  0  30f
cqn     o2n  0  30f

* bench inductors close both integrators at DC, resonating below 2 Hz
lb1p    o1n  xint1.sump  1g
lb1n    o1p  xint1.sumn  1g
lb2p    o2n  xint2.sump  1g
lb2n    o2p  xint2.sumn  1g

* Start from the intended common mode.
.nodeset v(o1p)=0.3 v(o1n)=0.3 v(o2p)=0.3 v(o2n)=0.3
* The start-up pulse is over in the steady state. Without SU set low the
* operating point search failed at typical.
.nodeset v(su)=0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* input-referred spectrum, with one summary of every device per point
.noise v(o2p, o2n) vin dec 20 10 40k 1
