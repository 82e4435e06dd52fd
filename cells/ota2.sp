* ============================================================================
* ota2.sp                  two-stage second-integrator OTA
* ============================================================================
* Half-current copy of ota1 with a smaller input pair, since noise here is
* shaped by the first integrator. Current sources mirror the 10u/1u diode on
* IBIAS, in 10 um fingers apart from the pull-ups. Junction areas count ng/2+1
* source and ng/2 drain ends of 0.34 um.

.subckt ota2 inp inn outp outn vcm ibias vdd vss

* bias reference, 5 uA from the pin
* 10u/1u: low overdrive leaves the tails 0.2 V at slow, cold and 1.08 V
xpb   ibias ibias vdd   vdd   sg13_lv_pmos w=10u l=1u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u

* input stage, 20 uA tail
xpt   tail  ibias vdd   vdd   sg13_lv_pmos w=40u l=1u ng=4
+ as=10.2p ad=6.8p ps=62.04u pd=41.36u
* 20u/1u: weak inversion, small gate so the Rz pole stays high
xpip  xp    inp   tail  tail  sg13_lv_pmos w=20u l=1u ng=2
+ as=6.8p ad=3.4p ps=41.36u pd=20.68u
xpin  xn    inn   tail  tail  sg13_lv_pmos w=20u l=1u ng=2
+ as=6.8p ad=3.4p ps=41.36u pd=20.68u

* 0.25 uA pull-ups: with the pair cut off they still lift the first stage, so
* the output cannot latch high when the input common mode follows it up
xpup  xp    ibias vdd   vdd   sg13_lv_pmos w=0.5u l=1u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpun  xn    ibias vdd   vdd   sg13_lv_pmos w=0.5u l=1u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cascoded loads, 10 uA each under common-mode control
* 6u/1.5u in 1.5 um fingers: low saturation voltage under the cascode
xnlp  sp    cmc   vss   vss   sg13_lv_nmos w=6u l=1.5u ng=4
+ as=1.53p ad=1.02p ps=11.04u pd=7.36u
xnln  sn    cmc   vss   vss   sg13_lv_nmos w=6u l=1.5u ng=4
+ as=1.53p ad=1.02p ps=11.04u pd=7.36u
* 6u/1u cascodes: the lv NMOS gives gm/gds near 25 at 0.3 V, too little alone
xncp  xp    vcas  sp    vss   sg13_lv_nmos w=6u l=1u ng=4
+ as=1.53p ad=1.02p ps=11.04u pd=7.36u
xncn  xn    vcas  sn    vss   sg13_lv_nmos w=6u l=1u ng=4
+ as=1.53p ad=1.02p ps=11.04u pd=7.36u

* output stage, 10 uA a side
* 3u/2u: its 0.4 V gate-source voltage is the headroom of the cascoded loads
xnop  outp  xp    vss   vss   sg13_lv_nmos w=3u l=2u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnon  outn  xn    vss   vss   sg13_lv_nmos w=3u l=2u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpop  outp  ibias vdd   vdd   sg13_lv_pmos w=20u l=1u ng=2
+ as=6.8p ad=3.4p ps=41.36u pd=20.68u
xpon  outn  ibias vdd   vdd   sg13_lv_pmos w=20u l=1u ng=2
+ as=6.8p ad=3.4p ps=41.36u pd=20.68u

* Miller compensation, 2.5 pF with a 30 kohm zero resistor, which is well
* above 1/gm of the output stage, so the zero is left-half-plane
xrzp  xp    zp    vss   rppd w=1u l=114u b=0
xrzn  xn    zn    vss   rppd w=1u l=114u b=0
xccp  zp    outp  cap_cmim w=40.8u l=40.8u
xccn  zn    outn  cap_cmim w=40.8u l=40.8u

* common-mode sense, 500 kohm and 200 fF a side
xrsp  outp  cms   vss   rppd w=0.5u l=960u b=0
xrsn  outn  cms   vss   rppd w=0.5u l=960u b=0
xcsp  outp  cms   cap_cmim w=11.5u l=11.5u
xcsn  outn  cms   cap_cmim w=11.5u l=11.5u

* common-mode amplifier, 5 uA tail
xpct  ctail ibias vdd   vdd   sg13_lv_pmos w=10u l=1u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 2u/2u: low gm keeps the common-mode crossover below the cmc pole
xpcs  cmc   cms   ctail ctail sg13_lv_pmos w=2u l=2u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpcr  vcas  vcm   ctail ctail sg13_lv_pmos w=2u l=2u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
* wide-swing copy of the loads, one of their four fingers
xncc  cmc   vcas  sc    vss   sg13_lv_nmos w=1.5u l=1u ng=1
+ as=0.51p ad=0.51p ps=3.68u pd=3.68u
xncs  sc    cmc   vss   vss   sg13_lv_nmos w=1.5u l=1.5u ng=1
+ as=0.51p ad=0.51p ps=3.68u pd=3.68u
* 0.5u/4u: the reference side's diode doubles as the cascode bias
xncr  vcas  vcas  vss   vss   sg13_lv_nmos w=0.5u l=4u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends ota2
