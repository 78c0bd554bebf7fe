"""Continuous-time model of the mekloop loop, stepped exactly from one clock to the next."""

import math
from dataclasses import replace

import numpy as np

from blocks import TS
from fit import fit_error, vector_fit
from loop_design import C2, CF, LOOP_DELAY, R2, RZ, expm
from mekloop.measure import MeasurementError

VFS = 0.6
K_DIRECT = 0.5
REFERENCE = 0.3  # VREFP - VCM and VCM - VREFN
LADDER_STEP = (1.25 - 0.55) / 7
FIT_BAND = 2e8
FIT_TOLERANCE = 0.01
FIT_ORDERS = ((2, 2), (3, 3), (4, 3), (4, 4))

# res_high_po body: tc1 and tc2 about tnom = 30 C, from the kit's
# sky130_fd_pr__model__r+c.model.spice (tc1rpolybody, tc2rpolybody)
POLY_TC1 = 0.514e-3
POLY_TC2 = 1.22e-6
POLY_TNOM = 30.0
COLD = -20.0
HOT = 105.0


def poly_resistance(temperature):
    """res_high_po body resistance at `temperature` in C, relative to tnom."""
    difference = temperature - POLY_TNOM
    return 1 + POLY_TC1 * difference + POLY_TC2 * difference**2


# a calibration at -20 C run at 105 C; the reverse is its inverse
DRIFT = poly_resistance(HOT) / poly_resistance(COLD)


def drifted(blocks, ratio):
    """Blocks with every resistor of the loop `ratio` times its calibrated value and the capacitors held.

    The bank code stays where calibration left it, so the conductances of the
    input and DAC units fall by the ratio and their distributed delay grows by
    it. Integrator 2 is moved by its passive network alone: with every resistor
    times r, Z/R2 = 1/(s r R2 C2) + (Rz/R2)/(1 + s r Rz Cf), and its measured
    response is multiplied by that over the same at r = 1.
    """
    if not (math.isfinite(ratio) and ratio > 0):
        raise MeasurementError(f"resistor ratio {ratio} must be finite and positive")
    s = 2j * math.pi * blocks.frequency

    def network(r):
        return 1 / (s * r * R2 * C2) + (RZ / R2) / (1 + s * r * RZ * CF)

    return replace(
        blocks,
        gin_p=blocks.gin_p / ratio,
        gin_n=blocks.gin_n / ratio,
        dac_p=[g / ratio for g in blocks.dac_p],
        dac_n=[g / ratio for g in blocks.dac_n],
        unit_delay=blocks.unit_delay * ratio,
        h2=blocks.h2 * network(ratio) / network(1.0),
    ).check()


def fit_integrator2(blocks):
    """Integrator 2's measured response as a rational function, of the lowest order that fits it."""
    band = blocks.frequency <= FIT_BAND
    for pairs, real_poles in FIT_ORDERS:
        model = vector_fit(blocks.frequency[band], blocks.h2[band], pairs, real_poles)
        error = fit_error(model, blocks.frequency[band], blocks.h2[band])
        if error <= FIT_TOLERANCE:
            return model
    raise MeasurementError(f"integrator 2's fit is {100 * error:.2f}% off its measured response")


