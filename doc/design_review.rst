Design review findings
======================

The plan was read by reviewers who had no part in it, before any circuit existed. Their findings
are listed below with the fix as it is built in this repository and the bench, row or test that
covers each one. Rows are the specification's (``signoff/mekloop.limits.toml``) or the project's
own (``signoff/mekloop.toml``). A second reading of the plan added the cases S1 to S4.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 32 24

   * - #
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - F1
     - serious
     - Without retiming, the DAC edge follows each comparator's overdrive-dependent decision
       time, an unshaped error worth about 20 dB of SQNR.
     - Kit flip-flops on the falling clock edge (``mekloop_quantizer``) hand the code to the
       DAC and the decoder, so the loop delay is Ts/2.
     - ``quant_decision`` prints the decision time 1 uV from a trip point located to 0.6 uV and
       at 400 mV overdrive, and counts code changes away from a falling edge (row
       ``quant_decision``, in ``signoff/quantizer.toml`` on the extracted netlist);
       ``loop_retime``, ``sine_retime``; ``sine_tt``.
   * - F2
     - serious
     - c1 = 0.540, c2 = 1.405 were matched at one delay and lose 10 dB at small delays.
     - c1 = 0.40, c2 = 1.00 from R1 C1 = Ts, R2 C2 = 2.5 Ts and Rz = R2 (see R1 below; the
       first landing's c1 = 0.65, c2 = 0.90 lost its margin at the delay as built).
     - ``make design`` (``model/loop_design.py``) computes c1 and c2 from the component values
       and the ideal loop's SQNR from 0.05 to 1.0 Ts; ``tests/test_loop_design.py``.
   * - F3
     - serious
     - A timer charged from VREFN never crosses VCM, so the search ends at code 0 or 15.
     - The timer is discharged to vss, charged from VREFP and compared with VCM, crossing at
       RC ln 4.
     - ``cal`` at tt, ss_cold and ff_hot (rows ``rc_residual``, ``cal_time``).
   * - F4
     - serious
     - A timer comparator with the quantizer's 5 mV offset gives 2.4 to 3.6% RC sigma.
     - The timer has its own comparator, sized for offset, with a capacitor matched to the
       timer's on its VCM input.
     - ``cal`` with 8 fixed-seed samples (row ``rc_residual_mismatch``).
   * - F5
     - serious
     - A switch in series with Rin does not cancel the DAC switch resistance and leaves up to
       2.1% FS of gain error.
     - Rin is three ``mekloop_runit`` in parallel with no switch. The DAC switches measure
       under 200 ohm at ss_cold.
     - ``loop_dc`` at three corners (row ``dc_tracking``); ``dac`` (rows ``dac_ron``,
       ``dac_ron_vrefn``).
   * - F6
     - serious
     - The CPU plan left out faults and the quantizer's configuration and went over two hours
       on two cores.
     - Every bench runs one thread, the loop runs are as short as the rows allow, and the real
       seconds per simulated clock are measured.
     - The README's verification section lists the measured minutes of each bench.
   * - F7
     - serious
     - DAC unit mismatch of 0.05% leaves 17% of unit sets below 72 dB.
     - Each unit is ten W = 2 um, L = 183.6 um segments, 3672 um2 in all (0.059% with the
       kit's 0.0355/sqrt(W L)).
     - The sizes in ``spice/mekloop_runit.spice``; the model's ``sndr`` row, with each unit's
       own resistance from three fixed-seed mismatch samples at every corner (72.37 dB at
       worst, ff_hot, CI run of 2026-12-23 at 04a220e).
   * - F8
     - moderate
     - Done at 38 clocks plus the synchronizer exceeds 40 clocks.
     - N = 6 charge clocks, 8 clocks a trial, done 34 to 36 clocks after rst_n.
     - ``cal`` (row ``cal_time``); ``loop_dc`` prints ``done_clock``.
   * - F9
     - moderate
     - A naive decoder leaves four flip-flop states with no hot line and every reference
       floating.
     - The decoder follows the highest set bit.
     - ``quant_codes`` walks all eight states (row ``quant_onehot``).
   * - F10
     - minor
     - OTA1's PMOS pair has almost no tail headroom at ss_cold.
     - pfet_01v8_lvt input pair.
     - ``ota_loop`` and ``loop_dc`` at ss_cold.
   * - F11
     - minor
     - Integrator 2 swings to 1.8 VFS at Ts/2.
     - OTA2's output stage holds 0.28 to 1.52 V at every corner, and integrator 2 must stay
       inside it.
     - ``ota_swing`` (rows ``ota2_swing_low``, ``ota2_swing_high``); ``y2_range_*`` in the
       loop benches.
   * - F12
     - minor
     - A calibration at -20 C is 6.4% off at 105 C.
     - A pulse on rst_n repeats the calibration in 36 clocks.
     - Datasheet (pending).
   * - F13
     - minor
     - Without a register, the references follow the SR latches while a slow comparator
       decides.
     - Fixed by F1's flip-flops.
     - ``quant_decision``.
   * - F14
     - minor
     - Eight ladder units would give no taps at VCM +-0.05 V.
     - Seven units and eight taps.
     - ``quant_codes`` reads the six held gates of every code (row ``quant_refs``); LVS of the
       drawn quantizer in ``signoff/quantizer.toml``.
   * - F15
     - moderate
     - "Integrator RC error" was ambiguous and OTA bandwidth would dominate it.
     - Row 3 is the passive product R x C(code) on the kit devices.
     - ``cal`` measures R and C(code) of both integrators after calibration.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 36 29

   * - #
     - Failing case
     - Status
     - Covered by
   * - S1
     - DC tracking is judged without mismatch, so OTA1's random offset is never counted.
     - Still open and listed. OTA1's input offset measures 7.09 mV at 3 sigma (8 samples,
       sigma 2.3 mV at each corner) against 1.2 mV, with the pair sized with w and nf so the
       kit's mismatch sees its whole 30 um2. Chopping or a start-up offset trim is needed (see
       D4).
     - ``ota_offset`` (row ``ota1_offset``)
   * - S2
     - The DAC units' distributed capacitance adds loop delay that a lumped resistor hides.
     - Already handled. Every unit resistor is simulated as ten segments, each with the kit's
       poly-to-substrate capacitance at its ends, in every loop bench. The ideal loop with the
       units' 0.126 Ts added to the retimed half clock (0.63 Ts) gives 76.5 to 79.5 dB over
       RC -5% to +5% (``make design``), and the loop-design script predicts the loop from the
       integrators' measured responses.
     - ``loop_dc``, ``loop_sine``
   * - S3
     - A replica RC of 676 ns at the target makes the search truncate, not round.
     - Fixed. The timer's replica resistor puts its decision about half a code step above the
       target, and at ss_cold a part either side of the change to code 0 reads up to +2.4% (code
       1, RC x 1.011) and -3.2% (code 0, RC x 1.015).
     - ``cal`` (row ``rc_residual_code0``)
   * - S4
     - A tone at bin 3 or above leaves the third harmonic out of the measured band.
     - Fixed. The loop_sine tone is at bin 2 (12.5 kHz), so its third harmonic is at 37.5 kHz,
       in band.
     - ``loop_sine``

