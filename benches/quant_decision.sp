* quant_decision: comparator decision time at 1 uV and 400 mV overdrive, and retiming on the falling edge

.param ts = 156.25n
* Gear integration, as in quant_offset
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
* Each side is VCM, a sine for the retiming run and a level set between
* clocks by altering vxp and vxn, as a 1 ns ramp. The source is integrator
* 2's output, as in quant_offset.
vcmp cmp 0 0.9
vsinp sinp cmp sin(0 0 1.4meg)
vxp xp sinp pwl(0 -0.05)
rinp xp vinp 10k
vcmn cmn 0 0.9
vsinn sinn cmn sin(0 0 1.4meg)
vxn xn sinn pwl(0 0.05)
rinn xn vinn 10k
cinp vinp 0 200f
cinn vinn 0 200f

xq vinp vinn clk d0 d1 d2 vqp vqn vdd 0 mekloop_quantizer

* code
* For the decision times the retimed code is held at 001 through 200 ohm,
* so the middle comparator always sees the references of its test code and
* every clock of the search has the same history. The retiming run frees
* the code by opening these drivers.
vf0 f0 0 {vdd}
rf0 f0 d0 200
vf1 f1 0 0
rf1 f1 d1 200
vf2 f2 0 0
rf2 f2 d2 200

* time step in the measured clocks
* The search runs with steps of up to 10 ns, which are too coarse to time a
* decision. A 2 GHz burst on a dummy RC, on only from 1 ns before to 23 ns
* after the rising edges of the three measured clocks, holds the step near
* 0.15 ns there. Each burst is cancelled by the same sine in antiphase 48
* periods later.
.param tb1 = {10.5n + 18 * ts - 1n}
.param tb2 = {10.5n + 20 * ts - 1n}
.param tb3 = {10.5n + 22 * ts - 1n}
vb1 b0 0 sin(0 1 2g {tb1})
vb1e b1 b0 sin(0 1 2g {tb1 + 24n} 0 180)
vb2 b2 b1 sin(0 1 2g {tb2})
vb2e b3 b2 sin(0 1 2g {tb2 + 24n} 0 180)
vb3 b4 b3 sin(0 1 2g {tb3})
vb3e b5 b4 sin(0 1 2g {tb3 + 24n} 0 180)
rb b5 bc 10
cb bc 0 1p

* DAC switch driver loads
cl0 d0 0 20f
cl1 d1 0 20f
cl2 d2 0 20f

.save v(vdd) v(clk) v(xq.ql) v(xq.qm) v(xq.qh) v(d0) v(d1) v(d2) i(vdd) i(vqp)

.control
* one thread a run, because threads cost a loop run 50% more CPU for 20% less time
set num_threads=1
let ts = 156.25n
let tstop0 = 10n + ts / 2 - 0.2n

