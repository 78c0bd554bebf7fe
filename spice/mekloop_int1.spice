* mekloop_int1: first active-RC integrator, R1 C1 = Ts at the nominal bank code

* The passive network is its own subcircuit, so that benches/ota_loop.sp can
* break the OTA's loop between the two without a copy of either.
.subckt mekloop_int1_network inp inn sump sumn outp outn b0 b1 b2 b3 b4 hold vdd vss

* input resistors
* Three DAC units in parallel, R1 = 100 kohm, with no switch in series.
xr1pa inp sump vss mekloop_runit
xr1pb inp sump vss mekloop_runit
xr1pc inp sump vss mekloop_runit
xr1na inn sumn vss mekloop_runit
xr1nb inn sumn vss mekloop_runit
xr1nc inn sumn vss mekloop_runit

* feedback banks, bottom plate switches on the virtual ground
xc1p outp sump b0 b1 b2 b3 b4 vdd vss mekloop_capbank
xc1n outn sumn b0 b1 b2 b3 b4 vdd vss mekloop_capbank

* reset switches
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
cwop outp vss 20f
cwon outn vss 20f
cwhb holdb vss 1f
.ends mekloop_int1_network

.subckt mekloop_int1 inp inn sump sumn outp outn vcm b0 b1 b2 b3 b4 hold vbp vdd vss
xnet inp inn sump sumn outp outn b0 b1 b2 b3 b4 hold vdd vss mekloop_int1_network

* OTA1
* The bank from outp returns to the inverting input, so inp drives outp down.
xota sumn sump outp outn vcm vbp hold vdd vss mekloop_ota scale=2
.ends mekloop_int1
