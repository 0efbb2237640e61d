# ==================================================================================================
# test_drop -- the power-drop bench's figures
# ==================================================================================================
"""Tests of the power-drop bench's figures (benches/drop.py)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import drop  # noqa: E402
import measure  # noqa: E402


def wave(t_drop=1e-6, t_stop=4e-6, vmin=1.2, t_dis=50e-9):
    """Rail at 1.6 V falling linearly to vmin 1 us after t_drop, then back to 1.4 V; VT 1.2 V until
    t_drop + t_dis, 0 after."""
    t = np.linspace(0, t_stop, 4001)
    vout = np.full_like(t, 1.6)
    fall = (t >= t_drop) & (t < t_drop + 1e-6)
    vout[fall] = 1.6 - (1.6 - vmin) * (t[fall] - t_drop) / 1e-6
    vout[t >= t_drop + 1e-6] = 1.4
    vout[np.argmin(np.abs(t - (t_drop + 1e-6)))] = vmin
    vt = np.where(t < t_drop + t_dis, 1.2, 0.0)
    return t, vout, vt


def test_known_answer():
    t, v, vt = wave(vmin=1.2, t_dis=50e-9)
    f = drop.drop_figures(t, v, vt, 1e-6, 4e-6)
    assert f["vout_min_v"] == pytest.approx(1.2, abs=1e-3)
    assert f["vout_end_v"] == pytest.approx(1.4, abs=1e-6)
    assert f["t_dis_ns"] == pytest.approx(50, abs=1.5)
    assert f["vt_end_v"] == 0.0


def test_minimum_only_after_the_drop():
    # a dip before the drop does not count; the later, higher minimum does
    t, v, vt = wave(vmin=1.3)
    v[t < 0.5e-6] = 0.9
    f = drop.drop_figures(t, v, vt, 1e-6, 4e-6)
    assert f["vout_min_v"] == pytest.approx(1.3, abs=1e-3)


def test_picks_the_lower_of_two_dips_in_either_order():
    t, v, vt = wave(vmin=1.5)
    a = (t > 2e-6) & (t < 2.1e-6)
    b = (t > 3e-6) & (t < 3.1e-6)
    v1 = v.copy(); v1[a] = 1.1; v1[b] = 1.25
    v2 = v.copy(); v2[a] = 1.25; v2[b] = 1.1
    assert drop.drop_figures(t, v1, vt, 1e-6, 4e-6)["vout_min_v"] == pytest.approx(1.1)
    assert drop.drop_figures(t, v2, vt, 1e-6, 4e-6)["vout_min_v"] == pytest.approx(1.1)


def test_vt_never_falls_gives_no_time():
    t, v, vt = wave()
    f = drop.drop_figures(t, v, np.full_like(t, 1.2), 1e-6, 4e-6)
    assert f["t_dis_ns"] is None
    assert f["vout_min_v"] == pytest.approx(1.2, abs=1e-3)


def test_short_run_fails():
    t, v, vt = wave()
    keep = t < 3e-6
    with pytest.raises(measure.MeasureError):
        drop.drop_figures(t[keep], v[keep], vt[keep], 1e-6, 4e-6)


def test_garbled_input_fails():
    t, v, vt = wave()
    v = v.copy(); v[10] = np.nan
    with pytest.raises(measure.MeasureError):
        drop.drop_figures(t, v, vt, 1e-6, 4e-6)
    with pytest.raises(measure.MeasureError):
        drop.drop_figures(t[:-1], v, vt, 1e-6, 4e-6)


def test_hold_slope_known_answer_and_sign():
    # rail rising at 20 mV/us with RF-like ripple, then falling at 1.2 V/us: each window reads its own slope
    t = np.linspace(0, 1e-6, 20001)
    ripple = 0.006 * np.sin(2 * np.pi * 2.4e9 * t)
    up = 1.6 + 0.02e6 * t + ripple
    down = 1.6 - 1.2e6 * t + ripple
    assert drop.hold_slope(t, up, 0.25e-6, 0.5e-6) * 1e-6 == pytest.approx(0.02, abs=2e-3)
    assert drop.hold_slope(t, down, 0.25e-6, 0.5e-6) * 1e-6 == pytest.approx(-1.2, rel=1e-2)


def test_hold_slope_window_only():
    # a step outside the window does not count
    t = np.linspace(0, 1e-6, 1001)
    v = np.where(t < 0.2e-6, 1.0, 1.6)
    assert drop.hold_slope(t, v, 0.25e-6, 0.5e-6) == pytest.approx(0.0, abs=1e-3)


def test_hold_slope_empty_or_garbled_window_fails():
    t = np.linspace(0, 1e-6, 1001)
    v = np.full_like(t, 1.6)
    with pytest.raises(measure.MeasureError):
        drop.hold_slope(t, v, 2e-6, 3e-6)
    v[300] = np.nan
    with pytest.raises(measure.MeasureError):
        drop.hold_slope(t, v, 0.25e-6, 0.5e-6)
