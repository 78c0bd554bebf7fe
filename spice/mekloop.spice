* mekloop: second-order continuous-time delta-sigma modulator, top level
.subckt mekloop inp inn clk rst_n vrefp vrefn vcm vqp vqn ibias d0 d1 d2 cal_done vdd vss

* bias
xbias ibias vbp vdd vss mekloop_bias

* loop filter
* Both integrators invert, so the quantizer sees +L(s) times the input minus
* the DAC. A higher code pulls the first integrator's p input toward VREFN.
xint1 inp inn sump sumn y1p y1n vcm b0 b1 b2 b3 b4 hold vbp vdd vss mekloop_int1
xint2 y1p y1n y2p y2n vcm b0 b1 b2 b3 b4 hold vbp vdd vss mekloop_int2

* quantizer and feedback DAC
xquant y2p y2n clk d0 d1 d2 vqp vqn vdd vss mekloop_quantizer
xdac d0 d1 d2 vrefp vrefn sump sumn vdd vss mekloop_dac

* calibration
xcal clk rst_n tout b0 b1 b2 b3 b4 tdis tchg tclk hold cal_done vdd vss mekloop_cal
xtimer tdis tchg tclk hold b0 b1 b2 b3 b4 vrefp tout vdd vss mekloop_timer

* wire loads, estimated until drawn
* The bank code and hold lines cross the whole block, about 50 fF each.
cwb0 b0 vss 50f
cwb1 b1 vss 50f
cwb2 b2 vss 50f
cwb3 b3 vss 50f
cwb4 b4 vss 50f
cwhold hold vss 50f
cwtout tout vss 10f
cwy2p y2p vss 20f
cwy2n y2n vss 20f
.ends mekloop
