* ============================================================================
* gate_generator.sp        gate reference, rppd string and 5-bit tree
* ============================================================================
* A Brokaw bandgap drives the top of the string, so VG does not follow VDDH
* and stays within 0.3 % from -40 to 125 C. Tap lengths come from
* tools/gate_taper.py, which makes the steps equal at ss and -40 C.

.subckt gate_generator trim4 trim3 trim2 trim1 trim0 vg pd vddh vdd vss

* ----------------------------------------------------------------------------
* Gate reference
* ----------------------------------------------------------------------------
* The NPN pair is the input stage of the loop amplifier, and the string's
* lower part is the divider that lifts the bandgap to the taps, so only
* rppd ratios set VG. The loop holds the sense node near 1.04 V and the
* string top (tap31) near 2.35 V.

* core, 1:8 at 1 uA a side, as banks of 8 and 64 devices. The kit's
* mismatch varies every npn13G2's area by 10 % whatever its size, so only
* parallel devices average it. Self-heating is off, because it is well
* under 1 mK at this current and it can stall ngspice at zero current.
xq2_1    c2        base      emitter vss  npn13G2 Nx=1 selft=0
xq2_2    c2        base      emitter vss  npn13G2 Nx=1 selft=0
xq2_3    c2        base      emitter vss  npn13G2 Nx=1 selft=0
xq2_4    c2        base      emitter vss  npn13G2 Nx=1 selft=0
xq2_5    c2        base      emitter vss  npn13G2 Nx=1 selft=0
xq2_6    c2        base      emitter vss  npn13G2 Nx=1 selft=0
xq2_7    c2        base      emitter vss  npn13G2 Nx=1 selft=0
xq2_8    c2        base      emitter vss  npn13G2 Nx=1 selft=0
xq1_1    c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_2    c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_3    c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_4    c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_5    c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_6    c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_7    c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_8    c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_9    c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_10   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_11   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_12   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_13   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_14   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_15   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_16   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_17   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_18   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_19   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_20   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_21   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_22   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_23   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_24   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_25   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_26   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_27   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_28   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_29   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_30   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_31   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_32   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_33   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_34   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_35   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_36   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_37   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_38   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_39   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_40   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_41   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_42   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_43   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_44   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_45   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_46   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_47   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_48   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_49   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_50   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_51   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_52   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_53   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_54   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_55   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_56   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_57   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_58   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_59   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_60   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_61   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_62   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_63   c1        base      e1      vss  npn13G2 Nx=1 selft=0
xq1_64   c1        base      e1      vss  npn13G2 Nx=1 selft=0

* delta-VBE resistor, 52 kohm
xre1     e1        e_mid     vss     rppd w=1u l=100u b=0
xre2     e_mid     emitter   vss     rppd w=1u l=100u b=0

* PTAT resistor, ratio to the delta-VBE resistor sets the zero temperature
* coefficient
xrp1     emitter   p1        vss     rppd w=1u l=111.7u b=0
xrp2     p1        p2        vss     rppd w=1u l=111.7u b=0
xrp3     p2        p3        vss     rppd w=1u l=111.7u b=0
xrp4     p3        p4        vss     rppd w=1u l=111.7u b=0
xrp5     p4        p5        vss     rppd w=1u l=111.7u b=0
xrp6     p5        p6        vss     rppd w=1u l=111.7u b=0
xrp7     p6        vss       vss     rppd w=1u l=111.7u b=0

