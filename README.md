# mekloop

mekloop is a second-order continuous-time delta-sigma modulator on SKY130 at 1.8 V, made for
processor power telemetry. It converts a differential voltage of up to 0.6 V peak into a 2-bit
thermometer stream at 6.4 MHz, for a 50 kHz band (OSR 64), and it tunes its own integrator time
constants at every start-up. The target is 68 dB SNDR at about 150 uW.

We compensate the excess loop delay without a summing amplifier. The quantizer's last code selects
which taps of a reference ladder each comparator sees, which embeds the k = 0.5 direct path in
the references. The technique follows "An efficient technique for excess loop delay compensation
in continuous-time delta-sigma modulators" (Zhang, Chen and Temes, Electronics Letters 49(24),
2013).

```
            Rin = 3 units       Rz + C2 bank                +--------------------------------+
 inp/inn ---/\/\--+--[OTA1]--/\/\--+--[OTA2]-- y2 -----------| 3 two-pair StrongARM + SR latch |
                  |  C1 bank   R2                            | flip-flops on the falling edge  |-- d0 d1 d2
                  |                                          | one-hot decoder, 24-TG matrix   |
         DAC 3 units a side <------------------ d0 d1 d2 ----| ladder VQN..VQP, 7 x 0.1 V      |
         (VREFP / VREFN)                                     +--------------------------------+
 clk, rst_n --> calibration logic (SystemVerilog) <--> replica RC timer --> bank code b3..b0
```

## Results

Every row of the specification, with the figure of the last whole run. Source says whether the
figure comes from the schematic, the model or an extracted layout. Rows marked pending are
listed, with their reasons, in `signoff/pending`.

The figures below come from `signoff run signoff/mekloop.toml`, run by `.ci/run` in a clean
clone on 2026-12-20. All are from the schematic with estimated wire loads. No block is drawn yet, so nothing comes from
an extracted layout, and the model rows wait for the model.

| Row | Limit | Value | Where | Source | State |
| --- | --- | --- | --- | --- | --- |
| sine_tt, in-band SQNDR, -3 dBFS at 12.5 kHz | >= 68 dB | 54.9 dB | tt | schematic | missed, pending |
| dc_tracking | <= 0.5 %FS | 0.407 %FS | tt and ff_hot, vin = 0.40 V | schematic | met |
| power | <= 300 uW | 110.7 uW | tt, vin = 0.013 V | schematic | met (stretch 150 uW met) |
| rc_residual | <= 5 % | 1.76 % | tt, integrator 2 | schematic | met |
| rc_residual_mismatch | <= 5 % | 1.85 % | tt, 8 samples | schematic | met |
| cal_time | <= 40 clocks | 34.95 | every corner | schematic | met |
| ota_gain | >= 55 dB | 60.4 dB | ff_hot, OTA1 | schematic | met |
| ota_pm_dm | >= 50 deg | 60.7 deg | ff_hot, OTA2 | schematic | met |
| ota_pm_cm | >= 50 deg | 63.6 deg | ff_hot, OTA2 | schematic | met |
| startup | <= 6 us | 2.56 us | ss_cold | schematic | met |
| comp_offset_low / mid / high | sigma <= 8 mV | 4.10 / 3.82 / 5.79 mV | tt, 30 samples | schematic, not extracted | met on the schematic |
| sndr (stretch 72 dB) | >= 68 dB | | | model | pending |
| model_agreement, model_agreement_corners | <= 0.5 %FS | | | model | pending |
| eld_tolerance | <= 3 dB | | | model | pending |
| logic_bench, logic_reset, logic_routing, logic_setup, logic_hold | 0 / 0 / 0 / >= 0 ns / >= 0 ns | | | logic | pending |

The project adds rows of its own from the design review:

| Row | Limit | Value | Where | State |
| --- | --- | --- | --- | --- |
| quant_decision, decision at 1 uV overdrive | <= 78.125 ns | 18.3 ns | ss_cold | met |
| quant_onehot, states not one hot | 0 | 0 | every corner | met |
| dac_ron, dac_ron_vrefn | <= 300 ohm | 196 / 178 ohm | ss_cold | met |
| rc_residual_code0, either side of the change to code 0 | <= 5 % | 2.89 % | ss_cold, MIM x 1.027 | met |
| loop_retime, sine_retime, retimed codes that differ from the latches | 0 | 0 | every loop_dc run | met |
| ota1_offset, 3-sigma of OTA1's input offset | <= 1.2 mV | 9.65 mV | tt, 8 samples | missed, pending |

The sine record fails because the loop's effective excess delay is about 0.85 Ts, where the
ideal loop with c1 = 0.65 and c2 = 0.90 has lost its margin. Integrator 2 adds most of the
extra delay. The spectrum below shows it: the noise in band is flat instead of shaped, and a
peak near 0.55 MHz marks noise-transfer poles close to the unit circle. The details and the
next steps are in `doc/failures.rst`.

![loop_sine spectrum at tt](doc/plots/loop_sine_tt.png)

The plot is made by `tools/plot_spectrum.py` from the bitstream that the loop_sine post step
writes (`signoff sim signoff/mekloop.toml loop_sine --corner tt`, schematic). It comes from
an earlier run at 52.4 dB, with the quantizer before its input pairs and latch were enlarged.

## How it works

