* quant_codes: all eight flip-flop states through the decoder and the switching matrix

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

* input at VCM through the integrator's output resistance
rinp vcms vinp 10k
rinn vcms vinn 10k

xq vinp vinn clk d0 d1 d2 vqp vqn vdd 0 mekloop_quantizer

* DAC switch driver loads
cl0 d0 0 20f
cl1 d1 0 20f
cl2 d2 0 20f

* flip-flop states
* The three SR latch outputs are overdriven through 200 ohm, so the
* flip-flops load any state, the four non-thermometer ones included, at the
* next falling edge. State 0, 7, 1, 6, 2, 5, 3, 4 (d2 d1 d0 as a binary
* number) is set during clocks 1 to 8, so each step moves the references by
* up to 0.6 V.
vfql fql 0 pwl(0 0 176.25n 0 177.25n 0 332.50n 0 333.50n {vdd} 488.75n {vdd} 489.75n {vdd} 645.00n {vdd} 646.00n 0 801.25n 0 802.25n 0 957.50n 0 958.50n {vdd} 1113.75n {vdd} 1114.75n {vdd} 1270.00n {vdd} 1271.00n 0)
rfql fql xq.ql 200
vfqm fqm 0 pwl(0 0 176.25n 0 177.25n 0 332.50n 0 333.50n {vdd} 488.75n {vdd} 489.75n 0 645.00n 0 646.00n {vdd} 801.25n {vdd} 802.25n {vdd} 957.50n {vdd} 958.50n 0 1113.75n 0 1114.75n {vdd} 1270.00n {vdd} 1271.00n 0)
rfqm fqm xq.qm 200
vfqh fqh 0 pwl(0 0 176.25n 0 177.25n 0 332.50n 0 333.50n {vdd} 488.75n {vdd} 489.75n 0 645.00n 0 646.00n {vdd} 801.25n {vdd} 802.25n 0 957.50n 0 958.50n {vdd} 1113.75n {vdd} 1114.75n 0 1270.00n 0 1271.00n {vdd})
rfqh fqh xq.qh 200

.save v(vdd) v(clk) v(d0) v(d1) v(d2) v(xq.o0) v(xq.o1) v(xq.o2) v(xq.o3) v(xq.rpl) v(xq.rnl) v(xq.rpm) v(xq.rnm) v(xq.rph) v(xq.rnh)
.tran 0.5n 1418.25n 0 0.5n

.control
run
let vsup = v(vdd)[0]
let vmid = vsup / 2
let onehot_errors = 0
let ref_errors = 0
let worst_threshold_mv = 0
let worst_common_mv = 0
compose tap values 0.55 0.65 0.75 0.85 0.95 1.05 1.15 1.25

* Each state is read 1 ns before the rising edge that follows its load, half
* a clock after the code change. A comparator's threshold, refp - refn, must
* be within 1 mV of the table and its common mode within 10 mV of 0.9 V. The
* reset kickback still settling in the ladder lifts both references of a
* comparator by a few mV, which leaves its threshold where it was.

* state 000, decoded code 0, read 1 ns before the next rising edge
meas tran vd0 find v(d0) at=322.00n
meas tran vd1 find v(d1) at=322.00n
meas tran vd2 find v(d2) at=322.00n
let code = (vd0 gt vmid) + 2 * (vd1 gt vmid) + 4 * (vd2 gt vmid)
if code ne 0
  echo "state 000 was not loaded, read back $&code"
  let onehot_errors = onehot_errors + 1
end
let hot = 0
let mixed = 0
meas tran vo0 find v(xq.o0) at=322.00n
let hot = hot + (vo0 gt vmid)
let mixed = mixed + ((vo0 gt 0.1 * vsup) and (vo0 lt 0.9 * vsup))
meas tran vo1 find v(xq.o1) at=322.00n
let hot = hot + (vo1 gt vmid)
let mixed = mixed + ((vo1 gt 0.1 * vsup) and (vo1 lt 0.9 * vsup))
meas tran vo2 find v(xq.o2) at=322.00n
let hot = hot + (vo2 gt vmid)
let mixed = mixed + ((vo2 gt 0.1 * vsup) and (vo2 lt 0.9 * vsup))
meas tran vo3 find v(xq.o3) at=322.00n
let hot = hot + (vo3 gt vmid)
let mixed = mixed + ((vo3 gt 0.1 * vsup) and (vo3 lt 0.9 * vsup))
if (hot ne 1) or (mixed ne 0)
  let onehot_errors = onehot_errors + 1
