#!/usr/bin/env python3
# ==================================================================================================
# model.py -- bench `model`: block tables, the model's figures, agreement
# ==================================================================================================
"""Bench `model`: the Boarec model (model/boarec_model.py) at one corner, from block runs made here.

1. Core table (the drawn core, extracted, alone): RFIN driven by a sine of amplitude V_a through 1 Ohm
   (raised-cosine onset over five cycles), the rail forced through 1 Ohm, VT forced; the pump's stage
   nodes precharged to k/8 of the rail and the varactor's well XW to half of it; 300 RF cycles at a
   step of at most 1/32 of a period, averaged over the last 100 (the stage nodes settle within 200
   cycles behind a forced sine: 800-cycle runs at tt, 0.5 and 0.9 V, held rails 0.2, 0.6 and 1.6 V,
   moved the 100-cycle averages after cycle 200 by under 0.03 uA). Per point: the pump's output
   current and the core's admittance at the carrier (RFIN's and the current's fundamentals). Grids:
   amplitude x rail at VT 0, and amplitude x VT at the 1.6 V setpoint.
2. Control path (the whole IP with its RF port off, the rail forced as in the harvest bench): the
   harvest bench's settle (ramp from 0 and hold) at rails 0.1 V upward until railok is high; from that
   state a DC sweep of the rail to 2.0 V in 10 mV steps, and a fine one in 0.2 mV steps across VT's
   rise (the amplifier's linear band is about 2 mV of rail); the control current is the rail source's
   current less the load, the clamp's included. VT's slew: from the swept DC state 50 mV under the
   setpoint that the sweep shows, the rail steps 150 mV over it (400 us), and from 50 mV over it, 100 mV
   under it (20 us); the rate between 20 and 80 % of VT's rise over the amplifier's drive at
   mid-travel is the model's full-drive slew, and that of its fall, where the power-drop discharge
   trips, the discharge rate.
3. The model at -10 to 0 dBm in 1 dB steps: equilibrium rail, efficiency, ripple, RFIN amplitude, VT;
   rail_min_v and rail_max_v; reg_rail_v, the regulated rail at 0 dBm; p_1v0_dbm, the lowest power at
   which the rail reaches 1.0 V; startup_us from an empty store at -10 dBm (when the rail never gets
   there within 50 us, 50 times the load's R C: no startup_us, and startup_settled_v, the rail it
   settles at); peak_0dbm_v, the highest rail of a 0 dBm cold start over 1 ms, and the rail's lowest
   and highest over its last 200 us (late_min_0dbm_v, late_max_0dbm_v).
4. At tt only, agreement: the whole circuit's equilibrium by the harvest bench's own code (settle with
   VT at the control path's DC value at each rail, RF runs, converged search) at -10 dBm (the row's
   power, where both rails sit at a few mV), -5 dBm (pump-limited, in the window) and 0 dBm (in
   regulation: VT is the amplifier's DC output at each rail of the search, as in the harvest bench,
   and the model's VT is the control table's at the same rail). The searches run in child processes,
   each in its own folder (agree_m10, agree_m5, agree_0): one beside steps 1 to 3, a second once they
   are done, so that at most two simulations run at once. agree_mv = |model - transistors| at -10 dBm,
   agree_mv_m5 and agree_mv_0 at -5 and 0 dBm; tr_rail_*_v the transistors' rails, tr_rf_runs_* their
   RF runs.
Every figure is the model's unless its name starts with tr_ (transistors). A search that does not converge
leaves its agreement figure out (its row then fails as not measured). Any failed run or unreadable
result fails the bench; the model never reads another bench's result. Last line: cpu_s, the bench's
CPU time (this process and every child and simulation it waited for), a colon and not a figure.
"""
import math
import multiprocessing
import os
import queue
import resource
import signal
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import boarec_model as bm  # noqa: E402
import harvest as hv  # noqa: E402
import measure  # noqa: E402
import spicerun as sr  # noqa: E402

