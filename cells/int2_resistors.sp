* ============================================================================
* int2_resistors.sp        second-integrator triode input, DAC and zero
* ============================================================================
* The unit device of the first integrator, so every loop ratio is a count
* ratio and the trim code moves all of them together.

.subckt int2_resistors inp inn dacp dacn sump sumn zp zn vg vss

* input pair R2, 150 kohm in eight units
xr2p_1  inp      vg r2p_1    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr2p_2  r2p_1    vg r2p_2    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr2p_3  r2p_2    vg r2p_3    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr2p_4  r2p_3    vg r2p_4    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr2p_5  r2p_4    vg r2p_5    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr2p_6  r2p_5    vg r2p_6    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr2p_7  r2p_6    vg r2p_7    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr2p_8  r2p_7    vg sump     vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr2n_1  inn      vg r2n_1    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr2n_2  r2n_1    vg r2n_2    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr2n_3  r2n_2    vg r2n_3    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr2n_4  r2n_3    vg r2n_4    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr2n_5  r2n_4    vg r2n_5    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr2n_6  r2n_5    vg r2n_6    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr2n_7  r2n_6    vg r2n_7    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr2n_8  r2n_7    vg sumn     vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u

* DAC T-network Rdac2, 554 kohm wanted
* A 30-unit chain was a distributed RC line that passed half of its step
* 43 to 100 ns late. Arms of two and three units and a shunt of two units in
* parallel give Ra + Rc + Ra Rc / Rb = 543 kohm (Rb, half the shunt, is
* 4.69 kohm), 1.9 % low. Each Ra carries about 0.22 V, so the T's
* transresistance is measured, not taken from these counts.
xrap_1  dacp     vg rap_1    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrap_2  rap_1    vg tp       vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrcp_1  tp       vg rcp_1    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrcp_2  rcp_1    vg rcp_2    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrcp_3  rcp_2    vg sump     vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xran_1  dacn     vg ran_1    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xran_2  ran_1    vg tn       vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrcn_1  tn       vg rcn_1    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrcn_2  rcn_1    vg rcn_2    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrcn_3  rcn_2    vg sumn     vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u

* shunt, two units in parallel between the T nodes
xrs_1   tp       vg tn       vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrs_2   tp       vg tn       vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u

* zero Rz, two units, 37.5 kohm
* The 38.7 kohm of the coefficient set compensates 0.5 Ts of loop delay. The
* measured paths take 0.55 to 0.61 Ts. There the delay sweep (make
* delay-sweep) gives its best worst case over k between 1.67 and 2 units, the
* model with the corners' block runs gives both the same worst case within
* 0.1 dB, and a larger Rz costs the hot end, so the 3 % shortfall stays.
xrzp_1  sump     vg rzp_1    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrzp_2  rzp_1    vg zp       vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrzn_1  sumn     vg rzn_1    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrzn_2  rzn_1    vg zn       vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u

.ends int2_resistors