end
meas tran rpl find v(xq.rpl) at=322.00n
meas tran rnl find v(xq.rnl) at=322.00n
meas tran rpm find v(xq.rpm) at=322.00n
meas tran rnm find v(xq.rnm) at=322.00n
meas tran rph find v(xq.rph) at=322.00n
meas tran rnh find v(xq.rnh) at=322.00n
let threshold_mv = 1000 * abs((rpl - rnl) - (tap[0] - tap[7]))
let common_mv = 1000 * abs((rpl + rnl) / 2 - 0.9)
if threshold_mv gt worst_threshold_mv
  let worst_threshold_mv = threshold_mv
end
if common_mv gt worst_common_mv
  let worst_common_mv = common_mv
end
if (threshold_mv gt 1) or (common_mv gt 10)
  let ref_errors = ref_errors + 1
end
let threshold_mv = 1000 * abs((rpm - rnm) - (tap[2] - tap[5]))
let common_mv = 1000 * abs((rpm + rnm) / 2 - 0.9)
if threshold_mv gt worst_threshold_mv
  let worst_threshold_mv = threshold_mv
end
if common_mv gt worst_common_mv
  let worst_common_mv = common_mv
end
if (threshold_mv gt 1) or (common_mv gt 10)
  let ref_errors = ref_errors + 1
end
let threshold_mv = 1000 * abs((rph - rnh) - (tap[4] - tap[3]))
let common_mv = 1000 * abs((rph + rnh) / 2 - 0.9)
if threshold_mv gt worst_threshold_mv
  let worst_threshold_mv = threshold_mv
end
if common_mv gt worst_common_mv
  let worst_common_mv = common_mv
end
if (threshold_mv gt 1) or (common_mv gt 10)
  let ref_errors = ref_errors + 1
end
echo "state 000 code 0: refp/refn low $&rpl $&rnl, middle $&rpm $&rnm, upper $&rph $&rnh"

* state 111, decoded code 3, read 1 ns before the next rising edge
meas tran vd0 find v(d0) at=478.25n
meas tran vd1 find v(d1) at=478.25n
meas tran vd2 find v(d2) at=478.25n
let code = (vd0 gt vmid) + 2 * (vd1 gt vmid) + 4 * (vd2 gt vmid)
if code ne 7
  echo "state 111 was not loaded, read back $&code"
  let onehot_errors = onehot_errors + 1
end
let hot = 0
let mixed = 0
meas tran vo0 find v(xq.o0) at=478.25n
let hot = hot + (vo0 gt vmid)
let mixed = mixed + ((vo0 gt 0.1 * vsup) and (vo0 lt 0.9 * vsup))
meas tran vo1 find v(xq.o1) at=478.25n
let hot = hot + (vo1 gt vmid)
let mixed = mixed + ((vo1 gt 0.1 * vsup) and (vo1 lt 0.9 * vsup))
meas tran vo2 find v(xq.o2) at=478.25n
let hot = hot + (vo2 gt vmid)
let mixed = mixed + ((vo2 gt 0.1 * vsup) and (vo2 lt 0.9 * vsup))
meas tran vo3 find v(xq.o3) at=478.25n
let hot = hot + (vo3 gt vmid)
let mixed = mixed + ((vo3 gt 0.1 * vsup) and (vo3 lt 0.9 * vsup))
if (hot ne 1) or (mixed ne 0)
  let onehot_errors = onehot_errors + 1
end
meas tran rpl find v(xq.rpl) at=478.25n
meas tran rnl find v(xq.rnl) at=478.25n
meas tran rpm find v(xq.rpm) at=478.25n
meas tran rnm find v(xq.rnm) at=478.25n
meas tran rph find v(xq.rph) at=478.25n
meas tran rnh find v(xq.rnh) at=478.25n
let threshold_mv = 1000 * abs((rpl - rnl) - (tap[3] - tap[4]))
let common_mv = 1000 * abs((rpl + rnl) / 2 - 0.9)
if threshold_mv gt worst_threshold_mv
  let worst_threshold_mv = threshold_mv
end
if common_mv gt worst_common_mv
  let worst_common_mv = common_mv
end
if (threshold_mv gt 1) or (common_mv gt 10)
  let ref_errors = ref_errors + 1
