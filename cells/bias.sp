* ============================================================================
* bias.sp                  constant-gm reference, start-up pulse and PD
* ============================================================================

.subckt bias ib1 ib2 ib3 su pd vdd vss

* ----------------------------------------------------------------------------
* PD input
* ----------------------------------------------------------------------------

xpdn      run    pd     vss    vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdp      run    pd     vdd    vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Beta multiplier, 1.5 uA a branch
* ----------------------------------------------------------------------------
* The pair is thick-oxide, because the thin-oxide NMOS at fast_hot carries
* about 60 nA per square at VGS = 0 and its diode is left with too little
* drain voltage to saturate. The diode runs at 20 nA per square at typical,
* an inversion coefficient near 0.08 (0.09 at slow_cold), so the current
* follows VT ln(8)/R. The wide device's bulk is on VSS, which takes the
* slope factor out of the law.

* PMOS mirror, long for matching
xpdiode   pgate  pgate  vdd    vdd sg13_lv_pmos w=6u l=4u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpmirror  ngate  pgate  vdd    vdd sg13_lv_pmos w=6u l=4u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u

* pair 1:8, 75 squares a unit
xndiode   ngate  ngate  vss    vss sg13_hv_nmos w=150u l=2u ng=15
+ as=27.2p ad=27.2p ps=165.44u pd=165.44u
xnwide    pgate  ngate  source vss sg13_hv_nmos w=1200u l=2u ng=120
+ as=207.4p ad=204p ps=1261.48u pd=1240.8u

* about 38 kohm for 5 uA at the outputs at 27 C
xrset1    source rmid   vss rppd w=1u l=74.3u b=0
xrset2    rmid   vss    vss rppd w=1u l=74.3u b=0

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* Each sink is 10/3 of the diode. L = 2 um keeps the drain-voltage error
* near 1 % per 0.1 V, which leaves no room for a cascode at slow_cold, where
* the OTA diodes sit only about 0.55 V above VSS.

xnout1    ib1    ngate  vss    vss sg13_hv_nmos w=500u l=2u ng=50
+ as=88.4p ad=85p ps=537.68u pd=517u
xnout2    ib2    ngate  vss    vss sg13_hv_nmos w=500u l=2u ng=50
+ as=88.4p ad=85p ps=537.68u pd=517u
xnout3    ib3    ngate  vss    vss sg13_hv_nmos w=500u l=2u ng=50
+ as=88.4p ad=85p ps=537.68u pd=517u

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* The kick pulls the PMOS gate down until the release, a copy of 4/15 of the
* diode, sinks more than the 0.1 to 0.2 uA pull-up. PD holds the kick node
* at VDD with its foot open, so the kick acts as soon as PD falls.

* weak pull-up, off in PD
xpup1     up1    pd     vdd    vdd sg13_lv_pmos w=0.15u l=10u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpup2     up2    pd     up1    vdd sg13_lv_pmos w=0.15u l=10u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpup3     up3    pd     up2    vdd sg13_lv_pmos w=0.15u l=10u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpup4     kick   pd     up3    vdd sg13_lv_pmos w=0.15u l=10u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u

xnrelease kick   ngate  vss    vss sg13_hv_nmos w=40u l=2u ng=4
+ as=10.2p ad=6.8p ps=62.04u pd=41.36u

* The release leaves the kick node about 13 mV above VSS. The short device
* in the stack keeps the kick's leakage into the PMOS gate near 1 nA at
* fast_hot, where a single 1 um device moved the current by 2 %.
xnkick    pgate  kick   kstack vss sg13_lv_nmos w=0.3u l=1u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnkstop   kstack kick   kfoot  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnkrun    kfoot  run    vss    vss sg13_lv_nmos w=0.15u l=0.13u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ----------------------------------------------------------------------------
* Start-up pulse
* ----------------------------------------------------------------------------
* The timer charges once the kick has let go. It trips where its PMOS no
* longer outruns a copy of the reference, 0.3 to 0.45 V below VDD, so a fast
* part with its larger current also charges further. The capacitor sets the
* width, 2.9 to 4.8 us over corners from 90 % supply or PD falling.

* 1/12 of a PMOS branch, 0.12 uA
xptimer   timer  pgate  vdd    vdd sg13_lv_pmos w=0.5u l=4u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctimer   timer  vss    cap_cmim w=20u l=20u

* clear while the kick runs, hold at VDD once su falls
xsreset   timer  kick   vss    vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xphold    timer  su     vdd    vdd sg13_lv_pmos w=0.15u l=2u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u

* comparator, sink 1/15 of the diode
xcmpn     late1  ngate  vss    vss sg13_hv_nmos w=10u l=2u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcmpp     late1  timer  vdd    vdd sg13_lv_pmos w=1u l=1u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* buffer, the last stage for a few hundred fF
xbuf1n    late2  late1  vss    vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbuf1p    late2  late1  vdd    vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf2n    su     late2  vss    vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbuf2p    su     late2  vdd    vdd sg13_lv_pmos w=4u l=0.13u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* PD switches
* ----------------------------------------------------------------------------
* su stays high through PD, because the timer is held empty.

xsngate   ngate  pd     vss    vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xspgate   pgate  run    vdd    vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xskick    kick   run    vdd    vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstimer   timer  pd     vss    vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bias
