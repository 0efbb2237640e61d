# ==================================================================================================
# test_model.py -- known answers and bad tables for the Boarec model
# ==================================================================================================
"""The model's equations against answers solved by hand, its worst-picking in both orders, and the
tables it must refuse (missing, garbled, incomplete)."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import boarec_model as bm  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")

# ---- A linear core and an idle control path -------------------------------------------------------
VA = [0.05, 0.5, 1.0, 1.5]
RAILS = [0.0, 0.8, 1.6, 2.0]
VT = [0.5, 1.9]


def linear_core(g_in=1 / 2000.0, g_pump=10e-6, g_rail=0.0, b_in=0.0):
    """A core whose RFIN admittance is g_in + j b_in and whose pump gives g_pump V_a + g_rail V, at
    every VT: linear in each axis, so the model's interpolation is exact."""
    rows = [(va, v, 0.0, g_pump * va + g_rail * v, g_in, b_in) for va in VA for v in RAILS]
    rows += [(va, 1.6, vt, g_pump * va + g_rail * 1.6, g_in, b_in) for va in VA for vt in VT]
    return bm.CoreTable(rows)


def idle_control(ictrl=0.0):
    return bm.ControlTable([(0.0, 0.0, ictrl), (2.0, 0.0, ictrl)])


def l_match(r_p, f=bm.F_RF, r_s=50.0):
    """Lossless L network (series L, shunt C) that matches r_s to r_p > r_s: Q = sqrt(r_p/r_s - 1),
    X_L = Q r_s, B_C = Q / r_p."""
    w = 2 * math.pi * f
    q = math.sqrt(r_p / r_s - 1.0)
    return bm.Match(l_ser=q * r_s / w, q=math.inf, c_pad=q / (r_p * w), r_s=r_s, f=f)


# ---- Known answers --------------------------------------------------------------------------------
def test_source_amplitude():
    # P_av = Vs^2 / (8 Rs): 0 dBm into 50 Ohm is 0.6325 V open-circuit peak
    assert bm.source_amplitude(0.0) == pytest.approx(math.sqrt(0.4), rel=1e-12)
    assert bm.source_amplitude(-10.0) == pytest.approx(math.sqrt(0.04), rel=1e-12)


def test_lossless_match_delivers_the_available_power():
    # conjugate match onto 2 kOhm: all of P_av reaches the core, Va^2 G / 2 = P_av
    h = bm.Harvester(linear_core(), idle_control(), match=l_match(2000.0))
    for p in (-12.0, -10.0, -5.0):
        p_av = 1e-3 * 10 ** (p / 10)
        assert h.amplitude(p, 0.5, 0.0) == pytest.approx(math.sqrt(2 * p_av * 2000.0), rel=1e-4)


def test_equilibrium_by_hand():
    # Va = sqrt(2 P_av / G) = 0.6325 V at -10 dBm; I = 10 uA/V x Va; V = R_L I = 0.6325 V
    h = bm.Harvester(linear_core(), idle_control(), match=l_match(2000.0))
    va = math.sqrt(2 * 1e-4 * 2000.0)
    assert h.equilibrium(-10.0) == pytest.approx(100e3 * 10e-6 * va, abs=1e-4)
    # with 1 uA of control current the rail is 0.1 V lower
    h1 = bm.Harvester(linear_core(), idle_control(1e-6), match=l_match(2000.0))
    assert h1.equilibrium(-10.0) == pytest.approx(100e3 * (10e-6 * va - 1e-6), abs=1e-4)


def test_equilibrium_with_rail_dependent_pump():
    # I = g Va - V / 200k: V (1/R_L + 1/200k) = g Va, so V = g Va x 66.67 kOhm
    h = bm.Harvester(linear_core(g_rail=-1 / 200e3), idle_control(), match=l_match(2000.0))
    va = math.sqrt(2 * 1e-4 * 2000.0)
    assert h.equilibrium(-10.0) == pytest.approx(10e-6 * va / (1 / 100e3 + 1 / 200e3), abs=1e-4)


def test_mismatched_port_reflects():
    # a core of 2 kOhm straight on the port (no L, no pad): Va = Vs x 2000 / 2050, and a factor of 2
    # or a swapped ratio would be far off
    m = bm.Match(l_ser=0.0, q=math.inf, c_pad=0.0)
    h = bm.Harvester(linear_core(), idle_control(), match=m)
    assert h.amplitude(0.0, 0.5, 0.0) == pytest.approx(bm.source_amplitude(0.0) * 2000 / 2050, rel=1e-4)