end
let threshold_mv = 1000 * abs((rpm - rnm) - (tap[5] - tap[2]))
let common_mv = 1000 * abs((rpm + rnm) / 2 - 0.9)
if threshold_mv gt worst_threshold_mv
  let worst_threshold_mv = threshold_mv
end
if common_mv gt worst_common_mv
  let worst_common_mv = common_mv
end
if (threshold_mv gt 1) or (common_mv gt 10)
  let ref_errors = ref_errors + 1
end
let threshold_mv = 1000 * abs((rph - rnh) - (tap[7] - tap[0]))
let common_mv = 1000 * abs((rph + rnh) / 2 - 0.9)
if threshold_mv gt worst_threshold_mv
  let worst_threshold_mv = threshold_mv
end
if common_mv gt worst_common_mv
  let worst_common_mv = common_mv
end
if (threshold_mv gt 1) or (common_mv gt 10)
  let ref_errors = ref_errors + 1
end
echo "state 111 code 3: refp/refn low $&rpl $&rnl, middle $&rpm $&rnm, upper $&rph $&rnh"

* state 001, decoded code 1, read 1 ns before the next rising edge
meas tran vd0 find v(d0) at=634.50n
meas tran vd1 find v(d1) at=634.50n
meas tran vd2 find v(d2) at=634.50n
let code = (vd0 gt vmid) + 2 * (vd1 gt vmid) + 4 * (vd2 gt vmid)
if code ne 1
  echo "state 001 was not loaded, read back $&code"
  let onehot_errors = onehot_errors + 1
end
let hot = 0
let mixed = 0
meas tran vo0 find v(xq.o0) at=634.50n
let hot = hot + (vo0 gt vmid)
let mixed = mixed + ((vo0 gt 0.1 * vsup) and (vo0 lt 0.9 * vsup))
meas tran vo1 find v(xq.o1) at=634.50n
let hot = hot + (vo1 gt vmid)
let mixed = mixed + ((vo1 gt 0.1 * vsup) and (vo1 lt 0.9 * vsup))
meas tran vo2 find v(xq.o2) at=634.50n
let hot = hot + (vo2 gt vmid)
let mixed = mixed + ((vo2 gt 0.1 * vsup) and (vo2 lt 0.9 * vsup))
meas tran vo3 find v(xq.o3) at=634.50n
let hot = hot + (vo3 gt vmid)
let mixed = mixed + ((vo3 gt 0.1 * vsup) and (vo3 lt 0.9 * vsup))
if (hot ne 1) or (mixed ne 0)
  let onehot_errors = onehot_errors + 1
end
meas tran rpl find v(xq.rpl) at=634.50n
meas tran rnl find v(xq.rnl) at=634.50n
meas tran rpm find v(xq.rpm) at=634.50n
meas tran rnm find v(xq.rnm) at=634.50n
meas tran rph find v(xq.rph) at=634.50n
meas tran rnh find v(xq.rnh) at=634.50n
let threshold_mv = 1000 * abs((rpl - rnl) - (tap[1] - tap[6]))
let common_mv = 1000 * abs((rpl + rnl) / 2 - 0.9)
if threshold_mv gt worst_threshold_mv
  let worst_threshold_mv = threshold_mv
end
if common_mv gt worst_common_mv
  let worst_common_mv = common_mv
end
if (threshold_mv gt 1) or (common_mv gt 10)
  let ref_errors = ref_errors + 1
end
let threshold_mv = 1000 * abs((rpm - rnm) - (tap[3] - tap[4]))
let common_mv = 1000 * abs((rpm + rnm) / 2 - 0.9)
if threshold_mv gt worst_threshold_mv
  let worst_threshold_mv = threshold_mv
end
if common_mv gt worst_common_mv
  let worst_common_mv = common_mv
end
if (threshold_mv gt 1) or (common_mv gt 10)
  let ref_errors = ref_errors + 1
end
let threshold_mv = 1000 * abs((rph - rnh) - (tap[5] - tap[2]))
let common_mv = 1000 * abs((rph + rnh) / 2 - 0.9)
if threshold_mv gt worst_threshold_mv
  let worst_threshold_mv = threshold_mv
end
if common_mv gt worst_common_mv
  let worst_common_mv = common_mv
end
if (threshold_mv gt 1) or (common_mv gt 10)
  let ref_errors = ref_errors + 1
