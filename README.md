# mekloop

mekloop is a second-order continuous-time delta-sigma modulator on SKY130 at 1.8 V, made for
processor power telemetry. It converts a differential voltage around VCM into a 2-bit
thermometer stream at 6.4 MHz for a 50 kHz band (OSR 64), and it tunes its own integrator time
constants at every start-up. The target is 68 dB SNDR at about 150 uW.

We compensate the excess loop delay without a summing amplifier. The quantizer's last code selects
which taps of a reference ladder each comparator sees, which embeds the k = 0.5 direct path in
the references. The technique follows "An efficient technique for excess loop delay compensation
in continuous-time delta-sigma modulators" (Zhang, Chen and Temes, Electronics Letters 49(24),
2013).

```
             Rin = 3 units      R2      Rz + C2 bank (Cf across Rz)
 inp/inn ---/\/\--+--[OTA1]--/\/\--+--[OTA2]-- y2 --+-------------------------------------+
                  |  C1 bank       |                | 3 two-pair StrongARM + SR latch      |
                  |                                 | flip-flops on the falling edge       |-- d0 d1 d2
                  |                                 | one-hot decoder, 24-TG matrix        |
         DAC 3 units a side <------- d0 d1 d2 ------| ladder VQN..VQP, 7 units (drawn)     |
         (VREFP / VREFN)                            +-------------------------------------+
 clk, rst_n --> calibration logic (SystemVerilog) <--> replica RC timer, 3/4 VREFP --> bank code b3..b0
```

## Results

Every row of the specification and the project's own rows, with the figure of the CI runs of
2026-12-21 (`.ci/run` on a clean clone, twice, with the same figures; the second run's minutes
are given under Verification).
Every transistor figure is from the schematic with estimated wire loads, except the quantizer,
whose extracted layout is simulated wherever it appears. The worst over tt, ss_cold and ff_hot
is given, with mismatch samples where the row has them. Rows marked pending are listed, with their
reasons, in `signoff/pending`.

| Row | Limit | Value | Where | Source | State |
| --- | --- | --- | --- | --- | --- |
| sine_tt, in-band SQNDR, -3 dBFS at 12.5 kHz | >= 68 dB | 54.54 dB | tt | schematic, extracted quantizer | missed, pending |
| dc_tracking | <= 0.5 %FS | 0.531 %FS (0.055 %FS in the other ten runs) | tt, vin = -0.41 V | schematic, extracted quantizer | missed, pending |
| power (stretch 150 uW) | <= 300 uW | 131.2 uW | tt, vin = 0.013 V | schematic, extracted quantizer | met, stretch met |
| rc_residual | <= 5 % | 1.22 % | ss_cold, integrator 1 | schematic, extracted quantizer | met |
| rc_residual_mismatch | <= 5 % | 0.32 % | tt, 8 samples | schematic, extracted quantizer | met |
| cal_time | <= 40 clocks | 34.96 | every corner | schematic | met |
| ota_gain | >= 55 dB | 59.4 dB | ff_hot, OTA1 | schematic | met |
| ota_pm_dm | >= 50 deg | 58.0 deg | ff_hot, OTA2 with the quantizer as load | schematic, extracted quantizer | met |
| ota_pm_cm | >= 50 deg | 61.1 deg | ff_hot, OTA2 | schematic | met |
| startup | <= 6 us | 2.57 us | ss_cold | schematic | met |
| comp_offset_low / mid / high | sigma <= 8 mV | 4.07 / 5.22 / 4.74 mV | tt, 30 samples | extracted | met |
| sndr, sndr_stretch | >= 68 / 72 dB | | | model | pending |
| model_agreement, model_agreement_corners | <= 0.5 %FS | | | model | pending |
| eld_tolerance | <= 3 dB | | | model | pending |
| logic_bench, logic_reset, logic_routing, logic_setup, logic_hold | 0 / 0 / 0 / >= 0 ns / >= 0 ns | | | logic | pending |

