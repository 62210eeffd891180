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
CORNERS = ["typ", "slow_cold", "fast_hot"]
FIGURE  = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)

# ----------------------------------------------------------------------------
# Fault cases of the start-up, all at fast_hot and code 7
# ----------------------------------------------------------------------------
STARTUP_CASES = {
    "iref_missing": {"i_ref": "0",   "t_iref": "0",    "t_en": "0.2u", "ramp": "0",   "tstop": "3u"},
    "iref_late":    {"i_ref": "20u", "t_iref": "1.2u", "t_en": "0.2u", "ramp": "0",   "tstop": "5u"},
    "vdd_ramp":     {"i_ref": "20u", "t_iref": "0",    "t_en": "0",    "ramp": "10u", "tstop": "14u"},
}


def run(name, deck, corner, cells, params):
    folder = ROOT / "build" / "review" / name
    command = [sys.executable, str(ROOT / "scripts" / "spicerun.py"), deck, "--corner", corner,
               "--dir", str(folder)]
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

    # replica sweep, DR2 and DR3
    sweeps = {(corner, code): pool.submit(run, f"replica_{corner}_code{code}",
                                          "benches/review/replica_sweep.cir", corner, LOOP,
                                          {"code": code})
              for corner in CORNERS for code in (0, 7)}

    # start-up faults, DR8
    starts = {case: pool.submit(run, f"startup_{case}", "benches/review/startup_faults.cir",
                                "fast_hot", WHOLE, dict(params, code=7))
              for case, params in STARTUP_CASES.items()}

    sweep = {key: future.result() for key, future in sweeps.items()}

    # integrator at the code 7 lock rail, DR1 and DR10
    integrators = {corner: pool.submit(run, f"integrator_{corner}", "benches/review/integrator.cir",
                                       corner, LEAVES,
                                       {"rail": sweep[(corner, 7)]["lock_rail_v"]})
                   for corner in CORNERS}

    # tap feed compliance at slow_cold, DR7
    compliance = pool.submit(run, "tap_compliance", "benches/review/tap_compliance.cir",
                             "slow_cold", LOOP,
                             {"code": 0, "rail": sweep[("slow_cold", 0)]["lock_rail_v"]})

    print("DR2, DR3: replica sweep of VRAIL from 0 to 1.3 V, schematic (make review)")
    print(f"{'corner':<10} {'code':>4} {'error at 0 V':>13} {'crossings':>10} {'lock rail V':>12} "
          f"{'g M R_tap':>10}")
    for (corner, code), figures in sweep.items():
        crossings = "one" if figures["last_crossing_v"] == figures["lock_rail_v"] else "several"
        print(f"{corner:<10} {code:>4} {figures['err_at_zero_v']:>13.4f} {crossings:>10} "
              f"{figures['lock_rail_v']:>12.4f} {figures['lock_product']:>10.4f}")

    print("\nDR1, DR10: one-unit integrator at the code 7 lock rail, schematic (make review)")
    print(f"{'corner':<10} {'g mS':>6} {'GBW MHz':>8} {'C_side pF':>10} {'MIM pF':>7} "
          f"{'device+wire pF':>15} {'GBW/(g/2pi 1.21p)':>18}")
    for corner, future in integrators.items():
        figures = future.result()
        print(f"{corner:<10} {1e3 * figures['g_s']:>6.3f} {figures['gbw_hz'] / 1e6:>8.1f} "
              f"{1e12 * figures['c_side_f']:>10.3f} {1e12 * figures['c_mim_side_f']:>7.3f} "
              f"{1e12 * figures['c_other_f']:>15.3f} {figures['gbw_ratio']:>18.4f}")

    figures = compliance.result()
    print("\nDR7: tap string feed at slow_cold, code 0, schematic (make review)")
    print(f"string current {figures['string_at_297_ua']:.4f} uA at 2.97 V, "
          f"{figures['string_at_363_ua']:.4f} uA at 3.63 V, "
          f"knee (1 % down) at {figures['knee_vdd_v']:.3f} V, margin {figures['margin_v']:.3f} V")

    print("\nDR8: start-up faults at fast_hot, code 7, whole circuit, schematic (make review)")
    print(f"{'case':<14} {'rail peak V':>12} {'rail end V':>11} {'SA peak V':>10} "
          f"{'SB peak V':>10} {'tap peak V':>11} {'VCM peak V':>11}")
    for case, future in starts.items():
        figures = future.result()
        print(f"{case:<14} {figures['rail_peak_v']:>12.4f} {figures['rail_end_v']:>11.4f} "
              f"{figures['sa_peak_v']:>10.4f} {figures['sb_peak_v']:>10.4f} "
              f"{figures['tap_peak_v']:>11.4f} {figures['vcm_peak_v']:>11.4f}")
    pool.shutdown()


if __name__ == "__main__":
    main()
