# ==================================================================================================
# test_measure -- the benches' measurement code against closed forms
# ==================================================================================================
"""Cases for the benches' measurement code, each with an answer known in closed form."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as m  # noqa: E402

F = 2.4e9
T = 1 / F


def sine_run(dc, amp, cycles, pts=64, t_start=0.0):
    t = t_start + np.arange(cycles * pts + 1) * (T / pts)
    return t, dc + amp * np.sin(2 * np.pi * F * t)


def test_cycle_average_of_dc_plus_sine_is_the_dc():
    t, y = sine_run(3e-6, 50e-6, 300)
    assert m.cycle_average(t, y, T, 100) == pytest.approx(3e-6, abs=1e-9)


def test_cycle_average_catches_a_factor_of_two_in_the_window():
    # a ramp: the average over the last 100 cycles is the value at the window's middle
    t = np.linspace(0, 300 * T, 30001)
    y = t / (300 * T)
    assert m.cycle_average(t, y, T, 100) == pytest.approx(250 / 300, rel=1e-6)
    assert m.cycle_average(t, y, T, 200) == pytest.approx(200 / 300, rel=1e-6)


def test_cycle_average_takes_the_last_cycles_not_the_first():
    # the signal steps from 0 to 1 after 150 cycles: the last 100 average to 1, the first 100 to 0
    t = np.linspace(0, 300 * T, 30001)
    y = np.where(t > 150 * T, 1.0, 0.0)
    assert m.cycle_average(t, y, T, 100) == pytest.approx(1.0, abs=1e-3)
    assert m.window_average(t, y, 0, 100 * T) == pytest.approx(0.0, abs=1e-3)


def test_cycle_average_refuses_a_run_that_is_too_short():
    t, y = sine_run(0, 1, 50)
    with pytest.raises(m.MeasureError):
        m.cycle_average(t, y, T, 100)


@pytest.mark.parametrize("bad", ["nan", "backwards", "short", "shape"])
def test_cycle_average_refuses_garbled_input(bad):
    t, y = sine_run(0, 1, 300)
    if bad == "nan":
        y[10] = float("nan")
    elif bad == "backwards":
        t[20], t[21] = t[21], t[20]
    elif bad == "short":
        t, y = t[:1], y[:1]
    else:
        y = y[:-1]
    with pytest.raises(m.MeasureError):
        m.cycle_average(t, y, T, 100)


def test_source_amplitude_and_efficiency():
    # -10 dBm from 50 Ohm: Vs = sqrt(8 * 50 * 100 uW) = 0.2 V
    assert m.source_amplitude(-10) == pytest.approx(0.2, rel=1e-9)
    assert m.source_amplitude(0) == pytest.approx(math.sqrt(0.4), rel=1e-9)
    # 1.0 V across 100 kOhm is 10 uW, 10% of 100 uW; 1.5 V at 0 dBm is 22.5 uW of 1 mW
    assert m.efficiency_pct(1.0, 100e3, -10) == pytest.approx(10.0, rel=1e-9)
    assert m.efficiency_pct(1.5, 100e3, 0) == pytest.approx(2.25, rel=1e-9)
    with pytest.raises(m.MeasureError):
        m.efficiency_pct(float("nan"), 100e3, -10)


@pytest.mark.parametrize("order", [1, -1])
def test_interpolate_root_in_both_orders(order):
    pts = [(v, 2e-6 * (1.3 - v)) for v in (0.2, 0.6, 1.0, 1.6)][::order]
    assert m.interpolate_root(pts) == pytest.approx(1.3, abs=1e-9)


def test_interpolate_root_takes_the_closest_bracket():
    # a curved f: the wide bracket would land elsewhere; the close one lands near the true root
    f = lambda v: 1.0 - v ** 3  # root at 1
    pts = [(0.2, f(0.2)), (1.6, f(1.6)), (0.98, f(0.98)), (1.02, f(1.02))]
    assert m.interpolate_root(pts) == pytest.approx(1.0, abs=1e-3)


def test_interpolate_root_refuses_no_sign_change_and_a_rising_one():
    with pytest.raises(m.MeasureError):
        m.interpolate_root([(0.2, 1.0), (1.0, 0.5)])
    with pytest.raises(m.MeasureError):
        m.interpolate_root([(0.2, -1.0), (1.0, 0.5)])  # rising: not an equilibrium
    with pytest.raises(m.MeasureError):
        m.interpolate_root([(0.2, 1.0)])


def test_equilibrium_brackets_upward_and_converges():
    calls = []

    def f(v):
        calls.append(v)
        return 20e-6 * math.tanh(3 * (1.38 - v))  # curved, root at 1.38

    grid = [(v, f(v)) for v in (0.2, 0.4, 0.6, 0.8, 1.0)]
    calls.clear()
    v, pts, how = m.equilibrium(f, grid, upward=[1.6, 1.8, 2.2], max_new=6)
    assert len(calls) <= 6
    assert v == pytest.approx(1.38, abs=5e-3)
    # converged: a bracket of at most 10 mV around the rail, or a residual under 0.2 uA there
    assert how in ("bracket", "residual")
    assert abs(f(v)) < 0.2e-6 or how == "bracket"


def test_equilibrium_searches_down_below_the_grid():
    # negative at every grid rail (the -10 dBm case): the root at 0.137 V is found, never 0.2 V
    f = lambda v: 4e-6 * (0.137 - v) / (0.05 + v)
    grid = [(v, f(v)) for v in (0.2, 0.4, 0.6, 0.8, 1.0)]
    v, pts, how = m.equilibrium(f, grid, upward=[1.6], downward=[0.1, 0.05, 0.02], max_new=6)
    assert v == pytest.approx(0.137, abs=5e-3)
    assert v != 0.2


def test_equilibrium_never_prints_a_bound():
    # negative everywhere and no lower rail allowed, positive everywhere and no higher rail: no figure
    neg = lambda v: -1e-6
    with pytest.raises(m.MeasureError):
        m.equilibrium(neg, [(0.2, -1e-6), (1.0, -2e-6)], upward=[1.6], downward=[])
    with pytest.raises(m.MeasureError):
        m.equilibrium(neg, [(0.2, -1e-6)], upward=[1.6], downward=[0.1, 0.05], max_new=4)
    pos = lambda v: 1e-6
    with pytest.raises(m.MeasureError):
        m.equilibrium(pos, [(0.2, 1e-6), (1.0, 1e-6)], upward=[1.6, 1.8], max_new=4)


def test_equilibrium_at_the_lowest_rail_only_in_balance():
    # a dead pump (the -10 dBm case at ss_cold): the net current is the load's alone, under 0.2 uA at
    # 1 mV: that rail is in balance within the tolerance and is printed; 0.3 uA short there is not
    dead = lambda v: -v / 100e3
    grid = [(v, dead(v)) for v in (0.2, 0.4, 0.6, 0.8, 1.0)]
    down = [0.1, 0.05, 0.02, 0.01, 0.005, 0.002, 0.001]
    v, pts, how = m.equilibrium(dead, grid, upward=[1.6], downward=down, max_new=8)
    assert v == 0.001 and how == "residual" and abs(dead(v)) < 0.2e-6
    short = lambda v: -0.3e-6 - v / 100e3
    with pytest.raises(m.MeasureError):
        m.equilibrium(short, [(0.2, short(0.2))], upward=[1.6], downward=down, max_new=8)


def test_equilibrium_refuses_the_wide_clamp_bracket_with_the_budget_spent():
    # the review's case (0 dBm, ff_hot, a mismatched source): +2.6 uA at 1.6195 V and -1922 uA at 1.8 V,
    # no new rail left: interpolating would print about 1.6197 V across a 180 mV bracket
    pts = [(1.6195, 2.6e-6), (1.8, -1922e-6)]
    with pytest.raises(m.MeasureError):
        m.equilibrium(lambda v: pytest.fail("no rail may be run"), pts, upward=[2.2], max_new=0)


def test_equilibrium_converges_on_the_clamp_bracket_with_rails_left():
    # the same shape with rails to spend: the root (1.670 V, where the clamp takes over) is found to
    # 10 mV, although regula falsi alone would crawl from the 1.6195 V end
    def f(v):
        if v < 1.670:
            return 2.6e-6 * (1.670 - v) / 0.0505
        return -1922e-6 * ((v - 1.670) / 0.13) ** 2 - 1e-6 * (v - 1.670) / 0.01
    v, pts, how = m.equilibrium(f, [(1.6195, f(1.6195)), (1.8, f(1.8))], upward=[2.2], max_new=6)
    assert v == pytest.approx(1.670, abs=0.01)


def test_equilibrium_refuses_a_rising_crossing():
    f = lambda v: 1e-6 * (v - 1.0)
    with pytest.raises(m.MeasureError):
        m.equilibrium(f, [(0.5, f(0.5)), (1.5, f(1.5))], upward=[2.0], downward=[0.2])


def test_equilibrium_below_a_rising_crossing_is_the_lower_falling_one():
    # the loop's sign reversed: tuned (positive) below railok's threshold at 1.42 V, detuned (negative)
    # from there to the setpoint, tuned again above 1.6 V, the clamp above 1.75 V: the store charging
    # from empty stops near 1.42 V, not above the setpoint
    def f(v):
        if v < 1.42:
            return 40e-6
        if v < 1.6:
            return -15e-6
        return 50e-6 if v < 1.75 else -2e-3
    v, pts, how = m.equilibrium(f, [(1.58, f(1.58)), (1.62, f(1.62))], upward=[1.65, 1.8, 2.2],
                                downward=[1.55, 1.0, 0.6], max_new=8)
    assert v == pytest.approx(1.42, abs=0.01)


def test_equilibrium_inside_the_grid_needs_no_upward_rail():
    f = lambda v: 1e-5 * (0.7 - v)
    grid = [(v, f(v)) for v in (0.2, 0.4, 0.6, 0.8, 1.0)]
    v, _, how = m.equilibrium(f, grid, upward=[1.6])
    assert v == pytest.approx(0.7, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_find_root_known_root_both_slopes(sign):
    # a curved current against VT, root at 0.8731 V; falling (sign 1) and rising (sign -1)
    calls = []

    def g(x):
        calls.append(x)
        return sign * 30e-6 * math.tanh(4 * (0.8731 - x))

    x, f, pts = m.find_root(g, 0.5, 0.6, 0.5e-6, 0.0, 1.8, max_eval=10)
    assert abs(f) < 0.5e-6 and f == g(x)
    assert x == pytest.approx(0.8731, abs=0.5e-6 / (30e-6 * 4) * 1.01)
    assert len(pts) <= 10


def test_find_root_with_a_slope_hint_takes_fewer_runs():
    g = lambda x: 78e-6 * (1.2574 - x) + 20e-6 * (1.2574 - x) ** 2
    x, f, pts = m.find_root(g, 1.29, 1.32, 0.5e-6, 0.0, 1.7, slope=-68e-6, max_eval=3)
    assert abs(f) < 0.5e-6 and x == pytest.approx(1.2574, abs=0.01) and len(pts) <= 3
    # a hint of the wrong sign still ends in the root (it steps out, then brackets)
    x, f, pts = m.find_root(g, 1.29, 1.32, 0.5e-6, 0.0, 1.7, slope=+68e-6, max_eval=8)
    assert abs(f) < 0.5e-6


def test_find_root_on_the_curved_current_of_a_run():
    # net current against VT at a 1.6005 V rail, tt, 0 dBm (stress bench's run of the accumulation
    # varactor): a first cut of the search spent seven runs on it without reaching 0.5 uA
    xs = [0.2183, 0.3683, 0.4433, 0.4743, 0.5053, 0.5183, 0.8183]
    ys = [15.4, 7.774, 3.188, 1.103, -0.735, -1.329, -15.964]
    g = lambda x: float(np.interp(x, xs, ys)) * 1e-6
    x, f, pts = m.find_root(g, 0.8183, 0.8483, 0.5e-6, 0.0, 1.52, max_eval=9, step_max=0.3, slope=-28.7e-6)
    assert abs(f) < 0.5e-6 and 0.47 < x < 0.51 and len(pts) <= 5


def test_find_root_steps_outward_both_ways():
    g = lambda x: 1e-5 * (0.3 - x)
    x, f, _ = m.find_root(g, 1.0, 1.1, 0.1e-6, 0.0, 1.8)  # root below both starts
    assert x == pytest.approx(0.3, abs=0.02)
    g = lambda x: 1e-5 * (1.5 - x)
    x, f, _ = m.find_root(g, 0.2, 0.3, 0.1e-6, 0.0, 1.8)  # root above both starts
    assert x == pytest.approx(1.5, abs=0.02)


def test_find_root_refuses_what_cannot_converge():
    # no root inside the range
    with pytest.raises(m.MeasureError):
        m.find_root(lambda x: 1e-6 + x * 1e-6, 0.2, 0.3, 0.5e-6, 0.0, 1.8, max_eval=10)
    # a jump through zero: no point ever lands under the tolerance
    with pytest.raises(m.MeasureError):
        m.find_root(lambda x: 5e-6 if x < 0.7 else -5e-6, 0.2, 1.2, 0.5e-6, 0.0, 1.8, max_eval=60)
    # a budget too small for the tolerance
    with pytest.raises(m.MeasureError):
        m.find_root(lambda x: 1e-4 * math.tanh(10 * (0.61 - x)), 0.0, 1.8, 1e-9, 0.0, 1.8, max_eval=4)
    # a function that is not finite
    with pytest.raises(m.MeasureError):
        m.find_root(lambda x: float("nan"), 0.2, 0.3, 0.5e-6, 0.0, 1.8)


def two_pole(f, a0, p1, p2):
    s = 2j * np.pi * f
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def test_phase_margin_of_an_integrator_with_one_pole():
    # h = w0/s / (1 + s/p), w0 = p: crossover at x = w/p with x^2 + x^4 = 1, PM = 90 - atan(x)
    p = 2 * np.pi * 1e5
    f = np.logspace(2, 8, 2001)
    s = 2j * np.pi * f
    h = (p / s) / (1 + s / p)
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    pm, fc = m.phase_margin(f, h)
    assert pm == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.2)
    assert fc == pytest.approx(x * 1e5, rel=1e-2)


def test_phase_margin_of_two_poles_and_a_swapped_sign():
    f = np.logspace(0, 9, 3001)
    h = two_pole(f, 1000.0, 1e3, 1e6)
    pm, fc = m.phase_margin(f, h)
    # closed form: |h(fc)| = 1
    w = fc
    assert abs(two_pole(np.array([w]), 1000.0, 1e3, 1e6)[0]) == pytest.approx(1.0, rel=2e-2)
    expect = 180 - math.degrees(math.atan(fc / 1e3) + math.atan(fc / 1e6))
    assert pm == pytest.approx(expect, abs=0.5)
    # the same loop with its sign swapped (positive feedback) gives no margin at all
    with pytest.raises(m.MeasureError):
        m.phase_margin(f, -h)


def test_phase_margin_refuses_no_crossover_and_garbled_input():
    f = np.logspace(0, 6, 100)
    with pytest.raises(m.MeasureError):
        m.phase_margin(f, two_pole(f, 0.5, 1e3, 1e6))
    h = two_pole(f, 1000.0, 1e3, 1e6)
    h[5] = complex("nan")
    with pytest.raises(m.MeasureError):
        m.phase_margin(f, h)
    with pytest.raises(m.MeasureError):
        m.phase_margin(f[::-1], two_pole(f, 1000.0, 1e3, 1e6)[::-1])


def rhp_plant(f, k, p, p2):
    """k / (s - p) / (1 + s / p2), p > 0: one open-loop pole in the right half-plane (angular units)."""
    s = 2j * np.pi * f
    return k / (s - p) / (1 + s / p2)


def closed_loop_stable(k, p, p2):
    # 1 + h = 0  <=>  (s - p)(1 + s/p2) + k = 0  <=>  s^2/p2 + s (1 - p/p2) + (k - p) = 0
    return bool(np.all(np.roots([1 / p2, 1 - p / p2, k - p]).real < 0))


def test_phase_margin_and_encirclements_with_a_right_half_plane_pole():
    # rail conductance -0.3 uA/V on 11 pF: p = 2.7e4 rad/s; loop gain crossing near 1e5 Hz
    f = np.logspace(-3, 9, 4801)
    p, p2 = 0.3e-6 / 11e-12, 2 * np.pi * 1e6
    k = 2 * np.pi * 1e5
    h = rhp_plant(f, k, p, p2)
    assert closed_loop_stable(k, p, p2)
    assert m.encirclements(f, h) == 1
    pm, fc = m.phase_margin(f, h, rhp_poles=1)
    wc = 2 * np.pi * fc
    assert abs(rhp_plant(np.array([fc]), k, p, p2)[0]) == pytest.approx(1.0, rel=2e-2)
    # phase of 1/(jw - p) is -180 + atan(w/p); of 1/(1 + jw/p2) -atan(w/p2)
    expect = math.degrees(math.atan(wc / p) - math.atan(wc / p2))
    assert pm == pytest.approx(expect, abs=0.5)
    # the same loop read as if its open loop were stable: refused (it starts at -180 deg)
    with pytest.raises(m.MeasureError):
        m.phase_margin(f, h)
    # its sign swapped: refused
    with pytest.raises(m.MeasureError):
        m.phase_margin(f, -h, rhp_poles=1)


def test_encirclements_decide_stability_in_both_directions():
    f = np.logspace(-3, 9, 4801)
    p, p2 = 2.7e4, 2 * np.pi * 1e6
    # too little gain at DC (k < p): the rail runs away although |h| < 1 everywhere
    k = 0.5 * p
    assert not closed_loop_stable(k, p, p2)
    assert m.encirclements(f, rhp_plant(f, k, p, p2)) == 0
    # too much gain for the second pole (k > p2 + p... here k far above p2): unstable at high frequency
    p2b = 1e3
    k = 1e6
    assert not closed_loop_stable(k, 2.7e4, p2b)
    assert m.encirclements(f, rhp_plant(f, k, 2.7e4, p2b)) != 1
    # a stable open loop (two poles, gain 1000): no encirclement
    assert m.encirclements(f, two_pole(f, 1000.0, 1e3, 1e6)) == 0


def test_encirclements_refuse_an_undecided_sweep():
    p, p2, k = 2.7e4, 2 * np.pi * 1e6, 2 * np.pi * 1e5
    # the sweep starts above the plant's pole: the contour cannot be closed through h(0)
    f = np.logspace(5, 9, 801)
    with pytest.raises(m.MeasureError):
        m.encirclements(f, rhp_plant(f, k, p, p2))
    # the sweep ends inside the loop's bandwidth
    f = np.logspace(-3, 4, 801)
    with pytest.raises(m.MeasureError):
        m.encirclements(f, rhp_plant(f, k, p, p2))
    f = np.logspace(-3, 9, 801)
    h = rhp_plant(f, k, p, p2)
    h[7] = complex("nan")
    with pytest.raises(m.MeasureError):
        m.encirclements(f, h)


def test_read_columns(tmp_path):
    p = tmp_path / "d.txt"
    p.write_text(" 0 1\n 1e-9 2.5\n")
    assert m.read_columns(str(p), 2).tolist() == [[0, 1], [1e-9, 2.5]]
    p.write_text(" 0 1\n 1e-9\n")
    with pytest.raises(m.MeasureError):
        m.read_columns(str(p), 2)
    p.write_text(" 0 1\n 1e-9 abc\n")
    with pytest.raises(m.MeasureError):
        m.read_columns(str(p), 2)
    p.write_text("")
    with pytest.raises(m.MeasureError):
        m.read_columns(str(p), 2)
    with pytest.raises(m.MeasureError):
        m.read_columns(str(tmp_path / "missing.txt"), 2)


def test_equilibrium_stops_once_a_rail_lands_on_the_crossing():
    calls = []

    def f(v):
        calls.append(v)
        return 1e-5 * (0.5 - v)

    grid = [(0.4, f(0.4)), (0.6, f(0.6))]
    calls.clear()
    v, _, how = m.equilibrium(f, grid, upward=[1.6], max_new=4)
    # a straight line: the first interpolated rail is the root, its residual is under 0.2 uA
    assert how == "residual" and len(calls) == 1 and v == pytest.approx(0.5, abs=1e-9)
