import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop_design  # noqa: E402
from mekloop.measure import MeasurementError, sqndr_db  # noqa: E402

AMPLITUDE = 10 ** (-3 / 20)


def test_coefficients_of_the_drawn_passives():
    c1, c2 = loop_design.coefficients(loop_design.R1, loop_design.C1, loop_design.R2, loop_design.C2, loop_design.RZ)
    assert c1 == pytest.approx(0.40, abs=1e-3)
    assert c2 == pytest.approx(1.00, abs=1e-3)


def test_coefficients_follow_each_passive():
    c1, c2 = loop_design.coefficients(200e3, 1.5625e-12, 250e3, 1.5625e-12, 250e3)
    assert (c1, c2) == pytest.approx((0.20, 0.50), abs=1e-3)
    c1, c2 = loop_design.coefficients(100e3, 1.5625e-12, 250e3, 3.125e-12, 250e3)
    assert (c1, c2) == pytest.approx((0.20, 1.00), abs=1e-3)
    c1, c2 = loop_design.coefficients(100e3, 1.5625e-12, 250e3, 1.5625e-12, 125e3)
    assert (c1, c2) == pytest.approx((0.40, 0.50), abs=1e-3)


def test_rolloff_of_the_lead_capacitor():
    # 250 kohm and 125 fF: 31.25 ns, 0.2 clocks, a corner at 0.8 fs
    assert loop_design.rolloff_clocks(250e3, 125e-15) == pytest.approx(0.2, abs=1e-6)
    assert 1 / (2 * math.pi * loop_design.rolloff_clocks(loop_design.RZ, loop_design.CF)) >= 0.6


def test_loop_tracks_dc():
    for dc in (-0.41 / 0.6, 0.4 / 0.6):
        values = loop_design.simulate(0.40, 1.00, 0.5, 4096, 0.0, 1, dc=dc)
        assert values.mean() == pytest.approx(dc, abs=2e-3)


def test_ideal_sqnr_over_the_delay_span():
    for delay in (0.05, 0.5, 0.75):
        assert loop_design.ideal_sqnr(0.40, 1.00, delay) > 72


def test_no_direct_path_loses_the_loop():
    # without the direct path, or with its sign turned, the loop loses its margin
    for delay, k in ((0.75, 0.0), (0.5, -0.5)):
        good = loop_design.simulate(0.40, 1.00, delay, 2048, AMPLITUDE, 11)
        bad = loop_design.simulate(0.40, 1.00, delay, 2048, AMPLITUDE, 11, k=k)
        assert sqndr_db(bad, 11, 16) < sqndr_db(good, 11, 16) - 10


def test_delay_outside_a_clock_is_refused():
    with pytest.raises(ValueError):
        loop_design.simulate(0.40, 1.00, 1.5, 64, 0.5, 1)


def test_unit_delay_is_rc_over_six():
    # 300 kohm over 0.394 pF of poly to substrate: 19.7 ns, 0.126 clocks
    assert loop_design.unit_delay() == pytest.approx(0.126, abs=0.002)
    assert loop_design.unit_delay(r=600e3) == pytest.approx(2 * loop_design.unit_delay())


def test_pulse_response_of_the_ideal_loop():
    # a DAC clock from d to d + 1: x1 ramps to 1, x2 = c1 x1 integrated, y = x2 + c2 x1
    c1, c2, d = 0.4, 1.0, 0.5
    a, b, c = loop_design.ideal_filter(c1, c2)
    pulse, drive = loop_design.state_responses(a, b, c, d, 50, 0.0, 1, 64)
    assert pulse[0] == 0
    assert pulse[1] == pytest.approx(c1 * (1 - d) ** 2 / 2 + c2 * (1 - d), abs=1e-12)
    for k in (2, 3, 40):
        assert pulse[k] == pytest.approx(c1 * (k - d - 0.5) + c2, abs=1e-9)
    assert np.all(drive == 0)


