mekloop ota_loop: OTA1 and OTA2 loop gains in their integrators
.include spice/mekloop_int1.spice
.include spice/mekloop_int2.spice

* supplies, the OTAs on their own sources for their currents
vdd vdd 0 {vdd}
vss vss 0 0
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}

* bias, 5 uA into the block's diode
ib vdd ibias dc 5u
xbias ibias vbp vdd vss mekloop_bias

* references
* The DAC units go to a node at VCM. Their references are AC grounds, and a
* balanced DC point keeps both open-loop integrators away from the rails.
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 50
vdac dac_src 0 0.9
rdac dac_src dac 50
vinp inp_src 0 dc 0.9 ac 0
vinn inn_src 0 dc 0.9 ac 0
rinp inp_src inp 50
rinn inn_src inn 50

* common-mode injection in series with each OTA's vcm input
vcmi1 vcm1 vcm dc 0 ac 0
vcmi2 vcm2 vcm dc 0 ac 0

* bank code, hold low
* The control script starts at code 13, the nominal part's, and moves to the
* code that calibration would pick at the corner, so the loop design only
* has to move each integrator by the rounding left over.
vb0 b0 0 {vdd}
vb1 b1 0 0
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
vb4 b4 0 0
vhold hold 0 0

* integrator 1
xnet1 inp inn sump1 sumn1 n1p n1n b0 b1 b2 b3 b4 hold vdd vss mekloop_int1_network
xota1 sumn1 sump1 o1p o1n vcm1 vbp hold vdd1 vss mekloop_ota scale=2
xdac1p dac sump1 vss mekloop_runit
xdac2p dac sump1 vss mekloop_runit
xdac3p dac sump1 vss mekloop_runit
xdac1n dac sumn1 vss mekloop_runit
xdac2n dac sumn1 vss mekloop_runit
xdac3n dac sumn1 vss mekloop_runit

* load of integrator 1
* R2 of integrator 2 ends on its virtual ground, a VCM source here, so OTA1
* carries the full 125 kohm at DC. Integrator 2 is driven from the input
* source instead, because its sum node is no virtual ground below a few kHz.
xr2p n1p vcm vss mekloop_int2_resistor
xr2n n1n vcm vss mekloop_int2_resistor

* integrator 2
xnet2 inp inn sump2 sumn2 n2p n2n b0 b1 b2 b3 b4 hold vdd vss mekloop_int2_network
xota2 sumn2 sump2 o2p o2n vcm2 vbp hold vdd2 vss mekloop_ota scale=1 drive=8

* load of integrator 2: the quantizer itself
* The clock is held low, so the sampling switches track and the hold
* capacitors and held gates load y2 as they do during the track phase.
vclk clk_src 0 0
rclk clk_src clk 50
vqp vqp_src 0 1.25
rqp vqp_src vqp 50
vqn vqn_src 0 0.55
rqn vqn_src vqn 50
xquant n2p n2n clk d0 d1 d2 vqp vqn vdd vss mekloop_quantizer
cd0 d0 vss 20f
cd1 d1 vss 20f
cd2 d2 vss 20f

* passives at the corner, so the loop design can undo the bench's bank code
* One DAC unit and one R2 across 0.1 V, and one bank at the bench's code,
* driven from its top plate with its switched side at VCM, as on the virtual
* ground. Its current is read on the switched side, so the top plate's own
* load to ground stays out of C.
vru ru_top vcm dc 0.1
xru ru_top vcm vss mekloop_runit
vr2 r2_top vcm dc 0.1
xr2t r2_top vcm vss mekloop_int2_resistor
vcb cb_top vcm dc 0 ac 0
vcbs cb_bot vcm dc 0
xcb cb_top cb_bot b0 b1 b2 b3 b4 vdd vss mekloop_capbank

* loop breaks at the OTA outputs
* A series voltage source and a shunt current source per output, both zero
* at DC. Middlebrook's double injection combines the two runs. The CMFB loop
* closes inside the OTA, so it is broken at its vcm input instead.
vz1p n1p o1p dc 0 ac 0
vz1n n1n o1n dc 0 ac 0
iz1p 0 o1p dc 0 ac 0
iz1n 0 o1n dc 0 ac 0
vz2p n2p o2p dc 0 ac 0
vz2n n2n o2n dc 0 ac 0
iz2p 0 o2p dc 0 ac 0
iz2n 0 o2n dc 0 ac 0

