mekloop start-up calibration, then R and C of both integrators measured inside the modulator

.include spice/mekloop_int1.spice
.include spice/mekloop_int2.spice
.include spice/mekloop_cal.spice
.include spice/mekloop.spice

* simulator, as in the loop benches: gear integration at trtol 1, KLU,
* bypass, chgtol 5e-13
.include benches/loop_options.spice

* row parameters
* rc_scale divides the clock period, which moves the code exactly as every R
* and C of the timer and the integrators scaled by it would. The
* kit's MIM density cannot be scaled from a deck: its parameters come from an
* included file, where the first definition holds and alterparam cannot reach
* them. ref_skew moves VCM by +1% and VREFP by -5% per unit, the two extremes
* of VCM/VREFP. signoff looks for {rc_scale} and {ref_skew} as written, so the
* deck takes one copy of each.
.param rc_scale = 1
.param ref_skew = 0
.param clock_ratio = {rc_scale}
.param skew = {ref_skew}
.param ts = {156.25n / clock_ratio}
.param vcm_bench = {0.9 + 0.009 * skew}
.param vrefp_bench = {1.2 - 0.06 * skew}
.param vrefn_bench = 0.6

* supplies and references
* The bench's drivers run from their own supply.
vdd vdd 0 {vdd}
vdriver vdrv 0 {vdd}
vrefp vrefp_s 0 {vrefp_bench}
vrefn vrefn_s 0 {vrefn_bench}
vcm vcm_s 0 {vcm_bench}
vqp vqp_s 0 1.25
vqn vqn_s 0 0.55
rrefp vrefp_s vrefp 50
rrefn vrefn_s vrefn 50
rcm vcm_s vcm 50
rqp vqp_s vqp 50
rqn vqn_s vqn 50
ibias vdd ibias 5u

* input, 50 ohm a side
* 0.2 V differential through calibration. From cal_done on the DAC holds one
* code, and the input takes that code's DAC level (n of d0 to d2 set), at
* which integrator 1's input and DAC currents cancel. Until clock 39 it sits
* 0.08 V (differential, vramp) above that level and comes down to it over
* half a clock, so integrator 1 ramps first and then holds, and integrator 2
* integrates a constant. The soft edge keeps the OTAs' ringing small.
vramp ramp 0 pwl(0 0.04 {39 * ts} 0.04 {39.5 * ts} 0)
bvinp inp_s 0 v = {vcm_bench + 0.1} + v(cal_done) / {vdd} * ({vcm_bench - vrefp_bench - 0.1}
+ + (v(d0) + v(d1) + v(d2)) / {vdd} * {(vrefp_bench - vrefn_bench) / 3} + v(ramp))
bvinn inn_s 0 v = {vcm_bench - 0.1} + v(cal_done) / {vdd} * ({vcm_bench - vrefn_bench + 0.1}
+ - (v(d0) + v(d1) + v(d2)) / {vdd} * {(vrefp_bench - vrefn_bench) / 3} - v(ramp))
rinp inp_s inp 50
rinn inn_s inn 50

* clock, stopped high at cal_done
* A kit OR gate holds the clock high from cal_done on. cal_done rises just
* after a rising edge, so no falling edge follows, and the quantizer and the
* DAC keep the code they had through the last clock of calibration.
vclk clk_s 0 pulse(0 {vdd} {ts / 2} 1n 1n {ts / 2 - 1n} {ts})
xgate clk_s cal_done 0 0 vdrv vdrv clk_g sky130_fd_sc_hd__or2_1
xclkbuf clk_g 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2

* reset
* Released just after a clock edge, the latest case for cal_done.
vrst rst_s 0 pwl(0 0 {3.55 * ts} 0 {3.55 * ts + 1n} {vdd})
xrstbuf rst_s 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2

* modulator
xdut inp inn clk rst_n vrefp vrefn vcm vqp vqn ibias d0 d1 d2 cal_done vdd 0 mekloop

* loads: a decimator's input gate and 10 fF of routing on each output
xld0 d0 0 0 vdrv vdrv q0 sky130_fd_sc_hd__inv_1
xld1 d1 0 0 vdrv vdrv q1 sky130_fd_sc_hd__inv_1
xld2 d2 0 0 vdrv vdrv q2 sky130_fd_sc_hd__inv_1
cd0 d0 0 10f
cd1 d1 0 10f
cd2 d2 0 10f
cdone cal_done 0 10f

.save v(rst_n) v(cal_done) v(inp) v(inn) i(bvinp) i(bvinn)
+ v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4)
+ v(xdut.sump) v(xdut.sumn) v(xdut.y1p) v(xdut.y1n)
+ v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.y2p) v(xdut.y2n)

.control
* one thread a run, because threads cost a loop run 50% more CPU for 20% less time
set num_threads=1

