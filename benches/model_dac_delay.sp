* model_dac_delay: DAC current steps after a 0-to-1 and a 1-to-0 decision
* ============================================================================
* model_dac_delay.sp       DAC1 and DAC2 current steps from the clock
* ============================================================================
* The corner header and the leaf cells go ahead of this deck, and so does
* .param gate, the VG of the trimmed part at the corner's temperature. The
* clock, references and input are those of benches/modulator.sp, and the
* clock buffer and wire loads are those of cells/modulator.sp. Every summing
* node is held at 0.3 V, so the held sources read the DAC currents.

* ----------------------------------------------------------------------------
* Supplies, gate and references
* ----------------------------------------------------------------------------

vvdd   vdd           0  {vdd}
vgate  vg            0  {gate}
vrp    vrefp_source  0  0.55
vrn    vrefn_source  0  0.05
rrp    vrefp_source  vrefp  50
rrn    vrefn_source  vrefn  50
vhold  hold          0  0

* input at zero through 100 ohm a side
vin    in_source     0  0.3
rinp   in_source     inp  100
rinn   in_source     inn  100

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
* Quantizer input, +-20 mV differential at 0.3 V
* ----------------------------------------------------------------------------
* Negative up to the rising edge at 292.97 ns, positive through the edge at
* 878.91 ns, negative from the edge at 1074.22 ns on. Each sign changes a
* quarter period ahead of its edge, so the decisions go 0 to 1 at the falling
* edge of 390.63 ns and 1 to 0 at that of 1171.88 ns, and each level is held
* for four periods before it is read.

vqp  o2p 0 pwl(0 0.29  244.14n 0.29  245.14n 0.31  1025.39n 0.31  1026.39n 0.29)
vqn  o2n 0 pwl(0 0.31  244.14n 0.31  245.14n 0.29  1025.39n 0.29  1026.39n 0.31)

* ----------------------------------------------------------------------------
* Loop blocks and held summing nodes
* ----------------------------------------------------------------------------

xquant o2p o2n clkq q qb vdd 0 quantizer
xdac   q qb hold vrefp vrefn dac1p dac1n dac2p dac2n vdd 0 dac
xvcm   vrefp vrefn vcm 0 vcm

xres1  inp inn dac1p dac1n sum1p sum1n vg 0 int1_resistors
vsum1p sum1p 0 0.3
vsum1n sum1n 0 0.3

vcm2   cm2   0 0.3
xres2  cm2 cm2 dac2p dac2n sum2p sum2n cm2 cm2 vg 0 int2_resistors
vsum2p sum2p 0 0.3
vsum2n sum2n 0 0.3

* estimated wire loads of cells/modulator.sp
cw_d1p dac1p 0 40f
cw_d1n dac1n 0 40f
cw_d2p dac2p 0 60f
cw_d2n dac2n 0 60f
cw_q   q     0 40f
cw_qb  qb    0 40f
cw_clk clkq  0 30f
cw_vcm vcm   0 60f

* q = 0 at the start: latch and master low, slave high
.ic v(xquant.srq)=0 v(xquant.master1)=0 v(xquant.slave1)={vdd}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
save v(clk) v(q) i(vsum1p) i(vsum1n) i(vsum2p) i(vsum2n)
tran 0.1n 1960n 0 0.2n
let dac1 = i(vsum1p) - i(vsum1n)
let dac2 = i(vsum2p) - i(vsum2n)
let clock = v(clk)
let decision = v(q)
wrdata dac_delay.dat clock decision dac1 dac2
echo "dac_delay_done = 1"
.endc
