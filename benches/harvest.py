#!/usr/bin/env python3
# ==================================================================================================
# harvest.py -- bench harvest: whole-circuit equilibrium rail at one power
# ==================================================================================================
"""Bench `harvest`: the whole Boarec circuit on transistors at one input power (pin_dbm), loop closed.

At each precharged rail V (a stiff bench source through 1 Ohm, with the 100 kOhm load beside it):
  1. settle: RF off, the rail ramped from 0 to V and held, so the bias starts by itself and railok and
     the amplifier wake as they would; the control current is read at the end. Near the setpoint the
     amplifier, open-loop against a forced rail, integrates on its 40 Hz pole and would take
     milliseconds to reach its DC output (DR7), so once railok is high the DC state is solved by an
     operating point with every control node set to its ramped value (.nodeset): the bias and railok
     keep the state they reached by themselves (checked), and VT and VA take their DC values (with
     railok low, VT is held at 0 V and the ramped state stands);
  2. RF: the control nodes preset to the values of step 1, the pump's stage nodes precharged to their
     steady-state levels, then 200 RF cycles (time step at most 1/32 of a period); the rail source's
     current averaged over the last 100 cycles is the margin: pump output current less load and control current.
Margins at 0.2 to 1.0 V in 0.2 V steps at -10 dBm and below; above -10 dBm the search starts from 1.58
and 1.62 V, either side of the 1.6 V setpoint. Then the equilibrium rail, where the margin falls
through zero: the bench brackets it itself (upward over 1.65, 1.8 and 2.2 V; downward over 1.55, 1.0
and 0.6 V, and under 0.2 V to 0.1, 0.05, 0.02, 0.01, 0.005, 0.002 and 0.001 V), then a safeguarded
regula falsi (bisection within 40 mV) of at most eight new rails in all. The search
converges (bracket at most 10 mV, the rail interpolated inside it, or a rail whose net current is under
0.2 uA, which may be the lowest rail allowed, 1 mV, when the pump gives almost nothing) or the bench
fails: a bound is never printed as the rail. Prints margin_ua (worst rail up to
1.0 V, at -10 dBm and below), rail_v, eff_pct (DC power into 100 kOhm over the available power, at
rail_v), rf_runs (RF transients run), and per rail the margin, control current, VT and VA (names ending
in the rail, 1p0000 for 1.0 V).
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import netlist  # noqa: E402
import spicerun as sr  # noqa: E402

F_RF = 2.4e9
PERIOD = 1.0 / F_RF
CYCLES = 200          # RF cycles a run (DR7 allows 300; the precharge settles in far fewer)
AVG_CYCLES = 100      # averaged at the end of the run
R_LOAD = 100e3
GRID = [0.2, 0.4, 0.6, 0.8, 1.0]
START_HIGH = [1.58, 1.62]   # first rails above -10 dBm: 7.5 mV of VFB either side of VREF (the
                            # architecture's 3-sigma offset is 27 mV at the rail); two halvings close it
UPWARD = [1.6, 1.65, 1.8, 2.2]
DOWNWARD = [1.55, 1.0, 0.6, 0.2, 0.1, 0.05, 0.02, 0.01, 0.005, 0.002, 0.001]
MAX_SEARCH = 8
VTOL = 0.010          # converged: bracket at most 10 mV wide ...
FTOL = 0.2e-6         # ... or a rail whose net current is under 0.2 uA
STEP_DIV = 32         # time step at most PERIOD / STEP_DIV: at / 16 the pump current read up to 4 uA low
                      # near the operating point, 1.3 uA at / 32 (timestep bench; docs/time_step.md)
RF_RUNS = [0]         # RF transients run by this process (printed as rf_runs)
OK_MIN_RAIL = 0.6     # below this rail the control path is off whatever OK's level (railok rises at 1.0 V or more)
T_RAMP = 5e-6         # settle: rail ramp from 0 to V
T_HOLD = 25e-6        # settle: end of the hold (the bias runs within 9 us of a ramp to 1.0 V at every corner)

# Nodes of the top level preset in the RF run from the settled control path.
CONTROL_NODES = ["vt", "va", "vfb", "vcl", "vbp", "vbn", "ok"]
# The pump's stage nodes (anode side of diode k+1) and their share of the rail in steady state. Their
# names depend on the netlist: xdut.xcore.xpump.n1 in the schematic core, xdut.xcore.xpump_n1 in the
# extracted (flat) core; pump_nodes() reads them from the sign-off netlist.
PUMP_NODE_FORMS = ["xdut.xcore.xpump.n%d", "xdut.xcore.xpump_n%d"]
_PUMP_NODES = []


def pump_nodes():
    """The seven stage nodes as ngspice names them in this run's netlist (every one must be found)."""
    if _PUMP_NODES:
        return _PUMP_NODES
    path = sr.env("SIGNOFF_NETLIST")
    try:
        text = open(path).read()
    except OSError as e:
        raise sr.SimError("cannot read %s: %s" % (path, e))
    files = [text] + [open(os.path.join(sr.ROOT, p)).read() for p in sr.PARENTS]
    try:
        nets = set(netlist.nets_of(netlist.flatten(netlist.parse_subckts(files), TOP),
                                   kinds=("mos", "mim", "est", "res")))
    except netlist.NetlistError as e:
        raise sr.SimError("pump nodes: %s" % e)
    for form in PUMP_NODE_FORMS:
        names = [form % k for k in range(1, 8)]
        if all(n in nets for n in names):
            _PUMP_NODES.extend(names)
            return _PUMP_NODES
    raise sr.SimError("the pump's stage nodes are not in the netlist under any of %s" % PUMP_NODE_FORMS)