# ---- Grids of the block runs ---------------------------------------------------------------------
PERIOD    = 1.0 / bm.F_RF
CYCLES    = 300                      # RF cycles a core run
AVG       = 100                      # cycles averaged at the end
STEP_DIV  = 32                       # time step at most PERIOD / STEP_DIV (docs/time_step.md)
VA_GRID   = [0.05, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.5]   # RFIN amplitude (V)
RAIL_GRID = [0.0, 0.1, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.6, 1.75, 2.0]      # rail at VT 0 (V)
V_REG     = 1.6                      # rail of the VT grid: the setpoint
VT_GRID   = [0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.9]                    # VT at V_REG (V)
SETTLE_RAILS = [0.1, 0.2, 0.4, 0.6, 0.8, 1.0, 1.1, 1.2, 1.3]   # control path, settled, until OK is high
SWEEP_TOP  = 2.0                     # DC sweep of the rail from the first rail with OK high to here
SWEEP_STEP = 0.01                    # coarse sweep (V)
FINE_STEP  = 0.2e-3                  # fine sweep across VT's rise (V): the amplifier's band is about 2 mV
FINE_BELOW = 0.005                   # the fine sweep starts this far under the coarse point below the rise
POWERS    = list(range(-10, 1))      # dBm, the specification's 1 dB steps
T_SLEW_UP   = 400e-6                 # VT's rise: the amplifier leaves saturation, then slews (mV/us)
T_SLEW_DOWN = 20e-6                  # VT's fall: the power-drop discharge pulls it down in some 100 ns
T_START   = 50e-6                    # start-up at -10 dBm (the rail's R_L C is 1 us)
T_PEAK    = 1e-3                     # 0 dBm cold start: VT slews some mV/us
AGREE_POWERS = (-10, -5, 0)          # dBm, tt: the row's power, the window (pump-limited), regulation;
                                     # the searches run in this order (the longest first)
AGREE_LANES  = 2                     # simulations at once: the block runs and one search, then two


def tab(path, columns, rows):
    with open(path, "w") as f:
        f.write("# " + " ".join(columns) + "\n")
        for r in rows:
            f.write(" ".join("%.9g" % x for x in r) + "\n")


# ---- 1. The core behind a forced sine --------------------------------------------------------------
def core_points():
    pts = [(va, v, 0.0) for va in VA_GRID for v in RAIL_GRID]
    pts += [(va, V_REG, vt) for va in VA_GRID for vt in VT_GRID]
    return pts


def core_deck(points):
    ton = 5 * PERIOD
    w = 2 * math.pi * bm.F_RF
    text = sr.head("model: the core behind a forced sine") + """
.param va=0.1 vr=0 vt=0
brf src 0 v = {va} * (time < %g ? 0.5*(1 - cos(%.15g*time/%g)) : 1) * sin(%.15g*time)
rsrc src rfin 1
xdut rfin vt vout 0 0 core
vvt vt 0 {vt}
vrail vs 0 {vr}
rrail vs vout 1
.ic v(vout)={vr} v(xdut.xw)={vr/2}
""" % (ton, math.pi, ton, w)
    text += "+ " + " ".join("v(%s)={%d*vr/8}" % (n.replace("xdut.xcore.", "xdut."), k + 1)
                            for k, n in enumerate(hv.pump_nodes())) + "\n"
    n = len(points)
    text += ".control\nset num_threads=1\nsave i(vrail) v(rfin) i(brf)\n"
    for name, col in (("pva", 0), ("pvr", 1), ("pvt", 2)):
        text += "let %s = vector(%d)\n" % (name, n)
        for k, p in enumerate(points):
            text += "let %s[%d] = %.6g\n" % (name, k, p[col])
    text += """let k = 0
while k < %d
  let x = pva[k]
  alterparam va = $&x
  let x = pvr[k]
  alterparam vr = $&x
  let x = pvt[k]
  alterparam vt = $&x
  reset
  tran %g %g %g %g
  linearize i(vrail) v(rfin) i(brf)
  let c = cos(%.15g*time)
  let s = sin(%.15g*time)
  let res = vector(5)
  let res[0] = mean(i(vrail))
  let res[1] = 2*mean(v(rfin)*c)
  let res[2] = 2*mean(v(rfin)*s)
  let res[3] = -2*mean(i(brf)*c)
  let res[4] = -2*mean(i(brf)*s)
  echo "point $&k $&res" >> core_points.txt
  destroy
  let k = k + 1
end
.endc
.end
""" % (n, PERIOD / (2 * STEP_DIV), CYCLES * PERIOD, (CYCLES - AVG) * PERIOD, PERIOD / STEP_DIV, w, w)
    return text


