# ==================================================================================================
# test_loop -- the loop bench's plant differences
# ==================================================================================================
"""Cases for the loop bench's plant gain K (benches/loop.py, plant_gains), each with a known answer; no
simulation runs."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop  # noqa: E402
import measure  # noqa: E402

DVT = 0.02


def points(vt_op, current, ks=(-2, -1, 0, 1, 2), kick=-0.006):
    """{k: (net current, VT's mean over the run)} at forced VT vt_op + k DVT (none under 0 V), each run's
    VT moved by kick from its forced value, as the RF's turn-on moves it."""
    out = {}
    for k in ks:
        x = vt_op + k * DVT
        if x < 0:
            continue
        out[k] = (current(x + kick), x + kick)
    return out


def test_central_differences_of_a_quadratic_are_exact():
    # I(VT) = 10 uA - 50 uA/V (VT - 1) - 200 uA/V2 (VT - 1)^2: K = 50 + 400 (VT - 1) uA/V
    cur = lambda vt: 10e-6 - 50e-6 * (vt - 1.0) - 200e-6 * (vt - 1.0) ** 2
    ks = loop.plant_gains(points(1.0, cur), 1.0, DVT)
    assert sorted(ks) == [-1, 0, 1]
    for c in (-1, 0, 1):
        k, vt, kind = ks[c]
        assert kind == "central"
        # on the runs' mean VT, which sit kick under the forced ones
        assert k == pytest.approx(50e-6 + 400e-6 * (1.0 + c * DVT - 0.006 - 1.0), rel=1e-9)
        assert vt == pytest.approx(1.0 + c * DVT)


def test_one_sided_at_the_edge_of_regulation():
    # VT_op 13 mV: no run under 0 V, K at VT_op forward over [VT_op, VT_op + DVT]
    cur = lambda vt: 0.4e-6 - 30e-6 * vt - 500e-6 * vt ** 2
    pts = points(0.013, cur, kick=0.0)
    assert sorted(pts) == [0, 1, 2]
    ks = loop.plant_gains(pts, 0.013, DVT)
    assert sorted(ks) == [0, 1]
    k0, _, kind0 = ks[0]
    assert kind0 == "one-sided"
    assert k0 == pytest.approx(30e-6 + 500e-6 * (0.013 + 0.033), rel=1e-9)
    k1, _, kind1 = ks[1]
    assert kind1 == "central"
    assert k1 == pytest.approx(30e-6 + 500e-6 * 2 * 0.033, rel=1e-9)
    # steeper above: the margin is judged at the largest K, not at the one-sided one
    assert k1 > k0


def test_a_swapped_sign_shows_as_a_negative_k():
    cur = lambda vt: 1e-6 + 40e-6 * (vt - 0.5)
    ks = loop.plant_gains(points(0.5, cur), 0.5, DVT)
    assert all(k < 0 for k, _, _ in ks.values())


def test_no_difference_at_the_operating_point_fails():
    cur = lambda vt: -40e-6 * vt
    with pytest.raises(measure.MeasureError):
        loop.plant_gains({0: (0.0, 0.5)}, 0.5, DVT)
    # runs under the operating point only: no difference at it either way
    with pytest.raises(measure.MeasureError):
        loop.plant_gains({-1: (cur(0.48), 0.48), 0: (cur(0.5), 0.5)}, 0.5, DVT)
    # two runs that end at the same VT: no slope can be read
    with pytest.raises(measure.MeasureError):
        loop.plant_gains({-1: (1e-6, 0.5), 0: (0.0, 0.5), 1: (-1e-6, 0.5)}, 0.5, DVT)