def test_loss_of_the_inductor():
    # Q 10 puts w L / Q in series: with L alone (no pad) on 2 kOhm, Va = |Vs Zp / (Rs + wL/Q + jwL + Zp)|
    w = 2 * math.pi * bm.F_RF
    m = bm.Match(l_ser=20e-9, q=10.0, c_pad=0.0)
    h = bm.Harvester(linear_core(), idle_control(), match=m)
    z = 50 + w * 20e-9 / 10 + 1j * w * 20e-9 + 2000
    assert h.amplitude(0.0, 0.5, 0.0) == pytest.approx(abs(bm.source_amplitude(0.0) * 2000 / z), rel=1e-4)


def test_startup_of_a_constant_current():
    # a constant pump current I0 into C and R_L: V(t) = I0 R (1 - exp(-t / RC)); 1.0 V at
    # t = -RC ln(1 - 1/(I0 R)); no control current, VT held at 0
    m = bm.Match(l_ser=0.0, q=math.inf, c_pad=0.0)
    core = linear_core(g_pump=0.0)
    # add a constant 20 uA: a pump table that does not depend on the amplitude
    rows = [(va, v, vt, 20e-6, 1 / 2000.0, 0.0) for va, v, vt in
            [(a, r, 0.0) for a in VA for r in RAILS] + [(a, 1.6, t) for a in VA for t in VT]]
    core = bm.CoreTable(rows)
    h = bm.Harvester(core, idle_control(), match=m, slew=1e5, discharge=1e7)
    t, v, vt = h.startup(-10.0, 4e-6, max_step=5e-9)
    rc = 100e3 * 10e-12
    t1 = -rc * math.log(1 - 1.0 / (20e-6 * 100e3))
    assert bm.time_to(t, v, 1.0) == pytest.approx(t1, rel=2e-3)
    assert v[-1] == pytest.approx(2.0 * (1 - math.exp(-4e-6 / rc)), rel=2e-3)


def test_ripple():
    # I / (f C): 16 uA at 2.4 GHz on 10 pF is 0.667 mV
    h = bm.Harvester(linear_core(), idle_control())
    assert h.ripple(16e-6) == pytest.approx(16e-6 / (2.4e9 * 10e-12), rel=1e-12)


# ---- Worst values in both orders ------------------------------------------------------------------
def test_extremes_both_orders():
    a = [(-10, 1.2), (0, 0.9)]
    for items in (a, a[::-1]):
        (k_lo, lo), (k_hi, hi) = bm.extremes(items)
        assert (k_lo, lo) == (0, 0.9) and (k_hi, hi) == (-10, 1.2)
    with pytest.raises(bm.ModelError):
        bm.extremes([])


def test_lowest_falling_crossing_in_both_row_orders():
    # a pump whose net current falls through zero at 0.4 V and again at 1.2 V (rising at 0.8 V): the
    # rail that a store charging from empty stops at is 0.4 V, whatever order the rows come in
    rails = [0.0, 0.4, 0.8, 1.2, 1.6, 2.0]
    net = {0.0: 4e-6, 0.4: 0.0, 0.8: 4e-6, 1.2: 0.0, 1.6: -4e-6, 2.0: -8e-6}
    rows = [(va, v, 0.0, net[v] + v / 100e3, 1 / 2000.0, 0.0) for va in VA for v in rails]
    rows += [(va, 1.6, vt, net[1.6] + 1.6 / 100e3, 1 / 2000.0, 0.0) for va in VA for vt in VT]
    m = bm.Match(l_ser=0.0, q=math.inf, c_pad=0.0)
    for order in (rows, rows[::-1]):
        h = bm.Harvester(bm.CoreTable(order), idle_control(), match=m)
        assert h.equilibrium(0.0, dv=0.01) == pytest.approx(0.4, abs=1e-4)


def test_time_to_first_crossing():
    t = [0, 1, 2, 3, 4]
    assert bm.time_to(t, [0, 2, 0, 2, 0], 1.0) == pytest.approx(0.5)
    assert bm.time_to(t, [0, 0.5, 0.5, 2, 2], 1.0) == pytest.approx(2 + 1 / 3)
    assert bm.time_to(t, [0, 0.2, 0.4, 0.6, 0.8], 1.0) is None


def test_control_table_rows_in_any_order():
    c1 = bm.ControlTable([(0.0, 0.0, 0.0), (1.0, 0.1, 1e-6), (2.0, 1.5, 3e-6)])
    c2 = bm.ControlTable([(2.0, 1.5, 3e-6), (0.0, 0.0, 0.0), (1.0, 0.1, 1e-6)])
    for c in (c1, c2):
        assert c.vt_dc(1.5) == pytest.approx(0.8)
        assert c.current(0.5) == pytest.approx(0.5e-6)


# ---- Tables that must be refused ------------------------------------------------------------------
def test_missing_table():
    with pytest.raises(bm.ModelError):
        bm.read_table(os.path.join(CASES, "no_such_table.tab"), bm.CORE_COLUMNS)


