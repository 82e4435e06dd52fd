* ============================================================================
* vcm.sp                   common-mode midpoint of the references
* ============================================================================

.subckt vcm vrefp vrefn vcm pd vdd vss

* divider, four 115u units: 236 kohm typical, 213 kohm at the low corner
xrtopa vrefp  topmid vss rppd w=0.5u l=115u b=0
xrtopb topmid vcm    vss rppd w=0.5u l=115u b=0
xrbota vcm    botmid vss rppd w=0.5u l=115u b=0
xrbotb botmid open   vss rppd w=0.5u l=115u b=0

* PD opens the divider at its VREFN end. At 2u/0.13u the switch is about
* 0.3 kohm, so it moves vcm by under 0.5 mV.
xnopen open   pd_n vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnpd   pd_n   pd   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xppd   pd_n   pd   vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* decoupling, 3 pF against the 59 kohm source: pole near 0.9 MHz
xcdec vcm vss cap_cmim w=45u l=45u

.ends vcm
