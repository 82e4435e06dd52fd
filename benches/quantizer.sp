quantizer: decisions, decision time and supply current at +-1 mV
* ============================================================================
* quantizer.sp             quantizer decisions at a 1 mV input
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The clock buffers have their own supply, so vsupply carries only the
* quantizer's current.

vsupply vdd   0 dc {vdd}
vbuffer vddck 0 dc {vdd}

* ----------------------------------------------------------------------------
* Clock, 5.12 MHz, first rising edge at 200 ns
* ----------------------------------------------------------------------------

vclock clksrc 0 pulse(0 {vdd} 200n 200p 200p 97.45625n 195.3125n)
xnck1 clkmid clksrc 0     0     sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpck1 clkmid clksrc vddck vddck sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnck2 clk    clkmid 0     0     sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpck2 clk    clkmid vddck vddck sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Inputs, 0.3 V +- 0.5 mV through 10 kohm
* ----------------------------------------------------------------------------
* The sign changes a quarter period before each rising edge, in the order
* + - + + - - + - - + + -.

vinp inpsrc 0 pwl(
+ 0 0.3005  346.4844n 0.3005  347.4844n 0.2995  541.7969n 0.2995
+ 542.7969n 0.3005  737.1094n 0.3005  738.1094n 0.3005  932.4219n 0.3005
+ 933.4219n 0.2995  1127.7344n 0.2995  1128.7344n 0.2995  1323.0469n 0.2995
+ 1324.0469n 0.3005  1518.3594n 0.3005  1519.3594n 0.2995  1713.6719n 0.2995
+ 1714.6719n 0.2995  1908.9844n 0.2995  1909.9844n 0.3005  2104.2969n 0.3005
+ 2105.2969n 0.3005  2299.6094n 0.3005  2300.6094n 0.2995
+ )
vinn innsrc 0 pwl(
+ 0 0.2995  346.4844n 0.2995  347.4844n 0.3005  541.7969n 0.3005
+ 542.7969n 0.2995  737.1094n 0.2995  738.1094n 0.2995  932.4219n 0.2995
+ 933.4219n 0.3005  1127.7344n 0.3005  1128.7344n 0.3005  1323.0469n 0.3005
+ 1324.0469n 0.2995  1518.3594n 0.2995  1519.3594n 0.3005  1713.6719n 0.3005
+ 1714.6719n 0.3005  1908.9844n 0.3005  1909.9844n 0.2995  2104.2969n 0.2995
+ 2105.2969n 0.2995  2299.6094n 0.2995  2300.6094n 0.3005
+ )
rinp inpsrc inp 10k
rinn innsrc inn 10k

* ----------------------------------------------------------------------------
* Quantizer and its load
* ----------------------------------------------------------------------------

xdut inp inn clk q qb 0 vdd 0 quantizer

* wire and DAC driver gates
cq  q  0 55f
cqb qb 0 55f

* a defined start for the latches
.ic v(xdut.srq)=0 v(xdut.master1)=0 v(xdut.slave1)=0

.save v(vdd) v(clk) v(q) v(xdut.outp) v(xdut.outm) v(xdut.srq) v(xdut.srqb) i(vsupply)

.control
set noaskquit
tran 20p 2.6u 0 100p

* 1 for a positive input, 0 for a negative one
compose signs values 1 0 1 1 0 0 1 0 0 1 1 0
let cycles = length(signs)
let period = 195.3125e-9
meas tran vsup find v(vdd) at=150n
let half = vsup / 2
let high = 0.9 * vsup

let wrong = 0
let worst = 0
let failed = 0
let k = 0
while k < cycles
  let sign = 2 * signs[k] - 1

  * rising edge of this cycle at the quantizer pin
  let tk = -1
  let from = 200e-9 + k * period - 20e-9
  meas tran tk when v(clk)=$&half rise=1 td=$&from
  if tk < from
    let failed = failed + 1
  end

  * StrongArm output that wins
  let ts = -1
  if sign > 0
    meas tran ts when v(xdut.outp)=$&high rise=1 td=$&tk
  else
    meas tran ts when v(xdut.outm)=$&high rise=1 td=$&tk
  end
  if ts < tk
    let failed = failed + 1
  end
  if ts - tk > worst
    let worst = ts - tk
  end

  * set-reset latch, where it changes state
  let previous = 0
  if k > 0
    let previous = 2 * signs[k - 1] - 1
  end
  if sign <> previous
    let tl = -1
    if sign > 0
      meas tran tl when v(xdut.srq)=$&high rise=1 td=$&tk
    else
      meas tran tl when v(xdut.srqb)=$&high rise=1 td=$&tk
    end
    if tl < tk
      let failed = failed + 1
    end
    if tl - tk > worst
      let worst = tl - tk
    end
  end

  * q after the falling edge
  let tq = tk + period / 2 + 50e-9
  let qk = -1
  meas tran qk find v(q) at=$&tq
  if qk < 0
    let failed = failed + 1
  end
  if sign > 0
    if qk < half
      let wrong = wrong + 1
    end
  else
    if qk > half
      let wrong = wrong + 1
    end
  end
  let k = k + 1
end

* average supply current over whole cycles
let start = 200e-9
let stop = 200e-9 + cycles * period
meas tran isupply avg i(vsupply) from=$&start to=$&stop

if failed > 0
  echo "quantizer: $&failed measures failed, no figures printed"
else
  let wrong_decisions = wrong
  let decision_ns = 1e9 * worst
  let supply_ua = -1e6 * isupply
  echo "wrong_decisions = $&wrong_decisions"
  echo "decision_ns = $&decision_ns"
  echo "supply_ua = $&supply_ua"
end
.endc

.end