def core_table():
    points = core_points()
    d = sr.env("SIGNOFF_DIR")
    out = os.path.join(d, "core_points.txt")
    if os.path.exists(out):
        os.remove(out)
    sr.run("core", core_deck(points), timeout=3600)
    rows, seen = [], set()
    for line in open(out).read().replace('"', " ").splitlines():
        s = line.split()
        if not s:
            continue
        if s[0] != "point" or len(s) != 7:
            raise sr.SimError("core table: unreadable line %r" % line)
        k = int(float(s[1]))
        iout, vc, vs, ic, is_ = (float(x) for x in s[2:])
        # v(t) = a cos + b sin  ->  phasor a - j b; the same for the current into RFIN
        vph, iph = complex(vc, -vs), complex(ic, -is_)
        if k in seen or not (0 <= k < len(points)) or abs(vph) == 0:
            raise sr.SimError("core table: bad point %r" % line)
        seen.add(k)
        y = iph / vph
        va, v, vt = points[k]
        rows.append((va, v, vt, iout, y.real, y.imag))
    if len(seen) != len(points):
        raise sr.SimError("core table: %d of %d points ran" % (len(seen), len(points)))
    path = os.path.join(d, "core.tab")
    tab(path, bm.CORE_COLUMNS, rows)
    return path


# ---- 2. The control path with the rail forced -----------------------------------------------------
def sweep_deck(tag, v0, v1, step, node):
    """A DC sweep of the rail from v0 to v1, started from the control path's state node at v0."""
    text = sr.head("model: control path, DC sweep of the rail") + hv.harness("Vrail VS 0 DC %.6f" % v0, 0.0)
    text += ".nodeset " + " ".join("v(xdut.%s)=%.6f" % (n, x) for n, x in node.items()) + "\n"
    saves = " ".join(["v(vout)", "i(vrail)"] + ["v(xdut.%s)" % n for n in hv.CONTROL_NODES])
    text += """.control
set num_threads=1
save %s
dc vrail %.6f %.6f %g
wrdata %s.txt %s
.endc
.end
""" % (saves, v0, v1, step, tag, saves)
    return text


def run_sweep(tag, v0, v1, step, node):
    """(vsrc, vout, irail, {node: values}) of a DC sweep; the bias and railok must keep their state."""
    sr.run(tag, sweep_deck(tag, v0, v1, step, node))
    n = 2 + len(hv.CONTROL_NODES)
    s = measure.read_columns(os.path.join(sr.env("SIGNOFF_DIR"), tag + ".txt"), 2 * n)
    vsrc, vout, irail = s[:, 0], s[:, 1], s[:, 3]
    nodes = {name: s[:, 5 + 2 * k] for k, name in enumerate(hv.CONTROL_NODES)}
    if np.any(nodes["ok"] < vout / 2):
        raise sr.SimError("%s: railok fell during the sweep (OK %.3f V)" % (tag, nodes["ok"].min()))
    if np.any(np.abs(nodes["vbn"] - node["vbn"]) > 0.1):
        raise sr.SimError("%s: the bias left its state (VBN %.3f to %.3f V)"
                          % (tag, nodes["vbn"].min(), nodes["vbn"].max()))
    return vsrc, vout, irail, nodes


def slew_deck(v_from, v_to, node, t_run):
    """The control path at the DC state of rail v_from, the rail stepped to v_to after 1 us."""
    src = "Vrail VS 0 PWL(0 %.6f 1u %.6f 1.01u %.6f)" % (v_from, v_from, v_to)
    text = sr.head("model: VT slew, rail %.3f to %.3f V" % (v_from, v_to)) + hv.harness(src, 0.0)
    text += ".ic " + " ".join("v(xdut.%s)=%.6f" % (n, x) for n, x in node.items()) + "\n"
    text += """.control
set num_threads=1
save v(xdut.vt)
tran 20n %g 0 %g
wrdata slew.txt v(xdut.vt)
.endc
.end
""" % (t_run, min(t_run / 2000, 100e-9))
    return text


