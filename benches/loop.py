#!/usr/bin/env python3
# ==================================================================================================
# loop -- phase margin of the regulation loop on transistors
# ==================================================================================================
"""Bench `loop`: the regulation loop's phase margin at one input power (pin_dbm), on transistors.

1. Operating point (design review L2). The rail as `harvest` finds it (settled control path, settled RF
   runs at precharged rails, the converged equilibrium search of harvest.search). Where VT stays under
   0.1 V at every rail of the bracket, or railok is low at the rail, the rail is pump-limited under the
   setpoint and there is no loop: the bench prints rail_op_v and vt_op_v (the DC VT at that rail) and
   says so, and exits 1 (no margin can be made there; the row is unmet). Otherwise, with RF on, VT is
   solved at that rail: VT forced as the run's state (.ic on VT, VA set to keep Riso and Rpd at the DC
   ratio the settled state shows), the rest of the control path at the rail's own DC state, and a root
   search on VT (measure.find_root, started from VT interpolated on the bracket's margins, with the
   bracket's secant as a slope hint) until the net current into the rail is under 0.5 uA. Every RF run
   here runs until its margin has settled (harvest.rf_settled), from the settled state of the nearest
   earlier run of this bench. In the runs at a forced VT the loop is opened at VT: a bench capacitor of
   1 nF holds it at the forced value (hold_vt). Left to Riso and its bypass, VT fell some 6 mV at the
   RF's turn-on and then crept by about 1 mV every 40 cycles (the RF's rectified current on the
   varactor's gate, and the amplifier slewing towards its own output at a rail off its setpoint), some
   10 to 20 mV over a settled run: tenths of a uA of net current, as much as G gives over +-30 mV, and
   the amplifier's part of it is the loop's own action, which A(f) below already holds. The plant's
   differences are taken on each run's mean VT over the margin's window (the forced values, to 0.1 mV).
2. Plant on transistors, RF on, at that rail: net current at VT_op -40, -20, +20 and +40 mV (forced); K
   = -dI/dVT by central difference (about 20 mV either side) at VT_op - 20 mV, VT_op and VT_op + 20 mV.
   Where VT_op lies under 20 mV, at the edge of regulation (design review M8), the points under 0 V are
   not run and K at VT_op is the one-sided difference up to VT_op + 20 mV. The margin is judged at the
   lowest of the margins (the steepest K, in practice): C(VT) bends quickly past the varactor's onset,
   and +-40 mV is two to six times the VT that the operating point itself is uncertain by (0.5 uA of
   residual over K of 25 to 80 uA/V is 6 to 20 mV; the rail's 3-sigma offset of 27 mV moves the net
   current by about G x 27 mV, 0.5 uA, so VT by a few mV more). G = -dI/dV by central difference over
   30 mV either side of the rail, at VT_op held (a 20 mV step is within the runs' scatter), each run
   from its own rail's settled control path with the bench's reference scaled with the rail (the
   amplifier's input as at the operating point).
   The plant from VT to the rail is -K / (G + s Cout), Cout the rail's capacitance (.ac, RF off). G may
   be of either sign: with the varactor's well biased from the pump (n4) the pump's current rises with
   the rail at fixed VT nearly as fast as the load's, and G is a few uA/V (design notes, benches). A
   negative G is an open-loop pole in the right half-plane at |G| / (2 pi Cout) (some kHz, far under the crossover): the rail would run away
   at a fixed VT, and the loop holds it. The margin is then read from -180 deg at DC, and stability is
   decided by Nyquist's criterion (step 4), not assumed.
3. Amplifier with its real load (divider on the rail, Riso, the VT node with its bypass, varactors and
   Rpd), RF off: the reference input is servoed (bisection of .op runs) until VT equals VT_op, the bias
   and VA are checked, then an .ac run gives A(f) = v(VT)/v(VOUT) with the rail as input. Where VA at
   VT_op would lie under VA_LIN (the output stage at its low rail, at the edge of regulation), the
   response is taken at the VT that puts VA at VA_LIN: the amplifier's linear gain, which the loop meets
   as soon as the rail rises, rather than the starved gain at the edge (DR12).
4. Loop gain L(f) = A(f) K / (G + j 2 pi f Cout) (negative feedback: raising VT lowers the pump
   current), swept from 1 mHz (under the amplifier's dominant pole, some Hz, so L(0) is read on the real
   axis) to 1 GHz. The closed loop must encircle -1 counter-clockwise as often as the open loop has right
   half-plane poles (0, or 1 when G < 0); otherwise it is unstable and the bench fails.
Prints pm_deg (the lowest margin over the K), the residual, K and VT it rests on, the open loop's
right half-plane poles and the loop gain at 1 mHz (lf_gain_db: with G < 0 the loop is unstable below
0 dB, so this is its low-frequency gain margin), rf_runs and rf_cycles, and last the line `cpu_s: N` (CPU
seconds of the bench and its ngspice runs). No crossover, an undecided or wrong encirclement count, a
saturated amplifier, an unconverged rail or VT, no loop at the operating rail, or a plant of the wrong
sign is a failure, not a figure.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import harvest as hv  # noqa: E402
import measure  # noqa: E402
import spicerun as sr  # noqa: E402

# ---- Settings ------------------------------------------------------------------------------------
DVT = 0.02     # VT step for the plant gain (V): central differences at VT_op and VT_op -/+ DVT
DV = 0.03      # rail step for the rail conductance (V), central difference
ITOL = 0.5e-6  # VT is solved until the net current into the rail is under this (A)
VT_EVALS = 9   # RF runs allowed for the VT root (a cap; the search takes three to five)
VT_LOOP = 0.1  # VT under this at every rail of the bracket: no loop at the operating rail
VA_LIN = 0.075 # the amplifier's response is taken where VA is at least this (its check asks 0.05 V)
SLOPE_GUESS = -50e-6  # dI/dVT (A/V) for the first VT run's settling rule without a bracket's hint


class NoLoop(sr.SimError):
    """The rail settles under the setpoint with VT held off (or railok low): no loop to measure."""

    def __init__(self, msg, v, vt):
        super().__init__(msg)
        self.v, self.vt = v, vt


# ---- Plant and amplifier -------------------------------------------------------------------------
def rail_capacitance(v, node):
    """Rail capacitance at rail v, RF off: Im(Y)/w of the IP's VOUT node at 1 MHz."""
    text = sr.head("loop: rail capacitance at %.4f V" % v) + """
Xdut RFIN VOUT 0 VREFP TEST SCK SDI SDO VFORCE SENSE boarec
Vref VR 0 {vref}
Rref VR VREFP 10k
Xport RFIN rfport on=0
Vrail VOUT 0 DC %.6f AC 1
""" % v
    text += ".nodeset " + " ".join("v(xdut.%s)=%.6f" % (n, x) for n, x in node.items()) + "\n"
    text += """.control
set num_threads=1
save i(vrail)
ac lin 1 1e6 1e6
let cpf = -imag(i(vrail))/(2*pi*1e6)*1e12
echo "$&cpf" > cout.txt
.endc
.end
"""
    sr.run("cout", text)
    try:
        return float(open(os.path.join(sr.env("SIGNOFF_DIR"), "cout.txt")).read().replace('"', " ").split()[0]) * 1e-12
    except (ValueError, IndexError, OSError):
        raise sr.SimError("rail capacitance: unreadable result")


