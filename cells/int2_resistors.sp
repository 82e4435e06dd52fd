* ============================================================================
* int2_resistors.sp        second-integrator triode input, DAC and zero
* ============================================================================
* Same device and gate as the first pair, so every loop ratio is a W/L ratio
* and the trim code moves all of them together.

.subckt int2_resistors inp inn dacp dacn sump sumn zp zn vg vss

* input pair R2, 150 kohm (half the W of R1)
xr2p inp  vg sump vss sg13_hv_nmos w=1u l=27.5u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr2n inn  vg sumn vss sg13_hv_nmos w=1u l=27.5u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DAC pair Rdac2, 554 kohm (3.69 times R2)
xrdp dacp vg sump vss sg13_hv_nmos w=1u l=101.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrdn dacn vg sumn vss sg13_hv_nmos w=1u l=101.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* zero Rz, 38.7 kohm in series with C2
xrzp sump vg zp vss sg13_hv_nmos w=2u l=14.2u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrzn sumn vg zn vss sg13_hv_nmos w=2u l=14.2u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends int2_resistors
