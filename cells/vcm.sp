* ============================================================================
* vcm.sp                   common-mode midpoint of the references
* ============================================================================

.subckt vcm vrefp vrefn vcm pd vdd vss

* divider, four 115u units: 236 kohm typical, 213 kohm at the low corner
xrtopa vrefp  topmid vss rppd w=0.5u l=115u b=0
xrtopb topmid vcm    vss rppd w=0.5u l=115u b=0
xrbota vcm    botmid vss rppd w=0.5u l=115u b=0
xrbotb botmid vrefn  vss rppd w=0.5u l=115u b=0

* decoupling, 3 pF against the 59 kohm source: pole near 0.9 MHz
xcdec vcm vss cap_cmim w=45u l=45u

.ends vcm
