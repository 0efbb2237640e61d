#!/usr/bin/env python3
# ==================================================================================================
# run.py -- test register through the stock flow, timed per corner
# ==================================================================================================
# Whole-circuit benches simulate build/testreg.spice (yosys's, `make testreg`), not this netlist.
"""Bench `flow`: rtl/testreg.sv through OpenROAD-flow-scripts on sky130hd (flow/config.mk,
flow/constraint.sdc), then the routed layout timed in OpenROAD at the slow and at the fast corner,
each session with that corner's Liberty alone, the SDC's 5% derate and the flow's OpenRCX
parasitics (6_final.spef, the platform's nominal extraction rules, the same at both corners).

    python3 flow/run.py [OUT]        OUT, else $SIGNOFF_DIR, else /tmp/w_flow/run

The routed netlist (6_final.v) is proven equal, by yosys's SAT induction from a cleared register,
to the testreg subcircuit that the sign-off runs give in $SIGNOFF_NETLIST (build/testreg.spice
outside them), so the figures are those of the circuit that the other benches simulate.

Prints slack_slow_ns and slack_fast_ns (worst of setup and hold; setup includes recovery and
hold removal, TEST being the flip-flops' asynchronous clear), violations (detailed routing DRC
plus antenna nets after the flow's repair) and a few more figures. Exits non-zero when the flow
fails or a report, a corner or a figure is missing; diagnostics and log tails go to stderr.
"""
import json
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "constraint.sdc")
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLY_PINS = {"VPWR", "VGND", "VPB", "VNB"}
OUTPUTS = ["SDO", "OPEN", "FORCE", "SEL_VT", "SEL_VFB", "SEL_VBN", "SEL_VA"]
CORNERS = {"slow": "ss_n40C_1v60", "fast": "ff_n40C_1v95"}      # as flow/config.mk
STAGE = "sky130hd/testreg/base"                                   # PLATFORM/DESIGN/FLOW_VARIANT

# ---- One corner's timing session (OpenROAD Tcl) --------------------------------------------------
# Slacks from report_worst_slack (setup with recovery, hold with removal), the other figures as
# "figure NAME VALUE"; anything that does not load, link or annotate stops the session.
STA_TCL = r"""
proc fail {msg} { puts stderr "sta: $msg"; exit 1 }
set sta_recovery_removal_checks_enabled 1
if {[catch {
  read_liberty {LIB}
  read_db {ODB}
  read_sdc {SDC}
  set_propagated_clock [all_clocks]
  read_spef {SPEF}
} err]} { fail $err }
if {[llength [get_libs *]] != 1} { fail "not one Liberty" }
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getType] eq "CORE"} { incr cells }
}
foreach cell [get_cells *] {
  if {[get_property $cell liberty_cell] eq ""} { fail "[get_full_name $cell] has no Liberty cell" }
}
if {$cells == 0} { fail "no cells" }
# A driver without parasitics is allowed only where it drives no net (the tree's dummy loads).
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
foreach line [split $annotation "\n"] {
  if {![regexp {^\s+\S} $line]} { continue }
  if {![regexp {^\s+(\S+)/(\S+)$} $line -> iname pname]} { fail "unannotated driver $line" }
  set inst [$block findInst $iname]
  if {$inst eq "NULL"} { fail "unannotated driver $iname/$pname not found" }
  if {[[$inst findITerm $pname] getNet] ne "NULL"} { fail "net of $iname/$pname has no parasitics" }
}
if {[regexp {Found [1-9][0-9]* partially} $annotation]} { fail "partially annotated nets" }
sta::redirect_string_begin
check_setup -verbose
set setup_check [sta::redirect_string_end]
if {[string trim $setup_check] ne ""} { fail "check_setup: $setup_check" }
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
puts "figure cells $cells"
puts "figure core_area_um2 [format %.1f [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]"
"""


# ---- Equivalence of the routed netlist with the simulated one (yosys) ----------------------------
EQUIV_YS = """
read_liberty -ignore_miss_func {LIB}
read_verilog {GOLD}
rename testreg gold
read_verilog {GATE}
rename testreg gate
hierarchy -check
flatten
async2sync
opt_clean
miter -equiv -flatten -make_outputs -ignore_gold_x gold gate miter
hierarchy -top miter
sat -verify -tempinduct -prove trigger 0 -set-init-zero -seq 1 -maxsteps 12 miter
"""


def spice_to_verilog(netlist, verilog):
    """Writes the testreg subcircuit of a SPICE netlist of kit cells as a Verilog netlist."""
    pins, ports, body, inside = {}, None, [], False
    with open(os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)) as kit, open(netlist) as f:
        for line in kit.read().splitlines() + f.read().splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                pins[words[1]] = words[2:]
                inside = words[1] == "testreg"
                ports = words[2:] if inside else ports
            elif words and words[0].lower() == ".ends":
                inside = False
            elif inside and words and words[0][0] in "xX":
                body.append(words)
    if ports is None or not body:
        die(f"no testreg subcircuit in {netlist}")
    inputs = [p for p in ports if p not in OUTPUTS + ["VOUT", "GND"]]
    lines = [f"module testreg({', '.join(inputs + OUTPUTS)});",
             f"  input {', '.join(inputs)};", f"  output {', '.join(OUTPUTS)};"]
    for words in body:
        cell, nets = words[-1], words[1:-1]
        if len(pins.get(cell, [])) != len(nets):
            die(f"{netlist}: {words[0]} of {cell} does not match the kit's pins")
        conns = [f".{p}({n})" for p, n in zip(pins[cell], nets) if p not in SUPPLY_PINS]
        wires = [n for p, n in zip(pins[cell], nets) if p not in SUPPLY_PINS and n not in ports]
        lines += [f"  wire {n};" for n in wires if f"  wire {n};" not in lines]
        lines.append(f"  {cell} {words[0]} ({', '.join(conns)});")
    with open(verilog, "w") as f:
        f.write("\n".join(lines + ["endmodule", ""]))


