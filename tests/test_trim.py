# ============================================================================
# test_trim.py  trim search, worst pick and the TRIM sweep's steps
# ============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import scipy.signal

from boglpf_meas import trim_bench
from boglpf_meas.errors import MeasurementError
from boglpf_meas.fit import FitError
from boglpf_meas.model_bench import Runner
from boglpf_meas.post import rail_steps
from boglpf_meas.raw import RawFileError
from boglpf_meas.trim_bench import (Case, Cases, predicted_trim, replica_units, search_trim,
                                    trim_figures, worst)

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def _inverse_units(untrimmed):
    """Cutoff error against TRIM for a part whose default code is UNTRIMMED off."""
    return lambda trim: (1 + untrimmed) * replica_units(15) / replica_units(trim) - 1


class _Counted:

    def __init__(self, measure):
        self.measure = measure
        self.calls = []

    def __call__(self, trim):
        self.calls.append(trim)
        return self.measure(trim)


# ============================================================================
# Prediction
# ============================================================================

@pytest.mark.parametrize("error, trim", [
    (0.0,   15),
    (0.10,  9),      # 140.8 sub-units
    (-0.20, 28),     # 102.4 sub-units
    (0.30,  0),      # 166.4, below the range
    (-0.40, 31),     # 76.8, above the range
])
def test_predicted_trim(error, trim):
    assert predicted_trim(error) == trim


def test_predicted_trim_from_another_code():
    # 110 sub-units at TRIM 24, 2 % low: 107.8 sub-units, TRIM 25.1
    assert predicted_trim(-0.02, 24) == 25


@pytest.mark.parametrize("error", [math.nan, math.inf, -1.0, -1.5])
def test_predicted_trim_rejects_error(error):
    with pytest.raises(MeasurementError):
        predicted_trim(error)


# ============================================================================
# Search
# ============================================================================

def test_search_high_part_trims_down():
    # 10 % high: TRIM 9 leaves +0.57 %, TRIM 8 -0.85 %, so the sign flips there
    measure = _Counted(_inverse_units(0.10))
    trim, errors = search_trim(measure)
    assert trim == 9
    assert measure.calls == [15, 9, 8]
    assert set(errors) == {15, 9, 8}


def test_search_low_part_trims_up():
    measure = _Counted(_inverse_units(-0.12))
    trim, _ = search_trim(measure)
    errors = {code: _inverse_units(-0.12)(code) for code in range(32)}
    assert trim == min(errors, key=lambda code: abs(errors[code]))
    assert trim > 15
    assert measure.calls[:2] == [15, predicted_trim(-0.12)]


def test_search_steps_after_a_poor_prediction():
    # half the slope that the prediction assumes, so it stops four codes short
    measure = _Counted(lambda trim: -0.061 + 0.004 * (trim - 15))
    trim, _ = search_trim(measure)
    assert trim == 30
    assert measure.calls == [15, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31]


def test_search_stops_when_the_error_grows():
    table = {15: -0.05, 18: -0.02, 19: -0.03}
    measure = _Counted(table.__getitem__)
    trim, _ = search_trim(measure)
    assert trim == 18
    assert measure.calls == [15, 18, 19]


def test_search_stops_at_the_range_end():
    measure = _Counted(lambda trim: -0.60 + 0.001 * trim)
    trim, _ = search_trim(measure)
    assert trim == 31
    assert measure.calls == [15, 31]


def test_search_does_not_rerun_the_default():
    table = {15: 0.004, 14: -0.003}
    measure = _Counted(table.__getitem__)
    trim, _ = search_trim(measure)
    assert trim == 14
    assert measure.calls == [15, 14]


def test_search_fails_on_a_bad_error():
    with pytest.raises(MeasurementError):
        search_trim(lambda trim: math.nan if trim != 15 else 0.05)


# ============================================================================
# Worst pick
# ============================================================================

@pytest.mark.parametrize("values, expected", [
    ([0.01, -0.02], -0.02),
    ([-0.02, 0.01], -0.02),
    ([0.03, -0.02], 0.03),
    ([-0.02, 0.03], 0.03),
])
def test_worst_keeps_its_sign(values, expected):
    assert worst(values) == expected


@pytest.mark.parametrize("values", [[], [0.01, math.nan], [math.inf]])
def test_worst_fails(values):
    with pytest.raises(MeasurementError):
        worst(values)


# ============================================================================
# Figures over the eight codes
# ============================================================================

class _FakeCases:
    """Cutoff 8 % low at every code untrimmed, each code off by its own amount."""

    OFFSET = [0.004, -0.011, 0.002, 0.0, 0.006, -0.003, 0.001, 0.009]

    def __init__(self):
        self.done = {}

    def __call__(self, code, trim):
        if (code, trim) not in self.done:
            factor = 0.92 * replica_units(15) / replica_units(trim) * (1 + self.OFFSET[code])
            rail = 1.0 + 0.002 * trim + 0.01 * code
            self.done[code, trim] = Case(code, trim, factor * trim_bench.nominal_cutoff(code), rail)
        return self.done[code, trim]


