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

Every row of the specification and the project's own rows, with the figure of the CI run of
2026-12-21, evening (`.ci/run` on a clean clone at 8ffd137; its minutes are given under
Verification). Transistor figures are from the schematic with estimated wire loads, except the
quantizer, whose extracted layout is simulated wherever it appears. Model figures come from
`model/`, whose blocks are simulated at the same corner in the same run. The worst over tt,
ss_cold and ff_hot is given, with mismatch samples where the row has them. Rows marked pending
are listed, with their reasons, in `signoff/pending`. The datasheet, `doc/datasheet.rst`, gives
Min, Typ and Max of every row.

| Row | Limit | Value | Where | Source | State |
| --- | --- | --- | --- | --- | --- |
| sndr, -3 dBFS, mismatch and estimated thermal noise | >= 68 dB | 70.74 dB | ss_cold, sample 1 of 3 | model | met |
| sndr_stretch | >= 72 dB | 70.74 dB | ss_cold, sample 1 of 3 | model | stretch missed |
| sine_tt, in-band SQNDR, -3 dBFS at 12.5 kHz | >= 68 dB | 44.9 dB | tt | schematic, extracted quantizer | missed, pending |
| dc_tracking | <= 0.5 %FS | 0.531 %FS (0.055 %FS in the other ten runs) | tt, vin = -0.41 V | schematic, extracted quantizer | missed, pending |
| model_agreement, model_agreement_corners | <= 0.5 %FS | 0.488 %FS (0.065 %FS in the other ten) | tt, vin = -0.41 V | model against transistors | met |
| rc_residual | <= 5 % | 1.22 % | ss_cold, integrator 1 | schematic, extracted quantizer | met |
| rc_residual_mismatch | <= 5 % | 0.32 % | tt, 8 samples | schematic, extracted quantizer | met |
| cal_time | <= 40 clocks | 34.96 | every corner | schematic | met |
| ota_gain | >= 55 dB | 59.4 dB | ff_hot, OTA1 | schematic | met |
| ota_pm_dm | >= 50 deg | 58.0 deg | ff_hot, OTA2 with the quantizer as load | schematic, extracted quantizer | met |
| ota_pm_cm | >= 50 deg | 61.1 deg | ff_hot, OTA2 | schematic | met |
| startup | <= 6 us | 2.57 us | ss_cold | schematic | met |
| comp_offset_low / mid / high | sigma <= 8 mV | 4.07 / 5.22 / 4.74 mV | tt, 30 samples | extracted | met |
| power (stretch 150 uW) | <= 300 uW | 131.2 uW | tt, vin = 0.013 V | schematic, extracted quantizer | met, stretch met |
| eld_tolerance | <= 3 dB | 1.65 dB | tt | model, decision delay from the extracted quantizer | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | 256 RC points, 207 resets | RTL in Icarus | met |
| logic_routing, logic_setup, logic_hold | 0, >= 0 ns, >= 0 ns | 0, 122.96 ns, 0.125 ns | slow and fast Liberty, 5% derate | stock OpenROAD flow, routed | met |

The power row counts the transistor circuit's supply, references and bias. The calibration logic
runs in Icarus behind d_cosim's ideal bridges, so its flip-flops draw nothing in the simulation and
are not counted. The kit buffers on its outputs are counted.

The project adds rows of its own from the design reviews:

| Row | Limit | Value | Where | State |
| --- | --- | --- | --- | --- |
| quant_decision, 1 uV from the trip point (extracted, `signoff/quantizer.toml`) | <= 78.125 ns | 34.2 ns | ss_cold | met |
| loop_retime, sine_retime, retimed codes that differ from the latches | 0 | 1 / 5 | tt, vin = -0.41 V / sine record | missed, pending |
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
| sine_y2_range_low, sine_y2_range_high | >= 0.28 V, <= 1.52 V | 0.348 V, 1.430 V | tt | met |
| ota1_offset, 3-sigma of OTA1's input offset | <= 1.2 mV | 7.09 mV (sigma 2.3 mV) | tt, 8 samples | missed, pending |
| sndr_drift, model with every resistor moved by the drift from -20 to 105 C, either way | >= 68 dB | 70.30 dB | ss_cold, sample 1, calibrated cold and run hot | met |

Four faults are planted in copies and each must be caught: the OTA's Miller capacitor a decade
small (ota_pm_dm), two ladder taps swapped in the layout script (LVS), the calibration logic
storing each trial bit one clock early (logic_bench), and the third DAC slice with its
summing-node pins swapped (sndr).

