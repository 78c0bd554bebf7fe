#!/usr/bin/env python3
"""Loop coefficients from the component values, and the loop's SQNR, ideal or from measured responses."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from mekloop.measure import MeasurementError, read_columns, sqndr_db  # noqa: E402

TS = 1 / 6.4e6
OSR = 64
LEVELS = np.array([-1.0, -1.0 / 3.0, 1.0 / 3.0, 1.0])
THRESHOLDS = np.array([-2.0 / 3.0, 0.0, 2.0 / 3.0])
K_DIRECT = 0.5

# DAC unit (spice/mekloop_runit.spice): ten res_high_po segments, W = 2 um, L = 183.6 um,
# each with the kit's poly-to-substrate capacitance of 0.106 fF/um2 over W x (L + 2.08 um)
UNIT_R = 300e3
UNIT_SEGMENTS = 10
SEGMENT_AREA_UM2 = 2 * (183.6 + 2.08)
POLY_CAP_F_PER_UM2 = 0.106e-15

# component values of the integrators, as drawn in spice/
# Integrator 2 has K2 base banks in parallel a side, with R2 = Rz = 250 kohm / K2.
BANK = 1.5625e-12
R1 = 100e3
C1 = BANK
K2 = 2
R2 = 250e3 / K2
C2 = K2 * BANK
RZ = R2
CF = 200e-15

# loop delay from the comparators' sampling to the DAC's new level, in clocks
# Half a clock of retiming and 0.5 ns more, read from a loop_dc record at tt:
# the flip-flops follow the falling edge by 0.3 to 0.5 ns, the DAC slice's two
# inverters add about 0.1 ns, and the sampling switches open 0.2 ns after the
# rising edge.
LOOP_DELAY = 0.5 + 0.5e-9 / TS

# integrator 2's range in the loop, 0.28 to 1.52 V single-ended around VCM
# (rows y2_range_low and y2_range_high), as a differential peak in VFS
Y2_LIMIT_VFS = 2 * (1.52 - 0.9) / 0.6

# figures of the design check
# Each SQNR from measured responses averages the noise of four tones, because
# one 8192-clock record scatters by about 1.5 dB with the tone.
DESIGN_SAMPLES = 8192
DESIGN_TONES = (11, 17, 29, 37)
DESIGN_DBFS = -3.0
RC_ERRORS = (-0.05, 0.0, 0.05)
DELAYS = (0.05, 0.5, 0.63, 0.75, 0.9, 1.0)
STABLE_DELAYS = (0.63, 0.75)

# the transistor record of benches/loop_sine.sp
RECORD_SAMPLES = 1024
RECORD_TONE = 2
RECORD_BAND = 8
RECORD_STARTS = (44, 100, 256, 300, 400, 555, 700, 900)


def coefficients(r1, c1, r2, c2, rz, ts=TS):
    """(c1, c2) of L(s) = c1/(s Ts)^2 + c2/(s Ts) from both integrators' passives."""
    tau1 = r1 * c1
    tau2 = r2 * c2
    return ts * ts / (tau1 * tau2), (rz / r2) * ts / tau1


def rolloff_clocks(rz, cf, ts=TS):
    """Time constant Rz Cf of the proportional path's roll-off, in clocks (0 for no Cf)."""
    return rz * cf / ts


def unit_delay(r=UNIT_R, segments=UNIT_SEGMENTS):
    """Current delay of a distributed RC line into a virtual ground, RC/6, in clocks."""
    capacitance = segments * SEGMENT_AREA_UM2 * POLY_CAP_F_PER_UM2
    return r * capacitance / 6 / TS