end
echo "state 001 code 1: refp/refn low $&rpl $&rnl, middle $&rpm $&rnm, upper $&rph $&rnh"

* state 110, decoded code 3, read 1 ns before the next rising edge
meas tran vd0 find v(d0) at=790.75n
meas tran vd1 find v(d1) at=790.75n
meas tran vd2 find v(d2) at=790.75n
let code = (vd0 gt vmid) + 2 * (vd1 gt vmid) + 4 * (vd2 gt vmid)
if code ne 6
  echo "state 110 was not loaded, read back $&code"
  let onehot_errors = onehot_errors + 1
end
let hot = 0
let mixed = 0
meas tran vo0 find v(xq.o0) at=790.75n
let hot = hot + (vo0 gt vmid)
let mixed = mixed + ((vo0 gt 0.1 * vsup) and (vo0 lt 0.9 * vsup))
meas tran vo1 find v(xq.o1) at=790.75n
let hot = hot + (vo1 gt vmid)
let mixed = mixed + ((vo1 gt 0.1 * vsup) and (vo1 lt 0.9 * vsup))
meas tran vo2 find v(xq.o2) at=790.75n
let hot = hot + (vo2 gt vmid)
let mixed = mixed + ((vo2 gt 0.1 * vsup) and (vo2 lt 0.9 * vsup))
meas tran vo3 find v(xq.o3) at=790.75n
let hot = hot + (vo3 gt vmid)
let mixed = mixed + ((vo3 gt 0.1 * vsup) and (vo3 lt 0.9 * vsup))
if (hot ne 1) or (mixed ne 0)
  let onehot_errors = onehot_errors + 1
end
meas tran rpl find v(xq.rpl) at=790.75n
meas tran rnl find v(xq.rnl) at=790.75n
meas tran rpm find v(xq.rpm) at=790.75n
meas tran rnm find v(xq.rnm) at=790.75n
meas tran rph find v(xq.rph) at=790.75n
meas tran rnh find v(xq.rnh) at=790.75n
let threshold_mv = 1000 * abs((rpl - rnl) - (tap[3] - tap[4]))
let common_mv = 1000 * abs((rpl + rnl) / 2 - 0.9)
if threshold_mv gt worst_threshold_mv
  let worst_threshold_mv = threshold_mv
end
if common_mv gt worst_common_mv
  let worst_common_mv = common_mv
end
if (threshold_mv gt 1) or (common_mv gt 10)
  let ref_errors = ref_errors + 1
end
let threshold_mv = 1000 * abs((rpm - rnm) - (tap[5] - tap[2]))
let common_mv = 1000 * abs((rpm + rnm) / 2 - 0.9)
if threshold_mv gt worst_threshold_mv
  let worst_threshold_mv = threshold_mv
end
if common_mv gt worst_common_mv
  let worst_common_mv = common_mv
end
if (threshold_mv gt 1) or (common_mv gt 10)
  let ref_errors = ref_errors + 1
end
let threshold_mv = 1000 * abs((rph - rnh) - (tap[7] - tap[0]))
let common_mv = 1000 * abs((rph + rnh) / 2 - 0.9)
if threshold_mv gt worst_threshold_mv
  let worst_threshold_mv = threshold_mv
end
if common_mv gt worst_common_mv
  let worst_common_mv = common_mv
end
if (threshold_mv gt 1) or (common_mv gt 10)
  let ref_errors = ref_errors + 1
end
echo "state 110 code 3: refp/refn low $&rpl $&rnl, middle $&rpm $&rnm, upper $&rph $&rnh"

* state 010, decoded code 2, read 1 ns before the next rising edge
meas tran vd0 find v(d0) at=947.00n
meas tran vd1 find v(d1) at=947.00n
meas tran vd2 find v(d2) at=947.00n
let code = (vd0 gt vmid) + 2 * (vd1 gt vmid) + 4 * (vd2 gt vmid)
if code ne 2
  echo "state 010 was not loaded, read back $&code"
  let onehot_errors = onehot_errors + 1
