* mekloop_bias: PMOS bias line for both OTAs from the bench's 5 uA
.subckt mekloop_bias ibias vbp vdd vss

* input diode and mirror
* Fingers of the OTAs' own unit widths (NMOS 1.33/8 at 0.5 uA, PMOS 14/2 at
* 1 uA), so the mirrors see one finger width. 1 uA in the PMOS diode keeps the block
* near its 9 uW share.
xn0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=13.3 l=8 nf=10 ad=3.86 as=3.86 pd=32.4 ps=32.4
xn1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=2.66 l=8 nf=2 ad=0.772 as=0.772 pd=6.48 ps=6.48

* PMOS diode, gm/ID 16, L 2 um
xp0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58

* start-up pull-down
* The PMOS gates on vbp (about 7 pF in both OTAs) carry the line up with the
* supply ramp, and 1 uA alone took 3.5 us to bring it back. While a replica
* of the diode conducts less than 0.5 uA, kick stays low and xsw lets xn2
* pull vbp down with about 15 uA. Once vbp is near its operating point,
* kick rises to vdd, xsw turns off, and only the 0.5 uA of xns remains.
xps kick vbp vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xns kick ibias vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=8 ad=0.386 as=0.386 pd=3.24 ps=3.24
xsw pull kick vbp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 pull ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire loads, estimated until drawn
cwn ibias vss 20f
cwp vbp vss 20f
.ends mekloop_bias
