#!/usr/bin/env python3
# ============================================================================
# mc_table.py  mismatch table of make mc
# ============================================================================

"""Print mean, sigma and worst of the cutoff error, ripple and rejection."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from boglpf_meas.errors import MeasurementError  # noqa: E402
from boglpf_meas.spread import read_samples, spread  # noqa: E402

VALUES = ROOT / "build" / "signoff" / "mc" / "spec" / "values.csv"
ROWS = [("mc_fc_error", "fc error %", "abs"), ("mc_ripple", "ripple dB", "max"),
        ("mc_rejection", "rejection dB", "min")]


def main():
    try:
        tables = {row: read_samples(VALUES, row) for row, _, _ in ROWS}
    except MeasurementError as error:
        sys.exit(f"mc_table: {error}")

    keys = sorted(tables["mc_fc_error"])
    print("Mismatch, 30 fixed seeds, whole circuit (make mc)")
    print(f"{'corner':<12} {'code':>4} {'n':>3}" + "".join(
        f" {label + ' mean':>17} {'sigma':>6} {'worst':>7}" for _, label, _ in ROWS))
    for corner, code in keys:
        line = f"{corner:<12} {code:>4}"
        for row, _, worst in ROWS:
            samples = tables[row].get((corner, code))
            if samples is None:
                sys.exit(f"mc_table: {row} has no samples at {corner} code {code}")
            mean, sigma, extreme = spread(samples, worst)
            if row == "mc_fc_error":
                line += f" {len(samples):>3}"
            line += f" {mean:>17.2f} {sigma:>6.2f} {extreme:>7.2f}"
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