end
let hot = 0
let mixed = 0
meas tran vo0 find v(xq.o0) at=947.00n
let hot = hot + (vo0 gt vmid)
let mixed = mixed + ((vo0 gt 0.1 * vsup) and (vo0 lt 0.9 * vsup))
meas tran vo1 find v(xq.o1) at=947.00n
let hot = hot + (vo1 gt vmid)
let mixed = mixed + ((vo1 gt 0.1 * vsup) and (vo1 lt 0.9 * vsup))
meas tran vo2 find v(xq.o2) at=947.00n
let hot = hot + (vo2 gt vmid)
let mixed = mixed + ((vo2 gt 0.1 * vsup) and (vo2 lt 0.9 * vsup))
meas tran vo3 find v(xq.o3) at=947.00n
let hot = hot + (vo3 gt vmid)
let mixed = mixed + ((vo3 gt 0.1 * vsup) and (vo3 lt 0.9 * vsup))
if (hot ne 1) or (mixed ne 0)
  let onehot_errors = onehot_errors + 1
end
meas tran rpl find v(xq.rpl) at=947.00n
meas tran rnl find v(xq.rnl) at=947.00n
meas tran rpm find v(xq.rpm) at=947.00n
meas tran rnm find v(xq.rnm) at=947.00n
meas tran rph find v(xq.rph) at=947.00n
meas tran rnh find v(xq.rnh) at=947.00n
let threshold_mv = 1000 * abs((rpl - rnl) - (tap[2] - tap[5]))
let common_mv = 1000 * abs((rpl + rnl) / 2 - 0.9)
if threshold_mv gt worst_threshold_mv
  let worst_threshold_mv = threshold_mv
end
if common_mv gt worst_common_mv
  let worst_common_mv = common_mv
end
if (threshold_mv gt 1) or (common_mv gt 10)
  let ref_errors = ref_errors + 1
end
let threshold_mv = 1000 * abs((rpm - rnm) - (tap[4] - tap[3]))
let common_mv = 1000 * abs((rpm + rnm) / 2 - 0.9)
if threshold_mv gt worst_threshold_mv
  let worst_threshold_mv = threshold_mv
end
if common_mv gt worst_common_mv
  let worst_common_mv = common_mv
end
if (threshold_mv gt 1) or (common_mv gt 10)
  let ref_errors = ref_errors + 1
end
let threshold_mv = 1000 * abs((rph - rnh) - (tap[6] - tap[1]))
let common_mv = 1000 * abs((rph + rnh) / 2 - 0.9)
if threshold_mv gt worst_threshold_mv
  let worst_threshold_mv = threshold_mv
end
if common_mv gt worst_common_mv
  let worst_common_mv = common_mv
end
if (threshold_mv gt 1) or (common_mv gt 10)
  let ref_errors = ref_errors + 1
end
echo "state 010 code 2: refp/refn low $&rpl $&rnl, middle $&rpm $&rnm, upper $&rph $&rnh"

* state 101, decoded code 3, read 1 ns before the next rising edge
meas tran vd0 find v(d0) at=1103.25n
meas tran vd1 find v(d1) at=1103.25n
meas tran vd2 find v(d2) at=1103.25n
let code = (vd0 gt vmid) + 2 * (vd1 gt vmid) + 4 * (vd2 gt vmid)
if code ne 5
  echo "state 101 was not loaded, read back $&code"
  let onehot_errors = onehot_errors + 1
end
let hot = 0
let mixed = 0
meas tran vo0 find v(xq.o0) at=1103.25n
let hot = hot + (vo0 gt vmid)
let mixed = mixed + ((vo0 gt 0.1 * vsup) and (vo0 lt 0.9 * vsup))
meas tran vo1 find v(xq.o1) at=1103.25n
let hot = hot + (vo1 gt vmid)
let mixed = mixed + ((vo1 gt 0.1 * vsup) and (vo1 lt 0.9 * vsup))
meas tran vo2 find v(xq.o2) at=1103.25n
let hot = hot + (vo2 gt vmid)
let mixed = mixed + ((vo2 gt 0.1 * vsup) and (vo2 lt 0.9 * vsup))
meas tran vo3 find v(xq.o3) at=1103.25n
let hot = hot + (vo3 gt vmid)
let mixed = mixed + ((vo3 gt 0.1 * vsup) and (vo3 lt 0.9 * vsup))
if (hot ne 1) or (mixed ne 0)
  let onehot_errors = onehot_errors + 1
