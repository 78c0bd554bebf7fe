* mekloop_ota: Miller two-stage fully differential OTA with resistive CMFB sensing
.subckt mekloop_ota inp inn outp outn vcm vbp hold vdd vss scale=1 drive=5

* Each device is count x scale fingers of one unit width (scale 1 for OTA2
* at 16 uA, 2 for OTA1 at 32 uA), so every mirror keeps the finger width of
* the bias block's diodes. The kit bins its models by finger width, and
* mirrors between unequal widths came out up to 40% off. Fingers, not copies
* with m, because the kit's mismatch would see the area of one copy and draw
* once for all of them.
.param side_comp = {sqrt(95 * scale)}
.param l_zero = {70 / scale}

* input pair and tail
* gm/ID 15, L 1 um, 1.7 uA per side and unit, 15 um2 per unit (30 um2 in
* OTA1) for flicker noise. LVT devices with their wells on the tail keep the
* tail saturated at 1.71 V, -20 C with a 0.9 V input common mode (0.16 V
* across xm0).
xm1p xp inp tail tail sky130_fd_pr__pfet_01v8_lvt w={15 * scale} l=1 nf={scale} ad={4.35 * scale} as={4.35 * scale} pd={30.58 * scale} ps={30.58 * scale}
xm1n xn inn tail tail sky130_fd_pr__pfet_01v8_lvt w={15 * scale} l=1 nf={scale} ad={4.35 * scale} as={4.35 * scale} pd={30.58 * scale} ps={30.58 * scale}
* Two small devices on vcm take about an eighth of the tail at balance, and
* the whole tail once the inputs rise well above vcm.
xm2p xp vcm tail tail sky130_fd_pr__pfet_01v8_lvt w={4 * scale} l=2 nf={scale} ad={1.16 * scale} as={1.16 * scale} pd={8.58 * scale} ps={8.58 * scale}
xm2n xn vcm tail tail sky130_fd_pr__pfet_01v8_lvt w={4 * scale} l=2 nf={scale} ad={1.16 * scale} as={1.16 * scale} pd={8.58 * scale} ps={8.58 * scale}
* gm/ID 16, L 2 um, for a low saturation voltage, four 1 uA units
xm0 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w={14 * 4 * scale} l=2 nf={4 * scale} ad={4.06 * 4 * scale} as={4.06 * 4 * scale} pd={28.58 * 4 * scale} ps={28.58 * 4 * scale}

* tail path under hold
* With hold high the OTA is a unity-gain follower, so its input common mode
* is its output's, and a rising output starves the tail: at ss_cold with VCM
* at 0.909 V xm2 needed 0.76 V, left xm0 in triode and let the outputs rest
* near 1.68 V. Under hold these devices sit on vcm: at ss_cold the tail then
* stays at 1.42 V, and below 1.6 V with the inputs pulled to 1.57 V, so xm0
* keeps its current. Otherwise their gate is at vdd. W 3 um and L 0.35 um
* carry the tail at ss_cold, and their junctions on xp, xn and the tail cost
* OTA2 0.17 deg of phase margin (8 um by 0.5 um cost 0.43 deg).
xm13p xp rescue tail tail sky130_fd_pr__pfet_01v8_lvt w={3 * scale} l=0.35 nf={scale} ad={0.87 * scale} as={0.87 * scale} pd={6.58 * scale} ps={6.58 * scale}
xm13n xn rescue tail tail sky130_fd_pr__pfet_01v8_lvt w={3 * scale} l=0.35 nf={scale} ad={0.87 * scale} as={0.87 * scale} pd={6.58 * scale} ps={6.58 * scale}
xm14 rescue hold vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm15 rescue hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first-stage loads
* Three quarters of each side's current flows in a fixed load, gm/ID 12 at
* L 8 um (64 um2 in OTA1) for flicker noise. The CMFB steers only the last
* quarter, gm/ID 14 at L 4 um, through small devices, so its control node
* stays fast.
xm3p xp nb vss vss sky130_fd_pr__nfet_01v8 w={1.33 * 3 * scale} l=8 nf={3 * scale} ad={0.386 * 3 * scale} as={0.386 * 3 * scale} pd={3.24 * 3 * scale} ps={3.24 * 3 * scale}
xm3n xn nb vss vss sky130_fd_pr__nfet_01v8 w={1.33 * 3 * scale} l=8 nf={3 * scale} ad={0.386 * 3 * scale} as={0.386 * 3 * scale} pd={3.24 * 3 * scale} ps={3.24 * 3 * scale}
xm4p xp ncm vss vss sky130_fd_pr__nfet_01v8 w={scale} l=4 nf={scale} ad={0.29 * scale} as={0.29 * scale} pd={2.58 * scale} ps={2.58 * scale}
xm4n xn ncm vss vss sky130_fd_pr__nfet_01v8 w={scale} l=4 nf={scale} ad={0.29 * scale} as={0.29 * scale} pd={2.58 * scale} ps={2.58 * scale}

