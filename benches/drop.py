#!/usr/bin/env python3
# ==================================================================================================
# drop -- power drop from regulation at 0 dBm, whole circuit
# ==================================================================================================
"""Bench `drop`: a power drop from regulation at 0 dBm, whole circuit on transistors (design review L10).

1. Operating point at 0 dBm, as the loop bench finds it (benches/loop.py: the rail from the harvest
   search, VT solved at that rail until the net current into the rail is under 0.5 uA).
2. Start state (start_state): VT is solved again at the operating rail until the net current is under
   0.1 uA (10 mV/us on the 10 pF store), each RF run settled (harvest.rf_settled) from the settled state
   of the nearest of the loop bench's runs; the stage nodes and XW then start at the root run's settled
   means less the restart kick that its own turn-on showed (harvest.Presets), so that the free-running
   rail starts where the held one settled (from k/8 of the rail and XW at its DC value, XW settles some
   0.35 V lower within about 40 ns at 0 dBm and the pump current with it falls by about 2 uA).
3. One transient from that state: the control path's nodes at their solved values, the stage nodes and
   XW preset (.ic), the RF port as in benches/rfport.inc (50 Ohm, 20 nH of Q 10, 50 fF pad, 5-cycle
   turn-on) but written out so that its available power can step: 0 dBm for T_HOLD, then a fall to
   pdrop_dbm over 5 RF cycles (raised cosine), run to T_STOP. Time step at most 1/32 of an RF period, as
   the harvest and loop benches (harvest.STEP_DIV).
pdrop_dbm (parameter, SIGNOFF_PDROP_DBM): the lowest input power at which the rail settles at 1.0 V or
more (found with the harvest bench at that corner and recorded beside the make target); tstop_us
(optional parameter, SIGNOFF_TSTOP_US): a run longer than T_STOP where the rail still moves at its end.
Prints vout_op_v, vt_op_v, xw_op_v and residual_ua (the start state), hold_slope_v_per_us (the rail's
slope over the second half of the hold: the start state's drift), vout_min_v (lowest rail after the drop:
at least 1.0 V is the requirement), vout_end_v (mean over the last 0.2 us), end_slope_v_per_us (over the
last 0.5 us: a rail still falling there has not shown its lowest value), vt_end_v, vt_discharged (1 if
VT fell under 0.1 V, the fast discharge's work) and then t_dis_ns (from the start of the fall); last
the line `cpu_s: N` (CPU seconds of the bench and its ngspice runs).
Writes drop.txt (the rail, VT network, bias, the discharge comparator, OK and XW) in the run's folder.
The run starts from an operating point with the .ic nodes held (no uic: with uic every other node, the
clamp's rate-limiter node among them, would start at 0 V, and the clamp would empty the store at once).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import harvest as hv  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import spicerun as sr  # noqa: E402

# ---- Settings ------------------------------------------------------------------------------------
F_RF = 2.4e9
PERIOD = 1.0 / F_RF
T_HOLD = 0.5e-6   # 0 dBm before the fall, from the start state (net current under 0.1 uA; see Integration)
T_STOP = 3.0e-6   # the discharge and the rail's turn-around are over within 1 us of the drop; the rest
                  # shows it recovering (tstop_us longer where the rail still falls slowly at 3 us)
P_HIGH = 0.0      # dBm, the regulated state
# Integration: the trapezoidal rule, as every other RF bench (harvest, loop), so that the start state and
# the power that holds 1.0 V rest on the same numerics. Known limit: with it the varactor's gate node VT
# (high impedance: Riso and Rpd, about 3 pF of bypass, the gate charge swung by the RF on XW) creeps up
# with the rail held at the operating point, which drifts the free-running rail down before the drop
# (hold_slope_v_per_us shows it). Gear's rule settles VT but gives a weaker pump. Figures of both: design
# notes, benches.
XW = hv.XW        # the varactor's well (the same name in the schematic and the extracted core)
ITOL = 0.1e-6     # the start state's net current into the rail: 0.1 uA moves 10 pF at 10 mV/us
VT_EVALS = 8      # RF runs allowed for the start state's VT


# ---- The drop run --------------------------------------------------------------------------------
def source(p_hi, p_lo):
    """The port with a stepped available power (open-circuit amplitude sqrt(8 R P)), turned on over 5 RF
    cycles (raised cosine) as benches/rfport.inc is, so that the run starts as the start state's runs do."""
    vhi = (8 * 50 * 1e-3 * 10 ** (p_hi / 10.0)) ** 0.5
    vlo = (8 * 50 * 1e-3 * 10 ** (p_lo / 10.0)) ** 0.5
    ton = 5 * PERIOD
    return """
* RF port: 50 Ohm, 20 nH series inductor of Q 10 at 2.4 GHz, 50 fF pad; available power %g dBm, turned on
* over 5 RF cycles, falling to %g dBm from %g s over 5 RF cycles (raised cosine)
brf src 0 v = (time < %g ? 0.5*(1 - cos(3.141592653589793*time/%g)) : 1) * (%.6g - (%.6g)*(time < %g ? 0 : (time < %g ? 0.5*(1 - cos(3.141592653589793*(time - %g)/%g)) : 1))) * sin(%.10g*time)
rsrc src nl 50
lser nl nr 20n
rser nr rfin %.6g
cpad rfin 0 50f
""" % (p_hi, p_lo, T_HOLD, ton, ton, vhi, vhi - vlo, T_HOLD, T_HOLD + ton, T_HOLD, ton,
       2 * 3.141592653589793 * F_RF, 2 * 3.141592653589793 * F_RF * 20e-9 / 10)


