import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet_tables", ROOT / "tools" / "datasheet_tables.py")
datasheet_tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_tables)

HEADER = "row,where,value,unit,netlist\n"


def run_folder(tmp_path, values, power="vdd 1.8 -1e-05\nvrefn 0.6 2e-06\n"):
    (tmp_path / "spec" / "loop_dc" / "tt_vin_0.013").mkdir(parents=True)
    (tmp_path / "spec" / "values.csv").write_text(HEADER + values)
    (tmp_path / "spec" / "loop_dc" / "tt_vin_0.013" / "power.txt").write_text(power)
    return tmp_path


def table(out):
    lines = {}
    cells = out.read_text().split("   * - ")[1:]
    for cell in cells:
        fields = [field.split("\n\n")[0].strip() for field in cell.split("     - ")]
        lines[fields[0]] = fields[1:]
    return lines


def test_min_typ_max_in_either_order(tmp_path):
    for order in (("3.0", "1.0", "2.0"), ("1.0", "3.0", "2.0")):
        folder = run_folder(tmp_path / "_".join(order), (
            f"rc_residual,ss_cold,{order[0]},%,schematic\n"
            f"rc_residual,ff_hot,{order[1]},%,schematic\n"
            f"rc_residual,tt,{order[2]},%,schematic\n"))
        out = folder / "tables.rst"
        assert datasheet_tables.main([str(folder), "test run", "--out", str(out)]) == 0
        assert table(out)["rc_residual"][:3] == ["1.00", "2.00", "3.00"]


def test_power_counts_sinking_sources_as_positive(tmp_path):
    folder = run_folder(tmp_path, "rc_residual,tt,1.0,%,schematic\n")
    out = folder / "tables.rst"
    assert datasheet_tables.main([str(folder), "test run", "--out", str(out)]) == 0
    lines = table(out)
    assert lines["vrefn"] == ["0.60", "2.00", "1.20"]
    assert lines["total"][-1] == "19.20"


def test_unmeasured_row_says_so(tmp_path):
    folder = run_folder(tmp_path, "rc_residual,tt,1.0,%,schematic\n")
    out = folder / "tables.rst"
    assert datasheet_tables.main([str(folder), "test run", "--out", str(out)]) == 0
    assert table(out)["sine_tt"][-1] == "not measured"


@pytest.mark.parametrize("values, power", [
    ("rc_residual,tt,one,%,schematic\n", "vdd 1.8 -1e-05\n"),
    ("rc_residual,tt,1.0,%,schematic\n", "vdd 1.8\n"),
    ("rc_residual,tt,1.0,%,schematic\n", ""),
])
def test_garbled_input_fails(tmp_path, values, power):
    folder = run_folder(tmp_path, values, power)
    assert datasheet_tables.main([str(folder), "test run", "--out", str(folder / "t.rst")]) == 1


def test_missing_run_fails(tmp_path):
    assert datasheet_tables.main([str(tmp_path), "test run", "--out", str(tmp_path / "t.rst")]) == 1


def test_input_referred_offset_from_the_three_sigma_pair(tmp_path):
    # OTA1 mean 0.2 mV, sigma 2.3 mV: the input sees 0.4 mV and 4.6 mV, 0.067 and 0.767 %FS,
    # and 28.6% of dice lie above 0.5 %FS, 23.0% below -0.5 %FS
    for order in (("-6.7", "7.1"), ("7.1", "-6.7")):
        folder = run_folder(tmp_path / order[0], (
            f'ota1_offset,"tt, 3sigma of 8 samples",{order[0]},mV,schematic\n'
            f'ota1_offset,"tt, 3sigma of 8 samples",{order[1]},mV,schematic\n'))
        out = folder / "tables.rst"
        assert datasheet_tables.main([str(folder), "test run", "--out", str(out)]) == 0
        assert table(out)["tt"] == ["+0.20", "2.30", "+0.067", "0.767", "52"]


def test_input_referred_offset_refuses_a_lone_value(tmp_path):
    folder = run_folder(tmp_path, 'ota1_offset,"tt, 3sigma of 8 samples",7.1,mV,schematic\n')
    assert datasheet_tables.main([str(folder), "test run", "--out", str(folder / "t.rst")]) == 1
    folder = run_folder(tmp_path / "none", "rc_residual,tt,1.0,%,schematic\n")
    out = folder / "tables.rst"
    assert datasheet_tables.main([str(folder), "test run", "--out", str(out)]) == 0
    assert table(out)["not measured"] == [""] * 5
