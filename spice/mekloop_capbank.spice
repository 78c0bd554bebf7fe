* mekloop_capbank: base MIM bank of 54 unit plates, C(code) = (23 + code) plates
.subckt mekloop_capbank top bot b0 b1 b2 b3 b4 vdd vss

* unit plate
* Every bank of the IP, the timer's included, is built from this one plate and
* set by count, so the plates' perimeter (the kit's dw, +-0.065 um over the cap
* corners) scales C1, C2 and the timer's C alike. A side of 4.497 um gives
* 43.40 fF at tt, so 36 plates (code 13) are 1.5625 pF and the span is 0.639
* to 1.5 of that. Each plate is its own instance, so the kit draws its
* mismatch once a plate, over one plate's area.
* Bottom plates (c0, metal 3) sit on the driven top node, away from the
* virtual ground.

* fixed part, 23 plates
xf1 top bot sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xf2 top bot sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xf3 top bot sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xf4 top bot sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xf5 top bot sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xf6 top bot sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xf7 top bot sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xf8 top bot sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xf9 top bot sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xf10 top bot sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xf11 top bot sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xf12 top bot sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xf13 top bot sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xf14 top bot sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xf15 top bot sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xf16 top bot sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xf17 top bot sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xf18 top bot sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xf19 top bot sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xf20 top bot sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xf21 top bot sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xf22 top bot sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xf23 top bot sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497

* bit 0, 1 plate
xa1 top s0 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497

* bit 1, 2 plates
xb1 top s1 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xb2 top s1 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497

* bit 2, 4 plates
xc1 top s2 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xc2 top s2 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xc3 top s2 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xc4 top s2 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497

* bit 3, 8 plates
xd1 top s3 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xd2 top s3 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xd3 top s3 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xd4 top s3 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xd5 top s3 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xd6 top s3 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xd7 top s3 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xd8 top s3 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497

* bit 4, 16 plates
xe1 top s4 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xe2 top s4 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xe3 top s4 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xe4 top s4 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xe5 top s4 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xe6 top s4 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xe7 top s4 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xe8 top s4 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xe9 top s4 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xe10 top s4 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xe11 top s4 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xe12 top s4 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xe13 top s4 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xe14 top s4 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xe15 top s4 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497
xe16 top s4 sky130_fd_pr__cap_mim_m3_1 w=4.497 l=4.497

* unit switches
* Transmission gates on the virtual-ground side, where the node sits near 0.9 V
* and both devices are only weakly on. Widths follow the plate count, so each
* switch's Ron x C stays near 1 ns at ss_cold, far below a clock period. Bit 0
* sits at the kit's smallest widths.
xn0 s0 b0 bot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp0 s0 b0n bot vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 s1 b1 bot vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xp1 s1 b1n bot vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xn2 s2 b2 bot vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xp2 s2 b2n bot vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xn3 s3 b3 bot vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xp3 s3 b3n bot vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
xn4 s4 b4 bot vss sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
xp4 s4 b4n bot vdd sky130_fd_pr__pfet_01v8 w=10.8 l=0.15 ad=3.132 as=3.132 pd=22.18 ps=22.18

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
xni4 b4n b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi4 b4n b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* wire loads, estimated until drawn
* Metal 3 bottom plates to substrate, about 2% of the bank (0.87 fF a plate), on
* the driven node; routing on each switch node and on the virtual-ground node.
cwtop top vss 47f
cwbot bot vss 6f
cws0 s0 vss 2f
cws1 s1 vss 2f
cws2 s2 vss 3f
cws3 s3 vss 4f
cws4 s4 vss 6f
.ends mekloop_capbank
