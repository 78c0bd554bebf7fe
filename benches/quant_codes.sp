* quant_codes: all eight flip-flop states through the decoder, the matrix and the held reference gates

.param ts = 156.25n

* supplies and references
vdd vdd 0 {vdd}
vqp vqps 0 1.25
rqp vqps vqp 50
vqn vqns 0 0.55
rqn vqns vqn 50
vcm vcms 0 0.9

* clock
* Rising edges (50%) at 10.5 ns + n Ts, falling edges half a period later.
vclk clks 0 pulse(0 {vdd} 10n 1n 1n {ts / 2 - 1n} {ts})
rclk clks clk 50

* input at VCM through the integrator's output resistance and node capacitance
rinp vcms vinp 10k
rinn vcms vinn 10k
cinp vinp 0 200f
cinn vinn 0 200f

xq vinp vinn clk d0 d1 d2 vqp vqn vdd 0 mekloop_quantizer

* DAC switch driver loads
cl0 d0 0 20f
cl1 d1 0 20f
cl2 d2 0 20f

* flip-flop states
* The three SR latch outputs are overdriven through 200 ohm, so the
* flip-flops load any state, the four non-thermometer ones included, at the
* next falling edge. States 0, 7, 1, 6, 2, 5, 3, 4 (d2 d1 d0 as a binary
* number) are set during clocks 1 to 8, so each step moves the references by
* up to 0.6 V.
vfql fql 0 pwl(0 0 176.25n 0 177.25n 0 332.50n 0 333.50n {vdd} 488.75n {vdd} 489.75n {vdd} 645.00n {vdd} 646.00n 0 801.25n 0 802.25n 0 957.50n 0 958.50n {vdd} 1113.75n {vdd} 1114.75n {vdd} 1270.00n {vdd} 1271.00n 0)
rfql fql xq.ql 200
vfqm fqm 0 pwl(0 0 176.25n 0 177.25n 0 332.50n 0 333.50n {vdd} 488.75n {vdd} 489.75n 0 645.00n 0 646.00n {vdd} 801.25n {vdd} 802.25n {vdd} 957.50n {vdd} 958.50n 0 1113.75n 0 1114.75n {vdd} 1270.00n {vdd} 1271.00n 0)
rfqm fqm xq.qm 200
vfqh fqh 0 pwl(0 0 176.25n 0 177.25n 0 332.50n 0 333.50n {vdd} 488.75n {vdd} 489.75n 0 645.00n 0 646.00n {vdd} 801.25n {vdd} 802.25n 0 957.50n 0 958.50n {vdd} 1113.75n {vdd} 1114.75n 0 1270.00n 0 1271.00n {vdd})
rfqh fqh xq.qh 200

.save v(vdd) v(d0) v(d1) v(d2) v(xq.o0) v(xq.o1) v(xq.o2) v(xq.o3)
.save v(xq.xcl.grp) v(xq.xcl.grn) v(xq.xcm.grp) v(xq.xcm.grn) v(xq.xch.grp) v(xq.xch.grn)
.tran 0.5n 1418.25n 0 0.5n

.control
* one thread a run, because threads cost a loop run 50% more CPU for 20% less time
set num_threads=1
run
let vsup = v(vdd)[0]
let vmid = vsup / 2
let ts = 156.25n
compose tap values 0.55 0.65 0.75 0.85 0.95 1.05 1.15 1.25
compose state values 0 7 1 6 2 5 3 4
let onehot_errors = 0
let ref_errors = 0
let worst_threshold_mv = 0
let worst_common_mv = 0

* Each state is read 1 ns before the rising edge that follows its load, half
* a clock after the code change, on the gates that each comparator holds and
* compares. A threshold, grp - grn, must be within 1 mV of the table and its
* common mode within 10 mV of 0.9 V.
let s = 0
while s lt 8
  let tread = 322n + s * ts
  let expected = state[s]

  * retimed code and decoder lines
  meas tran vd0 find v(d0) at=$&tread
  meas tran vd1 find v(d1) at=$&tread
  meas tran vd2 find v(d2) at=$&tread
  let code = (vd0 gt vmid) + 2 * (vd1 gt vmid) + 4 * (vd2 gt vmid)
  if code ne expected
    echo "state $&expected was not loaded, read back $&code"
    let onehot_errors = onehot_errors + 1
  end
  let k = 0
  if vd0 gt vmid
    let k = 1
  end
  if vd1 gt vmid
    let k = 2
  end
  if vd2 gt vmid
    let k = 3
  end
  meas tran vo0 find v(xq.o0) at=$&tread
  meas tran vo1 find v(xq.o1) at=$&tread
  meas tran vo2 find v(xq.o2) at=$&tread
  meas tran vo3 find v(xq.o3) at=$&tread
  let line = vector(4)
  let line[0] = vo0
  let line[1] = vo1
  let line[2] = vo2
  let line[3] = vo3
  let hot = mean(line gt vmid) * length(line)
  let mixed = mean((line gt 0.1 * vsup) and (line lt 0.9 * vsup)) * length(line)
  if (hot ne 1) or (mixed ne 0) or (line[k] lt vmid)
    echo "state $&expected: decoder lines $&vo0 $&vo1 $&vo2 $&vo3, expected line $&k hot"
    let onehot_errors = onehot_errors + 1
  end

  * held reference gates, lower, middle and upper comparator
  meas tran gpl find v(xq.xcl.grp) at=$&tread
  meas tran gnl find v(xq.xcl.grn) at=$&tread
  meas tran gpm find v(xq.xcm.grp) at=$&tread
  meas tran gnm find v(xq.xcm.grn) at=$&tread
  meas tran gph find v(xq.xch.grp) at=$&tread
  meas tran gnh find v(xq.xch.grn) at=$&tread
  let held = vector(6)
  let held[0] = gpl
  let held[1] = gnl
  let held[2] = gpm
  let held[3] = gnm
  let held[4] = gph
  let held[5] = gnh
  let i = 0
  while i lt 3
    let gp = held[2 * i]
    let gn = held[2 * i + 1]
    let ideal_mv = 1000 * (tap[k + 2 * i] - tap[7 - k - 2 * i])
    let threshold_mv = abs(1000 * (gp - gn) - ideal_mv)
    let common_mv = abs(1000 * ((gp + gn) / 2 - 0.9))
    if threshold_mv gt worst_threshold_mv
      let worst_threshold_mv = threshold_mv
    end
    if common_mv gt worst_common_mv
      let worst_common_mv = common_mv
    end
    if (threshold_mv gt 1) or (common_mv gt 10)
      echo "state $&expected, comparator $&i: held threshold off by $&threshold_mv mV, common mode by $&common_mv mV"
      let ref_errors = ref_errors + 1
    end
    let i = i + 1
  end
  let s = s + 1
end

echo "onehot_errors = $&onehot_errors"
echo "ref_errors = $&ref_errors"
echo "worst_threshold_error_mv = $&worst_threshold_mv"
echo "worst_common_mode_error_mv = $&worst_common_mv"
.endc

.end
