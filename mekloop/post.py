"""Figures of the loop benches, from the records their decks write in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

from mekloop.measure import (
    MeasurementError,
    code_values,
    logic_levels,
    power_uw,
    read_columns,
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


def main(argv):
    if len(argv) != 2 or argv[1] not in ("loop_dc", "loop_sine"):
        print("usage: python3 -m mekloop.post loop_dc|loop_sine", file=sys.stderr)
        return 2
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        if argv[1] == "loop_dc":
            loop_dc(folder, vdd, float(os.environ["SIGNOFF_VIN"]))
        else:
            loop_sine(folder, vdd)
    except (KeyError, ValueError, MeasurementError) as error:
        print(f"post failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
