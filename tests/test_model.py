import math
import os
import re
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import bench  # noqa: E402
import blocks  # noqa: E402
import fit  # noqa: E402
import loop_design  # noqa: E402
import loop_model  # noqa: E402
from mekloop.measure import MeasurementError, sinc2_mean, sqndr_db  # noqa: E402

TS = blocks.TS
UNIT = 1 / 300e3
AMPLITUDE = 10 ** (-3 / 20)


def ideal_blocks(**changes):
    """Blocks of the drawn loop with ideal parts: R1 C1 = Ts, no offsets, no noise."""
    frequency = np.geomspace(1, 1e9, 181)
    values = dict(
        corner="tt",
        code=13,
        gin_p=3 * UNIT,
        gin_n=3 * UNIT,
        dac_p=[UNIT] * 3,
        dac_n=[UNIT] * 3,
        c1_p=TS * 3 * UNIT,
        c1_n=TS * 3 * UNIT,
        ota1_gain=1e12,
        unit_delay=0.0,
        frequency=frequency,
        h2=1 / (2j * math.pi * frequency * 2.5 * TS) + 1,
        offsets=[0.0, 0.0, 0.0],
        decision_delay=0.0,
        noise_density=0.0,
    )
    values.update(changes)
    return blocks.Blocks(**values)


def ideal_integrator2(tau=2.5 * TS, proportional=1.0):
    """H2(s) = 1/(s tau) + proportional as a state space in rad/s."""
    return np.array([[0.0]]), np.array([1.0]), np.array([1 / tau]), proportional


def ideal_loop(delay, **changes):
    return loop_model.Loop(ideal_blocks(**changes), delay=delay, noise=False, integrator2=ideal_integrator2())


# the ideal loop against known answers


@pytest.mark.parametrize("delay", [0.1, 0.5, 0.63, 1.0])
def test_pulse_response_is_the_impulse_invariant_loop_filter(delay):
    # c1 = 0.4, c2 = 1.0: g[1] = c1 (1 - d)^2 / 2 + c2 (1 - d), g[k] = c1 (k - d - 1/2) + c2
    pulse = ideal_loop(delay).pulse_response(12)
    assert pulse[0] == 0
    assert pulse[1] == pytest.approx(0.4 * (1 - delay) ** 2 / 2 + (1 - delay), abs=1e-9)
    for k in range(2, 12):
        assert pulse[k] == pytest.approx(0.4 * (k - delay - 0.5) + 1.0, abs=1e-9)


def test_pulse_response_matches_the_design_scripts_state_space():
    a, b, c = loop_design.ideal_filter(0.4, 1.0)
    expected, _ = loop_design.state_responses(a, b, c, 0.63, 20, 0.0, 1, 64)
    assert ideal_loop(0.63).pulse_response(20) == pytest.approx(expected, abs=1e-9)