def simulate(coef1, coef2, delay, samples, amplitude, tone_bin, k=K_DIRECT, settle=256, dc=0.0, peak=False):
    """Exact continuous-time run of the ideal loop, in units of VFS.

    Integrator 1 integrates (u - v)/Ts, integrator 2 integrates c1 times that, and
    the quantizer sees x2 + c2 x1. Both are exact for piecewise-constant v and a
    sine u. The quantizer compares at each clock against thresholds shifted by
    k times the level on the DAC, and the new level reaches the DAC `delay` clocks
    later. Time is in clocks. With `peak`, the largest quantizer input after the
    settling clocks is returned too.
    """
    if not 0 < delay <= 1:
        raise ValueError("delay must lie in (0, 1] clocks")
    omega = 2 * math.pi * tone_bin / samples

    def integrals(t0, t1):
        # first and second integrals of dc + amplitude sin(omega t) from t0
        h = t1 - t0
        u1 = dc * h + amplitude / omega * (math.cos(omega * t0) - math.cos(omega * t1))
        u2 = dc * h * h / 2 + amplitude / omega * (math.cos(omega * t0) * h - (math.sin(omega * t1) - math.sin(omega * t0)) / omega)
        return u1, u2

    def advance(x1, x2, v, t0, t1):
        h = t1 - t0
        u1, u2 = integrals(t0, t1)
        x2 = x2 + coef1 * (x1 * h + u2 - v * h * h / 2)
        x1 = x1 + u1 - v * h
        return x1, x2

    # no DAC level before the first decision
    x1 = x2 = 0.0
    v = 0.0
    out = np.empty(samples + settle)
    largest = 0.0
    for n in range(samples + settle):
        t = n - settle
        y = x2 + coef2 * x1
        if n >= settle:
            largest = max(largest, abs(y))
        code = int(np.searchsorted(THRESHOLDS + k * v, y))
        new = LEVELS[code]
        out[n] = new
        x1, x2 = advance(x1, x2, v, t, t + delay)
        v = new
        x1, x2 = advance(x1, x2, v, t + delay, t + 1)
    if peak:
        return out[settle:], largest
    return out[settle:]


def ideal_sqnr(coef1, coef2, delay, samples=8192, dbfs=-3.0, tone_bin=11):
    values = simulate(coef1, coef2, delay, samples, 10 ** (dbfs / 20), tone_bin)
    return sqndr_db(values, tone_bin, samples // (2 * OSR))


def largest_input(coef1, coef2, delay, sine, limit=Y2_LIMIT_VFS, samples=4096, step=0.01):
    """Largest DC level or sine amplitude, in VFS, that keeps the quantizer input within `limit`.

    Amplitudes are tried upward from 0.5 VFS, and the last one below the first that
    crosses the limit is returned, because past the edge the loop's states grow
    without bound and a bisection could land on a lucky record.
    """
    amplitude = 0.5
    while amplitude < 1.0:
        if sine:
            _, largest = simulate(coef1, coef2, delay, samples, amplitude, 5, peak=True)
        else:
            _, largest = simulate(coef1, coef2, delay, samples, 0.0, 5, dc=amplitude, peak=True)
        if largest > limit:
            return amplitude - step
        amplitude = round(amplitude + step, 6)
    return amplitude


# Loop from its sampled responses
#
# Between the DAC and the quantizer the loop is linear, so the quantizer input at
# clock n is yu[n] - sum over k >= 1 of g[k] v[n - k]: g is the response at the
# sampling instants to one clock of DAC level, starting `delay` clocks after a
# sample, and yu the response to the input. Any filter, ideal or measured, enters
# the loop through these two sequences alone.


def run_loop(pulse, drive, k=K_DIRECT):
    """Levels chosen by the quantizer, and its input, for pulse response g and input response yu."""
    pulse = np.asarray(pulse, dtype=float)
    drive = np.asarray(drive, dtype=float)
    count = drive.size
    if pulse.size < count or pulse[0] != 0:
        raise ValueError("the pulse response must be causal and as long as the run")
    levels = np.zeros(count)
    inputs = np.empty(count)
    # history holds v[n - 1], v[n - 2], ... v[0] contiguously at its end
    history = np.zeros(count)
    for n in range(count):
        y = drive[n] - np.dot(pulse[1 : n + 1], history[count - n :])
        last = levels[n - 1] if n else 0.0
        levels[n] = LEVELS[int(np.searchsorted(THRESHOLDS + k * last, y))]
        inputs[n] = y
        history[count - 1 - n] = levels[n]
    return levels, inputs


def expm(matrix):
    """Matrix exponential by scaling, a Taylor series and squaring."""
    matrix = np.asarray(matrix, dtype=float)
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25)))) if norm > 0.25 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(matrix.shape[0])
    term = np.eye(matrix.shape[0])
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def ideal_filter(coef1, coef2, rolloff=0.0, leak=0.0):
    """State-space (A, b, c) of the loop filter from (u - v) to the quantizer, time in clocks.

    x1 integrates the error, x2 integrates c1 x1, and the proportional path c2 x1
    passes a first-order roll-off of time constant `rolloff` (Rz Cf). `leak` gives
    both integrators a finite DC gain of 1/leak, for checks against measured data.
    """
    if rolloff > 0:
        a = np.array([[-leak, 0, 0], [coef1, -leak, 0], [1 / rolloff, 0, -1 / rolloff]])
        b = np.array([1.0, 0, 0])
        c = np.array([0, 1.0, coef2])
    else:
        a = np.array([[-leak, 0], [coef1, -leak]])
        b = np.array([1.0, 0])
        c = np.array([coef2, 1.0])
    return a, b, c


