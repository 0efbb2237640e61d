#!/usr/bin/env python3
# ==================================================================================================
# plots.py -- the datasheet's curves from a finished sign-off run
# ==================================================================================================
"""Writes the datasheet's plots (docs/*.png) from a finished `signoff run signoff/boarec.toml`.

    python3 docs/plots.py [RUNS]      RUNS: the run's spec folder (build/signoff/boarec/spec)

Reads what the benches printed (command.log or run.log of each run) and the model bench's start-up
traces; fails if a run it needs is missing or printed nothing. Where a bench printed no figure (the
loop at -5 dBm, where the rail stays under the setpoint at tt and ss_cold), the plot says so. The PNGs
are generated files: rerun this script after a sign-off run to renew them.

    rail_efficiency.png   rail and efficiency against input power: the model at every corner (lines),
                          the transistors' equilibria of the harvest bench (points)
    loop_gain.png         loop gain and phase at 0 dBm (and -5 dBm where the loop bench measured it)
    startup.png           the model's start-up from an empty store at 0 and -10 dBm
    harvest_margin.png    the harvest bench's margins against the precharged rail, -10 and 0 dBm
    varactor_c.png        the varactor bank's large-signal C against VT (varbank bench)
"""
import math
import os
import re
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RUNS = os.path.join(ROOT, "build", "signoff", "boarec", "spec")
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C3"}
FIG = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)\s*$")
POWERS = list(range(-10, 1))


# ---- Reading the runs -----------------------------------------------------------------------------
def run_dir(bench, name):
    path = os.path.join(RUNS, bench, name)
    if not os.path.isdir(path):
        sys.exit("plots: %s is missing: run signoff first" % path)
    return path


def figures(path, required=True):
    if not os.path.exists(path):
        if required:
            sys.exit("plots: %s is missing: run signoff first" % path)
        return {}
    out = {}
    for line in open(path):
        m = FIG.match(line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    if not out and required:
        sys.exit("plots: no figures in %s" % path)
    return out


def pname(p):
    return ("m%d" % -p) if p < 0 else "%d" % p


def margin_curve(figs):
    pts = []
    for k, v in figs.items():
        m = re.match(r"margin_ua_(\d+)p(\d+)$", k)
        if m:
            pts.append((float(m.group(1) + "." + m.group(2)), v))
    if len(pts) < 2:
        sys.exit("plots: fewer than two rails in a harvest run")
    return sorted(pts)


def save(fig, name):
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "docs", name), dpi=90)
    plt.close(fig)


# ---- Rail and efficiency against input power -----------------------------------------------------
def rail_efficiency():
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.6))
    for c in CORNERS:
        m = figures(os.path.join(run_dir("model", c), "command.log"))
        rail = [m["rail_v_" + pname(p)] for p in POWERS]
        eff = [m["eff_pct_" + pname(p)] for p in POWERS]
        ax1.plot(POWERS, rail, "-", color=COLOURS[c], label="%s, model" % c)
        ax2.plot(POWERS, eff, "-", color=COLOURS[c], label="%s, model" % c)
        for p in (-10, 0):
            h = figures(os.path.join(run_dir("harvest", "%s_pin_dbm_%d" % (c, p)), "command.log"))
            ax1.plot([p], [h["rail_v"]], "o", color=COLOURS[c])
            ax2.plot([p], [h["eff_pct"]], "o", color=COLOURS[c])
    ax1.plot([], [], "ko", label="transistors (harvest)")
    ax1.axhspan(1.0, 1.8, color="0.9", zorder=0)
    ax1.set_ylabel("equilibrium rail (V), 100 kOhm")
    ax2.set_ylabel("efficiency (%)")
    for ax in (ax1, ax2):
        ax.set_xlabel("available input power (dBm)")
        ax.grid(alpha=0.3)
    ax1.legend(fontsize=7)
    ax1.set_title("rail (window 1.0 to 1.8 V shaded)")
    ax2.set_title("efficiency")
    save(fig, "rail_efficiency.png")