@pytest.mark.parametrize("name", ["garbled_number.tab", "short_row.tab", "wrong_header.tab",
                                  "empty.tab", "not_finite.tab"])
def test_garbled_control_table(name):
    with pytest.raises(bm.ModelError):
        bm.ControlTable.read(os.path.join(CASES, name))


def test_good_control_table_reads():
    c = bm.ControlTable.read(os.path.join(CASES, "good_control.tab"))
    assert c.current(1.0) == pytest.approx(1.5e-6)


def test_incomplete_core_grid():
    rows = [(va, v, 0.0, 1e-6, 1e-4, 1e-4) for va in VA for v in RAILS][1:]
    rows += [(va, 1.6, vt, 1e-6, 1e-4, 1e-4) for va in VA for vt in VT]
    with pytest.raises(bm.ModelError):
        bm.CoreTable(rows)


def test_core_grid_point_twice():
    rows = [(va, v, 0.0, 1e-6, 1e-4, 1e-4) for va in VA for v in RAILS]
    rows += [rows[0]]
    rows += [(va, 1.6, vt, 1e-6, 1e-4, 1e-4) for va in VA for vt in VT]
    with pytest.raises(bm.ModelError):
        bm.CoreTable(rows)


def test_core_without_vt_grid():
    rows = [(va, v, 0.0, 1e-6, 1e-4, 1e-4) for va in VA for v in RAILS]
    with pytest.raises(bm.ModelError):
        bm.CoreTable(rows)


def test_out_of_table_is_an_error():
    h = bm.Harvester(linear_core(), idle_control(), match=l_match(2000.0))
    with pytest.raises(bm.ModelError):
        h.core.current(2.0, 0.5, 0.0)
    with pytest.raises(bm.ModelError):
        h.control.vt_dc(2.5)
    # +20 dBm drives RFIN past the table's highest amplitude
    with pytest.raises(bm.ModelError):
        h.amplitude(20.0, 0.5, 0.0)


# ---- The loop's static curve and its slew --------------------------------------------------------
def test_rail_for_vt_inverts_the_static_curve():
    # VT 0 up to 1.60 V, 1.5 V at 1.602 V, then 1.6 V at 1.7 V: VT 0.75 V is held at 1.601 V
    c = bm.ControlTable([(0.0, 0.0, 0.0), (1.6, 0.0, 0.0), (1.602, 1.5, 0.0), (1.7, 1.6, 0.0),
                         (2.0, 1.8, 0.0)])
    assert c.rail_for_vt(0.75) == pytest.approx(1.601)
    assert c.rail_for_vt(0.0) == pytest.approx(1.6, abs=1e-5)
    assert c.rail_for_vt(1.55) == pytest.approx(1.651)
    assert c.rail_for_vt(5.0) == pytest.approx(2.0)


def test_rail_for_vt_ignores_a_bump_under_the_band():
    # a few mV of VT at a low rail (a ramp's leftover) must not move the setpoint down there
    c = bm.ControlTable([(0.0, 0.0, 0.0), (0.4, 0.03, 0.0), (0.8, 0.0, 0.0), (1.6, 0.0, 0.0),
                         (1.602, 1.5, 0.0), (2.0, 1.6, 0.0)])
    assert c.rail_for_vt(0.0) == pytest.approx(1.6, abs=1e-5)
    assert c.rail_for_vt(0.03) == pytest.approx(1.6 + 0.002 * 0.03 / 1.5)


def test_vt_rate_is_the_pair_tanh_and_the_discharge():
    # rail 20 mV over the rail that holds VT: drive tanh(3/8 x 0.02 / 0.07); 20 mV under it, the same
    # slew down; 0.2 V under the setpoint (75 mV of VFB, over the 50 mV trip) the discharge as well
    c = bm.ControlTable([(0.0, 0.0, 0.0), (1.6, 0.0, 0.0), (1.602, 1.5, 0.0), (2.0, 1.6, 0.0)])
    h = bm.Harvester(linear_core(), c, slew=2e3, discharge=5e7)
    x = math.tanh(0.375 * 0.02 / 0.07)
    assert h.vt_rate(1.621, 0.75) == pytest.approx(2e3 * x, rel=1e-9)
    assert h.vt_rate(1.581, 0.75) == pytest.approx(-2e3 * x, rel=1e-9)
    assert h.vt_rate(1.4, 0.75) == pytest.approx(-2e3 * math.tanh(0.375 * 0.201 / 0.07) - 5e7, rel=1e-9)
    # no discharge below VT 0
    assert h.vt_rate(1.4, 0.0) == pytest.approx(2e3 * math.tanh(0.375 * (1.4 - c.rail_for_vt(0)) / 0.07))


