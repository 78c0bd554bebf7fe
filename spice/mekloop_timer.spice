* mekloop_timer: replica RC timer with its own StrongARM comparator
.subckt mekloop_timer tdis tchg tclk hold b0 b1 b2 b3 b4 vrefp tout vdd vss

* charge switch
* A PMOS at the VREFP end sees a fixed 1.2 V gate drive whatever the timer
* node does, so its Ron of a few hundred ohms stays constant over the ramp.
xichg tchg vss vss vdd vdd tchgn sky130_fd_sc_hd__inv_1
xpchg rtop tchgn vrefp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* replica resistor
* Five segments of the width and material of the DAC unit, R2 and Rz, so the
* sheet, width and temperature errors track both integrators. The length trims
* the replica, because the bank can only change by whole plates: it puts the
* decision half a plate above the integrators' target, so the search rounds
* instead of truncating.
xr1 rtop r1 vss sky130_fd_pr__res_high_po w=2 l=108.15
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=2 l=108.15
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=2 l=108.15
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=2 l=108.15
xr5 r4 tn vss sky130_fd_pr__res_high_po w=2 l=108.15

* timer capacitor, three base banks
* Switched plates on the timer node, so the bottom-plate load goes to vss and
* stays out of the timer's RC.
xbank1 vss tn b0 b1 b2 b3 b4 vdd vss mekloop_capbank
xbank2 vss tn b0 b1 b2 b3 b4 vdd vss mekloop_capbank
xbank3 vss tn b0 b1 b2 b3 b4 vdd vss mekloop_capbank

* discharge switch
* About 150 ohm against 7 pF empties the bank to well below 1e-4 in one clock.
xndis tn tdis vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* threshold divider, 3/4 VREFP
* Four matched 30 kohm units, on only while hold is high (calibration), so
* the node crosses it at RC ln 4 whatever VREFP and VCM are. The enable switch
* sits at the vss end, where its 100 ohm moves the tap by 0.06% of RC.
xd1 vrefp vth vss sky130_fd_pr__res_high_po w=2 l=183.6
xd2 vth d1 vss sky130_fd_pr__res_high_po w=2 l=183.6
xd3 d1 d2 vss sky130_fd_pr__res_high_po w=2 l=183.6
xd4 d2 dbot vss sky130_fd_pr__res_high_po w=2 l=183.6
xnen dbot hold vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* threshold capacitor
* One plate of 108 unit plates' area, like the timer node at the target, so the
* comparator's kickback is common mode. Only its value matters here, so it
* carries no switches. With the divider's 22.5 kohm its time constant is
* about 105 ns, and hold rises at reset, many time constants ahead of the
* first decision.
xcth vth vss sky130_fd_pr__cap_mim_m3_1 w=48.26 l=48.26

* StrongARM comparator
* Input pair of 24 um2 each: 1.2 mV offset sigma over 30 seeds at tt, 0.29%
* of RC at 4.2 mV per 1%. It draws current only while tclk is high.
xntail ns tclk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xninp x1 tn ns vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xninn x2 vth ns vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xnlat1 o1 o2 x1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlat2 o2 o1 x2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplat1 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplat2 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge
xpre1 o1 tclk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre2 o2 tclk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre3 x1 tclk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre4 x2 tclk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* result latch
* Inverters buffer the comparator outputs because a NAND latch on them loads
* o1 and o2 unequally with its own state, which gave several mV of offset.
* A NOR latch then holds the decision while tclk is low, and tout is high
* when the timer node ended above the divider's tap.
xbuf1 o1 vss vss vdd vdd set sky130_fd_sc_hd__inv_1
xbuf2 o2 vss vss vdd vdd reset sky130_fd_sc_hd__inv_1
xnor1 reset toutn vss vss vdd vdd tout sky130_fd_sc_hd__nor2_1
xnor2 set tout vss vss vdd vdd toutn sky130_fd_sc_hd__nor2_1

* wire loads, estimated until drawn
cwtn tn vss 10f
cwvth vth vss 10f
cwtop rtop vss 5f
cwr1 r1 vss 1f
cwr2 r2 vss 1f
cwr3 r3 vss 1f
cwr4 r4 vss 1f
cwd1 d1 vss 1f
cwd2 d2 vss 1f
cwdbot dbot vss 1f
cwo1 o1 vss 3f
cwo2 o2 vss 3f
cwx1 x1 vss 2f
cwx2 x2 vss 2f
cwns ns vss 2f

* kit cell outputs
* The cell netlists carry no junction areas. Estimated drain junctions at
* 0.5 fF per um of NMOS and 0.4 fF per um of PMOS width: inv_1 and nor2_1
* outputs about 1 fF each.
cjchg tchgn vss 1f
cjset set vss 1f
cjreset reset vss 1f
cjtout tout vss 1f
cjtoutn toutn vss 1f
.ends mekloop_timer
