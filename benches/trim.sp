* trim: first integrator in HOLD for the tester's ramp and tone
* ============================================================================
* trim.sp                  first integrator under the tester procedure
* ============================================================================
* subrail/trim_bench.py sets the code, the input steps and the tone by alter.
* Alone the deck parks the input and steps it to +0.25 V at code 16.

.include ../cells/integrator1.sp

.param ramp = 1u

* ----------------------------------------------------------------------------
* Supplies and references ramped from zero
* ----------------------------------------------------------------------------
vvdd    vdd   0 pwl(0 0 {ramp} {vdd})
vvddh   vddh  0 pwl(0 0 {ramp} {vddh})
vrp     vrefp_source 0 pwl(0 0 {ramp} 0.55)
vrn     vrefn_source 0 pwl(0 0 {ramp} 0.05)
rrp     vrefp_source vrefp 50
rrn     vrefn_source vrefn 50

* ----------------------------------------------------------------------------
* Tester input: park, step, and a tone that is off during the search
* ----------------------------------------------------------------------------
vinp    inp_step 0 pwl(0 0.175 30u 0.175 30.001u 0.425)
vinn    inn_step 0 pwl(0 0.425 30u 0.425 30.001u 0.175)
vtp     inp_source inp_step sin(0 0 138.5k 0 0)
vtn     inn_source inn_step sin(0 0 138.5k 0 0)
rinp    inp_source inp 100
rinn    inn_source inn 100

* ----------------------------------------------------------------------------
* Trim code, HOLD, and a DAC state that HOLD overrides
* ----------------------------------------------------------------------------
vt4     trim4 0 {vdd}
vt3     trim3 0 0
vt2     trim2 0 0
vt1     trim1 0 0
vt0     trim0 0 0
vhold   hold  0 pwl(0 0 {ramp} {vdd})
vq      q     0 0
vqb     qb    0 0

xgate   trim4 trim3 trim2 trim1 trim0 vg 0 vddh vdd 0 gate_generator
xbias   ib1 ib2 ib3 su 0 vdd 0 bias
xvcm    vrefp vrefn vcm 0 vdd 0 vcm
xdac    q qb hold vrefp vrefn dac1p dac1n dac2p dac2n vdd 0 dac
xint1   inp inn dac1p dac1n o1p o1n atp atn hold vg vcm ib1 su 0 vdd 0 integrator1

* ----------------------------------------------------------------------------
* Tester pins
* ----------------------------------------------------------------------------
catp    atp 0 10p
catn    atn 0 10p
ratp    atp vcm 1meg
ratn    atn vcm 1meg

* The start-up pulse is over in the steady state. Without SU set low the
* operating point search failed at typical.
.nodeset v(su)=0

.tran 5n 38u 0 10n
.end
