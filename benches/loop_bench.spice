* mekloop loop benches: supplies, references, clock, reset and loads

* supply
* The bench's drivers run from their own supply, so power counts the IP alone.
vsupply vdd 0 {vdd}
vdriver vdrv 0 {vdd}

* references, 50 ohm each
vrefp vrefp_s 0 1.2
vrefn vrefn_s 0 0.6
vcm vcm_s 0 0.9
vqp vqp_s 0 1.25
vqn vqn_s 0 0.55
rrefp vrefp_s vrefp_n 50
rrefn vrefn_s vrefn_n 50
rcm vcm_s vcm_n 50
rqp vqp_s vqp_n 50
rqn vqn_s vqn_n 50

* bias: 5 uA from the IP's supply into its diode
ibias vdd ibias_n 5u

* clock: 6.4 MHz, 50% duty, rising at 10.5 ns + k Ts through a kit buffer
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 77.125n 156.25n)
rclk clk_s clk_b 100
xclk clk_b 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2

* reset: released between clock edges, 2.5 clocks in
vrst rst_s 0 pwl(0 0 400n 0 401n {vdd})
rrst rst_s rst_b 100
xrst rst_b 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_1

* modulator
xdut inp inn clk rst_n vrefp_n vrefn_n vcm_n vqp_n vqn_n ibias_n d0 d1 d2 cal_done vdd 0 mekloop

* loads: a decimator's input gate and 10 fF of routing on each output
xld0 d0 0 0 vdrv vdrv q0 sky130_fd_sc_hd__inv_1
xld1 d1 0 0 vdrv vdrv q1 sky130_fd_sc_hd__inv_1
xld2 d2 0 0 vdrv vdrv q2 sky130_fd_sc_hd__inv_1
xldd cal_done 0 0 vdrv vdrv qd sky130_fd_sc_hd__inv_1
cd0 d0 0 10f
cd1 d1 0 10f
cd2 d2 0 10f
cdone cal_done 0 10f
