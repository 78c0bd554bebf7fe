import pytest

from mekloop import demo

GOOD = """retime_errors = 0
done_clock = 37
cal_code = 6
mean_code = 0.02132
error_pct = 0.0345
power_uw = 110.72
model_mean_code = 0.02110
model_diff_pct = 0.0110
"""


def run(tmp_path, text, vin="0.013"):
    (tmp_path / "command.log").write_text(text)
    return demo.main(["demo", str(tmp_path), vin])


def test_converting_run_prints_its_figures(tmp_path, capsys):
    assert run(tmp_path, GOOD) == 0
    out = capsys.readouterr().out
    assert "Input: 13.0 mV" in out
    assert "bank code 6" in out
    assert "0.02132" in out
    assert "Tracking error: 0.0345 %" in out
    assert "Power: 110.7 uW" in out
    assert "0.0110 % of full scale from the transistors'" in out
    assert "The loop converts." in out


def test_tracking_error_over_the_limit_fails(tmp_path, capsys):
    assert run(tmp_path, GOOD.replace("error_pct = 0.0345", "error_pct = 0.62")) == 1
    assert "does NOT convert" in capsys.readouterr().out


def test_retime_error_fails(tmp_path, capsys):
    assert run(tmp_path, GOOD.replace("retime_errors = 0", "retime_errors = 2")) == 1


@pytest.mark.parametrize("name", demo.NEEDED)
def test_missing_figure_fails(tmp_path, name):
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith(name))
    assert run(tmp_path, text) == 1


def test_garbled_figure_fails(tmp_path):
    assert run(tmp_path, GOOD.replace("power_uw = 110.72", "power_uw = nan-ish")) == 1


def test_non_finite_figure_fails(tmp_path):
    assert run(tmp_path, GOOD.replace("mean_code = 0.02132", "mean_code = nan")) == 1


def test_missing_log_fails(tmp_path):
    assert demo.main(["demo", str(tmp_path / "absent"), "0.013"]) == 1


def test_bad_input_voltage_fails(tmp_path):
    assert run(tmp_path, GOOD, vin="thirteen") == 1