# ---- Loop gain -------------------------------------------------------------------------------------
def loop_gain():
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    missing = []
    for p, style in ((0, "-"), (-5, "--")):
        for c in CORNERS:
            d = run_dir("loop", "%s_pin_dbm_%d" % (c, p))
            f = figures(os.path.join(d, "command.log"), required=False)
            amp = os.path.join(d, "amp.txt")
            if "pm_deg" not in f or not os.path.exists(amp):
                missing.append("%s %d dBm" % (c, p))
                continue
            a = np.loadtxt(amp)
            freq, av = a[:, 0], a[:, 1] + 1j * a[:, 2]
            k, g, cout = f["plant_kmax_ua_per_v"] * 1e-6, f["rail_g_ua_per_v"] * 1e-6, f["cout_pf"] * 1e-12
            loop = av * k / (g + 2j * math.pi * freq * cout)
            lab = "%s, %d dBm (PM %.1f deg)" % (c, p, f["pm_deg"])
            ax1.semilogx(freq, 20 * np.log10(np.abs(loop)), style, color=COLOURS[c], label=lab)
            ax2.semilogx(freq, np.degrees(np.unwrap(np.angle(loop))), style, color=COLOURS[c])
    ax1.axhline(0, color="k", lw=0.6)
    ax1.set_ylabel("|L| (dB)")
    ax2.set_ylabel("phase of L (deg); PM = 180 + phase at |L| = 1")
    ax2.set_xlabel("frequency (Hz)")
    for ax in (ax1, ax2):
        ax.grid(alpha=0.3)
    ax1.legend(fontsize=7)
    title = "loop gain: amplifier (.ac) x plant K / (G + s C)"
    if missing:
        title += "\nno loop measured: " + ", ".join(missing)
    ax1.set_title(title, fontsize=8)
    ax1.set_xlim(1e-3, 1e8)
    save(fig, "loop_gain.png")


# ---- The model's start-up --------------------------------------------------------------------------
def startup():
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.6))
    for c in CORNERS:
        d = run_dir("model", c)
        for name, ax in (("startup_0dbm.txt", ax1), ("startup_m10dbm.txt", ax2)):
            path = os.path.join(d, name)
            if not os.path.exists(path):
                sys.exit("plots: %s is missing" % path)
            t, v, vt = np.loadtxt(path, unpack=True)
            ax.plot(t * 1e6, v, "-", color=COLOURS[c], label="%s rail" % c)
            if ax is ax1:
                ax.plot(t * 1e6, vt, ":", color=COLOURS[c], label="%s VT" % c)
    ax1.set_title("model: 0 dBm onto an empty 10 pF store")
    ax2.set_title("model: -10 dBm onto an empty 10 pF store")
    ax1.set_xscale("symlog", linthresh=1)
    for ax in (ax1, ax2):
        ax.set_xlabel("time (us)")
        ax.set_ylabel("V")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
    save(fig, "startup.png")


# ---- The harvest bench's margins and the varactor's C --------------------------------------------
def harvest_margin():
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    for ax, pin in zip(axes, (-10, 0)):
        for c in CORNERS:
            figs = figures(os.path.join(run_dir("harvest", "%s_pin_dbm_%d" % (c, pin)), "command.log"))
            v, m = zip(*margin_curve(figs))
            ax.plot(v, m, "o-", color=COLOURS[c], label=c)
        ax.axhline(0, color="k", lw=0.6)
        ax.set_xlabel("precharged rail (V)")
        ax.set_ylabel("pump current less load and control (uA)")
        ax.set_title("harvest, %d dBm (core extracted)" % pin)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=8)
    axes[1].set_yscale("symlog", linthresh=10)
    save(fig, "harvest_margin.png")


def varactor_c():
    fig, ax = plt.subplots(figsize=(4.8, 3.6))
    vts = [("0p0", 0.0), ("0p4", 0.4), ("0p8", 0.8), ("1p2", 1.2), ("1p45", 1.45)]
    for c in CORNERS:
        figs = figures(os.path.join(run_dir("varbank", c), "run.log"))
        for amp, style in (("m10", "o-"), ("0", "s--")):
            ys = [figs["c%s_ff_%s" % (t, amp)] for t, _ in vts]
            ax.plot([x for _, x in vts], ys, style, color=COLOURS[c],
                    label="%s, %s dBm" % (c, amp.replace("m", "-")))
    ax.set_xlabel("VT (V)")
    ax.set_ylabel("large-signal C (fF)")
    ax.set_title("varactor bank alone (series MIM)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    save(fig, "varactor_c.png")


def main():
    global RUNS
    if len(sys.argv) > 1:
        RUNS = sys.argv[1]
    rail_efficiency()
    loop_gain()
    startup()
    harvest_margin()
    varactor_c()


if __name__ == "__main__":
    main()
