mekloop loop at a DC input, transistor level with the calibration logic
.include spice/mekloop_int1.spice
.include spice/mekloop_int2.spice
.include spice/mekloop_cal.spice
.include spice/mekloop.spice
.include benches/loop_bench.spice

* simulator: gear integration at trtol 1, KLU, bypass, chgtol 5e-13,
* shared with cal.sp and the quantizer stress deck
.include benches/loop_options.spice
.param vin=0.013

* input: differential DC around VCM, 50 ohm a side
vinp inp_s 0 {0.9 + vin / 2}
vinn inn_s 0 {0.9 - vin / 2}
rinp inp_s inp 50
rinn inn_s inn 50

* 44 clocks of start-up and calibration, then the 128-clock window
.tran 39.0625n 27.5u

.control
* one thread a run, because threads cost a loop run 50% more CPU for 20% less time
set num_threads=1
save v(d0) v(d1) v(d2) v(cal_done) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.xquant.ql) v(xdut.xquant.qm) v(xdut.xquant.qh) v(vdd) i(vsupply) i(vrefp) i(vrefn) i(vcm) i(vqp) i(vqn)
save v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)

run
meas tran i_vdd avg i(vsupply) from=6.8855u to=26.8855u
meas tran i_vrefp avg i(vrefp) from=6.8855u to=26.8855u
meas tran i_vrefn avg i(vrefn) from=6.8855u to=26.8855u
meas tran i_vcm avg i(vcm) from=6.8855u to=26.8855u
meas tran i_vqp avg i(vqp) from=6.8855u to=26.8855u
meas tran i_vqn avg i(vqn) from=6.8855u to=26.8855u
let v_vdd = v(vdd)[0]
echo "vdd $&v_vdd $&i_vdd" > power.txt
echo "vrefp 1.2 $&i_vrefp" >> power.txt
echo "vrefn 0.6 $&i_vrefn" >> power.txt
echo "vcm 0.9 $&i_vcm" >> power.txt
echo "vqp 1.25 $&i_vqp" >> power.txt
echo "vqn 0.55 $&i_vqn" >> power.txt

* single-ended extremes of both integrators
* The loop leaves reset at cal_done, seven clocks before the window, and with
* 0.4 V in it overshoots for about ten clocks (2.6 VFS at tt; the ideal loop
* reaches 2 VFS). y2's row is judged from clock 52, once the loop has settled,
* and the first eight clocks of the window are printed apart.
meas tran y1p_min min v(xdut.y1p) from=6.8855u to=26.8855u
meas tran y1p_max max v(xdut.y1p) from=6.8855u to=26.8855u
meas tran y1n_min min v(xdut.y1n) from=6.8855u to=26.8855u
meas tran y1n_max max v(xdut.y1n) from=6.8855u to=26.8855u
meas tran y2p_min min v(xdut.y2p) from=8.1355u to=26.8855u
meas tran y2p_max max v(xdut.y2p) from=8.1355u to=26.8855u
meas tran y2n_min min v(xdut.y2n) from=8.1355u to=26.8855u
meas tran y2n_max max v(xdut.y2n) from=8.1355u to=26.8855u
meas tran y2p_start_min min v(xdut.y2p) from=6.8855u to=8.1355u
meas tran y2p_start_max max v(xdut.y2p) from=6.8855u to=8.1355u
meas tran y2n_start_min min v(xdut.y2n) from=6.8855u to=8.1355u
meas tran y2n_start_max max v(xdut.y2n) from=6.8855u to=8.1355u
echo "y1_low_v = $&y1p_min"
echo "y1_low_v = $&y1n_min"
echo "y1_high_v = $&y1p_max"
echo "y1_high_v = $&y1n_max"
echo "y2_low_v = $&y2p_min"
echo "y2_low_v = $&y2n_min"
echo "y2_high_v = $&y2p_max"
echo "y2_high_v = $&y2n_max"
echo "y2_start_low_v = $&y2p_start_min"
echo "y2_start_low_v = $&y2n_start_min"
echo "y2_start_high_v = $&y2p_start_max"
echo "y2_start_high_v = $&y2n_start_max"
linearize v(d0) v(d1) v(d2) v(cal_done) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.xquant.ql) v(xdut.xquant.qm) v(xdut.xquant.qh)
wrdata codes.txt v(d0) v(d1) v(d2) v(cal_done) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.xquant.ql) v(xdut.xquant.qm) v(xdut.xquant.qh)
.endc
.end