def state_responses(a, b, c, delay, count, amplitude, tone_bin, samples, dc=0.0):
    """Exact g and yu of a continuous-time state-space filter, time in clocks.

    The DAC pulse is one clock long from `delay` after a sample; the input is
    dc + amplitude sin(2 pi tone_bin n / samples), starting at clock 0.
    """
    order = a.shape[0]

    # DAC pulse: x(t) = integral of exp(A s) b over the part of the pulse before t
    augmented = np.zeros((order + 1, order + 1))
    augmented[:order, :order] = a
    augmented[:order, order] = b
    pulse = np.zeros(count)
    if count > 1:
        pulse[1] = c @ expm(augmented * (1 - delay))[:order, order]
    state = expm(a * (1 - delay)) @ expm(augmented)[:order, order]
    step = expm(a)
    for n in range(2, count):
        pulse[n] = c @ state
        state = step @ state

    # input: the filter's states, sin, cos and a constant, one clock at a time
    omega = 2 * math.pi * tone_bin / samples
    size = order + 3
    system = np.zeros((size, size))
    system[:order, :order] = a
    system[:order, order] = b * amplitude
    system[:order, order + 2] = b * dc
    system[order, order + 1] = omega
    system[order + 1, order] = -omega
    advance = expm(system)
    z = np.zeros(size)
    z[order + 1] = 1.0
    z[order + 2] = 1.0
    drive = np.empty(count)
    for n in range(count):
        drive[n] = c @ z[:order]
        z = advance @ z
    return pulse, drive


def read_responses(folder):
    """Frequency and both integrators' responses y/u from responses.txt of ota_loop.

    The file holds frequency, then real and imaginary parts of integrator 1 and of
    integrator 2, as ngspice wrdata pairs. Both integrators invert, so the sign of
    each is turned here and the product is the loop filter from the DAC.
    """
    frequency, columns = read_columns(Path(folder) / "responses.txt", 4)
    h1 = -(columns[0] + 1j * columns[1])
    h2 = -(columns[2] + 1j * columns[3])
    if frequency.size < 50 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("responses.txt: frequencies must rise from above 0 Hz")
    return frequency, h1, h2


def rc_factors(frequency, measured, target, tau2=None, ratio=None):
    """Factors that move H1 and H2 from the RC errors they were measured at to a target error.

    H1 = 1/(s R1 C1) scales as a whole. H2 = 1/(s R2 C2) + Rz/R2, and an RC error
    scales only its first term.
    """
    tau2 = R2 * C2 if tau2 is None else tau2
    ratio = RZ / R2 if ratio is None else ratio
    integral = 1 / (2j * math.pi * frequency * tau2)
    first = (1 + measured[0]) / (1 + target)
    second = (integral / (1 + target) + ratio) / (integral / (1 + measured[1]) + ratio)
    return first, second


def read_passives(folder):
    """RC errors of both integrators' passives at the bench's bank code, from passives.txt.

    ota_loop writes one DAC unit's resistance, R2 and one bank's capacitance at
    the bank code it holds; integrator 1's R1 is a third of a unit.
    """
    path = Path(folder) / "passives.txt"
    try:
        unit, r2, bank = (float(field) for field in path.read_text().split())
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not all(math.isfinite(x) and x > 0 for x in (unit, r2, bank)):
        raise MeasurementError(f"{path}: passives must be positive")
    return unit / 3 * bank / (R1 * C1) - 1, r2 * K2 * bank / (R2 * C2) - 1


