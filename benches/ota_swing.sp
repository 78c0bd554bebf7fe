mekloop ota_swing: output range of OTA2 at a DC gain of -1
.include spice/mekloop_int2.spice

* supply, bias and common mode
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias dc 5u
xbias ibias vbp vdd vss mekloop_bias
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 50
vhold hold 0 0

* OTA2 with R2-sized resistors, which load it as Rz does at the clock rate
* The differential input is swept from its own pair of sources.
vsp sp 0 0.9
bsn sn 0 v = 1.8 - v(sp)
xrap sp sump vss mekloop_int2_resistor
xran sn sumn vss mekloop_int2_resistor
xrbp outp sump vss mekloop_int2_resistor
xrbn outn sumn vss mekloop_int2_resistor
xota sumn sump outp outn vcm vbp hold vdd vss mekloop_ota scale=1 drive=8

* quantizer input, as a capacitance: it does not load the 1 kHz gain
cqp outp vss 210f
cqn outn vss 210f

.nodeset v(outp)=0.9 v(outn)=0.9

.options itl1=500

.control
* one thread a run, because threads cost a loop run 50% more CPU for 20% less time
set num_threads=1
save v(outp) v(outn) v(sump) v(sumn)

* the output range where the gain stays within 6 dB of balance
* Levels are stepped outwards from VCM, and the last one inside is kept.
* Control variables carry the results, because each analysis opens a new plot.
alter @vsp[acmag] = 1
ac lin 1 1k 1k
let gain_centre = mag((v(outp) - v(outn)) / (v(sumn) - v(sump))) / 2
set gain_half = "$&gain_centre"
set swing_low = 0.9
set swing_high = 0.9
set inside = 1
foreach level 0.5 0.475 0.45 0.425 0.4 0.375 0.35 0.325 0.3 0.275 0.25 0.225 0.2 0.175 0.15
  let setting = 1.8 - $level
  alter vsp dc = $&setting
  op
  let out_level = v(outp)
  set here = "$&out_level"
  ac lin 1 1k 1k
  let gain_here = mag((v(outp) - v(outn)) / (v(sumn) - v(sump)))
  if gain_here lt $gain_half
    set inside = 0
  end
  if $inside eq 1
    set swing_low = "$here"
  end
end
set inside = 1
foreach level 1.3 1.325 1.35 1.375 1.4 1.425 1.45 1.475 1.5 1.525 1.55 1.575 1.6 1.625 1.65
  let setting = 1.8 - $level
  alter vsp dc = $&setting
  op
  let out_level = v(outp)
  set here = "$&out_level"
  ac lin 1 1k 1k
  let gain_here = mag((v(outp) - v(outn)) / (v(sumn) - v(sump)))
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
