* mekloop_cal: calibration logic (rtl/mekloop_cal.sv) in Icarus through d_cosim
.subckt mekloop_cal clk rst_n tout b0 b1 b2 b3 b4 tdis tchg tclk hold cal_done vdd vss

* clock gate
* The kit's latch-based gate passes clk while hold is high and stops it low
* from the falling edge after cal_done, so Icarus sees no event once the code
* is final. Its scan enable, driven by rst_n inverted, keeps the clock running
* through every reset: the logic's flip-flops reset at an edge of rst_n in
* Icarus, and at power-up, with rst_n low from the start, only a clock edge
* brings hold out of its unknown state.
xrstb rst_n vss vss vdd vdd rstb sky130_fd_sc_hd__inv_1
xgate clk hold rstb vss vss vdd vdd gclk sky130_fd_sc_hd__sdlclkp_1

* input bridges
ain [gclk rst_n tout] [dclk drst_n dtout] cal_in
.model cal_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=20p fall_delay=20p

* logic
* Build it with `make rtl` first. signoff puts the project root in for $ROOT,
* because ngspice runs in its own folder under build/signoff. Icarus hands
* the code vector over MSB first, hence dcode4 ahead of dcode0.
alogic [dclk drst_n dtout] [dcode4 dcode3 dcode2 dcode1 dcode0 dtdis dtchg dtclk dhold dcal_done] cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mekloop_cal.vvp"] delay=300p

* output bridges
aout [dcode4 dcode3 dcode2 dcode1 dcode0 dtdis dtchg dtclk dhold dcal_done]
+ [lb4 lb3 lb2 lb1 lb0 ltdis ltchg ltclk lhold lcal_done] cal_out
.model cal_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=200p t_fall=200p

* output buffers
xbuf0 lb0 vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2
xbuf1 lb1 vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf2 lb2 vss vss vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf3 lb3 vss vss vdd vdd b3 sky130_fd_sc_hd__buf_2
xbuf4 lb4 vss vss vdd vdd b4 sky130_fd_sc_hd__buf_2
xbufdis ltdis vss vss vdd vdd tdis sky130_fd_sc_hd__buf_2
xbufchg ltchg vss vss vdd vdd tchg sky130_fd_sc_hd__buf_2
xbufclk ltclk vss vss vdd vdd tclk sky130_fd_sc_hd__buf_2
xbufhold lhold vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
xbufdone lcal_done vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_2

* kit cell outputs
* The cell netlists carry no junction areas. Estimated drain junctions of a
* buf_2 output (1.3 um of NMOS, 2 um of PMOS), about 1.5 fF each, and of the
* gate's output inverter (0.65 um and 1 um), about 0.7 fF, with 2 fF of
* routing to the logic's clock pin. The inverter on rst_n, about 1 fF.
cjb0 b0 vss 1.5f
cjb1 b1 vss 1.5f
cjb2 b2 vss 1.5f
cjb3 b3 vss 1.5f
cjb4 b4 vss 1.5f
cjtdis tdis vss 1.5f
cjtchg tchg vss 1.5f
cjtclk tclk vss 1.5f
cjhold hold vss 1.5f
cjdone cal_done vss 1.5f
cjgclk gclk vss 2.7f
cjrstb rstb vss 1f
.ends mekloop_cal