* Cascodes hold VCE at 0.4 to 1.0 V, below the 1.6 V that the npn13G2
* allows, at every VDDH. Their gates must not hang on the loop: with the
* gates on the string top, the operating point failed at most temperatures.
xnc2     d2        cascode   c2      vss  sg13_hv_nmos w=2u l=1u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnc1     d1        cascode   c1      vss  sg13_hv_nmos w=2u l=1u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cascode bias, about 0.3 uA from a weak chain into two long diodes. The top
* device's gate is pdh, so PD opens the chain.
xpb1     bias1     pdh       vddh    vddh sg13_hv_pmos w=0.3u l=10u ng=1
+ as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpb2     bias2     vss       bias1   vddh sg13_hv_pmos w=0.3u l=10u ng=1
+ as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpb3     bias3     vss       bias2   vddh sg13_hv_pmos w=0.3u l=10u ng=1
+ as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpb4     cascode   vss       bias3   vddh sg13_hv_pmos w=0.3u l=10u ng=1
+ as=0.1p ad=0.1p ps=1.28u pd=1.28u
xnd1     cascode   cascode   stack   vss  sg13_hv_nmos w=0.5u l=4u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnd2     stack     stack     vss     vss  sg13_hv_nmos w=0.5u l=4u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* mirror, long for matching
xpm2     d2        d2        vddh    vddh sg13_hv_pmos w=2u l=2u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpm1     d1        d2        vddh    vddh sg13_hv_pmos w=2u l=2u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output stage, 4 uA into the string with 0.6 V across it at VDDH 3.0 V
xpo      tap31     d1        top     vddh sg13_hv_pmos w=4u l=1u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PD opens the output stage at its source and holds d1 low, which is where
* the kick leaves it at power-up. A d1 pulled to VDDH in PD stepped down on
* release, and the Miller capacitor took the empty string to -1.2 V.
* The switch is 8u/0.4u because it carries the start-up current too. At
* 2u/0.5u it held back the string, and VG settled 1.3 us later.
xpsw     top       pdh       vddh    vddh sg13_hv_pmos w=8u l=0.4u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnoff1   d1        pd        vss     vss  sg13_hv_nmos w=0.5u l=1u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PD pulls the mirror's gates to VDDH
xpoff2   d2        pdh_n     vddh    vddh sg13_hv_pmos w=0.5u l=0.5u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Miller compensation, 1 pF
xcc      tap31     d1        cap_cmim w=25.8u l=25.8u

* The NPN bases take the sense node through 5 kohm, which carries only base
* current. The loop bench injects across it.
xrprobe  sense     base      vss     rppd w=1u l=20u b=0

* ----------------------------------------------------------------------------
* Reference start-up
* ----------------------------------------------------------------------------
* With no current the string and the core sit at zero. The weak chain then
* holds kick high, and the kick device pulls d1 down, which turns the output
* stage on. Once the base rises the release device pulls kick low. PD holds
* kick low and opens the chain, so the same start-up runs again on release.

* weak pull-up, four 0.3u/10u in series for about 0.3 uA, opened by PD
xps1     kick1     pdh       vddh    vddh sg13_hv_pmos w=0.3u l=10u ng=1
+ as=0.1p ad=0.1p ps=1.28u pd=1.28u
xps2     kick2     vss       kick1   vddh sg13_hv_pmos w=0.3u l=10u ng=1
+ as=0.1p ad=0.1p ps=1.28u pd=1.28u
xps3     kick3     vss       kick2   vddh sg13_hv_pmos w=0.3u l=10u ng=1
+ as=0.1p ad=0.1p ps=1.28u pd=1.28u
xps4     kick      vss       kick3   vddh sg13_hv_pmos w=0.3u l=10u ng=1
+ as=0.1p ad=0.1p ps=1.28u pd=1.28u
xnrel    kick      base      vss     vss  sg13_hv_nmos w=1u l=1u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnkick   d1        kick      vss     vss  sg13_hv_nmos w=0.5u l=1u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PD holds kick low, so the kick is re-armed by the weak pull-up on release
xnkoff   kick      pd        vss     vss  sg13_hv_nmos w=0.5u l=1u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Resistor string, 587 kohm
* ----------------------------------------------------------------------------
* Every piece is 1 um wide and its length includes its own 70 ohm of heads,
* so the piece count must be kept when the string is redrawn. The taps span
* 1.78 to 2.35 V at tt and 27 C, which covers the trim of every process and
* capacitor corner (1.85 V for a fast part with low capacitance, 2.34 V for
* a slow part with high capacitance) plus the reference's own spread of +1.1
* to -0.9 % and about two codes of mismatch.

