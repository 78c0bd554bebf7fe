mekloop ota_offset: input-referred offset of OTA1 in its integrator
.include spice/mekloop_int1.spice
.include spice/mekloop_int2.spice

* supply, bias and references
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias dc 5u
xbias ibias vbp vdd vss mekloop_bias
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 50
vin in_src 0 0.9
rinp in_src inp 50
rinn in_src inn 50

* running, bank code 13
* A DAC unit from each output to its summing node closes OTA1's loop at DC,
* so the sum nodes sit apart by the offset itself at a common mode near VCM.
* The reset switches would do it too, but under hold the OTA is a follower
* and its hold-state devices share the tail.
vhold hold 0 0
xfbp outp sump vss mekloop_runit
xfbn outn sumn vss mekloop_runit
vb0 b0 0 {vdd}
vb1 b1 0 0
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
vb4 b4 0 0

* DAC units, references at VCM
xdac1p vcm sump vss mekloop_runit
xdac2p vcm sump vss mekloop_runit
xdac3p vcm sump vss mekloop_runit
xdac1n vcm sumn vss mekloop_runit
xdac2n vcm sumn vss mekloop_runit
xdac3n vcm sumn vss mekloop_runit

* integrator 1, loaded by R2 of integrator 2
xint1 inp inn sump sumn outp outn vcm b0 b1 b2 b3 b4 hold vbp vdd vss mekloop_int1
xr2p outp vcm vss mekloop_int2_resistor
xr2n outn vcm vss mekloop_int2_resistor

.control
* one thread a run, because threads cost a loop run 50% more CPU for 20% less time
set num_threads=1
save v(sump) v(sumn) v(outp) v(outn)
op
let offset = (v(sump) - v(sumn)) * 1e3
let out_cm = ((v(outp) + v(outn)) / 2 - 0.9) * 1e3
echo "ota1_offset_mv = $&offset"
echo "ota1_cm_error_mv = $&out_cm"
.endc
.end