* load bias, 1 uA per scale
* The replica input device puts xm10 at the tail's drain voltage, so the fixed
* loads follow the tail current over corners and the CMFB steers only a small
* error. With xm10 at 1 V the ratio moved enough to leave the output common
* mode 12 mV off vcm at ss_cold.
xm12 nb vcm nr nr sky130_fd_pr__pfet_01v8_lvt w={15 * scale} l=1 nf={scale} ad={4.35 * scale} as={4.35 * scale} pd={30.58 * scale} ps={30.58 * scale}
xm10 nr vbp vdd vdd sky130_fd_pr__pfet_01v8 w={14 * scale} l=2 nf={scale} ad={4.06 * scale} as={4.06 * scale} pd={28.58 * scale} ps={28.58 * scale}
xm11 nb nb vss vss sky130_fd_pr__nfet_01v8 w={1.33 * 2 * scale} l=8 nf={2 * scale} ad={0.386 * 2 * scale} as={0.386 * 2 * scale} pd={3.24 * 2 * scale} ps={3.24 * 2 * scale}

* second stage
* Driver gm/ID 15, L 1 um, drive uA per scale (drive fingers of 1 uA in the
* source). Its gm puts the output pole well above the loop's crossover. The
* source runs at gm/ID 16 so that it stays saturated with the output at
* 1.44 V and vdd at 1.71 V. OTA1 keeps 5 uA a scale. OTA2 takes 8 uA since
* Rz went to 125 kohm: at 5 uA its range at a gain of -1 into Rz shrank to
* 0.48 to 1.32 V at tt (ota_swing, CI run of 2026-12-22); at 8 uA it reads
* 0.25 to 1.55 V at tt for 11 uW more (146.5 uW, loop_dc tt).
xm5p outp xp vss vss sky130_fd_pr__nfet_01v8 w={0.64 * drive * scale} l=1 nf={scale} ad={0.1856 * drive * scale} as={0.1856 * drive * scale} pd={(1.28 * drive + 0.58) * scale} ps={(1.28 * drive + 0.58) * scale}
xm5n outn xn vss vss sky130_fd_pr__nfet_01v8 w={0.64 * drive * scale} l=1 nf={scale} ad={0.1856 * drive * scale} as={0.1856 * drive * scale} pd={(1.28 * drive + 0.58) * scale} ps={(1.28 * drive + 0.58) * scale}
xm6p outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w={14 * drive * scale} l=2 nf={drive * scale} ad={4.06 * drive * scale} as={4.06 * drive * scale} pd={28.58 * drive * scale} ps={28.58 * drive * scale}
xm6n outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w={14 * drive * scale} l=2 nf={drive * scale} ad={4.06 * drive * scale} as={4.06 * drive * scale} pd={28.58 * drive * scale} ps={28.58 * drive * scale}

* Miller compensation
* Cc is 0.19 pF per scale for about 20 MHz. Cc and 1/gm5 both scale with the
* OTA, so the zero-nulling resistor scales inversely. The MIM bottom plate
* sits on the output.
xrcp xp cp vss sky130_fd_pr__res_high_po w=1 l={l_zero}
xrcn xn cn vss sky130_fd_pr__res_high_po w=1 l={l_zero}
xccp outp cp sky130_fd_pr__cap_mim_m3_1 w={side_comp} l={side_comp}
xccn outn cn sky130_fd_pr__cap_mim_m3_1 w={side_comp} l={side_comp}

* common-mode sensing
* Two 477 kohm resistors a side, about 0.95 Mohm, load OTA1's output much
* less than R2's 250 kohm.
* 100 fF across each half passes the fast part of the output common mode.
xrsp1 outp sp1 vss sky130_fd_pr__res_high_po w=0.5 l=749
xrsp2 sp1 vs vss sky130_fd_pr__res_high_po w=0.5 l=749
xrsp3 vs sp3 vss sky130_fd_pr__res_high_po w=0.5 l=749
xrsp4 sp3 outn vss sky130_fd_pr__res_high_po w=0.5 l=749
xcsp outp vs sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcsn outn vs sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* common-mode amplifier
* An output common mode above vcm lowers the current of xm8s, and so the
* gate voltage of the steered loads, which raises xp and xn and pulls the
* outputs down. gm/ID 16, 0.5 uA per side and scale.
xm9 ctail vbp vdd vdd sky130_fd_pr__pfet_01v8 w={14 * scale} l=2 nf={scale} ad={4.06 * scale} as={4.06 * scale} pd={28.58 * scale} ps={28.58 * scale}
xm8s ncm vs ctail ctail sky130_fd_pr__pfet_01v8_lvt w={8 * scale} l=1 nf={scale} ad={2.32 * scale} as={2.32 * scale} pd={16.58 * scale} ps={16.58 * scale}
xm8r nref vcm ctail ctail sky130_fd_pr__pfet_01v8_lvt w={8 * scale} l=1 nf={scale} ad={2.32 * scale} as={2.32 * scale} pd={16.58 * scale} ps={16.58 * scale}
xm7s ncm ncm vss vss sky130_fd_pr__nfet_01v8 w={scale} l=4 nf={scale} ad={0.29 * scale} as={0.29 * scale} pd={2.58 * scale} ps={2.58 * scale}
xm7r nref nref vss vss sky130_fd_pr__nfet_01v8 w={scale} l=4 nf={scale} ad={0.29 * scale} as={0.29 * scale} pd={2.58 * scale} ps={2.58 * scale}

* wire loads, estimated until drawn
cwxp xp vss 3f
cwxn xn vss 3f
cwop outp vss 10f
cwon outn vss 10f
cwvs vs vss 3f
cwrs rescue vss 2f
.ends mekloop_ota