Review of the first landing
---------------------------

The first transistor loop was read again, with the changed plan, and its findings R1 to R12 and
the plan's own A1 to A6 are listed here the same way.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 32 24

   * - #
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - R1
     - serious
     - With c1 = 0.65 and c2 = 0.90 the ideal loop has a noise-transfer pole on the unit circle
       at 0.85 Ts, where the first loop ran (54.9 dB).
     - c1 = 0.40, c2 = 1.00. R2 = Rz = 250 kohm, five 1 um poly segments each, C2 one base bank
       (1.5625 pF at code 6) next to OTA2's output, and a 100 fF lead capacitor across Rz whose
       roll-off at 6.4 MHz the loop-design script carries.
     - ``ota_loop`` at three corners writes both integrators' AC responses, and the script
       predicts the loop from them over RC -5%, 0 and +5% (rows ``design_sqnr``,
       ``ota2_pm_dm``, ``ota2_peaking``); ``sine_tt`` with the prediction beside it in the
       README.
   * - R2
     - serious
     - OTA2 was judged with 60 fF of load, against about 210 fF from the quantizer.
     - ``ota_loop`` loads OTA2 with the quantizer itself, its clock held low, so the sampling
       switches track and the hold capacitors and held gates load y2 as in the loop's track
       phase. Kickback is in the loop benches only.
     - ``ota_pm_dm``, ``ota2_pm_dm``, ``ota2_peaking``
   * - R3
     - serious
     - A loop that limit-cycles with integrator 2 at both rails still read a good mean code.
     - The loop benches print both integrators' single-ended extremes. ``ota_swing`` measures
       OTA2's output range, and integrator 2 must stay inside 0.28 to 1.52 V. The in-band floor
       of the sine record lies within 3 dB of the script's prediction, so no substitution run
       was needed.
     - ``ota2_swing_low``, ``ota2_swing_high``, ``y2_range_low``, ``y2_range_high``,
       ``sine_y2_range_low``, ``sine_y2_range_high``
   * - R4
     - serious
     - The timer compared with the bench's VCM, so a 1% VCM error moved integrator 1 by 4%.
     - The timer compares with 3/4 of VREFP from four matched 30 kohm res_high_po units, which
       conduct only while hold is high. The new row found a second DC state of both OTAs under
       hold at ss_cold with VCM 0.909 V, mended in ``mekloop_ota`` and guarded by ``hold_cm``
       (see ``doc/failures.rst``).
     - ``cal`` at VCM 0.891 and 0.909 V with VREFP 1.26 and 1.14 V (row ``rc_residual_refs``);
       ``hold_cm``
   * - R5
     - serious
     - rc_residual judged separate bank instances, so a miswired code line passed.
     - The cal bench runs the whole modulator. After cal_done it stops the clock, ramps and
       then holds integrator 1, and takes both integrators' RC products from their own
       summing-node, input and output voltages.
     - ``rc_residual``, ``rc_residual_mismatch``, ``rc_residual_code0``, ``rc_residual_refs``
   * - R6
     - serious
     - A miswired reference matrix passed every quantizer row: the offset search clipped at its
       window edge, ref_errors was judged by no row, and quant_codes probed the matrix outputs.
     - A trip point outside the +-32 mV window prints no offset and a 32 mV threshold error.
       quant_codes reads the held gates that each comparator sees. The quantizer is drawn and
       its extracted netlist is simulated in every bench that holds it.
     - ``comp_window``, ``comp_threshold``, ``quant_refs``; LVS in
       ``signoff/quantizer.toml`` with the planted fault
       ``tests/faults/quantizer_ladder_taps.patch`` (two ladder taps swapped at the matrix)
   * - R7
     - serious
     - Devices copied with m shared one mismatch draw, and the kit's mismatch saw the area of
       one copy.
     - Matched devices are sized with w and nf, or written as separate instances. Every bank,
       the timer's included, is built from one 65.1 fF unit plate, each plate its own instance.
     - ``ota1_offset``, ``comp_offset_*``, ``rc_residual_mismatch``
   * - R8
     - serious
     - The in-band SQNDR let the three tone bins take their share of the noise with them,
       2.0 dB high for a flat floor in an 8-bin band.
     - The tone's bins carry the mean floor of the in-band bins two away from the tone.
     - ``tests/test_measure.py``, 400 synthetic records with a known floor at band_bin = 8
   * - R9
     - moderate
     - Power credited the sinking references as negative.
     - Power sums abs(V x I) of every source.
     - ``tests/test_measure.py`` and ``tests/test_post.py`` with a sinking source; ``power``
   * - R10
     - moderate
     - ``make demo`` printed its figures and exited with Error 1.
     - ``mekloop/demo.py`` prints the input, mean code, error, bank code and power in plain
       words, and exits 0 only when the loop converted.
     - ``tests/test_demo.py``; ``make demo``
   * - R11
     - moderate
     - The kit's standard-cell netlists carry no junction areas.
     - Each cell output in the schematics has its drain junction capacitance as a wire load,
       taken from the kit's cell layouts. The drawn quantizer's cells come from its extracted
       netlist.
     - The wire loads in ``spice/``, listed beside each cell
   * - R12
     - minor
     - Untrue lines in the README, ``doc/failures.rst``, this table and ``signoff/pending``.
     - The largest stable input is stated from the ideal loop, the rounding window as measured
       near code 0 and code 15, the Miller fault as changing both OTAs, the poly model as
       linear, F14 as the held gates and LVS, quant_decision at 1 uV from a trip point located
       to 0.6 uV, and ota1_offset with the area it drew.
     - The documents as committed
   * - A1
     - serious
     - Integrator 2's passive network alone lagged 0.25 to 0.32 Ts, and without a lead
       capacitor OTA2 kept only 19 to 25 degrees at the quantizer's load.
     - As R1. R2 and Rz are 1 um poly, C2 hangs on the driven side, and the lead capacitor
       Cf = 100 fF holds OTA2's feedback factor above a few MHz.
     - As R1
   * - A2
     - serious
     - c1 = 0.50 was checked at nominal RC only and fell to 67.5 dB at 0.9 Ts with RC 4.7% low.
     - c1 = 0.40, c2 = 1.00, and every coefficient check sweeps the RC error.
     - ``make design`` prints the ideal loop from 0.05 to 1.0 Ts at RC -5%, 0 and +5%, and its
       worst over the retimed delays of 0.5 to 0.75 Ts; ``design_sqnr``
   * - A3
     - serious
     - With c1 = 0.50 integrator 2 swung past OTA2's range.
     - c1 = 0.40 and OTA2's range measured at every corner.
     - As R3
   * - A4
     - serious
     - The DAC unit's mismatch is 0.059% with the kit's coefficient, not 0.035%.
     - The model owns row 1 with three fixed-seed unit sets a corner.
     - ``sndr``, ``sndr_stretch`` (pending, with the model)
   * - A5
     - serious
     - A faster OTA2 would put the total past the 150 uW stretch.
     - OTA2 runs at half of OTA1's current (scale 1), because the lighter network of R1 needs
       no more. The references are counted as abs(V x I).
     - ``power``, ``power_stretch``
   * - A6
     - moderate
     - Banks with unequal plate sizes left C2 and C1 off the timer's ratio by up to 1.3%.
     - Every bank, the timer's three base banks included, is a count of one unit plate.
     - ``rc_residual`` at three corners, ``rc_residual_mismatch``

