model_ota2_loop: second OTA differential loop for the model
* ============================================================================
* model_ota2_loop.sp       second OTA differential loop for the model
* ============================================================================

.include cells/integrator2.sp

* ----------------------------------------------------------------------------
* Sources and loads
* ----------------------------------------------------------------------------

vdd    vdd   0  {vdd}
vdda   vdda  0  {vdd}
vref   ref   0  dc 0.3
vsigp  sigp  0  dc 0.3 ac 0
vsign  sign  0  dc 0.3 ac 0
* VG of the typical part after trim, so the triode loads are 75 kohm units
vgate  gsrc  0  dc 2.05
rgate  gsrc  vg    1k
rcm    ref   vcm   1k
rinp   sigp  inp   100
rinn   sign  inn   100
rdacp  ref   dacp  100
rdacn  ref   dacn  100

xint   inp inn dacp dacn outp outn vg vcm ibias 0 0 vdd 0 integrator2

* bias, 5 uA through a kit mirror
ibref  vdda  bref  dc 5u
xnbd   bref  bref  0 0 sg13_lv_nmos w=2u l=8u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnbm   ibias bref  0 0 sg13_lv_nmos w=2u l=8u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* StrongArm input pair on each output, plus wiring
xcpp1  vdd   outp  vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcpp2  vdd   outp  vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcpn1  vdd   outn  vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcpn2  vdd   outn  vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
cwp    outp  0  20f
cwn    outn  0  20f

* DC closure across Rz and C2
lc2p   xint.sump outn 1e9
lc2n   xint.sumn outp 1e9

* C2 replica, for the branch admittance
vrep   repsrc 0 dc 0 ac 1
rrep   repsrc rep 1
xrep   rep   0  cap_cmim w=50.5u l=50.5u

* injections, all off until the control section turns one set on
ivp    outn  xint.zp        dc 0 ac 0
ivn    outp  xint.zn        dc 0 ac 0
iip    0     outn           dc 0 ac 0
iin    0     outp           dc 0 ac 0

* Start the operating point from the intended common mode.
.nodeset v(outp)=0.3 v(outn)=0.3 v(xint.sump)=0.3 v(xint.sumn)=0.3

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
* Differential loop: Middlebrook double injection at the output end of C2,
* with the series source replaced by its Norton equivalent across C2 and
* converted back with the replica's admittance. The inductor path is left
* closed, which is exact to 1 part in 1e4 above 1 kHz.
* Open-loop gain: output over input of the OTA at 10 Hz, driven from the
* integrator inputs.

.control
set wr_singlescale
set wr_vecnames
op
let cmn = (v(outp) + v(outn)) / 2
set cmnormal = "$&cmn"
if cmn gt 0.25 and cmn lt 0.35
  echo "output_cm_v = $&cmn"

  * differential voltage injection (ac1)
  alter @ivp[acmag] = 1
  alter @ivn[acmag] = 1
  alter @ivn[acphase] = 180
  ac dec 20 10 1g
  let branch = -i(vrep) / v(rep)
  let vret = v(outn) - v(outp)
  let vfwd = vret + 2 / branch
  alter @ivp[acmag] = 0
  alter @ivn[acmag] = 0

  * differential current injection (ac2)
  alter @iip[acmag] = 1
  alter @iin[acmag] = 1
  alter @iin[acphase] = 180
  ac dec 20 10 1g
  let branch = -i(vrep) / v(rep)
  let ifwd = branch * (v(outn) - v(outp) - v(xint.zp) + v(xint.zn))
  let iret = ifwd - 2
  alter @iip[acmag] = 0
  alter @iin[acmag] = 0

  * open-loop gain (ac3)
  alter @vsigp[acmag] = 0.5
  alter @vsign[acmag] = 0.5
  alter @vsign[acphase] = 180
  ac dec 20 10 1g
  let gout = v(outp) - v(outn)
  let gin = v(xint.sump) - v(xint.sumn)
  let ocm = $cmnormal + 0 * frequency
  wrdata loop_normal.dat ac1.vret ac1.vfwd ac2.iret ac2.ifwd gout gin ocm
else
  echo "output common mode out of range at $&cmn V"
end
.endc

.end
