#!/usr/bin/env python3
"""Writes the datasheet's plots (docs/*.png) from a finished `signoff run signoff/boarec.toml`.

Reads the figures that the harvest and varbank benches printed in each run's command.log or run.log
under build/signoff/boarec/spec/ (or the folder given as its argument) and fails if a run it needs is
missing. The PNGs it writes are generated
files: rerun `python3 docs/plots.py` after a sign-off run to renew them.
"""
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RUNS = os.path.join(ROOT, "build", "signoff", "boarec", "spec")
CORNERS = ["tt", "ss_cold", "ff_hot"]
FIG = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)\s*$")


def figures(path):
    if not os.path.exists(path):
        sys.exit("plots: %s is missing: run signoff first" % path)
    out = {}
    for line in open(path):
        m = FIG.match(line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    if not out:
        sys.exit("plots: no figures in %s" % path)
    return out


def margin_curve(figs):
    pts = []
    for k, v in figs.items():
        m = re.match(r"margin_ua_(\d+)p(\d+)$", k)
        if m:
            pts.append((float(m.group(1) + "." + m.group(2)), v))
    if len(pts) < 2:
        sys.exit("plots: fewer than two rails in a harvest run")
    return sorted(pts)


def main():
    global RUNS
    if len(sys.argv) > 1:
        RUNS = sys.argv[1]
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    for ax, pin in zip(axes, (-10, 0)):
        for c in CORNERS:
            figs = figures(os.path.join(RUNS, "harvest", "%s_pin_dbm_%d" % (c, pin), "command.log"))
            v, m = zip(*margin_curve(figs))
            ax.plot(v, m, "o-", label=c)
        ax.axhline(0, color="k", lw=0.6)
        ax.set_xlabel("precharged rail (V)")
        ax.set_ylabel("pump current less load and control (uA)")
        ax.set_title("harvest, %d dBm (core extracted)" % pin)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=8)
    axes[1].set_yscale("symlog", linthresh=10)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "docs", "harvest_margin.png"), dpi=90)

    fig, ax = plt.subplots(figsize=(4.8, 3.6))
    vts = [("0p0", 0.0), ("0p4", 0.4), ("0p8", 0.8), ("1p2", 1.2), ("1p45", 1.45)]
    for c in CORNERS:
        figs = figures(os.path.join(RUNS, "varbank", c, "run.log"))
        for amp, style in (("m10", "o-"), ("0", "s--")):
            ys = [figs["c%s_ff_%s" % (t, amp)] for t, _ in vts]
            ax.plot([x for _, x in vts], ys, style, label="%s, %s dBm" % (c, amp.replace("m", "-")))
    ax.set_xlabel("VT (V)")
    ax.set_ylabel("large-signal C (fF)")
    ax.set_title("varactor bank alone (schematic, series MIM)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "docs", "varactor_c.png"), dpi=90)


if __name__ == "__main__":
    main()
