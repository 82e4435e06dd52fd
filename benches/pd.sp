pd: whole modulator in power-down after its start-up
* ============================================================================
* pd.sp                    whole modulator in power-down
* ============================================================================
* The modulator powers up with PD low at trim code 16 and a zero input, runs,
* and PD rises at pd_high and stays high. subrail/pd_current.py reads the
* supply currents from 8 to 10 us after PD rises. hold_pd raises HOLD with
* PD, and vdd_delay and vddh_delay start either supply's ramp later.

.include cells/integrator1.sp
.include cells/integrator2.sp
.include cells/modulator.sp

.param ramp       = 2u
.param code       = 16
.param pd_high    = 12u
.param hold_pd    = 0
.param vdd_delay  = 0
.param vddh_delay = 0
.csparam stop     = {pd_high + 11u}

* supplies and references
vvdd  vdd  0 pwl(0 0 {vdd_delay + 1n} 0 {vdd_delay + ramp} {vdd})
vvddh vddh 0 pwl(0 0 {vddh_delay + 1n} 0 {vddh_delay + ramp} {vddh})
vrp   vrefp_source 0 0.55
vrn   vrefn_source 0 0.05
rrp   vrefp_source vrefp 50
rrn   vrefn_source vrefn 50

* input at zero, 0.3 V common mode through 100 ohm
vinp  inp_source 0 0.3
vinn  inn_source 0 0.3
rinp  inp_source inp 100
rinn  inn_source inn 100

* 5.12 MHz clock with 1 ns edges through 50 ohm, kept running in PD
* A repeating PWL with points along each edge keeps the time step short
* where the clock buffers, the StrongArm and the DAC drivers switch together.
vclk  clk_source 0 pwl(
+ 0n 0 0.1n {0.1*vdd} 0.2n {0.2*vdd} 0.3n {0.3*vdd} 0.4n {0.4*vdd} 0.5n {0.5*vdd}
+ 0.6n {0.6*vdd} 0.7n {0.7*vdd} 0.8n {0.8*vdd} 0.9n {0.9*vdd} 1n {vdd} 1.5n {vdd}
+ 2n {vdd} 3n {vdd} 4n {vdd} 97.66n {vdd} 97.76n {0.9*vdd} 97.86n {0.8*vdd}
+ 97.96n {0.7*vdd} 98.06n {0.6*vdd} 98.16n {0.5*vdd} 98.26n {0.4*vdd} 98.36n {0.3*vdd} 98.46n {0.2*vdd}
+ 98.56n {0.1*vdd} 98.66n 0 99.16n 0 99.66n 0 100.66n 0 101.66n 0
+ 195.3125n 0
+ r=0 td=97.65625n)
rclk  clk_source clk 50

* trim code, static
vt4   trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vt3   trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt2   trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt1   trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt0   trim0 0 {vdd * (code - 2 * floor(code / 2))}

* PD, and HOLD with it where hold_pd is 1, through 50 ohm with 1 ns edges
vpd   pd_source   0 pwl(0 0 {pd_high} 0 {pd_high + 1n} {vdd})
rpd   pd_source   pd 50
vhold hold_source 0 pwl(0 0 {pd_high} 0 {pd_high + 1n} {vdd * hold_pd})
rhold hold_source hold 50

* tester pins and BS pin load
catp  atp 0 10p
catn  atn 0 10p
cbs   bs  0 200f

xdut vdd 0 vddh inp inn vrefp vrefn clk trim4 trim3 trim2 trim1 trim0 hold pd atp atn bs modulator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) v(bs) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) i(vvdd) i(vvddh) i(vrp) i(vrn)
* uic: the run starts from zero, as the supplies do
tran 1n $&stop 0 2n uic
let o1p = v(xdut.o1p)
let o1n = v(xdut.o1n)
let o2p = v(xdut.o2p)
let o2n = v(xdut.o2n)
wrdata pd.dat v(pd) v(bs) o1p o1n o2p o2n i(vvdd) i(vvddh) i(vrp) i(vrn)
.endc

.end
