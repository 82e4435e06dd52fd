* ============================================================================
* ota1.sp                  two-stage first-integrator OTA
* ============================================================================
* Current sources mirror the 10u/1u diode on IBIAS, in 10 um fingers apart
* from the pull-ups.
* Junction areas count ng/2+1 source and ng/2 drain ends of 0.34 um.

.subckt ota1 inp inn outp outn vcm ibias vdd vss

* bias reference, 5 uA from the pin
* 10u/1u: low overdrive leaves the tails 0.2 V at slow, cold and 1.08 V
xpb   ibias ibias vdd   vdd   sg13_lv_pmos w=10u l=1u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u

* input stage, 40 uA tail
xpt   tail  ibias vdd   vdd   sg13_lv_pmos w=80u l=1u ng=8
+ as=17p ad=13.6p ps=103.4u pd=82.72u
* 60u/3u: weak inversion for gm, area and length for flicker noise
xpip  xp    inp   tail  tail  sg13_lv_pmos w=60u l=3u ng=6
+ as=13.6p ad=10.2p ps=82.72u pd=62.04u
xpin  xn    inn   tail  tail  sg13_lv_pmos w=60u l=3u ng=6
+ as=13.6p ad=10.2p ps=82.72u pd=62.04u
* 0.25 uA pull-ups: with the pair cut off they still lift the first stage, so
* the output cannot latch high when the input common mode follows it up
xpup  xp    ibias vdd   vdd   sg13_lv_pmos w=0.5u l=1u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpun  xn    ibias vdd   vdd   sg13_lv_pmos w=0.5u l=1u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cascoded loads, 20 uA each under common-mode control
* 12u/1.5u in 3 um fingers: low saturation voltage under the cascode
xnlp  sp    cmc   vss   vss   sg13_lv_nmos w=12u l=1.5u ng=4
+ as=3.06p ad=2.04p ps=20.04u pd=13.36u
xnln  sn    cmc   vss   vss   sg13_lv_nmos w=12u l=1.5u ng=4
+ as=3.06p ad=2.04p ps=20.04u pd=13.36u
* 12u/1u cascodes: the lv NMOS gives gm/gds near 25 at 0.3 V, too little alone
xncp  xp    vcas  sp    vss   sg13_lv_nmos w=12u l=1u ng=4
+ as=3.06p ad=2.04p ps=20.04u pd=13.36u
xncn  xn    vcas  sn    vss   sg13_lv_nmos w=12u l=1u ng=4
+ as=3.06p ad=2.04p ps=20.04u pd=13.36u

* output stage, 20 uA a side
* 6u/2u: its 0.4 V gate-source voltage is the headroom of the cascoded loads
xnop  outp  xp    vss   vss   sg13_lv_nmos w=6u l=2u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnon  outn  xn    vss   vss   sg13_lv_nmos w=6u l=2u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpop  outp  ibias vdd   vdd   sg13_lv_pmos w=40u l=1u ng=4
+ as=10.2p ad=6.8p ps=62.04u pd=41.36u
xpon  outn  ibias vdd   vdd   sg13_lv_pmos w=40u l=1u ng=4
+ as=10.2p ad=6.8p ps=62.04u pd=41.36u

* Miller compensation, 5 pF with a 12 kohm zero resistor
* Rz is well above 1/gm of the output stage, so the zero is left-half-plane and
* keeps the margin with the 10 pF tester load in hold mode.
xrzp  xp    zp    vss   rppd w=1u l=46u b=0
xrzn  xn    zn    vss   rppd w=1u l=46u b=0
xccp  zp    outp  cap_cmim w=57.7u l=57.7u
xccn  zn    outn  cap_cmim w=57.7u l=57.7u

* common-mode sense, 500 kohm and 200 fF a side
xrsp  outp  cms   vss   rppd w=0.5u l=960u b=0
xrsn  outn  cms   vss   rppd w=0.5u l=960u b=0
xcsp  outp  cms   cap_cmim w=11.5u l=11.5u
xcsn  outn  cms   cap_cmim w=11.5u l=11.5u

* common-mode amplifier, 10 uA tail
xpct  ctail ibias vdd   vdd   sg13_lv_pmos w=20u l=1u ng=2
+ as=6.8p ad=3.4p ps=41.36u pd=20.68u
* 1u/1u: low gm keeps the common-mode crossover below the cmc pole, and the
* small gate leaves the sense node lightly loaded
xpcs  cmc   cms   ctail ctail sg13_lv_pmos w=1u l=1u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcr  vcas  vcm   ctail ctail sg13_lv_pmos w=1u l=1u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
* wide-swing copy of the loads, one of their four fingers
xncc  cmc   vcas  sc    vss   sg13_lv_nmos w=3u l=1u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u
xncs  sc    cmc   vss   vss   sg13_lv_nmos w=3u l=1.5u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 1u/4u: the reference side's diode doubles as the cascode bias
xncr  vcas  vcas  vss   vss   sg13_lv_nmos w=1u l=4u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends ota1
