* quant_decision: comparator decision time at 1 uV and 400 mV overdrive, and retiming on the falling edge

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
* Each side is VCM, a sine for the retiming run and a step set between clocks
* by altering vxp and vxn.
vcmp cmp 0 0.9
vsinp sinp cmp sin(0 0 700k)
vxp xp sinp dc -0.1
rinp xp vinp 10k
vcmn cmn 0 0.9
vsinn sinn cmn sin(0 0 700k)
vxn xn sinn dc 0.1
rinn xn vinn 10k

xq vinp vinn clk d0 d1 d2 vqp vqn vdd 0 mekloop_quantizer

* DAC switch driver loads
cl0 d0 0 20f
cl1 d1 0 20f
cl2 d2 0 20f

.save v(vdd) v(clk) v(xq.ql) v(xq.qm) v(xq.qh) v(d0) v(d1) v(d2) i(vdd) i(vqp)

.control
let ts = 156.25n
let tstop0 = 10.5n + 70n

* trip point of the middle comparator at code 001
* The simulation stops just before every falling edge, as in quant_offset.
* Each round is a test clock and two clocks at x = -0.2 V, which leave code
* 001 and a 0 from the middle comparator whatever the test decided. Every test
* then follows the same history, so the kickback still settling in the ladder
* is the same in the search and in the final 1 uV clock. Sixteen halvings of
* a 40 mV window leave a bracket below 1 uV.
let ideal = -0.1
let span = 20m
let lo = -span
let hi = span
let rounds = 0
let phase = 0
let overdrive = 1u
let code_errors = 0
let n = 0
let x = -0.2
alter vxp dc = x / 2
alter vxn dc = -x / 2
stop when time = $&tstop0
tran 0.2n 30u 0 0.2n
while phase lt 3
  let vm = v(vdd)[0] / 2
  let last = length(time) - 1
  let code_now = (v(d0)[last] gt vm) + 2 * (v(d1)[last] gt vm) + 4 * (v(d2)[last] gt vm)
  let decision = v(xq.qm)[last] gt vm
  let trise = tstop0 + n * ts - 75n
  let slot = n - 3 * floor(n / 3)

  * test clock results
  if (n ge 3) and (slot eq 0)
    if code_now ne 1
      let code_errors = code_errors + 1
    end
    if phase eq 0
      if decision
        let hi = (lo + hi) / 2
      else
        let lo = (lo + hi) / 2
      end
      let rounds = rounds + 1
      if rounds ge 16
        let phase = 1
      end
    else
      if phase eq 1
        if decision
          meas tran t_edge when v(clk)=vm rise=1 from=$&trise
          meas tran t_mid when v(xq.qm)=vm rise=last from=$&trise
          let decision_1uv_ns = (t_mid - t_edge) * 1e9
          let overdrive_1uv = overdrive
          let phase = 2
        else
          let overdrive = overdrive + 1u
          if overdrive gt 6u
            echo "no decision of 1 within 6 uV of the trip point"
            let phase = 3
          end
        end
      else
        meas tran t_edge when v(clk)=vm rise=1 from=$&trise
        meas tran t_mid when v(xq.qm)=vm rise=last from=$&trise
        let decision_400mv_ns = (t_mid - t_edge) * 1e9
        let phase = 3
      end
    end
  end

  * input for the next clock
  let x = -0.2
  if slot eq 2
    if phase eq 0
      let x = ideal + (lo + hi) / 2
    end
    if phase eq 1
      let x = ideal + (lo + hi) / 2 + overdrive
    end
    if phase eq 2
      let x = ideal + 0.4
    end
  end
  if phase lt 3
    alter vxp dc = x / 2
    alter vxn dc = -x / 2
    let n = n + 1
    let tnext = tstop0 + n * ts
    stop when time = $&tnext
    resume
  end
end
let trip_mv = 1000 * (ideal + (lo + hi) / 2)
let overdrive_uv = overdrive_1uv * 1e6
echo "trip_mid_mv = $&trip_mv"
echo "test_code_errors = $&code_errors"
echo "overdrive_uv = $&overdrive_uv"
echo "decision_1uv_ns = $&decision_1uv_ns"
echo "decision_400mv_ns = $&decision_400mv_ns"
destroy all
delete all

* retiming
* A 0.5 V sine at 700 kHz around -0.3 V moves the code up and down at any
* point of the clock. Every change of d0, d1 or d2 must come within 5 ns
* after a falling clock edge.
alter vxp dc = -0.15
alter vxn dc = 0.15
alter @vsinp[sin] = [ 0 0.25 700k ]
alter @vsinn[sin] = [ 0 -0.25 700k ]
tran 0.05n 2000n 0 0.2n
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
meas tran ivdd avg i(vdd) from=313n to=1875n
meas tran ivqp avg i(vqp) from=313n to=1875n
let supply_current_ua = -ivdd * 1e6
let supply_power_uw = -ivdd * v(vdd)[0] * 1e6
let ladder_current_ua = -ivqp * 1e6
echo "supply_current_ua = $&supply_current_ua"
echo "supply_power_uw = $&supply_power_uw"
echo "ladder_current_ua = $&ladder_current_ua"
.endc

.end