* 300 time points a clock for the window means, at most 10 ns a step
let ts = @vclk[pulse][6]
let tstep = ts / 300
let tstop = 42.5 * ts
tran $&tstep $&tstop 0 10n

* calibration time and code
meas tran t_release when v(rst_n)=0.9 rise=1
meas tran t_done when v(cal_done)=0.9 rise=1
let done_clocks = (t_done - t_release) / ts
let last = length(time) - 1
let vhalf = 0.5 * v(rst_n)[last]
let cal_code = (v(xdut.b0)[last] gt vhalf) + 2 * (v(xdut.b1)[last] gt vhalf) + 4 * (v(xdut.b2)[last] gt vhalf) + 8 * (v(xdut.b3)[last] gt vhalf) + 16 * (v(xdut.b4)[last] gt vhalf)
echo "done_clocks = $&done_clocks"
echo "cal_code = $&cal_code"
if t_done < 36.75 * ts
  set measure
end
set clock = "$&ts"

* uniform time grid
linearize v(inp) v(inn) i(bvinp) i(bvinn) v(xdut.sump) v(xdut.sumn) v(xdut.y1p) v(xdut.y1n) v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.y2p) v(xdut.y2n)
let ts = $clock
let n = 300

* input resistors, from the input current while the integrators are held
foreach side p n
  let x = v(in$side) - v(xdut.sum$side)
  let current = i(bvin$side)
  let r1_$side = mean(x[28 * n, 36 * n - 1]) / (-mean(current[28 * n, 36 * n - 1]))
end

* windows
* The clock stops at cal_done (clock 36.5) with one code in the DAC. The ramp
* window is clocks 37.75 to 39, more than a clock after cal_done, and the
* level window clocks 40.5 to 42.5, a clock after the input reached the level,
* so both OTAs have settled. At fast devices, high R and C and 105 C, a ramp
* window that began half a clock after cal_done still read integrator 1 0.67%
* high. The ramp must end a fixed time after cal_done: two clocks more of it
* took integrator 2 into OTA2's rails by clock 42.5.
* Slopes are least-squares fits over a window, which for a quadratic give
* the slope at the window's centre. Everything is taken differentially: the
* OTAs' common-mode loops still ring by about a millivolt, and the currents
* that this draws from the summing nodes' poly and junctions are common mode.
if $?measure
  let ramp = 37.75 * n
  let level = 40.5 * n
  let length_ramp = 1.25 * n
  let length_level = 2 * n
  let x = v(inp) - v(xdut.sump) - v(inn) + v(xdut.sumn)
  let s1 = v(xdut.sump) - v(xdut.sumn)
  let y1 = v(xdut.y1p) - v(xdut.sump) - v(xdut.y1n) + v(xdut.sumn)
  let u2 = v(xdut.y1p) - v(xdut.xint2.sump) - v(xdut.y1n) + v(xdut.xint2.sumn)
  let y2 = v(xdut.y2p) + v(xdut.y1p) - 2 * v(xdut.xint2.sump) - v(xdut.y2n) - v(xdut.y1n) + 2 * v(xdut.xint2.sumn)
  foreach window ramp level
    let k = $window
    let m = length_$window
    let step = (vector(m) - (m - 1) / 2) * ts / n
    let x_$window = mean(x[k, k + m - 1])
    let s1_$window = mean(s1[k, k + m - 1])
    let u2_$window = mean(u2[k, k + m - 1])
    let dy1_$window = mean(step * y1[k, k + m - 1]) / mean(step * step)
    let dy2_$window = mean(step * y2[k, k + m - 1]) / mean(step * step)
  end

* integrator 1
* Between the windows the input current changes by the step in x and the
* DAC's current by the step in s1 over its own resistance, which is R1 (its
* three units a side are the input resistor's).
  let tau1 = -((x_level - s1_level) - (x_ramp - s1_ramp)) / (dy1_level - dy1_ramp)

* integrator 2
* With Rz = R2, y2 + y1 - 2 s2 is minus the voltage across C2 alone, so its
* slope holds no part of Rz or of the capacitor across it.
  let tau2 = -u2_level / dy2_level

* integrator passives
  let r1_kohm = (r1_p + r1_n) / 2k
  let c1_pf = tau1 / (r1_kohm * 1n)
  let rc_deviation1_pct = 100 * (tau1 / ts - 1)
  let rc_deviation2_pct = 100 * (tau2 / (2.5 * ts) - 1)
  let rc_error1 = abs(rc_deviation1_pct)
  let rc_error2 = abs(rc_deviation2_pct)
  echo "r1_kohm = $&r1_kohm"
  echo "c1_pf = $&c1_pf"
  echo "rc_deviation1_pct = $&rc_deviation1_pct"
  echo "rc_deviation2_pct = $&rc_deviation2_pct"
  echo "rc_error_pct = $&rc_error1"
  echo "rc_error_pct = $&rc_error2"
else
  echo "cal_done came after the first window, so nothing is measured"
end
.endc
.end