class Loop:
    """The loop at one set of block parameters.

    Time runs in clocks and voltages are differential. The states are x1 (minus
    integrator 1's output), integrator 2's fitted states, and a sine, a cosine
    and a constant that carry the input exactly.

    Integrator 1, with s = x1 / A1 its summing node and Gin, Gdac the mean
    input and DAC conductances a side:

        C1 (1 + 1/A1) dx1/dt = Gin u + Idac - (Gin + Gdac) x1 / A1
        Idac = sum over units of (Gp + Gn) REFERENCE (1 - 2 bit)

    Gp and Gn are each unit's measured weights, the change of its side's
    current per volt of reference swing, which a miswired unit gives negative.

    Integrator 2 is its measured response y2 = H2(s) x1, fitted by a rational
    function. The quantizer compares y2 at each clock edge with ladder taps
    shifted by k times the last code, plus each comparator's offset, and the
    units take the new code `delay` clocks later.
    """

    def __init__(self, blocks, delay=None, noise=True, seed=1, integrator2=None):
        self.blocks = blocks
        self.delay = LOOP_DELAY + blocks.unit_delay / TS if delay is None else delay
        if not 0 < self.delay <= 1:
            raise ValueError("the loop delay must lie in (0, 1] clocks")
        self.noise = noise
        self.seed = seed
        self.integrator2 = fit_integrator2(blocks) if integrator2 is None else integrator2
        self._build()

    # continuous-time system

    def _build(self):
        blocks = self.blocks
        a2, b2, c2, d2 = self.integrator2
        order2 = a2.shape[0]
        size = 1 + order2 + 3
        sine, cosine, constant = order2 + 1, order2 + 2, order2 + 3

        gin = (blocks.gin_p + blocks.gin_n) / 2
        gdac = (sum(map(abs, blocks.dac_p)) + sum(map(abs, blocks.dac_n))) / 2
        capacitance = (blocks.c1_p + blocks.c1_n) / 2 * (1 + 1 / blocks.ota1_gain)

        a = np.zeros((size, size))
        a[0, 0] = -TS * (gin + gdac) / (blocks.ota1_gain * capacitance)
        a[1 : 1 + order2, 0] = TS * b2
        a[1 : 1 + order2, 1 : 1 + order2] = TS * a2
        self.input_gain = TS * gin / capacitance
        inputs = np.zeros((size, 2))
        inputs[0, 0] = TS / capacitance
        inputs[0, 1] = self.input_gain
        self.output = np.zeros(size)
        self.output[0] = d2
        self.output[1 : 1 + order2] = c2
        self.system = a
        self.inputs = inputs
        self.columns = (sine, cosine, constant)
        self.unit_current = np.add(blocks.dac_p, blocks.dac_n) * REFERENCE

    def _steps(self, omega, amplitude, dc):
        a = self.system.copy()
        sine, cosine, constant = self.columns
        a[sine, cosine] = omega
        a[cosine, sine] = -omega
        a[0, sine] = self.input_gain * amplitude
        a[0, constant] = self.input_gain * dc
        size = a.shape[0]

        def hold(length):
            augmented = np.zeros((size + 2, size + 2))
            augmented[:size, :size] = a
            augmented[:size, size:] = self.inputs
            whole = expm(augmented * length)
            return whole[:size, :size], whole[:size, size:]

        before, gain_before = hold(self.delay)
        after, gain_after = hold(1 - self.delay)
        step = after @ before
        old = after @ gain_before[:, 0]
        new = gain_after[:, 0]
        noise = after @ gain_before[:, 1] + gain_after[:, 1]
        return step, old, new, noise

    def current(self, bits):
        """DAC current into the first integrator for the three unit bits."""
        return float(np.dot(self.unit_current, 1 - 2 * np.asarray(bits, dtype=float)))

    def thresholds(self, last_count):
        """Comparator thresholds in volts, with the reference shift of the last code."""
        base = np.array([-4.0, 0.0, 4.0]) * LADDER_STEP
        return base + (2 * last_count - 3) * LADDER_STEP + np.asarray(self.blocks.offsets)

    def run(self, clocks, amplitude=0.0, tone_bin=1, samples=None, dc=0.0, settle=256, peak=False):
        """Output levels (-1, -1/3, 1/3, 1) over `clocks` after `settle`, for a sine and DC input in volts.

        The sine's frequency is tone_bin / samples of the clock, so a record of
        `samples` clocks holds tone_bin whole periods.
        """
        samples = clocks if samples is None else samples
        omega = 2 * math.pi * tone_bin / samples
        step, old, new, noise_gain = self._steps(omega, amplitude, dc)
        total = clocks + settle
        sigma = self.blocks.noise_density * math.sqrt(1 / (2 * TS)) if self.noise else 0.0
        noise = np.random.default_rng(self.seed).standard_normal(total) * sigma

        state = np.zeros(step.shape[0])
        sine, cosine, constant = self.columns
        state[cosine] = 0.0
        state[sine] = 0.0
        # sin(omega t) from t = -settle, so the record starts at phase 0
        state[sine] = math.sin(-omega * settle)
        state[cosine] = math.cos(-omega * settle)
        state[constant] = 1.0

        levels = np.empty(total)
        largest = 0.0
        count = 0
        current = self.current([0, 0, 0])
        for n in range(total):
            y = self.output @ state
            bits = y > self.thresholds(count)
            count = int(bits.sum())
            levels[n] = (2 * count - 3) / 3
            if n >= settle:
                largest = max(largest, abs(y))
            following = self.current(bits)
            state = step @ state + old * current + new * following + noise_gain * noise[n]
            current = following
        if peak:
            return levels[settle:], largest
        return levels[settle:]

    def pulse_response(self, count):
        """Pulse response g of loop_design.run_loop, in VFS, over clocks 0 to count - 1.

        One clock of the DAC level -1 (every bit clear) from `delay` after clock
        0, so that g[n] is what the level +1 subtracts from the quantizer input.
        """
        step, old, new, _ = self._steps(0.0, 0.0, 0.0)
        full = float(np.sum(self.unit_current))
        state = new * full
        response = np.zeros(count)
        for n in range(1, count):
            response[n] = self.output @ state
            state = step @ state + (old * full if n == 1 else 0)
        return response / VFS
