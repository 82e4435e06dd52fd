* ============================================================================
* ota2.sp                  two-stage second-integrator OTA
* ============================================================================
* Current sources mirror the 10u/1u diode on IBIAS, in fingers of 10 um or
* less. Junction areas count ng/2+1 source and ng/2 drain ends of 0.34 um,
* or (ng+1)/2 of each for odd ng.

.subckt ota2 inp inn outp outn vcm ibias su pd vdd vss

* bias reference, 5 uA from the pin
* 10u/1u: low overdrive leaves the tails 0.15 V at slow, cold and 1.08 V
xpb   ibias ibias vdd   vdd   sg13_lv_pmos w=10u  l=1u   ng=1
+ as=3.4p   ad=3.4p   ps=20.68u pd=20.68u

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------

* tail, 10 uA
* Two 40u/1u in series keep the ratio to the 1 um diode at every corner and
* raise the output resistance. C2 makes the input common mode follow the
* outputs, and the tail conductance then opposed the common-mode feedback,
* worst at fast, hot and 1.08 V. A single 40u/2u drew 13 % more at slow, cold.
xptu  tailmid ibias vdd   vdd sg13_lv_pmos w=40u  l=1u   ng=4
+ as=10.2p  ad=6.8p   ps=62.04u pd=41.36u
xpt   tail  ibias tailmid vdd sg13_lv_pmos w=40u  l=1u   ng=4
+ as=10.2p  ad=6.8p   ps=62.04u pd=41.36u

* input pair, 16u/1.6u: a small gate, since the summing-node capacitance
* against Rz puts a pole in the feedback factor near the crossover
xpip  xp    inp   tail  tail  sg13_lv_pmos w=16u  l=1.6u ng=2
+ as=5.44p  ad=2.72p  ps=33.36u pd=16.68u
xpin  xn    inn   tail  tail  sg13_lv_pmos w=16u  l=1.6u ng=2
+ as=5.44p  ad=2.72p  ps=33.36u pd=16.68u

* steering devices on VCM: they take the tail when the input common mode
* follows the output up, so no operating point with both outputs high exists
* 1u/2u keeps the W/L of 5u/10u with a 25th of the gate. The larger gates
* put 0.74 pF between the tail and VCM, which cost 13 degrees of
* common-mode margin in HOLD at fast, hot and made VCM follow the tail.
xpap  xp    vcm   tail  tail  sg13_lv_pmos w=1u   l=2u   ng=1
+ as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xpan  xn    vcm   tail  tail  sg13_lv_pmos w=1u   l=2u   ng=1
+ as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* loads, 5 uA a side in 3u/3u fingers, one of five on cmc
* The gate area is small, so bg charges within a few microseconds of the
* supply ramp. Fingers 2 um long raised the modulator's input noise by
* 0.4 uV at fast, hot through their flicker noise. The other four fingers
* follow cmc through rbg and xcbg, which hold their doublet well below the
* common-mode crossover.
xnlp  sp    bg    vss   vss   sg13_lv_nmos w=12u  l=3u   ng=4
+ as=3.06p  ad=2.04p  ps=20.04u pd=13.36u
xnln  sn    bg    vss   vss   sg13_lv_nmos w=12u  l=3u   ng=4
+ as=3.06p  ad=2.04p  ps=20.04u pd=13.36u
xnkp  sp    cmc   vss   vss   sg13_lv_nmos w=3u   l=3u   ng=1
+ as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xnkn  sn    cmc   vss   vss   sg13_lv_nmos w=3u   l=3u   ng=1
+ as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u

* 6 Mohm of rhigh, since rppd would need more than five times the length
xrbg  cmc   bg    vss   rhigh w=0.5u l=2030u b=0

* 1 pF on bg puts the doublet near 20 kHz. With the gates alone it sat near
* 50 kHz and cost 9 degrees of common-mode margin at the 1.1 MHz crossover.
* More capacitance made the common mode ring longer while SU holds bg on cmc.
xcbg  bg    vss   cap_cmim w=26u l=26u

* cascodes, 40u/2u in weak inversion
xncp  xp    vcas  sp    vss   sg13_lv_nmos w=40u  l=2u   ng=4
+ as=10.2p  ad=6.8p   ps=62.04u pd=41.36u
xncn  xn    vcas  sn    vss   sg13_lv_nmos w=40u  l=2u   ng=4
+ as=10.2p  ad=6.8p   ps=62.04u pd=41.36u

* cascode bias, 2.5 uA into a copy of an output device
* Below xp there is room for only the cascode and the load (about 0.27 V at
* fast, hot), so vcas copies the output gate voltage and not a load. The
* copy runs at three quarters of the output density, so vcas sits a little
* below xp.
xpbn  vcas  ibias vdd   vdd   sg13_lv_pmos w=5u   l=1u   ng=1
+ as=1.7p   ad=1.7p   ps=10.68u pd=10.68u
xnbo  vcas  vcas  vss   vss   sg13_lv_nmos w=3u   l=2.5u ng=3
+ as=0.68p  ad=0.68p  ps=5.36u  pd=5.36u

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------

