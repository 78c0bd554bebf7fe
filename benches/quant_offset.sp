* quant_offset: threshold offset of each comparator at its own test code

.param ts = 156.25n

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
* The differential input x is set between clocks by altering vxp and vxn.
vcmp cmp 0 0.9
vxp xp cmp dc -0.4
rinp xp vinp 10k
vcmn cmn 0 0.9
vxn xn cmn dc 0.4
rinn xn vinn 10k

xq vinp vinn clk d0 d1 d2 vqp vqn vdd 0 mekloop_quantizer

* DAC switch driver loads
cl0 d0 0 20f
cl1 d1 0 20f
cl2 d2 0 20f

.save v(vdd) v(d0) v(d1) v(d2) v(xq.ql) v(xq.qm) v(xq.qh)

.control
let ts = 156.25n
let tstop0 = 10.5n + 70n

* test codes and ideal thresholds
* Each comparator is tested at the code in which every comparator below it
* decides 1 (000, 001, 011), so a decision of 0 leaves the code where it was.
* After a 1 the code steps up, and x = threshold - 0.1 V brings it back.
compose test_code values 0 1 3
compose ideal values (-0.7) (-0.1) (0.5)
let span = 40m
let steps = 9

* successive approximation, one decision per clock
* The simulation stops just before every falling edge. The decisions of that
* clock give the code of the next one, and x for the next clock is set while
* the gates are still held. The time step is kept at 0.5 ns or less, because
* with 2 ns steps ngspice flipped a retiming flip-flop's slave latch while a
* comparator regenerated, which no circuit event explains.
let comp = 0
let lo = -span
let hi = span
let done = 0
let testing = 0
let n = 0
let x = -0.8
alter vxp dc = x / 2
alter vxn dc = -x / 2
stop when time = $&tstop0
tran 0.5n 25u 0 0.5n
while (comp lt 3) and (n lt 150)
  let vm = v(vdd)[0] / 2
  let last = length(time) - 1
  let code_now = (v(d0)[last] gt vm) + 2 * (v(d1)[last] gt vm) + 4 * (v(d2)[last] gt vm)
  let q0 = v(xq.ql)[last] gt vm
  let q1 = v(xq.qm)[last] gt vm
  let q2 = v(xq.qh)[last] gt vm
  let code_next = q0 + 2 * q1 + 4 * q2
  let decision = q0 * (comp eq 0) + q1 * (comp eq 1) + q2 * (comp eq 2)

  if testing and (code_now eq test_code[comp])
    if decision
      let hi = (lo + hi) / 2
    else
      let lo = (lo + hi) / 2
    end
    let done = done + 1
  end
  if done ge steps
    let offset = 1000 * (lo + hi) / 2
    if comp eq 0
      let offset_low = offset
    end
    if comp eq 1
      let offset_mid = offset
    end
    if comp eq 2
      let offset_high = offset
    end
    let comp = comp + 1
    let lo = -span
    let hi = span
    let done = 0
  end

  if comp lt 3
    if code_next eq test_code[comp]
      let x = ideal[comp] + (lo + hi) / 2
      let testing = 1
    else
      let x = ideal[comp] - 0.1
      let testing = 0
    end
    alter vxp dc = x / 2
    alter vxn dc = -x / 2
    let n = n + 1
    let tnext = tstop0 + n * ts
    stop when time = $&tnext
    resume
  end
end

* A result at the edge of the window means the trip point lies outside it.
echo "search_clocks = $&n"
echo "offset_low_mv = $&offset_low"
echo "offset_mid_mv = $&offset_mid"
echo "offset_high_mv = $&offset_high"
.endc

.end
