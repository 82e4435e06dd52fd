* ============================================================================
* dac.sp                   reference switches of the two feedback DACs
* ============================================================================
* The PMOS of every VREFP switch sits in its own n-well tied to VREFP. With the
* well at VDD its body effect leaves it near threshold at 0.55 V in the slow
* cold corner, and the NMOS is below threshold there too.

.subckt dac q qb hold vrefp vrefn dac1p dac1n dac2p dac2n vdd vss

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------
* The series PMOS of each NOR makes its output rise slowly and fall fast, so a
* switch opens before its partner on the same side closes. The NOR devices
* are 2u wide to drive the 15u inputs of the gate drivers.

* lowside = q and not hold: p outputs to VREFN, n outputs to VREFP
xnlpa lowside0 qb   vss  vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnlpb lowside0 hold vss  vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xplpa nlowmid  hold vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xplpb lowside0 qb   nlowmid vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* highside = qb and not hold: p outputs to VREFP, n outputs to VREFN
xnhpa highside0 q    vss  vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnhpb highside0 hold vss  vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xphpa nhighmid  hold vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xphpb highside0 q    nhighmid vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate drivers, 5u/10u for about 0.5 pF of PMOS switch gates each, and
* 2u/4u for the NMOS switch gates
xnlb lowsideb  lowside0  vss vss sg13_lv_nmos w=5u l=0.13u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u
xplb lowsideb  lowside0  vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnl  lowside   lowsideb  vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpl  lowside   lowsideb  vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

xnhb highsideb highside0 vss vss sg13_lv_nmos w=5u l=0.13u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u
xphb highsideb highside0 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnh  highside  highsideb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xph  highside  highsideb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* DAC1 switches, 750 ohm or less against 75 kohm
* ----------------------------------------------------------------------------

* VREFP gates: PMOS 96u for 550 ohm at ss, 1.08 V, -40 C; NMOS helps at tt and ff
xs1ppp dac1p highsideb vrefp vrefp sg13_lv_pmos w=8u l=0.13u ng=1 m=12
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs1ppn dac1p highside  vrefp vss   sg13_lv_nmos w=4u l=0.13u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1npp dac1n lowsideb  vrefp vrefp sg13_lv_pmos w=8u l=0.13u ng=1 m=12
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs1npn dac1n lowside   vrefp vss   sg13_lv_nmos w=4u l=0.13u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* VREFN gates: NMOS 4u for 250 ohm at 0.05 V, where the PMOS adds little
xs1pnn dac1p lowside   vrefn vss   sg13_lv_nmos w=4u l=0.13u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1pnp dac1p lowsideb  vrefn vdd   sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1nnn dac1n highside  vrefn vss   sg13_lv_nmos w=4u l=0.13u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1nnp dac1n highsideb vrefn vdd   sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* DAC2 switches, 1 % or less of the T's 41.8 kohm input
* ----------------------------------------------------------------------------
* With both summing nodes held, the T-network looks like Ra + Rb Rc / (Rb + Rc)
* = 41.8 kohm from its DAC node, so a switch moves the 543 kohm transresistance
* by its share of 41.8 kohm, thirteen times its share of 543 kohm.

* VREFP gates: PMOS 160u for about 310 ohm at ss, 1.08 V, -40 C
xs2ppp dac2p highsideb vrefp vrefp sg13_lv_pmos w=8u l=0.13u ng=1 m=20
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs2ppn dac2p highside  vrefp vss   sg13_lv_nmos w=4u l=0.13u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2npp dac2n lowsideb  vrefp vrefp sg13_lv_pmos w=8u l=0.13u ng=1 m=20
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs2npn dac2n lowside   vrefp vss   sg13_lv_nmos w=4u l=0.13u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* VREFN gates: NMOS 6u for about 130 ohm at 0.05 V, ss, -40 C
xs2pnn dac2p lowside   vrefn vss   sg13_lv_nmos w=6u l=0.13u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u
xs2pnp dac2p lowsideb  vrefn vdd   sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2nnn dac2n highside  vrefn vss   sg13_lv_nmos w=6u l=0.13u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u
xs2nnp dac2n highsideb vrefn vdd   sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends dac
