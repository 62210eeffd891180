# ============================================================================
# post.py  bench figures from the raw files of a run
# ============================================================================

"""Print the figures of one bench run as 'name = number' lines."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .loop import combined_loop_gain, phase_margin
from .raw import find_plot, read_raw
from .checks import print_figures, sweep
from .response import F_PASS, f3db, gain_db_at, rejection_db, ripple_db
from .settle import peak, settle_time
from .tone import hd3_dbc, mean_power, tone_amplitude, tone_gain_db

# ----------------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------------

CUTOFF_BASE       = 250e6     # Hz at code 0
CUTOFF_STEP       = 50e6      # Hz per code
CODES             = range(8)

RIPPLE_EDGE       = 0.9       # ripple band ends at this fraction of f-3dB

HD3_PERIODS       = 4
HD3_TONE_DIVISOR  = 5         # tone at f_nom / 5

STARTUP_EN_EDGE   = 0.2e-6    # s
STARTUP_CODE_STEP = 3.0e-6    # s
STARTUP_REFERENCE = 2.9e-6    # s, just before the code step
STARTUP_BAND      = 0.01      # relative

JOB_CODE          = 5
JOB_WINDOW        = 10e-9     # s, whole periods of both tones at code 5
JOB_PASS_DIVISOR  = 5         # pass tone at f_nom / 5
JOB_STOP_FACTOR   = 2         # stop tone at 2 x f_nom

CM_STEP           = 10e-9     # s
CM_BAND           = 2e-3      # V

ZRAIL_LOW_BAND    = (1e3, 20e6)     # Hz
ZRAIL_HIGH_BAND   = (20e6, 200e6)   # Hz

TRIM_CODES        = range(32)


def nominal_cutoff(code):
    return CUTOFF_BASE + CUTOFF_STEP * code


# ============================================================================
# Benches
# ============================================================================

def bench_ac(run):
    plot = run.plot("ac.raw", ["frequency", "v(outp)", "v(outn)", "v(srcp)", "v(srcn)"])
    freq = plot["frequency"]
    h = (plot["v(outp)"] - plot["v(outn)"]) / _nonzero(plot["v(srcp)"] - plot["v(srcn)"], "Vsrc")
    f_nom = nominal_cutoff(run.code())

    cutoff = f3db(freq, h)
    return [
        ("fc_error_pct", 100 * (cutoff / f_nom - 1)),
        ("ripple_db",    ripple_db(freq, h, F_PASS, RIPPLE_EDGE * cutoff)),
        ("rejection_db", rejection_db(freq, h, f_nom)),
        ("f3db_mhz",     cutoff / 1e6),
    ]


def bench_hd3(run):
    plot = run.plot("hd3.raw", ["time", "v(outp)", "v(outn)", "i(vdd)"])
    t = plot["time"]
    vout = plot["v(outp)"] - plot["v(outn)"]
    f0 = nominal_cutoff(run.code()) / HD3_TONE_DIVISOR
    vdd = run.vdd()

    t_start = t[-1] - HD3_PERIODS / f0
    return [
        ("hd3_dbc",    hd3_dbc(t, vout, f0, HD3_PERIODS)),
        ("p3v3_mw",    1e3 * mean_power(t, vdd, plot["i(vdd)"], t_start)),
        ("out_amp_mv", 1e3 * tone_amplitude(t, vout, f0, HD3_PERIODS)),
    ]


def bench_loop(run):
    margin = _injected_margin(run, "loop.raw")
    return [
        ("pm_deg",  margin.pm_deg),
        ("ugf_mhz", margin.crossover_hz / 1e6),
    ]


def bench_localloop(run):
    margin = _injected_margin(run, "localloop.raw")
    return [
        ("pm_deg",  margin.pm_deg),
        ("ugf_mhz", margin.crossover_hz / 1e6),
    ]


def bench_zrail(run):
    plot = run.plot("zrail.raw", ["frequency", "v(zrail)"])
    freq = plot["frequency"]
    z = plot["v(zrail)"]
    return [
        ("zlow_ohm",  band_peak(freq, z, *ZRAIL_LOW_BAND)),
        ("zhigh_ohm", band_peak(freq, z, *ZRAIL_HIGH_BAND)),
    ]


def bench_startup(run):
    plot = run.plot("startup.raw", ["time", "v(vrail)"])
    t = plot["time"]
    rail = plot["v(vrail)"]

    if t[-1] <= STARTUP_CODE_STEP:
        raise MeasurementError(f"startup run ends at {t[-1] * 1e6:.6g} us, before the code "
                               f"step at {STARTUP_CODE_STEP * 1e6:.6g} us")

    settle = settle_time(t, rail, STARTUP_EN_EDGE, band_rel=STARTUP_BAND,
                         t_end=STARTUP_REFERENCE)
    return [
        ("settle_us",   settle * 1e6),
        ("rail_peak_v", peak(t, rail)),
    ]


def bench_codestep(run):
    plot = run.plot("codestep.raw", ["time", "v(vrail)"])
    t = plot["time"]
    rail = plot["v(vrail)"]

    settle = settle_time(t, rail, STARTUP_CODE_STEP, band_rel=STARTUP_BAND)
    return [
        ("settle_us",   settle * 1e6),
        ("rail_peak_v", peak(t, rail)),
    ]


def bench_job(run):
    plot = run.plot("job.raw", ["time", "v(outp)", "v(outn)", "v(srcp)", "v(srcn)"])
    t = plot["time"]
    vout = plot["v(outp)"] - plot["v(outn)"]
    vsrc = plot["v(srcp)"] - plot["v(srcn)"]
    f_nom = nominal_cutoff(JOB_CODE)

    gains = []
    for f in (f_nom / JOB_PASS_DIVISOR, JOB_STOP_FACTOR * f_nom):
        gains.append(tone_gain_db(t, vout, vsrc, f, _whole_periods(JOB_WINDOW, f)))

    return [
        ("pass_gain_db",      gains[0]),
        ("discrimination_db", gains[0] - gains[1]),
    ]


def bench_cm(run):
    plot = run.plot("cm.raw", ["time", "v(outp)", "v(outn)"])
    common = (plot["v(outp)"] + plot["v(outn)"]) / 2

    settle = settle_time(plot["time"], common, CM_STEP, band_abs=CM_BAND)
    return [("settle_ns", settle * 1e9)]


def bench_trimsweep(run):
    plot = run.plot("trimsweep.raw", ["v(xdut.xcore.vrail)"])
    rail = plot["v(xdut.xcore.vrail)"]
    steps = rail_steps(plot[plot.scale], rail)
    return [
        ("min_step_mv",   1e3 * steps.min()),
        ("rail_trim0_v",  float(rail[0])),
        ("rail_trim31_v", float(rail[-1])),
    ]


BENCHES = {
    "ac":        bench_ac,
    "hd3":       bench_hd3,
    "loop":      bench_loop,
    "localloop": bench_localloop,
    "zrail":     bench_zrail,
    "startup":   bench_startup,
    "codestep":  bench_codestep,
    "job":       bench_job,
    "cm":        bench_cm,
    "trimsweep": bench_trimsweep,
}


def _injected_margin(run, file_name):
    voltage = run.plot(file_name, ["frequency", "v(ret)", "v(fwd)"])
    current = run.plot(file_name, ["frequency", "i(i_ret)", "i(i_fwd)"])
    if not np.array_equal(voltage["frequency"], current["frequency"]):
        raise MeasurementError("the voltage and current injections were swept at different "
                               "frequencies")
    t_voltage = -voltage["v(ret)"] / _nonzero(voltage["v(fwd)"], "v(fwd)")
    t_current = current["i(i_ret)"] / _nonzero(current["i(i_fwd)"], "i(i_fwd)")
    return phase_margin(voltage["frequency"], combined_loop_gain(t_voltage, t_current))


def band_peak(freq, h, f_low, f_high):
    """Highest |H| over [f_low, f_high], with the band edges interpolated."""
    freq, level_db = sweep(freq, h)
    if not f_low < f_high:
        raise MeasurementError(f"band {f_low:.6g} to {f_high:.6g} Hz is empty")
    if f_low < freq[0] or f_high > freq[-1]:
        raise MeasurementError(f"band {f_low:.6g} to {f_high:.6g} Hz is not inside the "
                               f"sweep, {freq[0]:.6g} to {freq[-1]:.6g} Hz")

    within = (freq > f_low) & (freq < f_high)
    edges = [gain_db_at(freq, h, f) for f in (f_low, f_high)]
    return float(10 ** (max(edges + list(level_db[within])) / 20))


def rail_steps(codes, rail):
    """Rise of the rail from each TRIM code to the next, over codes 0 to 31 in order."""
    codes = np.asarray(codes)
    rail = np.asarray(rail)
    if np.iscomplexobj(codes) or np.iscomplexobj(rail):
        raise MeasurementError("a TRIM sweep must be real")
    if codes.ndim != 1 or rail.shape != codes.shape:
        raise MeasurementError(f"TRIM codes and rail must be 1-D of one length, "
                               f"not {codes.shape} and {rail.shape}")
    if codes.size != len(TRIM_CODES):
        raise MeasurementError(f"the sweep holds {codes.size} points, not one for each of "
                               f"the {len(TRIM_CODES)} TRIM codes")
    if not (np.isfinite(codes).all() and np.isfinite(rail).all()):
        raise MeasurementError("the TRIM sweep holds NaN or infinity")
    if np.abs(codes - np.arange(len(TRIM_CODES))).max() > 1e-6:
        raise MeasurementError("the sweep does not step through TRIM codes 0 to 31 in order")
    return np.diff(rail.astype(float))


def _nonzero(vector, name):
    if (np.abs(vector) == 0).any():
        raise MeasurementError(f"{name} is zero at some point, so the ratio is undefined")
    return vector


def _whole_periods(window, f):
    periods = window * f
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasurementError(f"a {window * 1e9:.6g} ns window is not a whole number of "
                               f"periods at {f / 1e6:.6g} MHz")
    return round(periods)


# ============================================================================
# Run settings
# ============================================================================

class Run:
    """Folder, code and supply of one bench run, from options or environment."""

    def __init__(self, folder, code, vdd):
        self.folder = folder
        self.code_text = code
        self.vdd_text = vdd

    def plot(self, file_name, names):
        if not self.folder:
            raise MeasurementError("SIGNOFF_DIR is not set and --dir is not given")
        return find_plot(read_raw(Path(self.folder) / file_name), names)

    def code(self):
        if self.code_text is None:
            raise MeasurementError("SIGNOFF_CODE is not set and --code is not given")
        # signoff passes a code of 7 as '7.0', so a whole float is taken as the integer.
        try:
            value = float(self.code_text)
        except ValueError:
            raise MeasurementError(f"code '{self.code_text}' is not a number") from None
        if not (math.isfinite(value) and value == int(value)):
            raise MeasurementError(f"code '{self.code_text}' is not a whole number")
        code = int(value)
        if code not in CODES:
            raise MeasurementError(f"code {code} lies outside 0 to 7")
        return code

    def vdd(self):
        if self.vdd_text is None:
            raise MeasurementError("SIGNOFF_VDD is not set and --vdd is not given")
        try:
            vdd = float(self.vdd_text)
        except ValueError:
            raise MeasurementError(f"supply '{self.vdd_text}' is not a number") from None
        if not (vdd > 0 and math.isfinite(vdd)):
            raise MeasurementError(f"supply {vdd} V is not positive")
        return vdd


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m boglpf_meas.post",
                                     description="Print the figures of one boglpf bench run.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--code", help="cutoff code 0 to 7 (default $SIGNOFF_CODE)")
    parser.add_argument("--vdd", help="supply in volts (default $SIGNOFF_VDD)")
    options = parser.parse_args(argv)

    run = Run(folder=options.dir if options.dir is not None else os.environ.get("SIGNOFF_DIR"),
              code=options.code if options.code is not None else os.environ.get("SIGNOFF_CODE"),
              vdd=options.vdd if options.vdd is not None else os.environ.get("SIGNOFF_VDD"))

    try:
        print_figures(BENCHES[options.bench](run))
    except MeasurementError as error:
        print(f"post {options.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
