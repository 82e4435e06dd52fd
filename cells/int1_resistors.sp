* ============================================================================
* int1_resistors.sp        first-integrator triode input and DAC chains
* ============================================================================
* Every triode resistor of both integrators is a chain of one unit device,
* 1.35u/3.6u, so that ratios hold over temperature and the model stays in
* its valid length. Four in series make 75 kohm at VG near 2.05 V (tt,
* 27 C). Every device sits at 0.3 V on both ends, so its drain-source
* voltage is only its share of the signal. Junction areas follow the kit's
* single-finger rule (0.34 um ends).

.subckt int1_resistors inp inn dacp dacn sump sumn vg vss

* input pair R1, four units a side
xr1p_1  inp      vg r1p_1    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr1p_2  r1p_1    vg r1p_2    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr1p_3  r1p_2    vg r1p_3    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr1p_4  r1p_3    vg sump     vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr1n_1  inn      vg r1n_1    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr1n_2  r1n_1    vg r1n_2    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr1n_3  r1n_2    vg r1n_3    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr1n_4  r1n_3    vg sumn     vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u

* DAC pair Rdac1, equal to R1 so that full scale is the reference
xrdp_1  dacp     vg rdp_1    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_2  rdp_1    vg rdp_2    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_3  rdp_2    vg rdp_3    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdp_4  rdp_3    vg sump     vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_1  dacn     vg rdn_1    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_2  rdn_1    vg rdn_2    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_3  rdn_2    vg rdn_3    vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrdn_4  rdn_3    vg sumn     vss sg13_hv_nmos w=1.35u l=3.6u ng=1
+ as=0.459p ad=0.459p ps=3.38u pd=3.38u

.ends int1_resistors
