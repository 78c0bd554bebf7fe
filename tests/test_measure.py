import numpy as np
import pytest

from mekloop.measure import (
    MeasurementError,
    code_values,
    logic_levels,
    power_uw,
    read_columns,
    settled_index,
    sinc2_mean,
    sinc2_weights,
    sqndr_db,
    decimator_settling,
    full_scale_run,
    tracking_error_pct,
)


def test_code_values_levels():
    d0 = [0, 1, 1, 1]
    d1 = [0, 0, 1, 1]
    d2 = [0, 0, 0, 1]
    assert np.allclose(code_values(d0, d1, d2), [-1, -1 / 3, 1 / 3, 1])


def test_code_values_rejects_bubble_and_garbage():
    with pytest.raises(MeasurementError):
        code_values([0], [1], [0])
    with pytest.raises(MeasurementError):
        code_values([2], [0], [0])


def test_logic_levels():
    assert list(logic_levels([0.01, 1.79, 1.75], 1.8)) == [0, 1, 1]
    with pytest.raises(MeasurementError):
        logic_levels([0.0, 0.9], 1.8)
    with pytest.raises(MeasurementError):
        logic_levels([], 1.8)
    with pytest.raises(MeasurementError):
        logic_levels([0.0, float("nan")], 1.8)


def test_sinc2_weights_triangle():
    weights = sinc2_weights(64)
    assert weights.size == 127
    assert weights.sum() == pytest.approx(1.0)
    assert np.argmax(weights) == 63
    assert weights[0] == pytest.approx(weights[-1])
    assert weights[63] == pytest.approx(64 / 4096)


def test_sinc2_mean_known_answers():
    assert sinc2_mean(np.full(128, 1 / 3)) == pytest.approx(1 / 3)

    # a ramp averages to its centre sample
    assert sinc2_mean(np.arange(128.0)) == pytest.approx(63.0)

    # the triangle weights the window's centre, not its start
    step = np.concatenate([np.full(32, 1.0), np.full(96, -1.0)])
    plain = step[:127].mean()
    assert sinc2_mean(step) < plain


def test_sinc2_mean_rejects_short_or_garbled():
    with pytest.raises(MeasurementError):
        sinc2_mean(np.zeros(100))
    values = np.zeros(128)
    values[5] = np.nan
    with pytest.raises(MeasurementError):
        sinc2_mean(values)


def test_tracking_error():
    assert tracking_error_pct(0.5, 0.3) == pytest.approx(0.0)
    assert tracking_error_pct(0.5, 0.303) == pytest.approx(0.5)
    assert tracking_error_pct(-0.5, 0.3) == pytest.approx(100.0)
    assert tracking_error_pct(0.5, 0.3, vfs=0.3) == pytest.approx(50.0)


def _sine(n, tone_bin, amplitude=0.7):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(n) / n)


def test_sqndr_white_noise_known_answer():
    n, tone_bin, band_bin, sigma = 16384, 11, 128, 1e-3
    rng = np.random.default_rng(7)
    record = _sine(n, tone_bin) + rng.normal(0, sigma, n)
    expected = 10 * np.log10((0.7**2 / 2) / (sigma**2 * band_bin / (n / 2)))
    assert sqndr_db(record, tone_bin, band_bin) == pytest.approx(expected, abs=1.0)

    # twice the noise voltage must read 6 dB lower
    rng = np.random.default_rng(7)
    louder = _sine(n, tone_bin) + rng.normal(0, 2 * sigma, n)
    assert sqndr_db(louder, tone_bin, band_bin) == pytest.approx(expected - 6.0, abs=1.0)


def _mean_sqndr_db(records, tone_bin, band_bin, sigma, n, seed):
    """SQNDR of the mean noise to signal ratio over many records with a white floor."""
    rng = np.random.default_rng(seed)
    ratios = []
    for _ in range(records):
        record = _sine(n, tone_bin) + rng.normal(0, sigma, n)
        ratios.append(10 ** (-sqndr_db(record, tone_bin, band_bin) / 10))
    return -10 * np.log10(np.mean(ratios))


def test_sqndr_small_band_keeps_the_floor_under_the_tone():
    # The loop's case: 1024 codes, tone in bin 2, band of 8 bins. The tone's
    # three bins must not take their share of the floor with them, which read
    # 10 log10(8/5) = 2.0 dB high. The mean is taken of the noise to signal
    # ratio over 400 records, so one record's scatter does not bias it.
    n, sigma = 1024, 1e-3
    expected = 10 * np.log10((0.7**2 / 2) / (sigma**2 * 8 / (n / 2)))
    assert expected == pytest.approx(71.95, abs=0.01)
    assert _mean_sqndr_db(400, 2, 8, sigma, n, seed=11) == pytest.approx(expected, abs=0.3)

    # a tone with in-band bins on both sides
    expected = 10 * np.log10((0.7**2 / 2) / (sigma**2 * 16 / (n / 2)))
    assert _mean_sqndr_db(400, 6, 16, sigma, n, seed=12) == pytest.approx(expected, abs=0.3)


