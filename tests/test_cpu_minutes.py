# ============================================================================
# test_cpu_minutes.py  CPU time report of make check
# ============================================================================

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cpu_run"

specification = importlib.util.spec_from_file_location("cpu_minutes",
                                                       ROOT / "scripts" / "cpu_minutes.py")
cpu_minutes = importlib.util.module_from_spec(specification)
specification.loader.exec_module(cpu_minutes)


def test_bench_sums_and_counts():
    benches = cpu_minutes.bench_seconds(CASES / "signoff" / "boglpf")
    assert benches == {"ac": [72.0, 2], "hd3": [120.0, 1], "model": [60.0, 2]}


def test_report_lists_largest_bench_first_and_totals():
    text = cpu_minutes.report(["boglpf"], CASES / "signoff", CASES / "logs", 5)
    rows = [line.split()[1] for line in text.splitlines() if line.startswith("boglpf")]
    assert rows[:3] == ["hd3", "ac", "model"]
    assert "simulations" in text and "4.2" in text
    assert "whole runs 6.0 CPU-minutes, over the budget of 5" in text
    assert "within the budget of 6" in cpu_minutes.report(["boglpf"], CASES / "signoff",
                                                          CASES / "logs", 6)


def test_fault_copy_is_named_by_its_folders(tmp_path):
    run = tmp_path / "boglpf" / "faults" / "miller_tenth" / "spec" / "loop" / "typ_code_0.0"
    run.mkdir(parents=True)
    (run / "cpu_seconds").write_text("12.5\n")
    assert cpu_minutes.bench_seconds(tmp_path / "boglpf") == {"faults/miller_tenth/loop": [12.5, 1]}


def test_garbled_line_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "run")
    (tmp_path / "run" / "signoff" / "boglpf" / "spec" / "ac" / "typ_code_0.0"
     / "cpu_seconds").write_text("30.0\nnan seconds\n")
    with pytest.raises(cpu_minutes.TimeError, match="is not a number"):
        cpu_minutes.bench_seconds(tmp_path / "run" / "signoff" / "boglpf")


def test_missing_time_file_and_run_fail(tmp_path):
    with pytest.raises(cpu_minutes.TimeError, match="boglpf.time is missing"):
        cpu_minutes.report(["boglpf"], CASES / "signoff", tmp_path, None)
    with pytest.raises(cpu_minutes.TimeError, match="did not run"):
        cpu_minutes.report(["crossings"], CASES / "signoff", CASES / "logs", None)


def test_garbled_time_file_fails(tmp_path):
    (tmp_path / "boglpf.time").write_text("Command exited with non-zero status 1\n12.0\n")
    with pytest.raises(cpu_minutes.TimeError, match="is not"):
        cpu_minutes.whole_run_seconds(tmp_path / "boglpf.time")
