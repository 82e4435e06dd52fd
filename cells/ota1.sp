* ============================================================================
* ota1.sp                  two-stage first-integrator OTA
* ============================================================================
* Current sources mirror the 10u/1u diode on IBIAS, in fingers of 10 um or
* less.
* The Miller capacitors return to the cascode sources, not to the first-stage
* outputs, so no zero resistor is needed.
* Junction areas count ng/2+1 source and ng/2 drain ends of 0.34 um.

.subckt ota1 inp inn outp outn vcm ibias su pd vdd vss

* bias reference, 5 uA from the pin
* 10u/1u: low overdrive leaves the tails 0.2 V at slow, cold and 1.08 V
xpb   ibias ibias vdd   vdd   sg13_lv_pmos w=10u l=1u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------

* input stage, 60 uA tail
xpt   tail  ibias vdd   vdd   sg13_lv_pmos w=120u l=1u ng=12
+ as=23.8p ad=20.4p ps=144.8u pd=124.1u
* 400u/4u: 1600 um2 a side for flicker noise, near weak inversion for gm.
* Its 9.7 pF gate sits against the 15.3 pF of C1 and sets the feedback factor
* near 0.6, so a larger pair costs crossover. The wells sit on VDD, because
* the body effect lifts the tail by about 0.1 V and keeps the pair saturated
* at fast_hot, where the bias block gives 7.4 uA.
xpip  xp    inp   tail  vdd   sg13_lv_pmos w=400u l=4u ng=40
+ as=71.4p ad=68p ps=434.3u pd=413.6u
xpin  xn    inn   tail  vdd   sg13_lv_pmos w=400u l=4u ng=40
+ as=71.4p ad=68p ps=434.3u pd=413.6u

* Steering devices on VCM carry a few percent of the tail in normal
* operation. When the input common mode follows the output up (a bench
* inductor across C1 does this), they take the whole tail and lift the first
* stage, so no operating point with both outputs high exists. At 10u/10u they
* could not, once part of the loads hangs on the cascode bias.
xpap  xp    vcm   tail  vdd   sg13_lv_pmos w=10u l=2u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpan  xn    vcm   tail  vdd   sg13_lv_pmos w=10u l=2u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Loads, 30 uA a side, L = 10 um because their flicker current falls with L.
* Nine tenths hang on bg, so the common-mode loop drives only the small part
* at speed. bg follows cmc through 2 Mohm and the load copy bc through
* 190 kohm, which alone would take about 15 us to charge its 50 to 70 pF.
xnlp  sp    bg    vss   vss   sg13_lv_nmos w=260u l=10u ng=26
+ as=47.6p ad=44.2p ps=289.5u pd=268.8u
xnln  sn    bg    vss   vss   sg13_lv_nmos w=260u l=10u ng=26
+ as=47.6p ad=44.2p ps=289.5u pd=268.8u
xnkp  sp    cmc   vss   vss   sg13_lv_nmos w=30u l=10u ng=3
+ as=6.8p ad=6.8p ps=41.36u pd=41.36u
xnkn  sn    cmc   vss   vss   sg13_lv_nmos w=30u l=10u ng=3
+ as=6.8p ad=6.8p ps=41.36u pd=41.36u
xrbg  cmc   bg    vss   rppd w=0.5u l=3840u b=0
xrbc  bc    bg    vss   rppd w=0.5u l=360u b=0
* 10 pF more on bg moves the doublet of the bg path down and gave the
* common-mode loop 0.7 deg at ff, 1.08 V and 125 C. It is two units,
* because the rules allow 5625 um2 a MIM device. Resistors of twice the
* length would do the same in less area, but they lowered the output common
* mode at fast, hot by 11 mV, which the first integrator's range cannot
* spare.
xcbg1 bg    vss   cap_cmim w=58u l=58u
xcbg2 bg    vss   cap_cmim w=58u l=58u

* 120u/2u cascodes: weak inversion, so a 0.36 V first-stage level at
* fast_hot still holds both them and the loads in saturation
xncp  xp    vcas  sp    vss   sg13_lv_nmos w=120u l=2u ng=12
+ as=23.8p ad=20.4p ps=144.8u pd=124.1u
xncn  xn    vcas  sn    vss   sg13_lv_nmos w=120u l=2u ng=12
+ as=23.8p ad=20.4p ps=144.8u pd=124.1u

* cascode bias, 5 uA through copies of a load and of a cascode at twice
* its current density, so the loads see about their own VGS as VDS
xpbn  vcas  ibias vdd   vdd   sg13_lv_pmos w=10u l=1u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnbc  vcas  vcas  bc    vss   sg13_lv_nmos w=10u l=2u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnbl  bc    bc    vss   vss   sg13_lv_nmos w=50u l=10u ng=5
+ as=10.2p ad=10.2p ps=62.04u pd=62.04u

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------

* 45 uA a side, for the non-dominant pole against about 6 pF of load
* 24u/3u: low enough a saturation voltage to follow the integrator to 0.1 V
* with 71 uA at fast, hot, and a VGS that keeps the first stage above the
* cascode stack. At 2 um the loop gain rose to 0 dB near 50 MHz at slow, cold.
xnop  outp  xp    vss   vss   sg13_lv_nmos w=24u l=3u ng=4
+ as=6.12p ad=4.08p ps=38.04u pd=25.36u
xnon  outn  xn    vss   vss   sg13_lv_nmos w=24u l=3u ng=4
+ as=6.12p ad=4.08p ps=38.04u pd=25.36u
* L = 2 um: with 1 um their flicker noise was among the largest at 125 C
xpop  outp  ibias vdd   vdd   sg13_lv_pmos w=160u l=2u ng=16
+ as=30.6p ad=27.2p ps=186.1u pd=165.4u
xpon  outn  ibias vdd   vdd   sg13_lv_pmos w=160u l=2u ng=16
+ as=30.6p ad=27.2p ps=186.1u pd=165.4u

