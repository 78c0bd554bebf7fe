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
    clk, rst_n --> calibration logic <--> replica RC timer --> bank code b4..b0 --> C1, C2 banks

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
   * - Source resistance of VREFP, VREFN, VQP and VQN, each, at DC
     -
     -
     - 150
     - ohm
   * - Decoupling at the reference pins
     -
     - none needed
     -
     -

The signoff corners are tt (1.8 V, 27 C), ss_cold (slow devices, 1.71 V, -20 C, low R and C)
and ff_hot (fast devices, 1.89 V, 105 C, high R and C). res_high_po's body rises about 514 ppm/C,
so R and C are lowest together in the cold and highest together in the heat, and these two corners
bracket the RC spread that calibration must cover. The crossings that these leave out are run
outside CI and recorded in ``doc/crossings.rst``. Calibration was run with VCM at 0.891 and
0.909 V and VREFP at 1.14 and 1.26 V (row rc_residual_refs).

The references carry steady currents whatever the code: VREFP sources about 3.2 uA into the DAC,
VREFN sinks as much, and the ladder draws 4.0 uA from VQP into VQN. A source resistance lowers
VREFP and raises VREFN by that current, which narrows the DAC's full scale and shows as a gain
error. At 150 ohm on each reference the mean code at 0.40 V moved by +0.081 %FS against 50 ohm
at tt and +0.098 %FS at ss_cold, about a fifth of dc_tracking's 0.5 %FS, and at 1 kohm by
+0.70 %FS at tt, past it. Decoupling neither relaxes this nor is needed: at 1 kohm the runs with
and without 20 pF at each pin agreed within 0.02 %FS. These are ``make ref-impedance`` runs of
2026-12-22 on the schematic with the extracted quantizer, listed in ``doc/records.rst``. They
were run before the 5-bit bank and have not been run since.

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
     - loop model at tt with the blocks' measured values (``make model-records`` of 2026-12-21,
       before the 5-bit bank); the ideal loop (``make design``) holds integrator 2 inside 0.28
       to 1.52 V at delays of 0.63 to 0.75 Ts and RC -5% to +5%; the sine was not swept on the
       model
   * - SQNDR of the transistor loop, -3 dBFS at 12.5 kHz
     - 71.32 dB at tt, no thermal noise
     - schematic with the extracted quantizer, ``loop_sine`` with gear integration at trtol 1
       (row sine_tt), the CI run of 2026-12-23 at 04a220e
   * - Peak SNDR, dynamic range
     - 72.0 dB; SNDR above 0 dB from -75 dBFS, so about 75 dB
     - loop model at tt, level sweep in 5 dB steps (``make model-records`` of 2026-12-21, before
       the 5-bit bank); thermal noise is an estimate from .noise
   * - DC error over +-0.41 V
     - 0.039 %FS at most
     - loop model at tt, 2048-clock sinc2 means (``make model-records`` of 2026-12-21, before the
       5-bit bank); the transistor loop's rows dc_tracking and model_agreement are below
   * - Input resistance
     - 100 kohm a side into the virtual ground at the design value; 83.0 to 119.9 kohm over
       the corners and samples
     - schematic: three 300 kohm res_high_po units in parallel a side; the model bench's
       passives deck (``gin_p_s``) in the CI run of 2026-12-23 at 04a220e, 9 runs
   * - Loop filter
     - c1 = 0.40, c2 = 1.00, k = 0.5
     - design, ``model/loop_design.py``
   * - Loop delay
     - Ts/2 from the retiming, plus 0.13 Ts in the DAC units
     - design
   * - Overload recovery
     - after 16 clocks at +-1.2 VFS and a return to +-0.67 VFS, integrator 2 back in range within
       14 to 28 clocks and the codes off full scale within 16 to 19; a 31-code sinc2
       decimator within 3 %FS of the input 33 to 47 clocks after the return
     - schematic with the extracted quantizer, ``make overload`` at tt, ss_cold and ff_hot,
       both signs, 2026-12-22, before the 5-bit bank; definitions and figures in
       ``doc/records.rst``
   * - Output timing
     - d0 to d2 change after the falling edge of clk; sample them on the rising edge
     - extracted quantizer, bench ``quant_decision`` in ``signoff/quantizer.toml``
   * - Calibration time
     - 33 clocks from rst_n rising to cal_done (at most 33 by the logic)
     - schematic, bench ``cal`` (row cal_time, 32.96 clocks at every corner), the CI run of
       2026-12-23 at 04a220e; RTL, bench ``logic_bench``
   * - Input-referred offset, untrimmed
     - sigma 0.77 %FS (4.6 mV) about a mean of +0.06 %FS at every corner, so about half of
       all dice (52%) exceed the 0.5 %FS of dc_tracking; without mismatch the loop meets it
     - schematic, bench ``ota_offset``, 8 samples at each of tt, ss_cold and ff_hot
       (``make offset``, 2026-12-22): twice OTA1's offset, because Rin equals the DAC's
       resistance, with 0.02 %FS from the DAC units' mismatch; listed in ``signoff/pending``.
       The CI run's 8 samples at tt give a sigma of 0.88 %FS about +0.25 %FS (table below)
   * - SNDR after a temperature change without recalibration
     - 71.29 dB at worst, -3 dBFS
     - loop model: every resistor moved by res_high_po's drift from -20 to 105 C either way
       (x 1.070, x 0.935), capacitors and bank code held, 9 runs of the model bench in the CI
       run of 2026-12-23 at 04a220e (ff_hot, sample 3, calibrated cold and run hot); row
       sndr_drift judges the runs at tt, 71.75 dB at worst