def die(msg, log=None):
    """Stop with a diagnostic and, for a tool's failure, the end of its log."""
    print(f"flow/run.py: {msg}", file=sys.stderr)
    if log and os.path.exists(log):
        with open(log, errors="replace") as f:
            sys.stderr.write("".join(f.readlines()[-40:]))
    sys.exit(1)


def run(cmd, cwd, log, env):
    with open(log, "w") as f:
        rc = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, env=env).returncode
    if rc != 0:
        die(f"{cmd[0]} exited {rc} (log {log})", log)


def number(text, pattern, what):
    """The last match of pattern's group 1 in text, as a finite float."""
    found = re.findall(pattern, text, re.M)
    if not found:
        die(f"no {what}")
    value = float(found[-1])
    if not math.isfinite(value) or abs(value) > 1e4:
        die(f"{what} is {found[-1]}")
    return value


def main():
    for var in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(var):
            die(f"${var} is not set")
    out = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR") or "/tmp/w_flow/run"
    work = os.path.abspath(os.path.join(out, "orfs"))
    shutil.rmtree(work, ignore_errors=True)          # a stale stage would be taken as up to date
    os.makedirs(work)
    env = dict(os.environ, TMPDIR="/tmp", TERM="xterm", NUM_CORES="2")

    # ---- The stock flow, every output under work -------------------------------------------------
    make = ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "FLOW_VARIANT=base", "NUM_CORES=2"]
    run(make, work, os.path.join(work, "flow.log"), env)
    results, reports, logs = (os.path.join(work, d, STAGE) for d in ("results", "reports", "logs"))

    # ---- Routing: DRC and antenna counts, from the route step's metrics, report and log ----------
    try:
        with open(os.path.join(logs, "5_2_route.json")) as f:
            metrics = json.load(f)
        drc = int(metrics["detailedroute__route__drc_errors"])
        antenna = int(metrics["detailedroute__antenna__violating__nets"])
        with open(os.path.join(reports, "5_route_drc.rpt")) as f:
            drc_listed = len(re.findall(r"^\s*violation type:", f.read(), re.M))
        with open(os.path.join(logs, "5_2_route.log")) as f:
            route_log = f.read()
    except (OSError, KeyError, ValueError) as err:
        die(f"routing reports: {err}")
    drc_log = number(route_log, r"DRT-0199\]\s+Number of violations = (\d+)", "route log's DRC")
    ant_log = number(route_log, r"ANT-0002\] Found (\d+) net violations", "route log's antenna")
    if not drc == drc_listed == drc_log or antenna != ant_log:
        die(f"route counts disagree: DRC {drc}, {drc_listed}, {drc_log:g}; "
            f"antenna {antenna}, {ant_log:g}")

    # ---- The routed netlist against the one the whole-circuit benches simulate -------------------
    netlist = os.environ.get("SIGNOFF_NETLIST") or os.path.join(ROOT, "build", "testreg.spice")
    if not os.path.isfile(netlist):
        die(f"no netlist {netlist} (`make testreg` writes it)")
    gold, script = os.path.join(work, "simulated.v"), os.path.join(work, "equiv.ys")
    spice_to_verilog(netlist, gold)
    tt_lib = os.path.join(os.environ["PDK_ROOT"], KIT_LIB.format("tt_025C_1v80"))
    with open(script, "w") as f:
        f.write(EQUIV_YS.format(LIB=tt_lib, GOLD=gold, GATE=os.path.join(results, "6_final.v")))
    run(["yosys", "-s", script], work, os.path.join(work, "equiv.log"), env)

    # ---- Each corner alone, on the routed layout -------------------------------------------------
    figures = {}
    for corner, lib in CORNERS.items():
        lib_path = os.path.join(os.environ["PDK_ROOT"], KIT_LIB.format(lib))
        tcl = STA_TCL
        for key, path in (("LIB", lib_path), ("ODB", os.path.join(results, "6_final.odb")),
                          ("SDC", SDC), ("SPEF", os.path.join(results, "6_final.spef"))):
            if not os.path.isfile(path):
                die(f"{corner}: missing {path}")
            tcl = tcl.replace("{" + key + "}", "{" + path + "}")
        script, log = (os.path.join(work, f"sta_{corner}.{ext}") for ext in ("tcl", "log"))
        with open(script, "w") as f:
            f.write(tcl)
        run(["openroad", "-no_init", "-no_splash", "-exit", script], work, log, env)
        with open(log, errors="replace") as f:
            text = f.read()
        setup = number(text, r"^worst slack max (\S+)$", f"{corner} setup slack")
        hold = number(text, r"^worst slack min (\S+)$", f"{corner} hold slack")
        figures.update({f"setup_{corner}_ns": setup, f"hold_{corner}_ns": hold,
                        f"slack_{corner}_ns": min(setup, hold)})
        for name in ("cells", "core_area_um2"):
            figures[name] = number(text, rf"^figure {name} (\S+)$", f"{corner} {name}")

    print(f"slack_slow_ns = {figures['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {figures['slack_fast_ns']:.4f}")
    print(f"violations = {drc + antenna}")
    for name in ("setup_slow_ns", "hold_slow_ns", "setup_fast_ns", "hold_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"cells = {figures['cells']:.0f}")
    print("netlist_equivalent = 1")
    print(f"core_area_um2 = {figures['core_area_um2']:.1f}")


if __name__ == "__main__":
    main()
