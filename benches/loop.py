#!/usr/bin/env python3
"""Bench `loop`: the regulation loop's phase margin at one input power (pin_dbm), on transistors.

1. Operating point: as `harvest` finds it (settled control path, RF runs at precharged rails, an
   equilibrium search that brackets itself), with VT and VA at equilibrium interpolated between the
   two rails around the crossing.
2. Plant, measured on transistors with RF on: the pump's output current at the operating point, with VT
   stepped by +dVT (K = -dI/dVT) and with the rail stepped by +dV (G = -dI/dV). The plant from VT to the
   rail is -K / (G + s Cout), with Cout the rail's capacitance from an .ac run (RF off).
3. Amplifier with its real load (divider on the rail, Riso, the VT node with its bypass, varactors and
   Rpd), RF off: the reference input is servoed (bisection of .op runs) until VT equals the operating
   VT, the bias and VA are checked, then an .ac run gives A(f) = v(VT)/v(VOUT) with the rail as input.
Loop gain L(f) = A(f) K / (G + j 2 pi f Cout) (negative feedback: raising VT lowers the pump current).
Prints pm_deg and the figures it rests on. No crossover, a saturated amplifier or an unbracketed
operating point is a failure, not a figure.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import harvest as hv  # noqa: E402
import measure  # noqa: E402
import spicerun as sr  # noqa: E402

DVT = 0.02     # VT step for the plant gain (V)
DV = 0.02      # rail step for the rail conductance (V)


def interp_nodes(lo, hi, v):
    (va, na), (vb, nb) = lo, hi
    x = (v - va) / (vb - va)
    return {k: na[k] + x * (nb[k] - na[k]) for k in na}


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
ac dec 40 10 1e9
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


def main():
    pin = float(sr.env("SIGNOFF_PIN_DBM"))
    seen = {}

    def evaluate(v):
        tag = hv.tag_of(v)
        node, ictrl = hv.settle(v, tag)
        margin, _ = hv.rf_run(v, node, tag)
        seen[v] = node
        sr.log("rail %.4f V: margin %.3f uA, VT %.4f V" % (v, margin * 1e6, node["vt"]))
        return margin

    pts = [(1.0, evaluate(1.0))]
    v_eq, pts, state = measure.equilibrium(evaluate, pts, hv.UPWARD, max_new=hv.MAX_SEARCH)
    if state != "bracketed":
        raise sr.SimError("no operating point: the margin does not fall through zero (%s %.3f V)"
                          % (state, v_eq))
    (va, _), (vb, _) = measure.bracket_falling(sorted(pts))
    # the closest pair around the crossing
    below = max(v for v, f in pts if v <= v_eq and f > 0)
    above = min(v for v, f in pts if v >= v_eq and f <= 0)
    node = interp_nodes((below, seen[below]), (above, seen[above]), v_eq)
    sr.log("operating point %.4f V, VT %.4f V, VA %.4f V" % (v_eq, node["vt"], node["va"]))

    i0, _ = hv.rf_run(v_eq, node, "op")
    step = dict(node)
    step["vt"] = node["vt"] + DVT
    step["va"] = node["va"] + DVT * (node["va"] / node["vt"] if node["vt"] > 1e-3 else 1.0)
    i_vt, _ = hv.rf_run(v_eq, step, "opvt")
    i_v, _ = hv.rf_run(v_eq + DV, node, "opv")
    k = -(i_vt - i0) / DVT
    g = -(i_v - i0) / DV
    cout = rail_capacitance(v_eq, node)
    sr.log("plant: K %.3f uA/V, G %.3f uA/V, Cout %.3f pF" % (k * 1e6, g * 1e6, cout * 1e12))
    if k <= 0:
        raise sr.SimError("plant gain not positive (%.3g A/V): raising VT does not lower the pump current "
                          "at the operating point (DR2)" % k)
    if g <= 0:
        raise sr.SimError("rail conductance not positive (%.3g A/V): the operating point is not stable" % g)

    f, a, info = amplifier_response(v_eq, node)
    s = 2j * math.pi * f
    loop = a * k / (g + s * cout)
    pm, fc = measure.phase_margin(f, loop)
    print("pm_deg = %.2f" % pm)
    print("fc_khz = %.3f" % (fc / 1e3))
    print("rail_op_v = %.4f" % v_eq)
    print("vt_op_v = %.4f" % info["vt_op"])
    print("va_op_v = %.4f" % info["va_op"])
    print("vbn_op_v = %.4f" % info["vbn_op"])
    print("plant_k_ua_per_v = %.4f" % (k * 1e6))
    print("rail_g_ua_per_v = %.4f" % (g * 1e6))
    print("cout_pf = %.4f" % (cout * 1e12))
    print("amp_dc_gain_db = %.2f" % (20 * math.log10(abs(a[0]))))


if __name__ == "__main__":
    try:
        main()
    except (sr.SimError, measure.MeasureError) as e:
        print("loop: %s" % e, file=sys.stderr)
        sys.exit(1)