def test_trim_figures():
    cases = _FakeCases()
    figures = dict(trim_figures(cases))
    measure = _inverse_units(-0.08)

    assert figures["trim_code"] == 20
    assert figures["untrimmed_error_pct"] == pytest.approx(-8.0)
    assert figures["trimmed_error_pct"] == pytest.approx(100 * ((1 + measure(20)) * 0.989 - 1))
    assert figures["trimmed_error_pct"] < 0
    assert figures["rail_max_v"] == pytest.approx(1.0 + 0.04 + 0.07)
    assert figures["trim_runs"] == len(cases.done) == 3 + 7
    assert figures["code3_error_pct"] == pytest.approx(100 * measure(20))


# ============================================================================
# Whole-circuit runs
# ============================================================================

class _ScriptedRunner(Runner):
    """Runner that writes a known response in place of ngspice."""

    def __init__(self, folder, log, f3db=None, write_raw=None):
        super().__init__(folder, folder / "header", folder / "netlist", folder)
        self.log = log
        self.f3db = f3db
        self.write_raw = write_raw
        self.parameters = []

    def run(self, name, parameters=None, label=None):
        self.parameters.append(dict(parameters))
        if self.f3db:
            freq = np.logspace(6, np.log10(4e9), 341)
            b, a = scipy.signal.butter(3, 2 * math.pi * self.f3db, analog=True)
            _, h = scipy.signal.freqs(b, a, worN=2 * math.pi * freq)
            self.write_raw(self.folder / "reference.raw", [("AC Analysis", {
                "frequency": freq + 0j, "v(outp)": h / 2, "v(outn)": -h / 2,
                "v(srcp)": np.full(freq.size, 0.5 + 0j), "v(srcn)": np.full(freq.size, -0.5 + 0j)})])
        return self.log.read_text()


def test_case_reads_cutoff_and_rail(tmp_path, write_raw):
    runner = _ScriptedRunner(tmp_path, CASES / "trim_reference.log", 412e6, write_raw)
    case = Cases(runner)(3, 17)
    assert runner.parameters == [{"code": 3, "trim": 17}]
    assert case.f3db == pytest.approx(412e6, rel=2e-3)
    assert case.error == pytest.approx(0.03, abs=2e-3)
    assert case.rail == 1.0412


def test_case_ignores_a_stale_raw_file(tmp_path, write_raw):
    _ScriptedRunner(tmp_path, CASES / "trim_reference.log", 412e6, write_raw).run("reference", {})
    runner = _ScriptedRunner(tmp_path, CASES / "trim_reference.log")
    with pytest.raises(RawFileError):
        Cases(runner)(3, 15)


def test_case_without_rail_fails(tmp_path, write_raw):
    runner = _ScriptedRunner(tmp_path, CASES / "trim_reference_no_rail.log", 412e6, write_raw)
    with pytest.raises(FitError):
        Cases(runner)(3, 15)


def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "boglpf_meas.trim_bench"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


# ============================================================================
# TRIM sweep
# ============================================================================

def _swept_rail(swap=False):
    """Rail against TRIM for g going as 1/M, with TRIM[2] and TRIM[3] swapped if asked."""
    codes = np.arange(32)
    decoded = codes
    if swap:
        decoded = (codes & ~0b01100) | ((codes & 0b00100) << 1) | ((codes & 0b01000) >> 1)
    return codes, 0.70 + 0.30 * 128 / replica_units(decoded)


def test_rail_steps_known():
    codes, rail = _swept_rail()
    steps = rail_steps(codes, rail)
    assert steps.size == 31
    # smallest rise at the bottom of the range, 158 to 156 sub-units
    assert steps.min() == pytest.approx(0.30 * 128 * (1 / 156 - 1 / 158))
    assert (steps > 0).all()


def test_rail_steps_see_swapped_bits():
    codes, rail = _swept_rail(swap=True)
    steps = rail_steps(codes, rail)
    assert steps.min() < 0
    assert np.argmin(steps) in (7, 23)


@pytest.mark.parametrize("change", ["short", "nan", "order", "shape"])
def test_rail_steps_fail(change):
    codes, rail = _swept_rail()
    if change == "short":
        codes, rail = codes[:-1], rail[:-1]
    elif change == "nan":
        rail[5] = math.nan
    elif change == "order":
        codes = codes[::-1].copy()
    else:
        rail = rail[:-1]
    with pytest.raises(MeasurementError):
        rail_steps(codes, rail)


def _post_trimsweep(folder):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "boglpf_meas.post", "trimsweep"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("swap", [False, True])
def test_post_trimsweep(tmp_path, write_raw, swap):
    codes, rail = _swept_rail(swap)
    write_raw(tmp_path / "trimsweep.raw", [("DC transfer characteristic", {
        "v-sweep": codes.astype(float), "v(xdut.xcore.vrail)": rail})])
    result = _post_trimsweep(tmp_path)
    assert result.returncode == 0, result.stderr

    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        figures[name] = float(value)
    assert figures["min_step_mv"] == pytest.approx(1e3 * np.diff(rail).min(), rel=1e-5)
    assert (figures["min_step_mv"] < 0) == swap
    assert figures["rail_trim0_v"] == pytest.approx(rail[0], rel=1e-5)
    assert figures["rail_trim31_v"] == pytest.approx(rail[-1], rel=1e-5)


def test_post_trimsweep_missing(tmp_path):
    result = _post_trimsweep(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_post_trimsweep_garbled(tmp_path):
    (tmp_path / "trimsweep.raw").write_text("Title: trimsweep\nPlotname: DC transfer\nFlags: real\n")
    result = _post_trimsweep(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
