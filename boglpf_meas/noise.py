# ============================================================================
# noise.py  integrated output noise and its sources
# ============================================================================

"""Print the noise figures of one noise bench run as 'name = number' lines."""

import argparse
import bisect
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .checks import frequency_axis, print_figures
from .errors import MeasurementError
from .raw import find_plot, read_raw

# ----------------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------------

CUTOFF_BASE     = 250e6       # Hz at code 0
CUTOFF_STEP     = 50e6        # Hz per code
FULL_SCALE_VPP  = 0.300       # V, differential sine
TOTAL_AGREEMENT = 0.01        # own integral against ngspice's total, relative
SUM_AGREEMENT   = 0.01        # device terms against the total, relative, in power

SPECTRUM_FILE   = "noise.raw"
DEVICE_FILE     = "devices.txt"
TOTAL_NAME      = "onoise_total"

# Source classes, by the last element of a device's instance path. The design
# holds no kit resistor but rppd, so every r3_cmc device is counted as rppd.
CLASSES = (
    ("lv_mos", re.compile(r"^nsg13_lv_[np]mos$")),
    ("hv_mos", re.compile(r"^nsg13_hv_[np]mos$")),
    ("rppd",   re.compile(r"^nr\d*$")),
    ("source", re.compile(r"^rs[pn]$")),
)
BLOCKS = ("xladder", "xrep", "xtap", "xamp", "xdrv", "xctrl")
MOS_TERMS = ("idid", "igig", "flicker")    # channel thermal, induced gate, flicker


# ============================================================================
# Integration
# ============================================================================

def integrate_density(freq, density, f_low, f_high):
    """Integral of density**2 (V/sqrt(Hz)) from f_low to f_high, as V**2.

    Each interval is taken as a power law between its end points, which is how
    ngspice sums its own totals, so the two can be compared closely.
    """
    freq, density = frequency_axis(freq, density, "noise density")
    if np.iscomplexobj(density):
        if density.imag.any():
            raise MeasurementError("the noise density has an imaginary part")
        density = density.real
    density = density.astype(float)
    if (density <= 0).any():
        raise MeasurementError(f"the noise density is not positive at "
                               f"{freq[np.argmin(density)]:.6g} Hz")
    if not f_low < f_high:
        raise MeasurementError(f"band {f_low:.6g} to {f_high:.6g} Hz is empty")
    tolerance = 1e-9 * f_high
    if f_low < freq[0] - tolerance or f_high > freq[-1] + tolerance:
        raise MeasurementError(f"band {f_low:.6g} to {f_high:.6g} Hz is not inside the "
                               f"sweep, {freq[0]:.6g} to {freq[-1]:.6g} Hz")

    power = density ** 2
    total = 0.0
    for f1, f2, s1, s2 in zip(freq[:-1], freq[1:], power[:-1], power[1:]):
        low, high = max(f1, f_low), min(f2, f_high)
        if high <= low:
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        start = s1 * (low / f1) ** slope
        if abs(slope + 1) < 1e-9:
            total += start * low * math.log(high / low)
        else:
            total += start * low / (slope + 1) * ((high / low) ** (slope + 1) - 1)
    return total


def dynamic_range_db(noise_rms, full_scale_vpp=FULL_SCALE_VPP):
    """Full-scale sine over the rms noise, in dB."""
    if not (noise_rms > 0 and math.isfinite(noise_rms)):
        raise MeasurementError(f"rms noise {noise_rms} V is not positive")
    return 20 * math.log10(full_scale_vpp / (2 * math.sqrt(2)) / noise_rms)


# ============================================================================
# Device terms
# ============================================================================

def read_device_terms(path):
    """ngspice's integrated output noise of every device term, from 'print all'.

    Returns the total in V rms and a list of (device, term, V rms). A device's
    own line is left out where its terms are listed, because for the kit's
    compiled models that line does not match the sum of the terms.
    """
    try:
        text = Path(path).read_text(encoding="ascii")
    except OSError as error:
        raise MeasurementError(f"{path}: can't read device noise ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: garbled device noise, not text") from None

    entries = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value_text = line.rpartition(" = ")
        if not equals:
            raise MeasurementError(f"{path}:{number}: unparsed line '{line[:60]}'")
        try:
            value = float(value_text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: '{value_text[:30]}' is not a "
                                   f"number") from None
        entries.append((name.strip().lower(), value))

    totals = [value for name, value in entries if name == TOTAL_NAME]
    if len(totals) != 1:
        raise MeasurementError(f"{path}: {len(totals)} lines give {TOTAL_NAME}, not one")
    total = totals[0]
    if not (total > 0 and math.isfinite(total)):
        raise MeasurementError(f"{path}: {TOTAL_NAME} is {total}")

    prefix = TOTAL_NAME + "_"
    names = [name[len(prefix):] for name, _ in entries if name.startswith(prefix)]
    values = [value for name, value in entries if name.startswith(prefix)]
    if not names:
        raise MeasurementError(f"{path}: no device terms, so .noise ran without a summary")

    ordered = sorted(set(names))
    parents = set()
    for name in ordered:
        index = bisect.bisect_left(ordered, name + "_")
        if index < len(ordered) and ordered[index].startswith(name + "_"):
            parents.add(name)

    terms = []
    for name, value in zip(names, values):
        if name in parents:
            continue
        if not math.isfinite(value) or value < 0:
            raise MeasurementError(f"{path}: device term {name} is {value}")
        device = _owner(name, parents)
        if device is None:
            raise MeasurementError(f"{path}: device term {name} has no device line")
        terms.append((device, name[len(device) + 1:], value))
    return total, terms