def drop_figures(t, vout, vt, t_drop, t_stop, vt_low=0.1, t_end=0.2e-6):
    """Figures of a drop run: lowest rail after t_drop, mean rail over the last t_end, VT at the end, and
    the time from t_drop until VT first falls under vt_low (None if it never does: the rail then stayed
    above the discharge's trip, and the loop retuned alone). Fails on a run that stops short or a bad
    series."""
    t = np.asarray(t, dtype=float)
    vout = np.asarray(vout, dtype=float)
    vt = np.asarray(vt, dtype=float)
    if not (len(t) == len(vout) == len(vt)) or len(t) < 2:
        raise measure.MeasureError("drop: time, rail and VT need the same length, at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vout)) and np.all(np.isfinite(vt))):
        raise measure.MeasureError("drop: a value is not finite")
    if np.any(np.diff(t) <= 0):
        raise measure.MeasureError("drop: time is not strictly rising")
    if t[-1] < t_stop * (1 - 1e-6) or t[0] > t_drop:
        raise measure.MeasureError("drop: the run spans %.4g to %.4g s, not %.4g to %.4g s"
                                   % (t[0], t[-1], t_drop, t_stop))
    after = t >= t_drop
    dis = after & (vt < vt_low)
    t_dis = float((t[dis][0] - t_drop) * 1e9) if dis.any() else None
    end = t >= t[-1] - t_end
    return dict(vout_min_v=float(vout[after].min()), vout_end_v=float(vout[end].mean()),
                vt_end_v=float(vt[-1]), t_dis_ns=t_dis)


def header_at_power(p_dbm):
    """The harvest and loop functions build their decks on the sign-off header and read the RF port's
    power from its pin_dbm; this run names pdrop_dbm instead, so a copy of the header with pin_dbm set to
    the regulated state's power stands in for it (written in the run's own folder)."""
    src = sr.env("SIGNOFF_HEADER")
    text = open(src).read()
    if "pin_dbm" in text:
        raise sr.SimError("drop: the header already sets pin_dbm; run this bench with pdrop_dbm only")
    dst = os.path.join(sr.env("SIGNOFF_DIR"), "header_drop.spice")
    with open(dst, "w") as f:
        f.write(text + "\n.param pin_dbm=%g\n" % p_dbm)
    os.environ["SIGNOFF_HEADER"] = dst


# Nodes written by the run: the rail and the VT network, the bias (VBP, VBN), the comparator of the
# discharge (its inputs VFB and VREF, its output DO and the gated DIS), railok's OK and the varactor's well.
WAVES = ["vout", "xdut.vt", "xdut.va", "xdut.vfb", "vrefp", "xdut.vbp", "xdut.vbn", "xdut.ok",
         "xdut.xtsw.do", "xdut.xtsw.dis", "xdut.xcore.xw"]


def deck(op, p_hi, p_lo, t_stop):
    """The drop run's deck: the operating point op (loop.operating_point) as the start state."""
    v = op["v"]
    ics = ["v(xdut.%s)=%.6f" % (n, x) for n, x in op["node"].items()]
    ics += ["v(%s)=%.6f" % (n, x) for n, x in op["pre"].items()]
    ics.append("v(vout)=%.6f" % v)
    text = sr.head("drop: %g dBm to %g dBm from regulation" % (p_hi, p_lo)) + source(p_hi, p_lo)
    text += """
Xdut rfin VOUT 0 VREFP TEST SCK SDI SDO VFORCE SENSE boarec
Vref VR 0 {vref}
Rref VR VREFP 10k
Rload VOUT 0 100k
"""
    text += ".ic " + " ".join(ics) + "\n"
    vecs = " ".join("v(%s)" % w for w in WAVES)
    text += """
.control
set num_threads=1
save %s
tran %g %g 0 %g
wrdata drop.txt %s
.endc
.end
""" % (vecs, PERIOD / (2 * hv.STEP_DIV), t_stop, PERIOD / hv.STEP_DIV, vecs)
    return text


def run_drop(op, p_lo, t_stop):
    """Run the drop deck and return its waves as a dict name -> array, with 't'."""
    sr.run("drop", deck(op, P_HIGH, p_lo, t_stop), timeout=6000)
    d = measure.read_columns(os.path.join(sr.env("SIGNOFF_DIR"), "drop.txt"), 2 * len(WAVES))
    w = {"t": d[:, 0]}
    for k, name in enumerate(WAVES):
        w[name] = d[:, 2 * k + 1]
    return w


def hold_slope(t, vout, t0, t1):
    """The rail's mean slope (V/s) over [t0, t1] by a least-squares line: the start state's drift before
    the drop (an equilibrium holds it near zero). Fails on a window with fewer than ten points."""
    t = np.asarray(t, dtype=float)
    vout = np.asarray(vout, dtype=float)
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 10 or not np.all(np.isfinite(vout[sel])):
        raise measure.MeasureError("hold slope: %d points in %.4g to %.4g s" % (sel.sum(), t0, t1))
    return float(np.polyfit(t[sel], vout[sel], 1)[0])


# ---- Start state ---------------------------------------------------------------------------------
def start_state(op):
    """The drop run's start state: an equilibrium of the free-running circuit at 0 dBm.
    VT is solved again at the operating rail of op (loop.operating_point) until the net current is under
    ITOL, every run settled from the nearest settled run of the loop bench's (op["presets"]); the stage
    nodes and XW start at the root run's settled means less its restart kick (harvest.Presets). Returns
    dict(v, node (VT solved, VA at the loop bench's VA/VT ratio), i_op (the residual), pre (the stage
    nodes and XW), xw)."""
    v = op["v"]
    node0 = dict(op["node"])
    ratio = node0["va"] / node0["vt"]
    presets = op["presets"]

    def state(vt):
        n = dict(node0)
        n["vt"] = vt
        n["va"] = vt * ratio
        return n

    def current(vt):
        r = hv.rf_settled(v, state(vt), "st_vt%s" % hv.tag_of(vt), presets=presets, vt_slope=op["slope"]())
        sr.log("start state: VT %.4f V (%.4f V over the window): net current %.3f uA (%.3f uA at VT %.4f V), "
               "XW %.4f V" % (vt, r["vt"], r["margin"] * 1e6, r["margin_at"] * 1e6, vt, r["end"][XW]))
        return r["margin_at"]

    x0 = node0["vt"]
    vt, i_op, _ = measure.find_root(current, x0, x0 - 0.01, ITOL, 0.0, op.get("vt_hi", v), max_eval=VT_EVALS,
                                    step_max=0.1)
    pre, _ = presets.preset(v, vt)
    return dict(v=v, node=state(vt), i_op=i_op, pre=pre, xw=pre[XW])


# ---- Main ----------------------------------------------------------------------------------------
def main():
    pdrop = float(sr.env("SIGNOFF_PDROP_DBM"))
    # tstop_us (optional parameter): a longer run where the rail is still moving at T_STOP
    t_stop = float(os.environ["SIGNOFF_TSTOP_US"]) * 1e-6 if os.environ.get("SIGNOFF_TSTOP_US") else T_STOP
    if t_stop < T_HOLD + 1e-6:
        raise sr.SimError("drop: tstop_us %g leaves under 1 us after the drop" % (t_stop * 1e6))
    header_at_power(P_HIGH)
    op = loop.operating_point(P_HIGH)
    sr.log("operating point at %g dBm (loop bench): rail %.4f V, VT %.4f V, residual %.3f uA"
           % (P_HIGH, op["v"], op["node"]["vt"], op["i_op"] * 1e6))
    op = start_state(op)
    v = op["v"]
    sr.log("start state: rail %.4f V, VT %.4f V, XW %.4f V, residual %.3f uA"
           % (v, op["node"]["vt"], op["xw"], op["i_op"] * 1e6))
    w = run_drop(op, pdrop, t_stop)
    f = drop_figures(w["t"], w["vout"], w["xdut.vt"], T_HOLD, t_stop)
    print("vout_op_v = %.4f" % v)
    print("vt_op_v = %.4f" % op["node"]["vt"])
    print("xw_op_v = %.4f" % op["xw"])
    print("residual_ua = %.4f" % (op["i_op"] * 1e6))
    # drift of the start state over the hold's second half (the first RF cycles build the port's envelope)
    print("hold_slope_v_per_us = %.4f" % (hold_slope(w["t"], w["vout"], T_HOLD / 2, T_HOLD) * 1e-6))
    print("vout_min_v = %.4f" % f["vout_min_v"])
    print("vout_end_v = %.4f" % f["vout_end_v"])
    # the rail's slope over the last 0.5 us: a rail still falling there has not shown its lowest value
    print("end_slope_v_per_us = %.4f" % (hold_slope(w["t"], w["vout"], t_stop - 0.5e-6, t_stop) * 1e-6))
    print("vt_end_v = %.4f" % f["vt_end_v"])
    if f["t_dis_ns"] is None:
        sr.log("VT stayed over 0.1 V after the drop: the discharge did not trip")
        print("vt_discharged = 0")
    else:
        print("vt_discharged = 1")
        print("t_dis_ns = %.1f" % f["t_dis_ns"])


if __name__ == "__main__":
    # the CPU time first, the failure's reason last: sign-off quotes a failing command's last line
    try:
        main()
        code, reason = 0, None
    except (sr.SimError, measure.MeasureError) as e:
        code, reason = 1, "drop: %s" % e
    print("cpu_s: %.1f" % hv.cpu_seconds(), flush=True)
    if reason:
        print(reason, file=sys.stderr, flush=True)
    sys.exit(code)