* 15 uA a side
* 13u/2.5u in 1 um fingers: wide enough that the integrator's slope holds
* down to 0.1 V a side with the 26 uA that the bias gives at fast, hot, and
* narrow enough that its gate voltage, which is xp, leaves room for the
* cascode and the load
xnop  outp  xp    vss   vss   sg13_lv_nmos w=13u  l=2.5u ng=13
+ as=2.38p  ad=2.38p  ps=18.76u pd=18.76u
xnon  outn  xn    vss   vss   sg13_lv_nmos w=13u  l=2.5u ng=13
+ as=2.38p  ad=2.38p  ps=18.76u pd=18.76u
xpop  outp  ibias vdd   vdd   sg13_lv_pmos w=30u  l=1u   ng=3
+ as=6.8p   ad=6.8p   ps=41.36u pd=41.36u
xpon  outn  ibias vdd   vdd   sg13_lv_pmos w=30u  l=1u   ng=3
+ as=6.8p   ad=6.8p   ps=41.36u pd=41.36u

* Miller compensation, 0.47 pF with a 29 kohm zero resistor
* The T-network of Rdac2 cuts the feedback factor to about 0.53, so the
* capacitor is sized for a crossover of at least 7.7 MHz with the network
* at 125 C. A 44 kohm zero resistor let the cascode feedforward hold the
* loop gain just above 0 dB up to 32 MHz at slow, cold, with 23 degrees left.
xrzp  xp    zp    vss   rppd  w=1u   l=112u b=0
xrzn  xn    zn    vss   rppd  w=1u   l=112u b=0
xccp  zp    outp  cap_cmim w=17.5u l=17.5u
xccn  zn    outn  cap_cmim w=17.5u l=17.5u

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------

* sense, 1 Mohm and 200 fF a side, a light load on the output stage
xrsp  outp  cms   vss   rppd  w=0.5u l=1920u b=0
xrsn  outn  cms   vss   rppd  w=0.5u l=1920u b=0
xcsp  outp  cms   cap_cmim w=11.5u l=11.5u
xcsn  outn  cms   cap_cmim w=11.5u l=11.5u

* amplifier, 2.5 uA tail
xpct  ctail ibias vdd   vdd   sg13_lv_pmos w=5u   l=1u   ng=1
+ as=1.7p   ad=1.7p   ps=10.68u pd=10.68u
* 2u/4u: low gm keeps the crossover near 2 MHz, below the cmc pole. A
* smaller W/L needs so much VSG that the tail leaves saturation at slow, cold.
xpcs  cmc   cms   ctail ctail sg13_lv_pmos w=2u   l=4u   ng=1
+ as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xpcr  cr    vcm   ctail ctail sg13_lv_pmos w=2u   l=4u   ng=1
+ as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* load copies under cascode copies, at the loads' current density
* The cascodes give each copy the drain voltage of the loads, which sit near
* 0.1 V at slow, cold. With plain diodes the output common mode spread from
* 0.28 to 0.33 V over the corners. The copy width, 3.61 um, sets the output
* common mode to 0.3 V at typical.
xncs  cmc   vcas  ds    vss   sg13_lv_nmos w=10u  l=2u   ng=1
+ as=3.4p   ad=3.4p   ps=20.68u pd=20.68u
xncr  cr    vcas  dr    vss   sg13_lv_nmos w=10u  l=2u   ng=1
+ as=3.4p   ad=3.4p   ps=20.68u pd=20.68u
xnks  ds    cmc   vss   vss   sg13_lv_nmos w=3.61u l=3u  ng=1
+ as=1.227p ad=1.227p ps=7.9u   pd=7.9u
xnkr  dr    cr    vss   vss   sg13_lv_nmos w=3.61u l=3u  ng=1
+ as=1.227p ad=1.227p ps=7.9u   pd=7.9u

* ----------------------------------------------------------------------------
* Start-up and power-down
* ----------------------------------------------------------------------------

* SU shorts rbg, so bg charges with cmc. At DC bg equals cmc, so nothing
* moves when SU falls.
xnsu  bg    su    cmc   vss   sg13_lv_nmos w=1u   l=0.13u ng=1
+ as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* Half-size dummy on the inverted pulse: it takes back the channel charge
* that xnsu leaves on bg as SU falls, which cost 2 mV there and 36 mV of
* output common mode for 1 us.
xnsm  bg    sub   bg    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* SU inverter
xnsi  sub   su    vss   vss   sg13_lv_nmos w=1u   l=0.5u ng=1
+ as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xpsi  sub   su    vdd   vdd   sg13_lv_pmos w=2u   l=0.5u ng=1
+ as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* PD inverter
xnpi  pdb   pd    vss   vss   sg13_lv_nmos w=1u   l=0.5u ng=1
+ as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xppi  pdb   pd    vdd   vdd   sg13_lv_pmos w=2u   l=0.5u ng=1
+ as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* PMOS gates to VDD, NMOS bias gates to VSS
* bg follows cmc through rbg, because the leakage of a pull-down of its own
* across 6 Mohm cost 45 mV of output common mode at fast, hot.
xppd  ibias pdb   vdd   vdd   sg13_lv_pmos w=1u   l=0.5u ng=1
+ as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xndv  vcas  pd    vss   vss   sg13_lv_nmos w=0.5u  l=10u ng=1
+ as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xndk  cmc   pd    vss   vss   sg13_lv_nmos w=0.5u  l=10u ng=1
+ as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xndr  cr    pd    vss   vss   sg13_lv_nmos w=0.5u  l=10u ng=1
+ as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

.ends ota2
