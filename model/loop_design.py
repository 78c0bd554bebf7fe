#!/usr/bin/env python3
"""Loop coefficients from the component values, and the ideal loop's SQNR."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from mekloop.measure import sqndr_db  # noqa: E402

TS = 1 / 6.4e6
OSR = 64
LEVELS = np.array([-1.0, -1.0 / 3.0, 1.0 / 3.0, 1.0])
THRESHOLDS = np.array([-2.0 / 3.0, 0.0, 2.0 / 3.0])

# DAC unit (spice/mekloop_runit.spice): ten res_high_po segments, W = 2 um, L = 183.6 um,
# each with the kit's poly-to-substrate capacitance of 0.106 fF/um2 over W x (L + 2.08 um)
UNIT_R = 300e3
UNIT_SEGMENTS = 10
SEGMENT_AREA_UM2 = 2 * (183.6 + 2.08)
POLY_CAP_F_PER_UM2 = 0.106e-15

# component values of the integrators, as drawn in spice/
R1 = 100e3
C1 = 1.5625e-12
R2 = 300e3
C2 = 0.80128e-12
RZ = 270e3


def coefficients(r1, c1, r2, c2, rz, ts=TS):
    """(c1, c2) of L(s) = c1/(s Ts)^2 + c2/(s Ts) from both integrators' passives."""
    tau1 = r1 * c1
    tau2 = r2 * c2
    return ts * ts / (tau1 * tau2), (rz / r2) * ts / tau1


def unit_delay(r=UNIT_R, segments=UNIT_SEGMENTS):
    """Current delay of a distributed RC line into a virtual ground, RC/6, in clocks."""
    capacitance = segments * SEGMENT_AREA_UM2 * POLY_CAP_F_PER_UM2
    return r * capacitance / 6 / TS


def simulate(coef1, coef2, delay, samples, amplitude, tone_bin, k=0.5, settle=256, dc=0.0):
    """Exact continuous-time run of the ideal loop, in units of VFS.

    Integrator 1 integrates (u - v)/Ts, integrator 2 integrates c1 times that, and
    the quantizer sees x2 + c2 x1. Both are exact for piecewise-constant v and a
    sine u. The quantizer compares at each clock against thresholds shifted by
    k times the level on the DAC, and the new level reaches the DAC `delay` clocks
    later. Time is in clocks.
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

    x1 = x2 = 0.0
    v = LEVELS[0]
    out = np.empty(samples + settle)
    for n in range(samples + settle):
        t = n - settle
        y = x2 + coef2 * x1
        code = int(np.searchsorted(THRESHOLDS + k * v, y))
        new = LEVELS[code]
        out[n] = new
        x1, x2 = advance(x1, x2, v, t, t + delay)
        v = new
        x1, x2 = advance(x1, x2, v, t + delay, t + 1)
    return out[settle:]


def ideal_sqnr(coef1, coef2, delay, samples=8192, dbfs=-3.0, tone_bin=11):
    values = simulate(coef1, coef2, delay, samples, 10 ** (dbfs / 20), tone_bin)
    return sqndr_db(values, tone_bin, samples // (2 * OSR))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=8192)
    args = parser.parse_args()
    coef1, coef2 = coefficients(R1, C1, R2, C2, RZ)
    print(f"c1 = {coef1:.4f}")
    print(f"c2 = {coef2:.4f}")
    for delay in (0.03, 0.5):
        sqnr = ideal_sqnr(coef1, coef2, delay, args.samples)
        print(f"sqnr_{delay:g}ts_db = {sqnr:.1f}")

    # the retimed half clock plus the DAC units' distributed delay
    extra = unit_delay()
    print(f"dac_unit_delay_ts = {extra:.3f}")
    sqnr = ideal_sqnr(coef1, coef2, 0.5 + extra, args.samples)
    print(f"sqnr_with_unit_delay_db = {sqnr:.1f}")


if __name__ == "__main__":
    main()
