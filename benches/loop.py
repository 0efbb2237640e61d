#!/usr/bin/env python3
# ==================================================================================================
# loop -- phase margin of the regulation loop on transistors
# ==================================================================================================
"""Bench `loop`: the regulation loop's phase margin at one input power (pin_dbm), on transistors.

1. Operating point (design review L2). The rail as `harvest` finds it (settled control path, RF runs at
   precharged rails, the converged equilibrium search of harvest.search). At that rail, with RF on, VT
   is solved: VT forced as the run's state (.ic on VT, VA set to keep Riso and Rpd at the DC ratio the
   settled state shows), the rest of the control path at the rail's own DC state, and a root search
   on VT (measure.find_root, started from VT interpolated on the bracket's margins, with the bracket's
   secant as a slope hint) until the net current into the rail is under 0.5 uA. Over a run of 200
   cycles (83 ns) VT moves by well under a millivolt: Riso and the 2.5 pF bypass hold it for microseconds.
2. Plant on transistors, RF on, at that rail: net current at VT_op -40, -20, +20 and +40 mV; K = -dI/dVT
   by central difference (20 mV either side) at VT_op - 20 mV, VT_op and VT_op + 20 mV. The margin is
   judged at the lowest of the three margins (the steepest K, in practice): C(VT) bends quickly past the
   varactor's onset, and +-40 mV is two to six times the VT that the operating point itself is uncertain
   by (0.5 uA of residual over K of 25 to 80 uA/V is 6 to 20 mV; the rail's 3-sigma offset of 27 mV moves
   the net current by about G x 27 mV, 0.5 uA, so VT by a few mV more). G = -dI/dV by central
   difference over 30 mV either side of the rail, at VT_op (a 20 mV step is within the runs' scatter).
   The plant from VT to the rail is -K / (G + s Cout), Cout the rail's capacitance (.ac, RF off). G may
   be of either sign: with the varactor's well biased from the pump (n4) the pump's current rises with
   the rail at fixed VT nearly as fast as the load's, and G is a few uA/V (design notes, benches). A
   negative G is an open-loop pole in the right half-plane at |G| / (2 pi Cout) (some kHz, far under the crossover): the rail would run away
   at a fixed VT, and the loop holds it. The margin is then read from -180 deg at DC, and stability is
   decided by Nyquist's criterion (step 4), not assumed.
3. Amplifier with its real load (divider on the rail, Riso, the VT node with its bypass, varactors and
   Rpd), RF off: the reference input is servoed (bisection of .op runs) until VT equals VT_op, the bias
   and VA are checked, then an .ac run gives A(f) = v(VT)/v(VOUT) with the rail as input.
4. Loop gain L(f) = A(f) K / (G + j 2 pi f Cout) (negative feedback: raising VT lowers the pump
   current), swept from 1 mHz (under the amplifier's dominant pole, some Hz, so L(0) is read on the real
   axis) to 1 GHz. The closed loop must encircle -1 counter-clockwise as often as the open loop has right
   half-plane poles (0, or 1 when G < 0); otherwise it is unstable and the bench fails.
Prints pm_deg (the lowest margin over the three K), the residual, K and VT it rests on, the open loop's
right half-plane poles and the loop gain at 1 mHz (lf_gain_db: with G < 0 the loop is unstable below
0 dB, so this is its low-frequency gain margin), and rf_runs. No crossover, an undecided or wrong
encirclement count, a saturated amplifier, an unconverged rail or VT, or a plant of the wrong sign is a
failure, not a figure.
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


def amplifier_response(v, node):
    """Servo VREF until VT equals the operating VT, check the amplifier, and return (f, A(f), info)."""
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

    Returns dict(v, node, i_op, evals, pts) where node holds the control path's state (VT solved), i_op
    the net current into the rail there (the residual), evals the (VT, I) points of the VT search.
    """
    seen = {}

    def evaluate(v):
        tag = hv.tag_of(v)
        node, ictrl = hv.settle(v, tag)
        margin, _ = hv.rf_run(v, node, tag)
        seen[v] = node
        sr.log("rail %.4f V: margin %.3f uA, control %.3f uA, VT %.4f V, VA %.4f V"
               % (v, margin * 1e6, ictrl * 1e6, node["vt"], node["va"]))
        return margin

    v_eq, pts, how = hv.search(pin, evaluate)
    (va, fa), (vb, fb) = measure.bracket_falling(pts)
    na, nb = seen[va], seen[vb]
    if v_eq in seen:
        base = dict(seen[v_eq])
    else:
        base, _ = hv.settle(v_eq, "op")
    if base["ok"] < v_eq / 2:
        raise sr.SimError("railok low at the operating rail %.4f V: the loop is not closed" % v_eq)
    # VA consistent with VT: Riso and Rpd divide VA, at the ratio of the settled state with VT high
    hi_node = max((na, nb, base), key=lambda n: n["vt"])
    if hi_node["vt"] < 0.1:
        raise sr.SimError("VT stays under 0.1 V at every rail of the bracket: no regulation at %.4f V" % v_eq)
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

    def current(vt):
        i, _ = hv.rf_run(v_eq, state(vt), "vt%s" % hv.tag_of(vt))
        evals[vt] = i
        sr.log("rail %.4f V, VT %.4f V forced: net current %.3f uA" % (v_eq, vt, i * 1e6))
        return i

    # slope hint: the secant between the bracket's ends (their rails differ by at most 10 mV)
    slope = (fb - fa) / (nb["vt"] - na["vt"]) if abs(nb["vt"] - na["vt"]) > 0.05 else None
    vt_op, i_op, _ = measure.find_root(current, x0, x0 + 0.03, ITOL, 0.0, vt_hi, max_eval=VT_EVALS,
                                       step_max=0.3, slope=slope)
    sr.log("operating point: rail %.4f V (%s), VT %.4f V, VA %.4f V, residual %.3f uA"
           % (v_eq, how, vt_op, vt_op * ratio, i_op * 1e6))
    return dict(v=v_eq, node=state(vt_op), i_op=i_op, evals=evals, state=state, current=current,
                vt_hi=vt_hi)


