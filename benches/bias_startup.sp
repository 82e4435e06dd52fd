bias_startup: bias reference under slow and fast supply ramps and a PD cycle
* ============================================================================
* bias_startup.sp          bias start-up, PD cycle and start-up pulse
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies, 100 us and 100 ns ramps
* ----------------------------------------------------------------------------

vslow  vdd_slow  0 pwl(0 0 100u {vdd})
vfast  vdd_fast  0 pwl(0 0 100n {vdd})
vcycle vdd_cycle 0 pwl(0 0 100n {vdd})

* PD high from 20 to 30 us, long after the power-up pulse has ended
vpd pd_cycle 0 pwl(0 0 20u 0 20.01u {vdd} 30u {vdd} 30.01u 0)

* ----------------------------------------------------------------------------
* References, each loaded like the OTA bias diodes
* ----------------------------------------------------------------------------
* The OTA switch gates on su are about 300 fF in all.

xslow ib1_slow ib2_slow ib3_slow su_slow 0 vdd_slow 0 bias
vsense_slow vdd_slow load_slow dc 0
xload1_slow ib1_slow ib1_slow load_slow load_slow sg13_lv_pmos w=10u l=1u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload2_slow ib2_slow ib2_slow vdd_slow  vdd_slow  sg13_lv_pmos w=10u l=1u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload3_slow ib3_slow ib3_slow vdd_slow  vdd_slow  sg13_lv_pmos w=10u l=1u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
csu_slow su_slow 0 300f

xfast ib1_fast ib2_fast ib3_fast su_fast 0 vdd_fast 0 bias
vsense_fast vdd_fast load_fast dc 0
xload1_fast ib1_fast ib1_fast load_fast load_fast sg13_lv_pmos w=10u l=1u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload2_fast ib2_fast ib2_fast vdd_fast  vdd_fast  sg13_lv_pmos w=10u l=1u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload3_fast ib3_fast ib3_fast vdd_fast  vdd_fast  sg13_lv_pmos w=10u l=1u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
csu_fast su_fast 0 300f

* The block's own supply pin and its three loads are sensed apart, so that the
* PD current counts the block and every output sink.
xcycle ib1_cycle ib2_cycle ib3_cycle su_cycle pd_cycle block_cycle 0 bias
vblock_cycle vdd_cycle block_cycle dc 0
vsense_cycle vdd_cycle load_cycle dc 0
vrest_cycle  vdd_cycle rest_cycle dc 0
xload1_cycle ib1_cycle ib1_cycle load_cycle load_cycle sg13_lv_pmos w=10u l=1u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload2_cycle ib2_cycle ib2_cycle rest_cycle rest_cycle sg13_lv_pmos w=10u l=1u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload3_cycle ib3_cycle ib3_cycle rest_cycle rest_cycle sg13_lv_pmos w=10u l=1u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
csu_cycle su_cycle 0 300f

.save v(vdd_slow) v(vdd_fast) v(vdd_cycle) v(pd_cycle)
+ v(su_slow) v(su_fast) v(su_cycle)
+ i(vsense_slow) i(vsense_fast) i(vsense_cycle) i(vrest_cycle) i(vblock_cycle)

.control
set num_threads=1
set noaskquit
tran 10n 160u 0 20n uic

* waveforms for the post script
let supply_slow   = v(vdd_slow)
let current_slow  = i(vsense_slow)
let pulse_slow    = v(su_slow)
let supply_fast   = v(vdd_fast)
let current_fast  = i(vsense_fast)
let pulse_fast    = v(su_fast)
let cycle_supply  = v(vdd_cycle)
let cycle_current = i(vsense_cycle)
let cycle_outputs = i(vsense_cycle) + i(vrest_cycle)
let cycle_block   = i(vblock_cycle)
let cycle_pd      = v(pd_cycle)
let cycle_pulse   = v(su_cycle)
set wr_singlescale
set wr_vecnames
wrdata startup.dat supply_slow current_slow pulse_slow supply_fast current_fast pulse_fast cycle_supply cycle_current cycle_outputs cycle_block cycle_pd cycle_pulse
.endc

.end