def test_ideal_model_agrees_with_the_ideal_loop():
    # Both loops are exact, but they start from different DAC states, so their
    # records part after a few clocks; their SQNR and code counts must agree.
    delay, clocks = 0.63, 8192
    model, ideal = [], []
    model_counts = np.zeros(4)
    ideal_counts = np.zeros(4)
    for tone in (11, 17, 29, 37):
        expected = loop_design.simulate(0.4, 1.0, delay, clocks, AMPLITUDE, tone)
        levels = ideal_loop(delay).run(clocks, 0.6 * AMPLITUDE, tone)
        ideal.append(sqndr_db(expected, tone, clocks // 128))
        model.append(sqndr_db(levels, tone, clocks // 128))
        ideal_counts += loop_design.histogram(expected)
        model_counts += loop_design.histogram(levels)
    assert loop_design.mean_sqnr_db(model) == pytest.approx(loop_design.mean_sqnr_db(ideal), abs=1.0)
    assert model_counts / model_counts.sum() == pytest.approx(ideal_counts / ideal_counts.sum(), abs=0.01)


@pytest.mark.xfail(strict=True, reason="listed miss: the two loops start from different DAC states, "
                   "so their records part after the first clocks "
                   "(67% of 8192 codes equal)")
def test_ideal_model_matches_the_ideal_loop_clock_by_clock():
    delay, clocks, tone = 0.63, 8192, 37
    expected = np.asarray(loop_design.simulate(0.4, 1.0, delay, clocks, AMPLITUDE, tone))
    levels = np.asarray(ideal_loop(delay).run(clocks, 0.6 * AMPLITUDE, tone))
    assert np.array_equal(levels, expected)


def test_ideal_model_tracks_dc():
    for vin in (-0.41, 0.013, 0.40):
        levels = ideal_loop(0.63).run(4096, dc=vin)
        assert levels.mean() == pytest.approx(vin / 0.6, abs=2e-3)


def test_reference_shift_is_half_the_dac_level():
    loop = ideal_loop(0.63)
    # code 000 shifts the thresholds by -0.3 V, code 111 by +0.3 V
    assert loop.thresholds(0) == pytest.approx([-0.7, -0.3, 0.1])
    assert loop.thresholds(3) == pytest.approx([-0.1, 0.3, 0.7])


def test_delay_outside_a_clock_is_refused():
    with pytest.raises(ValueError):
        ideal_loop(1.5)
    with pytest.raises(ValueError):
        ideal_loop(0.0)


# parameters moved by a factor of 2


def test_twice_c1_halves_the_double_integral():
    normal = ideal_loop(0.5).pulse_response(10)
    doubled = ideal_loop(0.5, c1_p=2 * TS * 3 * UNIT, c1_n=2 * TS * 3 * UNIT).pulse_response(10)
    # the slope of g is c1, the step in it c2; both halve with C1
    assert (doubled[9] - doubled[8]) == pytest.approx((normal[9] - normal[8]) / 2, rel=1e-6)
    assert doubled[2] == pytest.approx(normal[2] / 2, rel=1e-6)


def test_half_a_unit_moves_the_dc_transfer():
    # the lowest unit at half its conductance on both sides: the code 1 level moves
    normal = ideal_loop(0.63).run(4096, dc=-0.2)
    weak = ideal_loop(0.63, dac_p=[UNIT / 2, UNIT, UNIT], dac_n=[UNIT / 2, UNIT, UNIT]).run(4096, dc=-0.2)
    assert abs(weak.mean() - normal.mean()) > 0.02


def test_unit_mismatch_costs_sndr_in_both_directions():
    clocks, tone = 8192, 37
    normal = sqndr_db(ideal_loop(0.63).run(clocks, 0.6 * AMPLITUDE, tone), tone, clocks // 128)
    # 2% on the lowest unit, low and high, costs several dB of distortion
    for factor in (0.98, 1.02):
        units = [UNIT * factor, UNIT, UNIT]
        value = sqndr_db(ideal_loop(0.63, dac_p=units, dac_n=units).run(clocks, 0.6 * AMPLITUDE, tone), tone, clocks // 128)
        assert value < normal - 5


@pytest.mark.xfail(strict=True, reason="listed miss: 1% on the lowest unit costs the model 4.1 dB, "
                   "not the 6 dB first expected")
def test_one_percent_unit_mismatch_costs_six_db():
    clocks, tone = 8192, 37
    normal = sqndr_db(ideal_loop(0.63).run(clocks, 0.6 * AMPLITUDE, tone), tone, clocks // 128)
    for factor in (0.99, 1.01):
        units = [UNIT * factor, UNIT, UNIT]
        value = sqndr_db(ideal_loop(0.63, dac_p=units, dac_n=units).run(clocks, 0.6 * AMPLITUDE, tone), tone, clocks // 128)
        assert value < normal - 6


def test_twice_the_noise_density_shows():
    clocks, tone = 8192, 37
    values = []
    for density in (1e-6, 2e-6):
        loop = loop_model.Loop(ideal_blocks(noise_density=density), delay=0.63, seed=3, integrator2=ideal_integrator2())
        values.append(sqndr_db(loop.run(clocks, 0.6 * AMPLITUDE, tone), tone, clocks // 128))
    # noise-limited at these densities, so the SNDR falls by about 6 dB
    assert values[0] - values[1] == pytest.approx(6.0, abs=1.5)


def test_noise_is_seeded():
    loop = loop_model.Loop(ideal_blocks(noise_density=1e-6), delay=0.63, seed=5, integrator2=ideal_integrator2())
    assert np.array_equal(loop.run(512, 0.3, 3), loop.run(512, 0.3, 3))


def test_comparator_offset_of_either_sign_moves_the_thresholds():
    for offset in (0.02, -0.02):
        loop = ideal_loop(0.63, offsets=[0.0, offset, 0.0])
        assert loop.thresholds(1)[1] == pytest.approx(-0.1 + offset)


def test_finite_ota1_gain_leaks_integrator_1():
    # DC gain of integrator 1 from the input is Gin A1 / (Gin + Gdac) = A1 / 2
    loop = ideal_loop(0.63, ota1_gain=100.0)
    leak = loop.system[0, 0] / TS
    tau = TS * (1 + 1 / 100.0)
    assert -1 / (leak * tau) == pytest.approx(50.0, rel=1e-9)


# the rational fit of integrator 2


def test_vector_fit_recovers_a_known_response():
    frequency = np.geomspace(1, 2e8, 161)
    s = 2j * math.pi * frequency
    tau, leak, rolloff, pole = 2.5 * TS, 1 / 2000, 0.16 * TS, 1 / (2 * math.pi * 30e6)
    response = (1 / (s * tau + leak) + 1 / (1 + s * rolloff)) / (1 + s * pole)
    model = fit.vector_fit(frequency, response)
    assert fit.fit_error(model, frequency, response) < 1e-3


def test_vector_fit_refuses_garbled_data():
    frequency = np.geomspace(1, 2e8, 161)
    response = 1 / (2j * math.pi * frequency * TS) + 1
    response[10] = np.nan
    with pytest.raises(MeasurementError):
        fit.vector_fit(frequency, response)
    with pytest.raises(MeasurementError):
        fit.vector_fit(frequency[:8], response[:8])


def test_a_poor_fit_fails_the_model():
    frequency = np.geomspace(1, 1e9, 181)
    rng = np.random.default_rng(1)
    h2 = (1 / (2j * math.pi * frequency * 2.5 * TS) + 1) * (1 + 0.3 * rng.standard_normal(frequency.size))
    with pytest.raises(MeasurementError):
        loop_model.Loop(ideal_blocks(h2=h2))


# missing or garbled block results


def test_one_value_refuses_missing_repeated_and_garbled():
    values = blocks.parse_values("gin_p_s = 1e-5\ngp0 = 3e-6\ngp0 = 3e-6\nc1_p_f = banana\n")
    assert blocks.one_value(values, "gin_p_s", "passives") == 1e-5
    for name in ("gin_n_s", "gp0", "c1_p_f"):
        with pytest.raises(MeasurementError):
            blocks.one_value(values, name, "passives")


@pytest.mark.parametrize(
    "change",
    [
        {"gin_p": -1e-5},
        {"dac_n": [UNIT, UNIT]},
        {"c1_n": float("nan")},
        {"code": 32},
        {"code": -1},
        {"offsets": [0.0, 0.2, 0.0]},
        {"unit_delay": TS},
        {"noise_density": float("inf")},
        {"h2": np.full(181, np.nan, dtype=complex)},
        {"frequency": np.geomspace(1, 1e9, 20), "h2": np.ones(20, dtype=complex)},
    ],
)
def test_block_check_refuses_garbled_values(change):
    with pytest.raises(MeasurementError):
        ideal_blocks(**change).check()


def test_ideal_blocks_pass_the_check():
    assert ideal_blocks().check().code == 13


def fake_ngspice(folder, script):
    path = Path(folder) / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


PASSIVES = "\n".join(
    ["cal_code = 6", "bank_code = 6", "gin_p_s = 1e-5", "gin_n_s = 1e-5"]
    + [f"g{side}{unit} = 3.33e-6" for side in "pn" for unit in range(3)]
    + ["c1_p_f = 1.56e-12", "c1_n_f = 1.56e-12", "unit_delay_s = 2e-8"]
)


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    return tmp_path, tools


def test_run_deck_reads_a_complete_log(run_folder):
    folder, tools = run_folder
    fake_ngspice(tools, f"cat <<'EOF'\n{PASSIVES}\nEOF\n")
    values = blocks.run_deck("passives", folder, folder / "header.spice", folder / "cells.spice")
    assert values["gp2"] == [3.33e-6]
    assert "force_code" in (folder / "passives.sp").read_text()


@pytest.mark.parametrize(
    "script",
    [
        "echo 'cal_code = 6'\n",
        f"cat <<'EOF'\n{PASSIVES.replace('gn1 = 3.33e-6', 'gn1 = ')}\nEOF\n",
        f"cat <<'EOF'\n{PASSIVES}\nError: unknown subckt: xbdis\nEOF\n",
        f"cat <<'EOF'\n{PASSIVES}\nEOF\nexit 1\n",
        f"cat <<'EOF'\n{PASSIVES}\nEOF\nsleep 5\n",
    ],
)
def test_run_deck_refuses_missing_garbled_or_failed_runs(run_folder, script):
    folder, tools = run_folder
    fake_ngspice(tools, script)
    with pytest.raises(MeasurementError):
        blocks.run_deck("passives", folder, folder / "header.spice", folder / "cells.spice", minutes=0.02)


def test_compose_needs_the_parameter_it_sets(tmp_path):
    text = blocks.compose("benches/model_integrators.sp", "h.spice", "c.spice", {"code": 9})
    assert ".param code = 9" in text
    assert ".subckt mekloop_int2_network" in text
    with pytest.raises(MeasurementError):
        blocks.compose("benches/model_integrators.sp", "h.spice", "c.spice", {"nothing": 1})


def test_loop_dc_deck_is_laid_out_with_the_logic_path():
    text = blocks.compose(bench.LOOP_DC_DECK, "h.spice", "c.spice", {"vin": -0.41})
    assert ".param vin = -0.41" in text
    assert "$ROOT" not in text
    assert str(blocks.ROOT / "build/rtl/mekloop_cal.vvp") in text


def test_noise_density_refuses_missing_and_garbled_files(tmp_path):
    frequency = np.geomspace(1, 1e9, 181)
    h1 = 500 / (1 + 1j * frequency / 2e3)
    with pytest.raises(MeasurementError):
        blocks.noise_density(tmp_path, frequency, h1)
    (tmp_path / "noise.txt").write_text("10 1e-3\n100 nan\n")
    with pytest.raises(MeasurementError):
        blocks.noise_density(tmp_path, frequency, h1)


def test_noise_density_of_a_white_output(tmp_path):
    # 10 uV/rtHz at the output over a gain of 100 is 100 nV/rtHz at the input
    frequency = np.geomspace(1, 1e9, 181)
    noise_frequency = np.geomspace(10, 1e6, 51)
    np.savetxt(tmp_path / "noise.txt", np.column_stack([noise_frequency, np.full(51, 1e-5)]))
    density = blocks.noise_density(tmp_path, frequency, np.full(frequency.size, 100.0 + 0j))
    assert density == pytest.approx(1e-7, rel=1e-6)
    doubled = blocks.noise_density(tmp_path, frequency, np.full(frequency.size, 50.0 + 0j))
    assert doubled == pytest.approx(2e-7, rel=1e-6)


def test_environment_refuses_a_header_that_names_no_file(tmp_path, monkeypatch):
    # a deck bench's post is handed such a header
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    with pytest.raises(MeasurementError):
        bench.environment()
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(MeasurementError):
        bench.environment()


# the benches' own arithmetic


def test_eld_sweep_ends_at_the_retimed_loop():
    loop_blocks = ideal_blocks(unit_delay=0.128 * TS, decision_delay=0.09 * TS)
    quantizer, delays = bench.eld_delays(loop_blocks, points=5)
    assert quantizer[0] == pytest.approx(0.09)
    assert quantizer[-1] == pytest.approx(0.5)
    assert delays[-1] == pytest.approx(loop_design.LOOP_DELAY + 0.128)
    assert np.all(np.diff(delays) > 0)


def test_model_mean_code_over_the_dc_window():
    loop_blocks = ideal_blocks()
    for vin in (-0.41, 0.40):
        mean = bench.model_mean_code(loop_blocks, vin, 37)
        assert mean == pytest.approx(vin / 0.6, abs=1.5e-3)


def test_model_mean_code_refuses_a_late_cal_done():
    with pytest.raises(MeasurementError):
        bench.model_mean_code(ideal_blocks(), 0.0, 45)


def test_sinc2_window_of_the_model_is_loop_dcs():
    assert sinc2_mean(np.ones(127)) == pytest.approx(1.0)


# the long records' own arithmetic


def test_rounding_search_of_the_records():
    import records

    assert records.calibrated_error(0.0) == (13, pytest.approx(0.0))
    code, residual = records.calibrated_error(0.10)
    assert code == 10
    assert residual == pytest.approx(1.1 * 33 / 36 - 1)
    code, residual = records.calibrated_error(-0.10)
    assert code == 17
    assert residual == pytest.approx(0.9 * 40 / 36 - 1)
    # beyond the bank's span the code stops at its end
    assert records.calibrated_error(-0.40)[0] == 31
    assert records.calibrated_error(0.80)[0] == 0


def test_records_move_both_integrators_with_rc():
    import records

    loop_blocks = ideal_blocks()
    moved = records.scaled(loop_blocks, 1.0)
    assert moved.c1_p == pytest.approx(2 * loop_blocks.c1_p)
    low = loop_blocks.frequency < 10
    # the integral term halves, the proportional term Rz / R2 = 1 stays
    assert moved.h2[low] == pytest.approx(loop_blocks.h2[low] / 2, rel=1e-3)


def test_records_refuse_a_garbled_run(tmp_path):
    import records

    with pytest.raises(MeasurementError):
        records.load_blocks(tmp_path)
    (tmp_path / "blocks.json").write_text('{"corner": "tt"}')
    with pytest.raises(MeasurementError):
        records.load_blocks(tmp_path)


# resistor drift after calibration (row sndr_drift)


def test_drift_is_the_kits_body_resistance_from_cold_to_hot():
    # tc1 = 514 ppm/C, tc2 = 1.22 ppm/C2 about 30 C: 1.04541 / 0.97735
    assert loop_model.poly_resistance(30.0) == 1.0
    assert loop_model.poly_resistance(105.0) == pytest.approx(1.045413, abs=1e-6)
    assert loop_model.poly_resistance(-20.0) == pytest.approx(0.977350, abs=1e-6)
    assert loop_model.DRIFT == pytest.approx(1.06964, abs=1e-5)


@pytest.mark.parametrize("ratio", [0.5, 2.0])
def test_drift_moves_every_resistor_and_no_capacitor(ratio):
    base = ideal_blocks(unit_delay=0.1 * TS, h2=loop_design_network(1.0))
    moved = loop_model.drifted(base, ratio)
    assert moved.gin_p == pytest.approx(base.gin_p / ratio)
    assert moved.gin_n == pytest.approx(base.gin_n / ratio)
    assert moved.dac_p == pytest.approx([g / ratio for g in base.dac_p])
    assert moved.dac_n == pytest.approx([g / ratio for g in base.dac_n])
    assert moved.unit_delay == pytest.approx(base.unit_delay * ratio)
    assert (moved.c1_p, moved.c1_n, moved.code) == (base.c1_p, base.c1_n, base.code)
    # integrator 2 as its own passive network at every resistor times the ratio
    assert moved.h2 == pytest.approx(loop_design_network(ratio), rel=1e-9)


def loop_design_network(ratio):
    frequency = np.geomspace(1, 1e9, 181)
    s = 2j * math.pi * frequency
    r2, c2, rz, cf = loop_design.R2, loop_design.C2, loop_design.RZ, loop_design.CF
    return 1 / (s * ratio * r2 * c2) + (rz / r2) / (1 + s * ratio * rz * cf)


def test_drift_either_way_moves_the_loop_gain_with_its_sign():
    base = ideal_blocks()
    low = base.frequency < 10
    hot = loop_model.drifted(base, loop_model.DRIFT)
    cold = loop_model.drifted(base, 1 / loop_model.DRIFT)
    assert np.all(np.abs(hot.h2[low]) < np.abs(base.h2[low]))
    assert np.all(np.abs(cold.h2[low]) > np.abs(base.h2[low]))
    # both integrators' unity gain moves by the ratio: the DC transfer holds
    loop = loop_model.Loop(hot, delay=0.63, noise=False, integrator2=ideal_integrator2(tau=2.5 * TS * loop_model.DRIFT))
    assert sinc2_mean(loop.run(128, dc=0.2, settle=256)) == pytest.approx(0.2 / loop_model.VFS, abs=0.005)


@pytest.mark.parametrize("ratio", [0.0, -1.07, float("nan"), float("inf")])
def test_drift_refuses_a_garbled_ratio(ratio):
    with pytest.raises(MeasurementError):
        loop_model.drifted(ideal_blocks(), ratio)


# loop_ref: the references through a source impedance


def composed_loop_dc():
    return blocks.compose(bench.LOOP_DC_DECK, "h.spice", "c.spice", {"vin": 0.4})


def test_reference_deck_puts_each_reference_behind_the_impedance():
    text = bench.reference_deck(composed_loop_dc(), 2000.0, 20e-12)
    for name, pin in bench.REFERENCES.items():
        assert len(re.findall(rf"(?m)^{name} \S+ {pin} 2000$", text)) == 1
        assert len(re.findall(rf"(?m)^cdec_{pin} {pin} 0 2e-11$", text)) == 1
        assert f'echo "{pin.removesuffix("_n")}_drop_mv = ' in text
    # the drops are measured over loop_dc's window, after the run
    assert "from=6.875e-06 to=2.6875e-05" in text
    assert text.index("\nrun\n") < text.index("meas tran pin_vrefp avg v(vrefp_n)")
    assert len(re.findall(r"(?m)^rcm \S+ \S+ 50$", text)) == 1


def test_reference_deck_without_decoupling():
    text = bench.reference_deck(composed_loop_dc(), 50.0, 0.0)
    assert "cdec_" not in text
    assert len(re.findall(r"(?m)^rrefp vrefp_s vrefp_n 50$", text)) == 1


def test_reference_deck_refuses_a_bench_it_cannot_read_or_garbled_values():
    text = composed_loop_dc()
    with pytest.raises(MeasurementError):
        bench.reference_deck(text.replace("rqn vqn_s vqn_n 50", "rqn vqn_s vqn_n 100"), 2000.0, 0.0)
    with pytest.raises(MeasurementError):
        bench.reference_deck(text.replace("\nrun\n", "\n"), 2000.0, 0.0)
    for resistance, capacitance in ((0.0, 0.0), (-50.0, 0.0), (50.0, -1e-12), (float("nan"), 0.0)):
        with pytest.raises(MeasurementError):
            bench.reference_deck(text, resistance, capacitance)
