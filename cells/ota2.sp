* ============================================================================
* ota2.sp                  two-stage second-integrator OTA
* ============================================================================
* Half-current copy of ota1 with a smaller input pair, since noise here is
* shaped by the first integrator. Current sources mirror the 10u/1u diode on
* IBIAS, in 10 um fingers. Junction areas count ng/2+1 source and ng/2 drain
* ends of 0.34 um.

.subckt ota2 inp inn outp outn vcm ibias vdd vss

* bias reference, 5 uA from the pin
* 10u/1u: low overdrive leaves the tails 0.2 V at slow, cold and 1.08 V
xpb   ibias ibias vdd   vdd   sg13_lv_pmos w=10u l=1u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------

* input stage, 20 uA tail
xpt   tail  ibias vdd   vdd   sg13_lv_pmos w=40u l=1u ng=4
+ as=10.2p ad=6.8p ps=62.04u pd=41.36u
* 100u/4u: weak inversion, and a gate small against the 3.83 pF of C2
xpip  xp    inp   tail  tail  sg13_lv_pmos w=100u l=4u ng=10
+ as=20.4p ad=17p ps=124.1u pd=103.4u
xpin  xn    inn   tail  tail  sg13_lv_pmos w=100u l=4u ng=10
+ as=20.4p ad=17p ps=124.1u pd=103.4u

* steering devices on VCM: they take the tail when the input common mode
* follows the output up, so no operating point with both outputs high exists
xpap  xp    vcm   tail  tail  sg13_lv_pmos w=5u l=10u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpan  xn    vcm   tail  tail  sg13_lv_pmos w=5u l=10u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u

* loads, 10 uA a side, four fifths on bg behind 1 Mohm as in ota1
xnlp  sp    bg    vss   vss   sg13_lv_nmos w=80u l=10u ng=8
+ as=17p ad=13.6p ps=103.4u pd=82.72u
xnln  sn    bg    vss   vss   sg13_lv_nmos w=80u l=10u ng=8
+ as=17p ad=13.6p ps=103.4u pd=82.72u
xnkp  sp    cmc   vss   vss   sg13_lv_nmos w=20u l=10u ng=2
+ as=6.8p ad=3.4p ps=41.36u pd=20.68u
xnkn  sn    cmc   vss   vss   sg13_lv_nmos w=20u l=10u ng=2
+ as=6.8p ad=3.4p ps=41.36u pd=20.68u
xrbg  cmc   bg    vss   rppd w=0.5u l=1920u b=0

* 40u/2u cascodes in weak inversion
xncp  xp    vcas  sp    vss   sg13_lv_nmos w=40u l=2u ng=4
+ as=10.2p ad=6.8p ps=62.04u pd=41.36u
xncn  xn    vcas  sn    vss   sg13_lv_nmos w=40u l=2u ng=4
+ as=10.2p ad=6.8p ps=62.04u pd=41.36u

* cascode bias, 2.5 uA through copies of a load and of a cascode at twice
* its current density
xpbn  vcas  ibias vdd   vdd   sg13_lv_pmos w=5u l=1u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u
xnbc  vcas  vcas  bc    vss   sg13_lv_nmos w=5u l=2u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u
xnbl  bc    bc    vss   vss   sg13_lv_nmos w=25u l=10u ng=3
+ as=5.667p ad=5.667p ps=34.69u pd=34.69u

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------

* 10 uA a side
* 6u/4u: gm/gds near 30 at 0.3 V
xnop  outp  xp    vss   vss   sg13_lv_nmos w=6u l=4u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnon  outn  xn    vss   vss   sg13_lv_nmos w=6u l=4u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpop  outp  ibias vdd   vdd   sg13_lv_pmos w=20u l=1u ng=2
+ as=6.8p ad=3.4p ps=41.36u pd=20.68u
xpon  outn  ibias vdd   vdd   sg13_lv_pmos w=20u l=1u ng=2
+ as=6.8p ad=3.4p ps=41.36u pd=20.68u

* Miller compensation, 5.8 pF with a 24 kohm zero resistor, which is well
* above 1/gm of the output stage, so the zero is left-half-plane
xrzp  xp    zp    vss   rppd w=1u l=92u b=0
xrzn  xn    zn    vss   rppd w=1u l=92u b=0
xccp  zp    outp  cap_cmim w=62u l=62u
xccn  zn    outn  cap_cmim w=62u l=62u

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------

* sense, 500 kohm and 200 fF a side
xrsp  outp  cms   vss   rppd w=0.5u l=960u b=0
xrsn  outn  cms   vss   rppd w=0.5u l=960u b=0
xcsp  outp  cms   cap_cmim w=11.5u l=11.5u
xcsn  outn  cms   cap_cmim w=11.5u l=11.5u

* amplifier, 2.5 uA tail
xpct  ctail ibias vdd   vdd   sg13_lv_pmos w=5u l=1u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 2u/2u: low gm keeps the crossover near 250 kHz, below the cmc pole
xpcs  cmc   cms   ctail ctail sg13_lv_pmos w=2u l=2u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpcr  cr    vcm   ctail ctail sg13_lv_pmos w=2u l=2u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
* diodes at the loads' current density, trimmed to 14.8u so that the
* output common mode lands on 0.3 V
xnks  cmc   cmc   vss   vss   sg13_lv_nmos w=14.8u l=10u ng=2
+ as=5.032p ad=2.516p ps=30.96u pd=15.48u
xnkr  cr    cr    vss   vss   sg13_lv_nmos w=14.8u l=10u ng=2
+ as=5.032p ad=2.516p ps=30.96u pd=15.48u

.ends ota2
