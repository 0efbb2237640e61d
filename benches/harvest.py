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
     railok low, VT is held at 0 V and the ramped state stands). The clamp's latch and shunt nodes
     (CLAMP_NODES) are kept at their ramped values too: a slow ramp never arms the level shunt's latch,
     and an operating point left to itself may land it armed (H at the rail), whose shunt then sinks
     from 0.5 uA (tt, 1.0 V) to some 200 uA (ff_hot, 1.37 V) while OK is low;
  2. RF: the control and clamp nodes preset to the values of step 1, the pump's stage nodes and the
     varactor's well XW preset (below), then RF cycles at a time step of at most 1/32 of a period until
     the margin has settled. The margin is the rail source's current averaged over the last WINDOW
     cycles: pump output current less load and control current. The run's start state is checked
     first: the rail's current at its operating point (before the RF builds up) must equal the settled
     state's within START_ITOL, or the run fails (a block, such as the clamp, in a state that the
     settle did not reach).
Settling (design review M9): the stage nodes and XW settle over some 400 RF cycles from k/8 of the rail,
and a margin read over a fixed window before that reads 0.4 to 0.75 uA high near equilibrium. The run
is one transient checked at marks every EVERY cycles from FIRST on (each at a pause half an interval
later): three windows of WINDOW cycles that end at the mark give the settled margin by Aitken's rule
(the settle is geometric over them), and the run stops once that estimate and the one a mark earlier
agree within DRIFT_ABS or DRIFT_REL of it (or, with no geometric settle, the last two windows do)
(settled() and settled_margin() below, which the bench applies again to the data that ngspice wrote;
ngspice stops at NG_MARGIN of the tolerance, and a run that the bench then finds still moving runs
again to a later mark); it fails if it has not settled by MAX_CYCLES. The margin is that estimate. A
run's preset is the settled state of the nearest earlier run of the same search (in VT, then rail), its
stage nodes shifted by k/8 and XW by 1/2 of the rail's difference, less the restart kick that a run
started from a settled state shows (the RF's turn-on lifts XW's mean by about 14 mV at -5 dBm, tt,
which then relaxes over some 200 cycles); the first run of a search starts from k/8 of the rail with XW
at its DC value.
Start rails: 0.2 to 1.0 V in 0.2 V steps at -10 dBm and below (their margins are printed); above -10
dBm 1.595 and 1.605 V, 5 mV either side of the 1.6 V setpoint (the regulated rail at 0 dBm lies within
some 15 mV of it at every corner and seed). Then the equilibrium rail, where the margin falls through
zero: the bench brackets it itself. Under the setpoint, where VT is held at 0 V and the margin is the
pump's smooth curve (VT under VT_OFF at the lowest rails), the next rail is the secant's root of the two
lowest rails (from one rail alone, the load line's: the rail less the net current times 100 kOhm), and a
rail DV_CLOSE under it closes the bracket when the root's net current is a small deficit; elsewhere the
fixed rails (upward 1.615, 1.63, 1.65, 1.8 and 2.2 V, downward 1.585 to 1.55 V in 10 to 15 mV steps, then
1.0 and 0.6 V and under 0.2 V to 0.1, 0.05, 0.02, 0.01, 0.005, 0.002 and 0.001 V). Then a safeguarded
regula falsi (bisection within 40 mV) of at most eight new rails in all. The search converges (bracket at
most 10 mV, the rail interpolated inside it, or a rail whose net current is under 0.2 uA, which may be
the lowest rail allowed, 1 mV, when the pump gives almost nothing) or the bench fails: a bound is never
printed as the rail. Prints margin_ua (worst rail up to 1.0 V, at -10 dBm and below), rail_v, eff_pct
(DC power into 100 kOhm over the available power, at rail_v), rf_runs (RF transients run), rf_cycles
(RF cycles run in all), and per rail the margin, control current, VT, VA, RFIN's amplitude and the
cycles its run took (names ending in the rail, 1p0000 for 1.0 V); last, the line `cpu_s: N` (CPU seconds
of the bench and its ngspice runs).
"""
import math
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import netlist  # noqa: E402
import spicerun as sr  # noqa: E402

# ---- Settings ------------------------------------------------------------------------------------
F_RF = 2.4e9
PERIOD = 1.0 / F_RF
CYCLES = 200          # RF cycles of a fixed-length run (the stress bench's); this bench's runs end when
                      # the margin has settled (below)
R_LOAD = 100e3
GRID = [0.2, 0.4, 0.6, 0.8, 1.0]
START_HIGH = [1.595, 1.605]  # first rails above -10 dBm: 3.75 mV of VFB either side of VREF; the CI's
                             # regulated rails at 0 dBm were 1.600 to 1.613 V (corners and five seeds)
UPWARD = [1.615, 1.63, 1.65, 1.8, 2.2]
DOWNWARD = [1.585, 1.575, 1.565, 1.55, 1.0, 0.6, 0.2, 0.1, 0.05, 0.02, 0.01, 0.005, 0.002, 0.001]
FLOOR = 0.001         # the lowest rail the search tries
MAX_SEARCH = 8
VTOL = 0.010          # converged: bracket at most 10 mV wide ...
FTOL = 0.2e-6         # ... or a rail whose net current is under 0.2 uA
VT_OFF = 0.05         # VT under this at a rail: the control path holds the tuned state, the margin is
                      # the pump's own smooth curve (secant steps are taken there only)
DV_CLOSE = 0.008      # a rail this far under a secant root whose net current is a deficit under FTOL
STEP_DIV = 32         # time step at most PERIOD / STEP_DIV: at / 16 the pump current read up to 4 uA low
                      # near the operating point, 1.3 uA at / 32 (timestep bench; docs/time_step.md)
RF_RUNS = [0]         # RF transients run by this process (printed as rf_runs)
RF_CYCLES = [0]       # RF cycles run by this process (printed as rf_cycles)
OK_MIN_RAIL = 0.6     # below this rail the control path is off whatever OK's level (railok rises at 1.0 V or more)
T_RAMP = 5e-6         # settle: rail ramp from 0 to V
T_HOLD = 25e-6        # settle: end of the hold (the bias runs within 9 us of a ramp to 1.0 V at every corner)
# Settling rule of an RF run (settled_margin()): at checks every EVERY cycles from FIRST on, three
# windows of WINDOW cycles that end at the check give the settled margin by Aitken's rule (the last
# window's mean plus the rest of a geometric settle, d2 r / (1 - r), r = d2 / d1 the ratio of the two
# steps between the windows' means, where 0 <= r <= R_MAX); the run has settled when that estimate and
# the one EVERY cycles earlier agree within DRIFT_ABS or DRIFT_REL of it, or, where the steps show no
# geometric settle (r out of range), when the last step is within that tolerance (the last window's
# mean is then the margin). Held-rail runs of 400 to 800 cycles (tt and ff_hot at -5 dBm, tt at 0 and
# -10 dBm) settle by it after 160 to 180 cycles from k/8 of the rail, within 0.015 to 0.035 uA of
# their settled margins near equilibrium (0.07 uA of 43 uA at 0 dBm), where cycles 100 to 200 read 0.4
# to 0.75 uA high and a plain drift rule on two windows needed some 420 cycles.
WINDOW = 40
EVERY = 20
FIRST = 160           # the first check: windows 40 to 80, 80 to 120, 120 to 160 and one check earlier
MAX_CYCLES = 800
R_MAX = 0.9
DRIFT_ABS = 0.02e-6
DRIFT_REL = 0.005
NG_MARGIN = 0.7       # ngspice stops a run at this share of the rule's tolerance (the bench applies the
                      # rule again to the data written, whose window means differ from ngspice's own by
                      # up to some 0.01 uA after pauses)
KICK = (8, 12)        # cycles over which a run's restart kick is read (mean less the preset)
C_HOLD = 1e-9         # bench capacitor that holds VT through a run (rf_settled's hold_vt): 0.3 uA of
                      # rectified or amplifier current moves it 0.1 mV over 800 cycles
START_ITOL = 0.1e-6   # the RF run's start current against the settled state's

# Nodes of the top level preset in the RF run from the settled control path, and the clamp's latch and
# shunt nodes (ip/clamp.spice: the hold node H and its inverse HB, the integrator NL, the shunt's gate B,
# the comparator's output O and the driver G), kept at the ramp's values.
CONTROL_NODES = ["vt", "va", "vfb", "vcl", "vbp", "vbn", "ok"]
CLAMP_NODES = ["xclamp.h", "xclamp.hb", "xclamp.nl", "xclamp.b", "xclamp.o", "xclamp.g"]
STATE_NODES = CONTROL_NODES + CLAMP_NODES
# The varactor's well (the same name in the schematic and the extracted core).
XW = "xdut.xcore.xw"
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


def harness(rail_src, rf_scale, vref_scale=None):
    """The bench around the IP: reference, RF port, the rail's source and load. vref_scale: the bench's
    reference times this (the loop bench's rail steps move it with the rail)."""
    pin = "" if PIN_DBM is None else "\n.param pin_dbm=%g" % PIN_DBM
    vref = "{vref}" if vref_scale is None else "{vref*%.9f}" % vref_scale
    return (pin + "\n" + TOP + """
* reference 0.6 V through 10 kOhm (a bench reference)
Vref VR 0 %s
Rref VR VREFP 10k
* RF port: 50 Ohm source, series inductor of Q 10, 50 fF pad; on=0 turns its source off
Xport RFIN rfport on=%g
* rail: stiff bench source through 1 Ohm, the 100 kOhm load
%s
Rs VS VOUT 1
Rload VOUT 0 %g
""" % (vref, rf_scale, rail_src, R_LOAD))


# ---- Control path: settle and DC state -----------------------------------------------------------
def settle_state(v, tag):
    """The control path's state at rail v: (node, ictrl, i_start). node holds STATE_NODES' voltages,
    ictrl the control current at the end of the ramp's hold, i_start the rail source's current i(vrail)
    in that state (the DC state's own where an operating point gives it), which an RF run starting from
    node must draw at its start."""
    text = sr.head("harvest settle, rail %.4f V" % v) + harness(
        "Vrail VS 0 PWL(0 0 %g %.6f)" % (T_RAMP, v), 0.0)
    saves = " ".join(["v(vout)", "i(vrail)"] + ["v(xdut.%s)" % n for n in STATE_NODES])
    text += """
.control
set num_threads=1
save %s
tran 20n %g 0 100n
meas tran iavg avg i(vrail) from=%g to=%g
let vals = vector(%d)
""" % (saves, T_HOLD, T_HOLD - 1e-6, T_HOLD, len(STATE_NODES))
    for k, n in enumerate(STATE_NODES):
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
    if len(vals) != len(STATE_NODES):
        raise sr.SimError("settle %s: %d node values, expected %d" % (tag, len(vals), len(STATE_NODES)))
    node = dict(zip(STATE_NODES, vals))
    # the source supplies -i(vrail); less the load, the rest is the control current
    ictrl = -iavg - v / R_LOAD
    if node["ok"] < v / 2 or v < OK_MIN_RAIL:
        # railok low: the amplifier's output stage is off and VT is held at 0 V; the ramp's state is
        # the DC state (below about 1.4 V the bias may not have settled, and an operating point could
        # land in a state that the circuit never reaches by itself). Under OK_MIN_RAIL no block of the
        # control path runs and OK's level is that of a floating node (0.062 V of a 0.1 V rail at
        # ff_hot): the ramped state stands there too.
        sr.log("rail %.4f V: OK low, VT %.4f V held, latch H %.3f V; the ramped state stands"
               % (v, node["vt"], node["xclamp.h"]))
        return node, ictrl, iavg
    node, i_dc = dc_state(v, node, tag)
    return node, ictrl, i_dc


def settle(v, tag):
    """The control path's state at rail v and its control current: (node, ictrl) (settle_state)."""
    node, ictrl, _ = settle_state(v, tag)
    return node, ictrl


def dc_state(v, ramped, tag):
    """DC state of the control path at rail v, started from the ramped transient's node values:
    (node, i(vrail) at that operating point)."""
    text = sr.head("harvest DC state, rail %.4f V" % v) + harness("Vrail VS 0 DC %.6f" % v, 0.0)
    text += ".nodeset " + " ".join("v(xdut.%s)=%.6f" % (n, x) for n, x in ramped.items()) + "\n"
    text += """.control
set num_threads=1
op
let vals = vector(%d)
""" % (len(STATE_NODES) + 1)
    for k, n in enumerate(STATE_NODES):
        text += "let vals[%d] = v(xdut.%s)\n" % (k, n)
    text += """let vals[%d] = i(vrail)
echo "$&vals" > dc_%s.txt
.endc
.end
""" % (len(STATE_NODES), tag)
    sr.run("dc_" + tag, text)
    raw = open(os.path.join(sr.env("SIGNOFF_DIR"), "dc_%s.txt" % tag)).read().replace('"', " ").split()
    try:
        vals = [float(x) for x in raw]
    except ValueError:
        raise sr.SimError("DC state %s: unreadable result %r" % (tag, raw[:3]))
    if len(vals) != len(STATE_NODES) + 1:
        raise sr.SimError("DC state %s: %d values, expected %d" % (tag, len(vals), len(STATE_NODES) + 1))
    node = dict(zip(STATE_NODES, vals[:-1]))
    # the operating point must keep the state that the ramp reached: the bias running as it was, and
    # railok on the same side. With OK high the clamp's latch has one DC state, H low (OK clears it):
    # a latch that the ramp left armed and still clearing is taken at that state, and the RF run's
    # start current is checked against this operating point's
    if abs(node["vbn"] - ramped["vbn"]) > 0.03:
        raise sr.SimError("DC state %s: VBN %.3f V against %.3f V after the ramp: the bias moved"
                          % (tag, node["vbn"], ramped["vbn"]))
    if (node["ok"] > v / 2) != (ramped["ok"] > v / 2):
        raise sr.SimError("DC state %s: OK %.3f V against %.3f V after the ramp" % (tag, node["ok"], ramped["ok"]))
    if abs(node["xclamp.h"] - ramped["xclamp.h"]) > 0.1:
        sr.log("rail %.4f V: the clamp's latch H %.3f V after the ramp, %.3f V at the DC state"
               % (v, ramped["xclamp.h"], node["xclamp.h"]))
    sr.log("rail %.4f V: ramped VT %.4f V, VA %.4f V; DC VT %.4f V, VA %.4f V"
           % (v, ramped["vt"], ramped["va"], node["vt"], node["va"]))
    return node, vals[-1]


# ---- Settling rule and presets -------------------------------------------------------------------
def aitken(a, b, c, r_max=R_MAX):
    """The settled value that three successive window means a, b, c point to: (estimate, geometric).
    With r = (c - b) / (b - a) in [0, r_max] (a geometric settle), c plus the rest of the series,
    (c - b) r / (1 - r); otherwise c itself, and geometric False."""
    for x in (a, b, c):
        if not math.isfinite(x):
            raise measure.MeasureError("window means not finite: %r, %r, %r" % (a, b, c))
    d1, d2 = b - a, c - b
    r = d2 / d1 if d1 != 0 else 0.0
    if 0.0 <= r <= r_max:
        return c + d2 * r / (1.0 - r), True
    return c, False


def settled(m1, m2, drift_abs=DRIFT_ABS, drift_rel=DRIFT_REL, r_max=R_MAX):
    """The settling rule on the window means at two successive checks, m1 (earlier) and m2, each
    (a, b, c): the settled margin, or None while the run still moves. Settled when both checks show a
    geometric settle (aitken()) whose estimates agree within drift_abs or drift_rel of the later, or when
    the later shows none and its last step c - b is within that tolerance (the margin is then c)."""
    e1, g1 = aitken(*m1, r_max=r_max)
    e2, g2 = aitken(*m2, r_max=r_max)
    tol = max(drift_abs, drift_rel * abs(e2))
    if g2:
        return e2 if g1 and abs(e2 - e1) <= tol else None
    return m2[2] if abs(m2[2] - m2[1]) <= tol else None


def settled_margin(t, i, period=PERIOD, window=WINDOW, every=EVERY, first=FIRST, drift_abs=DRIFT_ABS,
                   drift_rel=DRIFT_REL, r_max=R_MAX):
    """The settled margin of a run that stopped at its last sample: (margin, drift, cycles). The check is
    made at the last whole multiple of `every` periods (where the run's own checks are made, on time
    points that the run steps on) and at the one before, from three windows of `window` periods ending
    at each (settled()); drift is the last window's mean less the one before. Raises MeasureError when
    the checks would fall before `first` periods or the margin has not settled: a margin that still
    moves is not a figure."""
    t, i = measure._check_series(t, i)
    cycles = (t[-1] - t[0]) / period
    end = math.floor(cycles / every + 1e-6) * every
    if end < max(first, 3 * window + every) - 1e-6:
        raise measure.MeasureError("the run holds %.1f periods, fewer than the %d of the first check"
                                   % (cycles, max(first, 3 * window + every)))

    def means(e):
        te = t[0] + e * period
        return tuple(measure.window_average(t, i, te - (k + 1) * window * period, te - k * window * period)
                     for k in (2, 1, 0))

    m1, m2 = means(end - every), means(end)
    margin = settled(m1, m2, drift_abs, drift_rel, r_max)
    if margin is None:
        raise measure.MeasureError("the margin has not settled after %.0f cycles: %.3f, %.3f and %.3f uA over "
                                   "the last three windows of %d cycles" % (cycles, m2[0] * 1e6, m2[1] * 1e6,
                                                                             m2[2] * 1e6, window))
    return margin, m2[2] - m2[1], cycles


class Presets:
    """Settled states of a search's RF runs: the stage nodes' and XW's means over each run's last window,
    with the run's rail and preset VT, and the restart kick of the runs that started from such a state."""

    def __init__(self):
        self.runs = []

    def add(self, v, vt, end, kick):
        self.runs.append(dict(v=v, vt=vt, end=dict(end), kick=None if kick is None else dict(kick)))

    def preset(self, v, vt):
        """(pre, source): the preset for a run at rail v and VT vt from the nearest settled run (VT
        first: the RF amplitude follows it), or (None, None) before the first."""
        if not self.runs:
            return None, None
        src = min(self.runs, key=lambda r: (abs(r["vt"] - vt) + abs(r["v"] - v)))
        kicks = [r for r in self.runs if r["kick"] is not None]
        kick = min(kicks, key=lambda r: (abs(r["vt"] - vt) + abs(r["v"] - v)))["kick"] if kicks else {}
        stage = pump_nodes()
        pre = {}
        for n, x in src["end"].items():
            share = (stage.index(n) + 1) / 8.0 if n in stage else 0.5   # XW sits near n4
            pre[n] = x + share * (v - src["v"]) - kick.get(n, 0.0)
        return pre, src


# ---- RF run --------------------------------------------------------------------------------------
def rf_settled(v, node, tag, presets=None, i_start=None, step_div=STEP_DIV, vt_slope=None, drift_abs=DRIFT_ABS,
               vref_scale=None, hold_vt=False):
    """One RF run at rail v from the control path's state node, until the margin has settled.

    The stage nodes and XW start from presets (Presets: the nearest settled run; the run's own settled
    state is added to it) or at k/8 of the rail with XW at its DC value. i_start: the settled state's
    rail current, which the run must draw at its start (START_ITOL). VT is not held during the run: it
    moves by some mV at the RF's turn-on and then creeps (the RF's rectification on the varactor's gate,
    some 30 to 80 mV/us at 0 dBm, against Riso and the bypass). Where VT sits on the plant's slope (the
    loop bench's forced VT), vt_slope (dI/dVT, an estimate) takes VT's part out of the current that the
    settling rule judges, i - vt_slope (VT - VT's preset), so that the pump's settling is judged, not the
    creep. drift_abs: the rule's absolute tolerance (a difference of two runs' margins may need it
    tighter). vref_scale: the bench's reference scaled (harness()). hold_vt: a bench capacitor of
    C_HOLD on VT holds it at its preset through the run (the loop opened at VT, for the plant's K and G:
    otherwise the RF's rectified current on the varactor's gate and the amplifier's drift move it by
    some 10 mV over a run). Returns dict(margin (the mean current
    over the last window), margin_at (the same taken back to
    VT's preset along vt_slope; the margin where vt_slope is None), vamp (RFIN's amplitude over the last
    window), vt (VT's mean there), cycles, drift, end (stage nodes and XW over the last window))."""
    pre, src = presets.preset(v, node["vt"]) if presets is not None else (None, None)
    slope = 0.0 if vt_slope is None else float(vt_slope)
    first = FIRST
    while True:
        r = _rf_once(v, node, tag, pre, i_start, step_div, first, slope, drift_abs, vref_scale, hold_vt)
        i_c = r["i"] - slope * (r["col"]["xdut.vt"] - node["vt"])
        try:
            margin_at, drift, cycles = settled_margin(r["t"], i_c, drift_abs=drift_abs)
            break
        except measure.MeasureError as e:
            # ngspice's own check (its integral of the run, at NG_MARGIN of the tolerance) let the run
            # stop where this one finds the margin still moving: run again, stopping no earlier than
            # two checks later
            cycles = r["t"][-1] / PERIOD
            if cycles >= MAX_CYCLES - 0.5:
                raise sr.SimError("rail %.4f V, VT %.4f V: %s" % (v, node["vt"], e))
            sr.log("rail %.4f V, VT %.4f V: %s; run again to at least %d cycles"
                   % (v, node["vt"], e, int(round(cycles)) + 2 * EVERY))
            first = int(round(cycles)) + 2 * EVERY
    t, col = r["t"], r["col"]
    t1 = t[-1]
    sel = t >= t1 - WINDOW * PERIOD
    vamp = 0.5 * (r["rfin"][sel].max() - r["rfin"][sel].min())
    stage = pump_nodes()
    end = {n: measure.window_average(t, col[n], t1 - WINDOW * PERIOD, t1) for n in stage + [XW]}
    vt_mean = measure.window_average(t, col["xdut.vt"], t1 - WINDOW * PERIOD, t1)
    # the settled current at VT's mean over the last window (where VT moves, along vt_slope)
    margin = margin_at + slope * (vt_mean - node["vt"])
    if presets is not None:
        # the restart kick is read only on a run that started from a settled state: from k/8 the stage
        # nodes' own fast settling would pass for one
        kick = None
        if pre is not None:
            kick = {n: measure.window_average(t, col[n], KICK[0] * PERIOD, KICK[1] * PERIOD) - col[n][0]
                    for n in stage + [XW]}
        presets.add(v, node["vt"], end, kick)
    sr.log("rail %.4f V, VT %.4f V: %s preset, settled after %.0f cycles (drift %+.3f uA), margin %.3f uA, "
           "XW %.4f V, VT over the last window %.4f V%s"
           % (v, node["vt"], "k/8" if pre is None else "settled (%.4f V, VT %.4f V)" % (src["v"], src["vt"]),
              cycles, drift * 1e6, margin * 1e6, end[XW], vt_mean,
              "" if vt_slope is None else " (%.3f uA at VT %.4f V along %.1f uA/V)"
              % (margin_at * 1e6, node["vt"], slope * 1e6)))
    return dict(margin=margin, margin_at=margin_at, vamp=vamp, vt=vt_mean, cycles=cycles, drift=drift, end=end)


def _rf_once(v, node, tag, pre, i_start, step_div, first, slope, drift_abs, vref_scale=None, hold_vt=False):
    """The RF transient of rf_settled(), with ngspice's checks from `first` cycles on, judging the
    current less slope (VT - VT's preset): returns dict(t, i (the rail source's current), rfin, col
    (stage nodes, XW and VT by name)). Checks the start state's current against i_start."""
    stage = pump_nodes()
    ics = ["v(xdut.%s)=%.6f" % (n, x) for n, x in node.items()]
    if pre is None:
        ics += ["v(%s)=%.6f" % (n, x) for n, x in pump_precharge(v).items()]
    else:
        ics += ["v(%s)=%.6f" % (n, x) for n, x in pre.items()]
    names = stage + [XW, "xdut.vt"]
    vecs = " ".join(["i(vrail)", "v(rfin)"] + ["v(%s)" % n for n in names])
    # checks at EVERY-cycle marks from `first` on, each made at a pause half an interval later (ngspice
    # does not always land a step on the time it pauses at); a bench source on its own node, whose
    # corners make the simulator step on every mark, so that the windows' ends are time points of the run
    marks = list(range(EVERY, MAX_CYCLES + 1, EVERY))
    stops = [c + EVERY // 2 for c in marks if first <= c < MAX_CYCLES]
    text = sr.head("harvest RF, rail %.4f V" % v) + harness("Vrail VS 0 DC %.6f" % v, 1.0, vref_scale)
    if hold_vt:
        text += ("* VT held: a bench capacitor on the varactor's gate node (the loop opened there)\n"
                 "Chold xdut.vt 0 %g\n" % C_HOLD)
    text += "Vbrk brk 0 PWL(0 0 %s)\nRbrk brk 0 1k\n" % " ".join("%.9e 0" % (c * PERIOD) for c in marks)
    text += ".ic " + " ".join(ics) + "\n"
    text += """
.control
set num_threads=1
save %s
""" % vecs
    text += "".join("stop when time = %.9e\n" % (c * PERIOD) for c in stops)
    # at each pause: the mean current (less VT's part along slope) over three windows that end at the
    # mark before it and at the mark before that, as settled_margin() takes them, from its running
    # integral at the marks (meas's own mean is off by some 0.01 % of the RF ripple, tens of nA, on some
    # windows), and the rule of settled() at NG_MARGIN of its tolerance: stop once settled, else resume
    wp = WINDOW * PERIOD
    text += """tran %g %g 0 %g
let k = 0
while k < %d
  let te = (%d + k * %d) * %.9e
  let ic = i(vrail) - (%.6e)*(v(xdut.vt) - (%.6f))
  let q = integ(ic)
""" % (PERIOD / (2 * step_div), MAX_CYCLES * PERIOD, PERIOD / step_div, len(stops),
       stops[0] - EVERY // 2 if stops else MAX_CYCLES, EVERY, PERIOD, slope, node["vt"])
    for j, off in enumerate([0, WINDOW, 2 * WINDOW, 3 * WINDOW]):
        for c, back in (("n", 0), ("p", EVERY)):
            text += "  let tq = te - %.9e\n  meas tran q%s%d find q at=$&tq\n" % ((off + back) * PERIOD, c, j)
    for c in ("n", "p"):
        text += ("  let c%s = (q%s0 - q%s1)/%.9e\n  let b%s = (q%s1 - q%s2)/%.9e\n  let a%s = (q%s2 - q%s3)/%.9e\n"
                 % (c, c, c, wp, c, c, c, wp, c, c, c, wp))
        # Aitken's estimate e and whether the settle is geometric g (ratio in [0, R_MAX])
        text += """  let d1 = b%s - a%s
  let d2 = c%s - b%s
  let r = 0
  if d1 ne 0
    let r = d2/d1
  end
  let g%s = 0
  let e%s = c%s
  if r ge 0
    if r le %g
      let g%s = 1
      let e%s = c%s + d2*r/(1 - r)
    end
  end
""" % (c, c, c, c, c, c, c, R_MAX, c, c, c)
    text += """  let lim = %.6e
  if abs(en)*%g > lim
    let lim = abs(en)*%g
  end
  let ok = 0
  if gn eq 1
    if gp eq 1
      if abs(en - ep) le lim
        let ok = 1
      end
    end
  else
    if abs(cn - bn) le lim
      let ok = 1
    end
  end
  if ok eq 1
    break
  end
  resume
  let k = k + 1
end
wrdata rf_%s.txt %s
.endc
.end
""" % (NG_MARGIN * drift_abs, NG_MARGIN * DRIFT_REL, NG_MARGIN * DRIFT_REL, tag, vecs)
    sr.run("rf_" + tag, text, timeout=4000)
    RF_RUNS[0] += 1
    d = measure.read_columns(os.path.join(sr.env("SIGNOFF_DIR"), "rf_%s.txt" % tag), 2 * (len(names) + 2))
    t, i = d[:, 0], d[:, 1]
    RF_CYCLES[0] += int(round(t[-1] / PERIOD))
    # the start state: the rail's current at the run's operating point, before the RF builds up
    if i_start is not None and abs(i[0] - i_start) > START_ITOL:
        raise sr.SimError("rail %.4f V: the RF run starts drawing %.3f uA from the rail against %.3f uA in "
                          "the settled state: a block (the clamp's latch or shunt?) starts in a state that "
                          "the settle did not reach" % (v, -i[0] * 1e6, -i_start * 1e6))
    return dict(t=t, i=i, rfin=d[:, 3], col={n: d[:, 2 * k + 5] for k, n in enumerate(names)})


def rf_run(v, node, tag, step_div=STEP_DIV, presets=None, i_start=None):
    """The settled margin and RFIN's amplitude at rail v from state node: (margin, vamp) (rf_settled)."""
    r = rf_settled(v, node, tag, presets=presets, i_start=i_start, step_div=step_div)
    return r["margin"], r["vamp"]


def tag_of(v):
    return ("%.4f" % v).replace(".", "p")


# ---- Equilibrium search --------------------------------------------------------------------------
def next_rail(pts, vt_of=None):
    """The next rail to try while no falling sign change is bracketed (pts: (rail, net current)).

    All positive: the next fixed rail above the highest (UPWARD). Negative at the lowest rail: where VT is
    held off at the two lowest rails (vt_of), the secant's root of those two, or with one such rail the
    load line's root (the rail less its deficit times R_LOAD, which overshoots the root wherever the
    pump's current falls with the rail, and so brackets it); otherwise the next fixed rail under the
    lowest (DOWNWARD). At least DV_CLOSE under the lowest rail and never under FLOOR; None when no rail
    is left on that side."""
    s = sorted(pts)
    v1, f1 = s[0]
    if f1 > 0:
        cand = [u for u in UPWARD if u > s[-1][0] + 1e-9]
        return cand[0] if cand else None
    fixed = [u for u in DOWNWARD if u < v1 - 1e-9]
    x = None
    if vt_of is not None and vt_of(v1) < VT_OFF and v1 > FLOOR:
        off = [(v, f) for v, f in s[1:] if vt_of(v) < VT_OFF]
        if off and off[0][1] < f1:
            v2, f2 = off[0]
            x = v1 - f1 * (v2 - v1) / (f2 - f1)
        elif not off:
            x = v1 + f1 * R_LOAD
        if x is not None:
            # at least a closing step under the lowest rail, never under the floor
            x = max(min(x, v1 - DV_CLOSE), FLOOR)
            if x > v1 - 1e-9:
                x = None
    if x is None:
        return fixed[0] if fixed else None
    return x


def search(pin, evaluate, vt_of=None):
    """The equilibrium rail at input power pin: margins on the start rails, the bracketing steps of
    next_rail(), then the converged search (measure.equilibrium). vt_of(v): the DC VT at an evaluated rail
    (default: evaluate.vt_of, as evaluator() gives it). Returns (v_eq, points, how); raises
    measure.MeasureError if it does not converge."""
    if vt_of is None:
        vt_of = getattr(evaluate, "vt_of", None)
    grid = GRID if pin <= -10 else START_HIGH
    pts = [(v, evaluate(v)) for v in grid]
    new = 0
    while measure.bracket_falling(pts) is None and new < MAX_SEARCH:
        x = next_rail(pts, vt_of)
        if x is None:
            break
        f = evaluate(x)
        pts.append((x, f))
        new += 1
        if measure.bracket_falling(pts) is None and -FTOL < f <= 0 and x > FLOOR and new < MAX_SEARCH \
                and x == min(pts)[0]:
            # a secant's root with a small deficit: the bracket closes DV_CLOSE under it
            x2 = max(x - DV_CLOSE, FLOOR)
            pts.append((x2, evaluate(x2)))
            new += 1
    v_eq, pts, how = measure.equilibrium(evaluate, pts, UPWARD, DOWNWARD, max_new=MAX_SEARCH - new,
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
    """The margin at a rail (settle, then the settled RF run), each rail's figures kept in results; the
    runs of one evaluator share their settled states as presets. evaluate.vt_of(v) gives the DC VT of an
    evaluated rail (for search())."""
    presets = Presets()

    def evaluate(v):
        tag = tag_of(v)
        node, ictrl, i_start = settle_state(v, tag)
        r = rf_settled(v, node, tag, presets=presets, i_start=i_start)
        results[v] = dict(margin=r["margin"], ictrl=ictrl, vamp=r["vamp"], cycles=r["cycles"], **node)
        sr.log("rail %.4f V: margin %.3f uA, control %.3f uA, VT %.4f V, VA %.4f V, RFIN %.3f V"
               % (v, r["margin"] * 1e6, ictrl * 1e6, node["vt"], node["va"], r["vamp"]))
        return r["margin"]

    evaluate.vt_of = lambda v: results[v]["vt"]
    return evaluate


def cpu_seconds():
    """CPU seconds (user and system) of this process and of its children that have ended (ngspice)."""
    s = resource.getrusage(resource.RUSAGE_SELF)
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


# ---- Main ----------------------------------------------------------------------------------------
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
        print("cycles_%s = %d" % (t, round(r["cycles"])))
    if pin <= -10:
        print("margin_ua = %.4f" % (min(results[v]["margin"] for v in GRID) * 1e6))
    print("rail_v = %.4f" % v_eq)
    print("eff_pct = %.3f" % measure.efficiency_pct(v_eq, R_LOAD, pin))
    print("rf_runs = %d" % RF_RUNS[0])
    print("rf_cycles = %d" % RF_CYCLES[0])


if __name__ == "__main__":
    # the CPU time first, the failure's reason last: sign-off quotes a failing command's last line
    try:
        main()
        code, reason = 0, None
    except (sr.SimError, measure.MeasureError) as e:
        code, reason = 1, "harvest: %s" % e
    print("cpu_s: %.1f" % cpu_seconds(), flush=True)
    if reason:
        print(reason, file=sys.stderr, flush=True)
    sys.exit(code)