def slew_rate(t, vt, t0=1e-6):
    """VT's mean slope (V/s) between 20 and 80 % of its travel after the step at t0, and VT at
    mid-travel."""
    t, vt = np.asarray(t, float), np.asarray(vt, float)
    sel = t >= t0
    t, vt = t[sel], vt[sel]
    if t.size < 3:
        raise measure.MeasureError("no samples after the step")
    a, b = vt[0], vt[-1]
    if abs(b - a) < 0.2:
        raise measure.MeasureError("VT moved only %.3f V after the rail step: no slew to read" % (b - a))
    lo, hi = a + 0.2 * (b - a), a + 0.8 * (b - a)
    sign = 1.0 if b > a else -1.0
    t20 = bm.time_to(t, sign * vt, sign * lo)
    t80 = bm.time_to(t, sign * vt, sign * hi)
    if t20 is None or t80 is None or t80 <= t20:
        raise measure.MeasureError("VT's step response does not pass 20 and 80 %% of its travel in order")
    return abs(hi - lo) / (t80 - t20), 0.5 * (a + b)


def control_table():
    d = sr.env("SIGNOFF_DIR")
    rows = [(0.0, 0.0, 0.0)]          # an empty rail: no block draws, VT at 0
    start = None
    for v in SETTLE_RAILS:
        node, ictrl = hv.settle(v, "m" + hv.tag_of(v))
        sr.log("control path at %.3f V: VT %.4f V, OK %.3f V, I %.3f uA" % (v, node["vt"], node["ok"], ictrl * 1e6))
        if node["ok"] > v / 2:
            start = (v, node)          # railok high: the DC sweeps take over from here
            break
        rows.append((v, node["vt"], ictrl))
    if start is None:
        raise sr.SimError("railok is still low at %.2f V: no running state to sweep from" % SETTLE_RAILS[-1])
    v0, node = start
    # coarse sweep to the top, then a fine one across VT's rise (the amplifier's linear band)
    vsrc, vout, irail, nodes = run_sweep("sweep", v0, SWEEP_TOP, SWEEP_STEP, node)
    vt = nodes["vt"]
    half = 0.5 * (vt.min() + vt.max())
    up = np.nonzero((vt[:-1] < half) & (vt[1:] >= half))[0]
    if up.size != 1:
        raise sr.SimError("VT crosses the middle of its range %d times in the sweep" % up.size)
    k = int(up[0])
    if k + 1 >= vsrc.size:
        raise sr.SimError("VT rises at the sweep's top: no band to resolve")
    state = {n: float(x[k]) for n, x in nodes.items()}
    fsrc, fout, firail, fnodes = run_sweep("fine", vsrc[k] - FINE_BELOW, vsrc[k + 1], FINE_STEP, state)
    keep = (vout < fout[0]) | (vout > fout[-1])
    v_all = np.concatenate((vout[keep], fout))
    i_all = np.concatenate((irail[keep], firail))
    vt_all = np.concatenate((vt[keep], fnodes["vt"]))
    order = np.argsort(v_all)
    for v, i, t in zip(v_all[order], i_all[order], vt_all[order]):
        rows.append((v, t, -i - v / hv.R_LOAD))
    path = os.path.join(d, "control.tab")
    tab(path, bm.CONTROL_COLUMNS, rows)

    def state_at(v):
        j = int(np.argmin(np.abs(vout - v)))
        return float(vsrc[j]), {n: float(x[j]) for n, x in nodes.items()}

    # VT's slew about the setpoint that the control path itself shows (so that a moved setpoint moves
    # the steps too): the rate between 20 and 80 % of the travel, over the drive at mid-travel, is the
    # full-drive slew of the model's dVT/dt = SR tanh(k (V - V_hold(VT)) / V_in)
    ct = bm.ControlTable(rows)
    v_set = ct.rail_for_vt(half)
    slews = []
    for dv_from, dv_to, t_run, tag in ((-0.05, 0.15, T_SLEW_UP, "up"), (0.05, -0.10, T_SLEW_DOWN, "down")):
        vs, st = state_at(v_set + dv_from)
        sr.run("slew_" + tag, slew_deck(vs, v_set + dv_to, st, t_run))
        w = measure.read_columns(os.path.join(d, "slew.txt"), 2)
        os.replace(os.path.join(d, "slew.txt"), os.path.join(d, "slew_%s.txt" % tag))
        rate, vt_mid = slew_rate(w[:, 0], w[:, 1])
        if tag == "down":
            # 100 mV under the setpoint trips the power-drop discharge: its rate is the figure
            sr.log("discharge: VT falls at %.4g V/us" % (rate * 1e-6))
            slews.append(rate)
            continue
        x = abs(math.tanh(bm.K_FB * (v_set + dv_to - ct.rail_for_vt(vt_mid)) / bm.V_IN))
        if x < 0.1:
            raise sr.SimError("slew: the amplifier's drive at mid-travel is only %.2f" % x)
        sr.log("slew: %.4g V/us at mid-travel VT %.3f V, drive %.2f: full-drive %.4g V/us"
               % (rate * 1e-6, vt_mid, x, rate / x * 1e-6))
        slews.append(rate / x)
    return path, slews[0], slews[1]


