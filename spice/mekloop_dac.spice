* mekloop_dac: three-unit resistive NRZ feedback DAC, both sides
.subckt mekloop_dac d0 d1 d2 vrefp vrefn sump sumn vdd vss

* unit slices
* A set bit pulls its p-side unit to VREFN and its n-side unit to VREFP, which
* subtracts 1/3 VFS from the first integrator's input.
xs0 d0 vrefp vrefn sump sumn vdd vss mekloop_dac_slice
xs1 d1 vrefp vrefn sump sumn vdd vss mekloop_dac_slice
xs2 d2 vrefp vrefn sump sumn vdd vss mekloop_dac_slice
.ends mekloop_dac

.subckt mekloop_dac_slice d vrefp vrefn sump sumn vdd vss

* switch drivers
* Two inverters give both phases from one edge, so the p and n sides switch
* together and the unit currents stay balanced through the transition.
xid d vss vss vdd vdd dn sky130_fd_sc_hd__inv_2
xib dn vss vss vdd vdd db sky130_fd_sc_hd__inv_2

* p side: VREFN when set, VREFP when clear
* VREFP leaves an NMOS only 0.5 V of drive at 1.71 V, so its gate leans on an
* LVT PMOS; W = 40 um gives 196 ohm at ss_cold (dac bench), under 0.1% of a
* unit. VREFN leans on the NMOS, W = 12 um for 178 ohm at ss_cold.
xpnn xp db vrefn vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpnp xp dn vrefn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppn xp dn vrefp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppp xp db vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrp xp sump vss mekloop_runit

* n side: VREFP when set, VREFN when clear
xnpn xn db vrefp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpp xn dn vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnnn xn dn vrefn vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnnp xn db vrefn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn xn sumn vss mekloop_runit

* wire loads, estimated until drawn
* The unit's far end runs to the first integrator, about 10 fF of metal 2 for each slice.
* The kit's inverters carry no junction areas, so each inv_2 output gets its
* drain junctions, about 1 fF, beside the routing to four switch gates.
cwdn dn vss 3f
cwdb db vss 3f
cwxp xp vss 5f
cwxn xn vss 5f
cwsp sump vss 10f
cwsn sumn vss 10f
.ends mekloop_dac_slice