def _owner(term, devices):
    """Longest device name that prefixes the term with '_' between."""
    cut = len(term)
    while True:
        cut = term.rfind("_", 0, cut)
        if cut < 0:
            return None
        if term[:cut] in devices:
            return term[:cut]


def instance_path(device):
    """Instance path of a device, without ngspice's leading type letter."""
    kind, dot, path = device.partition(".")
    if not dot:
        return [device]
    if len(kind) != 1:
        raise MeasurementError(f"device name '{device}' has no type letter")
    return path.split(".")


def device_class(device):
    last = instance_path(device)[-1]
    for name, pattern in CLASSES:
        if pattern.match(last):
            return name
    return "other"


def device_block(device):
    path = instance_path(device)
    if path[:1] == ["xsig"]:
        return "source"
    if path[:2] == ["xdut", "xcore"] and len(path) > 2 and path[2] in BLOCKS:
        return path[2][1:]
    return "other"


def split_power(terms, key):
    """Sum of squared V rms of the terms, grouped by key(device)."""
    groups = {}
    for device, _, value in terms:
        group = key(device)
        groups[group] = groups.get(group, 0.0) + value ** 2
    return groups


# ============================================================================
# Bench
# ============================================================================

def nominal_cutoff(code):
    return CUTOFF_BASE + CUTOFF_STEP * code


def bench_noise(folder, code):
    folder = Path(folder)
    plot = find_plot(read_raw(folder / SPECTRUM_FILE), ["frequency", "onoise_spectrum"])
    freq = np.real(plot["frequency"])
    f_stop = nominal_cutoff(code)
    if abs(freq[-1] / f_stop - 1) > 1e-6:
        raise MeasurementError(f"the sweep ends at {freq[-1]:.6g} Hz, not at the nominal "
                               f"cutoff {f_stop:.6g} Hz of code {code}")

    noise_power = integrate_density(freq, plot["onoise_spectrum"], freq[0], f_stop)
    noise_rms = math.sqrt(noise_power)

    total, terms = read_device_terms(folder / DEVICE_FILE)
    if abs(noise_rms / total - 1) > TOTAL_AGREEMENT:
        raise MeasurementError(f"the integral of the spectrum, {noise_rms * 1e6:.6g} uV, "
                               f"differs from ngspice's total {total * 1e6:.6g} uV")
    term_power = sum(value ** 2 for _, _, value in terms)
    if abs(term_power / total ** 2 - 1) > SUM_AGREEMENT:
        raise MeasurementError(f"the device terms add up to {math.sqrt(term_power) * 1e6:.6g} "
                               f"uV, not to the total {total * 1e6:.6g} uV")

    figures = [
        ("out_noise_uv",     noise_rms * 1e6),
        ("dynamic_range_db", dynamic_range_db(noise_rms)),
        ("f_low_hz",         freq[0]),
        ("f_stop_mhz",       f_stop / 1e6),
    ]
    classes = split_power(terms, device_class)
    for name in [name for name, _ in CLASSES] + ["other"]:
        figures.append((f"class_{name}_uv", math.sqrt(classes.get(name, 0.0)) * 1e6))
    mos = [term for term in terms if device_class(term[0]).endswith("_mos")]
    for name in MOS_TERMS:
        power = sum(value ** 2 for _, term, value in mos if term == name)
        figures.append((f"mos_{name}_uv", math.sqrt(power) * 1e6))
    blocks = split_power(terms, device_block)
    for name in [block[1:] for block in BLOCKS] + ["source", "other"]:
        figures.append((f"block_{name}_uv", math.sqrt(blocks.get(name, 0.0)) * 1e6))
    return figures


# ============================================================================
# Command line
# ============================================================================

def parse_code(text):
    if text is None:
        raise MeasurementError("SIGNOFF_CODE is not set and --code is not given")
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"code '{text}' is not a number") from None
    if not (math.isfinite(value) and value == int(value) and 0 <= value <= 7):
        raise MeasurementError(f"code '{text}' is not a whole number from 0 to 7")
    return int(value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m boglpf_meas.noise",
                                     description="Print the noise figures of one noise run.")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--code", help="cutoff code 0 to 7 (default $SIGNOFF_CODE)")
    options = parser.parse_args(argv)

    folder = options.dir if options.dir is not None else os.environ.get("SIGNOFF_DIR")
    code_text = options.code if options.code is not None else os.environ.get("SIGNOFF_CODE")

    try:
        if not folder:
            raise MeasurementError("SIGNOFF_DIR is not set and --dir is not given")
        print_figures(bench_noise(folder, parse_code(code_text)))
    except MeasurementError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
