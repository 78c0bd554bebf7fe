* mekloop_int2: second active-RC integrator with Rz in series with C2

* The passive network is its own subcircuit, so that benches/ota_loop.sp can
* break the OTA's loop between the two without a copy of either.
.subckt mekloop_int2_network inp inn sump sumn outp outn b0 b1 b2 b3 hold vdd vss

* input resistors, R2 = one unit
xr2p inp sump vss mekloop_runit
xr2n inn sumn vss mekloop_runit

* Rz, nine segments of the unit resistor
* Same width and segment length as mekloop_runit, so Rz/R2 = 0.9 holds by
* matching over corners and temperature.
xrzp1 outp zp1 vss sky130_fd_pr__res_high_po w=2 l=183.6
xrzp2 zp1 zp2 vss sky130_fd_pr__res_high_po w=2 l=183.6
xrzp3 zp2 zp3 vss sky130_fd_pr__res_high_po w=2 l=183.6
xrzp4 zp3 zp4 vss sky130_fd_pr__res_high_po w=2 l=183.6
xrzp5 zp4 zp5 vss sky130_fd_pr__res_high_po w=2 l=183.6
xrzp6 zp5 zp6 vss sky130_fd_pr__res_high_po w=2 l=183.6
xrzp7 zp6 zp7 vss sky130_fd_pr__res_high_po w=2 l=183.6
xrzp8 zp7 zp8 vss sky130_fd_pr__res_high_po w=2 l=183.6
xrzp9 zp8 zp vss sky130_fd_pr__res_high_po w=2 l=183.6
xrzn1 outn zn1 vss sky130_fd_pr__res_high_po w=2 l=183.6
xrzn2 zn1 zn2 vss sky130_fd_pr__res_high_po w=2 l=183.6
xrzn3 zn2 zn3 vss sky130_fd_pr__res_high_po w=2 l=183.6
xrzn4 zn3 zn4 vss sky130_fd_pr__res_high_po w=2 l=183.6
xrzn5 zn4 zn5 vss sky130_fd_pr__res_high_po w=2 l=183.6
xrzn6 zn5 zn6 vss sky130_fd_pr__res_high_po w=2 l=183.6
xrzn7 zn6 zn7 vss sky130_fd_pr__res_high_po w=2 l=183.6
xrzn8 zn7 zn8 vss sky130_fd_pr__res_high_po w=2 l=183.6
xrzn9 zn8 zn vss sky130_fd_pr__res_high_po w=2 l=183.6

* phase lead across Rz
* Rz and OTA2's input capacitance put a pole near 9 MHz in its loop, and Rz's
* own distributed capacitance adds more lag, which left 17 degrees of phase
* margin. Cf = 150 fF bypasses Rz above 1/(2 pi Rz Cf) = 3.9 MHz, so the
* direct path through Rz rolls off there and the loop model must carry it.
xcfp outp zp sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xcfn outn zn sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66

* feedback banks, bottom plate switches on the virtual ground
xc2p zp sump b0 b1 b2 b3 vdd vss mekloop_capbank cnom=0.80128p
xc2n zn sumn b0 b1 b2 b3 vdd vss mekloop_capbank cnom=0.80128p

* reset switches across Rz and C2
xinv hold vss vss vdd vdd holdb sky130_fd_sc_hd__inv_1
xsnp outp hold sump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspp outp holdb sump vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnn outn hold sumn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspn outn holdb sumn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads, estimated until drawn
cwsp sump vss 10f
cwsn sumn vss 10f
cwop outp vss 20f
cwon outn vss 20f
.ends mekloop_int2_network

.subckt mekloop_int2 inp inn outp outn vcm b0 b1 b2 b3 hold vbp vdd vss
xnet inp inn sump sumn outp outn b0 b1 b2 b3 hold vdd vss mekloop_int2_network

* OTA2, half of OTA1
xota sumn sump outp outn vcm vbp vdd vss mekloop_ota scale=1
.ends mekloop_int2
