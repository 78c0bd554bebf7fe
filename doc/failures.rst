Design failures
===============

Each failure met while the blocks were designed, with its cause, the fix and the run that showed
it. Runs are ``signoff sim signoff/mekloop.toml BENCH --corner CORNER`` unless a scratch deck is
named. All figures are from the schematic.

OTA and integrators
-------------------

.. list-table::
   :header-rows: 1
   :widths: 24 28 32 16

   * - Symptom
     - Cause
     - Fix
     - Run
   * - OTA outputs stuck at vdd in the first operating point, tail at 4.8 uA instead of 7 uA.
     - The kit's models are binned by width, and mirrors between unequal widths came out up to
       40% off.
     - Every mirror device is one unit cell repeated with m, and ``scale`` is an integer.
     - ``ota_loop``, tt
   * - ngspice "could not find a valid modelname".
     - A scale of 0.5 gave an NMOS of 0.3 um width.
     - Unit widths of at least 1 um.
     - ``ota_loop``, tt
   * - Output common mode 15 mV off VCM at tt and 20 to 29 mV at ss_cold.
     - The tail was in triode at ss_cold (0.12 V across it), and the fixed loads did not
       follow the tail current.
     - Input-pair wells on the tail, current sources at L = 2 um, and a replica input device
       (xm12) that sets the load bias at the tail's voltage. The error is now 0.2 to 1.8 mV.
     - ``ota_loop`` operating point, tt and ss_cold
   * - OTA2 phase margin 17 degrees.
     - Rz with OTA2's input capacitance, and Rz's own distributed capacitance, put a pole near
       the crossover.
     - Cf = 150 fF across Rz. The proportional path now rolls off above 3.9 MHz, which the loop
       model must carry.
     - ``ota_loop``, tt
   * - Start-up took 3.75 us at tt.
     - About 7 pF of PMOS gates carry vbp up with the supply ramp, and 1 uA alone pulls it back.
     - A start-up pull-down in ``mekloop_bias`` that turns off once vbp nears its operating
       point.
     - ``startup``, tt
   * - With hold high the OTA had a second DC state, outputs near 1.39 V and the input pair
       cut off.
     - Nothing pulled the first-stage outputs up once the pair was off.
     - Two small vcm-gated devices (W = 4 um, L = 2 um) on the tail. W = 2 um was not enough
       at ss_cold.
     - ``ota_offset``, ss_cold and two of 8 samples at tt
   * - The same state came back at ss_cold with VCM 0.909 V and VREFP 1.14 V: with hold high,
       integrator 2's output common mode drifted over about 20 clocks to 1.68 V, and cal read
       its R2 C2 at -9.78%. ``hold_cm`` on that circuit found OTA1 582 mV and OTA2 794 mV
       above VCM.
     - Under hold each OTA is a unity-gain follower, so its input common mode is its output's.
       A rising output lifts the lvt pair's tail until xm0 is in triode (tail at 1.669 V,
       40 mV across xm0). The vcm-gated devices of the fix above then need 0.76 V and cannot
       carry the tail, and the CMFB cannot lift xp and xn without tail current.
     - Two lvt devices from the tail to xp and xn, gated to vcm under hold and to vdd
       otherwise, hold the tail near 1.42 V at ss_cold whatever the outputs do. A clamp of
       the outputs to VCM was tried first and dropped, because against the 130 kohm hold
       switches the OTA saturated and drew about 220 uA through the VCM line. The new row
       ``hold_cm`` kicks every output to either rail under hold and must find the common
       mode back within 10 mV of VCM (3.33 mV at worst).
     - ``cal``, ss_cold, ref_skew = 1; ``hold_cm``, ss_cold, ref_skew = 1, before and after
   * - After that fix ``ota_offset`` read OTA1's offset at 85 mV sigma.
     - The bench closed OTA1's loop through the hold switches, so it measured the OTA under
       hold, where the new devices share the tail. With the network held and the OTA running,
       one of 8 samples at ss_cold fell into the follower's second state instead.
     - The bench runs with hold low and closes the loop through one DAC unit from each output
       to its summing node, which keeps the inputs near VCM as in the loop: sigma 2.3 mV at
       every corner.
     - ``ota_offset``, tt, ss_cold and ff_hot, 8 samples
   * - OTA1 gain 58.2 dB at ff_hot and GBW down to 17 MHz after the previous fix.
     - Driver length and the common-mode sense load.
     - Driver L = 1 um, about 1 Mohm of common-mode sense per side, Cc = 0.19 pF per scale.
     - ``ota_loop``, ff_hot
   * - ``ota_loop`` read 76 dB and then 106 dB of gain for OTA1 (testbench error).
     - The gain was taken straight from the voltage-injection run, where the injection drives
       the load.
     - Gain is the loop gain divided by the network's feedback factor.
     - ``ota_loop``, tt
   * - R2 and Rz at the replica's width (2 um, 250 kohm in ten segments) left OTA2 47.9,
       43.4 and 51.6 degrees of phase margin at tt, ss_cold and ff_hot, a closed-loop peak of
       2.1, 2.7 and 1.7 dB, and a loop prediction of 61.95 dB at ff_hot with RC 5% low.
     - A 2 um resistor carries four times the substrate capacitance of 1 um poly of the same
       value (about 330 fF each), which loads OTA2's summing node and delays Rz's current,
       most at ff_hot, where R is highest.
     - Half the impedance: R2 = Rz = 125 kohm (five 2 um segments of 153 um), C2 of two base
       banks a side, and Cf = 200 fF, so Rz Cf still rolls off at 6.4 MHz. Then 61.2, 57.8 and
       64.4 degrees, 0.22, 0.52 and 0.00 dB, and at least 72.93 dB (ff_hot, RC -5%). OTA1's
       gain, loaded by 125 kohm, fell from 60.7 to 56.3 dB at ss_cold. The first network of
       1 um poly, with the bench at the calibrated code, read 71.53 dB at ff_hot with RC 5%
       low, so it would miss at the new hot corner too. R2 alone at 2 um with Rz at 1 um read
       64.85 dB there and 54.8 degrees at ss_cold.
     - ``ota_loop`` at tt, ss_cold and ff_hot, before and after; scratch copies with the first
       network and with R2 alone at 2 um (2026-12-22)
   * - OTA1's gain read 54.85 dB at fast devices, 1.89 V and 105 C with low R and C, against
       55 dB.
     - OTA1 drives R2, which is 125 kohm since integrator 2 runs at half its first impedance.
       At ff_hot_lowv it read 56.0 dB, against 60.5 dB with 250 kohm.
     - Open, listed in ``signoff/pending`` (``crossings-ota1-gain``). The sign-off corners
       read 56.3 dB at worst (ss_cold).
     - ``make crossings``, ``ota_loop`` (2026-12-22)

   * - OTA2's range at a gain of -1 into Rz read 0.478 to 1.322 V at tt, 0.402 to 1.396 V at
       ff_hot and no range at ss_cold, against 0.28 and 1.52 V (rows ota2_swing_low and
       ota2_swing_high).
     - Rz went from 250 to 125 kohm (review finding D3), so at 0.62 V of swing it draws 5 uA,
       the whole 5 uA of OTA2's output stage.
     - Attempt 1: OTA2's output stage at 8 uA a side (parameter drive of mekloop_ota): 0.253
       to 1.547 V at tt, 0.202 to 1.596 V at ff_hot, 0.355 to 1.450 V at ss_cold, power
       146.5 uW at tt; ota2_pm_dm 66.8 degrees at worst. ss_cold stays open in
       ``signoff/pending``: 10 uA a side would cross the 150 uW stretch.
     - CI run of 2026-12-22 at cfec206; ``ota_swing`` and ``ota_loop`` at tt, ss_cold and
       ff_hot, ``loop_dc`` tt vin=0.013 (2026-12-22)