def amplifier_response(v, node, vt_target=None):
    """Servo VREF until VT equals vt_target (default the operating VT), check the amplifier, and return
    (f, A(f), info)."""
    if vt_target is None:
        vt_target = node["vt"]
    text = sr.head("loop: amplifier and VT network at %.4f V" % v) + """
Xdut RFIN VOUT 0 VREFP TEST SCK SDI SDO VFORCE SENSE boarec
Vservo VR 0 DC {vref}
Rref VR VREFP 10k
Xport RFIN rfport on=0
Vrail VOUT 0 DC %.6f AC 1
""" % v
    text += ".nodeset " + " ".join("v(xdut.%s)=%.6f" % (n, x) for n, x in node.items()
                                   if n in ("vbp", "vbn", "ok")) + "\n"
    text += """.control
set num_threads=1
let lo = 0.5
let hi = 0.7
let n = 0
while n < 32
  let mid = (lo + hi)/2
  alter vservo dc = $&mid
  op
  if v(xdut.vt) > %.6f
    let lo = mid
  else
    let hi = mid
  end
  let n = n + 1
end
let mid = (lo + hi)/2
alter vservo dc = $&mid
op
let res = vector(5)
let res[0] = mid
let res[1] = v(xdut.vt)
let res[2] = v(xdut.va)
let res[3] = v(xdut.vbn)
let res[4] = v(xdut.vbp)
echo "$&res" > servo.txt
save v(xdut.vt)
ac dec 40 1m 1e9
wrdata amp.txt v(xdut.vt)
.endc
.end
""" % vt_target
    sr.run("amp", text)
    d = sr.env("SIGNOFF_DIR")
    try:
        res = [float(x) for x in open(os.path.join(d, "servo.txt")).read().replace('"', " ").split()]
    except (ValueError, OSError):
        raise sr.SimError("servo: unreadable result")
    if len(res) != 5:
        raise sr.SimError("servo: %d values, expected 5" % len(res))
    vref_in, vt_op, va_op, vbn_op, vbp_op = res
    info = dict(vref_in=vref_in, vt_op=vt_op, va_op=va_op, vbn_op=vbn_op, vbp_op=vbp_op)
    sr.log("servo: VREF %.5f V, VT %.4f V (target %.4f), VA %.4f V, VBN %.4f V (settled %.4f), VBP %.4f V"
           % (vref_in, vt_op, vt_target, va_op, vbn_op, node["vbn"], vbp_op))
    # DR12: the amplifier must sit where the loop holds it, linear, with its bias running
    if abs(vt_op - vt_target) > 5e-3:
        raise sr.SimError("servo missed the operating VT by %.1f mV" % (1e3 * (vt_op - vt_target)))
    if not (0.05 < va_op < v - 0.05):
        raise sr.SimError("amplifier output at a rail (VA %.3f V): not a linear operating point" % va_op)
    if abs(vbn_op - node["vbn"]) > 0.03:
        raise sr.SimError("bias at the .op (VBN %.3f V) differs from the settled bias (%.3f V)"
                          % (vbn_op, node["vbn"]))
    a = measure.read_columns(os.path.join(d, "amp.txt"), 3)
    return a[:, 0], a[:, 1] + 1j * a[:, 2], info


