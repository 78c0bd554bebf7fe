* mekloop_int2: second active-RC integrator, R2 C2 = 2.5 Ts and Rz = R2 in series with C2

* R2 and Rz, 250 kohm each
* Five W = 1 um segments, narrower than the DAC unit, because the poly's
* substrate capacitance on the summing node sets a pole in OTA2's loop. R2
* tracks the 2 um timer resistor within 0.55% over the corners.
.subckt mekloop_int2_resistor a b vss
xs1 a n1 vss sky130_fd_pr__res_high_po w=1 l=152.8
xs2 n1 n2 vss sky130_fd_pr__res_high_po w=1 l=152.8
xs3 n2 n3 vss sky130_fd_pr__res_high_po w=1 l=152.8
xs4 n3 n4 vss sky130_fd_pr__res_high_po w=1 l=152.8
xs5 n4 b vss sky130_fd_pr__res_high_po w=1 l=152.8

* wire loads, estimated until drawn
cw1 n1 vss 0.5f
cw2 n2 vss 0.5f
cw3 n3 vss 0.5f
cw4 n4 vss 0.5f
.ends mekloop_int2_resistor

* The passive network is its own subcircuit, so that benches/ota_loop.sp can
* break the OTA's loop between the two without a copy of either.
.subckt mekloop_int2_network inp inn sump sumn outp outn b0 b1 b2 b3 hold vdd vss

* input resistors
xr2p inp sump vss mekloop_int2_resistor
xr2n inn sumn vss mekloop_int2_resistor

* feedback: C2 bank next to the output, Rz next to the summing node
* The bank's plates and switches then hang on the driven side, and the summing
* node sees only the ends of R2 and Rz, OTA2's gates and the lead capacitor.
xc2p outp zp b0 b1 b2 b3 vdd vss mekloop_capbank
xc2n outn zn b0 b1 b2 b3 vdd vss mekloop_capbank
xrzp zp sump vss mekloop_int2_resistor
xrzn zn sumn vss mekloop_int2_resistor

* lead capacitor across Rz
* Cf = 100 fF keeps OTA2's feedback factor near Cf / (Cf + summing-node
* capacitance) above a few MHz, where Rz alone would lose it to that
* capacitance. It rolls the proportional path off at 1/(2 pi Rz Cf) = 6.4 MHz,
* which model/loop_design.py carries. 125 fF gave more phase margin but lost
* 2 to 4 dB of the loop at ss_cold, where Rz Cf is 22% longer.
* MIM bottom plate on the driven side.
xcfp zp sump sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcfn zn sumn sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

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

.subckt mekloop_int2 inp inn outp outn vcm b0 b1 b2 b3 hold vbp vdd vss
xnet inp inn sump sumn outp outn b0 b1 b2 b3 hold vdd vss mekloop_int2_network

* OTA2, half of OTA1
xota sumn sump outp outn vcm vbp hold vdd vss mekloop_ota scale=1
.ends mekloop_int2