* Miller compensation, 5.75 pF into the cascode source
* 5.75 pF holds the crossover above 8 MHz at ff, wcs and 125 C while the
* common-mode margin, which the same capacitors set, stays above 55 deg at
* ss and -40 C.
xccp1 sp    outp  cap_cmim w=62u l=62u
xccn1 sn    outn  cap_cmim w=62u l=62u

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------

* sense, 500 kohm and 200 fF a side
xrsp  outp  cms   vss   rppd w=0.5u l=960u b=0
xrsn  outn  cms   vss   rppd w=0.5u l=960u b=0
xcsp  outp  cms   cap_cmim w=11.5u l=11.5u
xcsn  outn  cms   cap_cmim w=11.5u l=11.5u

* amplifier, 15.75 uA tail
* The tail runs 5 % above twice a diode's current, so the output common
* mode sits about 15 mV above VCM, which lifts the low side of the swing at
* fast, hot. A 10 % lift also raised R2's and the T-network's common mode
* at slow, cold and moved the DAC2 ratio to +3.1 %. The tail is large
* against the gate area of the loads on cmc, so the diodes' gm puts the
* cmc pole well above the common-mode crossover.
xpct  ctail ibias vdd   vdd   sg13_lv_pmos w=31.5u l=1u ng=6
+ as=7.14p ad=5.355p ps=44.72u pd=33.54u
* 6u/2u: low gm keeps the crossover near 400 kHz, below the cmc pole, and a
* VGS low enough to hold the tail in saturation at ss, 1.08 V and 125 C. The
* small gate keeps the sense network's division against it small.
xpcs  cmc   cms   ctail ctail sg13_lv_pmos w=6u l=2u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpcr  cr    vcm   ctail ctail sg13_lv_pmos w=6u l=2u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u
* diodes at the loads' current density
xnks  cmc   cmc   vss   vss   sg13_lv_nmos w=81.9u l=10u ng=9
+ as=15.47p ad=15.47p ps=94.4u pd=94.4u
xnkr  cr    cr    vss   vss   sg13_lv_nmos w=81.9u l=10u ng=9
+ as=15.47p ad=15.47p ps=94.4u pd=94.4u

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* While SU is high, a replica of the cascode bias branch at three times its
* current and width is joined to bc, and bg is joined to bc, so bg reaches
* its final level within about 2 us at 3.6 uA. The replica runs at the
* density of the original, so the switch between them carries no current
* when SU falls, and the replica is turned off behind it. Copies that were
* switched out of the original branch itself left a step of 8 mV on bc.
* bg stays joined to bc through xnsu for a few microseconds more, and the
* 190 kohm tie holds it from then on. With xnsu opening together with the
* copies, bg kept 0.5 mV of their step, which held the output common mode
* 15 mV off for 10 us.
xpsu  sufeed ibias vdd  vdd   sg13_lv_pmos w=30u l=1u ng=3
+ as=6.8p ad=6.8p ps=41.36u pd=41.36u
* in the drain, where its drop moves no current
xpsw  vx    sub   sufeed vdd  sg13_lv_pmos w=8u l=1u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
xncx  vx    vx    bx    vss   sg13_lv_nmos w=30u l=2u ng=3
+ as=6.8p ad=6.8p ps=41.36u pd=41.36u
xnbx  bx    bx    vss   vss   sg13_lv_nmos w=150u l=10u ng=15
+ as=27.2p ad=27.2p ps=165.44u pd=165.44u
* 4u/2u: a shorter switch leaked enough at fast, hot to pull the output
* common mode down by 40 mV
xnsx  bc    su    bx    vss   sg13_lv_nmos w=4u l=2u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnsu  bg    sul   bc    vss   sg13_lv_nmos w=4u l=0.5u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SU inverter
xnsi  sub   su    vss   vss   sg13_lv_nmos w=1u l=0.5u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpsi  sub   su    vdd   vdd   sg13_lv_pmos w=2u l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sul follows SU up at once and falls over a few microseconds, as about
* 50 nA at the loads' density discharges 300 fF. A MOS capacitor in place of
* xcul drew 120 nA of gate current.
xpul  sul   sub   vdd   vdd   sg13_lv_pmos w=1u l=0.5u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnue  sul   sub   dl    vss   sg13_lv_nmos w=1u l=0.5u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnul  dl    bc    vss   vss   sg13_lv_nmos w=0.5u l=10u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcul  sul   vss   cap_cmim w=14u l=14u

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

* PD inverter
xnpi  pdb   pd    vss   vss   sg13_lv_nmos w=1u l=0.5u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xppi  pdb   pd    vdd   vdd   sg13_lv_pmos w=2u l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS gates to VDD, NMOS bias gates to VSS
* Long pull-downs, because a few nA of leakage into a bias node shifts the
* output common mode at 125 C. bg has none of its own and follows bc and cmc
* through its resistors. A 1u/0.5u pull-down on bg leaked about 10 nA at
* fast, hot, which moved bg by 2 mV and the output common mode by 70 mV.
xppd  ibias pdb   vdd   vdd   sg13_lv_pmos w=1u l=0.5u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xndc  bc    pd    vss   vss   sg13_lv_nmos w=0.5u l=10u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xndv  vcas  pd    vss   vss   sg13_lv_nmos w=0.5u l=10u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xndk  cmc   pd    vss   vss   sg13_lv_nmos w=0.5u l=10u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xndr  cr    pd    vss   vss   sg13_lv_nmos w=0.5u l=10u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends ota1
