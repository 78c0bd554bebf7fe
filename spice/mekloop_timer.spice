* mekloop_timer: replica RC timer with its own StrongARM comparator
.subckt mekloop_timer tdis tchg tclk b0 b1 b2 b3 vrefp vcm tout vdd vss ctimer=4.26p

* charge switch
* A PMOS at the VREFP end sees a fixed 1.2 V gate drive whatever the timer
* node does, so its Ron of a few hundred ohms stays constant over the ramp.
xichg tchg vss vss vdd vdd tchgn sky130_fd_sc_hd__inv_1
xpchg rtop tchgn vrefp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* replica resistor
* Five 30 kohm segments of the DAC unit's geometry, so the sheet and width
* errors track R1 and R2. A short chain keeps the poly's substrate capacitance
* small against the bank (about 1.5% of it at the crossing).
xr1 rtop r1 vss sky130_fd_pr__res_high_po w=2 l=183.6
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=2 l=183.6
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=2 l=183.6
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=2 l=183.6
xr5 r4 tn vss sky130_fd_pr__res_high_po w=2 l=183.6

* timer capacitor
* The bank's switched plate is on the timer node, so its fixed bottom-plate
* load goes to vss and leaves the timer's RC. ctimer sets the replica about
* 2.7% below 676 ns at the integrators' target, which puts the decision half a
* code step above the target and makes the search round instead of truncate.
xbank vss tn b0 b1 b2 b3 vdd vss mekloop_capbank cnom={ctimer}

* discharge switch
* A few hundred ohms against the bank empties it to well below 1e-4 in one clock.
xndis tn tdis vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VCM input
* The comparator's other input sees a capacitor like the bank at mid code, so
* the kickback on both inputs is alike and stays common mode.
xrcm vcm vc vss sky130_fd_pr__res_high_po w=2 l=183.6
xccm vc vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(ctimer / 2e-15)} l={sqrt(ctimer / 2e-15)}

* StrongARM comparator
* Input pair of 8 um2 each, for an offset sigma of about 1.3 mV (0.3% of RC
* at 4.2 mV per 1%). It draws current only while tclk is high.
xntail ns tclk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xninp x1 tn ns vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xninn x2 vc ns vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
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
* when the timer node ended above VCM.
xbuf1 o1 vss vss vdd vdd set sky130_fd_sc_hd__inv_1
xbuf2 o2 vss vss vdd vdd reset sky130_fd_sc_hd__inv_1
xnor1 reset toutn vss vss vdd vdd tout sky130_fd_sc_hd__nor2_1
xnor2 set tout vss vss vdd vdd toutn sky130_fd_sc_hd__nor2_1

* wire loads, estimated until drawn
cwtn tn vss 10f
cwvc vc vss 10f
cwtop rtop vss 5f
cwr1 r1 vss 1f
cwr2 r2 vss 1f
cwr3 r3 vss 1f
cwr4 r4 vss 1f
cwo1 o1 vss 3f
cwo2 o2 vss 3f
cwx1 x1 vss 2f
cwx2 x2 vss 2f
cwns ns vss 2f
.ends mekloop_timer
