* mekloop_capbank: base MIM bank of 33 unit plates, C(code) = (18 + code) plates
.subckt mekloop_capbank top bot b0 b1 b2 b3 vdd vss

* unit plate
* Every bank of the IP, the timer's included, is built from this one plate and
* set by count, so the plates' perimeter (the kit's dw, +-0.095 um over the cap
* corners) scales C1, C2 and the timer's C alike. A side of 5.555 um gives
* 65.10 fF with the nominal dw, so 24 plates (code 6) are 1.5625 pF and the
* span is 0.75 to 1.375 of that. Each plate is its own instance, so the kit
* draws its mismatch once a plate, over one plate's area.
* Bottom plates (c0, metal 3) sit on the driven top node, away from the
* virtual ground.

* fixed part, 18 plates
xf1 top bot sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
xf2 top bot sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
xf3 top bot sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
xf4 top bot sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
xf5 top bot sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
xf6 top bot sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
xf7 top bot sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
xf8 top bot sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
xf9 top bot sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
xf10 top bot sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
xf11 top bot sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
xf12 top bot sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
xf13 top bot sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
xf14 top bot sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
xf15 top bot sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
xf16 top bot sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
xf17 top bot sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
xf18 top bot sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555

* bit 0, 1 plate
xa1 top s0 sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555

* bit 1, 2 plates
xb1 top s1 sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
xb2 top s1 sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555

* bit 2, 4 plates
xc1 top s2 sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
xc2 top s2 sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
xc3 top s2 sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
xc4 top s2 sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555

* bit 3, 8 plates
xd1 top s3 sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
xd2 top s3 sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
xd3 top s3 sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
xd4 top s3 sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
xd5 top s3 sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
xd6 top s3 sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
xd7 top s3 sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
xd8 top s3 sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555

* unit switches
* Transmission gates on the virtual-ground side, where the node sits near 0.9 V
* and both devices are only weakly on. Widths follow the plate count, so each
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
* Metal 3 bottom plates to substrate, about 2% of the bank (1.3 fF a plate), on
* the driven node; routing on each switch node and on the virtual-ground node.
cwtop top vss 43f
cwbot bot vss 5f
cws0 s0 vss 2f
cws1 s1 vss 2f
cws2 s2 vss 3f
cws3 s3 vss 5f
.ends mekloop_capbank
