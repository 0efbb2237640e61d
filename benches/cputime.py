#!/usr/bin/env python3
# ==================================================================================================
# cputime.py -- CPU time of each bench from its runs' logs
# ==================================================================================================
"""CPU time of each bench of a sign-off run, for CI's log: read from what each run leaves in its folder.

Every run of a bench has its folder, build/signoff/CONFIG/spec/BENCH/RUN/ (and, for a planted fault,
build/signoff/CONFIG/faults/FAULT/run/spec/BENCH/RUN/). A command bench prints a last line `cpu_s: N`
(its process and every child it waited for) into command.log; a deck prints the same line into run.log
from its .control (its ngspice's user and system time). The figure is the line's, never a guess: a run
whose log holds no such line is counted as 'no record' (never as 0 s), and a bench whose runs hold none
is printed as 'no record'. Runs older than --since (seconds since the epoch; CI passes its start) are
left over from an earlier sign-off and are counted apart as stale.

Prints, per configuration and bench (and per fault and bench): the runs, their CPU time summed, and the
longest; then the total. Exits 1 when it cannot read: no sign-off folder, or a cpu_s line that is not a
number; 'no record' alone is not an error (some benches do not print one).
"""
import argparse
import glob
import os
import re
import sys

LOGS = ("command.log", "run.log")            # a command bench's log, a deck's ngspice log
CPU_LINE = re.compile(r"^cpu_s:\s*(\S*)\s*$")


class RecordError(ValueError):
    pass


# ---- One run -------------------------------------------------------------------------------------
def run_record(folder):
    """(log path, CPU seconds or None) of one run's folder: the last cpu_s line of its log. A log with a
    cpu_s line that is not a finite number is an error; a folder with no log is (None, None)."""
    for name in LOGS:
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            continue
        value = None
        with open(path, errors="replace") as f:
            for line in f:
                m = CPU_LINE.match(line.strip())
                if m:
                    try:
                        value = float(m.group(1))
                    except ValueError:
                        raise RecordError("%s: unreadable CPU record %r" % (path, line.strip()))
                    if not (value >= 0 and value != float("inf")):
                        raise RecordError("%s: CPU record out of range %r" % (path, line.strip()))
        return path, value
    return None, None


# ---- Benches -------------------------------------------------------------------------------------
def bench_runs(spec):
    """{bench: [run folder, ...]} under a spec folder (BENCH/RUN/)."""
    out = {}
    for bdir in sorted(glob.glob(os.path.join(spec, "*"))):
        if not os.path.isdir(bdir):
            continue
        runs = sorted(r for r in glob.glob(os.path.join(bdir, "*")) if os.path.isdir(r))
        if runs:
            out[os.path.basename(bdir)] = runs
    return out


def groups(root):
    """[(label, bench, [run folders])] of every configuration's benches, then every fault's."""
    out = []
    for conf in sorted(glob.glob(os.path.join(root, "*"))):
        name = os.path.basename(conf)
        for bench, runs in bench_runs(os.path.join(conf, "spec")).items():
            out.append((name, bench, runs))
        for fault in sorted(glob.glob(os.path.join(conf, "faults", "*"))):
            label = "%s fault %s" % (name, os.path.basename(fault))
            for bench, runs in bench_runs(os.path.join(fault, "run", "spec")).items():
                out.append((label, bench, runs))
    return out


def summarise(runs, since=None):
    """dict(n, cpu, longest (run name, s), missing, stale) over one bench's run folders."""
    s = dict(n=0, cpu=0.0, longest=None, missing=0, stale=0)
    for r in runs:
        path, value = run_record(r)
        if since is not None and path is not None and os.path.getmtime(path) < since:
            s["stale"] += 1
            continue
        s["n"] += 1
        if value is None:
            s["missing"] += 1
            continue
        s["cpu"] += value
        if s["longest"] is None or value > s["longest"][1]:
            s["longest"] = (os.path.basename(r), value)
    return s


def line(label, bench, s):
    head = "%-40s %-12s %3d run%s" % (label, bench, s["n"], " " if s["n"] == 1 else "s")
    if s["n"] == 0:
        return head + "  stale: %d run(s) from an earlier sign-off" % s["stale"]
    if s["longest"] is None:
        text = head + "  no record"
    else:
        text = head + "  %9.1f s  longest %8.1f s (%s)" % (s["cpu"], s["longest"][1], s["longest"][0])
        if s["missing"]:
            text += "; %d run(s) no record" % s["missing"]
    if s["stale"]:
        text += "; %d stale run(s) left out" % s["stale"]
    return text


# ---- Main ----------------------------------------------------------------------------------------
def main(argv=None):
    ap = argparse.ArgumentParser(description="CPU time of each bench from the sign-off runs' logs")
    ap.add_argument("root", nargs="?", default="build/signoff",
                    help="the sign-off folder (build/signoff)")
    ap.add_argument("--since", type=float, default=None,
                    help="runs whose log is older than this (seconds since the epoch) are stale")
    a = ap.parse_args(argv)
    if not os.path.isdir(a.root):
        print("cputime: no sign-off folder %s" % a.root, file=sys.stderr)
        return 1
    found = groups(a.root)
    if not found:
        print("cputime: no bench runs under %s" % a.root, file=sys.stderr)
        return 1
    rows = []
    try:
        for label, bench, runs in found:
            rows.append((label, bench, summarise(runs, a.since)))
    except (RecordError, OSError) as e:
        print("cputime: %s" % e, file=sys.stderr)
        return 1
    print("== CPU time of the benches (each run's cpu_s line, summed over its runs) ==")
    rows.sort(key=lambda r: (-r[2]["cpu"], r[0], r[1]))
    total = n = missing = 0
    for label, bench, s in rows:
        print(line(label, bench, s))
        total += s["cpu"]
        n += s["n"]
        missing += s["missing"]
    left = "; %d run(s) with no record not counted" % missing if missing else ""
    print("total: %.1f s of CPU over %d run%s%s" % (total, n, "" if n == 1 else "s", left))
    return 0


if __name__ == "__main__":
    sys.exit(main())