The project adds rows of its own from the design reviews:

| Row | Limit | Value | Where | State |
| --- | --- | --- | --- | --- |
| quant_decision, 1 uV from the trip point (extracted, `signoff/quantizer.toml`) | <= 78.125 ns | 34.2 ns | ss_cold | met |
| loop_retime, sine_retime, retimed codes that differ from the latches | 0 | 1 / 1 | tt, vin = -0.41 V / sine record | missed, pending |
| quant_onehot, quant_refs | 0 | 0 | every corner | met |
| comp_threshold, trip-point error without mismatch, to the search's 2 mV step | <= 8 mV | 2 mV | every corner | met |
| comp_window, trip points outside the +-32 mV search | 0 | 0 | tt, 30 samples | met |
| dac_ron, dac_ron_vrefn | <= 300 ohm | 196 / 178 ohm | ss_cold | met |
| rc_residual_code0, either side of the change to code 0 | <= 5 % | 3.18 % | ss_cold, RC x 1.015 | met |
| rc_residual_refs, VCM +-1% and VREFP -+5% | <= 5 % | 3.55 % | ff_hot, ref_skew = 1 | met |
| hold_cm, common mode under hold after kicks to either rail | <= 10 mV | 3.33 mV | ss_cold, ref_skew = 1 | met |
| ota2_pm_dm, ota2_peaking | >= 55 deg, <= 1 dB | 58.0 deg, 0.48 dB | ff_hot | met |
| design_sqnr, loop predicted from measured responses, RC -5 / 0 / +5 % | >= 72 dB | 74.6 dB | ff_hot, RC +5% | met |
| ota2_swing_low, ota2_swing_high | <= 0.28 V, >= 1.52 V | 0.255 V, 1.546 V | ss_cold, ff_hot | met |
| y2_range_low, y2_range_high | >= 0.28 V, <= 1.52 V | 0.332 V, 1.460 V | ss_cold, vin = -0.41 V | met |
| sine_y2_range_low, sine_y2_range_high | >= 0.28 V, <= 1.52 V | 0.344 V, 1.436 V | tt | met |
| ota1_offset, 3-sigma of OTA1's input offset | <= 1.2 mV | 7.09 mV (sigma 2.3 mV) | tt, 8 samples | missed, pending |

