#!/usr/bin/env python3
# ============================================================================
# spicerun.py  run one ngspice deck at one corner
# ============================================================================

"""Write the corner header, run ngspice in its own folder, then the post script."""

import argparse
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "boglpf.limits.toml"
KIT    = "ihp-sg13g2"

# ----------------------------------------------------------------------------
# Corners of the locked limits, plus the crossings run outside CI
# ----------------------------------------------------------------------------

CROSSINGS = {
    "ff_bcs_cold":  {"process": "ff", "vdd": 3.63, "temp": 0,  "res": "bcs", "cap": "bcs", "dvdd": 1.32},
    "ss_wcs_hot":   {"process": "ss", "vdd": 2.97, "temp": 85, "res": "wcs", "cap": "wcs", "dvdd": 1.08},
    "fast_hot_low": {"process": "ff", "vdd": 2.97, "temp": 85, "res": "bcs", "cap": "bcs", "dvdd": 1.08},
    "ss_bcs_cold":  {"process": "ss", "vdd": 2.97, "temp": 0,  "res": "bcs", "cap": "bcs", "dvdd": 1.08},
    "ff_wcs_hot":   {"process": "ff", "vdd": 3.63, "temp": 85, "res": "wcs", "cap": "wcs", "dvdd": 1.32},
    "ff_wcs_cold":  {"process": "ff", "vdd": 3.63, "temp": 0,  "res": "wcs", "cap": "wcs", "dvdd": 1.32},
    "ss_bcs_hot":   {"process": "ss", "vdd": 2.97, "temp": 85, "res": "bcs", "cap": "bcs", "dvdd": 1.08},
}


def corners():
    table = {}
    with open(LIMITS, "rb") as handle:
        for corner in tomllib.load(handle)["corner"]:
            table[corner["name"]] = {
                "process": corner["process"],
                "vdd":     corner["vdd"],
                "temp":    corner["temp"],
                "res":     corner.get("res", "typ"),
                "cap":     corner.get("cap", "typ"),
                "dvdd":    corner["params"]["dvdd"],
            }
    table.update(CROSSINGS)
    return table


def header(corner, params, seed):
    mismatch = "_mismatch" if seed else ""
    models = f"$PDK_ROOT/{KIT}/libs.tech/ngspice/models"
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}{mismatch}",
        f".lib {models}/cornerMOShv.lib mos_{corner['process']}{mismatch}",
        f".lib {models}/cornerRES.lib res_{corner['res']}{mismatch}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}{mismatch}",
        f".lib {models}/cornerDIO.lib dio_{corner['process']}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']} dvdd={corner['dvdd']}",
    ]
    if seed:
        lines.append(f".option seed={seed}")
    lines += [f".param {name}={value}" for name, value in params.items()]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    parser.add_argument("--seed", type=int, default=0, help="mismatch sample, 0 for none")
    parser.add_argument("--cells", nargs="*", default=[])
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--post", help="post script, run in the project root")
    args = parser.parse_args()

    table = corners()
    if args.corner not in table:
        sys.exit(f"spicerun: unknown corner '{args.corner}' (known: {', '.join(table)})")
    corner = table[args.corner]
    params = dict(item.split("=", 1) for item in args.param)

    run = Path(args.dir).resolve()
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech/ngspice/.spiceinit", run)

    deck = Path(args.deck).read_text().replace("$ROOT", str(ROOT)).splitlines()
    lines = [deck[0]] + header(corner, params, args.seed)
    lines += [f".include {(ROOT / cell).resolve()}" for cell in args.cells]
    lines += deck[1:]
    (run / "run.cir").write_text("\n".join(lines) + "\n")

    env = dict(os.environ, PDK=KIT, ROOT=str(ROOT))
    with open(run / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.cir"], cwd=run, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (run / "run.log").read_text()
    failed = result.returncode != 0 or "Error" in text or "error:" in text.lower()
    if failed:
        sys.stdout.write(text[-3000:])
        sys.exit(f"spicerun: ngspice failed in {run}")
    sys.stdout.write(text)

    if args.post:
        env.update(SIGNOFF_DIR=str(run), SIGNOFF_CORNER=args.corner,
                   SIGNOFF_VDD=str(corner["vdd"]), SIGNOFF_TEMP=str(corner["temp"]),
                   SIGNOFF_PROCESS=corner["process"], SIGNOFF_SEED=str(args.seed),
                   SIGNOFF_DVDD=str(corner["dvdd"]))
        env.update({f"SIGNOFF_{name.upper()}": value for name, value in params.items()})
        post = subprocess.run(args.post.split(), cwd=ROOT, env=env)
        if post.returncode != 0:
            sys.exit(f"spicerun: post script failed for {run}")


if __name__ == "__main__":
    main()
