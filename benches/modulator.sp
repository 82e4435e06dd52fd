* modulator: whole modulator from a supply ramp at a DC input
* ============================================================================
* modulator.sp             whole modulator from a supply ramp
* ============================================================================
* Needs .param code, the trim code, .param dc_fs, the DC input in full
* scale, .param pd_high and pd_low, the times at which PD rises and falls,
* and .csparam stop_time, the end of the run, ahead of its inclusion
* (subrail/modulator_bench.py sets them all).

.include ../cells/integrator1.sp
.include ../cells/integrator2.sp
.include ../cells/modulator.sp

.param ramp = 2u

* supplies and references
vvdd  vdd  0 pwl(0 0 {ramp} {vdd})
vvddh vddh 0 pwl(0 0 {ramp} {vddh})
vrp   vrefp_source 0 0.55
vrn   vrefn_source 0 0.05
rrp   vrefp_source vrefp 50
rrn   vrefn_source vrefn 50

* input, 0.3 V common mode through 100 ohm
vinp  inp_source 0 {0.3 + 0.25 * dc_fs}
vinn  inn_source 0 {0.3 - 0.25 * dc_fs}
rinp  inp_source inp 100
rinn  inn_source inn 100
vfs   dc_fs 0 {dc_fs}

* 5.12 MHz clock with 1 ns edges through 50 ohm
* A repeating PWL, not a pulse: its points every 0.1 ns along each edge and
* over the next 3 ns keep the time step short where the clock buffers, the
* StrongArm and the DAC drivers switch together. A pulse let the step grow
* across the edge, and runs stalled there with timestep too small.
vclk  clk_source 0 pwl(
+ 0n 0 0.1n {0.1*vdd} 0.2n {0.2*vdd} 0.3n {0.3*vdd} 0.4n {0.4*vdd} 0.5n {0.5*vdd}
+ 0.6n {0.6*vdd} 0.7n {0.7*vdd} 0.8n {0.8*vdd} 0.9n {0.9*vdd} 1n {vdd} 1.5n {vdd}
+ 2n {vdd} 3n {vdd} 4n {vdd} 97.66n {vdd} 97.76n {0.9*vdd} 97.86n {0.8*vdd}
+ 97.96n {0.7*vdd} 98.06n {0.6*vdd} 98.16n {0.5*vdd} 98.26n {0.4*vdd} 98.36n {0.3*vdd} 98.46n {0.2*vdd}
+ 98.56n {0.1*vdd} 98.66n 0 99.16n 0 99.66n 0 100.66n 0 101.66n 0
+ 195.3125n 0
+ r=0 td=97.65625n)
rclk  clk_source clk 50

* trim code and HOLD, static
vt4   trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vt3   trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt2   trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt1   trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt0   trim0 0 {vdd * (code - 2 * floor(code / 2))}
vhold hold  0 0

* PD through 50 ohm with 1 ns edges
vpd   pd_source 0 pwl(0 0 {pd_high} 0 {pd_high + 1n} {vdd} {pd_low} {vdd} {pd_low + 1n} 0)
rpd   pd_source pd 50

* tester pins and BS pin load
catp  atp 0 10p
catn  atn 0 10p
cbs   bs  0 200f

xdut vdd 0 vddh inp inn vrefp vrefn clk trim4 trim3 trim2 trim1 trim0 hold pd atp atn bs modulator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(bs) v(vdd) v(vddh) i(vvdd) i(vvddh) v(dc_fs) v(pd) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
* uic: the run starts from zero, as the supplies do. An operating point at
* t = 0 failed at slow_cold, where the bandgap's NPNs sit at no current and
* -40 C.
tran 1n $&stop_time 0 2n uic
rusage all
let o1p = v(xdut.o1p)
let o1n = v(xdut.o1n)
let o2p = v(xdut.o2p)
let o2n = v(xdut.o2n)
wrdata modulator.dat v(clk) v(bs) v(vdd) v(vddh) i(vvdd) i(vvddh) v(dc_fs) v(pd) o1p o1n o2p o2n
.endc
