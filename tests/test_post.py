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


def write_overload(folder, codes, done_at, y2_out=(), vdd=1.8):
    """An overload.txt as benches/loop_overload.sp writes it; integrator 2 leaves its range in the clocks `y2_out`."""
    clocks = len(codes)
    rows = []
    for k in range(clocks):
        n = codes[k]
        latched = codes[k + 1] if k + 1 < clocks else codes[k]
        bits = [n >= 1, n >= 2, n >= 3, k >= done_at, latched >= 1, latched >= 2, latched >= 3]
        for phase in range(post.SAMPLES_PER_CLOCK):
            t = (k + phase / post.SAMPLES_PER_CLOCK) * TS
            row = []
            for bit in bits:
                row += [t, vdd * bit]
            y2p = 1.6 if k in y2_out and phase == 3 else 1.2
            row += [t, y2p, t, 1.8 - y2p]
            rows.append(row)
    np.savetxt(folder / "overload.txt", rows)


def overload_codes(stuck, top=3, low=2, clocks=132):
    """Codes low and top in turn, top from clock 52 to 68 and for `stuck` clocks after."""
    codes = [low, top] * (clocks // 2)
    for k in range(post.OVERLOAD_START, post.OVERLOAD_BACK + stuck):
        codes[k] = top
    return codes


def run_overload(monkeypatch, folder, vin, vover):
    monkeypatch.setenv("SIGNOFF_VOVER", str(vover))
    return run(monkeypatch, folder, "loop_overload", vin=vin)


def test_loop_overload_known_record(tmp_path, monkeypatch, capsys):
    # codes 2 and 3 average to 2/3 FS, 0.4 V; 12 clocks stuck at 3 after the return
    write_overload(tmp_path, overload_codes(12), done_at=37, y2_out=range(60, 74))
    assert run_overload(monkeypatch, tmp_path, 0.4, 0.72) == 0
    out = capsys.readouterr().out
    assert "done_clock = 37" in out
    assert "retime_errors = 0" in out
    assert "overload_top_codes = 16" in out
    assert "full_scale_clocks = 12" in out
    assert "recovery_clocks = 6" in out
    decimator = int(out.split("decimator_clocks = ")[1].split()[0])
    assert 36 <= decimator <= 42


def test_loop_overload_below_zero(tmp_path, monkeypatch, capsys):
    # codes 1 and 0 average to -2/3 FS; the first code after the stuck run is 1
    write_overload(tmp_path, overload_codes(20, top=0, low=1), done_at=37)
    assert run_overload(monkeypatch, tmp_path, -0.4, -0.72) == 0
    out = capsys.readouterr().out
    assert "overload_top_codes = 16" in out
    assert "full_scale_clocks = 20" in out
    assert "recovery_clocks = 0" in out
    assert run_overload(monkeypatch, tmp_path, 0.4, 0.72) == 1


def test_loop_overload_refuses_a_step_inside_full_scale_or_a_late_cal_done(tmp_path, monkeypatch):
    write_overload(tmp_path, overload_codes(12), done_at=37)
    assert run_overload(monkeypatch, tmp_path, 0.4, 0.5) == 1
    assert run_overload(monkeypatch, tmp_path, 0.7, 0.72) == 1
    write_overload(tmp_path, overload_codes(12), done_at=50)
    assert run_overload(monkeypatch, tmp_path, 0.4, 0.72) == 1


def test_loop_overload_refuses_an_unrecovered_or_missing_record(tmp_path, monkeypatch):
    write_overload(tmp_path, overload_codes(60), done_at=37)
    assert run_overload(monkeypatch, tmp_path, 0.4, 0.72) == 1
    write_overload(tmp_path, overload_codes(12), done_at=37, y2_out=[131])
    assert run_overload(monkeypatch, tmp_path, 0.4, 0.72) == 1
    (tmp_path / "overload.txt").write_text("0 1 2\n")
    assert run_overload(monkeypatch, tmp_path, 0.4, 0.72) == 1
    (tmp_path / "overload.txt").unlink()
    assert run_overload(monkeypatch, tmp_path, 0.4, 0.72) == 1

def write_stress(folder, latched, flips=(), vdd=1.8, per_clock=32):
    """A stress.txt as benches/quant_stress.sp writes it, on a Ts/32 grid.

    latched[k] is the SR latches' code just before falling edge k, at
    STRESS_FIRST_FALL + k Ts; the flip-flops show it from that edge on. A
    (clock, sample) in `flips` turns d0 over for that one sample.
    """
    step = TS / per_clock
    rows = []
    for j in range(len(latched) * per_clock):
        t = j * step
        clock = int(np.floor((t - post.STRESS_FIRST_FALL) / TS))
        held = latched[min(clock + 1, len(latched) - 1)]
        shown = latched[clock] if clock >= 0 else 0
        flops = [shown >= 1, shown >= 2, shown >= 3]
        if any(j == k * per_clock + s for k, s in flips):
            flops[0] = not flops[0]
        latches = [held >= 1, held >= 2, held >= 3]
        row = []
        for bit in flops + latches:
            row += [t, vdd * bit]
        rows.append(row)
    np.savetxt(folder / "stress.txt", rows)


def test_quant_stress_counts_flipped_clocks(tmp_path, monkeypatch, capsys):
    latched = [1, 0, 1, 1, 1, 2, 1, 0] * 8
    write_stress(tmp_path, latched)
    assert run(monkeypatch, tmp_path, "quant_stress") == 0
    out = capsys.readouterr().out
    assert "retime_errors = 0" in out
    assert f"stress_clocks = {len(latched) - 1 - post.STRESS_SKIP}" in out

    # one sample late in clock 20 and two in clock 30 make two clocks in error
    write_stress(tmp_path, latched, flips=((20, 25), (30, 10), (30, 11)))
    assert run(monkeypatch, tmp_path, "quant_stress") == 0
    assert "retime_errors = 2" in capsys.readouterr().out


def test_quant_stress_counts_codes(tmp_path, monkeypatch, capsys):
    latched = [1] * 30 + [0] * 10 + [3] * 4
    write_stress(tmp_path, latched)
    assert run(monkeypatch, tmp_path, "quant_stress") == 0
    out = capsys.readouterr().out
    assert "latched_code0_clocks = 10" in out
    assert "latched_code1_clocks = 22" in out
    assert "latched_code3_clocks = 3" in out


def test_quant_stress_refuses_bad_records(tmp_path, monkeypatch):
    latched = [1, 0] * 20
    write_stress(tmp_path, latched, vdd=0.9)
    assert run(monkeypatch, tmp_path, "quant_stress") == 1
    write_stress(tmp_path, latched[:6])
    assert run(monkeypatch, tmp_path, "quant_stress") == 1
    (tmp_path / "stress.txt").write_text("0 1 0 1\n")
    assert run(monkeypatch, tmp_path, "quant_stress") == 1
    (tmp_path / "stress.txt").unlink()
    assert run(monkeypatch, tmp_path, "quant_stress") == 1
