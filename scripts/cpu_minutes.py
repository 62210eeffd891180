#!/usr/bin/env python3
# ============================================================================
# cpu_minutes.py  CPU time of each configuration and bench
# ============================================================================

"""Print the CPU-minutes of every signoff run and bench that make check made.

Each simulation appends its own user time in seconds to cpu_seconds in its
run folder. Each configuration's whole run, DRC, LVS, extraction and post
scripts included, is timed by GNU time into build/signoff-logs/NAME.time.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class TimeError(Exception):
    """A time record that is missing or can't be read."""


def read_seconds(path):
    """The seconds of every line of one cpu_seconds file."""
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            value = float(line)
        except ValueError:
            raise TimeError(f"{path}:{number}: '{line}' is not a number of seconds") from None
        if value < 0:
            raise TimeError(f"{path}:{number}: negative time {value}")
        values.append(value)
    if not values:
        raise TimeError(f"{path} is empty")
    return values


def bench_of(run_root, path):
    """Name the bench of a cpu_seconds file by its folder under the run root.

    A run of a bench sits in spec/BENCH/CASE; anything else, a planted
    fault's copy for one, is named by the folders above its spec folder.
    """
    parts = path.relative_to(run_root).parts[:-1]
    if "spec" not in parts:
        return "/".join(parts[:-1]) or "(top)"
    at = len(parts) - 1 - parts[::-1].index("spec")
    if at + 1 >= len(parts):
        raise TimeError(f"{path} is not inside a bench's folder")
    where = "/".join(parts[:at])
    bench = parts[at + 1]
    return f"{where}/{bench}" if where else bench


def bench_seconds(run_root):
    """Seconds and simulation count for each bench under one run folder."""
    totals = defaultdict(lambda: [0.0, 0])
    for path in sorted(run_root.rglob("cpu_seconds")):
        values = read_seconds(path)
        entry = totals[bench_of(run_root, path)]
        entry[0] += sum(values)
        entry[1] += len(values)
    return dict(totals)


def whole_run_seconds(time_file):
    """User plus system seconds that GNU time wrote as '%U %S'."""
    if not time_file.is_file():
        raise TimeError(f"{time_file} is missing")
    lines = [line for line in time_file.read_text().splitlines() if line.strip()]
    if not lines:
        raise TimeError(f"{time_file} is empty")
    fields = lines[-1].split()
    try:
        user, system = (float(field) for field in fields)
    except ValueError:
        raise TimeError(f"{time_file}: '{lines[-1]}' is not '<user> <system>'") from None
    return user + system


def report(configs, signoff_dir, logs_dir, budget):
    lines = ["CPU-minutes of make check", "",
             f"{'configuration':<14} {'bench':<34} {'runs':>5} {'CPU-min':>8}"]
    simulated_total = 0.0
    whole_total = 0.0
    for config in configs:
        run_root = signoff_dir / config
        if not run_root.is_dir():
            raise TimeError(f"{run_root} is missing: signoff run {config} did not run")
        benches = bench_seconds(run_root)
        simulated = sum(seconds for seconds, _ in benches.values())
        for bench, (seconds, runs) in sorted(benches.items(), key=lambda item: -item[1][0]):
            lines.append(f"{config:<14} {bench:<34} {runs:>5} {seconds / 60:>8.1f}")
        whole = whole_run_seconds(logs_dir / f"{config}.time")
        lines.append(f"{config:<14} {'simulations':<34} {'':>5} {simulated / 60:>8.1f}")
        lines.append(f"{config:<14} {'whole run':<34} {'':>5} {whole / 60:>8.1f}")
        lines.append("")
        simulated_total += simulated
        whole_total += whole
    lines.append(f"{'total':<14} {'simulations':<34} {'':>5} {simulated_total / 60:>8.1f}")
    lines.append(f"{'total':<14} {'whole runs':<34} {'':>5} {whole_total / 60:>8.1f}")
    if budget is not None:
        verdict = "within" if whole_total / 60 <= budget else "over"
        lines.append(f"whole runs {whole_total / 60:.1f} CPU-minutes, {verdict} the budget "
                     f"of {budget:g}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("configs", nargs="+", help="configuration names, such as boglpf")
    parser.add_argument("--signoff-dir", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--logs-dir", type=Path, default=ROOT / "build" / "signoff-logs")
    parser.add_argument("--budget", type=float, help="CPU-minutes allowed for the whole runs")
    args = parser.parse_args()
    try:
        print(report(args.configs, args.signoff_dir, args.logs_dir, args.budget))
    except TimeError as error:
        sys.exit(f"cpu_minutes: {error}")


if __name__ == "__main__":
    main()
