#!/usr/bin/env python3
"""Bench `drop`: a power drop from regulation at 0 dBm, whole circuit on transistors (design review L10).

1. Operating point at 0 dBm, as the loop bench finds it (benches/loop.py: the rail from the harvest
   search, VT solved at that rail until the net current into the rail is under 0.5 uA).
2. One transient from that state: the control path's nodes at their solved values and the pump's stage
   nodes precharged (.ic), the RF port as in benches/rfport.inc (50 Ohm, 20 nH of Q 10, 50 fF pad) but
   written out so that its available power can step: 0 dBm for T_HOLD, then a fall to pdrop_dbm over
   5 RF cycles (raised cosine), run to T_STOP. Time step at most 1/16 of an RF period.
pdrop_dbm (parameter, SIGNOFF_PDROP_DBM): the lowest input power at which the rail settles at 1.0 V or
more (found with the harvest bench at that corner and recorded beside the make target).
Prints vout_min_v (lowest rail after the drop: at least 1.0 V is the requirement), vout_end_v (mean over
the last 0.2 us), vt_end_v, vt_discharged (1 if VT fell under 0.1 V, the fast discharge's work) and then
t_dis_ns (from the start of the fall), vout_op_v and vt_op_v (the operating point it started from).
The run starts from an operating point with the .ic nodes held (no uic: with uic every other node, the
clamp's rate-limiter node among them, started at 0 V and the clamp emptied the store at once).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import harvest as hv  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import spicerun as sr  # noqa: E402

F_RF = 2.4e9
PERIOD = 1.0 / F_RF
T_HOLD = 0.5e-6   # 0 dBm before the fall: the operating point holds (net current under 0.5 uA)
T_STOP = 4.0e-6   # the rail's fall at 1.6 V/us is over within 1 us; the rest shows it settling
P_HIGH = 0.0      # dBm, the regulated state


def source(p_hi, p_lo):
    """The port with a stepped available power (open-circuit amplitude sqrt(8 R P))."""
    vhi = (8 * 50 * 1e-3 * 10 ** (p_hi / 10.0)) ** 0.5
    vlo = (8 * 50 * 1e-3 * 10 ** (p_lo / 10.0)) ** 0.5
    ton = 5 * PERIOD
    return """
* RF port: 50 Ohm, 20 nH series inductor of Q 10 at 2.4 GHz, 50 fF pad; available power %g dBm, falling
* to %g dBm from %g s over 5 RF cycles (raised cosine)
brf src 0 v = (%.6g - (%.6g)*(time < %g ? 0 : (time < %g ? 0.5*(1 - cos(3.141592653589793*(time - %g)/%g)) : 1))) * sin(%.10g*time)
rsrc src nl 50
lser nl nr 20n
rser nr rfin %.6g
cpad rfin 0 50f
""" % (p_hi, p_lo, T_HOLD, vhi, vhi - vlo, T_HOLD, T_HOLD + ton, T_HOLD, ton, 2 * 3.141592653589793 * F_RF,
       2 * 3.141592653589793 * F_RF * 20e-9 / 10)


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


def main():
    pdrop = float(sr.env("SIGNOFF_PDROP_DBM"))
    header_at_power(P_HIGH)
    op = loop.operating_point(P_HIGH)
    v = op["v"]
    node = op["node"]
    sr.log("operating point at %g dBm: rail %.4f V, VT %.4f V, residual %.3f uA"
           % (P_HIGH, v, node["vt"], op["i_op"] * 1e6))
    ics = ["v(xdut.%s)=%.6f" % (n, x) for n, x in node.items()]
    ics += ["v(%s)=%.6f" % (n, x) for n, x in hv.pump_precharge(v).items()]
    ics.append("v(vout)=%.6f" % v)
    text = sr.head("drop: %g dBm to %g dBm from regulation" % (P_HIGH, pdrop)) + source(P_HIGH, pdrop)
    text += """
Xdut rfin VOUT 0 VREFP TEST SCK SDI SDO VFORCE SENSE boarec
Vref VR 0 {vref}
Rref VR VREFP 10k
Rload VOUT 0 100k
"""
    text += ".ic " + " ".join(ics) + "\n"
    text += """
.control
set num_threads=1
save v(vout) v(xdut.vt) v(xdut.va)
tran %g %g 0 %g
wrdata drop.txt v(vout) v(xdut.vt) v(xdut.va)
.endc
.end
""" % (PERIOD / 32, T_STOP, PERIOD / 16)
    sr.run("drop", text, timeout=6000)
    d = measure.read_columns(os.path.join(sr.env("SIGNOFF_DIR"), "drop.txt"), 6)
    f = drop_figures(d[:, 0], d[:, 1], d[:, 3], T_HOLD, T_STOP)
    print("vout_op_v = %.4f" % v)
    print("vt_op_v = %.4f" % node["vt"])
    print("vout_min_v = %.4f" % f["vout_min_v"])
    print("vout_end_v = %.4f" % f["vout_end_v"])
    print("vt_end_v = %.4f" % f["vt_end_v"])
    if f["t_dis_ns"] is None:
        sr.log("VT stayed over 0.1 V after the drop: the discharge did not trip")
        print("vt_discharged = 0")
    else:
        print("vt_discharged = 1")
        print("t_dis_ns = %.1f" % f["t_dis_ns"])


if __name__ == "__main__":
    try:
        main()
    except (sr.SimError, measure.MeasureError) as e:
        print("drop: %s" % e, file=sys.stderr)
        sys.exit(1)
