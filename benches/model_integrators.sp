model_integrators: both integrators' responses at the calibrated code, and integrator 1's output noise
.include spice/mekloop_int1.spice
.include spice/mekloop_int2.spice

* calibrated bank code, set by model/blocks.py from model_passives
.param code = 13

* .noise fails under KLU
.options klu=0

* supplies, the OTAs on their own sources for their currents
vdd vdd 0 {vdd}
vss vss 0 0
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}

* bias, 5 uA into the block's diode
ib vdd ibias dc 5u
xbias ibias vbp vdd vss mekloop_bias

* references
* The DAC units go to a node at VCM, as in ota_loop: their references are AC
* grounds, and a balanced DC point keeps the integrators away from the rails.
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 50
vdac dac_src 0 0.9
rdac dac_src dac 50
vinp inp_src 0 dc 0.9 ac 0.5
vinn inn_src 0 dc 0.9 ac 0.5 180
rinp inp_src inp 50
rinn inn_src inn 50

* bank code, hold low
vb0 b0 0 {vdd * (code - 2 * floor(code / 2))}
vb1 b1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vb2 b2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vb3 b3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vb4 b4 0 {vdd * floor(code / 16)}
vhold hold 0 0

* integrator 1 with its DAC units and integrator 2's input resistors as load
xnet1 inp inn sump1 sumn1 n1p n1n b0 b1 b2 b3 b4 hold vdd vss mekloop_int1_network
xota1 sumn1 sump1 n1p n1n vcm vbp hold vdd1 vss mekloop_ota scale=2
xdac1p dac sump1 vss mekloop_runit
xdac2p dac sump1 vss mekloop_runit
xdac3p dac sump1 vss mekloop_runit
xdac1n dac sumn1 vss mekloop_runit
xdac2n dac sumn1 vss mekloop_runit
xdac3n dac sumn1 vss mekloop_runit
xr2p n1p vcm vss mekloop_int2_resistor
xr2n n1n vcm vss mekloop_int2_resistor

* integrator 2, driven from the input source, with the quantizer as load
* The clock is held low, so the sampling switches track and the hold
* capacitors load y2 as they do during the track phase.
xnet2 inp inn sump2 sumn2 n2p n2n b0 b1 b2 b3 b4 hold vdd vss mekloop_int2_network
xota2 sumn2 sump2 n2p n2n vcm vbp hold vdd2 vss mekloop_ota scale=1 drive=8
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

* differential DC servo, a bench element
* In the loop the DAC holds each integrator's differential output near zero.
* Here neither integrator has a DC path around its OTA, so a mismatch
* sample's offset drove their outputs to the rails at the operating point
* (tt sample 3: 0.075 and 1.737 V), and the AC response read 16 to 25 dB of
* gain for OTA1. Each summing node is held at DC, through 1e12 H, at 0.9 V
* plus or minus half its integrator's output difference: the OTA then sits
* with its outputs apart by its offset, and its input common mode stays at
* 0.9 V. At 1 Hz each inductor is 6.3e12 ohm against the summing node's
* 50 kohm, so it leaves the responses and the noise unchanged.
vsv sv 0 0.9
esv1p x1p sv n1p n1n 0.5
esv1n x1n sv n1n n1p 0.5
lsv1p x1p sump1 1e12
lsv1n x1n sumn1 1e12
esv2p x2p sv n2p n2n 0.5
esv2n x2n sv n2n n2p 0.5
lsv2p x2p sump2 1e12
lsv2n x2n sumn2 1e12

* starting point of the operating point, as in ota_loop
.options itl1=500
.nodeset v(n1p)=0.9 v(n1n)=0.9 v(n2p)=0.9 v(n2n)=0.9

.control
set num_threads=1
op
let ota1_ua = -i(vdd1) * 1e6
echo "ota1_ua = $&ota1_ua"

* responses to the differential input
ac dec 20 1 1g
let drive = v(inp) - v(inn)
let h1 = (v(n1p) - v(n1n)) / drive
let h2 = (v(n2p) - v(n2n)) / drive
let h1_real = real(h1)
let h1_imag = imag(h1)
let h2_real = real(h2)
let h2_imag = imag(h2)
wrdata responses.txt h1_real h1_imag h2_real h2_imag

* integrator 1's output noise, 10 Hz to 1 MHz
noise v(n1p, n1n) vinp dec 10 10 1meg
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
