#!/usr/bin/env python3
# ==================================================================================================
# logic -- test register's self-checking bench and reset test in Icarus
# ==================================================================================================
"""Bench `logic`: the test register in Icarus Verilog, at no analog corner.

Runs each bench of benches/logic/ (the function bench around its reference model, and the reset test)
twice: on the RTL (rtl/testreg.sv), and on the circuit's gate netlist, the subcircuit testreg of kit
cells in $SIGNOFF_NETLIST (signoff's netlist of the cell; run alone, build/testreg.spice from make),
written out as Verilog over the kit's cell models (sky130_fd_sc_hd, FUNCTIONAL, zero delay). Each run's
last line is "LOGIC bench=NAME failures=N checks=M". Prints on stdout

    failures = N    (mismatches with the reference model plus unknown or raised outputs, every run)
    checks = M      (output comparisons made, every run)

and the runs' FAIL and NOTE lines and figures on stderr. Paths are taken from this script's place, so
the bench runs on any copy of the project. Work files go to $SIGNOFF_DIR when it is set, else to a
temporary folder. Exits non-zero, printing no figure, when iverilog or vvp is missing, a bench, the RTL,
the netlist or the kit's cell models are missing, something does not compile, a run ends without its
final line or with a non-zero status, its FAIL lines do not add up to its count, or its checks fall
under the bench's floor (a bench that stops early or skips its sequences). Run alone with no netlist
from make, only the RTL is simulated, and stderr says so.
"""
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "testreg.sv")
BUILT_NETLIST = os.path.join(ROOT, "build", "testreg.spice")
TOP = "testreg"

# ---- Benches and their floors --------------------------------------------------------------------
# name, source, fewest checks a full run makes (fixed seeds: 44904 and 31496 checks in full runs)
BENCHES = [
    ("testreg_tb",       os.path.join(ROOT, "benches", "logic", "testreg_tb.sv"),       44000),
    ("testreg_reset_tb", os.path.join(ROOT, "benches", "logic", "testreg_reset_tb.sv"), 31000),
]

SHOW_FAILS = 40   # FAIL lines relayed to stderr for each run; all of them stay in its log
FINAL = re.compile(r"^LOGIC bench=(\S+) failures=(\d+) checks=(\d+)\s*$")

