* ============================================================================
* bias.sp                  constant-gm reference with three sinks
* ============================================================================
* The NMOS pair runs in weak inversion so that its current depends on the
* resistor and temperature rather than on the process corner. The current
* still follows absolute temperature, from about 3.2 uA at the slow cold
* corner to 8.8 uA at the fast hot one.

.subckt bias ib1 ib2 ib3 su pd vdd vss

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------

* PMOS mirror, 4u/2u
xpdiode  pgate pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpmirror ngate pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* NMOS pair 1:4, 10u/3u units: weak inversion, long for mirror accuracy
xndiode ngate ngate vss    vss sg13_lv_nmos w=10u l=3u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnwide  pgate ngate source vss sg13_lv_nmos w=10u l=3u ng=1 m=4
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u

* gm-setting resistor, 15.6 kohm for 5 uA at 27 C
xrset source vss vss rppd w=1u l=60u b=0

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* weak pull-up, 0.5u/20u for well under 1 uA
xpstart   kick  vss   vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
* release, a copy of the diode that holds kick low once the reference runs
xnrelease kick  ngate vss vss sg13_lv_nmos w=10u l=3u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
* kick, pulls the PMOS gate down while the reference is off
xnkick    pgate kick  vss vss sg13_lv_nmos w=1u l=0.5u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

* copies of the diode, 5 uA each
xnout1 ib1 ngate vss vss sg13_lv_nmos w=10u l=3u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnout2 ib2 ngate vss vss sg13_lv_nmos w=10u l=3u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnout3 ib3 ngate vss vss sg13_lv_nmos w=10u l=3u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u

.ends bias
