import pytest

from mekloop import records
from mekloop.measure import MeasurementError

REFERENCE_LOG = """references through {rref:g} ohm
retime_errors = 0
done_clock = 37
cal_code = 6
mean_code = {mean}
error_pct = {error}
vrefp_drop_mv = 3.0
vrefn_drop_mv = -3.0
vqp_drop_mv = 2.0
vqn_drop_mv = -2.0
"""


def write_reference_run(folder, name, mean, rref=50.0):
    run = folder / "spec" / "loop_ref" / name
    run.mkdir(parents=True)
    error = abs(100 * (mean - 0.4 / 0.6))
    (run / "command.log").write_text(REFERENCE_LOG.format(rref=rref, mean=mean, error=f"{error:.4f}"))
    return run


def test_run_conditions_of_signoff_folders():
    assert records.run_conditions("ss_cold_cdec_0.0_rref_50.0_vin_0.4", ("cdec", "rref", "vin")) == (
        "ss_cold", {"cdec": 0.0, "rref": 50.0, "vin": 0.4})
    assert records.run_conditions("tt_vin_-0.41_vover_-0.72", ("vin", "vover")) == ("tt", {"vin": -0.41, "vover": -0.72})
    assert records.run_conditions("ff_hot_cdec_2e-11_rref_1000.0_vin_0.4", ("cdec", "rref", "vin"))[1]["cdec"] == 2e-11


@pytest.mark.parametrize("name", ["tt_vin_0.4", "vin_0.4_vover_0.72", "tt_vin_0.4_vover_x", "tt_vin_0.4_vover_0.72_extra"])
def test_run_conditions_refuses_other_names(name):
    with pytest.raises(MeasurementError):
        records.run_conditions(name, ("vin", "vover"))


def test_reference_lines_against_the_50_ohm_run(tmp_path):
    write_reference_run(tmp_path, "tt_cdec_0.0_rref_50.0_vin_0.4", 0.6670)
    write_reference_run(tmp_path, "tt_cdec_0.0_rref_1000.0_vin_0.4", 0.6735, rref=1000)
    write_reference_run(tmp_path, "tt_cdec_2e-11_rref_1000.0_vin_0.4", 0.6640, rref=1000)
    lines = records.reference_lines(records.collect("loop_ref", tmp_path))
    text = "\n".join(lines)
    assert len(lines) == 3
    assert "1000 ohm       0 pF  error 0.6833 %FS  against 50 ohm +0.6500 %FS" in text
    assert "1000 ohm      20 pF  error 0.2667 %FS  against 50 ohm -0.3000 %FS" in text
    assert "50 ohm       0 pF  error 0.0333 %FS  against 50 ohm +0.0000 %FS" in text


def test_reference_lines_without_a_50_ohm_run_say_so(tmp_path):
    write_reference_run(tmp_path, "ss_cold_cdec_0.0_rref_1000.0_vin_0.4", 0.6735, rref=1000)
    write_reference_run(tmp_path, "tt_cdec_0.0_rref_50.0_vin_0.4", 0.6670)
    text = "\n".join(records.reference_lines(records.collect("loop_ref", tmp_path)))
    assert "ss_cold  vin +0.400 V     1000 ohm       0 pF  error 0.6833 %FS  against 50 ohm no run" in text


