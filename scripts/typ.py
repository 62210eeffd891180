#!/usr/bin/env python3
# ============================================================================
# typ.py  filter figures at the typical corner
# ============================================================================

"""Run the ac and hd3 benches at typ through signoff sim and print one line a code."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from boglpf_meas.errors import MeasurementError  # noqa: E402
from boglpf_meas.views import block_views, views_tag  # noqa: E402

CONFIG = "signoff/boglpf.toml"
WHERE  = re.compile(r"^(?P<corner>\w+) code=(?P<code>\d+)(?:\.0)?$")


def nominal_mhz(code):
    return 250 + 50 * code


def simulate(bench, codes, corner, jobs):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "--at", "code=" + ",".join(str(code) for code in codes), "-j", str(jobs)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"typ: {' '.join(command)} failed\n{result.stdout[-3000:]}{result.stderr}")

    spec = ROOT / "build" / "signoff" / f"{Path(CONFIG).stem}.sim.{bench}" / "spec"
    values = spec / "values.csv"
    if not values.is_file():
        sys.exit(f"typ: {values} was not written")
    table = {}
    with open(values, newline="") as handle:
        for record in csv.DictReader(handle):
            match = WHERE.match(record["where"])
            if not match or match["corner"] != corner:
                sys.exit(f"typ: unexpected run '{record['where']}' in {values}")
            code = int(match["code"])
            table[(record["row"], code)] = (float(record["value"]),
                                            run_views(spec / bench, corner, code))
    return table


def run_views(bench_dir, corner, code):
    """The blocks' views in one run, read from the cells that it simulated.

    signoff labels a run with any schematic block "schematic", so the tag is
    taken from the run folder instead.
    """
    runs = sorted(bench_dir.glob(f"{corner}_code_{code}.*"))
    if len(runs) != 1:
        sys.exit(f"typ: expected one run folder for {corner} code {code} in {bench_dir}, "
                 f"found {len(runs)}")
    try:
        return block_views(runs[0] / "cells.spice")
    except MeasurementError as error:
        sys.exit(f"typ: {error}")


def figure(table, row, code):
    if (row, code) not in table:
        sys.exit(f"typ: row {row} has no value at code {code}")
    return table[(row, code)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", default="all")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args()

    if args.code == "all":
        codes = list(range(8))
    elif args.code.isdigit() and 0 <= int(args.code) <= 7:
        codes = [int(args.code)]
    else:
        sys.exit(f"typ: CODE must be 0 to 7, not '{args.code}'")

    ac = simulate("ac", codes, args.corner, args.jobs)
    hd3 = simulate("hd3", codes, args.corner, args.jobs)

    print(f"boglpf at {args.corner}, whole circuit with the loop closed")
    print(f"{'code':>4} {'f_nom MHz':>10} {'f-3dB MHz':>10} {'error %':>8} {'ripple dB':>10} "
          f"{'rej 2fc dB':>11} {'HD3 dBc':>8} {'VRAIL V':>8}  netlist")
    for code in codes:
        error, ac_views = figure(ac, "fc_error", code)
        sources = {views_tag(ac_views), views_tag(figure(hd3, "hd3", code)[1])}
        print(f"{code:>4} {nominal_mhz(code):>10} {nominal_mhz(code) * (1 + error / 100):>10.1f} "
              f"{error:>8.2f} {figure(ac, 'ripple', code)[0]:>10.2f} "
              f"{figure(ac, 'rejection', code)[0]:>11.2f} {figure(hd3, 'hd3', code)[0]:>8.1f} "
              f"{figure(ac, 'rail_level', code)[0]:>8.4f}  {'/'.join(sorted(sources))}")


if __name__ == "__main__":
    main()
