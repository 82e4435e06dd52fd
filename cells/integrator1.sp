* ============================================================================
* integrator1.sp           first MOSFET-C integrator with test switches
* ============================================================================
* outp - outn = (1/(R1 C1)) * integral of (inp - inn) + (dacp - dacn).
* HOLD closes the test switches onto ATP/ATN for the trim ramp.

.subckt integrator1 inp inn dacp dacn outp outn atp atn hold vg vcm ibias su pd vdd vss

xres inp inn dacp dacn sump sumn vg vss int1_resistors
xota sump sumn outp outn vcm ibias su pd vdd vss ota1
xcap sump sumn outp outn int1_capacitors

* estimated loads of the wires that join the three cells
cw_sump sump vss 20f
cw_sumn sumn vss 20f

* hold inverter
xhin holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhip holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* test switches, 1u/0.13u
* Small on purpose: at OTA1's crossover the tester's 10 pF then hangs behind
* the switch resistance, so the Miller capacitor can stay small. Against a
* 1 Mohm tester input their resistance costs a small share of the ramp slope.
xtpn outp hold  atp vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtpp outp holdb atp vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtnn outn hold  atn vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtnp outn holdb atn vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends integrator1
