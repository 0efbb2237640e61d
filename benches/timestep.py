#!/usr/bin/env python3
# ==================================================================================================
# timestep -- RF benches' pump current against the maximum time step
# ==================================================================================================
"""Bench `timestep`: how the RF benches' pump current depends on the transient's maximum time step.

The harvest and loop benches judge the net current into a forced rail from 200 RF cycles at a maximum
step of PERIOD / STEP_DIV (benches/harvest.py). This bench runs the same RF deck (harvest.rf_run) at
PERIOD / 16, / 32 and / 64 in two states, at input power pin_dbm:
  op:   the loop bench's operating point (loop.operating_point: the rail from harvest's search and VT
        solved there, at the harvest bench's own STEP_DIV);
  1v0:  a 1.0 V rail with the control path settled (harvest.settle).
The trapezoidal rule is of second order, so the three currents should approach a limit with
differences falling about fourfold a halving; the printed estimate i_limit extrapolates the last two
(Richardson, with the measured ratio of the differences, which must lie between 1.5 and 8: otherwise
the currents do not converge and the bench fails). Prints, per state S and divisor N, i_ua_S_N (net
current into the rail, uA) and err_ua_S_N (against the estimate), and the ratio used.
Outside CI: about 10 minutes at one corner on one core.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import harvest as hv  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import spicerun as sr  # noqa: E402

# ---- Richardson limit ----------------------------------------------------------------------------
DIVS = (16, 32, 64)


def limit(i16, i32, i64):
    """Richardson estimate of the zero-step current from three halvings; the ratio of differences."""
    d1, d2 = i32 - i16, i64 - i32
    if d2 == 0:
        return i64, float("inf")
    r = d1 / d2
    if not (1.5 <= r <= 8.0):
        raise sr.SimError("step differences %.3g and %.3g uA (ratio %.2f): not converging"
                          % (d1 * 1e6, d2 * 1e6, r))
    return i64 + d2 / (r - 1.0), r


# ---- Main ----------------------------------------------------------------------------------------
def main():
    pin = float(sr.env("SIGNOFF_PIN_DBM"))
    op = loop.operating_point(pin)
    states = {"op": (op["v"], op["node"])}
    node, _ = hv.settle(1.0, "ts1v0")
    states["1v0"] = (1.0, node)
    for name, (v, node) in states.items():
        cur = {n: hv.rf_run(v, node, "ts_%s_%d" % (name, n), step_div=n)[0] for n in DIVS}
        i_lim, r = limit(cur[16], cur[32], cur[64])
        sr.log("%s: rail %.4f V, VT %.4f V: %s uA; limit %.3f uA (ratio %.2f)"
               % (name, v, node["vt"], ", ".join("%.3f" % (cur[n] * 1e6) for n in DIVS), i_lim * 1e6, r))
        print("rail_v_%s = %.4f" % (name, v))
        print("vt_v_%s = %.4f" % (name, node["vt"]))
        for n in DIVS:
            print("i_ua_%s_%d = %.4f" % (name, n, cur[n] * 1e6))
            print("err_ua_%s_%d = %.4f" % (name, n, (cur[n] - i_lim) * 1e6))
        print("i_limit_ua_%s = %.4f" % (name, i_lim * 1e6))
        print("ratio_%s = %.3f" % (name, r))
    print("rf_runs = %d" % hv.RF_RUNS[0])


if __name__ == "__main__":
    try:
        main()
    except (sr.SimError, measure.MeasureError) as e:
        print("timestep: %s" % e, file=sys.stderr)
        sys.exit(1)
