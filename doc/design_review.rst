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
     - ``quant_decision`` prints the decision time at 1 uV and 400 mV overdrive and counts code
       changes away from a falling edge (row ``quant_decision``); ``sine_tt``.
   * - F2
     - serious
     - c1 = 0.540, c2 = 1.405 were matched at one delay and lose 10 dB at small delays.
     - c1 = 0.65, c2 = 0.90 from R1 C1 = Ts, R2 C2 = Ts/0.65 and Rz/R2 = 0.9 (nine of the ten
       segments of a unit resistor).
     - ``make design`` (``model/loop_design.py``) computes c1 and c2 from the component values
       and the ideal loop's SQNR at 0.03 Ts and 0.5 Ts; ``tests/test_loop_design.py``.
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
     - Each unit is ten W = 2 um, L = 183.6 um segments, 3672 um2 in all (0.034% with
       0.0206/sqrt(W L)).
     - The sizes in ``spice/mekloop_runit.spice``. The SNDR check over unit sets comes with the
       model (pending).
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
     - OTA2's output stage is sized for 0.36 to 1.44 V.
     - ``ota_loop`` prints the swing.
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
     - ``quant_codes`` checks the six reference voltages of every code; LVS once drawn.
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
     - Still open and listed. OTA1's input offset measures 9.65 mV at 3 sigma (8 samples)
       against 1.2 mV, because the kit's pfet_01v8_lvt matches to 10.9 mV um. An NMOS pair or
       chopping is needed.
     - ``ota_offset`` (row ``ota1_offset``)
   * - S2
     - The DAC units' distributed capacitance adds loop delay that a lumped resistor hides.
     - Already handled. Every unit resistor is simulated as ten segments, each with the kit's
       poly-to-substrate capacitance at its ends, in every loop bench. The ideal loop with the
       units' 0.126 Ts added still gives 82.0 dB. The loop as built has more delay than that
       from integrator 2 (see ``doc/failures.rst``).
     - ``loop_dc``, ``loop_sine``
   * - S3
     - A replica RC of 676 ns at the target makes the search truncate, not round.
     - Fixed. The timer's capacitor puts its threshold about half a code step above the target,
       and a part either side of the change to code 0 reads +1.8% and -2.9%.
     - ``cal`` (row ``rc_residual_code0``)
   * - S4
     - A tone at bin 3 or above leaves the third harmonic out of the measured band.
     - Fixed. The loop_sine tone is at bin 2 (12.5 kHz), so its third harmonic is at 37.5 kHz,
       in band.
     - ``loop_sine``