* divider below the sense node, 260 kohm
xrb1  vss      bottom1  vss rppd w=1u l=100.48u b=0
xrb2  bottom1  bottom2  vss rppd w=1u l=100.48u b=0
xrb3  bottom2  bottom3  vss rppd w=1u l=100.48u b=0
xrb4  bottom3  bottom4  vss rppd w=1u l=100.48u b=0
xrb5  bottom4  bottom5  vss rppd w=1u l=100.48u b=0
xrb6  bottom5  bottom6  vss rppd w=1u l=100.48u b=0
xrb7  bottom6  bottom7  vss rppd w=1u l=100.48u b=0
xrb8  bottom7  bottom8  vss rppd w=1u l=100.48u b=0
xrb9  bottom8  bottom9  vss rppd w=1u l=100.48u b=0
xrb10 bottom9  sense    vss rppd w=1u l=100.48u b=0

* sense node to the lowest tap
xrl1  sense    lower1   vss rppd w=1u l=88.83u b=0
xrl2  lower1   lower2   vss rppd w=1u l=88.83u b=0
xrl3  lower2   lower3   vss rppd w=1u l=88.83u b=0
xrl4  lower3   lower4   vss rppd w=1u l=88.83u b=0
xrl5  lower4   lower5   vss rppd w=1u l=88.83u b=0
xrl6  lower5   lower6   vss rppd w=1u l=88.83u b=0
xrl7  lower6   lower7   vss rppd w=1u l=88.83u b=0
xrl8  lower7   tap0     vss rppd w=1u l=88.83u b=0

* tap segments, equal steps in R at ss and -40 C
xrs0  tap0     tap1     vss rppd w=1u l=11.73u b=0
xrs1  tap1     tap2     vss rppd w=1u l=11.98u b=0
xrs2  tap2     tap3     vss rppd w=1u l=12.24u b=0
xrs3  tap3     tap4     vss rppd w=1u l=12.52u b=0
xrs4  tap4     tap5     vss rppd w=1u l=12.80u b=0
xrs5  tap5     tap6     vss rppd w=1u l=13.09u b=0
xrs6  tap6     tap7     vss rppd w=1u l=13.40u b=0
xrs7  tap7     tap8     vss rppd w=1u l=13.71u b=0
xrs8  tap8     tap9     vss rppd w=1u l=14.04u b=0
xrs9  tap9     tap10    vss rppd w=1u l=14.38u b=0
xrs10 tap10    tap11    vss rppd w=1u l=14.74u b=0
xrs11 tap11    tap12    vss rppd w=1u l=15.10u b=0
xrs12 tap12    tap13    vss rppd w=1u l=15.49u b=0
xrs13 tap13    tap14    vss rppd w=1u l=15.89u b=0
xrs14 tap14    tap15    vss rppd w=1u l=16.30u b=0
xrs15 tap15    tap16    vss rppd w=1u l=16.73u b=0
xrs16 tap16    tap17    vss rppd w=1u l=17.18u b=0
xrs17 tap17    tap18    vss rppd w=1u l=17.64u b=0
xrs18 tap18    tap19    vss rppd w=1u l=18.13u b=0
xrs19 tap19    tap20    vss rppd w=1u l=18.64u b=0
xrs20 tap20    tap21    vss rppd w=1u l=19.17u b=0
xrs21 tap21    tap22    vss rppd w=1u l=19.72u b=0
xrs22 tap22    tap23    vss rppd w=1u l=20.30u b=0
xrs23 tap23    tap24    vss rppd w=1u l=20.91u b=0
xrs24 tap24    tap25    vss rppd w=1u l=21.55u b=0
xrs25 tap25    tap26    vss rppd w=1u l=22.23u b=0
xrs26 tap26    tap27    vss rppd w=1u l=22.94u b=0
xrs27 tap27    tap28    vss rppd w=1u l=23.71u b=0
xrs28 tap28    tap29    vss rppd w=1u l=24.53u b=0
xrs29 tap29    tap30    vss rppd w=1u l=25.42u b=0
xrs30 tap30    tap31    vss rppd w=1u l=26.39u b=0

