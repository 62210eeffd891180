#!/usr/bin/env python3
# ============================================================================
# model_records.py  long records of boglpf from the fitted model
# ============================================================================

"""Cutoff against temperature and TRIM, and rail settling between codes, from the model."""

import argparse
import csv
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from boglpf_meas import fit                                     # noqa: E402
from boglpf_meas.errors import MeasurementError                 # noqa: E402
from boglpf_meas.model_bench import (Runner, check_init, fit_lock, fit_model,  # noqa: E402
                                     fit_nodes, fit_subunit, run_model)
from boglpf_meas.post import nominal_cutoff                     # noqa: E402
from boglpf_meas.raw import find_plot, read_raw                 # noqa: E402
from boglpf_meas.settle import peak, settle_time                # noqa: E402

CONFIG       = ROOT / "build" / "model" / "records.toml"
POINTS       = ROOT / "build" / "model" / "records"
CUTOFF_CSV   = ROOT / "build" / "model" / "fc_temperature.csv"
TRIM_CSV     = ROOT / "build" / "model" / "fc_trim.csv"
SETTLING_CSV = ROOT / "build" / "model" / "rail_settle.csv"

CODES        = range(8)
TEMPS        = range(0, 90, 5)
TRIMS        = range(fit.TRIM_CODES)
TRIM_CODE    = 3          # the code that a receiver trims at
CORNER       = "typ"
SETTLE_BAND  = 0.01       # relative, as the start-up rows
CELLS        = ["boglpf_gm", "boglpf_ladder", "boglpf_replica", "boglpf_tapsel",
                "boglpf_erramp", "boglpf_raildrv"]

CUTOFF_FIELDS   = ["code", "temp_c", "f3db_mhz", "fc_error_pct", "gain_db", "vrail_v", "corner"]
TRIM_FIELDS     = ["trim", "code", "replica", "f3db_mhz", "fc_error_pct", "vrail_v", "corner",
                   "temp_c"]
SETTLING_FIELDS = ["code_from", "code_to", "settle_us", "rail_from_v", "rail_to_v", "peak_v",
                   "corner", "temp_c"]


# ============================================================================
# Points, run by signoff
# ============================================================================

def runner_here():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                 "SPICE_USERINIT_DIR") if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set; the point runs under signoff")
    check_init(os.environ["SPICE_USERINIT_DIR"])
    return Runner(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                  os.environ["SIGNOFF_NETLIST"], os.environ["SPICE_USERINIT_DIR"])


def point_name(kind, tag=""):
    return f"{kind}_{os.environ['SIGNOFF_CORNER']}_{float(os.environ['SIGNOFF_TEMP']):g}c{tag}.csv"


def write_rows(path, fields, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)


def cutoff_point():
    runner = runner_here()
    subunit = fit_subunit(runner)
    rows = []
    for code in CODES:
        parameters, _ = fit_model(runner, code, subunit)
        rail, (f3db, gain) = run_model(runner, parameters)
        rows.append({"corner": os.environ["SIGNOFF_CORNER"], "temp_c": os.environ["SIGNOFF_TEMP"],
                     "code": code, "f3db_mhz": f"{f3db / 1e6:.6g}",
                     "fc_error_pct": f"{100 * (f3db / nominal_cutoff(code) - 1):.6g}",
                     "gain_db": f"{gain:.6g}", "vrail_v": f"{rail:.6g}"})
    write_rows(POINTS / point_name("cutoff"), CUTOFF_FIELDS, rows)
    print(f"codes_done = {len(rows)}")


def trim_point():
    """Each TRIM code's lock is found from the sense block, so the fit is centred on it."""
    runner = runner_here()
    try:
        value = float(os.environ["SIGNOFF_TRIM"])
    except (KeyError, ValueError):
        value = math.nan
    if not value.is_integer():
        raise MeasurementError("SIGNOFF_TRIM is not set to a whole number")
    trim = int(value)
    parameters, _ = fit_model(runner, TRIM_CODE, trim=trim)
    rail, (f3db, _) = run_model(runner, parameters)
    row = {"corner": os.environ["SIGNOFF_CORNER"], "temp_c": os.environ["SIGNOFF_TEMP"],
           "trim": trim, "code": TRIM_CODE, "replica": fit.replica_subunits(trim),
           "f3db_mhz": f"{f3db / 1e6:.6g}",
           "fc_error_pct": f"{100 * (f3db / nominal_cutoff(TRIM_CODE) - 1):.6g}",
           "vrail_v": f"{rail:.6g}"}
    write_rows(POINTS / point_name("trim", f"_{trim}"), TRIM_FIELDS, [row])
    print("trims_done = 1")


