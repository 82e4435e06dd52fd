* ota_loops: loop gains of both OTAs at the top level
* ============================================================================
* ota_loops.sp             loop gains of both OTAs at the top level
* ============================================================================
* Needs .param code and hold_level and .csparam hold ahead of its
* inclusion, and the nodesets of a power-up run in the same mode beside it
* (subrail/loop_bench.py writes them all). HOLD gets a power-up of its own,
* because an operating point taken from the normal mode's nodesets fell back
* to a transient at slow_cold. Writes one table for each OTA, loop1_MODE.dat
* and loop2_MODE.dat.

.include loop_top.sp

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
* Differential loop: Middlebrook double injection at the output end of C1,
* and of C2 for OTA2. A series source cannot be placed inside an
* integrator, so its Norton equivalent (a current pair across the
* capacitor) stands in, and the replica branch gives the admittance that
* converts it back. The inductor across Rz and C2 is left closed, which is
* exact to 1 part in 1e4 above 1 kHz.
* Common-mode loop: double injection at the gate of the CMFB sense device.
* A current pair across the two sense branches is the Norton equivalent of
* a voltage source between them and the gate, and a current into the sense
* node is the current injection. The sense replica converts both back.
* Open-loop gain: output over input of each OTA at 10 Hz, driven from the
* modulator input, where the dominant poles are still two decades away.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
if hold = 1
  set mode = hold
else
  set mode = normal
end
op
let cm1 = (v(o1p) + v(o1n)) / 2
let cm2 = (v(o2p) + v(o2n)) / 2
set level1 = "$&cm1"
set level2 = "$&cm2"
echo "output_cm1_v = $&cm1"
echo "output_cm2_v = $&cm2"
let drawn1 = i(vsupply1) * 1e6
let drawn2 = i(vsupply2) * 1e6
echo "supply1_ua = $&drawn1"
echo "supply2_ua = $&drawn2"

* open-loop gain of both
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac dec 20 10 1g
let gout1 = v(o1p) - v(o1n)
let gin1 = v(xint1.sump) - v(xint1.sumn)
let gout2 = v(o2p) - v(o2n)
let gin2 = v(xint2.sump) - v(xint2.sumn)
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
set open = $curplot

foreach stage 1 2
  if $stage = 1
    set plate = xint1.sum
    set level = $level1
  else
    set plate = xint2.z
    set level = $level2
  end

  * differential voltage injection
  alter @idv{$stage}p[acmag] = 1
  alter @idv{$stage}n[acmag] = 1
  alter @idv{$stage}n[acphase] = 180
  ac dec 20 10 1g
  let branch = -i(vrep{$stage}) / v(rep{$stage})
  let vret = v(o{$stage}n) - v(o{$stage}p)
  let vfwd = vret + 2 / branch
  alter @idv{$stage}p[acmag] = 0
  alter @idv{$stage}n[acmag] = 0
  set dv = $curplot

  * differential current injection
  alter @idi{$stage}p[acmag] = 1
  alter @idi{$stage}n[acmag] = 1
  alter @idi{$stage}n[acphase] = 180
  ac dec 20 10 1g
  let branch = -i(vrep{$stage}) / v(rep{$stage})
  let ifwd = branch * (v(o{$stage}n) - v(o{$stage}p) - v({$plate}p) + v({$plate}n))
  let iret = ifwd - 2
  alter @idi{$stage}p[acmag] = 0
  alter @idi{$stage}n[acmag] = 0
  set di = $curplot

  * common-mode voltage injection
  alter @icv{$stage}p[acmag] = 1
  alter @icv{$stage}n[acmag] = 1
  ac dec 20 10 1g
  let sense = i(vsen{$stage}m)
  let cvfwd = v(xint{$stage}.xota.cms)
  let cvret = cvfwd - 1 / sense
  alter @icv{$stage}p[acmag] = 0
  alter @icv{$stage}n[acmag] = 0
  set cv = $curplot

  * common-mode current injection
  alter @ici{$stage}[acmag] = 1
  ac dec 20 10 1g
  let sense = i(vsen{$stage}m)
  let ciret = sense * (v(o{$stage}p) + v(o{$stage}n) - 2 * v(xint{$stage}.xota.cms))
  let cifwd = ciret + 1
  alter @ici{$stage}[acmag] = 0

  let gout = {$open}.gout{$stage}
  let gin = {$open}.gin{$stage}
  let ocm = $level + 0 * frequency
  wrdata loop{$stage}_{$mode}.dat {$dv}.vret {$dv}.vfwd {$di}.iret {$di}.ifwd {$cv}.cvret {$cv}.cvfwd
  + ciret cifwd gout gin ocm
end
echo "loop_done = 1"
.endc
