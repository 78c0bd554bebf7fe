"""Measurements on the modulator's output records."""

import numpy as np

SINC2_LENGTH = 64
LOGIC_MARGIN = 0.2

# overload recovery: a sinc2 decimator's 31-code triangle within 3 %FS, for at
# least 8 outputs. The loop model at DC inputs up to 0.45 V leaves at most
# 1.6 %FS in such a triangle once settled, so 3 %FS is not met by chance
# residue alone.
RECOVERY_LENGTH = 16
RECOVERY_TOLERANCE = 0.03
RECOVERY_CONFIRM = 8


class MeasurementError(ValueError):
    pass


def logic_levels(volts, vdd):
    """Digital levels of sampled node voltages; a level near mid-rail is an error."""
    volts = np.asarray(volts, dtype=float)
    if volts.size == 0 or not np.all(np.isfinite(volts)):
        raise MeasurementError("empty or non-numeric logic samples")
    high = volts > (1 - LOGIC_MARGIN) * vdd
    low = volts < LOGIC_MARGIN * vdd
    if not np.all(high | low):
        bad = int(np.count_nonzero(~(high | low)))
        raise MeasurementError(f"{bad} logic samples lie between the rails")
    return high.astype(int)


def code_values(d0, d1, d2):
    """Thermometer bits to the DAC level in units of VFS: -1, -1/3, 1/3 or 1."""
    bits = np.vstack([np.asarray(d0), np.asarray(d1), np.asarray(d2)]).astype(int)
    if np.any((bits != 0) & (bits != 1)):
        raise MeasurementError("code bits must be 0 or 1")

    # bubbles
    # A thermometer code never has a set bit above a clear one.
    if np.any((bits[1] > bits[0]) | (bits[2] > bits[1])):
        raise MeasurementError("code is not a thermometer code")
    return (2.0 * bits.sum(axis=0) - 3.0) / 3.0


def sinc2_weights(length=SINC2_LENGTH):
    """Triangle of two cascaded boxcars of `length` clocks, normalised to 1."""
    box = np.ones(length)
    weights = np.convolve(box, box)
    return weights / weights.sum()


def sinc2_mean(values, length=SINC2_LENGTH):
    """Mean code over 2 x length clocks, weighted as a first sinc2 decimator stage.

    The triangle spans 2 length - 1 codes; the window must hold at least that many.
    """
    values = np.asarray(values, dtype=float)
    weights = sinc2_weights(length)
    if values.size < weights.size or not np.all(np.isfinite(values)):
        raise MeasurementError(f"need {weights.size} finite codes, got {values.size}")
    return float(np.dot(weights, values[: weights.size]))


def settled_index(good, confirm):
    """First index from which `good` holds to the end, which must leave at least `confirm` entries."""
    good = np.asarray(good, dtype=bool)
    bad = np.flatnonzero(~good)
    first = int(bad[-1]) + 1 if bad.size else 0
    if good.size - first < confirm:
        raise MeasurementError(f"settled for {good.size - first} entries at the end of the record, {confirm} needed")
    return first


def decimator_settling(values, target, length=RECOVERY_LENGTH, tolerance=RECOVERY_TOLERANCE, confirm=RECOVERY_CONFIRM):
    """Clocks from the first code until a sinc2 decimator's output tracks `target` (in FS) again.

    The output at clock k is the triangle-weighted mean (two cascaded boxcars of
    `length` clocks) of the codes up to k. The result is the first k from which
    every output lies within `tolerance` of the target, so it includes the
    triangle's own span of 2 length - 2 clocks. At least `confirm` outputs must
    follow, or the record is too short to tell.
    """
    values = np.asarray(values, dtype=float)
    weights = sinc2_weights(length)
    if values.size < weights.size or not np.all(np.isfinite(values)) or not np.isfinite(target):
        raise MeasurementError(f"need {weights.size} finite codes and a finite target, got {values.size}")
    means = np.convolve(values, weights, "valid")
    return settled_index(np.abs(means - target) <= tolerance, confirm) + weights.size - 1


def full_scale_run(values, level):
    """Codes at `level` from the first code on, before the first other code."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("empty or non-numeric codes")
    other = np.flatnonzero(~np.isclose(values, level))
    if other.size == 0:
        raise MeasurementError(f"every code of the record sits at {level}")
    return int(other[0])


def tracking_error_pct(mean_code, vin, vfs=0.6):
    """|mean code - vin / VFS| in percent of full scale."""
    return 100.0 * abs(mean_code - vin / vfs)


def sqndr_db(values, tone_bin, band_bin):
    """In-band signal to quantization noise and distortion ratio of a coherent record.

    The mean is removed before a Hann window, so DC leaves no skirt. The tone
    owns its bin and one bin either side; bins 1 to band_bin hold everything else.
    The floor under the tone's three bins is the mean of the in-band bins two
    away from the tone, so the tone's bins still carry their share of the noise.
    """
    values = np.asarray(values, dtype=float)
    n = values.size
    if n < 16 or not np.all(np.isfinite(values)):
        raise MeasurementError("record too short or not numeric")
    if not 2 <= tone_bin <= band_bin - 2 or band_bin >= n // 2:
        raise MeasurementError("tone must lie inside the band with a bin to spare")
    window = np.hanning(n + 1)[:n]
    spectrum = np.abs(np.fft.rfft((values - values.mean()) * window)) ** 2
    signal_bins = [tone_bin - 1, tone_bin, tone_bin + 1]
    neighbours = [k for k in (tone_bin - 2, tone_bin + 2) if 1 <= k <= band_bin]
    floor = spectrum[neighbours].mean()
    signal = spectrum[signal_bins].sum() - len(signal_bins) * floor
    noise = spectrum[1 : band_bin + 1].sum() - spectrum[signal_bins].sum() + len(signal_bins) * floor
    if signal <= 0:
        raise MeasurementError("no tone in the record")
    if noise <= 0:
        return float("inf")
    return float(10.0 * np.log10(signal / noise))


def power_uw(sources):
    """Power drawn from the bench's sources, from (volts, mean branch current) pairs.

    A reference that sinks current still costs power in the buffer that sinks
    it, so every source counts |V x I|.
    """
    total = 0.0
    for volts, amps in sources:
        if not (np.isfinite(volts) and np.isfinite(amps)):
            raise MeasurementError("non-numeric source voltage or current")
        total += abs(volts * amps)
    return total * 1e6


def read_columns(path, columns):
    """Columns of an ngspice wrdata file (time, value pairs), as arrays of one time base."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 2 * columns or table.shape[0] == 0:
        raise MeasurementError(f"{path}: expected {2 * columns} columns, got {table.shape[1]}")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: non-numeric values")
    return table[:, 0], [table[:, 2 * k + 1] for k in range(columns)]