def interpolate_response(frequency, response, grid):
    """Complex response on a grid of frequencies >= 0: log magnitude and phase, linear in log f.

    Below the first measured point the real part is held and the imaginary part
    falls linearly to zero at DC, as for any response with a finite DC gain. Above
    the last point the response is zero.
    """
    magnitude = np.log(np.abs(response))
    phase = np.unwrap(np.angle(response))
    where = np.log(np.clip(grid, frequency[0], frequency[-1]))
    result = np.exp(np.interp(where, np.log(frequency), magnitude) + 1j * np.interp(where, np.log(frequency), phase))
    low = grid < frequency[0]
    result[low] = response[0].real + 1j * response[0].imag * grid[low] / frequency[0]
    result[grid > frequency[-1]] = 0
    return result


class MeasuredFilter:
    """g and yu of a loop filter known by its frequency response, by inverse FFT.

    The response is sampled on 2^22 points, `substeps` a clock, over a length that
    must exceed the settling of the finite DC gain, or the inverse FFT folds the
    tail back onto the first clocks. The length is doubled, at fewer substeps,
    until the tail has died out. The input is held over each substep at its value
    in the middle of it.
    """

    def __init__(self, frequency, loop, delay=LOOP_DELAY, points=2 ** 22, lengths=(2 ** 18, 2 ** 19, 2 ** 20)):
        for length in lengths:
            substeps = points // length
            step = TS / substeps
            signed = np.fft.fftfreq(points, step)
            response = interpolate_response(frequency, loop, np.abs(signed))
            response[signed < 0] = np.conj(response[signed < 0])
            s = 2j * math.pi * signed
            with np.errstate(divide="ignore", invalid="ignore"):
                dac = np.exp(-s * delay * TS) * (1 - np.exp(-s * TS)) / s
                hold = (1 - np.exp(-s * step)) / s
            dac[0] = TS
            hold[0] = step
            pulse = np.fft.ifft(response * dac).real[::substeps] / step

            # The last clocks before the wrap hold the small acausal error of the
            # interpolated response, so the tail is judged in the third quarter.
            tail = np.abs(pulse[length // 2 : 3 * length // 4]).max()
            if tail <= 1e-4 * np.abs(pulse).max():
                break
        else:
            raise MeasurementError(f"pulse response still {tail:.3g} after {length // 2} clocks; the FFT is too short")
        pulse[0] = 0.0
        self.pulse = pulse
        self.hold = np.fft.ifft(response * hold).real / step
        self.substeps = substeps

    def responses(self, count, amplitude, tone_bin, samples, dc=0.0):
        fine = count * self.substeps
        times = (np.arange(fine) + 0.5) / self.substeps
        signal = dc + amplitude * np.sin(2 * math.pi * tone_bin * times / samples)
        size = 1 << int(math.ceil(math.log2(2 * fine)))
        spectrum = np.fft.rfft(signal, size) * np.fft.rfft(self.hold[:fine], size)
        drive = np.fft.irfft(spectrum, size)[:fine : self.substeps]
        return self.pulse[:count], drive


def measured_loop(frequency, h1, h2, error=0.0, passive=(0.0, 0.0)):
    """Loop filter from the DAC to the quantizer at an RC error, from both measured responses.

    The bench holds one bank code at every corner, while calibration would move it,
    so each integrator is moved from its passive RC error at that code to the
    error that calibration leaves. The OTAs' own gain errors stay.
    """
    first, second = rc_factors(frequency, passive, error)
    return h1 * first * h2 * second


def predict(model, samples, tone_bin, band_bin, dbfs=DESIGN_DBFS, settle=256):
    """SQNR, levels and quantizer input of the loop, over the record after `settle` clocks."""
    pulse, drive = model.responses(samples + settle, 10 ** (dbfs / 20), tone_bin, samples)
    levels, inputs = run_loop(pulse, drive)
    values = levels[settle:]
    return sqndr_db(values, tone_bin, band_bin), values, inputs[settle:]


def histogram(values):
    return [int(np.count_nonzero(np.isclose(values, level))) for level in LEVELS]


def mean_sqnr_db(values):
    """SQNR of the noise power averaged over several records of equal signal."""
    return -10 * math.log10(np.mean([10 ** (-value / 10) for value in values]))


def design_report(samples):
    coef1, coef2 = coefficients(R1, C1, R2, C2, RZ)
    rolloff = rolloff_clocks(RZ, CF)
    print(f"c1 = {coef1:.4f}")
    print(f"c2 = {coef2:.4f}")
    print(f"rolloff_fs = {1 / (2 * math.pi * rolloff):.3f}")
    print(f"dac_unit_delay_ts = {unit_delay():.3f}")
    amplitude = 10 ** (DESIGN_DBFS / 20)
    retimed = math.inf
    for delay in DELAYS:
        row = []
        for error in RC_ERRORS:
            a, b, c = ideal_filter(coef1 / (1 + error) ** 2, coef2 / (1 + error), rolloff)
            values = []
            for tone in DESIGN_TONES:
                pulse, drive = state_responses(a, b, c, delay, samples + 256, amplitude, tone, samples)
                levels, _ = run_loop(pulse, drive)
                values.append(sqndr_db(levels[256:], tone, samples // (2 * OSR)))
            row.append(mean_sqnr_db(values))
        if 0.5 <= delay <= 0.75:
            retimed = min(retimed, min(row))
        print(f"ideal loop at {delay:.2f} Ts, RC -5 / 0 / +5 %: " + " / ".join(f"{x:.1f}" for x in row) + " dB")

    # the retimed half clock plus up to a quarter clock in the DAC units and integrators
    print(f"ideal_sqnr_retimed_db = {retimed:.2f}")

    dc_input = sine_input = math.inf
    for delay in STABLE_DELAYS:
        for error in RC_ERRORS:
            coef = (coef1 / (1 + error) ** 2, coef2 / (1 + error), delay)
            dc_input = min(dc_input, largest_input(*coef, sine=False))
            sine_input = min(sine_input, largest_input(*coef, sine=True))
    print(f"largest_dc_input_vfs = {dc_input:.2f}")
    print(f"largest_sine_input_dbfs = {20 * math.log10(sine_input):.1f}")


def measured_report(folder, record):
    frequency, h1, h2 = read_responses(folder)
    passive = read_passives(folder)
    print(f"int1_passive_rc_error_pct = {100 * passive[0]:.2f}")
    print(f"int2_passive_rc_error_pct = {100 * passive[1]:.2f}")
    for error in RC_ERRORS:
        model = MeasuredFilter(frequency, measured_loop(frequency, h1, h2, error, passive))
        values = []
        peak = 0.0
        for tone in DESIGN_TONES:
            value, _, inputs = predict(model, DESIGN_SAMPLES, tone, DESIGN_SAMPLES // (2 * OSR))
            values.append(value)
            peak = max(peak, np.abs(inputs).max())
        name = f"design_rc{round(error * 100):+d}".replace("+", "p").replace("-", "m")
        print(f"design_sqnr_db = {mean_sqnr_db(values):.2f}")
        print(f"{name}_db = {mean_sqnr_db(values):.2f}")
        print(f"{name}_worst_tone_db = {min(values):.2f}")
        print(f"{name}_y2_peak_vfs = {peak:.3f}")
    if record == "tt":
        # loop_sine runs at typical, where the bench holds the code that calibration picks
        model = MeasuredFilter(frequency, measured_loop(frequency, h1, h2, passive[0], passive))
        values = []
        counts = np.zeros(len(LEVELS))
        for settle in RECORD_STARTS:
            value, levels, _ = predict(model, RECORD_SAMPLES, RECORD_TONE, RECORD_BAND, settle=settle)
            values.append(value)
            counts += histogram(levels)
        print(f"record_sqndr_db = {mean_sqnr_db(values):.2f}")
        print(f"record_sqndr_lowest_db = {min(values):.2f}")
        print(f"record_sqndr_highest_db = {max(values):.2f}")
        for code, count in enumerate(counts / len(RECORD_STARTS)):
            print(f"record_code{code}_count = {count:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=DESIGN_SAMPLES)
    parser.add_argument("--measured", metavar="DIR", help="folder with responses.txt; $SIGNOFF_DIR if empty")
    parser.add_argument("--record", metavar="CORNER", default="", help="also predict the loop_sine record at tt")
    args = parser.parse_args(argv)
    if args.measured is None:
        design_report(args.samples)
        return 0
    folder = args.measured or os.environ.get("SIGNOFF_DIR", "")
    try:
        measured_report(folder, args.record)
    except (MeasurementError, ValueError) as error:
        print(f"loop design failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