end
meas tran rpl find v(xq.rpl) at=1103.25n
meas tran rnl find v(xq.rnl) at=1103.25n
meas tran rpm find v(xq.rpm) at=1103.25n
meas tran rnm find v(xq.rnm) at=1103.25n
meas tran rph find v(xq.rph) at=1103.25n
meas tran rnh find v(xq.rnh) at=1103.25n
let threshold_mv = 1000 * abs((rpl - rnl) - (tap[3] - tap[4]))
let common_mv = 1000 * abs((rpl + rnl) / 2 - 0.9)
if threshold_mv gt worst_threshold_mv
  let worst_threshold_mv = threshold_mv
end
if common_mv gt worst_common_mv
  let worst_common_mv = common_mv
end
if (threshold_mv gt 1) or (common_mv gt 10)
  let ref_errors = ref_errors + 1
end
let threshold_mv = 1000 * abs((rpm - rnm) - (tap[5] - tap[2]))
let common_mv = 1000 * abs((rpm + rnm) / 2 - 0.9)
if threshold_mv gt worst_threshold_mv
  let worst_threshold_mv = threshold_mv
end
if common_mv gt worst_common_mv
  let worst_common_mv = common_mv
end
if (threshold_mv gt 1) or (common_mv gt 10)
  let ref_errors = ref_errors + 1
end
let threshold_mv = 1000 * abs((rph - rnh) - (tap[7] - tap[0]))
let common_mv = 1000 * abs((rph + rnh) / 2 - 0.9)
if threshold_mv gt worst_threshold_mv
  let worst_threshold_mv = threshold_mv
end
if common_mv gt worst_common_mv
  let worst_common_mv = common_mv
end
if (threshold_mv gt 1) or (common_mv gt 10)
  let ref_errors = ref_errors + 1
end
echo "state 101 code 3: refp/refn low $&rpl $&rnl, middle $&rpm $&rnm, upper $&rph $&rnh"

* state 011, decoded code 2, read 1 ns before the next rising edge
meas tran vd0 find v(d0) at=1259.50n
meas tran vd1 find v(d1) at=1259.50n
meas tran vd2 find v(d2) at=1259.50n
let code = (vd0 gt vmid) + 2 * (vd1 gt vmid) + 4 * (vd2 gt vmid)
if code ne 3
  echo "state 011 was not loaded, read back $&code"
  let onehot_errors = onehot_errors + 1
end
let hot = 0
let mixed = 0
meas tran vo0 find v(xq.o0) at=1259.50n
let hot = hot + (vo0 gt vmid)
let mixed = mixed + ((vo0 gt 0.1 * vsup) and (vo0 lt 0.9 * vsup))
meas tran vo1 find v(xq.o1) at=1259.50n
let hot = hot + (vo1 gt vmid)
let mixed = mixed + ((vo1 gt 0.1 * vsup) and (vo1 lt 0.9 * vsup))
meas tran vo2 find v(xq.o2) at=1259.50n
let hot = hot + (vo2 gt vmid)
let mixed = mixed + ((vo2 gt 0.1 * vsup) and (vo2 lt 0.9 * vsup))
meas tran vo3 find v(xq.o3) at=1259.50n
let hot = hot + (vo3 gt vmid)
let mixed = mixed + ((vo3 gt 0.1 * vsup) and (vo3 lt 0.9 * vsup))
if (hot ne 1) or (mixed ne 0)
  let onehot_errors = onehot_errors + 1
end
meas tran rpl find v(xq.rpl) at=1259.50n
meas tran rnl find v(xq.rnl) at=1259.50n
meas tran rpm find v(xq.rpm) at=1259.50n
meas tran rnm find v(xq.rnm) at=1259.50n
meas tran rph find v(xq.rph) at=1259.50n
meas tran rnh find v(xq.rnh) at=1259.50n
let threshold_mv = 1000 * abs((rpl - rnl) - (tap[2] - tap[5]))
let common_mv = 1000 * abs((rpl + rnl) / 2 - 0.9)
if threshold_mv gt worst_threshold_mv
  let worst_threshold_mv = threshold_mv
end
if common_mv gt worst_common_mv
  let worst_common_mv = common_mv
end
if (threshold_mv gt 1) or (common_mv gt 10)
  let ref_errors = ref_errors + 1
end
let threshold_mv = 1000 * abs((rpm - rnm) - (tap[4] - tap[3]))
let common_mv = 1000 * abs((rpm + rnm) / 2 - 0.9)
if threshold_mv gt worst_threshold_mv
  let worst_threshold_mv = threshold_mv
end
if common_mv gt worst_common_mv
  let worst_common_mv = common_mv
