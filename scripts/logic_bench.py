#!/usr/bin/env python3
# ============================================================================
# logic_bench.py  Icarus testbenches of boglpf_ctrl
# ============================================================================

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT       = Path(__file__).resolve().parent.parent
BENCH_DIR  = ROOT / "tests" / "logic"
RTL        = ROOT / "rtl" / "boglpf_ctrl.sv"
GATES      = ROOT / "build" / "ctrl" / "boglpf_ctrl.v"
CELL_MODEL = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")

# Checks each testbench must report, so that a loop cut short is caught.
BENCHES = {
    "boglpf_ctrl_tb":       184320,
    "boglpf_ctrl_reset_tb": 43,
}

SHOWN_FAILURES = 8

RESULT_LINE = re.compile(r"^RESULT checks (\d+) failures (\d+)$")
FAIL_LINE   = re.compile(r"^FAIL ")
FINISH_LINE = re.compile(r"^\S+\.sv:\d+: \$finish called at \d+ \(\S+\)$")


class BenchError(Exception):
    pass


# ============================================================================
# Sources
# ============================================================================

def design_views():
    """Source lists of the RTL and of the Yosys gate netlist with the kit's cells."""
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    cells = Path(os.environ["PDK_ROOT"]) / CELL_MODEL
    gate_sources = [GATES, cells / "sg13g2_stdcell.v", cells / "sg13g2_udp.v"]

    for path in [RTL] + gate_sources:
        if not path.is_file():
            raise BenchError(f"{path} is missing (make ctrl builds the gate netlist)")
    return {"rtl": [RTL], "gates": gate_sources}


# ============================================================================
# Output
# ============================================================================

def read_output(text, bench, expected_checks):
    """Failures that one run reports, after checking every line it printed."""
    results = []
    fail_lines = []
    finished = False

    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = RESULT_LINE.match(line)
        if match:
            results.append((int(match.group(1)), int(match.group(2))))
        elif FAIL_LINE.match(line):
            fail_lines.append(line)
        elif FINISH_LINE.match(line):
            finished = True
        else:
            raise BenchError(f"{bench}: unexpected line: {line}")

    if len(results) != 1:
        raise BenchError(f"{bench}: {len(results)} result lines, expected one")
    if not finished:
        raise BenchError(f"{bench}: the simulation did not reach $finish")

    checks, failures = results[0]
    if checks != expected_checks:
        raise BenchError(f"{bench}: {checks} checks ran, expected {expected_checks}")
    if failures < len(fail_lines) or (failures > 0 and not fail_lines):
        raise BenchError(f"{bench}: {failures} failures reported against {len(fail_lines)} FAIL lines")
    return failures, fail_lines


# ============================================================================
# Runs
# ============================================================================

def run_bench(view, sources, bench, work):
    """Compile and run one testbench on one view, and return its failures."""
    image = work / f"{view}_{bench}.vvp"
    compile_log = work / f"{view}_{bench}.compile.log"
    run_log = work / f"{view}_{bench}.log"

    command = ["iverilog", "-g2012", "-I", str(BENCH_DIR), "-s", bench, "-o", str(image),
               str(BENCH_DIR / f"{bench}.sv")] + [str(path) for path in sources]
    compiled = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    compile_log.write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{view} {bench}: iverilog failed, see {compile_log}")

    ran = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True)
    run_log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{view} {bench}: vvp failed, see {run_log}")

    failures, fail_lines = read_output(ran.stdout + ran.stderr, f"{view} {bench}", BENCHES[bench])
    for line in fail_lines[:SHOWN_FAILURES]:
        print(f"{view} {bench}: {line}", file=sys.stderr)
    print(f"{view} {bench}: {BENCHES[bench]} checks, {failures} failed", file=sys.stderr)
    return failures


def record_cpu_time():
    """Append the children's user seconds to cpu_seconds, which make check sums."""
    if os.environ.get("SIGNOFF_DIR"):
        with open(Path(os.environ["SIGNOFF_DIR"]) / "cpu_seconds", "a") as stream:
            stream.write(f"{resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.2f}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    options = parser.parse_args()

    try:
        options.work.mkdir(parents=True, exist_ok=True)
        failures = 0
        for view, sources in design_views().items():
            for bench in BENCHES:
                failures += run_bench(view, sources, bench, options.work)
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    record_cpu_time()
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