# ---- 3. The model's figures -----------------------------------------------------------------------
def pname(p):
    return ("m%d" % -p) if p < 0 else "%d" % p


def figures(h, corner):
    out = {}
    rails = []
    for p in POWERS:
        op = h.operating_point(p)
        rails.append((p, op["rail"]))
        sr.log("model %+d dBm: rail %.4f V, VT %.4f V, RFIN %.3f V, pump %.3f uA, eff %.3f %%"
               % (p, op["rail"], op["vt"], op["va"], op["ipump"] * 1e6, op["eff_pct"]))
        out["rail_v_" + pname(p)] = op["rail"]
        out["eff_pct_" + pname(p)] = op["eff_pct"]
        out["ripple_mv_" + pname(p)] = op["ripple"] * 1e3
        out["rfin_amp_v_" + pname(p)] = op["va"]
        out["vt_v_" + pname(p)] = op["vt"]
    (p_lo, r_lo), (p_hi, r_hi) = bm.extremes(rails)
    out["rail_min_v"] = r_lo
    out["rail_max_v"] = r_hi
    out["reg_rail_v"] = dict(rails)[0]
    out["p_1v0_dbm"] = h.power_for_rail(1.0, -20.0, 0.0)
    t, v, vt = h.startup(-10, T_START)
    np.savetxt(os.path.join(sr.env("SIGNOFF_DIR"), "startup_m10dbm.txt"), np.column_stack((t, v, vt)))
    t1 = bm.time_to(t, v, 1.0)
    if t1 is None:
        sr.log("model: from an empty store at -10 dBm the rail never reaches 1.0 V in %g us; it settles "
               "at %.4f V" % (T_START * 1e6, v[-1]))
        out["startup_settled_v"] = v[-1]
    else:
        out["startup_us"] = t1 * 1e6
    t, v, vt = h.startup(0, T_PEAK)
    out["peak_0dbm_v"] = float(v.max())
    # the rail's span over the run's last 200 us: where the model's loop settles, a few mV about the
    # regulated rail; where it swings (limit cycle), the swing
    late = t >= t[-1] - 200e-6
    out["late_min_0dbm_v"] = float(v[late].min())
    out["late_max_0dbm_v"] = float(v[late].max())
    np.savetxt(os.path.join(sr.env("SIGNOFF_DIR"), "startup_0dbm.txt"), np.column_stack((t, v, vt)))
    return out


def model_figures(corner):
    """Steps 1 to 3: the block runs and the model's figures at this corner."""
    core_path = core_table()
    ctrl_path, slew, discharge = control_table()
    h = bm.Harvester(bm.CoreTable.read(core_path), bm.ControlTable.read(ctrl_path),
                     slew=slew, discharge=discharge)
    out = figures(h, corner)
    out["slew_mv_per_us"] = slew * 1e-3
    out["discharge_v_per_us"] = discharge * 1e-6
    return out


def stop(signum, frame):
    """SIGTERM ends the process by an exception, so that a running ngspice is killed on the way out
    (subprocess.run kills its child on any exception) and no simulation outlives the bench."""
    raise SystemExit("model: terminated")


def agreement_worker(next_task, results):
    """A child process: takes the next power of AGREE_POWERS (a shared counter) until none is left, and
    for each runs the harvest bench's search in its own folder; sends (power, "ok", rail, RF runs),
    (power, "nofig", text, 0) when the search does not converge, or (power, "error", text, 0) when a
    simulation fails."""
    signal.signal(signal.SIGTERM, stop)
    top = os.environ["SIGNOFF_DIR"]
    while True:
        with next_task.get_lock():
            k = next_task.value
            next_task.value += 1
        if k >= len(AGREE_POWERS):
            return
        p = AGREE_POWERS[k]
        try:
            d = os.path.join(top, "agree_" + pname(p))
            os.makedirs(d, exist_ok=True)
            os.environ["SIGNOFF_DIR"] = d      # the search's files and log (its tags repeat per power)
            hv.PIN_DBM = float(p)              # the port's power in the RF runs (off while settling)
            hv.RF_RUNS[0] = 0
            v_tr, pts, how = hv.search(p, hv.evaluator({}))
            results.put((p, "ok", v_tr, hv.RF_RUNS[0]))
        except measure.MeasureError as e:
            results.put((p, "nofig", str(e), 0))
        except (sr.SimError, OSError) as e:
            results.put((p, "error", str(e), 0))
        finally:
            os.environ["SIGNOFF_DIR"] = top