def settling_point():
    runner = runner_here()
    subunit = fit_subunit(runner)
    locks = {code: fit_lock(runner, code) for code in CODES}

    # One fit about the middle of the locks serves every code, and the loop
    # gain is set at the top code, so that it falls at the others as in the
    # circuit.
    top = max(CODES)
    center = (max(locks.values()) + min(locks.values())) / 2
    g = fit.fit_polynomial(subunit["v-sweep"], subunit["g_s"], center, "g_s")
    card = fit.model_parameters(top, center, subunit, *fit_nodes(runner, top, locks[top]))
    card["aloop"] = fit.loop_gain(g, locks[top])
    taps = {code: fit.REPLICA_SUBUNITS * float(g(locks[code])) for code in CODES}

    rows = []
    for start in CODES:
        for end in CODES:
            if start == end:
                continue
            (runner.folder / "model_card.spice").write_text(
                fit.model_card(card | {"code": end, "gtap": taps[end]}))
            runner.run("settle", {"rail_start": locks[start]})
            plot = find_plot(read_raw(runner.folder / "settle.raw"), ["time", "v(vrail)"])
            time, rail = plot["time"], plot["v(vrail)"]
            settle = settle_time(time, rail, float(time[0]), band_rel=SETTLE_BAND)
            rows.append({"corner": os.environ["SIGNOFF_CORNER"], "temp_c": os.environ["SIGNOFF_TEMP"],
                         "code_from": start, "code_to": end,
                         "rail_from_v": f"{locks[start]:.6g}", "rail_to_v": f"{locks[end]:.6g}",
                         "settle_us": f"{1e6 * settle:.6g}", "peak_v": f"{peak(time, rail):.6g}"})
    write_rows(POINTS / point_name("settling"), SETTLING_FIELDS, rows)
    print(f"pairs_done = {len(rows)}")


# ============================================================================
# Records, run by make
# ============================================================================

def write_config():
    command = "build/venv/bin/python scripts/model_records.py"
    cells = ", ".join(f'"{cell}"' for cell in CELLS)
    CONFIG.parent.mkdir(parents=True, exist_ok=True)
    # The model may already be loaded by the included configuration, and an
    # included key can't be given twice.
    included = "\n".join(path.read_text() for path in (ROOT / "signoff").rglob("*.toml"))
    spice = "" if "boglpf.osdi" in included else '[spice]\nosdi = ["build/model/boglpf.osdi"]\n\n'
    CONFIG.write_text(f"""# Written by scripts/model_records.py, the model records of make model-records
include = ["signoff/boglpf.toml"]
name    = "model-records"

{spice}[[bench]]
name    = "cutoff"
command = "{command} cutoff"
cell    = [{cells}]
minutes = 30

[[bench]]
name    = "fc_trim"
command = "{command} trim"
cell    = [{cells}]
minutes = 30

[[bench]]
name    = "settling"
command = "{command} settling"
cell    = [{cells}]
minutes = 30
""")


def gather(pattern, fields, path):
    rows = []
    for part in POINTS.glob(pattern):
        with open(part, newline="") as stream:
            rows += list(csv.DictReader(stream))
    rows.sort(key=lambda row: [float(row[field]) for field in fields[:2]])
    write_rows(path, fields, rows)
    return len(rows)


def records(jobs):
    write_config()
    for old in POINTS.glob("*.csv"):
        old.unlink()
    temps = ",".join(str(temp) for temp in TEMPS)
    runs = [["signoff", "sim", str(CONFIG.relative_to(ROOT)), "cutoff", "--corner", CORNER,
             "--at", f"temp={temps}", "-j", str(jobs)],
            ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "fc_trim", "--corner", CORNER,
             "--at", "trim=" + ",".join(str(trim) for trim in TRIMS), "-j", str(jobs)],
            ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "settling", "--corner", CORNER,
             "-j", "1"]]
    status = 0
    for command in runs:
        print(" ".join(command), flush=True)
        status |= subprocess.run(command, cwd=ROOT).returncode

    cutoff = gather("cutoff_*.csv", CUTOFF_FIELDS, CUTOFF_CSV)
    trims = gather("trim_*.csv", TRIM_FIELDS, TRIM_CSV)
    settling = gather("settling_*.csv", SETTLING_FIELDS, SETTLING_CSV)
    wanted = (len(TEMPS) * len(CODES), len(TRIMS), len(CODES) * (len(CODES) - 1))
    print(f"{CUTOFF_CSV.relative_to(ROOT)}: {cutoff} of {wanted[0]} rows")
    print(f"{TRIM_CSV.relative_to(ROOT)}: {trims} of {wanted[1]} rows")
    print(f"{SETTLING_CSV.relative_to(ROOT)}: {settling} of {wanted[2]} rows")
    return 1 if status or (cutoff, trims, settling) != wanted else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Records of boglpf from the fitted model.")
    parser.add_argument("point", nargs="?", choices=["cutoff", "trim", "settling"],
                        help="one point, as signoff runs it; without it, every record")
    parser.add_argument("--jobs", type=int, default=3)
    options = parser.parse_args(argv)

    try:
        if options.point == "cutoff":
            cutoff_point()
        elif options.point == "trim":
            trim_point()
        elif options.point == "settling":
            settling_point()
        else:
            return records(options.jobs)
    except MeasurementError as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