def test_a_failed_run_is_listed_and_fails_the_table(tmp_path, capsys):
    write_reference_run(tmp_path, "tt_cdec_0.0_rref_50.0_vin_0.4", 0.6670)
    broken = write_reference_run(tmp_path, "tt_cdec_0.0_rref_1000.0_vin_0.4", 0.6735)
    (broken / "command.log").write_text("loop_ref failed: ngspice failed (1)\nerror_pct = nan\n")
    assert records.main(["records", "loop_ref", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "1000 ohm       0 pF  failed" in out
    assert "50 ohm       0 pF  error" in out


def test_read_figures_refuses_missing_repeated_and_garbled(tmp_path):
    path = tmp_path / "run.log"
    needed = ("recovery_clocks", "done_clock")
    path.write_text("recovery_clocks = 12\ndone_clock = 37\nother = x\n")
    assert records.read_figures([path], needed) == {"recovery_clocks": 12.0, "done_clock": 37.0}
    (tmp_path / "post.log").write_text("done_clock = 37\n")
    path.write_text("recovery_clocks = 12\n")
    assert records.read_figures([path, tmp_path / "post.log"], needed) == {"recovery_clocks": 12.0, "done_clock": 37.0}
    for text in ("recovery_clocks = 12\n", "recovery_clocks = 12\nrecovery_clocks = 13\ndone_clock = 37\n",
                 "recovery_clocks = twelve\ndone_clock = 37\n", "recovery_clocks = inf\ndone_clock = 37\n"):
        path.write_text(text)
        with pytest.raises(MeasurementError):
            records.read_figures([path], needed)
    path.unlink()
    with pytest.raises(MeasurementError):
        records.read_figures([path], needed)


def test_overload_table_and_usage(tmp_path, capsys):
    run = tmp_path / "spec" / "loop_overload" / "tt_vin_0.4_vover_0.72"
    run.mkdir(parents=True)
    (run / "run.log").write_text("y2p_over_low_v = 0.05\ny2p_over_high_v = 1.75\n")
    (run / "post.log").write_text(
        "done_clock = 37\nretime_errors = 0\noverload_top_codes = 16\nfull_scale_clocks = 12\nrecovery_clocks = 14\n"
        "decimator_clocks = 45\n")
    assert records.main(["records", "loop_overload", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "integrator 2 in range 14 clocks after the return, codes at full scale for 12, decimator within 3 %FS after 45" in out
    assert records.main(["records", "loop_overload", str(tmp_path / "none")]) == 1
    assert records.main(["records", "nothing", str(tmp_path)]) == 2


def write_offset_runs(folder, samples):
    for corner, values in samples.items():
        for k, value in enumerate(values, 1):
            run = folder / "spec" / "ota_offset" / f"{corner}_sample_{k}"
            run.mkdir(parents=True)
            (run / "run.log").write_text(f"Doing analysis at TEMP = 27\nota1_offset_mv = {value}\nota1_cm_error_mv = -6.5\n")


def test_input_offset_known_answer():
    # OTA1 at +-3 mV about 0: sigma 3 mV, input-referred 6 mV = 1 %FS
    mean, sigma, beyond = records.input_offset(0.0, 3.4641)
    assert mean == 0
    assert sigma == pytest.approx(((2 * 3.4641 / 6) ** 2 + 0.02**2) ** 0.5, rel=1e-6)
    # P(|z| > 0.5 / 1.1549) = 0.665
    assert beyond == pytest.approx(0.665, abs=0.002)


def test_input_offset_sign_of_the_mean():
    high = records.input_offset(2.0, 1.0)
    low = records.input_offset(-2.0, 1.0)
    assert high[0] == pytest.approx(2 * 2.0 / 6)
    assert low[0] == pytest.approx(-high[0])
    assert high[1:] == pytest.approx(low[1:])
    # a small spread about a mean beyond the limit leaves nearly every die out
    assert records.input_offset(2.0, 0.1)[2] > 0.99
    for mean, sigma in ((0.0, 0.0), (float("nan"), 1.0), (0.0, -1.0)):
        with pytest.raises(MeasurementError):
            records.input_offset(mean, sigma)


def test_offset_samples_by_corner(tmp_path, capsys):
    write_offset_runs(tmp_path, {"tt": (1.0, -1.0, 2.0), "ss_cold": (0.5, -0.5)})
    samples = records.offset_samples(tmp_path)
    assert samples == {"tt": [1.0, -1.0, 2.0], "ss_cold": [0.5, -0.5]}
    assert records.main(["records", "offset", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert out.index("ss_cold") < out.index("tt ")
    assert "over 3 samples" in out


def test_offset_samples_refuse_missing_single_or_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        records.offset_samples(tmp_path)
    write_offset_runs(tmp_path / "one", {"tt": (1.0,)})
    with pytest.raises(MeasurementError):
        records.offset_samples(tmp_path / "one")
    write_offset_runs(tmp_path / "garbled", {"tt": (1.0, "x")})
    with pytest.raises(MeasurementError):
        records.offset_samples(tmp_path / "garbled")
    write_offset_runs(tmp_path / "nan", {"tt": (1.0, "nan")})
    with pytest.raises(MeasurementError):
        records.offset_samples(tmp_path / "nan")
    assert records.main(["records", "offset", str(tmp_path)]) == 1
