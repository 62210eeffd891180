#!/usr/bin/env python3
# ============================================================================
# review.py  design review runs outside CI
# ============================================================================

"""Run the benches that cover the design review findings and print their figures."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
STDCELL = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEAVES  = ["cells/boglpf_gm.spice", "cells/boglpf_ring.spice"]
LOOP    = LEAVES + ["cells/boglpf_replica.spice", "cells/boglpf_tapsel.spice",
                    "build/ctrl/boglpf_ctrl.spice", STDCELL]
WHOLE   = LOOP + ["cells/boglpf_erramp.spice", "cells/boglpf_raildrv.spice"]
CORNERS   = ["typ", "slow_cold", "fast_hot"]
CROSSINGS = ["ss_wcs_hot", "ff_bcs_cold"]

# The rail window: least overdrive at slow_cold and at ff with wcs passives at
# 0 C, highest rail at fast_hot and at ss with bcs passives at 85 C.
WINDOW    = ["slow_cold", "ff_wcs_cold", "fast_hot", "ss_bcs_hot"]
SEEDS     = range(1, 11)
FIGURE  = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)(?:\s+at=\s*\S+)?\s*$", re.M)

# ----------------------------------------------------------------------------
# Fault cases of the start-up, all at fast_hot and code 7
# ----------------------------------------------------------------------------
STARTUP_CASES = {
    "iref_missing": {"i_ref": "0",   "t_iref": "0",    "t_en": "0.2u", "ramp": "0",   "tstop": "3u"},
    "iref_late":    {"i_ref": "20u", "t_iref": "1.2u", "t_en": "0.2u", "ramp": "0",   "tstop": "5u"},
    "vdd_ramp":     {"i_ref": "20u", "t_iref": "0",    "t_en": "0",    "ramp": "10u", "tstop": "14u"},
}
STARTUP_STEADY = {"code_to": 7, "t_code": "1"}

# ----------------------------------------------------------------------------
# Start-up at code 1 and a step from code 7 to code 1, at every corner
# ----------------------------------------------------------------------------
CODE_ONE_CASES = {
    "start_code1":   {"code": 1, "code_to": 1, "t_code": "1"},
    "step_7_to_1":   {"code": 7, "code_to": 1, "t_code": "3u"},
}
CODE_ONE_COMMON = {"i_ref": "20u", "t_iref": "0", "t_en": "0.2u", "ramp": "0", "tstop": "6u"}


def table(title, columns, rows):
    """Print a titled table; columns are (heading, format) pairs."""
    print(f"\n{title}")
    widths = [max(len(heading), 8) for heading, _ in columns]
    print("  ".join(f"{heading:>{width}}" for (heading, _), width in zip(columns, widths)))
    for row in rows:
        print("  ".join(f"{value:>{width}{form}}"
                        for value, (_, form), width in zip(row, columns, widths)))


def run(name, deck, corner, cells, params, seed=0, post=None):
    folder = ROOT / "build" / "review" / name
    command = [sys.executable, str(ROOT / "scripts" / "spicerun.py"), deck, "--corner", corner,
               "--dir", str(folder), "--seed", str(seed)]
    if post:
        command += ["--post", f"{sys.executable} -m boglpf_meas.post {post}"]
    for key, value in params.items():
        command += ["--param", f"{key}={value}"]
    command += ["--cells"] + [cell.replace("$PDK_ROOT", os.environ["PDK_ROOT"]) for cell in cells]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{name} failed:\n{result.stdout[-2000:]}{result.stderr}")
    figures = {key: float(value) for key, value in FIGURE.findall(result.stdout)}
    figures["_log"] = result.stdout
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args()
    pool = ThreadPoolExecutor(args.jobs)

    # replica sweep at every code, DR2, DR3 and DR4
    sweep_corners = CORNERS + [corner for corner in WINDOW if corner not in CORNERS]
    sweeps = {(corner, code): pool.submit(run, f"replica_{corner}_code{code}",
                                          "benches/review/replica_sweep.cir", corner, LOOP,
                                          {"code": code})
              for corner in sweep_corners for code in range(8)}

    # start-up faults, DR8, and code 1
    starts = {case: pool.submit(run, f"startup_{case}", "benches/review/startup_faults.cir",
                                "fast_hot", WHOLE, dict(params, code=7, **STARTUP_STEADY))
              for case, params in STARTUP_CASES.items()}
    code_one = {(case, corner): pool.submit(run, f"code1_{case}_{corner}",
                                            "benches/review/startup_faults.cir", corner, WHOLE,
                                            dict(CODE_ONE_COMMON, **params))
                for case, params in CODE_ONE_CASES.items() for corner in CORNERS}

    # cutoff at the crossings and under mismatch, DR9 and DR11
    crossings = {(corner, code): pool.submit(run, f"ac_{corner}_code{code}", "benches/ac.cir",
                                             corner, WHOLE, {"code": code}, post="ac")
                 for corner in CROSSINGS for code in (0, 7)}
    samples = {(corner, code, seed): pool.submit(run, f"ac_{corner}_code{code}_seed{seed}",
                                                 "benches/ac.cir", corner, WHOLE, {"code": code},
                                                 seed=seed, post="ac")
               for corner in CORNERS for code in (0, 7) for seed in SEEDS}

    sweep = {key: future.result() for key, future in sweeps.items()}

    # node capacitance at the code 7 lock rail, DR1 and DR10
    integrators = {corner: pool.submit(run, f"integrator_{corner}", "benches/review/integrator.cir",
                                       corner, LEAVES,
                                       {"rail": sweep[(corner, 7)]["lock_rail_v"]})
                   for corner in CORNERS}

    # tap feed compliance at slow_cold, DR7
    compliance = pool.submit(run, "tap_compliance", "benches/review/tap_compliance.cir",
                             "slow_cold", LOOP,
                             {"code": 0, "rail": sweep[("slow_cold", 0)]["lock_rail_v"]})

    rows = []
    for corner in CORNERS:
        for code in (0, 7):
            figures = sweep[(corner, code)]
            count = "one" if figures["last_crossing_v"] == figures["lock_rail_v"] else "several"
            rows.append([corner, code, figures["err_at_zero_v"], count, figures["lock_rail_v"],
                         1e3 * figures["sense_v"], figures["lock_product"]])
    table("DR2, DR3: replica sweep of VRAIL from 0 to 1.3 V, schematic (make review)",
          [("corner", ""), ("code", "d"), ("error at 0 V", ".4f"), ("crossings", ""),
           ("lock rail V", ".4f"), ("sense mV", ".1f"), ("g M R_tap", ".4f")], rows)

    table("DR4: rail window, lock rail and overdrive of each device at the trip point, "
          "schematic (make review)",
          [("corner", ""), ("code", "d"), ("lock rail V", ".4f"), ("NMOS Vov V", ".4f"),
           ("PMOS Vov V", ".4f")],
          [[corner, code, sweep[(corner, code)]["lock_rail_v"], sweep[(corner, code)]["vov_n_v"],
            sweep[(corner, code)]["vov_p_v"]] for corner in WINDOW for code in range(8)])

    rows = []
    for corner, future in integrators.items():
        figures = future.result()
        for node, target in ((1, 1.21), (2, 0.59), (3, 1.21)):
            other = figures[f"c{node}_other_f"]
            rows.append([corner, node, 1e12 * figures[f"c{node}_side_f"], target,
                         1e12 * figures[f"c{node}_mim_f"], 1e12 * other,
                         100 * other / figures[f"c{node}_side_f"], figures[f"ratio{node}"]])
    table("DR1, DR10: node capacitance per side at the code 7 lock rail, each node driven by "
          "one unit, schematic (make review); device and wire exclude the 200 fF ADC load",
          [("corner", ""), ("node", "d"), ("C_side pF", ".3f"), ("target pF", ".2f"),
           ("MIM pF", ".3f"), ("device and wire pF", ".3f"), ("share %", ".1f"),
           ("target/C_side", ".4f")], rows)

    figures = compliance.result()
    print("\nDR7: tap string feed at slow_cold, code 0, schematic (make review)")
    print(f"string current {figures['string_at_297_ua']:.4f} uA at 2.97 V, "
          f"{figures['string_at_363_ua']:.4f} uA at 3.63 V, "
          f"knee (1 % down) at {figures['knee_vdd_v']:.3f} V, margin {figures['margin_v']:.3f} V")

    names = ["rail_peak_v", "rail_end_v", "sa_peak_v", "sb_peak_v", "tap_peak_v", "vcm_peak_v"]
    table("DR8: start-up faults at fast_hot, code 7, whole circuit, schematic (make review)",
          [("case", "")] + [(name, ".4f") for name in names],
          [[case] + [future.result()[name] for name in names] for case, future in starts.items()])

    names = ["fc_error_pct", "ripple_db", "rejection_db"]
    table("DR9: ac bench at the crossings, whole circuit, schematic (make review)",
          [("corner", ""), ("code", "d")] + [(name, ".2f") for name in names],
          [[corner, code] + [future.result()[name] for name in names]
           for (corner, code), future in crossings.items()])

    rows = []
    for corner in CORNERS:
        for code in (0, 7):
            runs = [samples[(corner, code, seed)].result() for seed in SEEDS]
            errors = [figures["fc_error_pct"] for figures in runs]
            mean = sum(errors) / len(errors)
            sigma = (sum((error - mean) ** 2 for error in errors) / (len(errors) - 1)) ** 0.5
            rows.append([corner, code, min(errors), max(errors), sigma,
                         max(figures["ripple_db"] for figures in runs)])
    table("DR11: ac bench under mismatch, seeds 1 to 10, whole circuit, schematic (make review)",
          [("corner", ""), ("code", "d"), ("fc error % min", ".2f"), ("max", ".2f"),
           ("sigma", ".2f"), ("ripple dB max", ".2f")], rows)

    table("Rail at code 1: start-up from EN at 0.2 us, and a step from code 7 to 1 at 3 us, "
          "whole circuit, schematic (make review)",
          [("case", ""), ("corner", ""), ("rail_peak_v", ".4f"), ("rail_end_v", ".4f")],
          [[case, corner, future.result()["rail_peak_v"], future.result()["rail_end_v"]]
           for (case, corner), future in code_one.items()])
    pool.shutdown()


if __name__ == "__main__":
    main()
