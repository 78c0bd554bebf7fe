model_passives: calibration search on the replica timer, then the first integrator's passives and the DAC units
.include spice/mekloop_int1.spice

* supplies and references, straight from the bench
vdd vdd 0 {vdd}
vdriver vdrv 0 {vdd}
vrefp vrefp 0 1.2
vrefn vrefn 0 0.6
vcm vcm 0 0.9

* bank code: the search's own when force_code is negative, else force_code,
* read by the control script from a source
.param force_code = -1
vforce force 0 {force_code}
rforce force 0 1k

* replica timer under the logic's search
* The bank code and the timer's controls come through the kit buffers that
* drive them in the modulator. One trial is the logic's six clocks:
* discharge for one, charge for four, then the comparator clocked for one.
.param ts = 156.25n
vtdis tdis_s 0 pwl(0 {vdd} {ts} {vdd} {ts + 0.2n} 0)
vtchg tchg_s 0 pwl(0 0 {ts} 0 {ts + 0.2n} {vdd} {5 * ts} {vdd} {5 * ts + 0.2n} 0)
vtclk tclk_s 0 pwl(0 0 {5 * ts} 0 {5 * ts + 0.2n} {vdd})
vb0 b0_s 0 0
vb1 b1_s 0 0
vb2 b2_s 0 0
vb3 b3_s 0 0
vb4 b4_s 0 0
xbdis tdis_s 0 0 vdrv vdrv tdis sky130_fd_sc_hd__buf_2
xbchg tchg_s 0 0 vdrv vdrv tchg sky130_fd_sc_hd__buf_2
xbclk tclk_s 0 0 vdrv vdrv tclk sky130_fd_sc_hd__buf_2
xbb0 b0_s 0 0 vdrv vdrv b0 sky130_fd_sc_hd__buf_2
xbb1 b1_s 0 0 vdrv vdrv b1 sky130_fd_sc_hd__buf_2
xbb2 b2_s 0 0 vdrv vdrv b2 sky130_fd_sc_hd__buf_2
xbb3 b3_s 0 0 vdrv vdrv b3 sky130_fd_sc_hd__buf_2
xbb4 b4_s 0 0 vdrv vdrv b4 sky130_fd_sc_hd__buf_2
xtimer tdis tchg tclk vdd b0 b1 b2 b3 b4 vrefp tout vdd 0 mekloop_timer
ctout tout 0 10f

* first integrator's network, both virtual grounds held at VCM
* Inputs 0.1 V apart give each side's input resistance. An AC source on each
* output gives the bank capacitance, and one on the inputs the input
* resistors' current delay, which the DAC units share.
vinp inp vcm dc 0.05 ac 0
vinn inn vcm dc -0.05 ac 0
voutp outp vcm dc 0 ac 0
voutn outn vcm dc 0 ac 0
vsump sump vcm 0
vsumn sumn vcm 0
vhold hold 0 0
xnet inp inn sump sumn outp outn b0 b1 b2 b3 b4 hold vdd 0 mekloop_int1_network

* DAC, both virtual grounds held at VCM
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vdsp dsump vcm 0
vdsn dsumn vcm 0
xdac d0 d1 d2 vrefp vrefn dsump dsumn vdd 0 mekloop_dac

.control
set num_threads=1
op
let supply = v(vdd)
set forced = "$&v(force)"

* rounding search, as rtl/mekloop_cal.sv runs it
* The timer, its comparator and divider and the banks are simulated at the
* corner. The logic is not: this script applies its search to the decisions.
* Each bit from b4 down is tried on top of the bits kept so far, and kept when
* the timer node ended above 3/4 of VREFP, which the NOR latch holds at tout.
* The search state lives in shell variables, because every tran starts a new
* plot that does not see the vectors of the last one.
set code = 0
set supply = "$&supply"
let searching = $forced lt 0
if searching
foreach weight 16 8 4 2 1
  let trial = $code + $weight
  let level = (trial - 2 * floor(trial / 2)) * $supply
  alter vb0 dc = $&level
  let level = (floor(trial / 2) - 2 * floor(trial / 4)) * $supply
  alter vb1 dc = $&level
  let level = (floor(trial / 4) - 2 * floor(trial / 8)) * $supply
  alter vb2 dc = $&level
  let level = (floor(trial / 8) - 2 * floor(trial / 16)) * $supply
  alter vb3 dc = $&level
  let level = floor(trial / 16) * $supply
  alter vb4 dc = $&level
  set trial = "$&trial"
  tran 5n 0.925u
  meas tran tout_end find v(tout) at=0.925u
  let kept = tout_end gt $supply / 2
  echo "trial_code = $trial"
  echo "timer_high = $&kept"
  let next = $code + $weight * kept
  set code = "$&next"
end
let code = $code
echo "cal_code = $&code"
else
let code = $forced
echo "cal_code = -1"
end
echo "bank_code = $&code"

* the calibrated code on every bank
let level = (code - 2 * floor(code / 2)) * $supply
alter vb0 dc = $&level
let level = (floor(code / 2) - 2 * floor(code / 4)) * $supply
alter vb1 dc = $&level
let level = (floor(code / 4) - 2 * floor(code / 8)) * $supply
alter vb2 dc = $&level
let level = (floor(code / 8) - 2 * floor(code / 16)) * $supply
alter vb3 dc = $&level
let level = floor(code / 16) * $supply
alter vb4 dc = $&level

* input resistors
op
let gin_p = i(vsump) / 0.05
let gin_n = -i(vsumn) / 0.05
echo "gin_p_s = $&gin_p"
echo "gin_n_s = $&gin_n"

* DAC units, one bit set at a time
* A set bit moves its p-side unit from VREFP to VREFN and its n-side unit the
* other way, so each side's current changes by 0.6 V times that unit's
* conductance, switches included.
set p_clear = "$&i(vdsp)"
set n_clear = "$&i(vdsn)"
foreach unit 0 1 2
  alter vd$unit dc = $supply
  op
  let g_p = ($p_clear - i(vdsp)) / 0.6
  let g_n = (i(vdsn) - $n_clear) / 0.6
  echo "gp$unit = $&g_p"
  echo "gn$unit = $&g_n"
  alter vd$unit dc = 0
end

* bank capacitance at 1 kHz, both sides at once
alter @voutp[acmag] = 1
alter @voutn[acmag] = 1
ac lin 1 1k 1k
let c1_p = imag(i(vsump)) / (2 * pi * 1k)
let c1_n = imag(i(vsumn)) / (2 * pi * 1k)
echo "c1_p_f = $&c1_p"
echo "c1_n_f = $&c1_n"
alter @voutp[acmag] = 0
alter @voutn[acmag] = 0

* current delay of the input resistors at 1 MHz
* A distributed RC line into a virtual ground delays its current by RC/6.
alter @vinp[acmag] = 1
ac lin 1 1meg 1meg
let unit_delay = -cph(i(vsump)) / (2 * pi * 1meg)
echo "unit_delay_s = $&unit_delay"
.endc
.end
