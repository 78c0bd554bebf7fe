mekloop datasheet
=================

mekloop is a second-order continuous-time delta-sigma modulator on SKY130 at 1.8 V. It converts a
differential voltage around VCM into a 2-bit thermometer code at 6.4 MHz for a 50 kHz band
(OSR 64), for processor power telemetry. It calibrates its integrator RC at every start-up, and it
compensates its excess loop delay by switching the quantizer's reference taps, with no summing
amplifier.

Figures below name their source: the schematic with estimated wire loads (the quantizer from its
extracted layout wherever it appears), the extracted layout alone, the Python model, or the RTL.
Each table names the run that made it. A row that is not met is listed in ``signoff/pending`` with
its reason, and a figure with no entry was not measured.

Block diagram
-------------

::

                Rin = 3 units      R2      Rz + C2 bank (Cf across Rz)
    inp/inn ---/\/\--+--[OTA1]--/\/\--+--[OTA2]-- y2 --> 3 comparators, SR latches
                     |  C1 bank       |                  flip-flops on the falling edge --> d0 d1 d2
            DAC, 3 units a side <----------- d0 d1 d2    one-hot decoder, 24-TG matrix, 7-unit ladder
    clk, rst_n --> calibration logic <--> replica RC timer --> bank code b3..b0 --> C1, C2 banks

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 50

   * - Pin
     - Direction
     - Domain
     - Description
   * - vdd, vss
     - supply
     -
     - 1.71 to 1.89 V
   * - inp, inn
     - in
     - analog
     - differential input around VCM, full scale VFS = 0.6 V differential
   * - clk
     - in
     - vdd
     - 6.4 MHz, 50% duty
   * - rst_n
     - in
     - vdd
     - active low, asynchronous; calibration starts after its release
   * - vrefp, vrefn
     - in
     - analog
     - DAC references, 1.2 V and 0.6 V
   * - vcm
     - in
     - analog
     - common mode, 0.9 V
   * - vqp, vqn
     - in
     - analog
     - quantizer ladder ends, 1.25 V and 0.55 V
   * - ibias
     - in
     - analog
     - 5 uA sunk into a diode-connected NMOS
   * - d0, d1, d2
     - out
     - vdd
     - thermometer code, changes after each falling clock edge and holds for one clock
   * - cal_done
     - out
     - vdd
     - high once the bank code is final and the integrators run

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 10

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.71
     - 1.80
     - 1.89
     - V
   * - Junction temperature
     - -20
     - 27
     - 105
     - C
   * - Clock frequency
     -
     - 6.4
     -
     - MHz
   * - VREFP, VREFN
     -
     - 1.2, 0.6
     -
     - V
   * - VCM
     - 0.891
     - 0.9
     - 0.909
     - V
   * - Bias current into ibias
     -
     - 5
     -
     - uA

The signoff corners are tt (1.8 V, 27 C), ss_cold (slow devices, 1.71 V, -20 C, high R and C)
and ff_hot (fast devices, 1.89 V, 105 C, low R and C). The crossings that these leave out are run
outside CI and recorded in ``doc/crossings.rst``. Calibration was run with VCM at 0.891 and
0.909 V and VREFP at 1.14 and 1.26 V (row rc_residual_refs).

