* ============================================================================
* int1_capacitors.sp       first-integrator feedback capacitors C1
* ============================================================================

.subckt int1_capacitors sump sumn outp outn

* C1, 15.3 pF a side in four 3.83 pF units
* top plate on the summing node, so the bottom plate loads the OTA output
xc1p1 sump outn cap_cmim w=50.5u l=50.5u
xc1p2 sump outn cap_cmim w=50.5u l=50.5u
xc1p3 sump outn cap_cmim w=50.5u l=50.5u
xc1p4 sump outn cap_cmim w=50.5u l=50.5u
xc1n1 sumn outp cap_cmim w=50.5u l=50.5u
xc1n2 sumn outp cap_cmim w=50.5u l=50.5u
xc1n3 sumn outp cap_cmim w=50.5u l=50.5u
xc1n4 sumn outp cap_cmim w=50.5u l=50.5u

.ends int1_capacitors
