gate_supply.sp testbench: gate voltage against VDDH
* ============================================================================
* gate_supply.sp           gate voltage against VDDH at a mid code
* ============================================================================
* VDDH rises to 3.0 V and then steps to 3.6 V in 0.15 V steps, each held for
* 40 us. VG at code 16 is read over the last 2 us of every level. A steady
* staircase is used because a plain operating point of the level shifters
* can land on a wrong state.

* ----------------------------------------------------------------------------
* Supplies and trim code
* ----------------------------------------------------------------------------
vvddh   vddh   0  pwl(0 0 10u 3.0 60u 3.0 61u 3.15 100u 3.15 101u 3.3 140u 3.3
+ 141u 3.45 180u 3.45 181u 3.6 220u 3.6)
vvdd    vdd    0  {vdd}
vbias   bias   0  0.3
vtrim4  drive4 0  {vdd}
rtrim4  drive4 trim4  1k
rtrim3  0      trim3  1k
rtrim2  0      trim2  1k
rtrim1  0      trim1  1k
rtrim0  0      trim0  1k

* ----------------------------------------------------------------------------
* Gate generator and its load
* ----------------------------------------------------------------------------
xgate trim4 trim3 trim2 trim1 trim0 vg 0 vddh vdd 0 gate_generator

* gates of the 96 triode units and 100 fF of wire
xload1 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload2 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload3 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload4 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload5 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload6 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload7 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload8 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload9 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload10 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload11 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload12 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload13 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload14 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload15 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload16 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload17 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload18 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload19 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload20 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload21 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload22 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload23 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload24 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload25 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload26 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload27 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload28 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload29 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload30 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload31 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload32 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload33 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload34 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload35 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload36 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload37 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload38 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload39 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload40 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload41 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload42 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload43 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload44 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload45 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload46 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload47 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload48 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload49 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload50 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload51 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload52 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload53 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload54 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload55 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload56 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload57 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload58 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload59 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload60 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload61 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload62 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload63 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload64 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload65 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload66 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload67 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload68 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload69 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload70 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload71 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload72 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload73 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload74 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload75 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload76 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload77 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload78 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload79 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload80 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload81 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload82 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload83 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload84 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload85 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload86 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload87 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload88 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload89 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload90 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload91 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload92 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload93 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload94 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload95 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload96 bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
cwire vg 0 100f

.save v(vg) v(vddh)

* ----------------------------------------------------------------------------
* Staircase and figures
* ----------------------------------------------------------------------------
* The step is held at 10 ns because the npn13G2 stalled the start-up at
* longer steps.
.control
set num_threads=1
tran 10n 220u 0 10n
meas tran vg_3v00 avg v(vg) from=58u  to=60u
meas tran vg_3v15 avg v(vg) from=98u  to=100u
meas tran vg_3v30 avg v(vg) from=138u to=140u
meas tran vg_3v45 avg v(vg) from=178u to=180u
meas tran vg_3v60 avg v(vg) from=218u to=220u
let levels = vector(5)
let levels[0] = vg_3v00
let levels[1] = vg_3v15
let levels[2] = vg_3v30
let levels[3] = vg_3v45
let levels[4] = vg_3v60
let vg_vddh_shift_pct = 100 * (vecmax(levels) - vecmin(levels)) / vg_3v30
echo "vg_vddh_shift_pct = $&vg_vddh_shift_pct"
echo "vg_3v30_v = $&vg_3v30"
.endc

.end