Signal and timing
-----------------

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Item
     - Value
     - Source
   * - Full scale
     - 0.6 V differential
     - design: DAC levels +-VFS and +-VFS/3
   * - Largest stable input
     - 0.475 V DC (0.79 VFS) on the model; a -1.5 dBFS sine and 0.84 VFS DC on the ideal loop
     - loop model at tt with the blocks' measured values (``make model-records``); the ideal
       loop (``make design``) holds integrator 2 inside 0.28 to 1.52 V at delays of 0.63 to
       0.75 Ts and RC -5% to +5%; the sine was not swept on the model
   * - SQNDR of the transistor loop, -3 dBFS at 12.5 kHz
     - 72.67 dB at tt, no thermal noise
     - schematic with the extracted quantizer, ``loop_sine`` with gear integration at trtol 1,
       outside CI (``signoff sim`` of 2026-12-21, evening); CI's record at xtrtol 2 reads
       44.9 dB with five flip-flop upsets of the simulator (row sine_tt, pending)
   * - Peak SNDR, dynamic range
     - 72.0 dB; SNDR above 0 dB from -75 dBFS, so about 75 dB
     - loop model at tt, level sweep in 5 dB steps (``make model-records``); thermal noise is
       an estimate from .noise
   * - DC error over +-0.41 V
     - 0.039 %FS at most
     - loop model at tt, 2048-clock sinc2 means; the transistor loop's rows dc_tracking and
       model_agreement are below
   * - Input resistance
     - 100 kohm a side into the virtual ground at the design value; 89.7 to 110.9 kohm over
       the corners and samples
     - schematic: three 300 kohm res_high_po units in parallel a side; the model bench's
       passives deck (``gin_p_s``) in the CI run of 2026-12-21, evening, 9 runs
   * - Loop filter
     - c1 = 0.40, c2 = 1.00, k = 0.5
     - design, ``model/loop_design.py``
   * - Loop delay
     - Ts/2 from the retiming, plus 0.13 Ts in the DAC units
     - design
   * - Output timing
     - d0 to d2 change after the falling edge of clk; sample them on the rising edge
     - extracted quantizer, bench ``quant_decision`` in ``signoff/quantizer.toml``
   * - Calibration time
     - 35 clocks from rst_n rising to cal_done (at most 36 by the logic)
     - schematic, bench ``cal``; RTL, bench ``logic_bench``
   * - Input-referred offset from OTA1
     - sigma about 4.6 mV (twice OTA1's 2.3 mV, noise gain 2), untrimmed
     - schematic, bench ``ota_offset``, 8 samples; listed in ``signoff/pending``

Rows and figures
----------------

Min and Max are the least and greatest value of each row over the corners, inputs and mismatch
samples it was run at, and Typ is the median at tt. For a comparator offset row the value is the
sigma of its 30 samples, and for ota1_offset Min and Max are the samples' mean minus and plus
three sigma. The loop rows run the whole modulator on transistors, with the
calibration logic in Icarus through d_cosim.

.. include:: datasheet_tables.rst

The power table counts each source as the magnitude of its voltage times its current, so the
references that sink current (VREFN and VQN) count as positive. The bias current is drawn from
vdd and is part of the vdd figure.

Plots
-----

The model's plots come from ``make model-records`` (``model/records.py``): the blocks of one
``model`` run at tt without mismatch, then long records on the model, run on 2026-12-21.

.. image:: plots/model_spectrum.png
   :alt: model spectrum

A -3 dBFS tone over 65536 clocks on the model at tt, 73.9 dB SNDR in 50 kHz.

.. image:: plots/model_sndr_level.png
   :alt: SNDR against input level

SNDR against input level on the model at tt, -80 to 0 dBFS in 5 dB steps. The peak is 72.0 dB
and the SNDR stays above 0 dB down to -75 dBFS.

.. image:: plots/model_dc_transfer.png
   :alt: DC transfer error

The mean code against a DC input on the model at tt, as 2048-clock sinc2 means, minus the input.
The model does not clip, so inputs beyond 0.475 V, where integrator 2 leaves its range, are not
a transfer the circuit has: the largest stable input is given under Signal and timing.

.. image:: plots/model_cal_code.png
   :alt: calibration code against RC spread

The bank code that the rounding search picks against the RC spread, and the RC error left, as
computed from the bank's plate counts (18 + code plates, 24 at the design value). The
transistor figures at the corners are the rows rc_residual and rc_residual_code0 above, and the
RTL's search is checked over the whole range by ``logic_bench``.

.. image:: plots/model_sndr_rc.png
   :alt: SNDR against RC spread

SNDR on the model at tt against the RC spread, with the code held at 6 and after the search.

.. image:: plots/loop_sine_tt.png
   :alt: transistor loop spectrum

The transistor loop's 1024-clock record at tt with gear integration, outside CI, 72.67 dB
(``tools/plot_spectrum.py`` on that run's bitstream).

.. image:: plots/quantizer_layout.png
   :alt: quantizer layout

The quantizer core as drawn by ``layout/mekloop_quantizer.py`` (picture by
``layout/plot_quantizer.py``).
