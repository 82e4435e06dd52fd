* ============================================================================
* quantizer.sp             StrongArm, NOR latch and falling-edge flop
* ============================================================================

.subckt quantizer inp inn clk q qb pd vdd vss

* ----------------------------------------------------------------------------
* Clock buffers
* ----------------------------------------------------------------------------
* The first stage is a NAND with the inverse of PD, so PD holds clkb high,
* which keeps the StrongArm in precharge and the master latch closed.

xnpdb  pdb  pd   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xppdb  pdb  pd   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* series pair at twice the old inverter's 1u
xnclkb clkb clk  clkpd vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnclke clkpd pdb vss   vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpclkb clkb clk  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpclke clkb pdb  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnclki clki clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpclki clki clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* StrongArm latch
* ----------------------------------------------------------------------------
* outp rises when inp > inn, because the inn device then carries more current.

* tail, 2u: on only while CLK is high
xtail tail clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair, 4u/0.26u for gain at the 0.3 V common mode
xinp  nodem inp tail vdd sg13_lv_pmos w=4u l=0.26u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinn  nodep inn tail vdd sg13_lv_pmos w=4u l=0.26u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cross-coupled pairs
xpcm outm outp nodem vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpcp outp outm nodep vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xncm outm outp vss   vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xncp outp outm vss   vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge to vss while CLK is low
xrsom outm  clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrsop outp  clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrsnm nodem clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrsnp nodep clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
* Two inverters isolate the latch from the StrongArm. Driven directly, the NOR
* input whose gate sits in triode loads one output more than the other, and
* that load follows the last decision, so a 1 mV input came out toggling.

xnbm1 outmb outm  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpbm1 outmb outm  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnbm2 reset outmb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpbm2 reset outmb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

xnbp1 outpb outp  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpbp1 outpb outp  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnbp2 set   outpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpbp2 set   outpb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* NOR set-reset latch
* ----------------------------------------------------------------------------
* Both StrongArm outputs are low in precharge, which is the hold state of a
* NOR latch.

* srq = nor(reset, srqb)
xnsq1 srq  reset vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnsq2 srq  srqb vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpsq1 sqmid reset vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpsq2 srq  srqb sqmid vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* srqb = nor(set, srq)
xnsb1 srqb set vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnsb2 srqb srq  vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpsb1 sbmid set vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpsb2 srqb srq  sbmid vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PD clears the latch. It outdrives the series pull-up until srqb rises.
xnsqpd srq pd   vss  vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Falling-edge flip-flop
* ----------------------------------------------------------------------------
* The master is transparent while CLK is high and the slave while it is low.

* master
xnmin master1 clki srq     vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpmin master1 clkb srq     vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnmi  master2 master1 vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpmi  master2 master1 vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnmf  masterf master2 vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpmf  masterf master2 vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnmfb master1 clkb masterf vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpmfb master1 clki masterf vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PD clears the master, which is closed then, and the open slave gives q low.
* It outdrives the feedback inverter until master2 rises.
xnmpd master1 pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* slave
xnsin slave1 clkb master2  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpsin slave1 clki master2  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnsi  slave2 slave1 vss    vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpsi  slave2 slave1 vdd    vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnsf  slavef slave2 vss    vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpsf  slavef slave2 vdd    vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnsfb slave1 clki slavef   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpsfb slave1 clkb slavef   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output drivers, 1u/2u for about 60 fF in 0.2 ns
xnq  q  slave1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpq  q  slave1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnqb qb slave2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpqb qb slave2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends quantizer