def test_rolloff_delays_only_the_direct_path():
    c1, c2, d, tau = 0.4, 1.0, 0.5, 0.2
    a, b, c = loop_design.ideal_filter(c1, c2, tau)
    pulse, _ = loop_design.state_responses(a, b, c, d, 60, 0.0, 1, 64)
    # direct path of a unit step through a first-order lag, at 0.5 clocks
    lagged = (1 - d) - tau * (1 - math.exp(-(1 - d) / tau))
    assert pulse[1] == pytest.approx(c1 * (1 - d) ** 2 / 2 + c2 * lagged, abs=1e-9)
    assert pulse[50] == pytest.approx(c1 * (50 - d - 0.5) + c2, abs=1e-9)


def test_state_space_loop_equals_the_closed_form():
    for delay in (0.3, 0.63):
        reference = loop_design.simulate(0.4, 1.0, delay, 1024, AMPLITUDE, 5, settle=0)
        a, b, c = loop_design.ideal_filter(0.4, 1.0)
        pulse, drive = loop_design.state_responses(a, b, c, delay, 1024, AMPLITUDE, 5, 1024)
        levels, _ = loop_design.run_loop(pulse, drive)
        assert np.array_equal(levels, reference)


def test_run_loop_refuses_an_acausal_pulse():
    with pytest.raises(ValueError):
        loop_design.run_loop(np.ones(8), np.zeros(8))
    with pytest.raises(ValueError):
        loop_design.run_loop(np.zeros(4), np.zeros(8))


def leaky_loop(frequency, leak=1e-3, tau=0.2, c1=0.4, c2=1.0):
    """Both integrators with a DC gain of 1/leak, in clocks, as measured responses would show."""
    s = 2j * math.pi * frequency * loop_design.TS
    h1 = 1 / (s + leak)
    h2 = c1 / (s + leak) + c2 / (1 + s * tau)
    return h1, h2


def test_measured_filter_matches_the_state_space_loop():
    frequency = np.logspace(0, 9, 901)
    h1, h2 = leaky_loop(frequency)
    model = loop_design.MeasuredFilter(frequency, h1 * h2, delay=0.6)
    a, b, c = loop_design.ideal_filter(0.4, 1.0, 0.2, leak=1e-3)
    # 256 clocks to settle, then a coherent 8192-clock record
    reference, reference_drive = loop_design.state_responses(a, b, c, 0.6, 8448, AMPLITUDE, 11, 8192)
    pulse, drive = model.responses(8448, AMPLITUDE, 11, 8192)
    assert np.abs(pulse[:10] - reference[:10]).max() < 2e-3
    assert np.abs(pulse - reference).max() < 1e-4 * np.abs(reference).max()
    assert np.abs(drive - reference_drive).max() < 1e-4 * np.abs(reference_drive).max()
    # one record's SQNR moves by several dB with a change in the last digits of the
    # filter, as the bitstream is chaotic: compare the noise averaged over four tones,
    # as the design check does
    first, second = [], []
    for tone in (11, 17, 29, 37):
        reference, reference_drive = loop_design.state_responses(a, b, c, 0.6, 8448, AMPLITUDE, tone, 8192)
        pulse, drive = model.responses(8448, AMPLITUDE, tone, 8192)
        first.append(sqndr_db(loop_design.run_loop(reference, reference_drive)[0][256:], tone, 64))
        second.append(sqndr_db(loop_design.run_loop(pulse, drive)[0][256:], tone, 64))
    assert loop_design.mean_sqnr_db(second) == pytest.approx(loop_design.mean_sqnr_db(first), abs=1.0)


def test_measured_filter_sees_a_late_dac():
    frequency = np.logspace(0, 9, 901)
    h1, h2 = leaky_loop(frequency)
    early = loop_design.MeasuredFilter(frequency, h1 * h2, delay=0.5).pulse
    late = loop_design.MeasuredFilter(frequency, h1 * h2, delay=0.9).pulse
    assert late[1] < early[1] / 5
    assert late[30] == pytest.approx(early[30] - 0.4 * 0.4, rel=1e-2)


def test_measured_filter_refuses_a_short_fft():
    frequency = np.logspace(0, 9, 901)
    h1, h2 = leaky_loop(frequency, leak=1e-5)
    with pytest.raises(MeasurementError):
        loop_design.MeasuredFilter(frequency, h1 * h2, points=2 ** 16, lengths=(2 ** 12,))