def test_sqndr_counts_in_band_harmonic_only():
    n = 1024
    tone = _sine(n, 2)
    third = 0.7e-3 * np.sin(2 * np.pi * 6 * np.arange(n) / n)
    assert sqndr_db(tone + third, 2, 8) == pytest.approx(60.0, abs=0.1)
    beyond = 0.7e-3 * np.sin(2 * np.pi * 12 * np.arange(n) / n)
    assert sqndr_db(tone + beyond + 1e-9 * _sine(n, 5), 2, 8) > 100


def test_sqndr_rejects_bad_setups():
    with pytest.raises(MeasurementError):
        sqndr_db(_sine(1024, 1), 1, 8)
    with pytest.raises(MeasurementError):
        sqndr_db(_sine(8, 2), 2, 8)
    with pytest.raises(MeasurementError):
        sqndr_db(np.zeros(1024), 2, 8)


def test_power_counts_every_source_as_drawn_in_any_order():
    # VREFN sinks 1 uA: its buffer still spends 0.6 uW
    sources = [(1.8, -10e-6), (1.2, -1e-6), (0.6, 1e-6)]
    assert power_uw(sources) == pytest.approx(19.8)
    assert power_uw(list(reversed(sources))) == pytest.approx(19.8)
    assert power_uw([(0.6, 2e-6)]) == pytest.approx(1.2)
    assert power_uw([(1.8, 10e-6)]) == pytest.approx(18.0)
    with pytest.raises(MeasurementError):
        power_uw([(1.8, float("nan"))])


def test_read_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1 3 1 4\n")
    time, (first, second) = read_columns(good, 2)
    assert list(time) == [0, 1] and list(first) == [1, 3] and list(second) == [2, 4]
    with pytest.raises(MeasurementError):
        read_columns(good, 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 x\n")
    with pytest.raises(MeasurementError):
        read_columns(garbled, 2)
    with pytest.raises(MeasurementError):
        read_columns(tmp_path / "missing.txt", 2)


# overload recovery


def test_settled_index_is_the_start_of_the_last_good_run():
    assert settled_index([False, True, False, True, True, True], 3) == 3
    assert settled_index([True] * 5, 5) == 0
    with pytest.raises(MeasurementError):
        settled_index([True, True, False], 1)
    with pytest.raises(MeasurementError):
        settled_index([False, True, True], 3)
    with pytest.raises(MeasurementError):
        settled_index([], 1)


def tracking_record(stuck, clocks=80, top=1.0):
    """`stuck` clocks of the top code, then codes 1/3 and 1 in turn (mean 2/3)."""
    return np.array([top] * stuck + [1.0 / 3.0, 1.0] * ((clocks - stuck) // 2))


def test_decimator_settling_known_answer():
    # The first triangle with no stuck code ends 30 clocks after the last
    # stuck clock; triangles with a stuck code at their far end, weight
    # 1/256, lie within 3 %FS of 2/3 already.
    for stuck in (4, 10, 20):
        clock = decimator_settling(tracking_record(stuck), 2 / 3)
        assert stuck + 24 <= clock <= stuck + 30


def test_decimator_settling_sign_and_size_of_the_target():
    values = tracking_record(10, top=-1.0)
    assert decimator_settling(values, 2 / 3) <= 40
    with pytest.raises(MeasurementError):
        decimator_settling(values, -2 / 3)
    with pytest.raises(MeasurementError):
        decimator_settling(values, 1 / 3)


def test_decimator_settling_a_tolerance_twice_as_wide_settles_sooner():
    # a ramp away from the target: 0.5 %FS a clock, settling at 1 %FS
    values = 2 / 3 + np.concatenate([0.005 * np.arange(40, 0, -1), np.zeros(60)])
    tight = decimator_settling(values, 2 / 3, tolerance=0.03)
    loose = decimator_settling(values, 2 / 3, tolerance=0.06)
    assert loose < tight


def test_decimator_settling_refuses_short_garbled_or_unsettled_records():
    with pytest.raises(MeasurementError):
        decimator_settling(np.full(30, 2 / 3), 2 / 3)
    with pytest.raises(MeasurementError):
        decimator_settling(np.full(37, 2 / 3), 2 / 3)
    assert decimator_settling(np.full(38, 2 / 3), 2 / 3) == 30
    values = np.full(60, 2 / 3)
    values[20] = np.nan
    with pytest.raises(MeasurementError):
        decimator_settling(values, 2 / 3)
    with pytest.raises(MeasurementError):
        decimator_settling(np.full(60, 2 / 3), float("nan"))
    with pytest.raises(MeasurementError):
        decimator_settling(np.ones(80), 2 / 3)


def test_full_scale_run_either_sign():
    assert full_scale_run(tracking_record(7), 1.0) == 7
    assert full_scale_run(tracking_record(12, top=-1.0), -1.0) == 12
    assert full_scale_run(tracking_record(12, top=-1.0), 1.0) == 0
    for values in ([], [1.0, np.nan], [1.0, 1.0]):
        with pytest.raises(MeasurementError):
            full_scale_run(values, 1.0)