def agree_figures(out, found):
    """agree_mv (-10 dBm), agree_mv_m5, agree_mv_0 and the transistors' rails, from found: {power: (rail,
    RF runs) or None} with every power of AGREE_POWERS; the model's rails from out (rail_v_m10 ...). A
    power whose search did not converge (None) gets no figure: its row is then not measured, a failure,
    while the model's own figures stand (the divider fault moves the regulated rail where the 0 dBm
    search's budget of rails runs out before its bracket)."""
    missing = [p for p in AGREE_POWERS if p not in found]
    if missing:
        raise sr.SimError("agreement: no transistor equilibrium at %s dBm"
                          % ", ".join("%+d" % p for p in missing))
    for p in AGREE_POWERS:
        if found[p] is None:
            continue
        v_tr, runs = found[p]
        key = "rail_v_" + pname(p)
        if key not in out:
            raise sr.SimError("agreement: the model gives no rail at %+d dBm" % p)
        out["tr_rail_%s_v" % pname(p)] = v_tr
        out["tr_rf_runs_" + pname(p)] = runs
        out["agree_mv" if p == -10 else "agree_mv_" + pname(p)] = abs(out[key] - v_tr) * 1e3
    return out


def collect(workers, results, poll=5.0):
    """The searches' results as {power: (rail, RF runs)}, as they arrive (waiting poll seconds at a
    time). A simulation's error fails at once (the caller stops the other searches); a search that did
    not converge is None, said on stdout; what a worker that ended without sending is left out."""
    found = {}
    while len(found) < len(AGREE_POWERS):
        try:
            p, status, value, runs = results.get(timeout=poll)
        except queue.Empty:
            if any(w.is_alive() for w in workers):
                continue
            try:
                p, status, value, runs = results.get(timeout=poll)
            except queue.Empty:
                break
        if status == "nofig":
            print("model: agreement at %+d dBm: no figure: %s" % (p, value))
            found[p] = None
            continue
        if status != "ok":
            raise sr.SimError("agreement at %+d dBm: %s" % (p, value))
        found[p] = (value, runs)
    for w in workers:
        w.join()
    return found


def cpu_seconds():
    """CPU time (user and system) of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def main():
    corner = sr.env("SIGNOFF_CORNER")
    # the port's power in the decks of the harvest bench's code run here: it completes the port's
    # parameters where the port is off (the control path), and each search sets its own
    hv.PIN_DBM = -10.0
    signal.signal(signal.SIGTERM, stop)
    # at tt the whole circuit's equilibria run beside the block runs: one child at once with steps 1 to
    # 3, a second when they are done (AGREE_LANES), each child taking the next power until none is left
    workers = []
    if corner == "tt":
        ctx = multiprocessing.get_context("fork")
        next_task = ctx.Value("i", 0)
        results = ctx.Queue()
        workers.append(ctx.Process(target=agreement_worker, args=(next_task, results)))
        workers[0].start()
    try:
        out = model_figures(corner)
        if workers:
            for _ in range(AGREE_LANES - 1):
                with next_task.get_lock():
                    left = next_task.value < len(AGREE_POWERS)
                if left:
                    workers.append(ctx.Process(target=agreement_worker, args=(next_task, results)))
                    workers[-1].start()
            agree_figures(out, collect(workers, results))
    except BaseException:
        for w in workers:
            if w.is_alive():
                w.terminate()
                w.join()
        raise
    for k in sorted(out):
        print("%s = %.6g" % (k, out[k]))


if __name__ == "__main__":
    status = 0
    try:
        main()
    except (sr.SimError, measure.MeasureError, bm.ModelError) as e:
        print("model: %s" % e, file=sys.stderr)
        status = 1
    print("cpu_s: %.1f" % cpu_seconds())
    sys.exit(status)