def pump_precharge(v):
    """Steady-state DC of the Dickson stage nodes: equal steps of V/8 up the chain."""
    return {n: v * (k + 1) / 8.0 for k, n in enumerate(pump_nodes())}


TOP = "Xdut RFIN VOUT 0 VREFP TEST SCK SDI SDO VFORCE SENSE boarec"
# The port's power as a deck parameter, for a bench that runs this code with no pin_dbm of its own
# (the model bench); the harvest bench takes pin_dbm from its sign-off header and leaves this None.
PIN_DBM = None


def harness(rail_src, rf_scale):
    pin = "" if PIN_DBM is None else "\n.param pin_dbm=%g" % PIN_DBM
    return (pin + "\n" + TOP + """
* reference 0.6 V through 10 kOhm (a bench reference, fixed)
Vref VR 0 {vref}
Rref VR VREFP 10k
* RF port: 50 Ohm source, series inductor of Q 10, 50 fF pad; on=0 turns its source off
Xport RFIN rfport on=%g
* rail: stiff bench source through 1 Ohm, the 100 kOhm load
%s
Rs VS VOUT 1
Rload VOUT 0 %g
""" % (rf_scale, rail_src, R_LOAD))


def settle(v, tag):
    text = sr.head("harvest settle, rail %.4f V" % v) + harness(
        "Vrail VS 0 PWL(0 0 %g %.6f)" % (T_RAMP, v), 0.0)
    saves = " ".join(["v(vout)", "i(vrail)"] + ["v(xdut.%s)" % n for n in CONTROL_NODES])
    text += """
.control
set num_threads=1
save %s
tran 20n %g 0 100n
meas tran iavg avg i(vrail) from=%g to=%g
let vals = vector(%d)
""" % (saves, T_HOLD, T_HOLD - 1e-6, T_HOLD, len(CONTROL_NODES))
    for k, n in enumerate(CONTROL_NODES):
        text += "let vals[%d] = v(xdut.%s)[length(v(vout))-1]\n" % (k, n)
    text += """echo "$&iavg" > settle_%s.txt
echo "$&vals" >> settle_%s.txt
.endc
.end
""" % (tag, tag)
    sr.run("settle_" + tag, text)
    path = os.path.join(sr.env("SIGNOFF_DIR"), "settle_%s.txt" % tag)
    lines = open(path).read().replace('"', " ").split("\n")
    try:
        iavg = float(lines[0].split()[0])
        vals = [float(x) for x in lines[1].split()]
    except (ValueError, IndexError):
        raise sr.SimError("settle %s: unreadable result %r" % (tag, lines[:2]))
    if len(vals) != len(CONTROL_NODES):
        raise sr.SimError("settle %s: %d node values, expected %d" % (tag, len(vals), len(CONTROL_NODES)))
    node = dict(zip(CONTROL_NODES, vals))
    # the source supplies -i(vrail); less the load, the rest is the control current
    ictrl = -iavg - v / R_LOAD
    if node["ok"] < v / 2 or v < OK_MIN_RAIL:
        # railok low: the amplifier's output stage is off and VT is held at 0 V; the ramp's state is
        # the DC state (below about 1.4 V the bias may not have settled, and an operating point could
        # land in a state that the circuit never reaches by itself). Under OK_MIN_RAIL no block of the
        # control path runs and OK's level is that of a floating node (0.062 V of a 0.1 V rail at
        # ff_hot): the ramped state stands there too.
        sr.log("rail %.4f V: OK low, VT %.4f V held; the ramped state stands" % (v, node["vt"]))
        return node, ictrl
    return dc_state(v, node, tag), ictrl