end
if (threshold_mv gt 1) or (common_mv gt 10)
  let ref_errors = ref_errors + 1
end
let threshold_mv = 1000 * abs((rph - rnh) - (tap[6] - tap[1]))
let common_mv = 1000 * abs((rph + rnh) / 2 - 0.9)
if threshold_mv gt worst_threshold_mv
  let worst_threshold_mv = threshold_mv
end
if common_mv gt worst_common_mv
  let worst_common_mv = common_mv
end
if (threshold_mv gt 1) or (common_mv gt 10)
  let ref_errors = ref_errors + 1
end
echo "state 011 code 2: refp/refn low $&rpl $&rnl, middle $&rpm $&rnm, upper $&rph $&rnh"

* state 100, decoded code 3, read 1 ns before the next rising edge
meas tran vd0 find v(d0) at=1415.75n
meas tran vd1 find v(d1) at=1415.75n
meas tran vd2 find v(d2) at=1415.75n
let code = (vd0 gt vmid) + 2 * (vd1 gt vmid) + 4 * (vd2 gt vmid)
if code ne 4
  echo "state 100 was not loaded, read back $&code"
  let onehot_errors = onehot_errors + 1
end
let hot = 0
let mixed = 0
meas tran vo0 find v(xq.o0) at=1415.75n
let hot = hot + (vo0 gt vmid)
let mixed = mixed + ((vo0 gt 0.1 * vsup) and (vo0 lt 0.9 * vsup))
meas tran vo1 find v(xq.o1) at=1415.75n
let hot = hot + (vo1 gt vmid)
let mixed = mixed + ((vo1 gt 0.1 * vsup) and (vo1 lt 0.9 * vsup))
meas tran vo2 find v(xq.o2) at=1415.75n
let hot = hot + (vo2 gt vmid)
let mixed = mixed + ((vo2 gt 0.1 * vsup) and (vo2 lt 0.9 * vsup))
meas tran vo3 find v(xq.o3) at=1415.75n
let hot = hot + (vo3 gt vmid)
let mixed = mixed + ((vo3 gt 0.1 * vsup) and (vo3 lt 0.9 * vsup))
if (hot ne 1) or (mixed ne 0)
  let onehot_errors = onehot_errors + 1
end
meas tran rpl find v(xq.rpl) at=1415.75n
meas tran rnl find v(xq.rnl) at=1415.75n
meas tran rpm find v(xq.rpm) at=1415.75n
meas tran rnm find v(xq.rnm) at=1415.75n
meas tran rph find v(xq.rph) at=1415.75n
meas tran rnh find v(xq.rnh) at=1415.75n
let threshold_mv = 1000 * abs((rpl - rnl) - (tap[3] - tap[4]))
let common_mv = 1000 * abs((rpl + rnl) / 2 - 0.9)
if threshold_mv gt worst_threshold_mv
  let worst_threshold_mv = threshold_mv
end
if common_mv gt worst_common_mv
  let worst_common_mv = common_mv
end
if (threshold_mv gt 1) or (common_mv gt 10)
  let ref_errors = ref_errors + 1
end
let threshold_mv = 1000 * abs((rpm - rnm) - (tap[5] - tap[2]))
let common_mv = 1000 * abs((rpm + rnm) / 2 - 0.9)
if threshold_mv gt worst_threshold_mv
  let worst_threshold_mv = threshold_mv
end
if common_mv gt worst_common_mv
  let worst_common_mv = common_mv
end
if (threshold_mv gt 1) or (common_mv gt 10)
  let ref_errors = ref_errors + 1
end
let threshold_mv = 1000 * abs((rph - rnh) - (tap[7] - tap[0]))
let common_mv = 1000 * abs((rph + rnh) / 2 - 0.9)
if threshold_mv gt worst_threshold_mv
  let worst_threshold_mv = threshold_mv
end
if common_mv gt worst_common_mv
  let worst_common_mv = common_mv
end
if (threshold_mv gt 1) or (common_mv gt 10)
  let ref_errors = ref_errors + 1
end
echo "state 100 code 3: refp/refn low $&rpl $&rnl, middle $&rpm $&rnm, upper $&rph $&rnh"

echo "onehot_errors = $&onehot_errors"
echo "ref_errors = $&ref_errors"
echo "worst_threshold_error_mv = $&worst_threshold_mv"
echo "worst_common_mode_error_mv = $&worst_common_mv"
.endc

.end
