import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop_design  # noqa: E402


def test_coefficients_of_the_drawn_passives():
    c1, c2 = loop_design.coefficients(100e3, 1.5625e-12, 300e3, 0.80128e-12, 270e3)
    assert c1 == pytest.approx(0.65, abs=1e-3)
    assert c2 == pytest.approx(0.90, abs=1e-3)


def test_coefficients_follow_each_passive():
    c1, c2 = loop_design.coefficients(200e3, 1.5625e-12, 300e3, 0.80128e-12, 270e3)
    assert (c1, c2) == pytest.approx((0.325, 0.45), abs=1e-3)
    c1, c2 = loop_design.coefficients(100e3, 1.5625e-12, 300e3, 1.60256e-12, 270e3)
    assert (c1, c2) == pytest.approx((0.325, 0.90), abs=1e-3)


def test_loop_tracks_dc():
    for dc in (-0.41 / 0.6, 0.4 / 0.6):
        values = loop_design.simulate(0.65, 0.90, 0.5, 4096, 0.0, 1, dc=dc)
        assert values.mean() == pytest.approx(dc, abs=2e-3)


def test_ideal_sqnr_over_the_delay_span():
    for delay in (0.03, 0.5):
        assert loop_design.ideal_sqnr(0.65, 0.90, delay) > 75


def test_no_direct_path_loses_the_loop():
    values = loop_design.simulate(0.65, 0.90, 0.5, 2048, 10 ** (-3 / 20), 11, k=0.0)
    from mekloop.measure import sqndr_db
    assert sqndr_db(values, 11, 16) < loop_design.ideal_sqnr(0.65, 0.90, 0.5) - 10


def test_delay_outside_a_clock_is_refused():
    with pytest.raises(ValueError):
        loop_design.simulate(0.65, 0.90, 1.5, 64, 0.5, 1)


def test_unit_delay_is_rc_over_six():
    # 300 kohm over 0.394 pF of poly to substrate: 19.7 ns, 0.126 clocks
    assert loop_design.unit_delay() == pytest.approx(0.126, abs=0.002)
    assert loop_design.unit_delay(r=600e3) == pytest.approx(2 * loop_design.unit_delay())
