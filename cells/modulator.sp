* ============================================================================
* modulator.sp             second-order MOSFET-C delta-sigma modulator
* ============================================================================
* Wire loads are estimates for the planned floorplan (about 0.2 fF/um).

.subckt modulator vdd vss vddh inp inn vrefp vrefn clk trim4 trim3 trim2 trim1 trim0
+ hold pd atp atn bs

* gate voltage, bias and common mode
xgate trim4 trim3 trim2 trim1 trim0 vg pdi vddh vdd vss gate_generator
xbias ib1 ib2 ib3 su pdi vdd vss bias
xvcm  vrefp vrefn vcm pdi vdd vss vcm

* loop filter
xint1 inp inn dac1p dac1n o1p o1n atp atn hold vg vcm ib1 su pdi vdd vss integrator1
xint2 o1p o1n dac2p dac2n o2p o2n vg vcm ib2 su pdi vdd vss integrator2

* quantizer and feedback
xquant o2p o2n clkq q qb pdi vdd vss quantizer
xdac   q qb hold vrefp vrefn dac1p dac1n dac2p dac2n vdd vss dac

* PD buffer, two inverters, so the pin sees one small gate
xpd1n pdb pd  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd1p pdb pd  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd2n pdi pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd2p pdi pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* clock buffer, a NAND with the inverse of PD and an inverter, so PD stops clkq
* low. The series pair is twice the old inverter's 1u.
xck1n clkb clk  ckpd vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xck1e ckpd pdb  vss  vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xck1p clkb clk  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xck1f clkb pdb  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xck2n clkq clkb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xck2p clkq clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* BS output buffer, sized for a 0.2 pF pin load
xbs1n bsb q   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbs1p bsb q   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbs2n bs  bsb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbs2p bs  bsb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* estimated wire loads
cw_o1p  o1p   vss 40f
cw_o1n  o1n   vss 40f
cw_o2p  o2p   vss 30f
cw_o2n  o2n   vss 30f
cw_d1p  dac1p vss 40f
cw_d1n  dac1n vss 40f
cw_d2p  dac2p vss 60f
cw_d2n  dac2n vss 60f
cw_q    q     vss 40f
cw_qb   qb    vss 40f
cw_clk  clkq  vss 30f
cw_vg   vg    vss 100f
cw_vcm  vcm   vss 60f

.ends modulator
