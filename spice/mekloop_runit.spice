* mekloop_runit: 300 kohm res_high_po unit of the DAC and of the input resistors
.subckt mekloop_runit a b vss

* ten segments in series
* W = 2 um and 10 x 2 x 183.6 um2 = 3672 um2 give a mismatch sigma of 0.059%
* with the kit's 0.0355/sqrt(W L). Ten segments carry the body's distributed capacitance
* to the substrate, which delays the unit's current by about RC/6.
xs1 a n1 vss sky130_fd_pr__res_high_po w=2 l=183.6
xs2 n1 n2 vss sky130_fd_pr__res_high_po w=2 l=183.6
xs3 n2 n3 vss sky130_fd_pr__res_high_po w=2 l=183.6
xs4 n3 n4 vss sky130_fd_pr__res_high_po w=2 l=183.6
xs5 n4 n5 vss sky130_fd_pr__res_high_po w=2 l=183.6
xs6 n5 n6 vss sky130_fd_pr__res_high_po w=2 l=183.6
xs7 n6 n7 vss sky130_fd_pr__res_high_po w=2 l=183.6
xs8 n7 n8 vss sky130_fd_pr__res_high_po w=2 l=183.6
xs9 n8 n9 vss sky130_fd_pr__res_high_po w=2 l=183.6
xs10 n9 b vss sky130_fd_pr__res_high_po w=2 l=183.6

* wire loads, estimated until drawn
* Metal 1 jumpers between segments, about 1 fF each.
cw1 n1 vss 1f
cw2 n2 vss 1f
cw3 n3 vss 1f
cw4 n4 vss 1f
cw5 n5 vss 1f
cw6 n6 vss 1f
cw7 n7 vss 1f
cw8 n8 vss 1f
cw9 n9 vss 1f
.ends mekloop_runit