Review of the drawn quantizer in the loop
-----------------------------------------

The drawn quantizer was read in the loop together with the model, the logic and the datasheet,
and the loop run was profiled clock by clock. Its findings D1 to D9 are listed here. Figures
marked "from the final CI run" are filled in once the work on the retiming flip-flop and the
bank has been merged and CI has run on the result.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 32 24

   * - #
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - D1
     - serious
     - With the trapezoidal rule a kit flip-flop (dfxtp_1) of the retiming latched the other
       state inside one long time step, so the loop's main rows had no passing CI figure
       (sine_tt 44.9 dB, dc_tracking 0.531 %FS). The cell's static slave has stack nodes that
       float when both series devices are off.
     - Every loop record runs gear integration at trtol 1 (``benches/loop_options.spice``, included by loop_dc.sp, loop_sine.sp, loop_overload.sp and cal.sp). The
       retiming flip-flop is the quantizer's own cell with no floating internal node, drawn and
       extracted with the quantizer.
     - ``sine_tt``, ``dc_tracking``, ``loop_retime``, ``sine_retime`` (figures from the final CI
       run); the quantizer stress deck as ``make stress``
   * - D2
     - serious
     - The locked corners paired high R and C with the cold corner and low with the hot one,
       while res_high_po's body rises 514 ppm/C. At the real extremes the search reached both
       ends of the bank and missed rc_residual_code0 (5.8%) and design_sqnr (67.2 dB).
     - The lock now has ss_cold with low R and C and ff_hot with high R and C. The bank has five
       bits and spans both corners and the crossings with a code to spare at each end, and the
       search still ends within 40 clocks.
     - ``rc_residual``, ``rc_residual_code0`` at both ends of the bank, ``cal_time`` at the new
       corners, ``make crossings`` (figures from the final CI run)
   * - D3
     - serious
     - R2 and Rz were 1 um poly against the replica's 2 um. The kit's width-specific
       res_high_po models differ by 1 to 2% a square over that range, which the generic model
       used in simulation does not show.
     - R2 and Rz are drawn at the replica's width, with OTA2's margin checked again.
     - ``rc_residual``, ``ota2_pm_dm``, ``design_sqnr`` (figures from the final CI run)
   * - D4
     - serious
     - OTA1's offset (sigma 2.3 mV) reaches the input doubled, because Rin equals the DAC's
       resistance, and dc_tracking runs without mismatch.
     - No circuit change in this phase. The datasheet and ``signoff/pending`` state the
       input-referred offset: sigma 0.77 %FS (4.6 mV) about a mean of +0.06 %FS at every
       corner, so about half of all dice (52%) miss row 2's 0.5 %FS. The DAC units' mismatch
       adds 0.02 %FS. A chopped first integrator is the next phase.
     - ``ota1_offset`` (pending); ``make offset``, 8 samples at tt, ss_cold and ff_hot
       (schematic, 2026-12-22); the datasheet's offset table
   * - D5
     - serious
     - A calibration holds at the temperature of its start-up. A part calibrated at -20 C and
       run at 105 C has every resistor 7.0% high (6.5% low the other way), on top of the
       rounding that the search leaves.
     - A model row moves every resistor of the loop by that drift, either way, with the
       capacitors and the bank code held. It reads 70.30 dB at worst (ss_cold, sample 1,
       calibrated cold and run hot), so no change of coefficients or recalibration is needed.
     - ``sndr_drift`` (model bench, 9 runs, 18 values from 70.30 to 75.33 dB, 2026-12-22;
       figure from the final CI run)
   * - D6
     - moderate
     - Every bench fed the references through 50 ohm, and nothing stated the source impedance
       and decoupling that the IP needs.
     - The datasheet states them from loop_dc runs with VREFP, VREFN, VQP and VQN through a
       stated impedance, with and without decoupling at the pins: at most 150 ohm each at DC
       (+0.081 %FS at 0.40 V against 50 ohm, +0.70 %FS at 1 kohm), set by the DAC's steady
       3.2 uA, and no decoupling needed (20 pF at each pin moved the 1 kohm run by 0.02 %FS).
     - ``make ref-impedance`` (``loop_ref`` in ``benches/records.toml``), recorded in
       ``doc/records.rst``
   * - D7
     - moderate
     - The y2 rows start at clock 52 and hide a 2.6 VFS start-up overload at 0.40 V, which
       recurs at every recalibration, and overload recovery was never measured.
     - The datasheet states the clocks from 16 clocks at 1.2 VFS back to 0.67 VFS: integrator 2
       is back in range within 14 to 28 clocks, the codes leave full scale within 16 to 19, and
       a 31-code sinc2 decimator is within 3 %FS after 33 to 47 (``mekloop/post.py``,
       ``mekloop.measure.decimator_settling``).
     - ``make overload`` (``benches/loop_overload.sp``), recorded in ``doc/records.rst``;
       ``tests/test_measure.py``, ``tests/test_post.py``
   * - D8
     - moderate
     - Row 5 ran at tt only, at one code per comparator.
     - The lock now runs the comp_offset rows at tt, ss_cold and ff_hot.
     - ``comp_offset_low``, ``comp_offset_mid``, ``comp_offset_high`` (figures from the final
       CI run)
   * - D9
     - minor
     - Wrong lines: the CMFB sense called 2 Mohm a side, 105 ns called the settling of the
       timer's threshold node, S1 at 7.19 mV against 7.09 in the pending list, mekloop_runit's
       header naming R2, and a power figure that did not say it leaves out the logic.
     - The sense is about 0.95 Mohm a side (``spice/mekloop_ota.spice``,
       ``doc/failures.rst``), S1 reads 7.09 mV, the runit header names the DAC and input
       resistors only, and the README and the datasheet say that the calibration logic's
       flip-flops run in Icarus behind d_cosim's ideal bridges and are not counted in power.
       The timer's comment on 105 ns is left for the timer's next change.
     - Reading
