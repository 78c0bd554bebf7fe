"""Rational fit of a measured frequency response, by vector fitting, as a real state-space model."""

import math

import numpy as np

from mekloop.measure import MeasurementError


def _basis(s, poles):
    """Columns of partial fractions, two real columns for each complex pair."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        elif pole.imag > 0:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.array(columns).T


def _real_form(poles):
    """Block-diagonal real matrix of the poles and its input vector."""
    order = sum(1 if pole.imag == 0 else 2 for pole in poles if pole.imag >= 0)
    a = np.zeros((order, order))
    b = np.zeros(order)
    row = 0
    for pole in poles:
        if pole.imag == 0:
            a[row, row] = pole.real
            b[row] = 1
            row += 1
        elif pole.imag > 0:
            a[row : row + 2, row : row + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            b[row] = 2
            row += 2
    return a, b


def _stack(matrix, vector):
    return np.vstack([matrix.real, matrix.imag]), np.concatenate([vector.real, vector.imag])


def _clean(poles):
    """Stable poles, one entry a real pole or the upper member of a pair."""
    kept = []
    for pole in poles:
        pole = complex(-abs(pole.real), pole.imag)
        if abs(pole.imag) < 1e-9 * abs(pole):
            kept.append(complex(pole.real, 0))
        elif pole.imag > 0:
            kept.append(pole)
    return kept


def vector_fit(frequency, response, pairs=3, real_poles=2, iterations=30):
    """State space (a, b, c, d) in rad/s whose response fits `response` at `frequency` in Hz.

    The fit weights every point by 1 / |response|, so a response that falls by
    decades is fitted to the same relative error along its whole length.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 4 * (2 * pairs + real_poles) or not np.all(np.isfinite(response)):
        raise MeasurementError("too few or non-numeric points to fit")
    s = 2j * math.pi * frequency
    weight = 1 / np.abs(response)
    low, high = 2 * math.pi * frequency[0], 2 * math.pi * frequency[-1]
    spread = np.geomspace(low, high, pairs + real_poles)
    poles = [complex(-omega, 0) for omega in spread[:real_poles]]
    poles += [complex(-omega / 100, omega) for omega in spread[real_poles:]]

    # pole relocation
    for _ in range(iterations):
        basis = _basis(s, poles)
        size = basis.shape[1]
        matrix = np.hstack([basis, np.ones((s.size, 1)), -response[:, None] * basis]) * weight[:, None]
        stacked, target = _stack(matrix, response * weight)
        scale = np.linalg.norm(stacked, axis=0)
        solution = np.linalg.lstsq(stacked / scale, target, rcond=None)[0] / scale
        sigma = solution[size + 1 :]
        a, b = _real_form(poles)
        poles = _clean(np.linalg.eigvals(a - np.outer(b, sigma)))

    # residues at the final poles
    basis = _basis(s, poles)
    matrix = np.hstack([basis, np.ones((s.size, 1))]) * weight[:, None]
    stacked, target = _stack(matrix, response * weight)
    scale = np.linalg.norm(stacked, axis=0)
    solution = np.linalg.lstsq(stacked / scale, target, rcond=None)[0] / scale
    a, b = _real_form(poles)
    return a, b, solution[:-1], float(solution[-1])


def state_response(model, frequency):
    a, b, c, d = model
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    eye = np.eye(a.shape[0])
    return np.array([c @ np.linalg.solve(x * eye - a, b) + d for x in s])


def fit_error(model, frequency, response):
    """Largest relative error of the fitted response at the measured points."""
    return float(np.max(np.abs(state_response(model, frequency) / response - 1)))
