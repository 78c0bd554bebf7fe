Crossings
=========

The three sign-off corners bracket the RC spread: ss_cold pairs slow devices at 1.71 V and -20 C
with low R and C, the lowest RC, and ff_hot pairs fast devices at 1.89 V and 105 C with high R
and C, the highest. The five crossings below take the pairings that these corners leave out, and
each block's shortest bench runs there once, outside CI, through ``make crossings``
(``benches/crossings.toml`` and ``benches/crossings_quantizer.toml``, corners in
``benches/crossing_corners.toml``). Its three ``signoff sim`` lines were run by hand with
``-j 2`` or ``-j 1``, never more than two simulations at a time. The runs have no mismatch
samples. Every figure is from the schematic with estimated wire loads, except the quantizer,
which is simulated from its extracted layout. The runs were made on 2026-12-22 on the branch
that brought the 5-bit bank, integrator 2 at 125 kohm of 2 um poly and the clock gate.

.. list-table::
   :header-rows: 1
   :widths: 20 12 8 8 20

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - R and C
   * - ss_cold_highrc
     - slow
     - 1.71 V
     - -20 C
     - high
   * - ff_hot_lowrc
     - fast
     - 1.89 V
     - 105 C
     - low
   * - ss_hot_highrc
     - slow
     - 1.71 V
     - 105 C
     - high
   * - ff_cold_lowrc
     - fast
     - 1.89 V
     - -20 C
     - low
   * - ff_hot_lowv
     - fast
     - 1.71 V
     - 105 C
     - typical

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 22 12 22 22 12

   * - Row
     - Limit
     - Worst at the crossings
     - Where
     - State
   * - ota_gain
     - >= 55 dB
     - 54.85 dB
     - ff_hot_lowrc, OTA1
     - missed, listed
   * - ota_pm_dm, ota2_pm_dm
     - >= 50 / 55 deg
     - 56.3 deg
     - ff_hot_lowrc, OTA2
     - met
   * - ota_pm_cm
     - >= 50 deg
     - 58.8 deg
     - ff_hot_lowrc, OTA2
     - met
   * - ota2_peaking
     - <= 1 dB
     - 0.64 dB
     - ff_hot_lowrc
     - met
   * - design_sqnr
     - >= 72 dB
     - 72.76 dB
     - ss_hot_highrc, RC -5%
     - met
   * - hold_cm
     - <= 10 mV
     - 3.35 mV
     - ss_cold_highrc, ref_skew = 1
     - met
   * - startup
     - <= 6 us
     - 2.57 us
     - ss_cold_highrc
     - met
   * - rc_residual
     - <= 5 %
     - 1.21 %
     - ff_cold_lowrc, integrator 2, code 28
     - met
   * - rc_residual_refs
     - <= 5 %
     - 1.26 %
     - ff_cold_lowrc, ref_skew = -1, code 28
     - met
   * - rc_residual_code0, rc_residual_code31 (rc_scale 1.094, 1.099, 0.956 and 0.961)
     - <= 5 %
     - 2.59 %
     - ss_cold_highrc, rc_scale = 1.094, code 2
     - met
   * - cal_time
     - <= 40 clocks
     - 32.96
     - every crossing
     - met
   * - dac_ron, dac_ron_vrefn
     - <= 300 ohm
     - 219 / 212 ohm
     - ss_hot_highrc
     - met
   * - quant_onehot, quant_refs
     - 0
     - 0
     - every crossing
     - met
   * - quant_decision (extracted)
     - <= 78.125 ns
     - 34.2 ns
     - ss_cold_highrc
     - met

Calibration picks code 5 at ss_cold_highrc, 24 at ff_hot_lowrc, 3 at ss_hot_highrc, 28 at
ff_cold_lowrc and 11 at ff_hot_lowv, against 28 at ss_cold, 13 at tt and 3 at ff_hot. The
crossings that share the RC of a sign-off corner land on its code (ff_cold_lowrc on ss_cold's,
ss_hot_highrc on ff_hot's), so three codes stay spare at each end of the 5-bit bank. The cal
runs were repeated after the bench's ramp was moved with cal_done (``doc/failures.rst``,
Calibration): in the first runs integrator 2 reached OTA2's rails inside the level window at
ss_cold_highrc and read 4.79% with ref_skew = -1.

``ota_loop`` holds the code nearest to the one that calibration picks at the corner (24 at
ff_hot_lowrc, 27 at ff_cold_lowrc, 11 at ff_hot_lowv, 5 at ss_cold_highrc and 3 at
ss_hot_highrc), so the loop prediction moves each integrator by 1.1% at most. OTA1 misses its
gain at ff_hot_lowrc by 0.15 dB. It drives R2, which is 125 kohm since integrator 2 runs at half
the impedance of the first design. At ff_hot_lowv, the one crossing that this run shares with the
run of 2026-12-21, OTA1 read 60.5 dB against 250 kohm then and 56.0 dB now. The miss is listed in
``signoff/pending`` (key ``crossings-ota1-gain``), because OTA1's output stage is the mend and
its cell is not part of this change.

Loop
----

``loop_dc`` runs the whole modulator at vin = 0.40 V, the largest input of the DC rows, at each
crossing. The loop converts at all five, with no retiming error.

.. list-table::
   :header-rows: 1
   :widths: 18 10 12 12 18 12

   * - Crossing
     - Code
     - dc_tracking
     - Power
     - Integrator 2, from clock 52
     - loop_retime
   * - ss_cold_highrc
     - 5
     - 0.016 %FS
     - 120.2 uW
     - 0.388 to 1.411 V
     - 0
   * - ff_hot_lowrc
     - 24
     - 0.016 %FS
     - 147.8 uW
     - 0.380 to 1.412 V
     - 0
   * - ss_hot_highrc
     - 3
     - 0.065 %FS
     - 122.3 uW
     - 0.183 to 1.643 V
     - 0
   * - ff_cold_lowrc
     - 28
     - 0.065 %FS
     - 141.8 uW
     - 0.416 to 1.386 V
     - 0
   * - ff_hot_lowv
     - 11
     - 0.033 %FS
     - 129.3 uW
     - 0.347 to 1.438 V
     - 0

The model's mean code agrees with the transistors' within 0.098 %FS at every crossing.

At ss_hot_highrc integrator 2 leaves OTA2's range of 0.28 to 1.52 V. A 14 us copy of the run
that writes both integrators clock by clock shows a start-up overload, not a steady state: from
cal_done (clock 35) integrator 2 rails at 1.69 and 0.14 V for about four clocks, swings back, and rails
again at 1.64 and 0.21 V around clocks 50 to 53, inside the row's window; from clock 58 on it
stays within 0.41 to 1.41 V. The first design's network (250 kohm of 1 um poly, one bank, 100 fF
across Rz), run with the same bank and logic in a scratch copy, read 0.317 to 1.470 V there, and
the present network with OTA2 at twice its current (scale 2, in a scratch copy) still read 0.164
to 1.628 V, so OTA2's output current is not the cause. At the sign-off corners the same input stays within 0.342 to 1.439 V (ff_hot),
0.386 to 1.406 V (tt) and 0.413 to 1.405 V (ss_cold). The miss is listed in ``signoff/pending``
(key ``crossings-y2-startup``) with the start-up overload of review finding D7.
