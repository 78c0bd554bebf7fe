model_decision: middle comparator's decision delay, rising clock edge to SR latch output

.param ts = 156.25n
* Gear integration, as in quant_offset
.options klu method=gear

* supplies and references
vdd vdd 0 {vdd}
vqp vqps 0 1.25
rqp vqps vqp 50
vqn vqns 0 0.55
rqn vqns vqn 50

* clock, rising (50%) at 10.5 ns + k Ts
vclk clks 0 pulse(0 {vdd} 10n 1n 1n {ts / 2 - 1n} {ts})
rclk clks clk 50

* input around the middle comparator's threshold at code 000 (-0.3 V)
* Overdrives of -100, +100, -100, +10 and -10 mV in clocks 0 to 4, each
* set during the clock's low phase by a 1 ns ramp. The source is integrator
* 2's output, 10 kohm with 200 fF, as in quant_offset.
* The overdrives are taken from the comparator's own trip point: offset_mid
* is the middle comparator's offset in volts from quant_offset, set by
* model/blocks.py. Around the ideal threshold a sample 10 to 14 mV off never
* decided at -10 mV (CI run of 2026-12-22).
.param offset_mid = 0
.param sh = {offset_mid / 2}
.param low = {ts / 2 + 15n}
vcmp cmp 0 0.9
vxp xp cmp pwl(0 {-0.2 + sh} {low} {-0.2 + sh} {low + 1n} {-0.1 + sh} {low + ts} {-0.1 + sh} {low + ts + 1n} {-0.2 + sh}
+ {low + 2 * ts} {-0.2 + sh} {low + 2 * ts + 1n} {-0.145 + sh} {low + 3 * ts} {-0.145 + sh} {low + 3 * ts + 1n} {-0.155 + sh})
rinp xp vinp 10k
vcmn cmn 0 0.9
vxn xn cmn pwl(0 {0.2 - sh} {low} {0.2 - sh} {low + 1n} {0.1 - sh} {low + ts} {0.1 - sh} {low + ts + 1n} {0.2 - sh}
+ {low + 2 * ts} {0.2 - sh} {low + 2 * ts + 1n} {0.145 - sh} {low + 3 * ts} {0.145 - sh} {low + 3 * ts + 1n} {0.155 - sh})
rinn xn vinn 10k
cinp vinp 0 200f
cinn vinn 0 200f

xq vinp vinn clk d0 d1 d2 vqp vqn vdd 0 mekloop_quantizer

* code 000, overdriven through 200 ohm as in quant_offset
vf0 f0 0 0
rf0 f0 d0 200
vf1 f1 0 0
rf1 f1 d1 200
vf2 f2 0 0
rf2 f2 d2 200
cl0 d0 0 20f
cl1 d1 0 20f
cl2 d2 0 20f

.control
set num_threads=1
tran 0.1n 790n 0 2n
let half = v(vdd)[0] / 2
meas tran edge1 when v(clk)=half rise=2
meas tran edge2 when v(clk)=half rise=3
meas tran edge3 when v(clk)=half rise=4
meas tran edge4 when v(clk)=half rise=5
meas tran set1 when v(xq.qm)=half rise=1 from=edge1
meas tran reset1 when v(xq.qm)=half fall=1 from=edge2
meas tran set2 when v(xq.qm)=half rise=1 from=edge3
meas tran reset2 when v(xq.qm)=half fall=1 from=edge4
let rise_100mv = set1 - edge1
let fall_100mv = reset1 - edge2
let rise_10mv = set2 - edge3
let fall_10mv = reset2 - edge4
echo "decision_rise_100mv_s = $&rise_100mv"
echo "decision_fall_100mv_s = $&fall_100mv"
echo "decision_rise_10mv_s = $&rise_10mv"
echo "decision_fall_10mv_s = $&fall_10mv"
.endc
.end
