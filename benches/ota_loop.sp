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
vin in_src 0 0.9
rinp in_src inp 50
rinn in_src inn 50

* common-mode injection in series with each OTA's vcm input
vcmi1 vcm1 vcm dc 0 ac 0
vcmi2 vcm2 vcm dc 0 ac 0

* bank code 6, hold low
vb0 b0 0 0
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 0
vhold hold 0 0

* integrator 1
xnet1 inp inn sump1 sumn1 n1p n1n b0 b1 b2 b3 hold vdd vss mekloop_int1_network
xota1 sumn1 sump1 o1p o1n vcm1 vbp vdd1 vss mekloop_ota scale=2
xdac1p dac sump1 vss mekloop_runit
xdac2p dac sump1 vss mekloop_runit
xdac3p dac sump1 vss mekloop_runit
xdac1n dac sumn1 vss mekloop_runit
xdac2n dac sumn1 vss mekloop_runit
xdac3n dac sumn1 vss mekloop_runit

* load of integrator 1
* R2 of integrator 2 ends on its virtual ground, a VCM source here, so OTA1
* carries the full 300 kohm at DC. Integrator 2 is driven from its own source
* instead, because its sum node is no virtual ground below a few kHz.
xr2p n1p vcm vss mekloop_runit
xr2n n1n vcm vss mekloop_runit

* integrator 2
xnet2 inp inn sump2 sumn2 n2p n2n b0 b1 b2 b3 hold vdd vss mekloop_int2_network
xota2 sumn2 sump2 o2p o2n vcm2 vbp vdd2 vss mekloop_ota scale=1

* quantizer input, estimated
* Three comparators' input pairs, about 60 fF per side in all, until the
* quantizer is measured.
cqp n2p vss 60f
cqn n2n vss 60f

* OTA2 output swing
* A copy of OTA2 at a DC gain of -1 through unit resistors, which loads it
* about as Rz does at the clock rate. The differential input is stepped.
vsp sp 0 0.9
bsn sn 0 v = 1.8 - v(sp)
xr3a sp s3p vss mekloop_runit
xr3b sn s3n vss mekloop_runit
xr3c o3p s3p vss mekloop_runit
xr3d o3n s3n vss mekloop_runit
xota3 s3n s3p o3p o3n vcm vbp vdd vss mekloop_ota scale=1
c3p o3p vss 60f
c3n o3n vss 60f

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

.control
save i(vdd1) i(vdd2) v(o1p) v(o1n) v(n1p) v(n1n) v(sump1) v(sumn1) i(vz1p) i(vz1n) v(vcm1) v(xota1.vs)
save v(o2p) v(o2n) v(n2p) v(n2n) v(sump2) v(sumn2) i(vz2p) i(vz2n) v(vcm2) v(xota2.vs)
save v(o3p) v(o3n) v(s3p) v(s3n)
op
let ota1_ua = -i(vdd1) * 1e6
let ota2_ua = -i(vdd2) * 1e6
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

* OTA1 differential loop gain from Middlebrook's T = (Tv Ti - 1) / (Tv + Ti + 2)
* The OTA's loaded gain is T over the network's feedback factor. The output of
* the voltage run itself is not, because the injection drives the load.
let out_dm = ac1.v(o1p) - ac1.v(o1n)
let tv = -out_dm / (ac1.v(n1p) - ac1.v(n1n))
let into_net = ac2.i(vz1n) - ac2.i(vz1p)
let ti = (2 - into_net) / into_net
let loop_dm = (tv * ti - 1) / (tv + ti + 2)
let loop_cm = ac5.v(xota1.vs) / (ac5.v(vcm1) - ac5.v(xota1.vs))
let feedback = (ac1.v(sumn1) - ac1.v(sump1)) / (ac1.v(n1p) - ac1.v(n1n))
let dm_mag = mag(loop_dm)
let dm_phase = cph(loop_dm) * 180 / pi
let gain = mag(loop_dm / feedback)
let cm_mag = mag(loop_cm)
let cm_phase = cph(loop_cm) * 180 / pi
meas ac gain_low find gain at = 10
meas ac gain_mid find gain at = 1e6
meas ac cross_dm when dm_mag = 1 fall = last
meas ac phase_dm find dm_phase at = cross_dm
meas ac cross_cm when cm_mag = 1 fall = last
meas ac phase_cm find cm_phase at = cross_cm
let gain_db = db(gain_low)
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
echo "gbw_mhz = $&gbw"
echo "fc_dm_mhz = $&fc_dm"
echo "fc_cm_mhz = $&fc_cm"

* OTA2, as OTA1
let out_dm = ac3.v(o2p) - ac3.v(o2n)
let tv = -out_dm / (ac3.v(n2p) - ac3.v(n2n))
let into_net = ac4.i(vz2n) - ac4.i(vz2p)
let ti = (2 - into_net) / into_net
let loop_dm = (tv * ti - 1) / (tv + ti + 2)
let loop_cm = ac6.v(xota2.vs) / (ac6.v(vcm2) - ac6.v(xota2.vs))
let feedback = (ac3.v(sumn2) - ac3.v(sump2)) / (ac3.v(n2p) - ac3.v(n2n))
let dm_mag = mag(loop_dm)
let dm_phase = cph(loop_dm) * 180 / pi
let gain = mag(loop_dm / feedback)
let cm_mag = mag(loop_cm)
let cm_phase = cph(loop_cm) * 180 / pi
meas ac gain_low find gain at = 10
meas ac gain_mid find gain at = 1e6
meas ac cross_dm when dm_mag = 1 fall = last
meas ac phase_dm find dm_phase at = cross_dm
meas ac cross_cm when cm_mag = 1 fall = last
meas ac phase_cm find cm_phase at = cross_cm
let gain_db = db(gain_low)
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
echo "gbw_mhz = $&gbw"
echo "fc_dm_mhz = $&fc_dm"
echo "fc_cm_mhz = $&fc_cm"

* swing: the output range where OTA2's gain stays within 6 dB of balance
* Levels are stepped outwards from VCM, and the last one inside is kept.
* Control variables carry the results, because each analysis opens a new plot.
alter @vsp[acmag] = 1
ac lin 1 1k 1k
let gain_centre = mag((v(o3p) - v(o3n)) / (v(s3n) - v(s3p))) / 2
set gain_half = "$&gain_centre"
set swing_low = 0.9
set swing_high = 0.9
set inside = 1
foreach level 0.5 0.475 0.45 0.425 0.4 0.375 0.35 0.325 0.3 0.275 0.25 0.225 0.2
  let setting = 1.8 - $level
  alter vsp dc = $&setting
  op
  let out_level = v(o3p)
  set here = "$&out_level"
  ac lin 1 1k 1k
  let gain_here = mag((v(o3p) - v(o3n)) / (v(s3n) - v(s3p)))
  if gain_here lt $gain_half
    set inside = 0
  end
  if $inside eq 1
    set swing_low = "$here"
  end
end
set inside = 1
foreach level 1.3 1.325 1.35 1.375 1.4 1.425 1.45 1.475 1.5 1.525 1.55 1.575 1.6
  let setting = 1.8 - $level
  alter vsp dc = $&setting
  op
  let out_level = v(o3p)
  set here = "$&out_level"
  ac lin 1 1k 1k
  let gain_here = mag((v(o3p) - v(o3n)) / (v(s3n) - v(s3p)))
  if gain_here lt $gain_half
    set inside = 0
  end
  if $inside eq 1
    set swing_high = "$here"
  end
end
echo "swing_low_v = $swing_low"
echo "swing_high_v = $swing_high"
.endc
.end
