* loop_top: both integrators at the top level, with their loops open for AC
* ============================================================================
* loop_top.sp              top level around the OTA loop benches
* ============================================================================
* Needs .param code, the trim code, .param hold_level, 0 for normal
* operation or {vdd} for HOLD, and .param level_time ahead of its inclusion
* (subrail/loop_bench.py sets them all). Every injection source is off until
* a control section turns it on.

.include ../cells/integrator1.sp
.include ../cells/integrator2.sp

* ----------------------------------------------------------------------------
* Supplies, references and input
* ----------------------------------------------------------------------------
* The DC values are those of the operating point: +1 FS at the input, which
* DAC1 on Q = 1 balances. The power-up run that seeds the operating point
* holds the references and the input at VCM until level_time, because
* DAC2's current would drive the second integrator into a rail, and then
* moves them to their DC values within 0.5 us, so that the triode chains
* and the DAC switches start the operating point near their own levels.

vvddh   vddh   0  dc {vddh} pwl(0 0 2u {vddh})
vvdd    vdd    0  dc {vdd}  pwl(0 0 2u {vdd})
vrp     vrefp_source 0  dc 0.55 pwl(0 0.3 {level_time} 0.3 {level_time + 0.5u} 0.55)
vrn     vrefn_source 0  dc 0.05 pwl(0 0.3 {level_time} 0.3 {level_time + 0.5u} 0.05)
rrp     vrefp_source vrefp  50
rrn     vrefn_source vrefn  50
vinp    inp_source   0  dc 0.55 ac 0 pwl(0 0.3 {level_time} 0.3 {level_time + 0.5u} 0.55)
vinn    inn_source   0  dc 0.05 ac 0 pwl(0 0.3 {level_time} 0.3 {level_time + 0.5u} 0.05)
rinp    inp_source   inp    100
rinn    inn_source   inn    100

* ammeters in the integrators' supplies
vsupply1 vdd  vdd1  dc 0
vsupply2 vdd  vdd2  dc 0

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

* DAC on Q = 1, clock low
vhold   hold_source 0  dc {hold_level} pwl(0 0 2u {hold_level})
vq      q_source    0  {vdd}
vqb     qb_source   0  0
vclk    clk_source  0  0
rhold   hold_source hold 1k
rq      q_source    q    1k
rqb     qb_source   qb   1k
rclk    clk_source  clk  50

* ----------------------------------------------------------------------------
* Blocks and loads
* ----------------------------------------------------------------------------

xgate   trim4 trim3 trim2 trim1 trim0 vg 0 vddh vdd 0 gate_generator
xbias   ib1 ib2 ib3 su 0 vdd 0 bias
xvcm    vrefp vrefn vcm 0 vdd 0 vcm
xdac    q qb hold vrefp vrefn dac1p dac1n dac2p dac2n vdd 0 dac
xint1   inp inn dac1p dac1n o1p o1n atp atn hold vg vcm ib1 su 0 vdd1 0 integrator1
xint2   o1p o1n dac2p dac2n o2p o2n vg vcm ib2 su 0 vdd2 0 integrator2
xquant  o2p o2n clk bsq bsqb 0 vdd 0 quantizer

* tester pins, quantizer outputs, and the wire loads of modulator.sp
catp    atp   0  10p
catn    atn   0  10p
ratp    atp   0  1meg
ratn    atn   0  1meg
cbsq    bsq   0  40f
cbsqb   bsqb  0  40f
cw_o1p  o1p   0  40f
cw_o1n  o1n   0  40f
cw_o2p  o2p   0  30f
cw_o2n  o2n   0  30f
cw_d1p  dac1p 0  40f
cw_d1n  dac1n 0  40f
cw_d2p  dac2p 0  60f
cw_d2n  dac2n 0  60f
cw_vg   vg    0  100f
cw_vcm  vcm   0  60f

* bench inductors close both integrators at DC, resonating below 2 Hz
lb1p    o1n  xint1.sump  1g
lb1n    o1p  xint1.sumn  1g
lb2p    o2n  xint2.sump  1g
lb2n    o2p  xint2.sumn  1g

* ----------------------------------------------------------------------------
* Replicas for the injection algebra
* ----------------------------------------------------------------------------
* Each replica is driven at one end and read at the other, so it gives the
* branch admittance that turns an injected current back into a voltage.

* C1 with its bench inductor, and C2, each behind 1 ohm so that the
* inductor does not short its source at DC
vrep1   repsrc1 0  dc 0 ac 1
rrep1   repsrc1 rep1  1
xrep1a  rep1  0  cap_cmim w=50.5u l=50.5u
xrep1b  rep1  0  cap_cmim w=50.5u l=50.5u
xrep1c  rep1  0  cap_cmim w=50.5u l=50.5u
xrep1d  rep1  0  cap_cmim w=50.5u l=50.5u
lrep1   rep1  0  1g
vrep2   repsrc2 0  dc 0 ac 1
rrep2   repsrc2 rep2  1
xrep2   rep2  0  cap_cmim w=50.5u l=50.5u

* One common-mode sense branch of each OTA, an rppd and a cap_cmim in
* parallel at the outputs' level. Its far end is read, so the rppd's end
* capacitance does not count in the admittance.
vsen1   sen1      0  dc 0.3 ac 1
xsen1r  sen1 sen1_far 0  rppd w=0.5u l=960u b=0
xsen1c  sen1 sen1_far    cap_cmim w=11.5u l=11.5u
vsen1m  sen1_far  0  dc 0.3
vsen2   sen2      0  dc 0.3 ac 1
xsen2r  sen2 sen2_far 0  rppd w=0.5u l=1920u b=0
xsen2c  sen2 sen2_far    cap_cmim w=11.5u l=11.5u
vsen2m  sen2_far  0  dc 0.3

* ----------------------------------------------------------------------------
* Injections
* ----------------------------------------------------------------------------

* differential, a current pair across C1 and across C2
idv1p   o1n  xint1.sump  dc 0 ac 0
idv1n   o1p  xint1.sumn  dc 0 ac 0
idi1p   0    o1n         dc 0 ac 0
idi1n   0    o1p         dc 0 ac 0
idv2p   o2n  xint2.zp    dc 0 ac 0
idv2n   o2p  xint2.zn    dc 0 ac 0
idi2p   0    o2n         dc 0 ac 0
idi2n   0    o2p         dc 0 ac 0

* common mode, a current pair across the sense branches and a current into
* the sense node
icv1p   o1p  xint1.xota.cms  dc 0 ac 0
icv1n   o1n  xint1.xota.cms  dc 0 ac 0
ici1    0    xint1.xota.cms  dc 0 ac 0
icv2p   o2p  xint2.xota.cms  dc 0 ac 0
icv2n   o2n  xint2.xota.cms  dc 0 ac 0
ici2    0    xint2.xota.cms  dc 0 ac 0

* Start from the intended common mode. The start-up pulse is over in the
* steady state.
.nodeset v(o1p)=0.3 v(o1n)=0.3 v(o2p)=0.3 v(o2n)=0.3 v(su)=0
