mekloop loop with a -3 dBFS sine, transistor level with the calibration logic
.include spice/mekloop_int1.spice
.include spice/mekloop_int2.spice
.include spice/mekloop_cal.spice
.include spice/mekloop.spice
.include benches/loop_bench.spice

* simulator: gear integration at trtol 1, KLU, bypass, chgtol 5e-13,
* shared with cal.sp and the quantizer stress deck
.include benches/loop_options.spice

* input: 12.5 kHz, bin 2 of the 1024-clock record, so the third harmonic
* falls in band; 0.42479 V differential peak is -3 dBFS of 0.6 V
vinp inp_s 0 sin(0.9 0.212395 12.5k)
vinn inn_s 0 sin(0.9 -0.212395 12.5k)
rinp inp_s inp 50
rinn inn_s inn 50

* 44 clocks of start-up and calibration, then the 1024-clock record
.tran 39.0625n 167.1u

.control
* one thread a run, because threads cost a loop run 50% more CPU for 20% less time
set num_threads=1
save v(d0) v(d1) v(d2) v(cal_done) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.xquant.ql) v(xdut.xquant.qm) v(xdut.xquant.qh)
save v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)

run

* single-ended extremes of both integrators over the record
meas tran y1p_min min v(xdut.y1p) from=6.8855u to=167.1u
meas tran y1p_max max v(xdut.y1p) from=6.8855u to=167.1u
meas tran y1n_min min v(xdut.y1n) from=6.8855u to=167.1u
meas tran y1n_max max v(xdut.y1n) from=6.8855u to=167.1u
meas tran y2p_min min v(xdut.y2p) from=6.8855u to=167.1u
meas tran y2p_max max v(xdut.y2p) from=6.8855u to=167.1u
meas tran y2n_min min v(xdut.y2n) from=6.8855u to=167.1u
meas tran y2n_max max v(xdut.y2n) from=6.8855u to=167.1u
echo "y1_low_v = $&y1p_min"
echo "y1_low_v = $&y1n_min"
echo "y1_high_v = $&y1p_max"
echo "y1_high_v = $&y1n_max"
echo "y2_low_v = $&y2p_min"
echo "y2_low_v = $&y2n_min"
echo "y2_high_v = $&y2p_max"
echo "y2_high_v = $&y2n_max"
linearize v(d0) v(d1) v(d2) v(cal_done) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.xquant.ql) v(xdut.xquant.qm) v(xdut.xquant.qh)
wrdata codes.txt v(d0) v(d1) v(d2) v(cal_done) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.xquant.ql) v(xdut.xquant.qm) v(xdut.xquant.qh)
.endc
.end