def dc_state(v, ramped, tag):
    """DC state of the control path at rail v, started from the ramped transient's node values."""
    text = sr.head("harvest DC state, rail %.4f V" % v) + harness("Vrail VS 0 DC %.6f" % v, 0.0)
    text += ".nodeset " + " ".join("v(xdut.%s)=%.6f" % (n, x) for n, x in ramped.items()) + "\n"
    text += """.control
set num_threads=1
op
let vals = vector(%d)
""" % len(CONTROL_NODES)
    for k, n in enumerate(CONTROL_NODES):
        text += "let vals[%d] = v(xdut.%s)\n" % (k, n)
    text += """echo "$&vals" > dc_%s.txt
.endc
.end
""" % tag
    sr.run("dc_" + tag, text)
    raw = open(os.path.join(sr.env("SIGNOFF_DIR"), "dc_%s.txt" % tag)).read().replace('"', " ").split()
    try:
        vals = [float(x) for x in raw]
    except ValueError:
        raise sr.SimError("DC state %s: unreadable result %r" % (tag, raw[:3]))
    if len(vals) != len(CONTROL_NODES):
        raise sr.SimError("DC state %s: %d node values, expected %d" % (tag, len(vals), len(CONTROL_NODES)))
    node = dict(zip(CONTROL_NODES, vals))
    # the operating point must keep the state that the ramp reached: the bias running as it was, and
    # railok on the same side
    if abs(node["vbn"] - ramped["vbn"]) > 0.03:
        raise sr.SimError("DC state %s: VBN %.3f V against %.3f V after the ramp: the bias moved"
                          % (tag, node["vbn"], ramped["vbn"]))
    if (node["ok"] > v / 2) != (ramped["ok"] > v / 2):
        raise sr.SimError("DC state %s: OK %.3f V against %.3f V after the ramp" % (tag, node["ok"], ramped["ok"]))
    sr.log("rail %.4f V: ramped VT %.4f V, VA %.4f V; DC VT %.4f V, VA %.4f V"
           % (v, ramped["vt"], ramped["va"], node["vt"], node["va"]))
    return node