* ----------------------------------------------------------------------------
* Level shifters
* ----------------------------------------------------------------------------
* shiftK follows trimK at VDDH and shiftK_n is its complement. Both drains see
* VDDH, so the pull-downs are hv devices driven straight from the VDD-level
* inputs. No static current flows once a shifter has flipped. The 2u/0.5u
* pull-downs overpower the 0.5u/2u latch loads from a 1.08 V input, and the
* VDD inverters are minimum size because they only drive two gates. PD has a
* shifter of the same kind, whose pdh opens the weak chains and the output
* stage and whose pdh_n pulls the mirror's gates to VDDH.

* PD, pdh follows pd
xinnpd   pd_n      pd        vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinppd   pd_n      pd        vdd   vdd   sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdpd    pdh_n     pd        vss   vss   sg13_hv_nmos w=2u l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpdnpd   pdh       pd_n      vss   vss   sg13_hv_nmos w=2u l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpupd    pdh_n     pdh       vddh  vddh  sg13_hv_pmos w=0.5u l=2u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpunpd   pdh       pdh_n     vddh  vddh  sg13_hv_pmos w=0.5u l=2u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 4
xinn4    trim4_n   trim4     vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinp4    trim4_n   trim4     vdd   vdd   sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd4     shift4_n  trim4     vss   vss   sg13_hv_nmos w=2u l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpdn4    shift4    trim4_n   vss   vss   sg13_hv_nmos w=2u l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpu4     shift4_n  shift4    vddh  vddh  sg13_hv_pmos w=0.5u l=2u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpun4    shift4    shift4_n  vddh  vddh  sg13_hv_pmos w=0.5u l=2u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 3
xinn3    trim3_n   trim3     vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinp3    trim3_n   trim3     vdd   vdd   sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd3     shift3_n  trim3     vss   vss   sg13_hv_nmos w=2u l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpdn3    shift3    trim3_n   vss   vss   sg13_hv_nmos w=2u l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpu3     shift3_n  shift3    vddh  vddh  sg13_hv_pmos w=0.5u l=2u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpun3    shift3    shift3_n  vddh  vddh  sg13_hv_pmos w=0.5u l=2u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 2
xinn2    trim2_n   trim2     vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinp2    trim2_n   trim2     vdd   vdd   sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd2     shift2_n  trim2     vss   vss   sg13_hv_nmos w=2u l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpdn2    shift2    trim2_n   vss   vss   sg13_hv_nmos w=2u l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpu2     shift2_n  shift2    vddh  vddh  sg13_hv_pmos w=0.5u l=2u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpun2    shift2    shift2_n  vddh  vddh  sg13_hv_pmos w=0.5u l=2u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 1
xinn1    trim1_n   trim1     vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinp1    trim1_n   trim1     vdd   vdd   sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd1     shift1_n  trim1     vss   vss   sg13_hv_nmos w=2u l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpdn1    shift1    trim1_n   vss   vss   sg13_hv_nmos w=2u l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpu1     shift1_n  shift1    vddh  vddh  sg13_hv_pmos w=0.5u l=2u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpun1    shift1    shift1_n  vddh  vddh  sg13_hv_pmos w=0.5u l=2u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 0
xinn0    trim0_n   trim0     vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinp0    trim0_n   trim0     vdd   vdd   sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd0     shift0_n  trim0     vss   vss   sg13_hv_nmos w=2u l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpdn0    shift0    trim0_n   vss   vss   sg13_hv_nmos w=2u l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpu0     shift0_n  shift0    vddh  vddh  sg13_hv_pmos w=0.5u l=2u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpun0    shift0    shift0_n  vddh  vddh  sg13_hv_pmos w=0.5u l=2u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Selection tree
* ----------------------------------------------------------------------------
* PMOS only, wells on VDDH. The lowest tap (1.77 V at fast_hot with VDDH at
* 3.6 V) must still turn its switches on against the body-raised threshold. At 1u/0.6u a switch
* is 12 to 27 kohm, which only sets the settling time because vg draws no
* current. The upper branch of every pair opens on shiftK_n, the lower on
* shiftK.

