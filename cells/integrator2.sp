* ============================================================================
* integrator2.sp           second MOSFET-C integrator with direct path
* ============================================================================
* outp - outn = (Rz/R2) (inp - inn) + integral of the input and DAC terms,
* so Rz in series with C2 gives the half-period loop delay its direct path.

.subckt integrator2 inp inn dacp dacn outp outn vg vcm ibias su pd vdd vss

xres inp inn dacp dacn sump sumn zp zn vg vss int2_resistors
xota sump sumn outp outn vcm ibias su pd vdd vss ota2

* C2, 3.83 pF a side
xc2p zp outn cap_cmim w=50.5u l=50.5u
xc2n zn outp cap_cmim w=50.5u l=50.5u

* estimated loads of the wires that join the three cells
* Each summing node must stay at or below 0.3 pF in total. At the operating
* point it carries about 0.24 pF: 0.186 pF of input gate (cgg of the pair
* device plus its overlaps, worst over the corners), 0.03 pF for half the
* channels of the three unit devices that end on it, 1.5 fF of their
* junctions and the 20 fF below.
cw_sump sump vss 20f
cw_sumn sumn vss 20f

.ends integrator2