def rf_run(v, node, tag, step_div=STEP_DIV):
    ics = ["v(xdut.%s)=%.6f" % (n, x) for n, x in node.items()]
    ics += ["v(%s)=%.6f" % (n, x) for n, x in pump_precharge(v).items()]
    text = sr.head("harvest RF, rail %.4f V" % v) + harness("Vrail VS 0 DC %.6f" % v, 1.0)
    text += ".ic " + " ".join(ics) + "\n"
    tstop = CYCLES * PERIOD
    text += """
.control
set num_threads=1
save i(vrail) v(rfin)
tran %g %g 0 %g
wrdata rf_%s.txt i(vrail) v(rfin)
.endc
.end
""" % (PERIOD / (2 * step_div), tstop, PERIOD / step_div, tag)
    sr.run("rf_" + tag, text)
    RF_RUNS[0] += 1
    d = measure.read_columns(os.path.join(sr.env("SIGNOFF_DIR"), "rf_%s.txt" % tag), 4)
    t, i = d[:, 0], d[:, 1]
    margin = measure.cycle_average(t, i, PERIOD, AVG_CYCLES)
    # RFIN amplitude over the last 100 cycles (peak to peak / 2)
    sel = t >= t[-1] - AVG_CYCLES * PERIOD
    vamp = 0.5 * (d[sel, 3].max() - d[sel, 3].min())
    return margin, vamp


def tag_of(v):
    return ("%.4f" % v).replace(".", "p")


def search(pin, evaluate):
    """The equilibrium rail at input power pin: margins on the start rails, then the converged search.
    Returns (v_eq, points, how); raises measure.MeasureError if it does not converge."""
    grid = GRID if pin <= -10 else START_HIGH
    pts = [(v, evaluate(v)) for v in grid]
    v_eq, pts, how = measure.equilibrium(evaluate, pts, UPWARD, DOWNWARD, max_new=MAX_SEARCH,
                                         vtol=VTOL, ftol=FTOL)
    br = measure.bracket_falling(pts)
    if br is None:
        f_eq = dict(pts)[v_eq]
        sr.log("equilibrium %.4f V (%s, no bracket): net current %+.3f uA there, %d rails"
               % (v_eq, how, f_eq * 1e6, len(pts)))
    else:
        (va, fa), (vb, fb) = br
        sr.log("equilibrium %.4f V (%s): bracket %.4f V (%+.3f uA) to %.4f V (%+.3f uA), %d rails"
               % (v_eq, how, va, fa * 1e6, vb, fb * 1e6, len(pts)))
    return v_eq, pts, how


def evaluator(results):
    """The margin at a rail (settle, then the RF run), each rail's figures kept in results."""
    def evaluate(v):
        tag = tag_of(v)
        node, ictrl = settle(v, tag)
        margin, vamp = rf_run(v, node, tag)
        results[v] = dict(margin=margin, ictrl=ictrl, vamp=vamp, **node)
        sr.log("rail %.4f V: margin %.3f uA, control %.3f uA, VT %.4f V, VA %.4f V, RFIN %.3f V"
               % (v, margin * 1e6, ictrl * 1e6, node["vt"], node["va"], vamp))
        return margin
    return evaluate


def main():
    pin = float(sr.env("SIGNOFF_PIN_DBM"))
    results = {}
    v_eq, pts, how = search(pin, evaluator(results))
    for v in sorted(results):
        r = results[v]
        t = tag_of(v)
        print("margin_ua_%s = %.4f" % (t, r["margin"] * 1e6))
        print("ictrl_ua_%s = %.4f" % (t, r["ictrl"] * 1e6))
        print("vt_v_%s = %.4f" % (t, r["vt"]))
        print("va_v_%s = %.4f" % (t, r["va"]))
        print("rfin_amp_v_%s = %.4f" % (t, r["vamp"]))
    if pin <= -10:
        print("margin_ua = %.4f" % (min(results[v]["margin"] for v in GRID) * 1e6))
    print("rail_v = %.4f" % v_eq)
    print("eff_pct = %.3f" % measure.efficiency_pct(v_eq, R_LOAD, pin))
    print("rf_runs = %d" % RF_RUNS[0])


if __name__ == "__main__":
    try:
        main()
    except (sr.SimError, measure.MeasureError) as e:
        print("harvest: %s" % e, file=sys.stderr)
        sys.exit(1)
