* quant_stress: retimed codes against the SR latches, the input dithered around a trip point

.include benches/loop_options.spice

* supplies and references, 50 ohm each, as in the loop
vsupply vdd 0 {vdd}
vdriver vdrv 0 {vdd}
vrefp vrefp_s 0 1.2
vrefn vrefn_s 0 0.6
vcm vcm_s 0 0.9
vqp vqp_s 0 1.25
vqn vqn_s 0 0.55
rrefp vrefp_s vrefp 50
rrefn vrefn_s vrefn 50
rcm vcm_s vcm 50
rqp vqp_s vqp 50
rqn vqn_s vqn 50

* clock through a kit buffer, as in the loop
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 77.125n 156.25n)
rclk clk_s clk_b 100
xclk clk_b 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2

* input
* Integrator 2's output: OTA2 behind about 2 kohm, with C2's 1.3 pF on the
* node. vxp and vxn set the level, vdp and vdn add the dither.
vxp xp vcm_s pwl(0 -0.25)
vdp dp xp sin(0 0 100k)
rinp dp vinp 2k
cinp vinp 0 1.3p
vxn xn vcm_s pwl(0 0.25)
vdn dn xn sin(0 0 100k 0 0 180)
rinn dn vinn 2k
cinn vinn 0 1.3p

xq vinp vinn clk d0 d1 d2 vqp vqn vdd 0 mekloop_quantizer

* the DAC as load, its units ending at VCM in place of OTA1's summing nodes
xdac d0 d1 d2 vrefp vrefn sump sumn vdd 0 mekloop_dac
rsump sump vcm 50
rsumn sumn vcm 50

* code held at 001 for the trip-point search through 200 ohm
* The stress run opens these drivers and lets the code run free.
vf0 f0 0 {vdd}
rf0 f0 d0 200
vf1 f1 0 0
rf1 f1 d1 200
vf2 f2 0 0
rf2 f2 d2 200

.save v(vdd) v(clk) v(d0) v(d1) v(d2) v(xq.ql) v(xq.qm) v(xq.qh)

.control
set num_threads=1
let ts = 156.25n
let tstop0 = 10.5n + ts / 2 - 10n

* trip point of the lower comparator at code 001
* Fourteen halvings of +-8 mV leave a bracket of 1 uV around -0.5 V.
let ideal = -0.5
let lo = -8m
let hi = 8m
let steps = 14
let code_errors = 0
let n = 0
let x = ideal
stop when time = $&tstop0
tran 1n 4u 0 10n
while n le steps
  let vm = v(vdd)[0] / 2
  let last = length(time) - 1
  let code = (v(d0)[last] gt vm) + 2 * (v(d1)[last] gt vm) + 4 * (v(d2)[last] gt vm)
  if code ne 1
    let code_errors = code_errors + 1
  end
  if n ge 1
    if v(xq.ql)[last] gt vm
      let hi = (lo + hi) / 2
    else
      let lo = (lo + hi) / 2
    end
  end
  if n lt steps
    let tnow = tstop0 + n * ts
    let xa = tnow + 0.1n
    let xb = tnow + 1.1n
    let xold = x / 2
    let x = ideal + (lo + hi) / 2
    let xnew = x / 2
    alter @vxp[pwl] = [ 0 $&xold $&xa $&xold $&xb $&xnew ]
    let xold = -xold
    let xnew = -xnew
    alter @vxn[pwl] = [ 0 $&xold $&xa $&xold $&xb $&xnew ]
    let tnext = tstop0 + (n + 1) * ts
    stop when time = $&tnext
    resume
  end
  let n = n + 1
end
let trip_mv = 1000 * (ideal + (lo + hi) / 2)
echo "trip_low_mv = $&trip_mv"
echo "search_code_errors = $&code_errors"
destroy all
delete all

* stress run
* The code runs free, with the input at the trip point and the dither on
* top, so most clocks hold d0 = 1 while the lower comparator decides slowly.
* The dither's period is 61.8 clocks, so its phase at the sampling instants
* never repeats and a clock every few dozen falls within tens of microvolts
* of the trip point.
* The records are read on a grid of Ts/32; the step limit stays at the loop
* benches' Ts/4.
let half = (ideal + (lo + hi) / 2) / 2
let amplitude = 1.5m / 2
let freq = 6.4meg / 61.8
alter rf0 = 1g
alter rf1 = 1g
alter rf2 = 1g
alter @vxp[pwl] = [ 0 $&half ]
let half = -half
alter @vxn[pwl] = [ 0 $&half ]
alter @vdp[sin] = [ 0 $&amplitude $&freq ]
alter @vdn[sin] = [ 0 $&amplitude $&freq 0 0 180 ]
let tstop = 10.5n + 1032 * ts
tran 4.8828125n $&tstop 0 39.0625n
rusage time traniter trantime tranpoints accept rejected
linearize v(d0) v(d1) v(d2) v(xq.ql) v(xq.qm) v(xq.qh)
wrdata stress.txt v(d0) v(d1) v(d2) v(xq.ql) v(xq.qm) v(xq.qh)
.endc

.end
