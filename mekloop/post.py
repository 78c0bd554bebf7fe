"""Figures of the loop benches, from the records their decks write in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

from mekloop.measure import (
    LOGIC_MARGIN,
    MeasurementError,
    code_values,
    decimator_settling,
    full_scale_run,
    logic_levels,
    power_uw,
    read_columns,
    settled_index,
    sinc2_mean,
    sqndr_db,
    tracking_error_pct,
)

# record layout shared with benches/loop_dc.sp and benches/loop_sine.sp
SAMPLES_PER_CLOCK = 4
SAMPLE_PHASE = 1
LATCH_PHASE = 2
WINDOW_START = 44
DONE_BEFORE_WINDOW = 9
DC_WINDOW = 128
SINE_RECORD = 1024
SINE_TONE_BIN = 2
BAND_BIN = 8
COLUMNS = ("d0", "d1", "d2", "cal_done", "b0", "b1", "b2", "b3", "b4", "ql", "qm", "qh")
LATCHES = (("d0", "ql"), ("d1", "qm"), ("d2", "qh"))

# record layout shared with benches/loop_overload.sp
VFS = 0.6
OVERLOAD_COLUMNS = ("d0", "d1", "d2", "cal_done", "ql", "qm", "qh")
OVERLOAD_START = 52
OVERLOAD_BACK = 68
Y2_LOW = 0.28
Y2_HIGH = 1.52

# record layout shared with benches/quant_stress.sp
TS = 156.25e-9
STRESS_COLUMNS = ("d0", "d1", "d2", "ql", "qm", "qh")
STRESS_FIRST_FALL = 88.625e-9
STRESS_SKIP = 8
LATCH_LEAD = 10e-9
FLOP_SETTLE = 5e-9


def clock_samples(folder, vdd):
    """Logic levels of each recorded node, one sample a clock, between clock edges."""
    _, columns = read_columns(Path(folder) / "codes.txt", len(COLUMNS))
    levels = {}
    for name, volts in zip(COLUMNS, columns):
        phase = LATCH_PHASE if name in dict(LATCHES).values() else SAMPLE_PHASE
        levels[name] = logic_levels(volts[phase::SAMPLES_PER_CLOCK], vdd)
    return levels


def retime_errors(levels, first, stop):
    """Clocks whose retimed code differs from the SR latches just before the falling edge.

    The comparators' SR latches are sampled before the falling edge of clock k and
    the flip-flops' outputs in clock k + 1, so the two must agree bit for bit.
    """
    errors = 0
    for k in range(first, stop - 1):
        if any(levels[flop][k + 1] != levels[latch][k] for flop, latch in LATCHES):
            errors += 1
    return errors


def done_clock(levels):
    """First clock at which cal_done is high; it must stay high after."""
    done = levels["cal_done"]
    high = np.flatnonzero(done)
    if high.size == 0:
        raise MeasurementError("cal_done never rose")
    first = int(high[0])
    if not np.all(done[first:]):
        raise MeasurementError("cal_done fell again after rising")
    return first


def window_codes(levels, length):
    first = done_clock(levels)
    if first > WINDOW_START or WINDOW_START - first > DONE_BEFORE_WINDOW:
        raise MeasurementError(f"cal_done at clock {first}; the window starts at {WINDOW_START}")
    stop = WINDOW_START + length
    if levels["d0"].size < stop:
        raise MeasurementError(f"record holds {levels['d0'].size} clocks, {stop} needed")
    part = slice(WINDOW_START, stop)
    return code_values(levels["d0"][part], levels["d1"][part], levels["d2"][part]), first


def bank_code(levels):
    last = -1
    return sum(int(levels[f"b{bit}"][last]) << bit for bit in range(5))


def read_power(folder):
    """(volts, mean current) of each source, from the lines 'name volts amps' of power.txt."""
    path = Path(folder) / "power.txt"
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    sources = []
    for line in lines:
        if not line.strip():
            continue
        fields = line.split()
        try:
            sources.append((float(fields[1]), float(fields[2])))
        except (IndexError, ValueError) as error:
            raise MeasurementError(f"{path}: cannot read '{line}'") from error
    if not sources:
        raise MeasurementError(f"{path} is empty")
    return sources


def loop_dc(folder, vdd, vin):
    """Prints the DC run's figures; returns the calibration and the mean code for the model half."""
    levels = clock_samples(folder, vdd)
    values, first = window_codes(levels, DC_WINDOW)
    mean = sinc2_mean(values)
    code = bank_code(levels)
    print(f"retime_errors = {retime_errors(levels, WINDOW_START, WINDOW_START + DC_WINDOW)}")
    print(f"done_clock = {first}")
    print(f"cal_code = {code}")
    print(f"mean_code = {mean:.5f}")
    print(f"error_pct = {tracking_error_pct(mean, vin):.4f}")
    print(f"power_uw = {power_uw(read_power(folder)):.2f}")
    return {"done_clock": first, "cal_code": code, "mean_code": mean}


def loop_sine(folder, vdd):
    levels = clock_samples(folder, vdd)
    values, first = window_codes(levels, SINE_RECORD)
    np.savetxt(Path(folder) / "bitstream.txt", values, fmt="%.6f")
    print(f"retime_errors = {retime_errors(levels, WINDOW_START, WINDOW_START + SINE_RECORD)}")
    print(f"done_clock = {first}")
    print(f"cal_code = {bank_code(levels)}")
    print(f"sqndr_db = {sqndr_db(values, SINE_TONE_BIN, BAND_BIN):.2f}")
    for code, level in enumerate((-1.0, -1.0 / 3.0, 1.0 / 3.0, 1.0)):
        print(f"code{code}_count = {int(np.count_nonzero(np.isclose(values, level)))}")


