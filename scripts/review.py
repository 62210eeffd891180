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

    # replica sweep, DR2 and DR3
    sweeps = {(corner, code): pool.submit(run, f"replica_{corner}_code{code}",
                                          "benches/review/replica_sweep.cir", corner, LOOP,
                                          {"code": code})
              for corner in CORNERS for code in (0, 7)}

    # start-up faults, DR8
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
        count = "one" if figures["last_crossing_v"] == figures["lock_rail_v"] else "several"
        print(f"{corner:<10} {code:>4} {figures['err_at_zero_v']:>13.4f} {count:>10} "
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

    print("\nDR9: ac bench at the crossings, whole circuit, schematic (make review)")
    print(f"{'corner':<12} {'code':>4} {'fc error %':>11} {'ripple dB':>10} {'rejection dB':>13}")
    for (corner, code), future in crossings.items():
        figures = future.result()
        print(f"{corner:<12} {code:>4} {figures['fc_error_pct']:>11.2f} {figures['ripple_db']:>10.2f} "
              f"{figures['rejection_db']:>13.2f}")

    print("\nDR11: ac bench under mismatch, seeds 1 to 10, whole circuit, schematic (make review)")
    print(f"{'corner':<10} {'code':>4} {'fc error % min':>15} {'max':>7} {'sigma':>7} "
          f"{'ripple dB max':>14}")
    for corner in CORNERS:
        for code in (0, 7):
            runs = [samples[(corner, code, seed)].result() for seed in SEEDS]
            errors = [figures["fc_error_pct"] for figures in runs]
            mean = sum(errors) / len(errors)
            sigma = (sum((error - mean) ** 2 for error in errors) / (len(errors) - 1)) ** 0.5
            print(f"{corner:<10} {code:>4} {min(errors):>15.2f} {max(errors):>7.2f} {sigma:>7.2f} "
                  f"{max(figures['ripple_db'] for figures in runs):>14.2f}")

    print("\nRail at code 1: start-up from EN at 0.2 us, and a step from code 7 to 1 at 3 us, "
          "whole circuit, schematic (make review)")
    print(f"{'case':<14} {'corner':<10} {'rail peak V':>12} {'rail end V':>11}")
    for (case, corner), future in code_one.items():
        figures = future.result()
        print(f"{case:<14} {corner:<10} {figures['rail_peak_v']:>12.4f} {figures['rail_end_v']:>11.4f}")
    pool.shutdown()


if __name__ == "__main__":
    main()