def test_rc_factors():
    frequency = np.array([1.0, 1e9])
    first, second = loop_design.rc_factors(frequency, (0.0, 0.0), 0.0)
    assert first == 1.0 and second == pytest.approx([1.0, 1.0])
    first, second = loop_design.rc_factors(frequency, (0.0, 0.0), 0.05)
    # integrator 1 and the integral path of integrator 2 slow down, the direct path does not
    assert first == pytest.approx(1 / 1.05)
    assert abs(second[0]) == pytest.approx(1 / 1.05, rel=1e-4)
    assert abs(second[1]) == pytest.approx(1.0, rel=1e-4)
    first, second = loop_design.rc_factors(frequency, (0.1, -0.1), 0.0)
    assert first == pytest.approx(1.1)
    assert abs(second[0]) == pytest.approx(0.9, rel=1e-4)


def write_responses(folder, frequency, h1, h2, passives=(300e3, 125e3, 1.5625e-12)):
    """responses.txt and passives.txt as ota_loop writes them: wrdata pairs of y/u, then R and C."""
    columns = []
    for part in (-h1.real, -h1.imag, -h2.real, -h2.imag):
        columns += [frequency, part]
    np.savetxt(folder / "responses.txt", np.column_stack(columns))
    (folder / "passives.txt").write_text(" ".join(f"{x:.6g}" for x in passives) + "\n")


def test_read_passives(tmp_path):
    write_responses(tmp_path, np.logspace(0, 9, 100), *leaky_loop(np.logspace(0, 9, 100)))
    assert loop_design.read_passives(tmp_path) == pytest.approx((0.0, 0.0), abs=1e-6)
    # a unit 10% high moves integrator 1 alone, a bank 5% low both
    (tmp_path / "passives.txt").write_text("330e3 125e3 1.484375e-12\n")
    first, second = loop_design.read_passives(tmp_path)
    assert first == pytest.approx(1.1 * 0.95 - 1, abs=1e-6)
    assert second == pytest.approx(-0.05, abs=1e-6)
    for text in ("330e3 250e3\n", "330e3 -250e3 1e-12\n", "a b c\n"):
        (tmp_path / "passives.txt").write_text(text)
        with pytest.raises(MeasurementError):
            loop_design.read_passives(tmp_path)


def test_measured_loop_undoes_the_passive_error():
    frequency = np.logspace(0, 9, 100)
    h1, h2 = leaky_loop(frequency)
    reference = loop_design.measured_loop(frequency, h1, h2)
    # the same loop measured with both RCs 10% high, at the bench's fixed code
    first, second = loop_design.rc_factors(frequency, (0.0, 0.0), 0.1)
    slow = loop_design.measured_loop(frequency, h1 * first, h2 * second, 0.0, (0.1, 0.1))
    assert np.allclose(slow, reference, rtol=1e-9)


def test_read_responses_turns_both_signs(tmp_path):
    frequency = np.logspace(0, 9, 100)
    h1, h2 = leaky_loop(frequency)
    write_responses(tmp_path, frequency, h1, h2)
    read, first, second = loop_design.read_responses(tmp_path)
    assert np.allclose(read, frequency)
    assert np.allclose(first, h1)
    assert np.allclose(second, h2)


def test_read_responses_refuses_garbled_files(tmp_path):
    with pytest.raises(MeasurementError):
        loop_design.read_responses(tmp_path)
    (tmp_path / "responses.txt").write_text("1 2 3\n")
    with pytest.raises(MeasurementError):
        loop_design.read_responses(tmp_path)
    frequency = np.logspace(0, 9, 100)[::-1]
    h1, h2 = leaky_loop(frequency)
    write_responses(tmp_path, frequency, h1, h2)
    with pytest.raises(MeasurementError):
        loop_design.read_responses(tmp_path)


