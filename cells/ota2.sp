* ============================================================================
* ota2.sp                  two-stage second-integrator OTA
* ============================================================================
* ota1 scaled for speed in its integrator: a quarter of the tail current into
* a small input pair, since noise here is shaped by the first integrator, and
* three quarters of the output current, for the second pole. Current sources
* mirror the 10u/1u diode on IBIAS, in 10 um fingers. Junction areas count
* ng/2+1 source and ng/2 drain ends of 0.34 um.

.subckt ota2 inp inn outp outn vcm ibias vdd vss

* bias reference, 5 uA from the pin
* 10u/1u: low overdrive leaves the tails 0.15 V at slow, cold and 1.08 V
xpb   ibias ibias vdd   vdd   sg13_lv_pmos w=10u l=1u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------

* input stage, 10 uA tail
xpt   tail  ibias vdd   vdd   sg13_lv_pmos w=20u l=1u ng=2
+ as=6.8p ad=3.4p ps=41.36u pd=20.68u
* 16u/1.6u: a small gate, because the summing-node capacitance against Rz
* puts a pole in the feedback factor near the crossover. L = 1.6 um keeps
* the DC gain above 62 dB at fast, hot.
xpip  xp    inp   tail  tail  sg13_lv_pmos w=16u l=1.6u ng=2
+ as=5.44p ad=2.72p ps=33.36u pd=16.68u
xpin  xn    inn   tail  tail  sg13_lv_pmos w=16u l=1.6u ng=2
+ as=5.44p ad=2.72p ps=33.36u pd=16.68u

* steering devices on VCM: they take the tail when the input common mode
* follows the output up, so no operating point with both outputs high exists
xpap  xp    vcm   tail  tail  sg13_lv_pmos w=5u l=10u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpan  xn    vcm   tail  tail  sg13_lv_pmos w=5u l=10u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u

* loads, 5 uA a side, 44 of 50 um on bg behind 3 Mohm
* Only 6 um follow cmc at speed, so the common-mode loop crosses below the
* cmc pole with the small Miller capacitors. 3 Mohm keeps the doublet of
* the slow share a decade below that crossover.
xnlp  sp    bg    vss   vss   sg13_lv_nmos w=44u l=10u ng=5
+ as=8.976p ad=8.976p ps=54.84u pd=54.84u
xnln  sn    bg    vss   vss   sg13_lv_nmos w=44u l=10u ng=5
+ as=8.976p ad=8.976p ps=54.84u pd=54.84u
xnkp  sp    cmc   vss   vss   sg13_lv_nmos w=6u l=10u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnkn  sn    cmc   vss   vss   sg13_lv_nmos w=6u l=10u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrbg  cmc   bg    vss   rppd w=0.5u l=5760u b=0

* 20u/2u cascodes in weak inversion
xncp  xp    vcas  sp    vss   sg13_lv_nmos w=20u l=2u ng=2
+ as=6.8p ad=3.4p ps=41.36u pd=20.68u
xncn  xn    vcas  sn    vss   sg13_lv_nmos w=20u l=2u ng=2
+ as=6.8p ad=3.4p ps=41.36u pd=20.68u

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

* 15 uA a side
* 7u/2.5u in 1 um fingers: the narrow fingers raise VT, so VGS stays high
* enough to hold the cascodes in saturation at fast, hot, while gm/gds
* rises to 24 from the 21 of a single 5u/2u finger
xnop  outp  xp    vss   vss   sg13_lv_nmos w=7u l=2.5u ng=7
+ as=1.36p ad=1.36p ps=10.72u pd=10.72u
xnon  outn  xn    vss   vss   sg13_lv_nmos w=7u l=2.5u ng=7
+ as=1.36p ad=1.36p ps=10.72u pd=10.72u
xpop  outp  ibias vdd   vdd   sg13_lv_pmos w=30u l=1u ng=3
+ as=6.8p ad=6.8p ps=41.36u pd=41.36u
xpon  outn  ibias vdd   vdd   sg13_lv_pmos w=30u l=1u ng=3
+ as=6.8p ad=6.8p ps=41.36u pd=41.36u

* Miller compensation, 0.68 pF with a 29 kohm zero resistor
* The left-half-plane zero, near 10 MHz at typical, offsets the feedback
* factor's pole. A larger Rz lifts the loop gain to about 0 dB from 10 to
* 30 MHz at slow, cold through the feedforward, and the crossover passes
* 20 MHz.
xrzp  xp    zp    vss   rppd w=1u l=112u b=0
xrzn  xn    zn    vss   rppd w=1u l=112u b=0
xccp  zp    outp  cap_cmim w=21.2u l=21.2u
xccn  zn    outn  cap_cmim w=21.2u l=21.2u

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------

* sense, 1 Mohm and 200 fF a side, a light load on the output stage
xrsp  outp  cms   vss   rppd w=0.5u l=1920u b=0
xrsn  outn  cms   vss   rppd w=0.5u l=1920u b=0
xcsp  outp  cms   cap_cmim w=11.5u l=11.5u
xcsn  outn  cms   cap_cmim w=11.5u l=11.5u

* amplifier, 2.5 uA tail
xpct  ctail ibias vdd   vdd   sg13_lv_pmos w=5u l=1u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 2u/4u: low gm keeps the crossover near 0.6 MHz, below the cmc pole. A
* smaller W/L needs so much VSG that the tail leaves saturation at slow, cold.
xpcs  cmc   cms   ctail ctail sg13_lv_pmos w=2u l=4u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpcr  cr    vcm   ctail ctail sg13_lv_pmos w=2u l=4u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
* diodes at the loads' current density, trimmed to 14u so that the
* output common mode lands on 0.3 V
xnks  cmc   cmc   vss   vss   sg13_lv_nmos w=14u l=10u ng=2
+ as=4.76p ad=2.38p ps=29.36u pd=14.68u
xnkr  cr    cr    vss   vss   sg13_lv_nmos w=14u l=10u ng=2
+ as=4.76p ad=2.38p ps=29.36u pd=14.68u

.ends ota2
