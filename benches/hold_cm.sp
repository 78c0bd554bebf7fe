mekloop hold_cm: output common mode of both integrators under hold, from their own start and after kicks to either rail
.include spice/mekloop_int1.spice
.include spice/mekloop_int2.spice

* references as in the cal bench
* ref_skew moves VCM by +1% and VREFP by -5% per unit.
.param ref_skew = 0
.param skew = {ref_skew}
.param vcm_bench = {0.9 + 0.009 * skew}
.param vrefp_bench = {1.2 - 0.06 * skew}

* supplies, references and bias
vdd vdd 0 {vdd}
vss vss 0 0
vdriver vdrv 0 {vdd}
vvcm vcm_src 0 {vcm_bench}
rvcm vcm_src vcm 50
vrefp vrefp_src 0 {vrefp_bench}
rrefp vrefp_src vrefp 50
vrefn vrefn_src 0 0.6
rrefn vrefn_src vrefn 50
vqp vqp_src 0 1.25
rqp vqp_src vqp 50
vqn vqn_src 0 0.55
rqn vqn_src vqn 50
ib vdd ibias dc 5u
xbias ibias vbp vdd vss mekloop_bias

* input, 0.2 V differential as through calibration, 50 ohm a side
vinp inp_src 0 {vcm_bench + 0.1}
vinn inn_src 0 {vcm_bench - 0.1}
rinp inp_src inp 50
rinn inn_src inn 50

* hold high and the bank at its first trial code (16), from kit buffers
* 50 fF of line each, as in the modulator, and 1.5 fF of buffer drain junctions.
xbhold vdrv vss vss vdrv vdrv hold sky130_fd_sc_hd__buf_2
xbb4 vdrv vss vss vdrv vdrv b4 sky130_fd_sc_hd__buf_2
xbb3 vss vss vss vdrv vdrv b3 sky130_fd_sc_hd__buf_2
xbb2 vss vss vss vdrv vdrv b2 sky130_fd_sc_hd__buf_2
xbb1 vss vss vss vdrv vdrv b1 sky130_fd_sc_hd__buf_2
xbb0 vss vss vss vdrv vdrv b0 sky130_fd_sc_hd__buf_2
cwhold hold vss 51.5f
cwb4 b4 vss 51.5f
cwb3 b3 vss 51.5f
cwb2 b2 vss 51.5f
cwb1 b1 vss 51.5f
cwb0 b0 vss 51.5f

* DAC at code 000, each side's three units on one reference
xdac vss vss vss vrefp vrefn sump sumn vdd vss mekloop_dac

* integrators
xint1 inp inn sump sumn o1p o1n vcm b0 b1 b2 b3 b4 hold vbp vdd vss mekloop_int1
xint2 o1p o1n o2p o2n vcm b0 b1 b2 b3 b4 hold vbp vdd vss mekloop_int2

* load of integrator 2: the quantizer, its clock held low so that it tracks
vclk clk_src 0 0
rclk clk_src clk 50
xquant o2p o2n clk d0 d1 d2 vqp vqn vdd vss mekloop_quantizer
cd0 d0 vss 20f
cd1 d1 vss 20f
cd2 d2 vss 20f

* kicks
* Every output is pulled to vdd from 1.0 to 1.3 us and to vss from 3.0 to
* 3.3 us, which seeds both ends of the common-mode range with the OTAs'
* inner nodes wherever the pull leaves them. A second DC state on either
* side then keeps its common mode away from VCM after the kick.
vup up 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 1.3u 0 1.301u {vdd})
vdown down 0 pwl(0 0 3u 0 3.001u {vdd} 3.3u {vdd} 3.301u 0)
rup up upg 1k
rdown down downg 1k
xku1p o1p upg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xku1n o1n upg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xku2p o2p upg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xku2n o2n upg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xkd1p o1p downg vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xkd1n o1n downg vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xkd2p o2p downg vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xkd2n o2n downg vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
* one thread a run, because threads cost a loop run 50% more CPU for 20% less time
set num_threads=1
save v(o1p) v(o1n) v(o2p) v(o2n) v(vcm)
tran 2n 5u

* departure from VCM
* Windows end each phase, on a 2 ns grid: 0.6 to 1.0 us from the operating
* point, then 1.3 to 1.7 us after each kick. Each phase is printed in mV, and
* the worst of the three for each integrator goes under cm_error_mv.
linearize v(o1p) v(o1n) v(o2p) v(o2n) v(vcm)
let cm1 = abs((v(o1p) + v(o1n)) / 2 - v(vcm))
let cm2 = abs((v(o2p) + v(o2n)) / 2 - v(vcm))

* integrator 1
let start = vecmax(cm1[300, 500])
let high = vecmax(cm1[1300, 1500])
let low = vecmax(cm1[2300, 2500])
let worst = start
if high gt worst
  let worst = high
end
if low gt worst
  let worst = low
end
let start_mv = start * 1e3
let high_mv = high * 1e3
let low_mv = low * 1e3
let worst_mv = worst * 1e3
echo "cm1_start_mv = $&start_mv"
echo "cm1_after_high_mv = $&high_mv"
echo "cm1_after_low_mv = $&low_mv"
echo "cm_error_mv = $&worst_mv"

* integrator 2
let start = vecmax(cm2[300, 500])
let high = vecmax(cm2[1300, 1500])
let low = vecmax(cm2[2300, 2500])
let worst = start
if high gt worst
  let worst = high
end
if low gt worst
  let worst = low
end
let start_mv = start * 1e3
let high_mv = high * 1e3
let low_mv = low * 1e3
let worst_mv = worst * 1e3
echo "cm2_start_mv = $&start_mv"
echo "cm2_after_high_mv = $&high_mv"
echo "cm2_after_low_mv = $&low_mv"
echo "cm_error_mv = $&worst_mv"
.endc
.end
