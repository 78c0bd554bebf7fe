Transistor records outside CI
=============================

These records run the whole modulator on transistors as ``loop_dc`` does: the quantizer from its
extracted layout, the calibration logic in Icarus through d_cosim, gear integration at trtol 1.
They are make targets, configured in ``benches/records.toml`` and summarised by
``mekloop/records.py``, and CI does not run them. The figures below were taken on 2026-12-22
with the kit flip-flops in the quantizer's retiming and the four-bit bank, so they are first
figures that must be taken again once the quantizer's own flip-flop and the five-bit bank are in.

Reference source impedance
--------------------------

The DAC draws a steady current from its references. Whatever the code, three units sit at VREFP
and three at VREFN, each with about 0.3 V across its 300 kohm, so VREFP sources about 3.2 uA
and VREFN sinks as much. The ladder draws 4.0 uA from VQP into VQN. A source resistance R then
lowers VREFP and raises VREFN by 3.2 uA x R, which narrows the DAC's full scale by 6.4 uA x R and
shows as a gain error: the mean code rises by the input's share of full scale times 6.4 uA x R
over 0.6 V. At 0.40 V and 1 kohm that is 0.71 %FS. The ladder's drops narrow its span by
8.0 uA x R, which scales the six thresholds towards VCM, and the loop shapes such threshold
errors as it shapes comparator offsets.

``make ref-impedance`` runs ``loop_ref``, which is ``benches/loop_dc.sp`` with the 50 ohm of
VREFP, VREFN, VQP and VQN in ``benches/loop_bench.spice`` replaced by R and, where stated, a
capacitor from each pin to vss. VCM keeps its 50 ohm. Each run takes dc_tracking's 128-clock
window at vin = 0.40 V, where a reference error weighs most among the rows' inputs, and the mean
drop of each pin over the same window.

.. list-table:: Reference impedance at vin = 0.40 V (schematic with the extracted quantizer, 2026-12-22)
   :header-rows: 1
   :widths: 10 10 10 14 16 14 14

   * - Corner
     - R (ohm)
     - C (pF)
     - dc_tracking (%FS)
     - Mean code against 50 ohm (%FS)
     - VREFP drop (mV)
     - VQP drop (mV)
   * - tt
     - 50
     - none
     - 0.0488
     - 0
     - 0.165
     - 0.200
   * - tt
     - 150
     - none
     - 0.0326
     - +0.081
     - 0.503
     - 0.602
   * - tt
     - 1000
     - none
     - 0.651
     - +0.700
     - 3.219
     - 3.964
   * - tt
     - 1000
     - 20
     - 0.667
     - +0.716
     - 3.251
     - 3.963
   * - ss_cold
     - 50
     - none
     - 0.0326
     - 0
     - 0.194
     - 0.244
   * - ss_cold
     - 150
     - none
     - 0.130
     - +0.098
     - 0.584
     - 0.730
   * - ff_hot
     - 50
     - none
     - 0.0163
     - 0
     - 0.138
     - 0.166
   * - ff_hot
     - 150
     - none
     - 0.0163
     - 0
     - 0.416
     - 0.497

Every run calibrated at clock 37, to code 6 at tt, 15 at ss_cold and 0 at ff_hot, and no clock
of any window had a retimed code that its latches did not hold. The 128-clock triangle leaves up
to about 0.07 %FS of quantization residue, so a change below that is not resolved. From 50 to
150 ohm the mean code moved by +0.081 %FS at tt and +0.098 %FS at ss_cold, against +0.075 and
+0.087 computed from the pins' drops, and at ff_hot, where the drops are smallest (+0.062
computed), not at all.

The IP therefore needs VREFP, VREFN, VQP and VQN each from a source of at most 150 ohm at DC,
which keeps the references' own share of the DC error near 0.1 %FS at 0.40 V (0.16 %FS at full
scale), a fifth of dc_tracking's 0.5 %FS. Decoupling does not relax this, because the drop comes
from the steady current. It is not needed either: at 1 kohm the runs with and without 20 pF at
each pin agree within 0.02 %FS, inside the triangle's residue, so the DAC's and the ladder's
switching charge does not show in the mean code even through 1 kohm.