Rows and figures
----------------

Min and Max are the least and greatest value of each row over the corners, inputs and mismatch
samples it was run at, and Typ is the median at tt. For a comparator offset row the value is the
sigma of its 30 samples, and for ota1_offset Min and Max are the samples' mean minus and plus
three sigma. For dc_tracking the mean code is a 128-clock mean with triangular weights (a sinc2
decimator of two 64-clock boxcars), window from clock 44, against vin/VFS. The loop rows run the
whole modulator on transistors, with the calibration logic in Icarus through d_cosim.

.. include:: datasheet_tables.rst

The power table counts each source as the magnitude of its voltage times its current, so the
references that sink current (VREFN and VQN) count as positive. The bias current is drawn from
vdd and is part of the vdd figure. The calibration logic runs in Icarus behind d_cosim's ideal
bridges, so its flip-flops draw nothing in the simulation and are not in the figure. The kit
buffers on its outputs are.

The offset table refers OTA1's offset samples to the modulator's input. At DC the integrator's
summing nodes sit apart by OTA1's offset, and the input and DAC resistors, equal in value, share
that voltage, so the mean code moves by twice the offset over VFS. For example, OTA1's sigma of
2.3 mV gives 4.6 mV, 0.77 %FS, at the input. The DAC units' mismatch of 0.06% a unit adds
0.02 %FS, and the input resistors' mismatch changes the gain only.

Calibration and temperature
---------------------------

The bank code is set once, at the end of each calibration, and holds until the next. Because
res_high_po drifts and the MIM capacitors do not, a part calibrated at -20 C and run at 105 C has
every resistor about 7.0% high on top of the rounding that the search leaves, and one calibrated
hot and run cold about 6.5% low. The loop model holds 68 dB over both (71.29 dB at worst over
the three corners), so no recalibration is needed for SNDR. Row rc_residual does not hold across
such a change, because it judges the RC at the temperature of calibration. A pulse on rst_n repeats the
calibration, and cal_done rises again 33 clocks after its release. The integrators are held
meanwhile and released at cal_done with the input applied, so the loop then recovers as from an
overload (see Overload recovery above) before its codes can be used.

Plots
-----

The model's plots come from ``make model-records`` (``model/records.py``): the blocks of one
``model`` run at tt without mismatch, then long records on the model, run on 2026-12-21. These
records were run before the 5-bit bank and R2 = 125 kohm, and have not been run since.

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
computed from the 4-bit bank's plate counts of that run (18 + code plates, 24 at the design
value). The transistor figures at the corners of the 5-bit bank are the rows rc_residual,
rc_residual_code0 and rc_residual_code31 above, and the RTL's search is checked over the whole
range by ``logic_bench``.

.. image:: plots/model_sndr_rc.png
   :alt: SNDR against RC spread

SNDR on the model at tt against the RC spread, with the code held at 6 and after the search.

.. image:: plots/loop_sine_tt.png
   :alt: transistor loop spectrum

The transistor loop's 1024-clock record at tt with gear integration, 71.32 dB, in the CI run of
2026-12-23 at 04a220e (``tools/plot_spectrum.py`` on that run's bitstream).

.. image:: plots/quantizer_layout.png
   :alt: quantizer layout

The quantizer core as drawn by ``layout/mekloop_quantizer.py`` (picture by
``layout/plot_quantizer.py``).
