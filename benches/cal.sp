mekloop start-up calibration, logic in Icarus and replica timer on transistors

.include spice/mekloop_cal.spice

* cap_scale moves every MIM capacitor of the bench together, as a process
* shift would, to walk the code across a boundary.
.param cap_scale = 1
* signoff looks for {cap_scale} as written, so the deck takes one copy of it.
.param mim_scale = {cap_scale}
.param ts = 156.25n
.param trelease = {3.55 * ts}
.param tstop = {44 * ts}

* supplies and references
vdd vdd 0 {vdd}
vrefp vrefp_s 0 1.2
rrefp vrefp_s vrefp 50
vcm vcm_s 0 0.9
rcm vcm_s vcm 50

* clock and reset
vclk clk_s 0 pulse(0 {vdd} {ts / 2} 1n 1n {ts / 2 - 1n} {ts})
xclkbuf clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
* Released just after a clock edge, the latest case for cal_done.
vrst rst_s 0 pwl(0 0 {trelease} 0 {trelease + 1n} {vdd})
xrstbuf rst_s 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* calibration
xcal clk rst_n tout b0 b1 b2 b3 tdis tchg tclk hold cal_done vdd 0 mekloop_cal
vtimer vdd vdd_timer 0
xtimer tdis tchg tclk b0 b1 b2 b3 vrefp vcm tout vdd_timer 0 mekloop_timer ctimer={4.26p * mim_scale}

* bank loads
* The four integrator banks hang on the code lines. hold drives the four
* integrator reset switches and cal_done leaves at a top port.
xload1p vcm vcm b0 b1 b2 b3 vdd 0 mekloop_capbank cnom=1.5625p
xload1n vcm vcm b0 b1 b2 b3 vdd 0 mekloop_capbank cnom=1.5625p
xload2p vcm vcm b0 b1 b2 b3 vdd 0 mekloop_capbank cnom=0.80128p
xload2n vcm vcm b0 b1 b2 b3 vdd 0 mekloop_capbank cnom=0.80128p
chold hold 0 20f
cdone cal_done 0 10f

* passives under test
* Separate instances of each integrator's R and C on the code lines, measured
* at the virtual-ground level once the code is final: R from a 0.1 V drop, C
* from the current of a 0.1 V ramp over the last 300 ns.
vr1 r1a 0 dc 1.0
xr1a r1a r1b 0 mekloop_runit
xr1b r1a r1b 0 mekloop_runit
xr1c r1a r1b 0 mekloop_runit
vr1b r1b 0 dc 0.9
vr2 r2a 0 dc 1.0
xr2 r2a r2b 0 mekloop_runit
vr2b r2b 0 dc 0.9
vramp ramp 0 pwl(0 0.9 {tstop - 300n} 0.9 {tstop} 1.0)
xc1 ramp c1b b0 b1 b2 b3 vdd 0 mekloop_capbank cnom={1.5625p * mim_scale}
vc1b c1b 0 dc 0.9
xc2 ramp c2b b0 b1 b2 b3 vdd 0 mekloop_capbank cnom={0.80128p * mim_scale}
vc2b c2b 0 dc 0.9

.save v(vdd) v(rst_n) v(cal_done) v(b0) v(b1) v(b2) v(b3) i(vr1b) i(vr2b) i(vc1b) i(vc2b) i(vtimer) i(vrefp)

.control
tran 1n 6.875u

* calibration time and code
meas tran t_release when v(rst_n)=0.9 rise=1
meas tran t_done when v(cal_done)=0.9 rise=1
let done_clocks = (t_done - t_release) / 156.25n
let last = length(time) - 1
let vhalf = 0.5 * v(vdd)[0]
let cal_code = (v(b0)[last] gt vhalf) + 2 * (v(b1)[last] gt vhalf) + 4 * (v(b2)[last] gt vhalf) + 8 * (v(b3)[last] gt vhalf)
echo "done_clocks = $&done_clocks"
echo "cal_code = $&cal_code"

* timer after cal_done
meas tran timer_idle avg i(vtimer) from=6.2u to=6.8u
meas tran vrefp_idle avg i(vrefp) from=6.2u to=6.8u
let timer_idle_ua = (abs(timer_idle) + abs(vrefp_idle)) / 1u
echo "timer_idle_ua = $&timer_idle_ua"

* integrator passives
let r1 = 0.1 / abs(i(vr1b)[last])
let r2 = 0.1 / abs(i(vr2b)[last])
let c1 = abs(i(vc1b)[last]) * 300n / 0.1
let c2 = abs(i(vc2b)[last]) * 300n / 0.1
let r1_kohm = r1 / 1k
let r2_kohm = r2 / 1k
let c1_pf = c1 / 1p
let c2_pf = c2 / 1p
let rc_deviation1_pct = 100 * (r1 * c1 / 156.25n - 1)
let rc_deviation2_pct = 100 * (r2 * c2 / 240.38n - 1)
let rc_error_1 = abs(rc_deviation1_pct)
let rc_error_2 = abs(rc_deviation2_pct)
echo "r1_kohm = $&r1_kohm"
echo "c1_pf = $&c1_pf"
echo "r2_kohm = $&r2_kohm"
echo "c2_pf = $&c2_pf"
echo "rc_deviation1_pct = $&rc_deviation1_pct"
echo "rc_deviation2_pct = $&rc_deviation2_pct"
echo "rc_error_pct = $&rc_error_1"
echo "rc_error_pct = $&rc_error_2"
.endc
.end