Overload recovery
-----------------

``make overload`` runs ``benches/loop_overload.sp``. The input sits at vin through start-up and
calibration, steps to 1.2 VFS (0.72 V) of the same sign at clock 52 for 16 clocks, and returns to
vin at clock 68, with 10 ns edges through 50 ohm a side. The record runs 64 clocks past the
return. ``mekloop/post.py`` counts from the return:

- the clocks until integrator 2 is back inside OTA2's range (0.28 to 1.52 V on both outputs, at
  all four samples of every clock, to the end of the record). This is the recovery time. Once
  it has passed, the loop works as before the step;
- the clocks during which the codes stay at full scale;
- the clocks until the output of a sinc2 decimator of 31 codes (two cascaded 16-clock boxcars)
  lies within 3 %FS of the input for every clock after. This includes the triangle's own 30
  clocks. Once settled the loop model leaves at most 1.6 %FS in such a triangle, so 3 %FS is
  not met by chance.

The decimator's figure can come out shorter than the recovery time, because the codes' undershoot
after the stuck run cancels part of it in the triangle.

.. list-table:: Overload recovery, 16 clocks at 1.2 VFS (schematic with the extracted quantizer, 2026-12-22)
   :header-rows: 1
   :widths: 10 10 10 14 14 14 16

   * - Corner
     - vin (V)
     - Over (V)
     - Integrator 2 in range (clocks)
     - Codes at full scale (clocks)
     - Decimator within 3 %FS (clocks)
     - y2p while overloaded (V)
   * - tt
     - +0.40
     - +0.72
     - 16
     - 17
     - 45
     - 1.242 to 1.807
   * - tt
     - -0.41
     - -0.72
     - 16
     - 18
     - 44
     - -0.009 to 0.730
   * - ss_cold
     - +0.40
     - +0.72
     - 14
     - 16
     - 42
     - 0.843 to 1.720
   * - ss_cold
     - -0.41
     - -0.72
     - 14
     - 16
     - 43
     - -0.006 to 0.887
   * - ff_hot
     - +0.40
     - +0.72
     - 28
     - 18
     - 33
     - 1.098 to 1.890
   * - ff_hot
     - -0.41
     - -0.72
     - 26
     - 19
     - 47
     - -0.011 to 0.597

While overloaded, both OTAs run into their rails (y1p reached 0.008 V in the positive run at tt
and 1.801 V in the negative one), and no retimed code differed from its latches. After the return the codes stay at full
scale for another 16 to 19 clocks while integrator 1 unwinds, undershoot for a few clocks, and
integrator 2 is back in range within 14 to 28 clocks. At ff_hot it rings once more, up to 1.67 V
in the positive run, before it stays in range, and a decimator's output settles within 33 to 47
clocks of the return. The same behaviour follows every calibration, since the integrators are
released at cal_done with the input already applied.

Input-referred offset
---------------------

``make offset`` runs ``ota_offset`` (8 fixed-seed samples at each of tt, ss_cold and ff_hot) and
refers OTA1's offset to the modulator's input: twice OTA1's offset, because Rin equals the DAC's
resistance, with 0.02 %FS sigma from the DAC units' mismatch added in quadrature. The share of
dice beyond dc_tracking's 0.5 %FS assumes a normal spread with the samples' mean and sigma.

.. list-table:: Input-referred offset (schematic, ``ota_offset``, 2026-12-22)
   :header-rows: 1
   :widths: 12 14 14 14 14 14

   * - Corner
     - OTA1 mean (mV)
     - OTA1 sigma (mV)
     - Input mean (%FS)
     - Input sigma (%FS)
     - Dice beyond 0.5 %FS
   * - tt
     - +0.172
     - 2.305
     - +0.057
     - 0.769
     - 52%
   * - ss_cold
     - +0.184
     - 2.329
     - +0.061
     - 0.777
     - 52%
   * - ff_hot
     - +0.168
     - 2.293
     - +0.056
     - 0.765
     - 51%

The loop without mismatch meets dc_tracking at every corner, so the offset is what decides row 2
on a real die. A chopped first integrator is the next phase's fix, and ``signoff/pending`` keeps
the row ota1_offset open until then.
