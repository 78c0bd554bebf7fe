mekloop loop at a DC input, transistor level with the calibration logic
.include spice/mekloop_int1.spice
.include spice/mekloop_int2.spice
.include spice/mekloop_cal.spice
.include spice/mekloop.spice
.include benches/loop_bench.spice
.param vin=0.013

* input: differential DC around VCM, 50 ohm a side
vinp inp_s 0 {0.9 + vin / 2}
vinn inn_s 0 {0.9 - vin / 2}
rinp inp_s inp 50
rinn inn_s inn 50

* 44 clocks of start-up and calibration, then the 128-clock window
.tran 39.0625n 27.5u

.control
save v(d0) v(d1) v(d2) v(cal_done) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.xquant.ql) v(xdut.xquant.qm) v(xdut.xquant.qh) v(vdd) i(vsupply) i(vrefp) i(vrefn) i(vcm) i(vqp) i(vqn)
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
linearize v(d0) v(d1) v(d2) v(cal_done) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.xquant.ql) v(xdut.xquant.qm) v(xdut.xquant.qh)
wrdata codes.txt v(d0) v(d1) v(d2) v(cal_done) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.xquant.ql) v(xdut.xquant.qm) v(xdut.xquant.qh)
.endc
.end