The loop rows that miss (sine_tt, sine_retime, dc_tracking and loop_retime) all come from one
simulator effect. In one of the eleven DC runs
(tt, vin = -0.41 V) and five times in the sine record, a kit flip-flop of the extracted quantizer
latched the other state while its clock was low, in the middle of a slow comparator decision, and
that clock's retimed code differed from what its SR latch had held. A deck of the quantizer
alone, its input dithered around one trip point, shows the flip inside one long time step, with
no path in the netlist that could carry it, and counts it under each ngspice setting
(`doc/failures.rst`, section Loop, attempts five and six). Gear integration at trtol 1 removed it
there, and outside CI it cleared both records: the DC run at tt, vin = -0.41 V read 0.0228 %FS
with no such clock, and the sine record read 72.67 dB with none (code counts 136, 379, 370 and 139, `signoff sim`
of loop_sine at tt with gear, 107 minutes of CPU time against 89 for the trapezoidal rule).
CI keeps the trapezoidal rule at trtol 1
for the DC runs and xtrtol 2 for the sine record, whose 1068 clocks would otherwise not fit CI's
two hours (about 60 minutes against 89); these are the settings whose figures stand in the
table. The sine record's code counts (140, 368, 383 and 133 over codes 0 to 3) are those of a sound loop,
and the loop model gives 72.5 to 74.2 dB at tt with mismatch and estimated noise.

![transistor loop spectrum with gear, outside CI](doc/plots/loop_sine_tt.png)

The spectrum of the transistor record with gear at trtol 1, outside CI (`tools/plot_spectrum.py`
on that run's bitstream).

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
window (or the 1024-clock sine record) from clock 44, within 8 clocks of cal_done. The model's
benches simulate its blocks at the run's corner and sample, then step the model; loop_dc runs
the transistor loop and then the model half on the same input.

| Bench | What it runs | Rows | Runs | Minutes a run |
| --- | --- | --- | --- | --- |
| ota_loop | each OTA in its integrator, .ac with loop-gain probes, OTA2 loaded by the quantizer; the loop predicted from both responses | ota_gain, ota_pm_dm, ota_pm_cm, ota2_pm_dm, ota2_peaking, design_sqnr | 3 | 0.5 to 0.7 |
| ota_offset | OTA1 running, its loop closed through DAC units, with mismatch | ota1_offset | 8 | under 0.1 |
| ota_swing | OTA2's output range at 6 dB of gain loss | ota2_swing_low, ota2_swing_high | 3 | 0.2 |
| startup | bias and both integrators from a supply ramp | startup | 3 | 0.8 to 0.9 |
| hold_cm | both integrators held, outputs kicked to either rail | hold_cm | 6 | 0.8 to 1.4 |
| cal | the whole modulator through calibration, then R and C of both integrators in place | rc_residual, rc_residual_mismatch, cal_time, rc_residual_code0, rc_residual_refs | 19 | 2.3 to 3.6 |
| dac | DAC switch resistance at DC | dac_ron, dac_ron_vrefn | 3 | under 0.1 |
| quant_offset | one transient a sample, a binary search of each comparator's trip point | comp_offset_*, comp_threshold, comp_window | 33 | 0.25 to 0.61 |
| quant_codes | all eight flip-flop states through decoder and matrix, at the held gates | quant_onehot, quant_refs | 3 | 0.7 |
| model | block decks at the corner and sample, then a 16384-clock -3 dBFS record on the model | sndr, sndr_stretch | 9 | 1.3 to 1.9 |
| model_eld | block decks, then the model with the loop delay swept from the quantizer's decision delay to Ts/2 | eld_tolerance | 3 | 1.4 to 1.7 |
| loop_dc | whole loop at a DC input, 172 clocks, then the model half | dc_tracking, model_agreement*, power, loop_retime, y2_range_* | 11 | 16.5 to 18.1 |
| loop_sine | whole loop with a -3 dBFS sine, 1068 clocks, xtrtol 2 | sine_tt, sine_retime, sine_y2_range_* | 1 | 62.8 |
| logic_bench | the calibration logic's sweep testbench and reset test in Icarus | logic_bench, logic_reset | 1 | under 0.1 |
| logic_flow | the logic through the stock OpenROAD flow, sky130hd, slow and fast Liberty | logic_routing, logic_setup, logic_hold | 1 | 4.0 |
| quant_decision (`signoff/quantizer.toml`) | decision 1 uV from the trip point and at 400 mV, retiming | quant_decision | 3 | about 2 |

The minutes are from the CI run of 2026-12-21, evening (`.ci/run` on a clean clone at 8ffd137,
eight cores, empty HOME). A sine record with gear integration ran beside it for the whole run
and a DC run for 18 minutes, so the machine held one or two runs more than CI alone would. The
whole run took 97.8 minutes and 332 core-minutes of CPU time, against the budget of 150
core-minutes and about 40 minutes (listed in `signoff/pending`); mekloop's three faults took
4.8 minutes at the end. loop_sine started 30.2 minutes in, behind the runs of the rows listed
before it, and set the wall time. The loop costs 5.8 to 6.3 s a simulated clock in loop_dc
at trtol 1 and 3.5 s in loop_sine at xtrtol 2. A 4 us copy of loop_dc with ngspice's statistics
took 7248 time points, 29% of them rejected by the truncation check, and 31267 Newton iterations,
with 70% of its time in device loads; the extracted quantizer's capacitors alone account for
about a third of that time (the same copy with them removed, 85.6 s against 130.6 s). Every loop
record is checked clock by clock against the comparators' latched decisions (rows loop_retime and
sine_retime); the flip-flop upsets that this check finds, and the settings that remove them, are
described under Results and in `doc/failures.rst`.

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