* starting point of the operating points
* Without it each op took about 2300 iterations through gmin stepping. At
* ff_hot plain Newton still needs about 107 iterations, past the default 100.
.options itl1=500
.nodeset v(o1p)=0.9 v(o1n)=0.9 v(o2p)=0.9 v(o2n)=0.9
.nodeset v(n1p)=0.9 v(n1n)=0.9 v(n2p)=0.9 v(n2n)=0.9

.control
* one thread a run, because threads cost a loop run 50% more CPU for 20% less time
set num_threads=1
save i(vdd1) i(vdd2) v(o1p) v(o1n) v(n1p) v(n1n) v(sump1) v(sumn1) i(vz1p) i(vz1n) v(vcm1) v(xota1.vs)
save v(o2p) v(o2n) v(n2p) v(n2n) v(sump2) v(sumn2) i(vz2p) i(vz2n) v(vcm2) v(xota2.vs)
save v(inp) v(inn) i(vru) i(vr2) i(vcbs)

* bank code nearest to R1 C1 = Ts
* One plate is a 36th of the bank at code 13, and the bank holds 23 + code
* plates, which is how the rounding search counts them too.
op
let r1_ohm = -0.1 / i(vru) / 3
let supply = @vdd[dc]
set supply = "$&supply"
set r1_text = "$&r1_ohm"
alter @vcb[acmag] = 1
ac lin 1 1k 1k
alter @vcb[acmag] = 0
let plate = imag(i(vcbs)) / (2 * pi * 1k) / 36
let wanted = floor(156.25n / $r1_text / plate - 23 + 0.5)
let code = (wanted gt 0) * wanted - (wanted gt 31) * (wanted - 31)
echo "bench_code = $&code"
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

op
let ota1_ua = -i(vdd1) * 1e6
let ota2_ua = -i(vdd2) * 1e6
let unit_ohm = -0.1 / i(vru)
let r2_ohm = -0.1 / i(vr2)
set unit_text = "$&unit_ohm"
set r2_text = "$&r2_ohm"
echo "ota1_ua = $&ota1_ua"
echo "ota2_ua = $&ota2_ua"

* differential injections, voltage then current, OTA1 then OTA2
alter @vz1p[acmag] = 1
alter @vz1n[acmag] = 1
alter @vz1n[acphase] = 180
ac dec 20 1 1g
alter @vz1p[acmag] = 0
alter @vz1n[acmag] = 0
alter @iz1p[acmag] = 1
alter @iz1n[acmag] = 1
alter @iz1n[acphase] = 180
ac dec 20 1 1g
alter @iz1p[acmag] = 0
alter @iz1n[acmag] = 0
alter @vz2p[acmag] = 1
alter @vz2n[acmag] = 1
alter @vz2n[acphase] = 180
ac dec 20 1 1g
alter @vz2p[acmag] = 0
alter @vz2n[acmag] = 0
alter @iz2p[acmag] = 1
alter @iz2n[acmag] = 1
alter @iz2n[acphase] = 180
ac dec 20 1 1g
alter @iz2p[acmag] = 0
alter @iz2n[acmag] = 0

* common-mode injections at each OTA's vcm input
* The CMFB pair amplifies vs - vcm, so a source in series with vcm is a
* voltage injection into a gate, and T = v(vs) / (v(vcm) - v(vs)) exactly,
* apart from the pair's own common-mode gain.
alter @vcmi1[acmag] = 1
ac dec 20 1 1g
alter @vcmi1[acmag] = 0
alter @vcmi2[acmag] = 1
ac dec 20 1 1g
alter @vcmi2[acmag] = 0

* OTA1 differential loop gain from Middlebrook's T = (Tv Ti - 1) / (Tv + Ti + 2)
* The OTA's loaded gain is T over the network's feedback factor. The output of
* the voltage run itself is not, because the injection drives the load.
let out_dm = ac2.v(o1p) - ac2.v(o1n)
let tv = -out_dm / (ac2.v(n1p) - ac2.v(n1n))
let into_net = ac3.i(vz1n) - ac3.i(vz1p)
let ti = (2 - into_net) / into_net
let loop_dm = (tv * ti - 1) / (tv + ti + 2)
let loop_cm = ac6.v(xota1.vs) / (ac6.v(vcm1) - ac6.v(xota1.vs))
let feedback = (ac2.v(sumn1) - ac2.v(sump1)) / (ac2.v(n1p) - ac2.v(n1n))
let dm_mag = mag(loop_dm)
let dm_phase = cph(loop_dm) * 180 / pi
let gain = mag(loop_dm / feedback)
let closed = mag(loop_dm / (1 + loop_dm))
let cm_mag = mag(loop_cm)
let cm_phase = cph(loop_cm) * 180 / pi
meas ac gain_low find gain at = 10
meas ac gain_mid find gain at = 1e6
meas ac cross_dm when dm_mag = 1 fall = last
meas ac phase_dm find dm_phase at = cross_dm
meas ac cross_cm when cm_mag = 1 fall = last
meas ac phase_cm find cm_phase at = cross_cm
let gain_db = db(gain_low)
let peak_db = db(vecmax(closed))
let pm_dm = phase_dm + 180
let pm_cm = phase_cm + 180
while pm_dm gt 180
  let pm_dm = pm_dm - 360
