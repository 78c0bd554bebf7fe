mekloop loop through an input step past full scale and back, transistor level with the calibration logic
.include spice/mekloop_int1.spice
.include spice/mekloop_int2.spice
.include spice/mekloop_cal.spice
.include spice/mekloop.spice
.include benches/loop_bench.spice

* simulator: gear integration at trtol 1, KLU, bypass, chgtol 5e-13,
* shared with cal.sp and the quantizer stress deck
.include benches/loop_options.spice
.param vin=0.40
.param vover=0.72

* input: vin through start-up and calibration, vover from clock 52 to 68,
* then vin again, with 10 ns edges and 50 ohm a side
.param ts=156.25n
.param tover={52 * ts}
.param tback={68 * ts}
vinp inp_s 0 pwl(0 {0.9 + vin / 2} {tover} {0.9 + vin / 2} {tover + 10n} {0.9 + vover / 2} {tback} {0.9 + vover / 2} {tback + 10n} {0.9 + vin / 2})
vinn inn_s 0 pwl(0 {0.9 - vin / 2} {tover} {0.9 - vin / 2} {tover + 10n} {0.9 - vover / 2} {tback} {0.9 - vover / 2} {tback + 10n} {0.9 - vin / 2})
rinp inp_s inp 50
rinn inn_s inn 50

* 44 clocks of start-up and calibration, then clocks 44 to 131
.tran 39.0625n 20.625u

.control
set num_threads=1
save v(d0) v(d1) v(d2) v(cal_done) v(xdut.xquant.ql) v(xdut.xquant.qm) v(xdut.xquant.qh)
save v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)

run

* single-ended extremes of both integrators while overloaded and after
meas tran y1_over_low min v(xdut.y1p) from=8.125u to=13.125u
meas tran y1_over_high max v(xdut.y1p) from=8.125u to=13.125u
meas tran y2_over_low min v(xdut.y2p) from=8.125u to=13.125u
meas tran y2_over_high max v(xdut.y2p) from=8.125u to=13.125u
echo "y1p_over_low_v = $&y1_over_low"
echo "y1p_over_high_v = $&y1_over_high"
echo "y2p_over_low_v = $&y2_over_low"
echo "y2p_over_high_v = $&y2_over_high"
linearize v(d0) v(d1) v(d2) v(cal_done) v(xdut.xquant.ql) v(xdut.xquant.qm) v(xdut.xquant.qh) v(xdut.y2p) v(xdut.y2n)
wrdata overload.txt v(d0) v(d1) v(d2) v(cal_done) v(xdut.xquant.ql) v(xdut.xquant.qm) v(xdut.xquant.qh) v(xdut.y2p) v(xdut.y2n)
.endc
.end
