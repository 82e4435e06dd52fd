gate_sweep.sp testbench: gate generator over the 32 trim codes
* ============================================================================
* gate_sweep.sp            gate voltage over the 32 trim codes
* ============================================================================
* The trim inputs count up one code every 61 us. A triode device on vg is
* read at 0.3 V to 0.31 V near the end of each code, so the steps are real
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
xgate trim4 trim3 trim2 trim1 trim0 vg vddh vdd 0 gate_generator

* eleven 2u/27.5u triode gates, 2.6 pF, with the meter about 3 pF
xload1  bias vg bias 0 sg13_hv_nmos w=2u l=27.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload2  bias vg bias 0 sg13_hv_nmos w=2u l=27.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload3  bias vg bias 0 sg13_hv_nmos w=2u l=27.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload4  bias vg bias 0 sg13_hv_nmos w=2u l=27.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload5  bias vg bias 0 sg13_hv_nmos w=2u l=27.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload6  bias vg bias 0 sg13_hv_nmos w=2u l=27.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload7  bias vg bias 0 sg13_hv_nmos w=2u l=27.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload8  bias vg bias 0 sg13_hv_nmos w=2u l=27.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload9  bias vg bias 0 sg13_hv_nmos w=2u l=27.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload10 bias vg bias 0 sg13_hv_nmos w=2u l=27.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload11 bias vg bias 0 sg13_hv_nmos w=2u l=27.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* resistance meter, the R1 device
xmeter probe vg bias 0 sg13_hv_nmos w=2u l=27.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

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
let vg_low_ratio = level[0] / v(vddh)[128]
let vg_high_ratio = level[31] / v(vddh)[128]
let monotonic = vecmin(level[1,31] - level[0,30]) gt 0
let vddh_ua = 1e6 * vecmax(supply)
echo "worst_step_pct = $&worst_step_pct"
echo "vg_low_ratio = $&vg_low_ratio"
echo "vg_high_ratio = $&vg_high_ratio"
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