end
while pm_dm lt -180
  let pm_dm = pm_dm + 360
end
while pm_cm gt 180
  let pm_cm = pm_cm - 360
end
while pm_cm lt -180
  let pm_cm = pm_cm + 360
end
* gain-bandwidth product from the gain at 1 MHz
let gbw = gain_mid
let fc_dm = cross_dm / 1e6
let fc_cm = cross_cm / 1e6
echo "gain_db = $&gain_db"
echo "pm_dm_deg = $&pm_dm"
echo "pm_cm_deg = $&pm_cm"
echo "ota1_peak_db = $&peak_db"
echo "gbw_mhz = $&gbw"
echo "fc_dm_mhz = $&fc_dm"
echo "fc_cm_mhz = $&fc_cm"

* OTA2, as OTA1, with the closed loop's peaking and its own margin row
let out_dm = ac4.v(o2p) - ac4.v(o2n)
let tv = -out_dm / (ac4.v(n2p) - ac4.v(n2n))
let into_net = ac5.i(vz2n) - ac5.i(vz2p)
let ti = (2 - into_net) / into_net
let loop_dm = (tv * ti - 1) / (tv + ti + 2)
let loop_cm = ac7.v(xota2.vs) / (ac7.v(vcm2) - ac7.v(xota2.vs))
let feedback = (ac4.v(sumn2) - ac4.v(sump2)) / (ac4.v(n2p) - ac4.v(n2n))
let dm_mag = mag(loop_dm)
let dm_phase = cph(loop_dm) * 180 / pi
let gain = mag(loop_dm / feedback)
let closed = mag(loop_dm / (1 + loop_dm))
let cm_mag = mag(loop_cm)
let cm_phase = cph(loop_cm) * 180 / pi
meas ac gain_low find gain at = 10
meas ac gain_mid find gain at = 1e6
meas ac cross_dm when dm_mag = 1 fall = last
meas ac phase_dm find dm_phase at = cross_dm
meas ac cross_cm when cm_mag = 1 fall = last
meas ac phase_cm find cm_phase at = cross_cm
let gain_db = db(gain_low)
let peak_db = db(vecmax(closed))
let pm_dm = phase_dm + 180
let pm_cm = phase_cm + 180
while pm_dm gt 180
  let pm_dm = pm_dm - 360
end
while pm_dm lt -180
  let pm_dm = pm_dm + 360
end
while pm_cm gt 180
  let pm_cm = pm_cm - 360
end
while pm_cm lt -180
  let pm_cm = pm_cm + 360
end
let gbw = gain_mid
let fc_dm = cross_dm / 1e6
let fc_cm = cross_cm / 1e6
echo "gain_db = $&gain_db"
echo "pm_dm_deg = $&pm_dm"
echo "pm_cm_deg = $&pm_cm"
echo "ota2_pm_dm_deg = $&pm_dm"
echo "ota2_peak_db = $&peak_db"
echo "gbw_mhz = $&gbw"
echo "fc_dm_mhz = $&fc_dm"
echo "fc_cm_mhz = $&fc_cm"

* integrator responses to a differential input, for the loop design
* Both integrators hang on the same input nodes, so one run gives both. The
* model holds the response below 1 Hz, where both integrators' DC gain is flat.
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
alter @vcb[acmag] = 1
ac dec 100 1 1g
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vcb[acmag] = 0
let bank_c = imag(i(vcbs)) / (2 * pi * frequency)
meas ac bank_f find bank_c at = 1e3
echo "$unit_text $r2_text $&bank_f" > passives.txt
let drive = ac8.v(inp) - ac8.v(inn)
let h1 = (ac8.v(n1p) - ac8.v(n1n)) / drive
let h2 = (ac8.v(n2p) - ac8.v(n2n)) / drive
let h1_real = real(h1)
let h1_imag = imag(h1)
let h2_real = real(h2)
let h2_imag = imag(h2)
wrdata responses.txt h1_real h1_imag h2_real h2_imag

.endc
.end
