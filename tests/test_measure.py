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


def test_equilibrium_brackets_upward_and_converges_in_four():
    calls = []

    def f(v):
        calls.append(v)
        return 20e-6 * math.tanh(3 * (1.38 - v))  # curved, root at 1.38

    grid = [(v, f(v)) for v in (0.2, 0.4, 0.6, 0.8, 1.0)]
    calls.clear()
    v, pts, state = m.equilibrium(f, grid, upward=[1.6, 1.8, 2.2], max_new=4)
    assert state == "bracketed"
    assert len(calls) <= 4
    assert v == pytest.approx(1.38, abs=5e-3)


def test_equilibrium_below_the_grid_and_above_the_rails():
    neg = lambda v: -1e-6
    v, _, state = m.equilibrium(neg, [(0.2, -1e-6), (1.0, -2e-6)], upward=[1.6])
    assert state == "below" and v == 0.2
    pos = lambda v: 1e-6
    v, pts, state = m.equilibrium(pos, [(0.2, 1e-6), (1.0, 1e-6)], upward=[1.6, 1.8], max_new=4)
    assert state == "above" and v == 1.8 and len(pts) == 4


def test_equilibrium_inside_the_grid_needs_no_upward_rail():
    f = lambda v: 1e-5 * (0.7 - v)
    grid = [(v, f(v)) for v in (0.2, 0.4, 0.6, 0.8, 1.0)]
    v, _, state = m.equilibrium(f, grid, upward=[1.6])
    assert state == "bracketed" and v == pytest.approx(0.7, abs=1e-6)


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
    v, _, state = m.equilibrium(f, grid, upward=[1.6], max_new=4)
    # a straight line: the first interpolated rail is the root, and the search stops there
    assert state == "bracketed" and len(calls) == 1 and v == pytest.approx(0.5, abs=1e-9)
