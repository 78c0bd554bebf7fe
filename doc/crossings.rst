Crossings
=========

The three sign-off corners pair slow devices with high R and C in the cold and fast devices with
low R and C in the heat. The five crossings below take the other pairings, and each block's
shortest bench runs there once, outside CI, through ``make crossings``
(``benches/crossings.toml`` and ``benches/crossings_quantizer.toml``, corners in
``benches/crossing_corners.toml``). The runs have no mismatch samples. Every figure is from the
schematic with estimated wire loads, except the quantizer, which is simulated from its
extracted layout. The run was made on 2026-12-21 at the commit that added this file's first
version.

.. list-table::
   :header-rows: 1
   :widths: 20 12 8 8 20

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - R and C
   * - ss_hot_lowv
     - slow
     - 1.71 V
     - 105 C
     - typical
   * - ff_cold_highv
     - fast
     - 1.89 V
     - -20 C
     - typical
   * - ff_hot_lowv
     - fast
     - 1.71 V
     - 105 C
     - typical
   * - ss_cold_lowrc
     - slow
     - 1.71 V
     - -20 C
     - low
   * - ff_hot_highrc
     - fast
     - 1.89 V
     - 105 C
     - high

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
     - 60.5 dB
     - ff_hot_lowv, OTA1
     - met
   * - ota_pm_dm, ota2_pm_dm
     - >= 50 / 55 deg
     - 60.2 deg
     - ss_cold_lowrc, OTA2
     - met
   * - ota_pm_cm
     - >= 50 deg
     - 60.9 deg
     - ss_cold_lowrc, OTA2
     - met
   * - ota2_peaking
     - <= 1 dB
     - 0.32 dB
     - ss_cold_lowrc
     - met
   * - design_sqnr
     - >= 72 dB
     - 74.7 dB at four crossings; 67.2 dB at ff_hot_highrc
     - ss_cold_lowrc, RC +5%; ff_hot_highrc, RC -5%
     - missed at ff_hot_highrc
   * - hold_cm
     - <= 10 mV
     - 3.36 mV
     - ss_cold_lowrc, ref_skew = 1
     - met
   * - startup
     - <= 6 us
     - 2.39 us
     - ss_cold_lowrc
     - met
   * - rc_residual
     - <= 5 %
     - 4.18 %
     - ff_hot_highrc, integrator 2, code 0
     - met
   * - rc_residual_refs
     - <= 5 %
     - 4.17 %
     - ff_hot_highrc, ref_skew = -1, code 0
     - met
   * - rc_residual_code0
     - <= 5 %
     - 5.79 %
     - ff_hot_highrc, rc_scale = 1.015, code 0
     - missed
   * - cal_time
     - <= 40 clocks
     - 34.96
     - every crossing
     - met
   * - dac_ron, dac_ron_vrefn
     - <= 300 ohm
     - 219 / 212 ohm
     - ss_hot_lowv
     - met
   * - quant_onehot, quant_refs
     - 0
     - 0
     - every crossing
     - met
   * - quant_decision (extracted)
     - <= 78.125 ns
     - 34.4 ns
     - ss_cold_lowrc
     - met

Calibration picks code 5 at ss_hot_lowv and ff_hot_lowv, 7 at ff_cold_highv, 15 at
ss_cold_lowrc and 0 at ff_hot_highrc. The last two are the ends of the bank. At ff_hot_highrc
the passives at code 6 are 42% above the target and code 0 leaves integrator 2 4.2% high, so a
part with 1.1% or 1.5% more RC than that corner (rc_scale 1.011 and 1.015) reads 5.4% and 5.8%.
The bank spans 0.75 to 1.375 of its code-6 value, and fast devices with high R and C at 105 C
need slightly more than that. This is listed in ``signoff/pending`` (key ``crossings-bank-span``)
as a change of the bank for the next phase.

The loop prediction of ``ota_loop`` holds the bench's code 6 and moves each integrator by its
passive RC error to the error that calibration leaves. At ff_hot_highrc that is a move of 1.4
times, the largest of any corner, and the prediction gives 67.2, 71.7 and 75.0 dB at RC -5%, 0
and +5%. Calibration leaves +3.7% to +4.2% there, where the prediction is near 75 dB, but the
row asks for the whole range and misses. It is listed with the bank span.

Loop
----

``loop_dc`` runs the whole modulator at vin = 0.40 V, the largest input of the DC rows, at each
crossing. The loop converts at all five, with no retiming error and integrator 2 inside OTA2's
range.

.. list-table::
   :header-rows: 1
   :widths: 18 10 12 12 18 12

   * - Crossing
     - Code
     - dc_tracking
     - Power
     - Integrator 2, from clock 52
     - loop_retime
   * - ss_hot_lowv
     - 5
     - 0.049 %FS
     - 124.2 uW
     - 0.338 to 1.439 V
     - 0
   * - ff_cold_highv
     - 7
     - 0.000 %FS
     - 139.7 uW
     - 0.360 to 1.419 V
     - 0
   * - ff_hot_lowv
     - 5
     - 0.033 %FS
     - 128.2 uW
     - 0.332 to 1.436 V
     - 0
   * - ss_cold_lowrc
     - 15
     - 0.081 %FS
     - 124.4 uW
     - 0.394 to 1.409 V
     - 0
   * - ff_hot_highrc
     - 0
     - 0.049 %FS
     - 141.2 uW
     - 0.334 to 1.430 V
     - 0
