dac_step: DAC1 and DAC2 steps into both closed integrators
* ============================================================================
* dac_step.sp              DAC steps into both closed integrators
* ============================================================================

.include cells/integrator1.sp
.include cells/integrator2.sp

* ----------------------------------------------------------------------------
* Supplies, gate and references
* ----------------------------------------------------------------------------

vdd    vdd           0  {vdd}
vdda   vdda          0  {vdd}
vhold  hold          0  dc 0
* VG of the typical part after trim, as in the loop benches
vgate  gsrc          0  dc 2.05
rgate  gsrc          vg    1k
vrp    vrefp_source  0  dc 0.55
vrn    vrefn_source  0  dc 0.05
rrp    vrefp_source  vrefp  50
rrn    vrefn_source  vrefn  50
xvcm   vrefp vrefn vcm 0 vdd 0 vcm

* input at zero through 100 ohm a side
vin    in_source     0  dc 0.3
rinp   in_source     inp  100
rinn   in_source     inn  100

* bias, 5 uA to each OTA through a kit mirror, as in the loop benches
ibref1 vdda  bref1 dc 5u
xnbd1  bref1 bref1 0 0 sg13_lv_nmos w=2u l=8u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnbm1  ib1   bref1 0 0 sg13_lv_nmos w=2u l=8u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
ibref2 vdda  bref2 dc 5u
xnbd2  bref2 bref2 0 0 sg13_lv_nmos w=2u l=8u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnbm2  ib2   bref2 0 0 sg13_lv_nmos w=2u l=8u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Clock of benches/modulator.sp, rising edges from 97.66 ns
* ----------------------------------------------------------------------------

vclk  clk_source 0 pwl(
+ 0n 0 0.1n {0.1*vdd} 0.2n {0.2*vdd} 0.3n {0.3*vdd} 0.4n {0.4*vdd} 0.5n {0.5*vdd}
+ 0.6n {0.6*vdd} 0.7n {0.7*vdd} 0.8n {0.8*vdd} 0.9n {0.9*vdd} 1n {vdd} 1.5n {vdd}
+ 2n {vdd} 3n {vdd} 4n {vdd} 97.66n {vdd} 97.76n {0.9*vdd} 97.86n {0.8*vdd}
+ 97.96n {0.7*vdd} 98.06n {0.6*vdd} 98.16n {0.5*vdd} 98.26n {0.4*vdd} 98.36n {0.3*vdd} 98.46n {0.2*vdd}
+ 98.56n {0.1*vdd} 98.66n 0 99.16n 0 99.66n 0 100.66n 0 101.66n 0
+ 195.3125n 0
+ r=0 td=97.65625n)
rclk  clk_source clk 50

* clock buffer of cells/modulator.sp
xck1n clkb clk  0   0   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xck1p clkb clk  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xck2n clkq clkb 0   0   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xck2p clkq clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* Quantizer input, +-20 mV differential at 0.3 V through 1 kohm
* ----------------------------------------------------------------------------
* Negative up to the rising edge at 97.66 ns, positive through that of
* 292.97 ns, negative from that of 488.28 ns on. Each sign changes a quarter
* period ahead of its edge, so the flop goes 0 to 1 at the falling edge of
* 390.63 ns and back at that of 585.94 ns. The DC inductors carry the
* currents of q = 0, so the first integrator ramps only for that period and
* both integrators stay inside their linear range.

vqp    qp_source  0  pwl(0 0.29  244.14n 0.29  245.14n 0.31  439.45n 0.31  440.45n 0.29)
vqn    qn_source  0  pwl(0 0.31  244.14n 0.31  245.14n 0.29  439.45n 0.29  440.45n 0.31)
rqp    qp_source  qinp  1k
rqn    qn_source  qinn  1k

* ----------------------------------------------------------------------------
* Loop blocks
* ----------------------------------------------------------------------------

xquant qinp qinn clkq q qb 0 vdd 0 quantizer
xdac   q qb hold vrefp vrefn dac1p dac1n dac2p dac2n vdd 0 dac
xint1  inp inn dac1p dac1n o1p o1n atp atn hold vg vcm ib1 0 0 vdd 0 integrator1
xint2  o1p o1n dac2p dac2n o2p o2n vg vcm ib2 0 0 vdd 0 integrator2

* DC closure across C1 and across Rz plus C2, open over the run
lc1p   xint1.sump  o1n  1e9
lc1n   xint1.sumn  o1p  1e9
lc2p   xint2.sump  o2n  1e9
lc2n   xint2.sumn  o2p  1e9

* tester pins, reached only in hold mode
ctp    atp   vcm  10p
rtp    atp   vcm  1meg
ctn    atn   vcm  10p
rtn    atn   vcm  1meg

* StrongArm input pair on each second-integrator output
xcpp1  vdd   o2p  vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcpp2  vdd   o2p  vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcpn1  vdd   o2n  vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcpn2  vdd   o2n  vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* estimated wire loads of cells/modulator.sp
cw_o1p o1p   0 40f
cw_o1n o1n   0 40f
cw_o2p o2p   0 30f
cw_o2n o2n   0 30f
cw_d1p dac1p 0 40f
cw_d1n dac1n 0 40f
cw_d2p dac2p 0 60f
cw_d2n dac2n 0 60f
cw_q   q     0 40f
cw_qb  qb    0 40f
cw_clk clkq  0 30f
cw_vg  vg    0 100f
cw_vcm vcm   0 60f

* q = 0 at the start: latch and master low, slave high
.ic v(xquant.srq)=0 v(xquant.master1)=0 v(xquant.slave1)={vdd}
.nodeset v(o1p)=0.3 v(o1n)=0.3 v(o2p)=0.3 v(o2n)=0.3
+ v(xint1.sump)=0.3 v(xint1.sumn)=0.3 v(xint2.sump)=0.3 v(xint2.sumn)=0.3

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The drawn int1_resistors has no terminal for an ammeter at its summing
* end, so each DAC current into its summing node is read as the voltage
* across the last unit of its network. The same unit ends Rdac1 and the T's
* Rc, both at the summing node's 0.3 V, so the two readings share one scale.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(q) v(dac1p) v(dac1n) v(dac2p) v(dac2n) v(o1p) v(o1n)
+ v(xint1.sump) v(xint1.sumn) v(xint1.xres.rdp_3) v(xint1.xres.rdn_3)
+ v(xint2.sump) v(xint2.sumn) v(xint2.xres.rcp_2) v(xint2.xres.rcn_2) v(xint2.zp) v(xint2.zn) v(o2p) v(o2n)
* 1 Tohm from every node to ground, because the first step after the
* operating point can fail at slow_cold ("timestep too small" at vg).
option rshunt=1e12
tran 0.1n 780n 0 0.2n
let clock = v(clk)
let decision = v(q)
let dac1p = v(dac1p)
let dac1n = v(dac1n)
let dac2p = v(dac2p)
let dac2n = v(dac2n)
let unit1 = v(xint1.xres.rdp_3) - v(xint1.sump) - v(xint1.xres.rdn_3) + v(xint1.sumn)
let unit2 = v(xint2.xres.rcp_2) - v(xint2.sump) - v(xint2.xres.rcn_2) + v(xint2.sumn)
let out1 = v(o1p) - v(o1n)
let cap2 = v(xint2.zp) - v(o2n) - v(xint2.zn) + v(o2p)
let sum1 = v(xint1.sump) - v(xint1.sumn)
let sum2 = v(xint2.sump) - v(xint2.sumn)
wrdata dac_step.dat clock decision dac1p dac1n dac2p dac2n unit1 unit2 out1 cap2 sum1 sum2
.endc

.end
