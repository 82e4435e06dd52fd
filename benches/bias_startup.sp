bias_startup: bias reference under slow and fast supply ramps
* ============================================================================
* bias_startup.sp          bias start-up under slow and fast ramps
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies, 100 us and 100 ns ramps
* ----------------------------------------------------------------------------

vslow vdd_slow 0 pwl(0 0 100u {vdd})
vfast vdd_fast 0 pwl(0 0 100n {vdd})

* ----------------------------------------------------------------------------
* References, each loaded like the OTA bias diodes
* ----------------------------------------------------------------------------

xslow ib1_slow ib2_slow ib3_slow su_slow 0 vdd_slow 0 bias
vsense_slow vdd_slow load_slow dc 0
xload1_slow ib1_slow ib1_slow load_slow load_slow sg13_lv_pmos w=4u l=1u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload2_slow ib2_slow ib2_slow vdd_slow vdd_slow sg13_lv_pmos w=4u l=1u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload3_slow ib3_slow ib3_slow vdd_slow vdd_slow sg13_lv_pmos w=4u l=1u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

xfast ib1_fast ib2_fast ib3_fast su_fast 0 vdd_fast 0 bias
vsense_fast vdd_fast load_fast dc 0
xload1_fast ib1_fast ib1_fast load_fast load_fast sg13_lv_pmos w=4u l=1u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload2_fast ib2_fast ib2_fast vdd_fast vdd_fast sg13_lv_pmos w=4u l=1u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload3_fast ib3_fast ib3_fast vdd_fast vdd_fast sg13_lv_pmos w=4u l=1u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

.save v(vdd_slow) v(vdd_fast) i(vsense_slow) i(vsense_fast) i(vslow) i(vfast)

.control
set noaskquit
tran 20n 160u 0 50n uic

* waveforms for the post script
let supply_slow  = v(vdd_slow)
let current_slow = i(vsense_slow)
let supply_fast  = v(vdd_fast)
let current_fast = i(vsense_fast)
set wr_singlescale
set wr_vecnames
wrdata startup.dat supply_slow current_slow supply_fast current_fast

* supply current of one reference, three loads excluded
meas tran total_supply avg i(vfast) from=140u to=160u
meas tran load_supply  avg i(vsense_fast) from=140u to=160u
let bias_supply_ua = -1e6 * (total_supply + 3 * load_supply)
echo "bias_supply_ua = $&bias_supply_ua"
.endc

.end
