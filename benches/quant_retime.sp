* quant_retime: the retiming flip-flops' hold over half a clock and their setup time

.param ts = 156.25n
.options klu method=gear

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

* loads: a DAC slice's first switch driver and 10 fF of wiring on each output
xl0 d0 0 0 vdd vdd dn0 sky130_fd_sc_hd__inv_2
xl1 d1 0 0 vdd vdd dn1 sky130_fd_sc_hd__inv_2
xl2 d2 0 0 vdd vdd dn2 sky130_fd_sc_hd__inv_2
cl0 d0 0 10f
cl1 d1 0 10f
cl2 d2 0 10f

* flip-flop inputs
* The three SR latch outputs are overdriven through 200 ohm with 0.3 ns
* edges, set clock by clock from the control section.
vfql fql 0 pwl(0 0)
rfql fql xq.ql 200
vfqm fqm 0 pwl(0 0)
rfqm fqm xq.qm 200
vfqh fqh 0 pwl(0 0)
rfqh fqh xq.qh 200

.save v(vdd) v(clk) v(d0) v(d1) v(d2) v(xq.ql) v(xq.qm) v(xq.qh)

.control
set num_threads=1
let ts = 156.25n
let first_fall = 10.5n + ts / 2
let read_after = 8n

* clocks 1 to 6: hold
* Each input changes 2 ns after a rising edge, as an SR latch does once its
* comparator has decided, and always to the other state from the one its
* flip-flop holds, so every output holds against its master for half a clock.
* clocks 8 on: setup
* Each input moves away from its flip-flop's state a time 'lead' before the
* falling edge and back after it. A binary search of ten halvings over -2 to
* 6 ns finds the shortest lead that is captured, for each flip-flop at once.
* The setup time is negative, because the flip-flop's own clock inverters
* close its master after clkn rises. The row reads it as the latest latch
* change after the rising edge that is still retimed (Ts/2 less the setup).
let hold_clocks = 6
let search_start = 8
let steps = 10
let lo = vector(3) * 0 - 2n
let hi = vector(3) * 0 + 6n
let lead = (lo + hi) / 2
let held = vector(3) * 0
let level = vector(3) * 0
let capture_errors = 0

let k = 0
let tstop = first_fall + read_after
stop when time = $&tstop
tran 0.1n 4u 0 2n
let vsup = v(vdd)[0]
let vm = vsup / 2
while k le search_start + steps
  let last = length(time) - 1
  let out = vector(3)
  let out[0] = v(d0)[last] gt vm
  let out[1] = v(d1)[last] gt vm
  let out[2] = v(d2)[last] gt vm

  * result of falling edge k
  let f = 0
  while f lt 3
    if (k ge 1) and (k le hold_clocks)
      if out[f] ne level[f]
        let capture_errors = capture_errors + 1
      end
    end
    if k gt search_start
      if out[f] ne held[f]
        let hi[f] = lead[f]
      else
        let lo[f] = lead[f]
      end
    end
    let f = f + 1
  end
  let held = out
  let lead = (lo + hi) / 2

  * inputs for falling edge k + 1
  if k lt search_start + steps
    let now = first_fall + k * ts + read_after
    let f = 0
    while f lt 3
      let from = level[f] * vsup
      let level[f] = 1 - held[f]
      if k lt hold_clocks
        let ta = now - read_after + ts / 2 + 2n
      else
        let ta = now - read_after + ts - lead[f] - 0.15n
      end
      let tb = ta + 0.3n
      let to = level[f] * vsup
      let back = held[f] * vsup
      let t0 = now + 2n
      let t1 = now + 2.3n
      if f eq 0
        alter @vfql[pwl] = [ 0 $&from $&t0 $&from $&t1 $&back $&ta $&back $&tb $&to ]
      end
      if f eq 1
        alter @vfqm[pwl] = [ 0 $&from $&t0 $&from $&t1 $&back $&ta $&back $&tb $&to ]
      end
      if f eq 2
        alter @vfqh[pwl] = [ 0 $&from $&t0 $&from $&t1 $&back $&ta $&back $&tb $&to ]
      end
      let f = f + 1
    end
    let tstop = now + ts
    stop when time = $&tstop
    resume
  end
  let k = k + 1
end

* hold: each output's largest departure from its rail, from 5 ns after the
* falling edge that loads it up to the next one
let worst = vector(3) * 0
let k = 1
while k le hold_clocks
  let ta = first_fall + k * ts + 5n
  let tb = ta + ts - 5.5n
  meas tran lo0 min v(d0) from=$&ta to=$&tb
  meas tran hi0 max v(d0) from=$&ta to=$&tb
  meas tran lo1 min v(d1) from=$&ta to=$&tb
  meas tran hi1 max v(d1) from=$&ta to=$&tb
  meas tran lo2 min v(d2) from=$&ta to=$&tb
  meas tran hi2 max v(d2) from=$&ta to=$&tb
  let high = vector(3)
  let high[0] = hi0
  let high[1] = hi1
  let high[2] = hi2
  let low = vector(3)
  let low[0] = vsup - lo0
  let low[1] = vsup - lo1
  let low[2] = vsup - lo2
  let swing = (high lt low) * high + (high ge low) * low
  let worst = (worst gt swing) * worst + (worst le swing) * swing
  let k = k + 1
end

* clock to output, falling clock edge to the output's 50% crossing, clock 3
let tedge = first_fall + 3 * ts
meas tran t_d0 when v(d0)=$&vm cross=1 from=$&tedge
let clock_to_q = (t_d0 - tedge) * 1e9

echo "capture_errors = $&capture_errors"
if capture_errors eq 0
  foreach f 0 1 2
    let hold_mv = 1000 * worst[$f]
    echo "retime_hold_mv = $&hold_mv"
  end
  echo "retime_clock_to_q_ns = $&clock_to_q"
  foreach f 0 1 2
    if (lo[$f] le -2n) or (hi[$f] ge 6n)
      echo "flip-flop $f: setup time outside the -2 to 6 ns search"
      echo "retime_capture_ns = 0"
    else
      let setup_ns = 1e9 * (lo[$f] + hi[$f]) / 2
      let capture_ns = 1e9 * ts / 2 - setup_ns
      echo "retime_setup_ns = $&setup_ns"
      echo "retime_capture_ns = $&capture_ns"
    end
  end
end
.endc

.end