The sine record misses, with one wrong clock in it. Its code counts (150, 357, 373 and 144 over codes
0 to 3) are those of a sound loop, close to the 140, 368, 380 and 136 that `model/loop_design.py`
predicts from the integrators' measured responses in the same CI run, together with 74.5 dB
(71.4 to 77.4 dB over eight record starts). But at clock 213 of the record the retimed code
differed from what its comparator's SR latch had held before the falling edge, and one such
code costs a 1024-point record a great deal: this one read 54.5 dB, a record of the circuit
before the hold-state fix 45.8 dB. The same upset turned up in one of the eleven DC runs (tt,
vin = -0.41 V), where a kit flip-flop of the extracted quantizer changed its output right after
the rising clock edge and moved the mean code to 0.531% FS, and a second run reproduced it
exactly. A copy of that run with the flip-flop's inner nodes saved shows its slave node falling
from 1.80 V to 0.32 V in one 0.3 ns time step, with the cell's clock low and its D input still
unchanged, which no path in the extracted netlist explains; every upset on record turned a 1
into a 0. Its source is not found after four attempts, the last a damped trapezoidal rule that
cleared the DC clock but lost another in the sine record (see `doc/failures.rst`, section
Loop). The loop with the quantizer's schematic, before the quantizer was drawn and before the
hold-state fix, read 77.96 dB at tt with no upset (a loop_sine run during the loop's repair).

The quantizer core is drawn by `layout/mekloop_quantizer.py` (25 266 um2), clean in DRC, matched
in LVS (310 devices) and extracted with 1942 fF of wiring, in `signoff/quantizer.toml`.

![quantizer layout](doc/plots/quantizer_layout.png)

## How it works

The two integrators are active-RC stages on a Miller two-stage fully differential OTA with a
continuous-time common-mode loop. Integrator 1 has R1 C1 = Ts (R1 = 100 kohm, C1 = 1.5625 pF at
bank code 6). Integrator 2 has R2 C2 = 2.5 Ts (R2 = 250 kohm) and a resistor Rz = R2 in series
with C2, which adds the proportional path. From the DAC to the quantizer the loop filter is then

    L(s) = c1/(s Ts)^2 + c2/(s Ts),   c1 = 0.40, c2 = 1.00

Both integrators invert, so the quantizer sees +L(s) times the input minus the DAC. A 100 fF
capacitor across Rz keeps OTA2's feedback factor up at a few MHz, where the summing node's
capacitance would otherwise take it, and rolls the proportional path off at 6.4 MHz
(`model/loop_design.py` carries that pole). C2 sits next to OTA2's output, so its switches
and plates load the driven side and the summing node sees only the poly ends, OTA2's gates and
Cf.

The DAC is three 300 kohm res_high_po units a side, switched between VREFP (1.2 V) and VREFN
(0.6 V). A set code bit pulls its unit on the p side to VREFN, so the DAC levels are +-VFS and
+-VFS/3 with VFS = 0.6 V. Each input resistor is three of the same units in parallel, with no
switch, so the input full scale equals the DAC's.

The comparators decide on the rising clock edge. Flip-flops on the falling edge hand the code to
the DAC and to the one-hot decoder, so the loop delay is Ts/2 whatever the comparators'
overdrive. The decoder drives 24 transmission gates that connect each comparator's two reference
inputs to the ladder taps for the current code.

| Retimed code d2 d1 d0 | Lower threshold | Middle | Upper |
| --- | --- | --- | --- |
| 000 | -0.7 V | -0.3 V | +0.1 V |
| 001 | -0.5 V | -0.1 V | +0.3 V |
| 011 | -0.3 V | +0.1 V | +0.5 V |
| 111 | -0.1 V | +0.3 V | +0.7 V |

The ideal loop keeps integrator 2 inside OTA2's range (0.28 to 1.52 V single-ended) up to
0.84 VFS of DC input and a -1.5 dBFS sine, the worst over a loop delay of 0.63 to 0.75 Ts and
an RC error of -5% to +5% (`make design`, model). Larger inputs overload the loop.

At start-up the calibration logic holds both integrators in reset and runs a successive
approximation on the 4-bit capacitor bank code. Every bank is a count of one 65.1 fF MIM plate:
18 fixed plates and 1, 2, 4 and 8 switched ones, so C(code) spans 0.75 to 1.375 of its value at
code 6. Each trial discharges a replica RC timer (three base banks against a resistor of the DAC
unit's poly), charges it from VREFP for six clocks and compares it with 3/4 of VREFP from a
divider of four matched units, a crossing at RC ln 4 whatever VREFP and VCM are. The replica is
trimmed to decide about half a code step above the target, so the search rounds rather than
truncates. At ss_cold, parts just either side of the change to code 0 read +2.4% and -3.2%
(row rc_residual_code0), and at ff_hot with VREFP 5% low and VCM 1% high the search lands on
code 14 at +3.5%, where the code-14 trial lands only 0.25 mV below the threshold. The same code sets
the banks of both integrators. cal_done rises 35 clocks after rst_n, and the
integrators are released with it.

While hold is high, switches short each integrator's capacitors, so each OTA is a unity-gain
follower whose input common mode is its own output's. Two small devices in each OTA, gated to
VCM only then, keep its tail current whatever the outputs do, so the held OTA has one DC state
at every corner (row hold_cm). Their gates sit at vdd while the loop runs.

## Signal interface

| Pin | Direction | Domain | Description |
| --- | --- | --- | --- |
| vdd, vss | supply | | 1.71 to 1.89 V |
| inp, inn | in | analog | differential input around VCM, +-0.6 V full scale |
| clk | in | vdd | 6.4 MHz, 50% duty |
| rst_n | in | vdd | active low, asynchronous; calibration starts after its release |
| vrefp, vrefn | in | analog | DAC references, 1.2 V and 0.6 V |
| vcm | in | analog | common mode, 0.9 V |
| vqp, vqn | in | analog | ladder ends, 1.25 V and 0.55 V |
| ibias | in | analog | 5 uA sunk into a diode-connected NMOS |
| d0, d1, d2 | out | vdd | retimed thermometer code, new after each falling clock edge |
| cal_done | out | vdd | high once the bank code is final and the integrators run |

## Where things are

| View | Place |
| --- | --- |
| Blocks, one SPICE subcircuit a file | `spice/` (leaf cells `mekloop_ota`, `mekloop_bias`, `mekloop_runit`, `mekloop_capbank`, `mekloop_dac`, `mekloop_quantizer`, `mekloop_timer`; levels above `mekloop_int1`, `mekloop_int2`, `mekloop`; the logic's ngspice wrapper `mekloop_cal`) |
| Quantizer layout script and its picture | `layout/mekloop_quantizer.py`, `layout/plot_quantizer.py` |
| Calibration logic, its testbench and reset test | `rtl/mekloop_cal.sv`, `rtl/tb/` |
| The logic through the stock OpenROAD flow | `flow/` (`make flow`) |
| Testbenches | `benches/`, plain ngspice decks |
| Measurements on the records | `mekloop/` (Python), tested in `tests/` |
| Loop design, the ideal loop and the loop predicted from measured responses | `model/loop_design.py` |
| Loop model with its block decks and benches, and its long records | `model/`, `benches/model_*.sp` (`make model-records`) |
| Datasheet and its tables' generator | `doc/datasheet.rst`, `tools/datasheet_tables.py` |
| Sizing tables and their generators | `tools/` |
| Sign-off configurations and open items | `signoff/mekloop.toml`, `signoff/quantizer.toml`, `signoff/pending` |
| Review findings, design failures, crossings | `doc/design_review.rst`, `doc/failures.rst`, `doc/crossings.rst` |

## Running it

The project needs ngspice 45 with its XSPICE code models and Icarus Verilog 13 (for d_cosim),
KLayout's Python module (for the quantizer layout), the SKY130 kit under `$PDK_ROOT`,
OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys and OpenROAD (for the logic's flow), Python 3
with numpy, pytest and matplotlib, and `signoff`, the project's sign-off tool. Two commands do everything:

    make demo    # the loop at typical with a 13 mV DC input: mean code, error, bank code, power
    make test    # pytest, then signoff run on every configuration in signoff/

`.ci/run` installs what is missing and runs `make test`. The last line of `signoff run` is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list, `signoff/pending`, which CI prints.

While working on one block, run one bench at one corner, for example
`signoff sim signoff/mekloop.toml ota_loop --corner ss_cold`. `make design` prints the loop
coefficients and the ideal loop, and `make crossings` runs each block's shortest bench at the
corners that sign-off leaves out (`doc/crossings.rst`).

## Verification

Every bench is a plain ngspice deck in `benches/`, run by signoff at tt (1.8 V, 27 C), ss_cold
(1.71 V, -20 C, high R and C) and ff_hot (1.89 V, 105 C, low R and C), with fixed-seed mismatch
where a row asks for samples. Each run uses one thread. The loop benches run the whole modulator
on transistors, with the calibration logic in Icarus through d_cosim and kit buffers on its
outputs, and the quantizer from its extracted layout. A loop run starts with reset, calibrates,
and takes its 128-clock DC window (or the 1024-clock sine record) from clock 44, within 8 clocks
of cal_done.

| Bench | What it runs | Rows | Runs | Minutes a run |
| --- | --- | --- | --- | --- |
| ota_loop | each OTA in its integrator, .ac with loop-gain probes, OTA2 loaded by the quantizer; the loop predicted from both responses | ota_gain, ota_pm_dm, ota_pm_cm, ota2_pm_dm, ota2_peaking, design_sqnr | 3 | 0.5 to 0.6 |
| ota_offset | OTA1 running, its loop closed through DAC units, with mismatch | ota1_offset | 8 | under 0.1 |
| ota_swing | OTA2's output range at 6 dB of gain loss | ota2_swing_low, ota2_swing_high | 3 | 0.1 to 0.2 |
| startup | bias and both integrators from a supply ramp | startup | 3 | 1.0 to 1.2 |
| hold_cm | both integrators held, outputs kicked to either rail | hold_cm | 6 | 1.0 to 1.4 |
| cal | the whole modulator through calibration, then R and C of both integrators in place | rc_residual, rc_residual_mismatch, cal_time, rc_residual_code0, rc_residual_refs | 19 | 2.6 to 3.1 |
| dac | DAC switch resistance at DC | dac_ron, dac_ron_vrefn | 3 | under 0.1 |
| quant_offset | one transient a sample, a binary search of each comparator's trip point | comp_offset_*, comp_threshold, comp_window | 33 | 0.44 to 0.58 |
| quant_codes | all eight flip-flop states through decoder and matrix, at the held gates | quant_onehot, quant_refs | 3 | 0.7 to 0.8 |
| loop_dc | whole loop at a DC input, 172 clocks | dc_tracking, power, loop_retime, y2_range_*, model_agreement* | 11 | 16.1 to 17.9 |
| loop_sine | whole loop with a -3 dBFS sine, 1068 clocks | sine_tt, sine_retime, sine_y2_range_* | 1 | 89.0 |
| quant_decision (`signoff/quantizer.toml`) | decision 1 uV from the trip point and at 400 mV, retiming | quant_decision | 3 | 1.9 to 2.2 |

The minutes are from the second CI run of 2026-12-21 (at b92d468), with all eight cores busy
until the sine record ran alone for at least its last hour; the loop costs 5.5 to 6.1 s a
simulated clock in loop_dc there and 5.0 s in loop_sine. A 4 us copy of loop_dc with ngspice's
statistics took 7248 time points, 29% of them rejected by the truncation check, and 31267 Newton
iterations, with 70% of its time in device loads. Each clock edge costs many time points, so the
loop benches run with KLU and device bypass and without a step limit, and with trtol at 1:
looser steps flip kit flip-flops (see `doc/failures.rst`). Every loop record is checked clock by
clock against the comparators' latched decisions (rows loop_retime and sine_retime), and the
check has found such a flip at trtol 1 too, in one of eleven DC runs and in the sine record.
`.ci/run` on a clean clone took 118.3 minutes on eight cores and 359 core-minutes, against the
budget of 150 core-minutes and about 40 minutes (listed in `signoff/pending`). loop_sine starts
28.7 minutes in, behind the runs of the rows listed before it, and so sets the wall time.

The measurements written here (the triangle-weighted mean code, the in-band SQNDR, the power sum,
the retiming check and the loop prediction in `mekloop/` and `model/`) have their own tests in
`tests/`, with known answers, both orders where a worst is picked, and garbled or missing inputs
that must fail. Two faults are planted in copies: `tests/faults/ota_miller_cap.patch` shrinks
the OTA's Miller capacitor by a decade, in both OTAs, and must fail ota_pm_dm, and
`tests/faults/quantizer_ladder_taps.patch` swaps two ladder taps at the matrix in the layout
script and must fail LVS.

`make design` prints the loop coefficients from the component values, the ideal loop's SQNR from
0.05 to 1.0 Ts at RC -5%, 0 and +5% (76.2 dB at worst over the retimed delays of 0.5 to
0.75 Ts), and the largest input that keeps integrator 2 inside its range (model).