# ---- Operating point -----------------------------------------------------------------------------
def operating_point(pin, evaluate_log=None):
    """Rail and VT where the loop holds the circuit at input power pin (design review L2).

    Returns dict(v, node, i_op, evals, state, current, vt_hi, presets, vt_run, ratio, slope) where node
    holds the control path's state (VT solved), i_op the net current into the rail there (the residual,
    taken back to the forced VT), evals {forced VT: (net current, VT's mean over the run's window)} of the
    VT runs, vt_run the VT mean of the root's run, presets the settled states of the bench's RF runs
    (harvest.Presets), ratio VA/VT, slope() the latest dI/dVT estimate, current(vt) a further run at a
    forced VT (its net current taken back to vt). Raises NoLoop where the rail is pump-limited under the
    setpoint (VT held off, or railok low, at the rail).
    """
    seen = {}
    presets = hv.Presets()

    def evaluate(v):
        tag = hv.tag_of(v)
        node, ictrl, i_start = hv.settle_state(v, tag)
        r = hv.rf_settled(v, node, tag, presets=presets, i_start=i_start)
        seen[v] = node
        sr.log("rail %.4f V: margin %.3f uA, control %.3f uA, VT %.4f V, VA %.4f V"
               % (v, r["margin"] * 1e6, ictrl * 1e6, node["vt"], node["va"]))
        return r["margin"]

    evaluate.vt_of = lambda v: seen[v]["vt"]
    v_eq, pts, how = hv.search(pin, evaluate)
    br = measure.bracket_falling(pts)
    if v_eq in seen:
        base = dict(seen[v_eq])
    else:
        base, _ = hv.settle(v_eq, "op")
    if base["ok"] < v_eq / 2:
        raise NoLoop("no loop at %g dBm: the rail settles at %.4f V, where railok is low (VT held at %.4f V): "
                     "the pump cannot hold the rail at the setpoint, so there is no loop gain to measure"
                     % (pin, v_eq, base["vt"]), v_eq, base["vt"])
    # VA consistent with VT: Riso and Rpd divide VA, at the ratio of the settled state with VT high
    ends = [seen[br[0][0]], seen[br[1][0]]] if br is not None else []
    hi_node = max(ends + [base], key=lambda n: n["vt"])
    if hi_node["vt"] < VT_LOOP:
        raise NoLoop("no loop at %g dBm: the rail settles at %.4f V, under the 1.6 V setpoint, with VT at %.4f V "
                     "(under %.2f V at every rail of the bracket: the amplifier holds the tuned state), so the "
                     "rail is pump-limited and there is no loop gain to measure"
                     % (pin, v_eq, base["vt"], VT_LOOP), v_eq, base["vt"])
    (va, fa), (vb, fb) = br
    na, nb = seen[va], seen[vb]
    ratio = hi_node["va"] / hi_node["vt"]
    vt_hi = hi_node["vt"]
    # first guess: VT interpolated on the bracket's margins
    x0 = na["vt"] + fa * (nb["vt"] - na["vt"]) / (fa - fb)
    x0 = min(max(x0, 0.0), vt_hi - 0.05)
    evals = {}

    def state(vt):
        n = dict(base)
        n["vt"] = vt
        n["va"] = vt * ratio
        return n

    # slope hint: the secant between the bracket's ends (their rails differ by at most 10 mV)
    slope = (fb - fa) / (nb["vt"] - na["vt"]) if abs(nb["vt"] - na["vt"]) > 0.05 else None
    # dI/dVT for the runs' settling rule (harvest.rf_settled): the hint, then the secant of the two runs
    # nearest in VT
    s_est = [slope if slope is not None and slope < 0 else SLOPE_GUESS]

    def current(vt):
        r = hv.rf_settled(v_eq, state(vt), "vt%s" % hv.tag_of(vt), presets=presets, vt_slope=s_est[0],
                          hold_vt=True)
        evals[vt] = (r["margin"], r["vt"])
        sr.log("rail %.4f V, VT %.4f V forced (%.4f V over the window): net current %.3f uA (%.3f uA there)"
               % (v_eq, vt, r["vt"], r["margin"] * 1e6, r["margin_at"] * 1e6))
        near = sorted(evals.values(), key=lambda p: abs(p[1] - r["vt"]))
        for i2, v2 in near[1:]:
            if abs(v2 - r["vt"]) > 0.005:
                sec = (i2 - r["margin"]) / (v2 - r["vt"])
                if sec < 0:
                    s_est[0] = sec
                break
        return r["margin_at"]

    x1 = x0 + 0.03 if x0 + 0.03 <= vt_hi else x0 - 0.03
    vt_op, i_op, _ = measure.find_root(current, x0, x1, ITOL, 0.0, vt_hi, max_eval=VT_EVALS,
                                       step_max=0.3, slope=slope)
    sr.log("operating point: rail %.4f V (%s), VT %.4f V forced (%.4f V over the window), VA %.4f V, "
           "residual %.3f uA" % (v_eq, how, vt_op, evals[vt_op][1], vt_op * ratio, i_op * 1e6))
    return dict(v=v_eq, node=state(vt_op), i_op=i_op, evals=evals, state=state, current=current,
                vt_hi=vt_hi, presets=presets, vt_run=evals[vt_op][1], ratio=ratio, slope=lambda: s_est[0])


