# ==================================================================================================
# test_logic -- logic bench: clean, planted fault, broken benches
# ==================================================================================================
"""Cases of the logic bench (benches/logic.py): the clean RTL gives no failure, the planted FORCE fault
gives failures, and a bench that is garbled, missing, stops short or miscounts makes the script exit
non-zero with no figure. Each case runs on a copy of the files the bench reads, in pytest's tmp_path."""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCH = os.path.join("tests", "faults", "force_gating_inverted.patch")
FILES = [os.path.join("benches", "logic.py"), os.path.join("rtl", "testreg.sv"), PATCH,
         os.path.join("build", "testreg.spice")]


def copy_project(dst):
    for rel in FILES:
        src = os.path.join(ROOT, rel)
        if os.path.isfile(src):
            os.makedirs(os.path.dirname(os.path.join(dst, rel)), exist_ok=True)
            shutil.copy(src, os.path.join(dst, rel))
    shutil.copytree(os.path.join(ROOT, "benches", "logic"), os.path.join(dst, "benches", "logic"))
    return str(dst)


def run(root):
    env = {k: v for k, v in os.environ.items() if k not in ("SIGNOFF_DIR", "SIGNOFF_NETLIST")}
    return subprocess.run([sys.executable, os.path.join("benches", "logic.py")], cwd=root, env=env,
                          capture_output=True, text=True)


def figures(stdout):
    return {m.group(1): int(m.group(2)) for m in re.finditer(r"^(\w+) = (\d+)$", stdout, re.M)}


def test_clean_rtl_has_no_failure(tmp_path):
    r = run(copy_project(tmp_path))
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["failures"] == 0
    assert f["checks"] >= 75000


def test_planted_force_fault_fails(tmp_path):
    root = copy_project(tmp_path)
    with open(os.path.join(root, PATCH)) as p:
        subprocess.run(["patch", "-p1"], cwd=root, stdin=p, check=True, capture_output=True)
    r = run(root)
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["failures"] > 0


def broken(tmp_path, text):
    root = copy_project(tmp_path)
    path = os.path.join(root, "benches", "logic", "testreg_tb.sv")
    if text is None:
        os.remove(path)
    else:
        with open(path, "w") as f:
            f.write(text)
    r = run(root)
    assert r.returncode != 0
    assert "failures" not in figures(r.stdout)


def test_garbled_bench_exits_nonzero(tmp_path):
    broken(tmp_path, "module testreg_tb; this is not verilog endmodule\n")


def test_missing_bench_exits_nonzero(tmp_path):
    broken(tmp_path, None)


def test_bench_with_too_few_checks_exits_nonzero(tmp_path):
    broken(tmp_path, 'module testreg_tb; initial begin'
                     ' $display("LOGIC bench=testreg_tb failures=0 checks=3"); $finish; end endmodule\n')


def test_bench_without_final_line_exits_nonzero(tmp_path):
    broken(tmp_path, "module testreg_tb; initial $finish; endmodule\n")


def test_bench_that_miscounts_exits_nonzero(tmp_path):
    broken(tmp_path, 'module testreg_tb; initial begin $display("FAIL one");'
                     ' $display("LOGIC bench=testreg_tb failures=0 checks=50000");'
                     ' $finish; end endmodule\n')