# ---- Main ----------------------------------------------------------------------------------------
def main():
    pin = float(sr.env("SIGNOFF_PIN_DBM"))
    op = operating_point(pin)
    v_eq, node, i_op = op["v"], op["node"], op["i_op"]
    vt_op = node["vt"]
    # net current at VT_op + k DVT, k = -2..2 (k = 0 is the root's own run)
    cur = {0: i_op}
    for k in (-2, -1, 1, 2):
        x = vt_op + k * DVT
        if x < 0.0:
            continue
        cur[k] = op["current"](x)
    ks = {}
    for c in (-1, 0, 1):
        if c - 1 in cur and c + 1 in cur:
            ks[c] = -(cur[c + 1] - cur[c - 1]) / (2 * DVT)
    if 0 not in ks:
        raise sr.SimError("no central difference at VT_op %.4f V" % vt_op)
    for c, kc in sorted(ks.items()):
        sr.log("plant: K %.3f uA/V at VT %.4f V" % (kc * 1e6, vt_op + c * DVT))
    i_vp, _ = hv.rf_run(v_eq + DV, node, "opvp")
    i_vm, _ = hv.rf_run(v_eq - DV, node, "opvm")
    g = -(i_vp - i_vm) / (2 * DV)
    sr.log("rail %.4f V -/+ %.0f mV at VT %.4f V: net current %.3f / %.3f uA"
           % (v_eq, DV * 1e3, vt_op, i_vm * 1e6, i_vp * 1e6))
    cout = rail_capacitance(v_eq, node)
    sr.log("plant: G %.3f uA/V, Cout %.3f pF" % (g * 1e6, cout * 1e12))
    if min(ks.values()) <= 0:
        raise sr.SimError("plant gain not positive (%s uA/V): raising VT does not lower the pump current "
                          "near the operating point (DR2)" % ", ".join("%.3g" % (k * 1e6) for k in ks.values()))
    if g == 0:
        raise sr.SimError("rail conductance exactly zero: the plant's open-loop pole cannot be placed")
    rhp = 1 if g < 0 else 0

    f, a, info = amplifier_response(v_eq, node)
    s = 2j * math.pi * f
    pms = {}
    lf_gain = {}
    for c, kc in ks.items():
        lg = a * kc / (g + s * cout)
        pms[c] = measure.phase_margin(f, lg, rhp_poles=rhp)
        n_ccw = measure.encirclements(f, lg)
        lf_gain[c] = 20 * math.log10(abs(lg[0]))
        sr.log("phase margin %.2f deg at crossover %.3f kHz with K at VT %.4f V; %d counter-clockwise "
               "encirclement(s) of -1 against %d open-loop right half-plane pole(s); |L| %.1f dB at %.3g Hz"
               % (pms[c][0], pms[c][1] / 1e3, vt_op + c * DVT, n_ccw, rhp, lf_gain[c], f[0]))
        if n_ccw != rhp:
            raise sr.SimError("closed loop unstable with K at VT %.4f V: %d encirclement(s) of -1 against %d "
                              "open-loop right half-plane pole(s)" % (vt_op + c * DVT, n_ccw, rhp))
    c_worst = min(pms, key=lambda c: pms[c][0])
    c_steep = max(ks, key=lambda c: ks[c])
    print("pm_deg = %.2f" % pms[c_worst][0])
    print("pm_op_deg = %.2f" % pms[0][0])
    print("pm_steep_deg = %.2f" % pms[c_steep][0])
    print("fc_khz = %.3f" % (pms[c_worst][1] / 1e3))
    print("rail_op_v = %.4f" % v_eq)
    print("vt_op_v = %.4f" % vt_op)
    print("residual_ua = %.4f" % (i_op * 1e6))
    print("va_op_v = %.4f" % info["va_op"])
    print("vbn_op_v = %.4f" % info["vbn_op"])
    print("plant_k_ua_per_v = %.4f" % (ks[0] * 1e6))
    print("plant_kmax_ua_per_v = %.4f" % (ks[c_steep] * 1e6))
    print("vt_kmax_v = %.4f" % (vt_op + c_steep * DVT))
    print("rail_g_ua_per_v = %.4f" % (g * 1e6))
    print("rhp_poles = %d" % rhp)
    print("lf_gain_db = %.2f" % min(lf_gain.values()))
    print("cout_pf = %.4f" % (cout * 1e12))
    print("amp_dc_gain_db = %.2f" % (20 * math.log10(abs(a[0]))))
    print("rf_runs = %d" % hv.RF_RUNS[0])


if __name__ == "__main__":
    try:
        main()
    except (sr.SimError, measure.MeasureError) as e:
        print("loop: %s" % e, file=sys.stderr)
        sys.exit(1)