def plant_gains(points, vt_op, dvt):
    """K = -dI/dVT about the operating point from runs at forced VT_op + k dvt (k = -2..2).

    points: {k: (net current, VT's mean over the run)} (k = 0 the root's own run); returns {c: (K, VT, kind)}
    for c = -1, 0, 1: a central difference over the neighbours c - 1 and c + 1 where both were run, and
    at c = 0 with no lower neighbour (VT_op under dvt, the edge of regulation) the one-sided difference
    over 0 and 1. The differences are taken on the runs' mean VT. Raises MeasureError without a
    difference at VT_op, or on two runs at the same mean VT."""
    ks = {}
    for c in (-1, 0, 1):
        if c - 1 in points and c + 1 in points:
            lo, hi, kind = c - 1, c + 1, "central"
        elif c == 0 and 0 in points and 1 in points:
            lo, hi, kind = 0, 1, "one-sided"
        else:
            continue
        (i_lo, v_lo), (i_hi, v_hi) = points[lo], points[hi]
        if not v_hi > v_lo:
            raise measure.MeasureError("plant: the runs at VT_op %+d and %+d x %.0f mV end at VT %.4f and %.4f V"
                                       % (lo, hi, dvt * 1e3, v_lo, v_hi))
        ks[c] = (-(i_hi - i_lo) / (v_hi - v_lo), vt_op + c * dvt, kind)
    if 0 not in ks:
        raise measure.MeasureError("no difference at VT_op %.4f V" % vt_op)
    return ks


