import numpy as np
import pytest

from mekloop import post

TS = 156.25e-9


def write_record(folder, codes, done_at, bank=6, vdd=1.8, flipped=()):
    """A codes.txt as the loop decks write it: four samples a clock, time and value pairs.

    The SR latches hold in clock k the code that the flip-flops show in clock k + 1;
    a clock in `flipped` gets a retimed code that its latches never held.
    """
    clocks = len(codes)
    rows = []
    for k in range(clocks):
        n = codes[k]
        latched = codes[k + 1] if k + 1 < clocks else codes[k]
        if k + 1 in flipped:
            latched = 3 - latched
        bits = [n >= 1, n >= 2, n >= 3, k >= done_at] + [(bank >> b) & 1 for b in range(5)]
        bits += [latched >= 1, latched >= 2, latched >= 3]
        for phase in range(post.SAMPLES_PER_CLOCK):
            t = (k + phase / post.SAMPLES_PER_CLOCK) * TS
            row = []
            for bit in bits:
                row += [t, vdd * bit]
            rows.append(row)
    np.savetxt(folder / "codes.txt", rows)


def write_power(folder, lines="vdd 1.8 -50e-6\nvrefp 1.2 -2e-6\nvrefn 0.6 2e-6\n"):
    (folder / "power.txt").write_text(lines)


def run(monkeypatch, folder, bench, vin=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    if vin is not None:
        monkeypatch.setenv("SIGNOFF_VIN", str(vin))
    return post.main(["post", bench])


def test_loop_dc_known_record(tmp_path, monkeypatch, capsys):
    # codes 2 and 1 alternate: levels 1/3 and -1/3 average to 0
    codes = [0] * 44 + [2, 1] * 64 + [0] * 4
    write_record(tmp_path, codes, done_at=40, bank=25)
    write_power(tmp_path)
    assert run(monkeypatch, tmp_path, "loop_dc", vin=0.003) == 0
    out = capsys.readouterr().out
    assert "retime_errors = 0" in out
    assert "done_clock = 40" in out
    assert "cal_code = 25" in out
    assert "error_pct = 0.5000" in out
    assert "power_uw = 93.60" in out


def test_loop_dc_sign_of_input(tmp_path, monkeypatch, capsys):
    codes = [0] * 44 + [3, 2] * 64
    write_record(tmp_path, codes, done_at=40)
    write_power(tmp_path)
    assert run(monkeypatch, tmp_path, "loop_dc", vin=0.4) == 0
    assert "error_pct = 0.0000" in capsys.readouterr().out
    assert run(monkeypatch, tmp_path, "loop_dc", vin=-0.4) == 0
    assert "error_pct = 133.3333" in capsys.readouterr().out


def test_loop_dc_takes_done_nine_clocks_before_the_window(tmp_path, monkeypatch, capsys):
    # the search of five 6-clock trials raises cal_done at clock 35 in loop_dc
    codes = [1] * 180
    write_record(tmp_path, codes, done_at=35)
    write_power(tmp_path)
    assert run(monkeypatch, tmp_path, "loop_dc", vin=0.0) == 0
    assert "done_clock = 35" in capsys.readouterr().out


def test_loop_dc_refuses_late_or_missing_done(tmp_path, monkeypatch):
    codes = [1] * 180
    write_record(tmp_path, codes, done_at=50)
    write_power(tmp_path)
    assert run(monkeypatch, tmp_path, "loop_dc", vin=0.0) == 1
    write_record(tmp_path, codes, done_at=34)
    assert run(monkeypatch, tmp_path, "loop_dc", vin=0.0) == 1
    write_record(tmp_path, codes, done_at=1000)
    assert run(monkeypatch, tmp_path, "loop_dc", vin=0.0) == 1


def test_loop_dc_refuses_garbled_inputs(tmp_path, monkeypatch):
    codes = [0] * 44 + [2, 1] * 64
    write_record(tmp_path, codes, done_at=40)
    write_power(tmp_path, "vdd 1.8 nonsense\n")
    assert run(monkeypatch, tmp_path, "loop_dc", vin=0.0) == 1
    (tmp_path / "power.txt").unlink()
    assert run(monkeypatch, tmp_path, "loop_dc", vin=0.0) == 1
    write_power(tmp_path)
    (tmp_path / "codes.txt").write_text("0 1 0\n")
    assert run(monkeypatch, tmp_path, "loop_dc", vin=0.0) == 1
    monkeypatch.delenv("SIGNOFF_VIN", raising=False)
    write_record(tmp_path, codes, done_at=40)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["post", "loop_dc"]) == 1


def test_loop_sine_needs_a_whole_record(tmp_path, monkeypatch):
    n = np.arange(post.SINE_RECORD)
    level = np.round(1.5 + 1.49 * np.sin(2 * np.pi * post.SINE_TONE_BIN * n / post.SINE_RECORD))
    codes = [0] * 44 + [int(c) for c in level]
    write_record(tmp_path, codes, done_at=40)
    assert run(monkeypatch, tmp_path, "loop_sine") == 0
    write_record(tmp_path, codes[:500], done_at=40)
    assert run(monkeypatch, tmp_path, "loop_sine") == 1


def test_usage():
    assert post.main(["post"]) == 2
    assert post.main(["post", "loop_other"]) == 2


def test_retime_errors_counted(tmp_path, monkeypatch, capsys):
    codes = [0] * 44 + [2, 1] * 64 + [0] * 4
    write_record(tmp_path, codes, done_at=40, flipped=(60, 100))
    write_power(tmp_path)
    assert run(monkeypatch, tmp_path, "loop_dc", vin=0.0) == 0
    assert "retime_errors = 2" in capsys.readouterr().out


def test_loop_sine_counts_each_code(tmp_path, monkeypatch, capsys):
    # a rounded sine visits the four codes unequally; each count is checked
    n = np.arange(post.SINE_RECORD)
    level = np.round(1.5 + 1.49 * np.sin(2 * np.pi * post.SINE_TONE_BIN * n / post.SINE_RECORD)).astype(int)
    codes = [0] * 44 + [int(c) for c in level]
    write_record(tmp_path, codes, done_at=40)
    assert run(monkeypatch, tmp_path, "loop_sine") == 0
    out = capsys.readouterr().out
    expected = [int(np.count_nonzero(level == code)) for code in range(4)]
    assert len(set(expected)) > 1
    for code in range(4):
        assert f"code{code}_count = {expected[code]}" in out
