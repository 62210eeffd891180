# ============================================================================
# test_logic_output.py  logic bench output reading
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "logic_bench.py"

specification = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic_bench)

RESET_CHECKS = logic_bench.BENCHES["boglpf_ctrl_reset_tb"]


def read_case(name):
    return (CASES / name).read_text()


# ============================================================================
# Known outputs
# ============================================================================

def test_clean_run():
    failures, fail_lines = logic_bench.read_output(read_case("logic_reset_pass.log"), "reset", RESET_CHECKS)

    assert failures == 0
    assert fail_lines == []


def test_unknown_outputs_are_counted():
    failures, fail_lines = logic_bench.read_output(read_case("logic_reset_unknown.log"), "reset", RESET_CHECKS)

    assert failures == 38
    assert len(fail_lines) == 38
    assert fail_lines[0] == "FAIL enable low: en_buf is x"
    assert fail_lines[-1].startswith("FAIL trim 31: 1 outputs unknown")


# ============================================================================
# Missing and garbled outputs
# ============================================================================

@pytest.mark.parametrize("text", ["RESULT checks", "$finish called"])
def test_missing_line_is_refused(text):
    lines = [line for line in read_case("logic_reset_pass.log").splitlines() if text not in line]

    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_output("\n".join(lines), "reset", RESET_CHECKS)


def test_short_run_is_refused():
    text = read_case("logic_reset_pass.log").replace("checks 43", "checks 42")

    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_output(text, "reset", RESET_CHECKS)


def test_unexpected_line_is_refused():
    text = "ERROR: tests/logic/boglpf_ctrl_reset_tb.sv:40: bad index\n" + read_case("logic_reset_pass.log")

    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_output(text, "reset", RESET_CHECKS)


def test_failures_without_fail_lines_are_refused():
    text = read_case("logic_reset_pass.log").replace("failures 0", "failures 3")

    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_output(text, "reset", RESET_CHECKS)


def test_two_result_lines_are_refused():
    text = read_case("logic_reset_pass.log") + "RESULT checks 43 failures 0\n"

    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_output(text, "reset", RESET_CHECKS)
