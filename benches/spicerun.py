# ==================================================================================================
# spicerun.py -- ngspice runs for the command benches
# ==================================================================================================
"""Runs of ngspice for the command benches: the deck's head from the sign-off environment, one
batch run a deck in the bench's own folder, and a hard failure on any ngspice error."""
import os
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

# Parent levels that the benches include (the leaf blocks come from the sign-off netlist), and the
# bench's RF port.
PARENTS = ["ip/bias.spice", "ip/boarec.spice", "benches/rfport.inc"]


class SimError(RuntimeError):
    pass


def env(name):
    v = os.environ.get(name)
    if v is None or v == "":
        raise SimError("%s is not set: run this bench through signoff" % name)
    return v


def head(title):
    lines = ["* " + title,
             ".include " + env("SIGNOFF_HEADER"),
             ".include " + env("SIGNOFF_NETLIST")]
    lines += [".include " + os.path.join(ROOT, p) for p in PARENTS]
    return "\n".join(lines) + "\n"


def log(msg):
    """Diagnostics go to stderr and the bench's log, never to stdout (stdout carries figures)."""
    print(msg, file=sys.stderr)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "bench.log")
    with open(path, "a") as f:
        f.write(msg + "\n")


def run(name, text, timeout=1200):
    """Write DIR/name.sp, run ngspice in batch mode, raise SimError on any failure."""
    d = env("SIGNOFF_DIR")
    path = os.path.join(d, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    try:
        r = subprocess.run(["ngspice", "-b", path], cwd=d, capture_output=True, text=True,
                           timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimError("%s: ngspice took longer than %d s" % (name, timeout))
    out = r.stdout + r.stderr
    with open(os.path.join(d, name + ".log"), "w") as f:
        f.write(out)
    # an .ic or .nodeset on a node that does not exist is only a warning in ngspice, and the preset is
    # silently lost (the extracted core renames its nodes): a failure here
    bad = [l for l in out.splitlines()
           if l.lower().startswith("error") or "fatal" in l.lower() or "timestep too small" in l.lower()
           or "simulation(s) aborted" in l.lower() or "non-existent node" in l.lower()]
    if r.returncode != 0 or bad:
        raise SimError("%s: ngspice failed (exit %d): %s" % (name, r.returncode, "; ".join(bad[:3])))
    return out
