# ============================================================================
# trim_bench.py  trim bench: TRIM search at code 3, every code trimmed
# ============================================================================

"""Trim the cutoff at code 3 as a receiver does, then run every code at that TRIM."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

from . import fit
from .checks import print_figures
from .cputime import record_children
from .errors import MeasurementError
from .model_bench import RESPONSE, BenchError, Runner, response_figures
from .post import nominal_cutoff

CODES          = range(8)
TRIM_CODES     = range(fit.TRIM_CODES)
TRIM_DEFAULT   = fit.TRIM_DEFAULT
SEARCH_CODE    = 3
UNITS_PER_TRIM = 2


def replica_units(trim):
    """Replica sub-units at TRIM, for a code or an array of codes."""
    return fit.REPLICA_SUBUNITS + UNITS_PER_TRIM * (TRIM_DEFAULT - trim)


# ============================================================================
# Search
# ============================================================================

def predicted_trim(error, trim=TRIM_DEFAULT):
    """TRIM code that cancels a relative cutoff error measured at TRIM.

    The loop sets g_sub = 1/(M x R_tap), so the cutoff goes as 1/M and the
    replica needs M x (1 + error) sub-units. The code is rounded to the
    nearest and held inside the trim range.
    """
    if not (math.isfinite(error) and error > -1):
        raise MeasurementError(f"a cutoff error of {error!r} can't be trimmed")
    if trim not in TRIM_CODES:
        raise MeasurementError(f"TRIM {trim!r} lies outside 0 to 31")

    units = replica_units(trim) * (1 + error)
    code = math.floor((replica_units(0) - units) / UNITS_PER_TRIM + 0.5)
    return min(max(code, TRIM_CODES[0]), TRIM_CODES[-1])


def search_trim(measure, start=TRIM_DEFAULT):
    """TRIM code of least |error| from measure(trim), and every error measured.

    One run at START predicts the code, one run confirms it, and the search
    then steps one code at a time against the sign of the error until the
    sign flips, the error stops falling, or the range ends.
    """
    errors = {}

    def error_at(trim):
        if trim not in errors:
            value = measure(trim)
            if not math.isfinite(value):
                raise MeasurementError(f"cutoff error at TRIM {trim} came out as {value}")
            errors[trim] = value
        return errors[trim]

    trim = predicted_trim(error_at(start), start)
    error = error_at(trim)
    step = -1 if error > 0 else 1

    while error != 0 and trim + step in TRIM_CODES:
        following = error_at(trim + step)
        if following * error < 0 or abs(following) >= abs(error):
            break
        trim, error = trim + step, following

    best = min(errors, key=lambda code: (abs(errors[code]), code))
    return best, errors


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasurementError("no values to pick the worst from")
    for value in values:
        if not math.isfinite(value):
            raise MeasurementError(f"value {value} is not finite")
    return max(values, key=abs)


# ============================================================================
# Whole-circuit runs
# ============================================================================

@dataclass
class Case:
    code: int
    trim: int
    f3db: float
    rail: float

    @property
    def error(self):
        return self.f3db / nominal_cutoff(self.code) - 1


class Cases:
    """Whole-circuit ac runs of the reference deck, each case run once."""

    def __init__(self, runner):
        self.runner = runner
        self.done = {}

    def __call__(self, code, trim):
        if (code, trim) not in self.done:
            self.done[code, trim] = self.run(code, trim)
        return self.done[code, trim]

    def run(self, code, trim):
        label = f"reference_code{code}_trim{trim}"

        # Remove the last run's waveforms first, so that a run which writes
        # none can't be measured from them.
        (self.runner.folder / "reference.raw").unlink(missing_ok=True)
        text = self.runner.run("reference", {"code": code, "trim": trim}, label=label)

        rail = fit.read_echoed(text, ("rail_v",), f"{label}.log")["rail_v"]
        cutoff, _ = response_figures(self.runner.plot("reference.raw", RESPONSE))
        case = Case(code, trim, cutoff, rail)

        # run record
        with open(self.runner.folder / "trim_runs.txt", "a") as stream:
            stream.write(f"code {code:1d}  trim {trim:2d}  f3db_mhz {cutoff / 1e6:9.3f}  "
                         f"error_pct {100 * case.error:+8.3f}  rail_v {rail:.5f}\n")
        return case


def runner_from_environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                 "SPICE_USERINIT_DIR") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    return Runner(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                  os.environ["SIGNOFF_NETLIST"], os.environ["SPICE_USERINIT_DIR"])


def trim_figures(cases):
    """Search at code 3, then every code at the TRIM code found."""
    trim, _ = search_trim(lambda code: cases(SEARCH_CODE, code).error)
    trimmed = [cases(code, trim) for code in CODES]
    untrimmed = cases(SEARCH_CODE, TRIM_DEFAULT)

    figures = [
        ("trim_code",           trim),
        ("trimmed_error_pct",   100 * worst(case.error for case in trimmed)),
        ("rail_max_v",          max(case.rail for case in trimmed)),
        ("untrimmed_error_pct", 100 * untrimmed.error),
        ("trim_runs",           len(cases.done)),
    ]
    figures += [(f"code{case.code}_error_pct", 100 * case.error) for case in trimmed]
    return figures


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m boglpf_meas.trim_bench",
                                     description="Trim the boglpf cutoff at code 3 and "
                                                 "run every code at that TRIM code.")
    parser.parse_args(argv)

    try:
        cases = Cases(runner_from_environment())
        try:
            figures = trim_figures(cases)
        finally:
            record_children(cases.runner.folder)
        print_figures(figures)
    except MeasurementError as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