def y2_inside(y2p, y2n):
    """Per clock: every sample of both sides of integrator 2 inside OTA2's range."""
    clocks = min(y2p.size, y2n.size) // SAMPLES_PER_CLOCK
    if clocks == 0:
        raise MeasurementError("no integrator 2 samples")
    both = np.vstack([y2p[: clocks * SAMPLES_PER_CLOCK], y2n[: clocks * SAMPLES_PER_CLOCK]])
    inside = (both >= Y2_LOW) & (both <= Y2_HIGH)
    return inside.reshape(2, clocks, SAMPLES_PER_CLOCK).all(axis=(0, 2))


def loop_overload(folder, vdd, vin, vover):
    """Clocks from the input's return from `vover` to `vin` until the loop recovers.

    The loop has recovered once integrator 2 is back inside OTA2's range on
    both sides, at every sample, to the end of the record. The clocks that the
    codes stay at full scale and the clocks until a sinc2 decimator's output
    tracks the input again are printed beside it.
    """
    _, columns = read_columns(Path(folder) / "overload.txt", len(OVERLOAD_COLUMNS) + 2)
    levels = {}
    for name, volts in zip(OVERLOAD_COLUMNS, columns):
        phase = LATCH_PHASE if name in dict(LATCHES).values() else SAMPLE_PHASE
        levels[name] = logic_levels(volts[phase::SAMPLES_PER_CLOCK], vdd)
    first = done_clock(levels)
    if first > OVERLOAD_START - DONE_BEFORE_WINDOW:
        raise MeasurementError(f"cal_done at clock {first}, too close to the overload at clock {OVERLOAD_START}")
    stop = levels["d0"].size
    values = code_values(levels["d0"][first:], levels["d1"][first:], levels["d2"][first:])
    over = values[OVERLOAD_START - first : OVERLOAD_BACK - first]
    if abs(vover) <= VFS or abs(vin) >= VFS:
        raise MeasurementError(f"the step must go from {vin} V inside full scale to {vover} V beyond it")
    top = float(np.sign(vover))

    after = values[OVERLOAD_BACK - first :]
    inside = y2_inside(columns[-2], columns[-1])

    print(f"done_clock = {first}")
    print(f"retime_errors = {retime_errors(levels, first, stop)}")
    print(f"overload_top_codes = {int(np.count_nonzero(np.isclose(over, top)))}")
    print(f"full_scale_clocks = {full_scale_run(after, top)}")
    print(f"recovery_clocks = {settled_index(inside[OVERLOAD_BACK:], 1)}")
    print(f"decimator_clocks = {decimator_settling(after, vin / VFS)}")


def retime_mismatches(time, flops, latches, vdd, first_fall, skip):
    """Clocks whose retimed code departs from what the SR latches held before its falling edge.

    The latches are read LATCH_LEAD before falling edge k. Every sample of the
    flip-flops from FLOP_SETTLE after that edge up to the next falling edge must
    then lie on the same side, within the logic margin of its rail.
    Returns (clocks checked, clocks in error, clocks at each code).
    """
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("record time must rise")
    clocks = int(np.floor((time[-1] - first_fall) / TS))
    if clocks <= skip + 1:
        raise MeasurementError(f"record holds {clocks} clocks, more than {skip + 1} needed")
    high_level = (1 - LOGIC_MARGIN) * vdd
    low_level = LOGIC_MARGIN * vdd
    errors = 0
    codes = np.zeros(len(flops) + 1, dtype=int)
    for k in range(skip, clocks):
        fall = first_fall + k * TS
        read = int(np.searchsorted(time, fall - LATCH_LEAD))
        held = [int(logic_levels([latch[read]], vdd)[0]) for latch in latches]
        first, stop = np.searchsorted(time, [fall + FLOP_SETTLE, fall + TS], side="right")
        if stop <= first:
            raise MeasurementError(f"no flip-flop samples in clock {k}")
        wrong = False
        for flop, bit in zip(flops, held):
            part = np.asarray(flop[first:stop], dtype=float)
            wrong |= bool(np.any(part <= high_level) if bit else np.any(part >= low_level))
        errors += wrong
        codes[sum(held)] += 1
    return clocks - skip, errors, codes


def quant_stress(folder, vdd):
    time, columns = read_columns(Path(folder) / "stress.txt", len(STRESS_COLUMNS))
    record = dict(zip(STRESS_COLUMNS, columns))
    flops = [record[flop] for flop, _ in LATCHES]
    latches = [record[latch] for _, latch in LATCHES]
    clocks, errors, codes = retime_mismatches(time, flops, latches, vdd, STRESS_FIRST_FALL, STRESS_SKIP)
    print(f"stress_clocks = {clocks}")
    for code, count in enumerate(codes):
        print(f"latched_code{code}_clocks = {count}")
    print(f"retime_errors = {errors}")


def main(argv):
    benches = ("loop_dc", "loop_sine", "loop_overload", "quant_stress")
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m mekloop.post {'|'.join(benches)}", file=sys.stderr)
        return 2
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        if argv[1] == "loop_dc":
            loop_dc(folder, vdd, float(os.environ["SIGNOFF_VIN"]))
        elif argv[1] == "loop_overload":
            loop_overload(folder, vdd, float(os.environ["SIGNOFF_VIN"]), float(os.environ["SIGNOFF_VOVER"]))
        elif argv[1] == "quant_stress":
            quant_stress(folder, vdd)
        else:
            loop_sine(folder, vdd)
    except (KeyError, ValueError, MeasurementError) as error:
        print(f"post failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
