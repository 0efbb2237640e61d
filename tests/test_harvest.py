# ==================================================================================================
# test_harvest -- the harvest bench's settling rule, presets and search
# ==================================================================================================
"""Cases for the harvest bench's settling rule (benches/harvest.py), its presets and its bracketing,
each with a known answer; no simulation runs."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import harvest as hv  # noqa: E402
import measure  # noqa: E402

P = hv.PERIOD
STAGE = ["xdut.xcore.xpump_n%d" % k for k in range(1, 8)]


@pytest.fixture(autouse=True)
def log_folder(tmp_path, monkeypatch):
    # the bench's log goes to its run's folder: here a temporary one
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def run(cycles, settled_ua, start_ua=None, tau_cycles=80.0, ripple_ua=200.0, pts=32):
    """The rail source's current of an RF run: a settled mean plus an exponential settle from start_ua
    (none by default), under an RF ripple of +-ripple_ua (uA in, A out)."""
    if start_ua is None:
        start_ua = settled_ua
    t = np.arange(int(cycles * pts) + 1) * (P / pts)
    mean = settled_ua + (start_ua - settled_ua) * np.exp(-t / (tau_cycles * P))
    return t, 1e-6 * (mean + ripple_ua * np.sin(2 * np.pi * t / P + 0.3))


# ---- the settling rule ---------------------------------------------------------------------------
def test_aitken_extrapolates_a_geometric_settle():
    # means 1.5, 1.1, 0.9: steps -0.4 and -0.2, ratio 0.5: the limit 0.9 - 0.2 = 0.7
    e, geo = hv.aitken(1.5, 1.1, 0.9)
    assert geo and e == pytest.approx(0.7)
    # upward, in the other order of signs
    e, geo = hv.aitken(-1.5, -1.1, -0.9)
    assert geo and e == pytest.approx(-0.7)
    # no geometric settle: a ratio over R_MAX, a growing step, steps of opposite sign
    assert hv.aitken(1.0, 0.9, 0.8) == (0.8, False)
    assert hv.aitken(1.0, 0.9, 0.7) == (0.7, False)
    assert hv.aitken(1.0, 0.9, 0.95) == (0.95, False)
    with pytest.raises(measure.MeasureError):
        hv.aitken(1.0, float("nan"), 0.9)


def test_settled_rule_on_two_checks():
    tol = dict(drift_abs=0.02e-6, drift_rel=0.005)
    # the same limit from both checks: settled, at the limit
    m1 = (2.3e-6, 1.5e-6, 1.1e-6)          # limit 0.7 uA
    m2 = (1.5e-6, 1.1e-6, 0.9e-6)          # limit 0.7 uA
    assert hv.settled(m1, m2, **tol) == pytest.approx(0.7e-6)
    # limits 0.1 uA apart: not yet
    assert hv.settled((2.3e-6, 1.5e-6, 1.2e-6), m2, **tol) is None
    # flat: the last window's mean
    assert hv.settled((0.8e-6,) * 3, (0.8e-6, 0.8e-6, 0.81e-6), **tol) == pytest.approx(0.81e-6)
    # a large margin: 0.5 % of it
    assert hv.settled((43.2e-6, 43.1e-6, 43.05e-6), (43.1e-6, 43.05e-6, 43.025e-6), **tol) == \
        pytest.approx(43.0e-6)
    # a late step with no geometric pattern: refused
    assert hv.settled((0.8e-6,) * 3, (0.8e-6, 0.8e-6, 0.9e-6), **tol) is None


def test_a_flat_run_gives_its_mean_through_the_ripple():
    t, i = run(160, 0.8)
    margin, drift, cycles = hv.settled_margin(t, i)
    assert margin == pytest.approx(0.8e-6, abs=1e-9)
    assert abs(drift) < 1e-9
    assert cycles == pytest.approx(160)


def test_an_exponential_settle_is_taken_to_its_limit():
    # from 1.5 uA towards 0.8 uA with a 100-cycle time constant: at 160 cycles the last window still
    # reads 0.9 uA, and the rule gives the limit
    t, i = run(160, 0.8, start_ua=1.5, tau_cycles=100)
    margin, drift, cycles = hv.settled_margin(t, i)
    assert margin == pytest.approx(0.8e-6, abs=0.005e-6)
    assert drift < 0
    # upward from -1.4 uA towards -0.5 uA, the same
    t, i = run(160, -0.5, start_ua=-1.4, tau_cycles=100)
    margin, drift, _ = hv.settled_margin(t, i)
    assert margin == pytest.approx(-0.5e-6, abs=0.005e-6)
    assert drift > 0


def test_a_slow_settle_is_refused():
    # a 500-cycle time constant: ratio 0.92 between windows, over R_MAX, and still moving
    t, i = run(200, 0.8, start_ua=1.5, tau_cycles=500)
    with pytest.raises(measure.MeasureError, match="not settled"):
        hv.settled_margin(t, i)


def test_the_windows_are_the_last_ones_and_their_length():
    # a ramp of 1 nA a cycle has no geometric settle: with a loose tolerance the margin is the last
    # window's mean, the value 20 cycles back; with windows of 80 cycles, 40 cycles back
    t = np.arange(300 * 32 + 1) * (P / 32)
    ramp = 1e-9 * t / P
    m40, d40, _ = hv.settled_margin(t, ramp, drift_abs=1e-6)
    m80, d80, _ = hv.settled_margin(t, ramp, window=80, first=260, drift_abs=1e-6)
    assert m40 == pytest.approx(1e-9 * 280, rel=1e-6)
    assert m80 == pytest.approx(1e-9 * 260, rel=1e-6)
    assert d40 == pytest.approx(40e-9, rel=1e-6) and d80 == pytest.approx(80e-9, rel=1e-6)
    # with the bench's tolerance the same ramp still moves
    with pytest.raises(measure.MeasureError):
        hv.settled_margin(t, ramp)


def test_a_short_or_garbled_run_fails():
    t, i = run(150, 0.8)
    with pytest.raises(measure.MeasureError, match="fewer"):
        hv.settled_margin(t, i)
    t, i = run(200, 0.8)
    i[50] = float("nan")
    with pytest.raises(measure.MeasureError):
        hv.settled_margin(t, i)
    t, i = run(200, 0.8)
    t[10], t[11] = t[11], t[10]
    with pytest.raises(measure.MeasureError):
        hv.settled_margin(t, i)


# ---- presets -------------------------------------------------------------------------------------
@pytest.fixture
def stage_nodes(monkeypatch):
    monkeypatch.setattr(hv, "_PUMP_NODES", list(STAGE))
    return STAGE


def test_presets_shift_by_k_eighths_and_take_the_kick_off(stage_nodes):
    pr = hv.Presets()
    assert pr.preset(1.0, 0.0) == (None, None)
    end = {n: 0.1 * (k + 1) for k, n in enumerate(STAGE)}
    end[hv.XW] = 0.41
    pr.add(1.0, 0.0, end, None)
    pre, src = pr.preset(1.08, 0.0)
    assert src["v"] == 1.0
    for k, n in enumerate(STAGE):
        assert pre[n] == pytest.approx(0.1 * (k + 1) + 0.01 * (k + 1))
    assert pre[hv.XW] == pytest.approx(0.41 + 0.04)
    # a run with a kick: later presets take it off
    kick = {n: 0.0 for n in STAGE}
    kick[hv.XW] = 0.014
    pr.add(1.05, 0.0, end, kick)
    pre, src = pr.preset(1.05, 0.0)
    assert src["v"] == 1.05
    assert pre[hv.XW] == pytest.approx(0.41 - 0.014)


def test_presets_take_the_nearest_vt_before_the_nearest_rail(stage_nodes):
    pr = hv.Presets()
    low = {n: 0.1 for n in STAGE + [hv.XW]}
    high = {n: 0.2 for n in STAGE + [hv.XW]}
    pr.add(1.595, 0.01, low, None)
    pr.add(1.605, 1.53, high, None)
    assert pr.preset(1.600, 1.0)[1]["vt"] == 1.53
    assert pr.preset(1.600, 0.3)[1]["vt"] == 0.01
    # in both orders of adding
    pr = hv.Presets()
    pr.add(1.605, 1.53, high, None)
    pr.add(1.595, 0.01, low, None)
    assert pr.preset(1.600, 1.0)[1]["vt"] == 1.53


# ---- bracketing ----------------------------------------------------------------------------------
def test_next_rail_load_line_secant_and_fixed():
    vt = {1.595: 0.006, 1.605: 1.53}
    # one VT-off rail, a deficit of 3.4 uA: the load line's root 0.34 V under it
    x = hv.next_rail([(1.595, -3.4e-6), (1.605, -17e-6)], vt.get)
    assert x == pytest.approx(1.595 - 0.34)
    # two VT-off rails: the secant's root
    vt[1.255] = 0.0
    x = hv.next_rail([(1.595, -3.4e-6), (1.605, -17e-6), (1.255, -0.3e-6)], vt.get)
    assert x == pytest.approx(1.255 - 0.3 * 0.34 / 3.1)
    # VT high at the lowest rail (regulating): the fixed 10 mV steps, not a secant
    vt = {1.595: 1.5, 1.605: 1.53}
    assert hv.next_rail([(1.595, -17e-6), (1.605, -17e-6)], vt.get) == 1.585
    # positive everywhere: upward
    vt = {1.595: 0.0, 1.605: 0.0}
    assert hv.next_rail([(1.595, 30e-6), (1.605, 29e-6)], vt.get) == 1.615
    # never under the floor
    vt = {0.2: 0.0, 0.4: 0.0}
    assert hv.next_rail([(0.2, -2.08e-6), (0.4, -4.17e-6)], vt.get) == hv.FLOOR


def linear_margin(v_root, slope=-10.3e-6, vt=0.0):
    """A -10 dBm-like margin (uA/V slope) whose equilibrium is v_root, with VT held off."""
    calls = []

    def evaluate(v):
        calls.append(v)
        return slope * (v - v_root)

    evaluate.vt_of = lambda v: vt
    evaluate.calls = calls
    return evaluate


@pytest.mark.parametrize("root", [0.0027, 0.0567, 0.45])
def test_search_on_a_straight_margin_converges_in_few_rails(root):
    ev = linear_margin(root)
    v_eq, pts, how = hv.search(-10, ev)
    assert abs(v_eq - root) < hv.VTOL
    assert abs(ev(v_eq)) < hv.FTOL
    assert len(ev.calls) <= len(hv.GRID) + 4


def test_search_at_the_floor_is_in_balance():
    # the pump gives almost nothing: in balance at the lowest rail allowed
    ev = linear_margin(-0.0008)
    v_eq, pts, how = hv.search(-10, ev)
    assert v_eq == hv.FLOOR and how == "residual"


def regulating(v_set, ok_step=30e-6, reg=-16e-6):
    """A 0 dBm-like margin: +30 uA with VT held off under v_set, -16 uA with VT high above it."""
    calls = []

    def evaluate(v):
        calls.append(v)
        return ok_step if v < v_set else reg

    evaluate.vt_of = lambda v: 0.005 if v < v_set else 1.5
    evaluate.calls = calls
    return evaluate


@pytest.mark.parametrize("v_set,rails", [(1.600, 2), (1.6133, 3), (1.588, 3)])
def test_search_about_the_setpoint(v_set, rails):
    ev = regulating(v_set)
    v_eq, pts, how = hv.search(0, ev)
    assert abs(v_eq - v_set) <= hv.VTOL
    assert len(ev.calls) == rails


def test_search_never_prints_a_bound():
    # negative at every rail down to the floor, and not in balance there: no figure
    def evaluate(v):
        return -5e-6

    evaluate.vt_of = lambda v: 0.0
    with pytest.raises(measure.MeasureError):
        hv.search(-10, evaluate)