* bit 0, 32 switches
xs0_0    mux1_0    shift0    tap0  vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_1    mux1_0    shift0_n  tap1  vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_2    mux1_1    shift0    tap2  vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_3    mux1_1    shift0_n  tap3  vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_4    mux1_2    shift0    tap4  vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_5    mux1_2    shift0_n  tap5  vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_6    mux1_3    shift0    tap6  vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_7    mux1_3    shift0_n  tap7  vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_8    mux1_4    shift0    tap8  vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_9    mux1_4    shift0_n  tap9  vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_10   mux1_5    shift0    tap10 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_11   mux1_5    shift0_n  tap11 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_12   mux1_6    shift0    tap12 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_13   mux1_6    shift0_n  tap13 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_14   mux1_7    shift0    tap14 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_15   mux1_7    shift0_n  tap15 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_16   mux1_8    shift0    tap16 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_17   mux1_8    shift0_n  tap17 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_18   mux1_9    shift0    tap18 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_19   mux1_9    shift0_n  tap19 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_20   mux1_10   shift0    tap20 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_21   mux1_10   shift0_n  tap21 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_22   mux1_11   shift0    tap22 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_23   mux1_11   shift0_n  tap23 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_24   mux1_12   shift0    tap24 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_25   mux1_12   shift0_n  tap25 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_26   mux1_13   shift0    tap26 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_27   mux1_13   shift0_n  tap27 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_28   mux1_14   shift0    tap28 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_29   mux1_14   shift0_n  tap29 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_30   mux1_15   shift0    tap30 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_31   mux1_15   shift0_n  tap31 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 1, 16 switches
xs1_0    mux2_0    shift1    mux1_0 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1_1    mux2_0    shift1_n  mux1_1 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1_2    mux2_1    shift1    mux1_2 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1_3    mux2_1    shift1_n  mux1_3 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1_4    mux2_2    shift1    mux1_4 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1_5    mux2_2    shift1_n  mux1_5 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1_6    mux2_3    shift1    mux1_6 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1_7    mux2_3    shift1_n  mux1_7 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1_8    mux2_4    shift1    mux1_8 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1_9    mux2_4    shift1_n  mux1_9 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1_10   mux2_5    shift1    mux1_10 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1_11   mux2_5    shift1_n  mux1_11 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1_12   mux2_6    shift1    mux1_12 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1_13   mux2_6    shift1_n  mux1_13 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1_14   mux2_7    shift1    mux1_14 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1_15   mux2_7    shift1_n  mux1_15 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 2, 8 switches
xs2_0    mux3_0    shift2    mux2_0 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2_1    mux3_0    shift2_n  mux2_1 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2_2    mux3_1    shift2    mux2_2 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2_3    mux3_1    shift2_n  mux2_3 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2_4    mux3_2    shift2    mux2_4 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2_5    mux3_2    shift2_n  mux2_5 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2_6    mux3_3    shift2    mux2_6 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2_7    mux3_3    shift2_n  mux2_7 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 3, 4 switches
xs3_0    mux4_0    shift3    mux3_0 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3_1    mux4_0    shift3_n  mux3_1 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3_2    mux4_1    shift3    mux3_2 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3_3    mux4_1    shift3_n  mux3_3 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 4, 2 switches
xs4_0    vg        shift4    mux4_0 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4_1    vg        shift4_n  mux4_1 vddh  sg13_hv_pmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PD pulls vg to VSS. The tree alone would leave it near 1.4 V, because a
* switch turns off once its tap falls near its body-raised threshold.
xnvgoff  vg       pd       vss   vss   sg13_hv_nmos w=0.5u l=1u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Decoupling, 15.3 pF
* ----------------------------------------------------------------------------
* Seven times the 2.1 pF of the 96 triode gates, so charge kicked back from
* the integrators moves vg by a seventh as much, and with at most 110 kohm at
* a tap the tree's glitches and the string's noise are filtered above 100 kHz.

xcd1 vg vss cap_cmim w=50.5u l=50.5u
xcd2 vg vss cap_cmim w=50.5u l=50.5u
xcd3 vg vss cap_cmim w=50.5u l=50.5u
xcd4 vg vss cap_cmim w=50.5u l=50.5u

.ends gate_generator