DAC and capacitor bank
----------------------

.. list-table::
   :header-rows: 1
   :widths: 24 28 32 16

   * - Symptom
     - Cause
     - Fix
     - Run
   * - DAC switch to VREFP measured 880 ohm at ss_cold against 300 ohm.
     - At 1.2 V the NMOS of the gate has 0.5 V of drive at 1.71 V, and a standard 20 um PMOS
       has little more.
     - An LVT PMOS of W = 40 um, L = 0.35 um (196 ohm at ss_cold), and W = 12 um for the NMOS
       to VREFN (178 ohm).
     - ``dac``, ss_cold
   * - The first loop and cal runs stopped with "Mismatch: 7 formal but 1 actual params" and
       "Syntax error: letter [$]".
     - signoff writes ``mekloop_capbank`` twice when the timer, a listed cell, contains it, and
       ngspice fails on the repeated subcircuit-local ``.param`` lines.
     - The bank's plate sizes are written on each device.
     - ``loop_dc`` and ``cal``, tt
   * - With the corners that bracket RC (ss_cold with low R and C, ff_hot with high), the
       4-bit bank at code 6 was 25.5% low and 42.5% high in RC, beyond both of its ends
       (0.75 to 1.375 of code 6).
     - The old corners paired high R and C with cold and low with hot, and the bank was sized
       for that pairing.
     - Five bits of a 43.40 fF plate (side 4.497 um), 23 + code plates, 0.639 to 1.5 of the
       36 plates that give 1.5625 pF. Calibration picks codes 3, 13 and 28 at ff_hot, tt and
       ss_cold, with three codes to spare at each end, and the largest step is 4.3%.
     - ``ota_loop`` at ss_cold and ff_hot with the old bank; ``cal`` at the three corners with
       the new one (2026-12-22)
   * - ``ota_loop`` chose code 14 at tt for a bank whose nominal code was then 15.
     - It read the bank's capacitance at the driven plate, which holds the plates' 45 fF of
       estimated substrate load (2.9%) besides the feedback capacitance.
     - The bank's current is read on its switched side.
     - ``ota_loop``, tt (2026-12-22)

Calibration
-----------

