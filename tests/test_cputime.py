# ==================================================================================================
# test_cputime.py -- the CPU summary against made-up sign-off folders
# ==================================================================================================
"""benches/cputime.py on run folders written here: sums and longest in both orders, 'no record' never
as 0, stale runs left out, and a garbled record or a missing folder failing."""
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import cputime  # noqa: E402


def run(root, conf, bench, name, log, text, mtime=None):
    d = root / conf / "spec" / bench / name
    d.mkdir(parents=True)
    p = d / log
    p.write_text(text)
    if mtime is not None:
        os.utime(p, (mtime, mtime))
    return d


@pytest.mark.parametrize("order", [(12.5, 300.0), (300.0, 12.5)])
def test_sum_and_longest_both_orders(tmp_path, order):
    run(tmp_path, "boarec", "sense", "tt", "run.log", "err_mv = 0.4\ncpu_s: %g\n" % order[0])
    run(tmp_path, "boarec", "sense", "ss_cold", "run.log", "cpu_s: %g\n" % order[1])
    s = cputime.summarise(cputime.bench_runs(tmp_path / "boarec" / "spec")["sense"])
    assert s["n"] == 2 and s["missing"] == 0
    assert s["cpu"] == pytest.approx(312.5)
    assert s["longest"] == ("tt" if order[0] > order[1] else "ss_cold", 300.0)


def test_no_record_is_not_zero(tmp_path, capsys):
    run(tmp_path, "boarec", "logic", "tt", "command.log", "logic_failures = 0\n")
    run(tmp_path, "boarec", "model", "tt", "command.log", "agree_mv = 7.5\ncpu_s: 400.0\n")
    run(tmp_path, "boarec", "model", "ff_hot", "command.log", "rail_min_v = 0.06\n")
    assert cputime.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    logic = [l for l in out.splitlines() if " logic " in l][0]
    model = [l for l in out.splitlines() if " model " in l][0]
    assert "no record" in logic and " 0.0 s" not in logic
    assert "400.0 s" in model and "1 run(s) no record" in model


def test_stale_runs_left_out(tmp_path, capsys):
    run(tmp_path, "boarec", "pins", "tt", "run.log", "cpu_s: 3.0\n", mtime=1000.0)
    run(tmp_path, "boarec", "pins", "ss_cold", "run.log", "cpu_s: 4.0\n", mtime=5000.0)
    assert cputime.main([str(tmp_path), "--since", "2000"]) == 0
    out = capsys.readouterr().out
    assert "4.0 s" in out and "1 stale run(s) left out" in out and "7.0 s" not in out


def test_garbled_record_and_missing_folder_fail(tmp_path):
    run(tmp_path, "boarec", "pins", "tt", "run.log", "cpu_s: 3.x\n")
    assert cputime.main([str(tmp_path)]) == 1
    assert cputime.main([str(tmp_path / "nothing")]) == 1
