gate_loop.sp testbench: loop gain of the gate reference
* ============================================================================
* gate_loop.sp             loop gain of the gate reference
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and trim code
* ----------------------------------------------------------------------------
vvddh   vddh   0  {vddh}
vvdd    vdd    0  {vdd}
vbias   bias   0  0.3
vtrim4  drive4 0  dc {vdd}
vtrim3  drive3 0  dc {vdd}
vtrim2  drive2 0  dc {vdd}
vtrim1  drive1 0  dc {vdd}
vtrim0  drive0 0  dc {vdd}
rtrim4  drive4 trim4  1k
rtrim3  drive3 trim3  1k
rtrim2  drive2 trim2  1k
rtrim1  drive1 trim1  1k
rtrim0  drive0 trim0  1k

* ----------------------------------------------------------------------------
* Gate generator and its load
* ----------------------------------------------------------------------------
xgate trim4 trim3 trim2 trim1 trim0 vg 0 vddh vdd 0 gate_generator

* gates of the 96 triode units and 100 fF of wire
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
xload93  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload94  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload95  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xload96  bias vg bias 0 sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
cwire   vg   0  100f

* ----------------------------------------------------------------------------
* Injections
* ----------------------------------------------------------------------------
* The loop is broken at the 5 kohm probe resistor between the string's sense
* node and the NPN bases. A current across that resistor is the Norton form
* of a series voltage source, and the replica below gives the resistor's
* admittance at the corner that converts it back.
iseries  xgate.sense  xgate.base  dc 0 ac 0
ishunt   0            xgate.base  dc 0 ac 0

vreplica replica 0 dc 0 ac 1
xreplica replica 0 0 rppd w=1u l=20u b=0

.save v(xgate.sense) v(xgate.base) v(xgate.tap31) i(vreplica) v(replica)

* ----------------------------------------------------------------------------
* Analyses and figures
* ----------------------------------------------------------------------------
* Codes 31 and 0 put the decoupling at the two ends of the tap section. The
* run stops without figures when the reference is not running, so the rows
* fail.
.control
set num_threads=1
let lowest_margin = 1000
let lowest_gain = 1000
let lowest_crossover = 1e12
foreach code 31 0
  if $code eq 0
    alter vtrim4 dc = 0
    alter vtrim3 dc = 0
    alter vtrim2 dc = 0
    alter vtrim1 dc = 0
    alter vtrim0 dc = 0
  end
  op
  let base = v(xgate.base)
  if base lt 0.9 or base gt 1.2
    echo "reference not running at code $code, base at $&base V"
    quit 1
  end

  * series voltage injection
  alter @iseries[acmag] = 1
  alter @ishunt[acmag] = 0
  ac dec 20 10 100meg
  let admittance = -i(vreplica) / v(replica)
  let forward = v(xgate.base)
  let return = v(xgate.base) - 1 / admittance
  let voltage_ratio = -return / forward
  set voltage_plot = $curplot

  * shunt current injection
  alter @iseries[acmag] = 0
  alter @ishunt[acmag] = 1
  ac dec 20 10 100meg
  let admittance = -i(vreplica) / v(replica)
  let into_string = (v(xgate.base) - v(xgate.sense)) * admittance
  let into_bases = 1 - into_string
  let current_ratio = into_string / into_bases

  let loop = ({$voltage_plot}.voltage_ratio * current_ratio - 1) / ({$voltage_plot}.voltage_ratio + current_ratio + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac crossover when loop_db=0 fall=1
  meas ac crossing_deg find loop_deg at=$&crossover
  let margin = 180 + crossing_deg
  let gain = loop_db[0]
  let kilohertz = crossover / 1e3
  echo "phase_margin_deg_code$code = $&margin"
  echo "crossover_khz_code$code = $&kilohertz"
  echo "dc_loop_gain_db_code$code = $&gain"
  if margin lt lowest_margin
    let lowest_margin = margin
  end
  if gain lt lowest_gain
    let lowest_gain = gain
  end
  if crossover lt lowest_crossover
    let lowest_crossover = crossover
  end
end
let crossover_khz = lowest_crossover / 1e3
echo "phase_margin_deg = $&lowest_margin"
echo "dc_loop_gain_db = $&lowest_gain"
echo "crossover_khz = $&crossover_khz"
.endc

.end
