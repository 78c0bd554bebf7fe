* mekloop_capbank: trimmed MIM capacitor, C(code) = (0.75 + code x 0.61/15) x cnom
.subckt mekloop_capbank top bot b0 b1 b2 b3 vdd vss cnom=1e-12

* unit sizes
* Square MIM plates of area C / 2 fF/um2. The fixed part is 0.75 cnom and the
* binary units sum to 0.61 cnom, so code 15 gives 1.36 cnom. Sides are written
* out on each device because subcircuit-local .param lines break when the cell
* is listed twice in one netlist.

* fixed part
* Bottom plate (c0, metal 3) on the driven top node, away from the virtual ground.
xcfix top bot sky130_fd_pr__cap_mim_m3_1 w={sqrt(0.75 * cnom / 2e-15)} l={sqrt(0.75 * cnom / 2e-15)}

* binary units
xc0 top s0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(1 * 0.61 / 15 * cnom / 2e-15)} l={sqrt(1 * 0.61 / 15 * cnom / 2e-15)}
xc1 top s1 sky130_fd_pr__cap_mim_m3_1 w={sqrt(2 * 0.61 / 15 * cnom / 2e-15)} l={sqrt(2 * 0.61 / 15 * cnom / 2e-15)}
xc2 top s2 sky130_fd_pr__cap_mim_m3_1 w={sqrt(4 * 0.61 / 15 * cnom / 2e-15)} l={sqrt(4 * 0.61 / 15 * cnom / 2e-15)}
xc3 top s3 sky130_fd_pr__cap_mim_m3_1 w={sqrt(8 * 0.61 / 15 * cnom / 2e-15)} l={sqrt(8 * 0.61 / 15 * cnom / 2e-15)}

* unit switches
* Transmission gates on the virtual-ground side, where the node sits near 0.9 V
* and both devices are only weakly on. Widths follow the unit weight, so each
* switch's Ron x C stays near 1 ns at ss_cold, far below a clock period.
xn0 s0 b0 bot vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp0 s0 b0n bot vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 s1 b1 bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 s1 b1n bot vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 s2 b2 bot vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 s2 b2n bot vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3 s3 b3 bot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3 s3 b3n bot vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* code inverters
* Minimum devices: they drive only switch gates and settle once per calibration.
xni0 b0n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi0 b0n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xni1 b1n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi1 b1n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xni2 b2n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi2 b2n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xni3 b3n b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi3 b3n b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* wire loads, estimated until drawn
* Metal 3 bottom plate to substrate, about 2% of the bank, on the driven node;
* 5 fF of routing on each switch node and on the virtual-ground node.
cwtop top vss {0.02 * 1.36 * cnom}
cwbot bot vss 5f
cws0 s0 vss 2f
cws1 s1 vss 2f
cws2 s2 vss 3f
cws3 s3 vss 5f
.ends mekloop_capbank