.. list-table::
   :header-rows: 1
   :widths: 24 28 32 16

   * - Symptom
     - Cause
     - Fix
     - Run
   * - An ``op`` or ``ac`` analysis after the transient stopped d_cosim ("This VVP simulation has
       already run and can not be reused").
     - Icarus runs once in an ngspice session.
     - R and C(code) are measured inside the same transient once the code is final.
     - scratch copy of ``cal``, tt
   * - The timer comparator rejected code 6 at tt with its node 2 to 5 mV above VCM.
     - A NAND latch on the comparator's outputs loaded them unequally, depending on its state.
     - Kit inverters on both outputs and a NOR latch after them. The nominal offset is 0.75 mV.
     - scratch threshold sweep, tt
   * - The timer comparator's offset sigma was 1.94 mV with 8 um2 input devices, against 1.5 mV.
     - Input devices too small for the timer's share of the RC budget.
     - 24 um2 input devices, 1.20 mV sigma (0.29% of RC).
     - scratch comparator deck, tt, 30 seeds
   * - ``cap_scale`` in the cal bench moved nothing.
     - The kit's MIM density comes from an included file, where the first ``.param`` holds, and
       ``alterparam`` cannot reach it.
     - ``rc_scale`` shortens the clock period instead, which moves the code and the error as
       scaling every R and C by the same ratio would.
     - sweep of ``cal``, tt
   * - Integrator 1's RC read 5% high when measured in place.
     - OTA1's virtual ground moves about 10 mV with the ramp rate (finite GBW), which changes the
       DAC's current.
     - The DAC's own resistance, which is R1, corrects the reading.
     - ``cal``, tt
   * - The p and n sides read 0.5% to 1% apart in opposite directions.
     - The OTAs' common-mode loops ring by about 1 mV and draw common-mode current through the
       summing nodes' poly.
     - Every quantity is taken differentially.
     - ``cal``, tt
   * - Integrator 2's RC read -7% to +13%.
     - With y1 ramping, OTA2 never settled within the window.
     - y1 is held flat by driving the input at the frozen code's DAC level, and C2's voltage is
       read as -(y2 + y1 - 2 s2).
     - ``cal``, tt
   * - Window means ran 5% to 8% long.
     - ``meas avg`` snaps ``from`` and ``to`` to time points.
     - The records are linearized onto 300 points a clock and averaged as vectors.
     - ``cal``, tt
   * - The bench's input extrapolated to 24 V.
     - A behavioural ``pwl()`` table without end points.
     - End points in the table.
     - ``cal``, tt
   * - At fast devices with high R and C and 105 C, integrator 1 read 0.67% high.
     - The ramp window began only half a clock after release of the integrators.
     - The window runs from clock 39.75 to 41.
     - ``cal``, fast devices, high R and C, 105 C
   * - One plate as the divider input's capacitor lowered the decision level by 0.3% of RC and moved
       the code-0 change at ss_cold.
     - Its kickback no longer matched the three banks on the timer node.
     - Replica segments trimmed from 162.6 um to 162.0 um.
     - ``cal``, ss_cold
   * - Five trials of eight clocks with the synchronizer and the release would take 42 clocks
       against 40.
     - One more bank bit is one more trial.
     - Trials of six clocks with four charge clocks, so the replica's target RC is
       4 Ts / ln 4 = 451 ns. The timer keeps its three base banks and its replica two thirds
       as long. cal_done comes 32.95 clocks after rst_n at every corner.
     - ``logic_bench``; ``cal`` at tt, ss_cold and ff_hot (2026-12-22)
   * - The replica scaled by 4/6 (five 107.7 um segments) decided 0.3% to 0.5% of RC late:
       at tt the search left codes 12, 13 and 14 at rc_scale 1.0508, 1.0210 and 0.9945,
       against 1.0470, 1.0175 and 0.9897 for rounding to the nearest plate.
     - The timer's own capacitance (comparator gate, switches, wiring) does not scale with
       the banks.
     - Segments of 108.15 um: 1.0464, 1.0168 and 0.9904.
     - scratch deck of the timer alone, the clock period bisected at fixed codes, tt
   * - With the kit's clock gate (dlclkp_1) in front of the logic on hold, cal_done never
       rose in ``cal``.
     - At power-up hold is unknown (its bridge gives vdd / 2), so the gate passed no clock.
       The logic's flip-flops reset on an edge of rst_n in Icarus, and with rst_n low from
       the start Icarus saw none.
     - The gate with a scan enable (sdlclkp_1), driven by rst_n through an inverter, so the
       clock runs through every reset. The sweep testbench and the reset test run the logic
       behind a model of that gate.
     - ``cal``, tt (2026-12-22)
   * - At slow devices, -20 C and high R and C with VCM 1% low and VREFP 5% high, integrator 2's RC
       read +4.79% against -0.03% for integrator 1 at the same code, and +2.9% to +3.1% at
       rc_scale 0.956 and 0.961.
     - cal_done now comes two clocks earlier, and the bench's input ramp still ended at clock
       41, so integrator 1 ramped two clocks longer and integrator 2 reached 1.68 and 0.015 V,
       on OTA2's rails, inside the level window.
     - The ramp ends at clock 39 and both windows sit two clocks earlier, a fixed time after
       cal_done: integrator 2 then read -0.20%.
     - ``cal`` at ss_cold_highrc (``make crossings``), and a scratch copy of it that prints both
       integrators over the windows (2026-12-22)

Loop
----

.. list-table::
   :header-rows: 1
   :widths: 24 28 32 16

   * - Symptom
     - Cause
     - Fix
     - Run
   * - The 172-clock ``loop_dc`` run took 15 minutes (5.9 s a clock).
     - reltol = 1e-4 for every bench, a 2 ns step limit and four kit flip-flops as output
       loads in the testbench.
     - Default tolerances, KLU, no step limit, and an inverter input as each output's load.
       The run then took 9.5 minutes, about 3.3 s a simulated clock on a loaded machine.
     - ``loop_dc``, tt, vin = 0.013
   * - ``loop_sine`` (1068 clocks) did not finish within its 45-minute limit.
     - Each clock edge costs 40 to 50 time points (two thirds of the 145 a clock), limited by
       convergence rather than by truncation error, so the step-control options changed
       nothing. Every MOSFET is evaluated at every iteration.
     - Device bypass (``.options bypass=1``), 23% faster on a 19-clock run with the same
       iteration count, and a 100-minute limit for the run.
     - ``loop_sine``, tt; scratch 19-clock copies of ``loop_dc``
   * - ``loop_sine`` at tt gave 52.4 dB in-band SQNDR against 68 dB. The record spends 76% of
       its clocks at the outer codes (392, 112, 134 and 386 of 1024 at codes 0 to 3), where a
       sound loop at -3 dBFS uses mostly the inner two.
     - Excess loop delay. The ideal loop in ``model/loop_design.py`` gives the same code
       histogram and 47 to 58 dB for a delay of 0.85 to 0.9 Ts, against 0.63 Ts planned (Ts/2
       of retiming and 0.126 Ts in the DAC units). Integrator 2 adds most of the rest: OTA2's
       loop crosses over at 4.35 MHz, set by the network's feedback factor of about 0.22, and
       Cf = 150 fF across Rz rolls the proportional path off above 3.9 MHz. At 1 MHz the
       measured integrator 2 gives -0.854 + j1.087 against -0.90 + j0.66. The ideal loop falls
       off a cliff between 0.75 and 0.85 Ts with c1 = 0.65, c2 = 0.90 and k = 0.5.
     - Open after two attempts. Integrator 2 needs a faster loop (OTA2 with less Miller
       capacitance and its phase margin restored without Cf), or the coefficients must be
       chosen for the delay as built. The ideal loop keeps 75 to 79 dB from 0.63 to 0.85 Ts
       with c1 = 0.5. Attempt 2, in a scratch copy and not committed, set c1 = 0.5 by raising
       C2's cnom from 0.80128 pF to 1.04167 pF: 61.7 dB and the in-band floor down to -70 dBFS.
       Its histogram of 225, 283, 295 and 221 uses the outer codes far more than the ideal
       loop at 0.85 Ts (147, 361, 374, 142), so the loop ran with more delay or gain than
       assumed, and integrator 2 clipped at both rails. The third
       harmonic (bin 6, 37.5 kHz) then stands at -66.4 dBFS, -63 dBc, so distortion is the
       next limit. Its source was not found in that attempt. The res_high_po model is linear in
       ngspice, so the poly resistors are not it.
     - ``loop_sine``, tt: attempt 1 as committed (52.4 dB, and 54.9 dB in the CI run with
       the quantizer's final sizes), attempt 2 with C2 changed
   * - (continued) Attempt 3 moved to c1 = 0.40, c2 = 1.00, which the ideal loop holds above
       72 dB from 0.05 to 1.0 Ts over RC +-5%.
     - As above.
     - R2 = Rz = 250 kohm in 1 um poly, C2 next to OTA2's output, a 100 fF lead capacitor
       across Rz, OTA2 judged with the quantizer as load. The sine record then read 77.96 dB
       against 78.1 dB predicted from the measured integrator responses, with codes 137, 375,
       375 and 137, so no floor above the prediction was left to trace.
     - ``loop_sine``, tt, with the schematic quantizer
   * - With no capacitor across Rz, OTA2 kept 19 to 25 degrees of phase margin and a 10 dB
       peak with the quantizer's 210 fF a side as load, at 16 to 64 uA.
     - Rz and the summing node's capacitance (poly, gates, switches) form a pole inside OTA2's
       loop, and its feedback factor falls to about 0.13 at 6 MHz.
     - A lead capacitor across Rz. 125 fF gave more margin but lost 2 to 4 dB of the predicted
       loop at ss_cold, where Rz Cf is 22% longer, so Cf = 100 fF (roll-off at 6.4 MHz), which
       the loop-design script carries.
     - ``ota_loop`` at tt, ss_cold and ff_hot, rows ``ota2_pm_dm``, ``design_sqnr``
   * - ``ota_loop`` took minutes per corner, each operating point about 2300 iterations.
     - Both open-loop integrators start far from their DC point, so ngspice fell back to gmin
       stepping.
     - Node sets at 0.9 V on the OTA outputs and the networks' outputs, and itl1 = 500,
       because plain Newton still needs about 107 iterations at ff_hot.
     - ``ota_loop``, ff_hot
   * - With 0.4 V DC in, integrator 2 left OTA2's range for the first clocks after reset
       (2.6 VFS at tt, where the ideal loop reaches 2 VFS).
     - The loop leaves reset at cal_done with both integrators empty, and its first codes
       overshoot for about ten clocks.
     - Accepted as the start-up transient. The rows ``y2_range_low`` and ``y2_range_high`` are
       judged from clock 52, and the first eight clocks of the window are printed apart.
     - ``loop_dc``, tt, vin = 0.40
   * - Integrator 2 crossed the first stated OTA2 range of 0.36 to 1.44 V in the loop.
     - That range was the plan's estimate, not a measurement, and the loop at -3 dBFS and at
       the DC extremes uses more.
     - ``ota_swing`` measures OTA2's output range at every corner (0.228 to 1.573 V), and the
       loop rows hold integrator 2 inside 0.28 to 1.52 V.
     - ``ota_swing``; ``loop_dc`` at three corners
   * - With looser time steps (xtrtol 3 or 2, with xmu damping or gear) one kit flip-flop
       followed its D input while its clock was low, once or twice in a run, and the mean code
       moved by up to 0.5% FS. Without device bypass, xtrtol 3 still gave one such clock at
       tt (vin = 0.013, error 0.62% FS) and one at ss_cold (vin = -0.41), and took 11 minutes
       a run against 12.6 with trtol 1 and bypass.
     - Long steps across the flip-flops' clock edges, with or without bypass.
     - trtol stays at 1 in the loop benches; ``retime_errors`` counts any such clock. Gear
       integration at trtol 1 saved 5% on a 40-clock run, within the spread of a busy
       machine, so the loop benches keep the trapezoidal rule.
     - ``loop_dc``, tt, scratch copies with xtrtol 2 and 3; ``loop_dc`` at tt, ss_cold and
       ff_hot with xtrtol 3 and bypass off (4 of 9 runs finished before it was stopped);
       a 40-clock copy of ``loop_dc`` at tt with gear
   * - At trtol 1 with bypass, one of the eleven ``loop_dc`` runs of CI (tt, vin = -0.41 V)
       retimed a code that its SR latch never held: d0 fell within 39 ns of clock 113's rising
       edge, with the latch's new decision, and dc_tracking read 0.531% FS. A second run
       reproduced it exactly. ``loop_sine`` had one such clock as well, before the hold-state
       fix (45.8 dB) and after it (54.5 dB, clock 257 of the run), each with the code counts of
       a sound loop: one wrong code in a 1024-point record alone costs it that much.
     - Not found; what is known is this. A copy of the DC run to 17.9 us with the flip-flop's
       inner nodes saved reproduced the clock step by step: 20 ns after the rising edge, with
       the cell's clock low, its master still holding the old D and the SR latch not yet
       changed, the slave's storage node fell from 1.80 V to 0.32 V in one 0.3 ns step and the
       slave latched the other state; the latch's new decision came 1.1 ns later. The slave is
       held by its own feedback; in the extracted netlist no net outside the cell couples to
       that node by more than 2.3 aF (clkn), the largest from the cell's own nets is 0.31 fF
       (the slave's inverter output), and none of them moved before that step, so no path in
       the netlist explains it. Of the six upsets whose records are at hand (the DC clock,
       both sine clocks and three at xtrtol 3, in d0 or d1), five are a stored 1 that fell
       before the falling edge of the clock in which the flip-flop's own comparator decided 0
       (seen at the record's 39 ns spacing, except the DC clock), and in the sixth the
       flip-flop read 0 where its latch held 1 in both clocks;
       none is a 0 turned into 1. The sine run with the schematic quantizer (77.96 dB, before
       the layout) had none. The record also shows the trapezoidal rule's step-to-step
       ringing of a few mV on the cell's floating inner nodes (726 alternating steps after
       10 us).
     - Open, listed in ``signoff/pending`` (dc_tracking, loop_retime, sine_tt, sine_retime).
       Attempt four, ``xmu = 0.3`` (damped trapezoidal rule): the ringing fell to 12
       alternating steps at the same cost on a 4 us copy (31491 Newton iterations against
       31267), twelve ``loop_dc`` runs (five inputs at tt and at ff_hot, two at ss_cold) read
       no retime error and at most 0.072% FS, but ``loop_sine`` at tt still lost one stored
       1 (d0 at clock 806 of the run) and read 51.42 dB, so the loop benches keep the plain
       rule. That run took 94 minutes, against 82.6 in the morning's CI run and 89.0 in the
       afternoon's, so how much of the difference is xmu's is not known. Gear and the plain rule without bypass also cleared the DC clock (26% and 28% slower
       on the 4 us copy); like xmu they move the step sequence, so a single run clearing a
       clock shows little. xtrtol 3 with xmu = 0.3 lost three clocks at ss_cold,
       vin = -0.41. A lead for the next attempt is ngspice's charge tolerance: the
       truncation-error check (CKTterr) allows each charge an error of reltol times the
       larger of the charge and chgtol, or a current tolerance where that is larger, so at
       the default chgtol of 10 fC a flip-flop's inner nodes (a few fF, under 10 fC at 1.8 V)
       all get the same 10 aC rather than 0.1% of their charge.
       With chgtol = 1e-16 the 4 us copy took 3.5 times the time points (25254 against 7248)
       and 2.5 times the Newton iterations, about three times the CPU time; whether that
       prevents the upset, and at what cost a whole loop run, is not yet run.
       Attempt five worked the check through for the upset's own step. The slave's inverter
       gate holds about 2 to 4 fC, under chgtol, so its allowance is reltol x chgtol / h,
       33 nA at h = 0.3 ns. A jump of 3 fC in that step after steps of 0.8 and 2.1 ns gives a
       third divided difference near 3e12 C/s^3, an estimated error of 7e-18 C against the
       1e-17 C allowed, so the check accepts a whole flip of the latch in one step. At steps
       far above the latch's own time constant (about 40 ps) the discretised latch has both
       states as solutions, and once Newton lands on the other one nothing sends it back.
       With chgtol = 1e-15 the 17.9 us copy passed clock 113 with no retime error, but a
       4 us copy took 13905 time points against 7248 (1.9 times), and with xtrtol 3 as well
       8361, so the guard costs what the looser step saves. The loop benches keep the
       default chgtol.
     - ``.ci/run`` of 2026-12-21, ``loop_dc`` at tt, vin = -0.41, twice; 17.9 us copies of
       that run with the inner nodes saved, with the plain rule, xmu = 0.3, gear, gear
       without bypass and the plain rule without bypass; 4 us copies with ngspice's run
       statistics (``.options acct``), with the default chgtol and with 1e-16;
       ``loop_dc`` at tt, ss_cold (two inputs) and ff_hot and
       ``loop_sine`` at tt with xmu = 0.3; ``loop_dc`` at ss_cold, vin = -0.41 with xmu = 0.3
       and xtrtol 3; the 17.9 us copy with chgtol = 1e-15, and 4 us copies with it, with and
       without xtrtol 3 (runs of 2026-12-21, evening)
   * - Attempt six: the upset came back in a deck of the quantizer alone (its extracted netlist,
       the DAC as load, integrator 2's output as a source behind 2 kohm and 1.3 pF, 300 clocks at
       tt, trtol set by ``.options`` as the deck holds no XSPICE device), with the input
       dithered by +-1.5 mV around the lower comparator's trip point at code
       001, so that most clocks hold d0 = 1 while that comparator decides slowly: 2 or 3 clocks
       in 300 at trtol 1, in d0 only, and at trtol 7 in the schematic quantizer too.
     - Seen step by step in that deck, two ways. At trtol 7 the comparator resolved, its SR latch
       and the flip-flop's transparent master swung, and the closed slave swung with them, all
       within one 2.3 ns step. At trtol 1, in the middle of a slow decision, after a 1.6 ns step, the
       slave's stack node (a_1017_47, held near 1.36 V only by the subthreshold current of its
       series device) and the slave fell in one 0.4 ns step while nothing else moved. The
       truncation check accepts both (see attempt five), because the cell's charges sit under
       chgtol. The schematic quantizer showed it too, so it does not come from the extraction.
     - Counted in the stress deck over 300 clocks (three dither frequencies where given, 900
       clocks): trapezoidal at trtol 1 with no step limit 3, and 7 in 900; gear at trtol 1, 0
       in 500; a 1 ns step limit at trtol 1, 0 in 500; chgtol 1e-15, 0 in 200; xmu 0.3, 7;
       trtol 3, 11; trtol 3 with a 1 ns limit, 5 in 900; trtol 3 with a 0.5 ns limit, 0;
       trtol 7 with a 1 ns limit, 5 in 900; gear at trtol 7 with a 1 ns limit, 2 in 600; gear
       at trtol 3, 21. What a 4 us copy of loop_dc costs in Newton iterations, against 30571
       at trtol 1: gear about +26% in time, a 1 ns limit +23%, chgtol 1e-15 +58% (1.9 times
       the time points), trtol 3 with a 0.5 ns limit +28%, trtol 3 with a 1 ns limit -8%,
       trtol 7 with a 1 ns limit -26%, gear at trtol 7 with a 1 ns limit -9%. Every setting
       that removed the upset costs a quarter more or worse, and the sine record at trtol 1
       already sets CI's wall time. So loop_dc keeps trtol 1, and loop_sine runs at xtrtol 2
       (about 60 minutes against 89), where it read 44.9 dB with five such clocks (xtrtol 3:
       41.96 dB, nine clocks, 52 minutes). Outside CI, gear at trtol 1 cleared both records:
       the DC run at tt, vin = -0.41 V read 0.0228 %FS with no retime error (16.7 minutes of
       CPU time), and the sine record 72.67 dB with none (107 minutes against 89), so the
       loop benches move to gear once the sine record fits CI's time with it.
     - Quantizer stress deck (scratch), tt, extracted quantizer; ``loop_sine`` at tt with
       xtrtol 2, with xtrtol 3 and with gear at trtol 1; ``loop_dc`` at tt, vin = -0.41 with
       gear at trtol 1; 4 us copies of ``loop_dc`` with ngspice's statistics (runs of
       2026-12-21, evening)
   * - ngspice spread each loop run over two threads: 209 s of CPU for 111 s on a 40-clock
       run, against 136 s on one thread.
     - ngspice's default thread count for device loads.
     - ``set num_threads=1`` in every bench, and one thread for numpy in ``.ci/run``.
     - 40-clock copy of ``loop_dc`` at tt, both ways
   * - Every ``loop_dc`` run of a CI run and of ``make crossings`` stopped at its 20-minute
       limit.
     - Both were started at once, 14 simulations on 8 cores.
     - A run takes 10 to 13 minutes on a busy machine, so the limit is now 30 minutes, and
       the whole CI runs alone.
     - ``.ci/run`` and ``make crossings`` of 2026-12-21
   * - ``ota_loop``'s loop prediction failed at fast devices with high R and C at 105 C: the
       pulse response had not died out within the FFT.
     - There the passives at the bench's code 6 are 42% above the target, and both OTAs have
       their highest gain, so the loop filter's slowest pole lies near 120 Hz.
     - The FFT doubles once more, to 2^20 clocks, when the tail needs it.
     - ``make crossings``, ``ota_loop`` at ff_hot_highrc
   * - Attempt seven: the stress deck of attempt six, now committed (``benches/quant_stress.sp``,
       ``make stress``), counted with the kit flip-flop 11 clocks in 323 with the trapezoidal
       rule at trtol 1 on the extracted quantizer, none with gear, and 2 in 323 with gear on
       the schematic quantizer. The deck first searches the lower comparator's trip point at
       code 001 in 14 halvings with the code held, then lets the code run free with the input
       there and a dither of +-1.5 mV at 6.4 MHz / 61.8 on top.
     - The kit cell's static slave, as in attempts five and six.
     - The quantizer's own retiming flip-flop (``mekloop_quantizer_retime``), a static
       master-slave flip-flop whose latches close through a plain inverter and a transmission
       gate, so that no node floats. A TSPC cell was the other candidate. On the schematic
       quantizer both counted 0 in 323 clocks, with gear at the default chgtol and at 1e-13,
       with the same time points (96520 and 97723 at the default, 31179 and 31011 at 1e-13);
       the TSPC ran 14% cheaper at 1e-13 (88 s against 102 s). We kept the static cell,
       because the TSPC holds its output stage and its precharged node on floating nodes for
       half a clock.
     - Stress deck at tt, 332 clocks: the kit cell extracted with the trapezoidal rule and
       with gear, and the kit cell, the TSPC and the static cell on the schematic with gear at
       the default chgtol and at 1e-13 (runs of 2026-12-22)
   * - With the own flip-flop and chgtol 1e-12 the stress deck lost one clock in 1023: d0 fell
       about 20 ns after a rising edge while the lower comparator's latch held 1. The deck's
       search put the trip point at -496.0 mV, against -498.0 to -498.3 mV from the default up to
       5e-13, and with the TSPC on the schematic at -508 mV, where 13 clocks even set the middle
       comparator.
     - The truncation check holds every charge under chgtol to reltol x chgtol. At 1e-12 that
       covers every node of the comparators and flip-flops, and the steps grow through a
       regeneration until the discretised latch finds its other state, as in attempt five,
       now in a static latch.
     - The loop benches and the stress deck share ``benches/loop_options.spice``, at chgtol
       5e-13. Over 1023 clocks at tt the stress deck counted 0 at 1e-13 (656 s, trip point
       -498.06 mV), 0 at 3e-13 (521 s, -498.00 mV) and 0 at 5e-13 (397 s in ``make stress``,
       -498.00 mV, 248 clocks at code 000 and 775 at 001), and
       at 5e-13 also 0 at ss_cold and at ff_hot. ``loop_dc`` at tt (vin = 0.013) read 0.0143,
       0.0143 and 0.0345 %FS at the three settings, with no retime error. Started side by
       side with a worktree of f3e5339 (kit flip-flops, gear at the default chgtol), its
       transistor loop took 115 s of CPU time against 420 s, 0.67 s a clock against 2.44 s. Removing the second buffer inverter from each side of
       the SR latches (a NOR latch after one inverter) left the stress deck's time points as
       they were (31740 against 31179 on the schematic at 1e-13), so the buffers stay.
     - Stress deck, 1032 clocks, extracted, at tt with chgtol 1e-13, 3e-13, 5e-13 and 1e-12
       and at ss_cold and ff_hot with 5e-13, ``make stress`` at tt; the TSPC at 1e-12 on the schematic; ``loop_dc``
       at tt, vin = 0.013, at each setting, and side by side with f3e5339 (runs of 2026-12-22)
   * - At slow devices, 1.71 V and 105 C with high R and C and vin = 0.40 V, integrator 2 read
       0.183 to 1.643 V from clock 52, outside OTA2's range of 0.28 to 1.52 V.
     - The start-up overload after cal_done rings longer there: integrator 2 rails for about
       four clocks after clock 35 and again around clocks 50 to 53, and stays within 0.41 to
       1.41 V from clock 58. The first network (250 kohm of 1 um poly) read 0.317 to 1.470 V
       with the same bank, and OTA2 at twice its current did not help (0.164 to 1.628 V).
     - Open, listed in ``signoff/pending`` (``crossings-y2-startup``).
     - ``make crossings``, ``loop_dc``; a 14 us copy that writes both integrators; scratch
       copies with the first network and with OTA2 at scale 2 (2026-12-22)

Quantizer
---------

.. list-table::
   :header-rows: 1
   :widths: 24 28 32 16

   * - Symptom
     - Cause
     - Fix
     - Run
   * - Held references 2.4 mV from their taps at ss_cold.
     - Standard W = 1 um sampling gates are nearly off at mid-rail.
     - LVT sampling gates.
     - ``quant_codes``, ss_cold
   * - Decisions wrong within several mV of the trip point.
     - Device bypass with 10 ns steps.
     - No bypass in the quantizer benches.
     - scratch threshold-ramp deck, tt
   * - Random decisions within about +-5 mV of the trip point at ff_hot.
     - Trapezoidal integration with steps of 2 ns and more.
     - Gear integration in the quantizer benches.
     - threshold ramp, ff_hot
   * - A retiming flip-flop's slave latch flipped while a comparator regenerated.
     - Long time steps across the regeneration.
     - ``quant_offset`` holds the code through drivers and reads the SR latch outputs.
     - scratch ``quant_offset``, tt
   * - The lower comparator's threshold moved 5 mV (tt) and 7 mV (ff_hot) with the bench's source.
     - With 10 kohm alone, the charge injected at switch-off splits with the source.
     - 200 fF on the input node, as OTA2's output presents.
     - ``quant_offset``, nominal
   * - A decision at 1 uV could not be placed.
     - The simulator's own error near the trip point is about 1 uV, and the delay is nearly flat
       below 100 uV.
     - The trip point is located to 0.6 uV and the decision timed 1 uV either side of it.
     - ``quant_decision``, ss_cold
   * - Drawn comparators showed 15 to 23 mV offsets.
     - Shared-drain ABBA put pa about 3 fF above pb, and 1 fF on either node moves the threshold
       by about 5 mV.
     - Separate mirrored fingers, mirrored latch and precharge devices, equal-length tracks and
       shields.
     - ``quant_offset``, extracted, tt
   * - The upper comparator's threshold was -16 mV on the drawn core.
     - Clock straps beside reference straps coupled 1.7 fF into 53 to 87 fF reference nodes.
     - Grounded lines between the strap pairs and shield tracks.
     - ``quant_offset``, extracted, tt
   * - Held references 2.7 mV off at ss_cold on the drawn core (``quant_refs`` failed).
     - 50 kohm ladder units with the drawn wiring's capacitance settle too slowly.
     - 25 kohm ladder units (4 uA).
     - ``quant_codes``, extracted, ss_cold
   * - Probes of the held gates read nothing on the extracted netlist.
     - Probe names built at run time were not renamed for the extracted netlist.
     - Literal probe names.
     - ``quant_codes``, extracted
   * - The own retiming flip-flop, drawn with minimum devices, took 2.46 ns from the falling
       clock edge to its output against 1.43 ns for the kit's dfxtp_1.
     - Each local clock phase runs through the channel to six gates, about 20 fF, and the
       slave's node carries 13 fF.
     - Local clock inverters and the slave's input gate sized as the output stage (0.65 um
       NMOS, 1 um PMOS): 1.99 ns.
     - ``quant_retime``, extracted, tt
   * - ``quant_retime``'s first run printed no figure (testbench error).
     - The supply's vector was read before the transient had started.
     - It is read at the first stop.
     - ``quant_retime``, tt
   * - The kit's KLayout deck, with its front-end rules on, found the last PMOS of the
       reference matrix enclosed by psdm by 0.025 um at its right edge, against 0.125 um
       (the deck's n/psdm.5a, reported as psd.5a in issue 20).
     - The matrix's implants ended where its last NMOS ends, 0.73 um past the column, and the
       PMOS of 0.35 um gate is 0.2 um longer and starts 0.1 um earlier.
     - Each row's implants run to that row's own last diffusion edge.
     - ``klayout -b -r sky130A.lydrc`` with FEOL = true, on ``build/layout/mekloop_quantizer.gds``
       (2026-12-24)

Loop model
----------

.. list-table::
   :header-rows: 1
   :widths: 24 28 32 16

   * - Symptom
     - Cause
     - Fix
     - Run
   * - The model's calibration deck stopped with "unknown subckt sky130_fd_sc_hd__buf_2".
     - A command bench's netlist holds only the kit cells that its listed cells use, and the
       timer's logic buffers are not among them.
     - buf_2, buf_1 and inv_1 are listed in the cells of the model's benches.
     - ``model``, tt
   * - The model bench failed at ff_hot, sample 1, with integrator 2's fit 2.83% off.
     - A sixth-order rational fit of the measured response was too coarse near 200 MHz.
     - The fit's order steps up until it holds 1%.
     - ``model``, ss_cold and ff_hot
   * - ``model_eld`` failed at every corner reading its seed.
     - ``SIGNOFF_SEED`` is empty outside a mismatch run.
     - An empty seed reads as seed 1.
     - ``model_eld``, tt, ss_cold and ff_hot
   * - A clock-by-clock comparison of the ideal model with ``model/loop_design.py`` found 67% of
       the codes equal.
     - The two loops start from different DAC states, so their records part after the first
       clocks; both are exact.
     - The test kept as a listed miss (``signoff/pending``), and the agreement judged by SQNR
       within 1 dB and code counts within 1% over four tones.
     - ``pytest tests/test_model.py``
   * - A deck bench's post could not run the model half's block decks.
     - signoff hands a deck's post a ``SIGNOFF_HEADER`` that names no file, and the block decks
       need the corner's models.
     - ``loop_dc`` is a command bench (``model/bench.py loop_dc``) that runs the loop deck with
       the header and netlist, its post and then the model half, as the plan's bench table has it.
     - scratch configuration with a deck bench and a post
   * - The model read 51.3 dB at ss_cold and 65.2 dB at tt sample 3, with OTA1's gain at 16 to
       25 dB, and six of nine samples gave no value.
     - ``model_integrators`` took the integrators' responses around an operating point with no
       DC path round either OTA, so a sample's offset drove the outputs to the rails (tt
       sample 3: 0.075 and 1.737 V). ``model_decision`` set its 10 mV overdrives around the
       ideal threshold, and a middle comparator 10 or 14 mV off never decided at -10 mV.
     - A differential DC servo in the bench (0.9 V plus half the output difference, through
       1e12 H into each summing node), and the decision deck's overdrives taken from the
       sample's own trip point (offset_mid from ``quant_offset``). Then 72.03 to 74.30 dB over
       nine samples, OTA1's gain 56.0 to 57.0 dB.
     - CI run of 2026-12-22 at cfec206; ``model`` at tt, ss_cold and ff_hot, 3 samples each
       (2026-12-22)

Records outside CI
------------------

.. list-table::
   :header-rows: 1
   :widths: 24 28 32 16

   * - Symptom
     - Cause
     - Fix
     - Run
   * - The first ``loop_ref`` run (50 ohm, tt) ran its whole transient and was then voided by
       "no such vector as 'v(vrefp_s,vrefp_n)'".
     - ngspice's meas takes no differential node pair.
     - Each pin and its source are averaged apart and subtracted.
     - ``make ref-impedance`` (``loop_ref``, tt, vin = 0.40 V, 50 ohm)
   * - The first overload measure read recovery 3 clocks after the return at ff_hot, while the
       codes stayed at full scale for 18 clocks.
     - It took the first 31-code triangle, counted from the window's start, within 3 %FS of
       the input. The codes' undershoot after the stuck run cancelled the stuck run's excess
       inside that triangle.
     - Recovery is integrator 2 back inside 0.28 to 1.52 V for good. The full-scale run and the
       decimator's settling, counted to the triangle's last code, are printed beside it.
     - ``make overload`` (``loop_overload``, ff_hot, vin = 0.40 V)
