* mekloop_int2: second active-RC integrator, R2 C2 = 2.5 Ts and Rz = R2 in series with C2

* R2 and Rz, 125 kohm each
* Five W = 2 um segments, the width of the timer's replica and of the DAC
* unit, so that the kit's width-dependent sheet resistance moves R2 and Rz
* with the replica. At 2 um a resistor carries four times the substrate
* capacitance of 1 um poly of the same value, so the network runs at half the
* first design's impedance (125 kohm against two banks) to keep the summing
* node's pole and Rz's own delay where 250 kohm of 1 um poly had them.
.subckt mekloop_int2_resistor a b vss
xs1 a n1 vss sky130_fd_pr__res_high_po w=2 l=153.0
xs2 n1 n2 vss sky130_fd_pr__res_high_po w=2 l=153.0
xs3 n2 n3 vss sky130_fd_pr__res_high_po w=2 l=153.0
xs4 n3 n4 vss sky130_fd_pr__res_high_po w=2 l=153.0
xs5 n4 b vss sky130_fd_pr__res_high_po w=2 l=153.0

* wire loads, estimated until drawn
cw1 n1 vss 1f
cw2 n2 vss 1f
cw3 n3 vss 1f
cw4 n4 vss 1f
.ends mekloop_int2_resistor

* The passive network is its own subcircuit, so that benches/ota_loop.sp can
* break the OTA's loop between the two without a copy of either.
.subckt mekloop_int2_network inp inn sump sumn outp outn b0 b1 b2 b3 b4 hold vdd vss

* input resistors
xr2p inp sump vss mekloop_int2_resistor
xr2n inn sumn vss mekloop_int2_resistor

* feedback: C2 next to the output, Rz next to the summing node
* C2 is two base banks a side, 3.125 pF at the nominal code. Their plates and
* switches hang on the driven side, and the summing node sees only the ends
* of R2 and Rz, OTA2's gates and the lead capacitor.
xc2pa outp zp b0 b1 b2 b3 b4 vdd vss mekloop_capbank
xc2pb outp zp b0 b1 b2 b3 b4 vdd vss mekloop_capbank
xc2na outn zn b0 b1 b2 b3 b4 vdd vss mekloop_capbank
xc2nb outn zn b0 b1 b2 b3 b4 vdd vss mekloop_capbank
xrzp zp sump vss mekloop_int2_resistor
xrzn zn sumn vss mekloop_int2_resistor

* lead capacitor across Rz
* Cf = 200 fF keeps OTA2's feedback factor near Cf / (Cf + summing-node
* capacitance) above a few MHz, where Rz alone would lose it to that
* capacitance. It rolls the proportional path off at 1/(2 pi Rz Cf) = 6.4 MHz,
* which model/loop_design.py carries. Rz Cf is longest at ff_hot, where
* R and C are both high.
* MIM bottom plate on the driven side.
xcfp zp sump sky130_fd_pr__cap_mim_m3_1 w=9.84 l=9.84
xcfn zn sumn sky130_fd_pr__cap_mim_m3_1 w=9.84 l=9.84

* reset switches across the whole feedback path
xinv hold vss vss vdd vdd holdb sky130_fd_sc_hd__inv_1
xsnp outp hold sump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspp outp holdb sump vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnn outn hold sumn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspn outn holdb sumn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads, estimated until drawn
* The inverter's output drives two switch gates; it carries no junction areas
* in the kit's netlist, so its drain junctions (about 1 fF) are added here.
cwsp sump vss 10f
cwsn sumn vss 10f
cwzp zp vss 5f
cwzn zn vss 5f
cwop outp vss 20f
cwon outn vss 20f
cwhb holdb vss 1f
.ends mekloop_int2_network

.subckt mekloop_int2 inp inn outp outn vcm b0 b1 b2 b3 b4 hold vbp vdd vss
xnet inp inn sump sumn outp outn b0 b1 b2 b3 b4 hold vdd vss mekloop_int2_network

* OTA2, half of OTA1 in its input stage, with 8 uA a side in its output stage
* to drive Rz over integrator 2's swing (mekloop_ota.spice, second stage)
xota sumn sump outp outn vcm vbp hold vdd vss mekloop_ota scale=1 drive=8
.ends mekloop_int2