# ---- Main ----------------------------------------------------------------------------------------
def main():
    pin = float(sr.env("SIGNOFF_PIN_DBM"))
    try:
        op = operating_point(pin)
    except NoLoop as e:
        print("rail_op_v = %.4f" % e.v)
        print("vt_op_v = %.4f" % e.vt)
        print("rf_runs = %d" % hv.RF_RUNS[0])
        print("rf_cycles = %d" % hv.RF_CYCLES[0])
        raise
    v_eq, node, i_op = op["v"], op["node"], op["i_op"]
    vt_op = node["vt"]
    # net current at VT_op + k DVT, k = -2..2 (k = 0 is the root's own run); none under 0 V
    pts = {0: op["evals"][vt_op]}
    for k in (-2, -1, 1, 2):
        x = vt_op + k * DVT
        if x < 0.0:
            sr.log("VT_op %.4f V: no run at VT %.4f V (under 0 V); K at VT_op one-sided" % (vt_op, x))
            continue
        op["current"](x)
        pts[k] = op["evals"][x]
    ks = plant_gains(pts, vt_op, DVT)
    for c, (kc, vc, kind) in sorted(ks.items()):
        sr.log("plant: K %.3f uA/V at VT %.4f V (%s)" % (kc * 1e6, vc, kind))
    # G at the forced VT_op: the bench's reference scaled with the rail, so that the amplifier's input,
    # and with it VT's course during the run, is the operating point's (at a rail 30 mV off its own it
    # would slew VT by some 10 mV over a run, 0.5 uA of current, against the 0.25 uA that G makes);
    # each run's current taken back to VT_op along the K just measured
    # (each run from its own rail's settled control path, VT and VA forced as at the operating point: the
    # operating point's divider taps and bias, preset at another rail, would start the amplifier off its
    # input and slew VT by some 100 mV over a run)
    def g_run(v, tag):
        n, _ = hv.settle(v, tag)
        n = dict(n)
        n["vt"], n["va"] = node["vt"], node["va"]
        return hv.rf_settled(v, n, tag, presets=op["presets"], vt_slope=-ks[0][0], vref_scale=v / v_eq,
                             hold_vt=True)

    r_vp = g_run(v_eq + DV, "opvp")
    r_vm = g_run(v_eq - DV, "opvm")
    i_vp, i_vm = r_vp["margin_at"], r_vm["margin_at"]
    g = -(i_vp - i_vm) / (2 * DV)
    sr.log("rail %.4f V -/+ %.0f mV at VT %.4f V: net current %.3f / %.3f uA (VT %.4f / %.4f V over the window)"
           % (v_eq, DV * 1e3, vt_op, i_vm * 1e6, i_vp * 1e6, r_vm["vt"], r_vp["vt"]))
    cout = rail_capacitance(v_eq, node)
    sr.log("plant: G %.3f uA/V, Cout %.3f pF" % (g * 1e6, cout * 1e12))
    if min(k for k, _, _ in ks.values()) <= 0:
        raise sr.SimError("plant gain not positive (%s uA/V): raising VT does not lower the pump current "
                          "near the operating point (DR2)" % ", ".join("%.3g" % (k * 1e6) for k, _, _ in ks.values()))
    if g == 0:
        raise sr.SimError("rail conductance exactly zero: the plant's open-loop pole cannot be placed")
    rhp = 1 if g < 0 else 0

    vt_amp = vt_op
    if vt_op * op["ratio"] < VA_LIN:
        vt_amp = VA_LIN / op["ratio"]
        sr.log("VA at VT_op (%.4f V) lies under %.3f V, the output stage's low end: the amplifier's response "
               "is taken at VT %.4f V (VA %.3f V)" % (vt_op * op["ratio"], VA_LIN, vt_amp, VA_LIN))
    f, a, info = amplifier_response(v_eq, node, vt_amp)
    s2 = 2j * math.pi * f
    pms = {}
    lf_gain = {}
    for c, (kc, vc, kind) in ks.items():
        lg = a * kc / (g + s2 * cout)
        pms[c] = measure.phase_margin(f, lg, rhp_poles=rhp)
        n_ccw = measure.encirclements(f, lg)
        lf_gain[c] = 20 * math.log10(abs(lg[0]))
        sr.log("phase margin %.2f deg at crossover %.3f kHz with K at VT %.4f V; %d counter-clockwise "
               "encirclement(s) of -1 against %d open-loop right half-plane pole(s); |L| %.1f dB at %.3g Hz"
               % (pms[c][0], pms[c][1] / 1e3, vc, n_ccw, rhp, lf_gain[c], f[0]))
        if n_ccw != rhp:
            raise sr.SimError("closed loop unstable with K at VT %.4f V: %d encirclement(s) of -1 against %d "
                              "open-loop right half-plane pole(s)" % (vc, n_ccw, rhp))
    c_worst = min(pms, key=lambda c: pms[c][0])
    c_steep = max(ks, key=lambda c: ks[c][0])
    print("pm_deg = %.2f" % pms[c_worst][0])
    print("pm_op_deg = %.2f" % pms[0][0])
    print("pm_steep_deg = %.2f" % pms[c_steep][0])
    print("fc_khz = %.3f" % (pms[c_worst][1] / 1e3))
    print("rail_op_v = %.4f" % v_eq)
    print("vt_op_v = %.4f" % vt_op)
    print("vt_op_run_v = %.4f" % op["vt_run"])
    print("vt_amp_v = %.4f" % vt_amp)
    print("residual_ua = %.4f" % (i_op * 1e6))
    print("va_op_v = %.4f" % info["va_op"])
    print("vbn_op_v = %.4f" % info["vbn_op"])
    print("plant_k_ua_per_v = %.4f" % (ks[0][0] * 1e6))
    print("plant_k_one_sided = %d" % (1 if ks[0][2] == "one-sided" else 0))
    print("plant_kmax_ua_per_v = %.4f" % (ks[c_steep][0] * 1e6))
    print("vt_kmax_v = %.4f" % ks[c_steep][1])
    print("rail_g_ua_per_v = %.4f" % (g * 1e6))
    print("rhp_poles = %d" % rhp)
    print("lf_gain_db = %.2f" % min(lf_gain.values()))
    print("cout_pf = %.4f" % (cout * 1e12))
    print("amp_dc_gain_db = %.2f" % (20 * math.log10(abs(a[0]))))
    print("rf_runs = %d" % hv.RF_RUNS[0])
    print("rf_cycles = %d" % hv.RF_CYCLES[0])


if __name__ == "__main__":
    # the CPU time first, the failure's reason last: sign-off quotes a failing command's last line
    try:
        main()
        code, reason = 0, None
    except (sr.SimError, measure.MeasureError) as e:
        code, reason = 1, "loop: %s" % e
    print("cpu_s: %.1f" % hv.cpu_seconds(), flush=True)
    if reason:
        print(reason, file=sys.stderr, flush=True)
    sys.exit(code)