def test_measured_report_prints_every_rc_error(tmp_path, capsys):
    frequency = np.logspace(0, 9, 901)
    h1, h2 = leaky_loop(frequency)
    write_responses(tmp_path, frequency, h1, h2)
    assert loop_design.main(["--measured", str(tmp_path), "--record", "tt"]) == 0
    out = capsys.readouterr().out
    values = [float(line.split("=")[1]) for line in out.splitlines() if line.startswith("design_sqnr_db")]
    assert len(values) == 3
    assert min(values) > 70
    counts = [float(line.split("=")[1]) for line in out.splitlines() if line.startswith("record_code")]
    # four counts printed to a tenth each
    assert sum(counts) == pytest.approx(loop_design.RECORD_SAMPLES, abs=0.2)
    assert counts[1] + counts[2] > counts[0] + counts[3]
    # loop_sine runs at typical only, so no other corner predicts its record
    assert loop_design.main(["--measured", str(tmp_path), "--record", "ss_cold"]) == 0
    assert "record_" not in capsys.readouterr().out


def test_mean_sqnr_averages_noise_power():
    assert loop_design.mean_sqnr_db([70.0, 70.0]) == pytest.approx(70.0)
    # noise powers of 1e-7 and 1e-8 average to 5.5e-8
    assert loop_design.mean_sqnr_db([70.0, 80.0]) == pytest.approx(72.596, abs=1e-3)
    assert loop_design.mean_sqnr_db([80.0, 70.0]) == pytest.approx(72.596, abs=1e-3)


def test_measured_report_averages_the_tones(tmp_path, monkeypatch, capsys):
    frequency = np.logspace(0, 9, 901)
    h1, h2 = leaky_loop(frequency)
    write_responses(tmp_path, frequency, h1, h2)
    tones = len(loop_design.DESIGN_TONES)
    for order in ((80.0, 70.0), (70.0, 80.0)):
        values = (order * tones)[:tones]
        expected = loop_design.mean_sqnr_db(values)
        results = iter(values * 3)
        monkeypatch.setattr(loop_design, "predict", lambda *args, **kw: (next(results), None, np.zeros(4)))
        monkeypatch.setattr(loop_design, "MeasuredFilter", lambda *args, **kw: None)
        assert loop_design.main(["--measured", str(tmp_path)]) == 0
        out = capsys.readouterr().out
        assert out.count(f"design_sqnr_db = {expected:.2f}") == 3
        assert out.count("worst_tone_db = 70.00") == 3


def test_measured_report_fails_without_responses(tmp_path):
    assert loop_design.main(["--measured", str(tmp_path)]) == 1


def test_largest_input_grows_with_the_limit():
    low = loop_design.largest_input(0.4, 1.0, 0.63, sine=False, limit=1.5, samples=1024)
    high = loop_design.largest_input(0.4, 1.0, 0.63, sine=False, limit=2.5, samples=1024)
    assert 0.5 <= low < high < 1.0


def test_largest_input_below_the_first_amplitude():
    _, largest = loop_design.simulate(0.4, 1.0, 0.63, 1024, 0.0, 5, dc=0.5, peak=True)
    assert 0.5 < largest
    value = loop_design.largest_input(0.4, 1.0, 0.63, sine=False, limit=largest * 0.9, samples=1024)
    assert value == pytest.approx(0.49)


def test_peak_of_the_idle_loop():
    values, largest = loop_design.simulate(0.4, 1.0, 0.5, 1024, 0.0, 5, peak=True)
    assert values.size == 1024
    assert 0.1 < largest < 1.5


def test_measured_filter_takes_a_longer_fft_for_a_slow_tail():
    frequency = np.logspace(0, 9, 901)
    h1, h2 = leaky_loop(frequency, leak=1e-4)
    with pytest.raises(MeasurementError):
        loop_design.MeasuredFilter(frequency, h1 * h2, delay=0.6, points=2 ** 18, lengths=(2 ** 14,))
    pulse = loop_design.MeasuredFilter(frequency, h1 * h2, delay=0.6, points=2 ** 18, lengths=(2 ** 14, 2 ** 18)).pulse
    a, b, c = loop_design.ideal_filter(0.4, 1.0, 0.2, leak=1e-4)
    reference, _ = loop_design.state_responses(a, b, c, 0.6, 64, AMPLITUDE, 11, 2048)
    assert pulse.size == 2 ** 18
    assert np.abs(pulse[2:64] - reference[2:64]).max() < 1e-2 * np.abs(reference).max()
