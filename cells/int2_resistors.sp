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

* DAC pair Rdac2, 554 kohm wanted: 30 units give 562 kohm, 1.5 % high
xrdp_1  dacp     vg rdp_1    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_2  rdp_1    vg rdp_2    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_3  rdp_2    vg rdp_3    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_4  rdp_3    vg rdp_4    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_5  rdp_4    vg rdp_5    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_6  rdp_5    vg rdp_6    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_7  rdp_6    vg rdp_7    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_8  rdp_7    vg rdp_8    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_9  rdp_8    vg rdp_9    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_10 rdp_9    vg rdp_10   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_11 rdp_10   vg rdp_11   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_12 rdp_11   vg rdp_12   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_13 rdp_12   vg rdp_13   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_14 rdp_13   vg rdp_14   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_15 rdp_14   vg rdp_15   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_16 rdp_15   vg rdp_16   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_17 rdp_16   vg rdp_17   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_18 rdp_17   vg rdp_18   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_19 rdp_18   vg rdp_19   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_20 rdp_19   vg rdp_20   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_21 rdp_20   vg rdp_21   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_22 rdp_21   vg rdp_22   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_23 rdp_22   vg rdp_23   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_24 rdp_23   vg rdp_24   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_25 rdp_24   vg rdp_25   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_26 rdp_25   vg rdp_26   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_27 rdp_26   vg rdp_27   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_28 rdp_27   vg rdp_28   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_29 rdp_28   vg rdp_29   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_30 rdp_29   vg sump     vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_1  dacn     vg rdn_1    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_2  rdn_1    vg rdn_2    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_3  rdn_2    vg rdn_3    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_4  rdn_3    vg rdn_4    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_5  rdn_4    vg rdn_5    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_6  rdn_5    vg rdn_6    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_7  rdn_6    vg rdn_7    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_8  rdn_7    vg rdn_8    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_9  rdn_8    vg rdn_9    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_10 rdn_9    vg rdn_10   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_11 rdn_10   vg rdn_11   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_12 rdn_11   vg rdn_12   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_13 rdn_12   vg rdn_13   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_14 rdn_13   vg rdn_14   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_15 rdn_14   vg rdn_15   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_16 rdn_15   vg rdn_16   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_17 rdn_16   vg rdn_17   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_18 rdn_17   vg rdn_18   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_19 rdn_18   vg rdn_19   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_20 rdn_19   vg rdn_20   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_21 rdn_20   vg rdn_21   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_22 rdn_21   vg rdn_22   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_23 rdn_22   vg rdn_23   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_24 rdn_23   vg rdn_24   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_25 rdn_24   vg rdn_25   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_26 rdn_25   vg rdn_26   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_27 rdn_26   vg rdn_27   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_28 rdn_27   vg rdn_28   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_29 rdn_28   vg rdn_29   vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_30 rdn_29   vg sumn     vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u

* zero Rz, 38.7 kohm wanted: two units give 37.5 kohm, 3 % low, well inside
* the 0.4 to 0.6 Ts that the loop delay may take
xrzp_1  sump     vg rzp_1    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrzp_2  rzp_1    vg zp       vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrzn_1  sumn     vg rzn_1    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrzn_2  rzn_1    vg zn       vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u

.ends int2_resistors
