gate_sweep.sp testbench: gate generator over the 32 trim codes
* ============================================================================
* gate_sweep.sp            gate voltage over the 32 trim codes
* ============================================================================
* The trim inputs count up one code every 61 us. A four-unit chain like R1
* is read at 0.3 V to 0.31 V near the end of each code, so the steps are real
* resistance steps at the corner and not a threshold estimate.

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vvddh   vddh   0  {vddh}
vvdd    vdd    0  {vdd}
vbias   bias   0  0.3
vmeter  probe  0  0.31

* ----------------------------------------------------------------------------
* Trim drive
* ----------------------------------------------------------------------------
* Bit k toggles every 2^k codes with 1.9 ns edges through 1 kohm. Every time
* is a power of two in seconds so that the pulse breakpoints are exact. Round
* decimal times stopped the run at a trim edge with timestep too small.
.param code_time = 6.103515625e-05
.param edge      = 1.862645149230957e-09
vtrim0  drive0  0  pulse(0 {vdd} {code_time} {edge} {edge} {code_time-edge} {2*code_time})
vtrim1  drive1  0  pulse(0 {vdd} {2*code_time} {edge} {edge} {2*code_time-edge} {4*code_time})
vtrim2  drive2  0  pulse(0 {vdd} {4*code_time} {edge} {edge} {4*code_time-edge} {8*code_time})
vtrim3  drive3  0  pulse(0 {vdd} {8*code_time} {edge} {edge} {8*code_time-edge} {16*code_time})
vtrim4  drive4  0  pulse(0 {vdd} {16*code_time} {edge} {edge} {16*code_time-edge} {32*code_time})
rtrim0  drive0  trim0  1k
rtrim1  drive1  trim1  1k
rtrim2  drive2  trim2  1k
rtrim3  drive3  trim3  1k
rtrim4  drive4  trim4  1k

* ----------------------------------------------------------------------------
* Gate generator and its load
* ----------------------------------------------------------------------------
xgate trim4 trim3 trim2 trim1 trim0 vg 0 vddh vdd 0 gate_generator

* gates of the other 92 triode units and 100 fF of wire
xload1   bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload2   bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload3   bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload4   bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload5   bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload6   bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload7   bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload8   bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload9   bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload10  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload11  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload12  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload13  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload14  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload15  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload16  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload17  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload18  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload19  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload20  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload21  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload22  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload23  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload24  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload25  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload26  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload27  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload28  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload29  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload30  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload31  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload32  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload33  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload34  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload35  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload36  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload37  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload38  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload39  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload40  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload41  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload42  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload43  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload44  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload45  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload46  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload47  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload48  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload49  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload50  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload51  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload52  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload53  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload54  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload55  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload56  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload57  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload58  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload59  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload60  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload61  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload62  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload63  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload64  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload65  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload66  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload67  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload68  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload69  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload70  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload71  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload72  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload73  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload74  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload75  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload76  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload77  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload78  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload79  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload80  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload81  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload82  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload83  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload84  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload85  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload86  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload87  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload88  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload89  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload90  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload91  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload92  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
cwire   vg   0  100f

* resistance meter, four units in series as R1
xmeter1 probe  vg meter1 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xmeter2 meter1 vg meter2 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xmeter3 meter2 vg meter3 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xmeter4 meter3 vg bias   0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u

* ----------------------------------------------------------------------------
* Sweep and figures
* ----------------------------------------------------------------------------
.control
set num_threads=1
tran 4.76837158203125e-07 0.001953125 0 4.76837158203125e-07
linearize v(vg) v(vddh) i(vmeter) i(vvddh)

* read each code 2.9 us before the next edge, on a 0.48 us grid
let level = vector(32)
let resistance = vector(32)
let supply = vector(32)
let code = 0
while code < 32
  let index = code * 128 + 122
  let level[code] = v(vg)[index]
  let resistance[code] = 0.01 / abs(i(vmeter)[index])
  let supply[code] = abs(i(vvddh)[index])
  let code = code + 1
end

let ratio = resistance[1,31] / resistance[0,30]
let worst_step_pct = 100 * vecmax(abs(ratio - 1))
let monotonic = vecmin(level[1,31] - level[0,30]) gt 0
let vddh_ua = 1e6 * vecmax(supply)
echo "worst_step_pct = $&worst_step_pct"
echo "monotonic = $&monotonic"
echo "vddh_ua = $&vddh_ua"

let code = 0
foreach name 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let value = level[code]
  echo "vg_$name = $&value"
  let code = code + 1
end
.endc

.end
