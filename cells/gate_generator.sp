* ============================================================================
* gate_generator.sp        rppd string and 5-bit gate-voltage tree
* ============================================================================
* Taps run from 0.56 to 0.95 of VDDH so that each code moves the triode
* resistance by an equal 2.7 % at tt and 27 C. That span is what the trim
* needs at 27 C across process, capacitor corners and VDDH. A 2 % step
* would leave slow_cold and fast_hot outside the range. Tap lengths come
* from tools/gate_taper.py.

.subckt gate_generator trim4 trim3 trim2 trim1 trim0 vg vddh vdd vss

* ----------------------------------------------------------------------------
* Resistor string, 300 kohm
* ----------------------------------------------------------------------------
* 300 kohm holds the string near 13 uA at 3.6 V on the low rppd corner, which
* leaves room for leakage under the 15 uA budget. Every piece is 1 um wide and
* its length includes its own 70 ohm of heads, so the piece count must be kept
* when the string is redrawn.

* bottom, 0.56 VDDH in eight equal pieces
xrb1  vss      bottom1  vss rppd w=1u l=80.98u b=0
xrb2  bottom1  bottom2  vss rppd w=1u l=80.98u b=0
xrb3  bottom2  bottom3  vss rppd w=1u l=80.98u b=0
xrb4  bottom3  bottom4  vss rppd w=1u l=80.98u b=0
xrb5  bottom4  bottom5  vss rppd w=1u l=80.98u b=0
xrb6  bottom5  bottom6  vss rppd w=1u l=80.98u b=0
xrb7  bottom6  bottom7  vss rppd w=1u l=80.98u b=0
xrb8  bottom7  tap0     vss rppd w=1u l=80.98u b=0

* tap segments, each sized for a 2.7 % triode step
xrs0  tap0     tap1     vss rppd w=1u l=7.14u b=0
xrs1  tap1     tap2     vss rppd w=1u l=7.38u b=0
xrs2  tap2     tap3     vss rppd w=1u l=7.64u b=0
xrs3  tap3     tap4     vss rppd w=1u l=7.91u b=0
xrs4  tap4     tap5     vss rppd w=1u l=8.20u b=0
xrs5  tap5     tap6     vss rppd w=1u l=8.49u b=0
xrs6  tap6     tap7     vss rppd w=1u l=8.80u b=0
xrs7  tap7     tap8     vss rppd w=1u l=9.13u b=0
xrs8  tap8     tap9     vss rppd w=1u l=9.47u b=0
xrs9  tap9     tap10    vss rppd w=1u l=9.83u b=0
xrs10 tap10    tap11    vss rppd w=1u l=10.21u b=0
xrs11 tap11    tap12    vss rppd w=1u l=10.60u b=0
xrs12 tap12    tap13    vss rppd w=1u l=11.03u b=0
xrs13 tap13    tap14    vss rppd w=1u l=11.48u b=0
xrs14 tap14    tap15    vss rppd w=1u l=11.95u b=0
xrs15 tap15    tap16    vss rppd w=1u l=12.46u b=0
xrs16 tap16    tap17    vss rppd w=1u l=13.00u b=0
xrs17 tap17    tap18    vss rppd w=1u l=13.58u b=0
xrs18 tap18    tap19    vss rppd w=1u l=14.21u b=0
xrs19 tap19    tap20    vss rppd w=1u l=14.88u b=0
xrs20 tap20    tap21    vss rppd w=1u l=15.62u b=0
xrs21 tap21    tap22    vss rppd w=1u l=16.42u b=0
xrs22 tap22    tap23    vss rppd w=1u l=17.30u b=0
xrs23 tap23    tap24    vss rppd w=1u l=18.27u b=0
xrs24 tap24    tap25    vss rppd w=1u l=19.35u b=0
xrs25 tap25    tap26    vss rppd w=1u l=20.57u b=0
xrs26 tap26    tap27    vss rppd w=1u l=21.96u b=0
xrs27 tap27    tap28    vss rppd w=1u l=23.57u b=0
xrs28 tap28    tap29    vss rppd w=1u l=25.47u b=0
xrs29 tap29    tap30    vss rppd w=1u l=27.76u b=0
xrs30 tap30    tap31    vss rppd w=1u l=30.62u b=0

* top, 0.05 VDDH in two pieces
xrt1  tap31    top1     vss rppd w=1u l=28.75u b=0
xrt2  top1     vddh     vss rppd w=1u l=28.75u b=0

* ----------------------------------------------------------------------------
* Level shifters
* ----------------------------------------------------------------------------
* shiftK follows trimK at VDDH and shiftK_n is its complement. Both drains see
* VDDH, so the pull-downs are hv devices driven straight from the VDD-level
* inputs. No static current flows once a shifter has flipped. The 2u/0.5u
* pull-downs overpower the 0.5u/2u latch loads from a 1.08 V input, and the
* VDD inverters are minimum size because they only drive two gates.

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
* PMOS only, wells on VDDH. The lowest tap (1.68 V at slow_cold) must still
* turn its switches on against the body-raised threshold. At 1u/0.6u a switch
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

* ----------------------------------------------------------------------------
* Decoupling, 15.3 pF
* ----------------------------------------------------------------------------
* Five times the 3 pF of triode gates, so charge kicked back from the
* integrators moves vg by a fifth as much, and with the tap's 90 kohm the
* tree's glitches and the string's noise are filtered above 100 kHz.

xcd1 vg vss cap_cmim w=50.5u l=50.5u
xcd2 vg vss cap_cmim w=50.5u l=50.5u
xcd3 vg vss cap_cmim w=50.5u l=50.5u
xcd4 vg vss cap_cmim w=50.5u l=50.5u

.ends gate_generator