# ---- Kit cells -----------------------------------------------------------------------------------
SUPPLY_PINS = {"VPWR": "1", "VPB": "1", "VGND": "0", "VNB": "0"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM"}   # sky130_fd_sc_hd output pin names


def fail(msg):
    print("logic: " + msg, file=sys.stderr)
    sys.exit(1)


def kit_dir(sub):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set: the kit's sky130_fd_sc_hd cells are needed for the gate netlist")
    path = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", sub)
    if not os.path.isdir(path):
        fail("missing kit folder %s" % path)
    return path


# ---- Gate netlist: SPICE subcircuit of kit cells to Verilog --------------------------------------
def spice_lines(text):
    """Statements of a SPICE text: comments dropped, continuation lines joined."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def subckts(text):
    """{lower-case name: (pins, [instance token lists])} of every .subckt in a SPICE text."""
    res, cur = {}, None
    for line in spice_lines(text):
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            cur = tok[1].lower()
            res[cur] = ([t for t in tok[2:] if "=" not in t], [])
        elif key == ".ends":
            cur = None
        elif cur is not None and key.startswith("x"):
            res[cur][1].append(tok)
    return res


def vname(net):
    return net if re.match(r"^[A-Za-z_][A-Za-z0-9_]*$", net) else "\\" + net + " "


def gate_verilog(netlist_path):
    """Verilog of the subcircuit testreg in netlist_path, over the kit's cell models."""
    if not os.path.isfile(netlist_path):
        fail("missing netlist %s" % netlist_path)
    with open(netlist_path) as f:
        subs = subckts(f.read())
    if TOP not in subs:
        fail("no subcircuit %s in %s" % (TOP, netlist_path))
    ports, insts = subs[TOP]
    if not insts:
        fail("subcircuit %s in %s has no cell" % (TOP, netlist_path))
    kit_pins = None
    cells, supply, driven = [], {}, set()
    for tok in insts:
        words = [t for t in tok if "=" not in t]
        name, nets, cell = words[0], words[1:-1], words[-1]
        pins = subs.get(cell.lower(), (None,))[0]
        if pins is None:
            if kit_pins is None:
                with open(os.path.join(kit_dir("spice"), "sky130_fd_sc_hd.spice")) as f:
                    kit_pins = subckts(f.read())
            pins = kit_pins.get(cell.lower(), (None,))[0]
        if pins is None:
            fail("%s: cell %s is not a kit cell with known pins" % (name, cell))
        if len(pins) != len(nets):
            fail("%s: %d nets for the %d pins of %s" % (name, len(nets), len(pins), cell))
        for pin, net in zip(pins, nets):
            if pin in SUPPLY_PINS:
                if supply.setdefault(net, SUPPLY_PINS[pin]) != SUPPLY_PINS[pin]:
                    fail("net %s is both supply and ground" % net)
            elif pin in OUTPUT_PINS:
                driven.add(net)
        cells.append((name, cell, list(zip(pins, nets))))
    sig_ports = [p for p in ports if p not in supply]
    wires = sorted({n for _, _, pn in cells for p, n in pn if p not in SUPPLY_PINS}
                   - set(sig_ports) - set(supply))
    out = ["// Written by benches/logic.py from %s; a work file." % netlist_path,
           "`timescale 1ns/1ps", "`default_nettype none",
           "module %s (%s);" % (TOP, ", ".join(vname(p) for p in sig_ports))]
    for p in sig_ports:
        out.append("    %s wire %s;" % ("output" if p in driven else "input", vname(p)))
    for w in wires:
        out.append("    wire %s;" % vname(w))
    for name, cell, pn in cells:
        conns = []
        for pin, net in pn:
            if pin in SUPPLY_PINS:
                continue
            conns.append(".%s(%s)" % (pin, "1'b" + supply[net] if net in supply else vname(net)))
        out.append("    %s %s (%s);" % (cell, vname(name), ", ".join(conns)))
    out += ["endmodule", "`default_nettype wire", ""]
    return "\n".join(out)


# ---- One run -------------------------------------------------------------------------------------
def run_bench(name, source, floor, work, design, label, defines=()):
    """Compile one bench over design (a list of Verilog files) and run it; returns (failures, checks)."""
    tag = "%s on %s" % (name, label)
    for path in [source] + list(design):
        if not os.path.isfile(path):
            fail("missing file %s" % path)
    stem = os.path.join(work, "%s.%s" % (name, label))
    vvp_file = stem + ".vvp"
    warn = ["-Wall"] if label == "rtl" else []   # the kit's models are not our code to lint
    comp = subprocess.run(["iverilog", "-g2012"] + warn + ["-Wno-timescale"] + list(defines)
                          + ["-I", os.path.dirname(source), "-o", vvp_file, source] + list(design),
                          capture_output=True, text=True)
    if comp.stdout or comp.stderr:
        sys.stderr.write(comp.stdout + comp.stderr)
    if comp.returncode != 0 or not os.path.isfile(vvp_file):
        fail("%s does not compile (iverilog status %d)" % (tag, comp.returncode))
    run = subprocess.run(["vvp", "-n", vvp_file], capture_output=True, text=True)
    with open(stem + ".log", "w") as f:
        f.write(run.stdout + run.stderr)
    lines = run.stdout.splitlines()
    shown = 0
    for line in lines:
        if line.startswith("FAIL"):
            shown += 1
            if shown > SHOW_FAILS:
                continue
        if line.startswith(("FAIL", "NOTE", "LOGIC")):
            print("%s: %s" % (tag, line), file=sys.stderr)
    if shown > SHOW_FAILS:
        print("%s: %d more FAIL lines in %s.log" % (tag, shown - SHOW_FAILS, stem), file=sys.stderr)
    if run.stderr:
        sys.stderr.write(run.stderr)
    if run.returncode != 0:
        fail("%s: vvp ended with status %d" % (tag, run.returncode))
    finals = [FINAL.match(line) for line in lines if line.startswith("LOGIC bench=")]
    if len(finals) != 1 or finals[0] is None:
        fail("%s: the run did not print one final line" % tag)
    last = [line for line in lines if line.startswith("LOGIC")][-1]
    if not FINAL.match(last):
        fail("%s: the final line is not the run's last LOGIC line" % tag)
    got, failures, checks = finals[0].group(1), int(finals[0].group(2)), int(finals[0].group(3))
    if got != name:
        fail("%s: the final line names bench %s" % (tag, got))
    fail_lines = sum(1 for line in lines if line.startswith("FAIL"))
    if fail_lines != failures:
        fail("%s: %d FAIL lines against a count of %d" % (tag, fail_lines, failures))
    if checks < floor:
        fail("%s: %d checks, under the floor of %d" % (tag, checks, floor))
    print("%s: failures %d, checks %d" % (tag, failures, checks), file=sys.stderr)
    return failures, checks


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail("%s is not on the PATH" % tool)
    work = os.environ.get("SIGNOFF_DIR")
    tmp = None
    if not work:
        tmp = tempfile.TemporaryDirectory(prefix="logic_")
        work = tmp.name
    os.makedirs(work, exist_ok=True)

    designs = [("rtl", [RTL], ())]
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist and os.path.isfile(BUILT_NETLIST):
        netlist = BUILT_NETLIST
    if netlist:
        gates = os.path.join(work, "testreg_gates.v")
        with open(gates, "w") as f:
            f.write(gate_verilog(netlist))
        models = kit_dir("verilog")
        designs.append(("gates", [os.path.join(models, "primitives.v"),
                                  os.path.join(models, "sky130_fd_sc_hd.v"), gates],
                        ("-DFUNCTIONAL", "-DUNIT_DELAY=")))
        print("logic: gate netlist from %s" % netlist, file=sys.stderr)
    else:
        print("logic: no netlist ($SIGNOFF_NETLIST unset, no build/testreg.spice): RTL only",
              file=sys.stderr)

    total_f, total_c = 0, 0
    for label, design, defines in designs:
        for name, source, floor in BENCHES:
            f, c = run_bench(name, source, floor, work, design, label, defines)
            total_f += f
            total_c += c
    print("failures = %d" % total_f)
    print("checks = %d" % total_c)
    if tmp is not None:
        tmp.cleanup()


if __name__ == "__main__":
    main()
