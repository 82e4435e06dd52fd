* ============================================================================
* ota1.sp                  two-stage first-integrator OTA
* ============================================================================
* Current sources mirror the 10u/1u diode on IBIAS, in 10 um fingers.
* Junction areas count ng/2+1 source and ng/2 drain ends of 0.34 um.

.subckt ota1 inp inn outp outn vcm ibias vdd vss

* bias reference, 5 uA from the pin
* 10u/1u: low overdrive leaves the tails 0.2 V at slow, cold and 1.08 V
xpb   ibias ibias vdd   vdd   sg13_lv_pmos w=10u l=1u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------

* input stage, 40 uA tail
xpt   tail  ibias vdd   vdd   sg13_lv_pmos w=80u l=1u ng=8
+ as=17p ad=13.6p ps=103.4u pd=82.72u
* 400u/4u: 1600 um2 a side for flicker noise, in weak inversion for gm.
* Its 8.6 pF gate sits against the 15.3 pF of C1 and lowers the loop's
* bandwidth, which the tone after the trim sees, so it is no larger.
xpip  xp    inp   tail  tail  sg13_lv_pmos w=400u l=4u ng=40
+ as=71.4p ad=68p ps=434.3u pd=413.6u
xpin  xn    inn   tail  tail  sg13_lv_pmos w=400u l=4u ng=40
+ as=71.4p ad=68p ps=434.3u pd=413.6u

* Steering devices on VCM carry 0.5 uA in normal operation. When the input
* common mode follows the output up (a bench inductor across C1 does this),
* they take the whole tail and lift the first stage, so no operating point
* with both outputs high exists.
xpap  xp    vcm   tail  tail  sg13_lv_pmos w=10u l=10u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpan  xn    vcm   tail  tail  sg13_lv_pmos w=10u l=10u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Loads, 20 uA a side, L = 10 um because their flicker current falls with L.
* Four fifths hang on bg, which follows cmc through 1 Mohm, so the common-mode
* loop drives only the small part at speed and the full load at DC.
xnlp  sp    bg    vss   vss   sg13_lv_nmos w=160u l=10u ng=16
+ as=30.6p ad=27.2p ps=186.1u pd=165.4u
xnln  sn    bg    vss   vss   sg13_lv_nmos w=160u l=10u ng=16
+ as=30.6p ad=27.2p ps=186.1u pd=165.4u
xnkp  sp    cmc   vss   vss   sg13_lv_nmos w=40u l=10u ng=4
+ as=10.2p ad=6.8p ps=62.04u pd=41.36u
xnkn  sn    cmc   vss   vss   sg13_lv_nmos w=40u l=10u ng=4
+ as=10.2p ad=6.8p ps=62.04u pd=41.36u
xrbg  cmc   bg    vss   rppd w=0.5u l=1920u b=0

* 80u/2u cascodes: weak inversion, so a 0.37 V first-stage level at
* fast_hot still holds both them and the loads in saturation
xncp  xp    vcas  sp    vss   sg13_lv_nmos w=80u l=2u ng=8
+ as=17p ad=13.6p ps=103.4u pd=82.72u
xncn  xn    vcas  sn    vss   sg13_lv_nmos w=80u l=2u ng=8
+ as=17p ad=13.6p ps=103.4u pd=82.72u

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

* 20 uA a side
* 12u/4u: gm/gds near 30 at 0.3 V, with a VGS that keeps the first stage
* above the cascode stack
xnop  outp  xp    vss   vss   sg13_lv_nmos w=12u l=4u ng=2
+ as=4.08p ad=2.04p ps=25.36u pd=12.68u
xnon  outn  xn    vss   vss   sg13_lv_nmos w=12u l=4u ng=2
+ as=4.08p ad=2.04p ps=25.36u pd=12.68u
xpop  outp  ibias vdd   vdd   sg13_lv_pmos w=40u l=1u ng=4
+ as=10.2p ad=6.8p ps=62.04u pd=41.36u
xpon  outn  ibias vdd   vdd   sg13_lv_pmos w=40u l=1u ng=4
+ as=10.2p ad=6.8p ps=62.04u pd=41.36u

* Miller compensation, 10.3 pF with an 11 kohm zero resistor
* Rz is above 1/gm of the output stage, so the zero is left-half-plane and
* keeps the margin with the 10 pF tester load in hold mode. A larger Rz
* lets the loop gain hover near 0 dB at slow_cold through the feedforward.
* 10.3 pF rather than more: the loop's crossover sets how far the tone after
* the trim reads below the ramp's R1 C1 (-2.2 % at typical with 11.6 pF).
xrzp  xp    zp    vss   rppd w=1u l=42u b=0
xrzn  xn    zn    vss   rppd w=1u l=42u b=0
* two 58.7u units a side, because one MIM device may not exceed 5625 um2
xccp1 zp    outp  cap_cmim w=58.7u l=58.7u
xccp2 zp    outp  cap_cmim w=58.7u l=58.7u
xccn1 zn    outn  cap_cmim w=58.7u l=58.7u
xccn2 zn    outn  cap_cmim w=58.7u l=58.7u

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------

* sense, 500 kohm and 200 fF a side
xrsp  outp  cms   vss   rppd w=0.5u l=960u b=0
xrsn  outn  cms   vss   rppd w=0.5u l=960u b=0
xcsp  outp  cms   cap_cmim w=11.5u l=11.5u
xcsn  outn  cms   cap_cmim w=11.5u l=11.5u

* amplifier, 5 uA tail
xpct  ctail ibias vdd   vdd   sg13_lv_pmos w=10u l=1u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 2u/2u: low gm keeps the crossover near 200 kHz, below the cmc pole
xpcs  cmc   cms   ctail ctail sg13_lv_pmos w=2u l=2u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpcr  cr    vcm   ctail ctail sg13_lv_pmos w=2u l=2u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
* diodes at the loads' current density, trimmed to 26.5u so that the
* output common mode lands on 0.3 V
xnks  cmc   cmc   vss   vss   sg13_lv_nmos w=26.5u l=10u ng=3
+ as=6.007p ad=6.007p ps=36.69u pd=36.69u
xnkr  cr    cr    vss   vss   sg13_lv_nmos w=26.5u l=10u ng=3
+ as=6.007p ad=6.007p ps=36.69u pd=36.69u

.ends ota1
