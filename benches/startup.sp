mekloop startup: output common modes of both integrators after a supply ramp
.include spice/mekloop_int1.spice
.include spice/mekloop_int2.spice

.param ramp = 1u

* supply ramp, references and bias rising with it
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0
vvcm vcm_src 0 pwl(0 0 {ramp} 0.9)
rvcm vcm_src vcm 50
vrefp vrefp_src 0 pwl(0 0 {ramp} 1.2)
rrefp vrefp_src vrefp 50
vrefn vrefn_src 0 pwl(0 0 {ramp} 0.6)
rrefn vrefn_src vrefn 50
vin in_src 0 pwl(0 0 {ramp} 0.9)
rinp in_src inp 50
rinn in_src inn 50
ib vdd ibias pwl(0 0 {ramp} 5u)
xbias ibias vbp vdd vss mekloop_bias

* logic levels while calibration holds the integrators
* hold high and the bank at its first trial code (16), through 1 kohm like a
* kit buffer's output.
vlogic logic 0 pwl(0 0 {ramp} {vdd})
rhold logic hold 1k
rb4 logic b4 1k
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

* DAC units at code 011, as flip-flops may power up
xdac1p vrefp sump vss mekloop_runit
xdac2p vrefp sump vss mekloop_runit
xdac3p vrefn sump vss mekloop_runit
xdac1n vrefp sumn vss mekloop_runit
xdac2n vrefn sumn vss mekloop_runit
xdac3n vrefn sumn vss mekloop_runit

* integrators
xint1 inp inn sump sumn o1p o1n vcm b0 b1 b2 b3 b4 hold vbp vdd vss mekloop_int1
xint2 o1p o1n o2p o2n vcm b0 b1 b2 b3 b4 hold vbp vdd vss mekloop_int2

* load of integrator 2: the quantizer, its clock held low so that it tracks
vclk clk_src 0 0
rclk clk_src clk 50
vqp vqp_src 0 pwl(0 0 {ramp} 1.25)
rqp vqp_src vqp 50
vqn vqn_src 0 pwl(0 0 {ramp} 0.55)
rqn vqn_src vqn 50
xquant o2p o2n clk d0 d1 d2 vqp vqn vdd vss mekloop_quantizer
cd0 d0 vss 20f
cd1 d1 vss 20f
cd2 d2 vss 20f

.control
* one thread a run, because threads cost a loop run 50% more CPU for 20% less time
set num_threads=1
save v(o1p) v(o1n) v(o2p) v(o2n) v(vcm) v(vbp)
tran 2n 8u

* settling after the ramp
* The last time either common mode crosses VCM +- 10 mV. A run still outside
* at the end of the window reports the whole window, 7 us.
let error1 = abs((v(o1p) + v(o1n)) / 2 - v(vcm))
let error2 = abs((v(o2p) + v(o2n)) / 2 - v(vcm))
let worst = (error1 gt error2) * error1 + (error1 le error2) * error2
meas tran last_out when worst = 0.01 cross = last
meas tran cm1_end find error1 at = 8u
meas tran cm2_end find error2 at = 8u
let settle = (last_out - 1e-6) * 1e6
if settle lt 0
  let settle = 0
end
if cm1_end gt 0.01
  let settle = 7
end
if cm2_end gt 0.01
  let settle = 7
end
echo "settle_us = $&settle"

* bias line, within 10 mV of its final value
meas tran vbp_end find v(vbp) at = 8u
let vbp_error = abs(v(vbp) - vbp_end)
meas tran vbp_last when vbp_error = 0.01 cross = last
let bias_settle = (vbp_last - 1e-6) * 1e6
echo "bias_settle_us = $&bias_settle"
let cm1_mv = cm1_end * 1e3
let cm2_mv = cm2_end * 1e3
echo "cm1_error_mv = $&cm1_mv"
echo "cm2_error_mv = $&cm2_mv"
.endc
.end
