#!/usr/bin/env python3
# ============================================================================
# corners_toml.py  write the every-corner sweep configuration
# ============================================================================

"""Write the configuration of make corners, every corner combination of the ranges."""

import argparse
import itertools
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PROCESSES = ["ss", "tt", "ff"]
PASSIVES  = ["wcs", "typ", "bcs"]
TEMPS     = [0, 85]
SUPPLIES  = [(2.97, 1.08), (3.63, 1.32)]

# the crossings of signoff/crossings.toml, by this sweep's names
CROSSINGS = ["ss_wcs_85c_2v97", "ff_bcs_0c_3v63", "ff_bcs_85c_2v97", "ss_bcs_85c_2v97",
             "ff_wcs_0c_3v63"]


def corner_name(process, passive, temp, vdd):
    return f"{process}_{passive}_{temp}c_{str(vdd).replace('.', 'v')}"


def corner_block(process, passive, temp, vdd, dvdd):
    lines = ["[[corner]]",
             f'name    = "{corner_name(process, passive, temp, vdd)}"',
             f'process = "{process}"',
             f"vdd     = {vdd}",
             f"temp    = {temp}"]
    if passive != "typ":
        lines += [f'res     = "{passive}"', f'cap     = "{passive}"', f'hbt     = "{passive}"']
    lines.append(f"params  = {{dvdd = {dvdd}}}")
    return "\n".join(lines)


def row(name, figure, limit, unit, codes, corners, about):
    lines = ["[[spec]]",
             f'name    = "{name}"',
             f'figure  = "{figure}"',
             limit,
             f'unit    = "{unit}"']
    if codes is not None:
        lines.append(f"at      = {{code = [{', '.join(str(code) for code in codes)}]}}")
    if corners is not None:
        lines += ["corners = [" + ", ".join(f'"{corner}"' for corner in corners) + "]",
                  'reason  = "the shortest bench of each block runs at the crossings only"']
    lines.append(f'about   = "{about}"')
    return "\n".join(lines)


def configuration():
    blocks = ["# Written by scripts/corners_toml.py for make corners. Do not edit.",
              'include = "signoff/common/benches.toml"',
              "",
              'kind = "models"',
              'kit  = "ihp-sg13g2"',
              "",
              "[models]",
              'no_liberty = "an analog filter has no timing arcs; this sweep holds the whole '
              'circuit to the locked limits at every corner combination"',
              ""]
    for process, passive, temp, (vdd, dvdd) in itertools.product(PROCESSES, PASSIVES, TEMPS,
                                                                 SUPPLIES):
        blocks += [corner_block(process, passive, temp, vdd, dvdd), ""]

        rows = [
        ("fc_error",     "ac.fc_error_pct",     "min     = -20\nmax     = 20", "%",   [0, 7], None,
         "f-3dB against the code's nominal cutoff"),
        ("ripple",       "ac.ripple_db",        "max     = 2",   "dB",  [0, 7], None,
         "passband ripple"),
        ("rejection",    "ac.rejection_db",     "min     = 18",  "dB",  [0, 7], None,
         "gain at 1 MHz minus gain at twice the nominal cutoff"),
        ("rail_level",   "ac.vrail_v",          "max     = 1.3", "V",   [0, 7], None,
         "locked rail"),
        ("rail_peak",    "startup.rail_peak_v", "max     = 1.3", "V",   [1, 7], CROSSINGS,
         "rail peak over start-up and the step to the other end code"),
        ("rail_settle",  "startup.settle_us",   "max     = 2",   "us",  [1, 7], CROSSINGS,
         "rail settling from enable"),
        ("hd3",          "hd3.hd3_dbc",         "max     = -35", "dBc", [0, 7], CROSSINGS,
         "third harmonic for a 300 mVppd input at fc/5"),
        ("loop_pm",      "loop.pm_deg",         "min     = 50",  "deg", [0, 7], CROSSINGS,
         "replica loop phase margin"),
        ("cm_settle",    "cm.settle_ns",        "max     = 20",  "ns",  [7],    CROSSINGS,
         "output common-mode settling after a 100 mV input step"),
        ("trim_error",   "trim.trimmed_error_pct", "min     = -3\nmax     = 3", "%", None, CROSSINGS,
         "worst f-3dB error over codes 0 to 7 after one TRIM search at code 3"),
        ("trim_rail",    "trim.rail_max_v",     "max     = 1.3", "V",   None,   CROSSINGS,
         "highest locked rail over codes 0 to 7 at the TRIM code found"),
    ]
    for entry in rows:
        blocks += [row(*entry), ""]
    return "\n".join(blocks)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(configuration())
    return 0


if __name__ == "__main__":
    sys.exit(main())
