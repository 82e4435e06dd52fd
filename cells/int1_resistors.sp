* ============================================================================
* int1_resistors.sp        first-integrator triode input and DAC pairs
* ============================================================================
* Every device sits at 0.3 V on both ends, so its drain-source voltage is only
* the signal. Junction areas follow the kit's single-finger rule (0.34 um ends).

.subckt int1_resistors inp inn dacp dacn sump sumn vg vss

* input pair R1, 75 kohm at VG near 2.45 V
* 2u/27.5u: W/L set by the resistance, area by the pair's matching
xr1p inp  vg sump vss sg13_hv_nmos w=2u l=27.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr1n inn  vg sumn vss sg13_hv_nmos w=2u l=27.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DAC pair Rdac1, equal to R1 so that full scale is the reference
xrdp dacp vg sump vss sg13_hv_nmos w=2u l=27.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrdn dacn vg sumn vss sg13_hv_nmos w=2u l=27.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends int1_resistors