The two integrators are active-RC stages on a Miller two-stage fully differential OTA with a
continuous-time common-mode loop. Integrator 1 has R1 C1 = Ts. Integrator 2 has R2 C2 = Ts/0.65
and a resistor Rz = 0.9 R2 in series with C2, which adds the proportional path. From the DAC to
the quantizer the loop filter is then

    L(s) = c1/(s Ts)^2 + c2/(s Ts),   c1 = 0.65, c2 = 0.90

Both integrators invert, so the quantizer sees +L(s) times the input minus the DAC. The DAC is
three 300 kohm res_high_po units a side, switched between VREFP (1.2 V) and VREFN (0.6 V). A set
code bit pulls its unit on the p side to VREFN, so the DAC levels are +-VFS and +-VFS/3 with
VFS = 0.6 V. Each input resistor is three of the same units in parallel, with no switch, so the
input full scale equals the DAC's.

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

At start-up the calibration logic holds both integrators in reset and runs a successive
approximation on the 4-bit capacitor bank code. Each trial discharges a replica RC timer, charges
it from VREFP for six clocks and compares it with VCM, a crossing at RC ln 4 that depends on the
references alone. The replica is sized 2.7% below the target so the threshold sits half a step
above it and the search rounds. The same code sets the banks of both integrators. cal_done rises
34 to 36 clocks after rst_n, and the integrators are released with it.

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
| Calibration logic | `rtl/mekloop_cal.sv` |
| Testbenches | `benches/`, plain ngspice decks |
| Measurements on the records | `mekloop/` (Python), tested in `tests/` |
| Loop design and the ideal loop's SQNR | `model/loop_design.py` |
| Sizing tables and their generators | `tools/` |
| Sign-off configuration and open items | `signoff/mekloop.toml`, `signoff/pending` |
| Review findings, design failures | `doc/design_review.rst`, `doc/failures.rst` |

## Running it

The project needs ngspice 45 with its XSPICE code models and Icarus Verilog 13 (for d_cosim),
the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the project's
sign-off tool. Two commands do everything:

    make demo    # the loop at typical with a 13 mV DC input: mean code, cal code, power
    make test    # pytest, then signoff run on every configuration in signoff/

`.ci/run` installs what is missing and runs `make test`. The last line of `signoff run` is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.

While working on one block, run one bench at one corner, for example
`signoff sim signoff/mekloop.toml ota_loop --corner ss_cold`.

## Verification

Every bench is a plain ngspice deck in `benches/`, run by signoff at tt (1.8 V, 27 C), ss_cold
(1.71 V, -20 C, high R and C) and ff_hot (1.89 V, 105 C, low R and C), with fixed-seed mismatch
where a row asks for samples. Each run uses one thread. The loop benches run the whole modulator
on transistors, with the calibration logic in Icarus through d_cosim and kit buffers on its
outputs. A loop run starts with reset, calibrates, and takes its 128-clock DC window (or the
1024-clock sine record) from clock 44, within 8 clocks of cal_done.

| Bench | What it runs | Rows | Runs | Minutes a run |
| --- | --- | --- | --- | --- |
| ota_loop | each OTA in its integrator, .ac with loop-gain probes | ota_gain, ota_pm_dm, ota_pm_cm | 3 | 0.7 to 1.1 |
| ota_offset | OTA1 in its integrator at DC, with mismatch | ota1_offset | 8 | under 0.1 |
| startup | bias and both integrators from a supply ramp | startup | 3 | 0.2 |
| cal | logic, timer and the integrators' passives | rc_residual, rc_residual_mismatch, cal_time, rc_residual_code0 | 13 | 0.5 to 0.9 |
| dac | DAC switch resistance at DC | dac_ron, dac_ron_vrefn | 3 | under 0.1 |
| quant_offset | threshold search per comparator, with mismatch | comp_offset_* | 30 | 1.4 to 2.1 |
| quant_decision | decision at 1 uV and 400 mV overdrive, retiming | quant_decision | 3 | 4.4 to 4.7 |
| quant_codes | all eight flip-flop states through decoder and matrix | quant_onehot | 3 | 0.3 to 0.4 |
| loop_dc | whole loop at a DC input, 172 clocks | dc_tracking, power, loop_retime, model_agreement* | 11 | 8.5 to 12.3 |
| loop_sine | whole loop with a -3 dBFS sine, 1068 clocks | sine_tt, sine_retime | 1 | about 60 |

The minutes are from the run of 2026-12-20 with all eight cores busy. The loop costs about 3.7 s a
simulated clock there (2.7 s on a quiet machine). Each clock edge costs 40 to 50 time points, so
the loop benches run with KLU and device bypass and without a step limit. Because ngspice was
seen to flip a kit flip-flop within one long step, every loop record is checked clock by clock
against the comparators' latched decisions (rows loop_retime and sine_retime). `.ci/run` on a
clean clone took 71 minutes on eight cores and 214 core-minutes, over the 200 planned, with
loop_sine as the longest run.

The measurements written here (the triangle-weighted mean code, the in-band SQNDR, the power sum
and the retiming check in `mekloop/`) have their own tests in `tests/`, with known answers,
both orders where a worst is picked, and garbled or missing inputs that must fail. The planted
fault `tests/faults/ota_miller_cap.patch` shrinks OTA2's Miller capacitor by a decade and must
fail ota_pm_dm.

`make design` prints the loop coefficients from the component values and the ideal loop's SQNR
(81.7 dB at 0.03 Ts, 81.9 dB at 0.5 Ts and 82.0 dB with the DAC units' distributed delay of
0.126 Ts added, from `model/loop_design.py`, 8192 clocks).
