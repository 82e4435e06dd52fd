model_ota1_loop: first OTA differential loop for the model
* ============================================================================
* model_ota1_loop.sp       first OTA differential loop for the model
* ============================================================================

.include cells/integrator1.sp

* ----------------------------------------------------------------------------
* Sources and loads
* ----------------------------------------------------------------------------

vdd    vdd   0  {vdd}
vdda   vdda  0  {vdd}
vhold  hold  0  dc 0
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

xint   inp inn dacp dacn outp outn atp atn hold vg vcm ibias 0 0 vdd 0 integrator1

* bias, 5 uA through a kit mirror
ibref  vdda  bref  dc 5u
xnbd   bref  bref  0 0 sg13_lv_nmos w=2u l=8u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnbm   ibias bref  0 0 sg13_lv_nmos w=2u l=8u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tester pins, reached only in hold mode
ctp    atp   ref  10p
rtp    atp   ref  1meg
ctn    atn   ref  10p
rtn    atn   ref  1meg

* second-integrator input pair into its virtual ground
xr2    outp outn ref ref ref ref ref ref vg 0 int2_resistors

* DC closure across C1
lc1p   xint.sump outn 1e9
lc1n   xint.sumn outp 1e9

* C1 replica with its inductor, for the branch admittance
vrep   repsrc 0 dc 0 ac 1
rrep   repsrc rep 1
xrep1  rep   0  cap_cmim w=50.5u l=50.5u
xrep2  rep   0  cap_cmim w=50.5u l=50.5u
xrep3  rep   0  cap_cmim w=50.5u l=50.5u
xrep4  rep   0  cap_cmim w=50.5u l=50.5u
lrep   rep   0  1e9

* injections, all off until the control section turns one set on
ivp    outn  xint.sump      dc 0 ac 0
ivn    outp  xint.sumn      dc 0 ac 0
iip    0     outn           dc 0 ac 0
iin    0     outp           dc 0 ac 0

* Start the operating point from the intended common mode.
.nodeset v(outp)=0.3 v(outn)=0.3 v(xint.sump)=0.3 v(xint.sumn)=0.3

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
* Differential loop: Middlebrook double injection at the output end of the
* C1 branch. A series source cannot be placed inside integrator1, so its
* Norton equivalent (a current pair across C1 and the inductor) stands in,
* and the replica branch gives the admittance that converts it back.
* Open-loop gain: output over input of the OTA at 10 Hz, driven from the
* integrator inputs, where the dominant pole is still two decades away.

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
  let ifwd = branch * (v(outn) - v(outp) - v(xint.sump) + v(xint.sumn))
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
