* quant_offset: threshold offset of each comparator at its own test code, one transient

.param ts = 156.25n
* Gear integration, because with trapezoidal steps of 2 ns and more the
* comparators decided at random within about 5 mV of the trip point at
* ff_hot. Steps of 1 ns or less also cure it, at 1.4 times the cost.
.options klu method=gear

* supplies and references
vdd vdd 0 {vdd}
vqp vqps 0 1.25
rqp vqps vqp 50
vqn vqns 0 0.55
rqn vqns vqn 50

* clock
* Rising edges (50%) at 10.5 ns + n Ts, falling edges half a period later.
vclk clks 0 pulse(0 {vdd} 10n 1n 1n {ts / 2 - 1n} {ts})
rclk clks clk 50

* input
* The differential input x and the code are set between clocks by altering
* vxp, vxn, vf0 and vf1. Each change is a 1 ns ramp for x and a 0.3 ns edge
* for the code, as a flip-flop would give it, because a step into the 200 ohm
* drivers costs hundreds of femtosecond time steps. The source is integrator
* 2's output, 10 kohm with 200 fF of node capacitance (Cf, Cc and the output
* drains). The capacitance matters: when the sampling switches open, their
* channel charge divides by the impedance on each side, and with 10 kohm
* alone the lower comparator's threshold moved 5 mV at tt and 7 mV at ff_hot.
vcmp cmp 0 0.9
vxp xp cmp pwl(0 -0.35)
rinp xp vinp 10k
vcmn cmn 0 0.9
vxn xn cmn pwl(0 0.35)
rinn xn vinn 10k
cinp vinp 0 200f
cinn vinn 0 200f

xq vinp vinn clk d0 d1 d2 vqp vqn vdd 0 mekloop_quantizer

* code
* The retimed code is overdriven through 200 ohm, so the decoder and the
* matrix take the code that the search sets, whatever the comparators decide.
* The comparators' own SR latch outputs stay free and give the decisions.
vf0 f0 0 pwl(0 0)
rf0 f0 d0 200
vf1 f1 0 pwl(0 0)
rf1 f1 d1 200
vf2 f2 0 dc 0
rf2 f2 d2 200

* DAC switch driver loads
cl0 d0 0 20f
cl1 d1 0 20f
cl2 d2 0 20f

.save v(vdd) v(d0) v(d1) v(d2) v(xq.ql) v(xq.qm) v(xq.qh)

.control
* one thread a run, because threads cost a loop run 50% more CPU for 20% less time
set num_threads=1
let ts = 156.25n
let tstop0 = 10n + ts / 2 - 0.2n

* search window
* Four halvings of +-32 mV (four times the limit on the offset's sigma) leave
* a 4 mV bracket, whose rounding adds 1.2 mV rms, about 3% to a sigma of
* 5 mV. A fifth halving cost 0.3 minutes a sample on the extracted netlist.
* A bracket that still touches the window's edge means that the trip point
* lies outside it. That comparator's offset is then not printed, and its
* threshold error is given as 32 mV, the least it can be.
let span = 32m
let steps = 4

* test codes and ideal thresholds
* Comparator c is tested at code index c (000, 001, 011), where its ideal
* threshold is -0.7, -0.1 or +0.5 V. The three searches take turns, so each
* test follows a clock at the index below it (the lower comparator's at
* index 2) and every step of one search has the same history.
compose ideal values (-0.7) (-0.1) (0.5)
compose bit0 values 0 1 1
compose bit1 values 0 0 1
let lo = vector(3) * 0 - span
let hi = vector(3) * 0 + span
let code_errors = 0

* one decision per clock
* The simulation stops 8 ns before every falling edge, reads the decision of
* the comparator under test and the code it was taken at, and sets x and the
* code for the next clock while the gates are still held.
let n = 0
let c = 0
let x = -0.7
let level0 = 0
let level1 = 0
stop when time = $&tstop0
tran 1n 4u 0 10n
while n le 3 * steps
  let vm = v(vdd)[0] / 2
  let last = length(time) - 1

  * result of the clock just ended
  if n gt 0
    let tested = c - 1 + 3 * (c eq 0)
    let code = (v(d0)[last] gt vm) + 2 * (v(d1)[last] gt vm) + 4 * (v(d2)[last] gt vm)
    if code ne bit0[tested] + 2 * bit1[tested]
      let code_errors = code_errors + 1
    end
    let decision = (v(xq.ql)[last] gt vm) * (tested eq 0) + (v(xq.qm)[last] gt vm) * (tested eq 1) + (v(xq.qh)[last] gt vm) * (tested eq 2)
    let middle = (lo[tested] + hi[tested]) / 2
    if decision
      let hi[tested] = middle
    else
      let lo[tested] = middle
    end
  end

  * input and code for the next clock
  if n lt 3 * steps
    let tnow = tstop0 + n * ts
    let xa = tnow + 0.1n
    let xb = tnow + 1.1n
    let ca = tnow + 1n
    let cb = tnow + 1.3n
    let xold = x / 2
    let x = ideal[c] + (lo[c] + hi[c]) / 2
    let xnew = x / 2
    alter @vxp[pwl] = [ 0 $&xold $&xa $&xold $&xb $&xnew ]
    let xold = -xold
    let xnew = -xnew
    alter @vxn[pwl] = [ 0 $&xold $&xa $&xold $&xb $&xnew ]
    let level = bit0[c] * v(vdd)[0]
    alter @vf0[pwl] = [ 0 $&level0 $&ca $&level0 $&cb $&level ]
    let level0 = level
    let level = bit1[c] * v(vdd)[0]
    alter @vf1[pwl] = [ 0 $&level1 $&ca $&level1 $&cb $&level ]
    let level1 = level
    let c = c + 1 - 3 * (c eq 2)
    let tnext = tstop0 + (n + 1) * ts
    stop when time = $&tnext
    resume
  end
  let n = n + 1
end

* results
let n = n - 1
echo "search_clocks = $&n"
echo "code_errors = $&code_errors"
let window_misses = 0
if code_errors gt 0
  echo "search failed: the code differed from the one set in $&code_errors clocks"
else
  let c = 0
  foreach name low mid high
    let offset = 1000 * (lo[c] + hi[c]) / 2
    if (lo[c] le -span) or (hi[c] ge span)
      echo "$name comparator: trip point outside +-32 mV of its ideal threshold"
      let window_misses = window_misses + 1
      let error = 1000 * span
      echo "threshold_error_mv = $&error"
    else
      let error = abs(offset)
      echo "offset_{$name}_mv = $&offset"
      echo "threshold_error_mv = $&error"
    end
    let c = c + 1
  end
  echo "window_misses = $&window_misses"
end
.endc

.end