def test_clamp_branch_held_once_tripped():
    # a sweep that toggles the clamp's latched shunt (25 mA, 16 uA, 25 mA) reads as tripped from the
    # first rail over 100 uA; under it the current is as given
    c = bm.ControlTable([(0.0, 0.0, 0.0), (1.70, 1.6, 3e-6), (1.735, 1.66, 25e-3), (1.740, 1.67, 16e-6),
                         (1.745, 1.67, 25.5e-3), (2.0, 1.8, 30e-3)])
    assert c.current(1.70) == pytest.approx(3e-6)
    assert c.current(1.740) == pytest.approx(25e-3)
    assert c.current(1.7375) == pytest.approx(25e-3)


# ---- Agreement with the transistors (benches/model.py) -------------------------------------------
def model_bench():
    """benches/model.py as a module (by path: the name model is also the model's folder)."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_agreement_at_each_power_both_orders():
    mb = model_bench()
    # model over the transistors at -10 and 0 dBm, under them at -5 dBm: |difference| in mV each
    out = {"rail_v_m10": 0.0109, "rail_v_m5": 1.10, "rail_v_0": 1.6006}
    mb.agree_figures(out, {-10: (0.0034, 11), -5: (1.20, 8), 0: (1.6001, 5)})
    assert out["agree_mv"] == pytest.approx(7.5, abs=1e-9)
    assert out["agree_mv_m5"] == pytest.approx(100.0, abs=1e-9)
    assert out["agree_mv_0"] == pytest.approx(0.5, abs=1e-9)
    assert (out["tr_rail_m5_v"], out["tr_rf_runs_m5"], out["tr_rail_0_v"]) == (1.20, 8, 1.6001)
    # the same rails swapped between model and transistors give the same agreement
    out2 = {"rail_v_m10": 0.0034, "rail_v_m5": 1.20, "rail_v_0": 1.6001}
    mb.agree_figures(out2, {-10: (0.0109, 11), -5: (1.10, 8), 0: (1.6006, 5)})
    for k in ("agree_mv", "agree_mv_m5", "agree_mv_0"):
        assert out2[k] == pytest.approx(out[k], abs=1e-9)


def test_agreement_missing_power_fails():
    mb = model_bench()
    out = {"rail_v_m10": 0.0109, "rail_v_m5": 1.10, "rail_v_0": 1.6006}
    with pytest.raises(mb.sr.SimError, match="-5 dBm"):
        mb.agree_figures(out, {-10: (0.0034, 11), 0: (1.6001, 5)})
    with pytest.raises(mb.sr.SimError, match="model gives no rail"):
        mb.agree_figures({"rail_v_m10": 0.0109, "rail_v_0": 1.6}, {-10: (0.0034, 1), -5: (1.2, 1), 0: (1.6, 1)})


def _send(results, items):
    for item in items:
        results.put(item)


def test_collect_errors_and_a_worker_that_sends_nothing():
    import multiprocessing
    mb = model_bench()
    ctx = multiprocessing.get_context("fork")
    # one search failed: the bench fails and names it
    q = ctx.Queue()
    w = ctx.Process(target=_send, args=(q, [(-10, "ok", 0.003, 11), (-5, "error", "no bracket", 0),
                                            (0, "ok", 1.6, 5)]))
    w.start()
    with pytest.raises(mb.sr.SimError, match="-5 dBm: no bracket"):
        mb.collect([w], q, poll=0.2)
    # a worker that ended without sending every result: what came is returned, the rest is missing
    q = ctx.Queue()
    w = ctx.Process(target=_send, args=(q, [(0, "ok", 1.6, 5)]))
    w.start()
    found = mb.collect([w], q, poll=0.2)
    assert found == {0: (1.6, 5)}
    with pytest.raises(mb.sr.SimError, match="no transistor equilibrium"):
        mb.agree_figures({"rail_v_m10": 0.01, "rail_v_m5": 1.1, "rail_v_0": 1.6}, found)
    # a search that did not converge: no figure at that power, the others computed
    q = ctx.Queue()
    w = ctx.Process(target=_send, args=(q, [(-10, "ok", 0.003, 11), (0, "nofig", "budget spent", 0),
                                            (-5, "ok", 1.2, 8)]))
    w.start()
    found = mb.collect([w], q, poll=0.2)
    assert found == {-10: (0.003, 11), 0: None, -5: (1.2, 8)}
    out = mb.agree_figures({"rail_v_m10": 0.01, "rail_v_m5": 1.1, "rail_v_0": 1.6}, found)
    assert "agree_mv_0" not in out and "tr_rail_0_v" not in out
    assert out["agree_mv_m5"] == pytest.approx(100.0, abs=1e-9)