* trip point of the middle comparator at code 001
* Sixteen halvings of +-20 mV leave a bracket of 0.6 uV. The decision time is
* then taken 1 uV above and 1 uV below the bracket's centre, each after a
* clock that decides the other way, so the SR latch output switches in the
* measured clock. Near the trip point the simulator's own error is of the
* order of a microvolt and can flip one of the two decisions. A flipped one
* leaves the latch output unmoved and is not timed, and the other is then
* more than 1 uV from the trip point. The figure is the longer of the timed
* ones.
let ideal = -0.1
let span = 20m
let steps = 16
compose overdrive values 0 (-10m) 1u 10m (-1u) (-10m) 0.4
compose expected values 0 0 1 1 0 0 1
let lo = -span
let hi = span
let code_errors = 0
let decision_1uv = 0
let timed = 0
let n = 0
let x = ideal
stop when time = $&tstop0
tran 1n 4u 0 10n
while n le steps + 6
  let vm = v(vdd)[0] / 2
  let last = length(time) - 1
  let code = (v(d0)[last] gt vm) + 2 * (v(d1)[last] gt vm) + 4 * (v(d2)[last] gt vm)
  if code ne 1
    let code_errors = code_errors + 1
  end
  let decision = v(xq.qm)[last] gt vm

  * bracket, then the measured clocks
  if (n ge 1) and (n le steps)
    if decision
      let hi = (lo + hi) / 2
    else
      let lo = (lo + hi) / 2
    end
  end
  if n gt steps
    let step = n - steps
    let trise = tstop0 + n * ts - ts / 2 - 5n
    let timing = (step eq 2) or (step eq 4) or (step eq 6)
    if timing and (decision eq expected[step])
      meas tran t_edge when v(clk)=vm rise=1 from=$&trise
      if decision
        meas tran t_q when v(xq.qm)=vm rise=1 from=$&trise
      else
        meas tran t_q when v(xq.qm)=vm fall=1 from=$&trise
      end
      let delay = (t_q - t_edge) * 1e9
      if step lt 6
        let timed = timed + 1
        if delay gt decision_1uv
          let decision_1uv = delay
        end
      else
        let decision_400mv = delay
      end
    end
    if (timing eq 0) or (step eq 6)
      if decision ne expected[step]
        echo "wrong decision in step $&step after the search"
        let code_errors = code_errors + 1
      end
    end
  end

  * input for the next clock
  if n lt steps + 6
    let tnow = tstop0 + n * ts
    let xa = tnow + 0.1n
    let xb = tnow + 1.1n
    let xold = x / 2
    if n lt steps
      let x = ideal + (lo + hi) / 2
    else
      let x = ideal + (lo + hi) / 2 + overdrive[n - steps + 1]
    end
    let xnew = x / 2
    alter @vxp[pwl] = [ 0 $&xold $&xa $&xold $&xb $&xnew ]
    let xold = -xold
    let xnew = -xnew
    alter @vxn[pwl] = [ 0 $&xold $&xa $&xold $&xb $&xnew ]
    let tnext = tstop0 + (n + 1) * ts
    stop when time = $&tnext
    resume
  end
  let n = n + 1
end
let trip_mv = 1000 * (ideal + (lo + hi) / 2)
echo "trip_mid_mv = $&trip_mv"
echo "test_code_errors = $&code_errors"
echo "timed_1uv_decisions = $&timed"
if (code_errors eq 0) and (timed gt 0)
  echo "decision_1uv_ns = $&decision_1uv"
  echo "decision_400mv_ns = $&decision_400mv"
end
destroy all
delete all

* retiming
* A 0.5 V sine at 1.4 MHz around -0.3 V moves the code up and down at any
* point of the clock. Every change of d0, d1 or d2 must come within 5 ns
* after a falling clock edge. The step is held at 0.5 ns, because with 2 ns
* steps and more ngspice flipped a retiming flip-flop's slave latch while a
* comparator regenerated.
alter rf0 = 1g
alter rf1 = 1g
alter rf2 = 1g
alter @vxp[pwl] = [ 0 -0.15 ]
alter @vxn[pwl] = [ 0 0.15 ]
alter @vsinp[sin] = [ 0 0.25 1.4meg ]
alter @vsinn[sin] = [ 0 -0.25 1.4meg ]
tran 0.5n 1250n 0 0.5n
let vm = v(vdd)[0] / 2
let code = (v(d0) gt vm) + 2 * (v(d1) gt vm) + 4 * (v(d2) gt vm)
let n = length(code)
let skip = 10
let later = code[skip + 1, n - 1]
let earlier = code[skip, n - 2]
let times = time[skip + 1, n - 1]
let changed = later ne earlier
let tfall = 10.5n + ts / 2
let since_fall = times - tfall - ts * floor((times - tfall) / ts)
let late = changed and (since_fall gt 5n)
let code_changes = mean(changed) * length(changed)
let retime_errors = mean(late) * length(late)
echo "code_changes = $&code_changes"
echo "retime_errors = $&retime_errors"

* supply current while the code moves
* The ladder's own current comes from vqp and returns through vqn.
meas tran ivdd avg i(vdd) from=166.75n to=1104.25n
meas tran ivqp avg i(vqp) from=166.75n to=1104.25n
let supply_current_ua = -ivdd * 1e6
let supply_power_uw = -ivdd * v(vdd)[0] * 1e6
let ladder_current_ua = -ivqp * 1e6
echo "supply_current_ua = $&supply_current_ua"
echo "supply_power_uw = $&supply_power_uw"
echo "ladder_current_ua = $&ladder_current_ua"
.endc

.end
