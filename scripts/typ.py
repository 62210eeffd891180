#!/usr/bin/env python3
# ============================================================================
# typ.py  filter figures at the typical corner, schematic
# ============================================================================

"""Run the ac and hd3 benches at typ for the chosen codes and print a table."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
CELLS = ["cells/boglpf_gm.spice", "cells/boglpf_ring.spice", "cells/boglpf_replica.spice", "cells/boglpf_tapsel.spice", "cells/boglpf_erramp.spice",
         "cells/boglpf_raildrv.spice", "build/ctrl/boglpf_ctrl.spice",
         "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)


def run(bench, code, corner):
    folder = ROOT / "build" / "typ" / f"{bench}_{corner}_code{code}"
    command = [sys.executable, str(ROOT / "scripts" / "spicerun.py"), f"benches/{bench}.cir",
               "--corner", corner, "--param", f"code={code}", "--dir", str(folder),
               "--post", f"{sys.executable} -m boglpf_meas.post {bench}", "--cells"]
    command += [str(Path(cell.replace("$PDK_ROOT", os.environ["PDK_ROOT"]))) for cell in CELLS]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{bench} at code {code} failed:\n{result.stdout[-2000:]}{result.stderr}")
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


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

    jobs = [(bench, code) for code in codes for bench in ("ac", "hd3")]
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {job: pool.submit(run, *job, args.corner) for job in jobs}
        figures = {}
        failed = False
        for job, future in futures.items():
            try:
                figures[job] = future.result()
            except RuntimeError as error:
                print(error, file=sys.stderr)
                failed = True
    if failed:
        sys.exit(1)

    print(f"boglpf at {args.corner}, whole circuit with the loop closed, schematic")
    print(f"{'code':>4} {'f_nom MHz':>10} {'f-3dB MHz':>10} {'error %':>8} {'ripple dB':>10} "
          f"{'rej 2fc dB':>11} {'HD3 dBc':>8} {'VRAIL V':>8}  source")
    for code in codes:
        ac, hd3 = figures[("ac", code)], figures[("hd3", code)]
        print(f"{code:>4} {250 + 50 * code:>10} {ac['f3db_mhz']:>10.1f} {ac['fc_error_pct']:>8.2f} "
              f"{ac['ripple_db']:>10.2f} {ac['rejection_db']:>11.2f} {hd3['hd3_dbc']:>8.1f} "
              f"{ac['vrail_v']:>8.4f}  schematic")


if __name__ == "__main__":
    main()
