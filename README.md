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
 clk, rst_n --> calibration logic (SystemVerilog) <--> replica RC timer, 3/4 VREFP --> bank code b4..b0
```

## Results

Every row of the specification and the project's own rows, with the figure of the CI run of
2026-12-23 at 04a220e (`.ci/run` on a clean clone, eight cores, empty HOME; its minutes are
given under Verification). Transistor figures are from the schematic with estimated wire loads,
except the quantizer, whose extracted layout is simulated wherever it appears. Model figures
come from `model/`, whose blocks are simulated at the same corner in the same run. The worst
over tt, ss_cold and ff_hot is given, with mismatch samples where the row has them. Rows marked
pending are listed, with their reasons, in `signoff/pending`. The datasheet, `doc/datasheet.rst`,
gives Min, Typ and Max of every row.

| Row | Limit | Value | Where | Source | State |
| --- | --- | --- | --- | --- | --- |
| sndr, -3 dBFS, mismatch and estimated thermal noise | >= 68 dB | 72.37 dB | ff_hot, sample 2 of 3 | model | met |
| sndr_stretch | >= 72 dB | 72.37 dB | ff_hot, sample 2 of 3 | model | stretch met |
| sine_tt, in-band SQNDR, -3 dBFS at 12.5 kHz | >= 68 dB | 71.32 dB | tt | schematic, extracted quantizer | met |
| dc_tracking, 128-clock mean with triangular weights (a sinc2 decimator of two 64-clock boxcars), window from clock 44 | <= 0.5 %FS | 0.091 %FS | ss_cold, vin = -0.41 V | schematic, extracted quantizer | met |
| model_agreement, model_agreement_corners | <= 0.5 %FS | 0.081 %FS, 0.098 %FS | tt, vin = 0.40 V; ff_hot, vin = -0.41 V | model against transistors | met |
| rc_residual | <= 5 % | 2.12 % | ss_cold, integrator 2 | schematic, extracted quantizer | met |
| rc_residual_mismatch | <= 5 % | 0.60 % | tt, 8 samples | schematic, extracted quantizer | met |
| cal_time | <= 40 clocks | 32.96 | every corner | schematic | met |
| ota_gain | >= 55 dB | 56.3 dB | ss_cold, OTA1 | schematic | met |
| ota_pm_dm | >= 50 deg | 66.8 deg | ss_cold, OTA2 with the quantizer as load | schematic, extracted quantizer | met |
| ota_pm_cm | >= 50 deg | 62.5 deg | ss_cold, OTA2 | schematic | met |
| startup | <= 6 us | 2.53 us | ss_cold | schematic | met |
| comp_offset_low / mid / high | sigma <= 8 mV | 5.89 / 5.69 / 5.37 mV | ss_cold / ff_hot / ff_hot, 30 samples | extracted | met |
| power (stretch 150 uW) | <= 300 uW | 146.5 uW | tt, vin = 0.013 V | schematic, extracted quantizer | met, stretch met |
| eld_tolerance | <= 3 dB | 1.65 dB | ff_hot | model, decision delay from the extracted quantizer | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | 544 RC points, 207 resets | RTL in Icarus | met |
| logic_routing, logic_setup, logic_hold | 0, >= 0 ns, >= 0 ns | 0, 122.94 ns, 0.127 ns | slow and fast Liberty, 5% derate | stock OpenROAD flow, routed | met |

The power row counts vdd (133.5 uW, of which the 5 uA bias is 9 uW) and the references
(13.1 uW), each as the magnitude of its voltage times its current. The calibration logic runs in
Icarus behind d_cosim's ideal bridges, so its flip-flops draw nothing in the simulation and are
not counted. The kit buffers on its outputs are counted.

The project adds rows of its own from the design reviews:

| Row | Limit | Value | Where | State |
| --- | --- | --- | --- | --- |
| quant_decision, 1 uV from the trip point (extracted, `signoff/quantizer.toml`) | <= 78.125 ns | 34.7 ns | ss_cold | met |
| retime_hold, retime_capture, the retiming flip-flops (extracted, `signoff/quantizer.toml`) | <= 90 mV, >= 73.125 ns | 39.1 mV, 78.8 ns | tt, ff_hot | met |
| loop_retime, sine_retime, retimed codes that differ from the latches | 0 | 0 / 0 | every DC run / sine record | met |
| quant_onehot, quant_refs | 0 | 0 | every corner | met |
| comp_threshold, trip-point error without mismatch, to the search's 2 mV step | <= 8 mV | 2 mV | every corner | met |
| comp_window, trip points outside the +-32 mV search | 0 | 0 | tt, 30 samples | met |
| dac_ron, dac_ron_vrefn | <= 300 ohm | 196 / 178 ohm | ss_cold | met |
| rc_residual_code0, either side of the change to code 0 | <= 5 % | 2.69 % | ff_hot, RC x 1.099 | met |
| rc_residual_code31, either side of the change to code 31 | <= 5 % | 1.89 % | ss_cold, RC x 0.961 | met |
| rc_residual_refs, VCM +-1% and VREFP -+5% | <= 5 % | 2.40 % | ss_cold, ref_skew = 1 | met |
| hold_cm, common mode under hold after kicks to either rail | <= 10 mV | 3.44 mV | ss_cold, ref_skew = 1 | met |
| ota2_pm_dm, ota2_peaking | >= 55 deg, <= 1 dB | 66.8 deg, -0.10 dB | ss_cold | met |
| design_sqnr, loop predicted from measured responses, RC -5 / 0 / +5 % | >= 72 dB | 72.93 dB | ff_hot, RC -5% | met |
| ota2_swing_low, ota2_swing_high | <= 0.28 V, >= 1.52 V | 0.355 V, 1.450 V | ss_cold | missed, pending |
| y2_range_low, y2_range_high | >= 0.28 V, <= 1.52 V | 0.314 V, 1.474 V | ff_hot, vin = -0.41 V | met |
| sine_y2_range_low, sine_y2_range_high | >= 0.28 V, <= 1.52 V | 0.363 V, 1.422 V | tt | met |
| ota1_offset, 3-sigma of OTA1's input offset | <= 1.2 mV | 8.67 mV (sigma 2.6 mV) | tt, 8 samples | missed, pending |
| sndr_drift, model with every resistor moved by the drift from -20 to 105 C, either way | >= 68 dB | 71.75 dB | tt, sample 3, calibrated cold and run hot (the row judges tt; ff_hot's model log reads 71.29 dB) | met |

Four faults are planted in copies and each must be caught: the OTA's Miller capacitor a decade
small (ota_pm_dm), two ladder taps swapped in the layout script (LVS), the calibration logic
storing each trial bit one clock early (logic_bench), and the third DAC slice with its
summing-node pins swapped (sndr). The run caught all four.

Every loop record runs gear integration at trtol 1 (`benches/loop_options.spice`), because with
the trapezoidal rule a flip-flop can latch the other state inside one long time step
(`doc/failures.rst`, section Loop). Each loop run checks its retimed codes clock by clock against
the comparators' latched decisions (rows loop_retime and sine_retime). The sine record's code
counts are 137, 374, 377 and 136 over codes 0 to 3.

![transistor loop spectrum](doc/plots/loop_sine_tt.png)

The spectrum of the transistor sine record at tt in the CI run at 04a220e (`tools/plot_spectrum.py`
on that run's bitstream).

The quantizer core is drawn by `layout/mekloop_quantizer.py` (27 737 um2), clean in DRC, matched
in LVS (298 devices) and extracted with 2200 fF of wiring, in `signoff/quantizer.toml`.

![quantizer layout](doc/plots/quantizer_layout.png)

## How it works

The two integrators are active-RC stages on a Miller two-stage fully differential OTA with a
continuous-time common-mode loop. Integrator 1 has R1 C1 = Ts (R1 = 100 kohm, C1 = 1.5625 pF at
bank code 13). Integrator 2 has R2 C2 = 2.5 Ts (R2 = 125 kohm of 2 um poly, C2 = two banks,
3.125 pF at code 13) and a resistor Rz = R2 in series with C2, which adds the proportional path.
From the DAC to the quantizer the loop filter is then

    L(s) = c1/(s Ts)^2 + c2/(s Ts),   c1 = 0.40, c2 = 1.00

Both integrators invert, so the quantizer sees +L(s) times the input minus the DAC. A 200 fF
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
approximation on the 5-bit capacitor bank code. Every bank is a count of one 43.40 fF MIM plate:
23 fixed plates and 1, 2, 4, 8 and 16 switched ones, so C(code) spans 0.639 to 1.5 of its value
at code 13. Each 6-clock trial discharges a replica RC timer (three base banks against five
segments of the DAC unit's poly) for one clock, charges it from VREFP for four and compares it
with 3/4 of VREFP from a divider of four matched units, a crossing at RC ln 4 whatever VREFP and
VCM are. The replica is trimmed to decide about half a plate above the target, so the search
rounds rather than truncates. Parts just either side of the change to code 0 (RC 9.4% and 9.9%
above ff_hot) read 2.69% at worst, those either side of the change to code 31 (RC 4.4% and 3.9%
below ss_cold) 1.89%, and VCM 1% high with VREFP 5% low gives 2.40% at ss_cold. The same code
sets the banks of both integrators. cal_done rises 33 clocks after rst_n, and the integrators are
released with it.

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
| Review findings, design failures, crossings, records outside CI | `doc/design_review.rst`, `doc/failures.rst`, `doc/crossings.rst`, `doc/records.rst` |

## Running it

The project needs ngspice 45 with its XSPICE code models and Icarus Verilog 13 (for d_cosim),
KLayout's Python module (for the quantizer layout), the SKY130 kit under `$PDK_ROOT`,
OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys and OpenROAD (for the logic's flow), Python 3
with numpy, pytest and matplotlib, and `signoff`, the project's sign-off tool. Two commands do everything:

    make demo    # the loop at typical with a 13 mV DC input: mean code, error, bank code, power, model
    make test    # pytest, then signoff run on every configuration in signoff/

`.ci/run` installs what is missing and runs `make test`. The last line of `signoff run` is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list, `signoff/pending`, which CI prints.

While working on one block, run one bench at one corner, for example
`signoff sim signoff/mekloop.toml ota_loop --corner ss_cold`. `make design` prints the loop
coefficients and the ideal loop, and `make crossings` runs each block's shortest bench at the
corners that sign-off leaves out (`doc/crossings.rst`). `make ref-impedance`, `make overload` and `make
offset` run the records outside CI that `doc/records.rst` keeps: the references through a source
impedance, recovery from an input past full scale, and OTA1's offset referred to the input.

## Verification

Every bench runs through signoff at tt (1.8 V, 27 C), ss_cold (1.71 V, -20 C, low R and C) and
ff_hot (1.89 V, 105 C, high R and C), with fixed-seed mismatch where a row asks for samples. Each
run uses one thread. The loop benches run the whole modulator on transistors, with the
calibration logic in Icarus through d_cosim and kit buffers on its outputs, and the quantizer
from its extracted layout. A loop run starts with reset, calibrates, and takes its 128-clock DC
window (or the 1024-clock sine record) from clock 44, 9 clocks after cal_done. The model's
benches simulate its blocks at the run's corner and sample, then step the model; loop_dc runs
the transistor loop and then the model half on the same input.

| Bench | What it runs | Rows | Runs | Minutes a run |
| --- | --- | --- | --- | --- |
| ota_loop | each OTA in its integrator, .ac with loop-gain probes, OTA2 loaded by the quantizer; the loop predicted from both responses | ota_gain, ota_pm_dm, ota_pm_cm, ota2_pm_dm, ota2_peaking, design_sqnr | 3 | 0.2 to 0.7 |
| ota_offset | OTA1 running, its loop closed through DAC units, with mismatch | ota1_offset | 8 | under 0.1 |
| ota_swing | OTA2's output range at 6 dB of gain loss | ota2_swing_low, ota2_swing_high | 3 | under 0.1 |
| startup | bias and both integrators from a supply ramp | startup | 3 | 0.3 to 0.4 |
| hold_cm | both integrators held, outputs kicked to either rail | hold_cm | 6 | 0.3 to 0.4 |
| cal | the whole modulator through calibration, then R and C of both integrators in place | rc_residual, rc_residual_mismatch, cal_time, rc_residual_code0, rc_residual_code31, rc_residual_refs | 21 | 0.5 to 0.7 |
| dac | DAC switch resistance at DC | dac_ron, dac_ron_vrefn | 3 | under 0.1 |
| quant_offset | one transient a sample, a binary search of each comparator's trip point | comp_offset_*, comp_threshold, comp_window | 93 | 0.1 to 0.2 |
| quant_codes | all eight flip-flop states through decoder and matrix, at the held gates | quant_onehot, quant_refs | 3 | 0.2 |
| model | block decks at the corner and sample, then a 16384-clock -3 dBFS record on the model, and again with the resistors drifted | sndr, sndr_stretch, sndr_drift | 9 | 0.5 to 0.8 |
| model_eld | block decks, then the model with the loop delay swept from the quantizer's decision delay to Ts/2 | eld_tolerance | 3 | 0.3 to 0.4 |
| loop_dc | whole loop at a DC input, 172 clocks, then the model half | dc_tracking, model_agreement*, power, loop_retime, y2_range_* | 11 | 2.0 to 2.6 |
| loop_sine | whole loop with a -3 dBFS sine, 1068 clocks | sine_tt, sine_retime, sine_y2_range_* | 1 | 10.7 |
| logic_bench | the calibration logic's sweep testbench and reset test in Icarus | logic_bench, logic_reset | 1 | under 0.1 |
| logic_flow | the logic through the stock OpenROAD flow, sky130hd, slow and fast Liberty | logic_routing, logic_setup, logic_hold | 1 | 1.3 |
| quant_decision (`signoff/quantizer.toml`) | decision 1 uV from the trip point and at 400 mV | quant_decision | 3 | 0.7 to 0.8 |
| quant_retime (`signoff/quantizer.toml`) | the retiming flip-flops' hold and capture on the extracted quantizer | retime_hold, retime_capture | 3 | 0.4 to 0.5 |

The minutes are from the CI run of 2026-12-23 at 04a220e (`.ci/run` on a clean clone, eight
cores, empty HOME), each from its run folder's file times. The whole run took 19.8 minutes and
80.4 core-minutes of CPU time, against the budget of 150 core-minutes and about 40 minutes.
mekloop's rows took 17.3 minutes and its three faults 2.0 minutes, with `signoff/quantizer.toml`
beside them. Counted from the start of mekloop's rows, the other runs shared the eight cores
until 8.4 minutes, and loop_sine, which started at 6.6 minutes, then ran alone and set the wall
time. The transistor loop costs 0.62 to 0.84 s a simulated clock in loop_dc and 0.60 s
in loop_sine, with gear integration at trtol 1. Every loop record is checked clock by clock
against the comparators' latched decisions (rows loop_retime and sine_retime), and
`doc/failures.rst` describes the flip-flop upsets that this check found under the trapezoidal
rule.

The measurements written here (the triangle-weighted mean code, the in-band SQNDR, the power sum,
the retiming check, the loop prediction and the model in `mekloop/` and `model/`, the flow's
report reader in `flow/` and the datasheet's tables in `tools/`) have their own tests in
`tests/`, with known answers, both orders where a worst is picked, and garbled or missing inputs
that must fail. Two of the model's first test cases stay in as expected failures and are listed
in `signoff/pending`. The four planted faults are patches in `tests/faults/`, applied to copies.

`make design` prints the loop coefficients from the component values, the ideal loop's SQNR from
0.05 to 1.0 Ts at RC -5%, 0 and +5% (76.2 dB at worst over the retimed delays of 0.5 to
0.75 Ts), and the largest input that keeps integrator 2 inside its range (model).
`make model-records` runs the model's long records (a 65536-clock spectrum, SNDR against level,
the DC transfer and SNDR against RC spread) and writes the plots in `doc/plots`, and `make logic`
and `make flow` run the calibration logic's benches and its stock flow outside signoff.
