# ============================================================================
# datasheet_plots.py  datasheet curves and tables from the runs
# ============================================================================

import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from boglpf_meas.errors import MeasurementError
from boglpf_meas.loop import combined_loop_gain
from boglpf_meas.raw import find_plot, read_raw

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

CODES        = range(8)
END_CODES    = (0, 7)
CORNERS      = ("typ", "slow_cold", "fast_hot")
FC_LIMIT_PCT = 20
FIGURE_SIZE  = (6.0, 3.4)     # in
DPI          = 90
MAX_PNG      = 100_000        # bytes

MODEL_FILES = {
    "fc_temperature": ("fc_temperature.csv", ("code", "temp_c", "f3db_mhz")),
    "rail_settle":    ("rail_settle.csv", ("code_from", "code_to", "settle_us")),
    "fc_trim":        ("fc_trim.csv", ("trim", "code", "replica", "f3db_mhz")),
}

TRIM_DEFAULT   = 15
TRIM_LIMIT_PCT = 3
TRIM_CODE      = 3            # the code a receiver trims at
TRIM_TEMP_C    = 25           # temperature of the trim, for the drift table

MODEL_CORNER = "typ"

RUN_FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)_code_(?P<code>\d+)(?:\.0)?(?P<rest>.*)$")


class DatasheetError(Exception):
    pass


def nominal_cutoff(code):
    return 250e6 + 50e6 * code


# ============================================================================
# Run folders
# ============================================================================

class Runs:
    """The run folders of one signoff sim output, by bench, corner and code."""

    def __init__(self, folder, bench):
        self.folder = Path(folder) / "spec" / bench
        self.bench = bench
        if not self.folder.is_dir():
            raise DatasheetError(f"{self.folder}: no runs of bench {bench}, run make "
                                 f"datasheet-runs first")
        self.runs = []
        for path in sorted(self.folder.iterdir()):
            match = RUN_FOLDER.match(path.name)
            if not match:
                raise DatasheetError(f"{path}: run folder name not understood")
            self.runs.append((match["corner"], int(match["code"]), match["rest"], path))

    def one(self, corner, code):
        found = [path for c, k, rest, path in self.runs if (c, k, rest) == (corner, code, "")]
        if len(found) != 1:
            raise DatasheetError(f"{self.folder}: {len(found)} runs at {corner}, code {code}, "
                                 f"not one")
        return found[0]

    def samples(self, corner, code):
        found = [path for c, k, rest, path in self.runs if (c, k) == (corner, code) and rest]
        if not found:
            raise DatasheetError(f"{self.folder}: no mismatch samples at {corner}, code {code}")
        return found


def figures(path):
    """The 'name = number' lines of a run's post log."""
    return log_figures(Path(path) / "post.log")


def log_figures(log):
    try:
        text = log.read_text()
    except OSError:
        raise DatasheetError(f"{log}: missing, so the run gave no figures") from None
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            raise DatasheetError(f"{log}: unparsed line '{line[:60]}'")
        values[name.strip()] = float(value)
    if not values:
        raise DatasheetError(f"{log}: empty")
    return values


def trim_figures(folder, corner):
    """The figures that the trim bench printed at one corner."""
    log = Path(folder) / "spec" / "trim" / corner / "command.log"
    values = log_figures(log)
    missing = [name for name in ["trim_code", "untrimmed_error_pct", "rail_max_v"]
               + [f"code{code}_error_pct" for code in CODES] if name not in values]
    if missing:
        raise DatasheetError(f"{log}: no {', '.join(missing)}")
    return values


def run_log_value(path, name):
    """A value that the deck printed into its run log."""
    log = Path(path) / "run.log"
    matches = re.findall(rf"^{re.escape(name)} = (\S+)", log.read_text(), re.M)
    if len(matches) != 1:
        raise DatasheetError(f"{log}: {len(matches)} lines give {name}, not one")
    return float(matches[0])


# ============================================================================
# Curves
# ============================================================================

def new_axes(ylabel, xlabel, log_x=False):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    if log_x:
        axes.set_xscale("log")
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    return figure, axes


def save(figure, path, written):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > MAX_PNG:
        raise DatasheetError(f"{path}: {size} bytes, above the {MAX_PNG} allowed")
    written.append(path)


def response(path):
    plot = find_plot(read_raw(path / "ac.raw"), ["frequency", "v(outp)", "v(outn)",
                                                 "v(srcp)", "v(srcn)"])
    freq = np.real(plot["frequency"])
    h = (plot["v(outp)"] - plot["v(outn)"]) / (plot["v(srcp)"] - plot["v(srcn)"])
    return freq, 20 * np.log10(np.abs(h))


def plot_response(response_runs, out, written):
    figure, axes = new_axes("|H|, dB", "frequency, Hz", log_x=True)
    for code in CODES:
        freq, level = response(response_runs.one("typ", code))
        axes.plot(freq, level, linewidth=1, label=f"code {code}")
    axes.set_xlim(1e7, 4e9)
    axes.set_ylim(-50, 5)
    axes.legend(fontsize=7, ncol=2)
    save(figure, out / "datasheet_response.png", written)


def plot_cutoff_error(errors, out, written):
    figure, axes = new_axes("f-3dB error, %", "code")
    for corner in CORNERS:
        axes.plot(list(CODES), [errors[corner][code] for code in CODES], marker="o",
                  linewidth=1, label=corner)
    for limit in (-FC_LIMIT_PCT, FC_LIMIT_PCT):
        axes.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    axes.set_ylim(-25, 25)
    axes.legend(fontsize=8)
    save(figure, out / "datasheet_cutoff_error.png", written)


def plot_mismatch(samples, out, written):
    figure, axes = new_axes("samples", "f-3dB error, %")
    bins = np.arange(math.floor(min(min(v) for v in samples.values())) - 0.5,
                     math.ceil(max(max(v) for v in samples.values())) + 1.0, 0.5)
    for code, values in samples.items():
        axes.hist(values, bins=bins, alpha=0.6, label=f"code {code}, {len(values)} samples")
    axes.legend(fontsize=8)
    save(figure, out / "datasheet_mismatch.png", written)


def loop_gain(path):
    plots = read_raw(path / "loop.raw")
    voltage = find_plot(plots, ["frequency", "v(ret)", "v(fwd)"])
    current = find_plot(plots, ["frequency", "i(i_ret)", "i(i_fwd)"])
    t_voltage = -voltage["v(ret)"] / voltage["v(fwd)"]
    t_current = current["i(i_ret)"] / current["i(i_fwd)"]
    return np.real(voltage["frequency"]), combined_loop_gain(t_voltage, t_current)


def plot_loop(typ_runs, out, written):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.0, 4.4), dpi=DPI, sharex=True)
    for code in END_CODES:
        freq, t = loop_gain(typ_runs.one("typ", code))
        magnitude.semilogx(freq, 20 * np.log10(np.abs(t)), linewidth=1, label=f"code {code}")
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(t))), linewidth=1)
    magnitude.axhline(0, color="black", linewidth=0.6)
    phase.axhline(-180, color="black", linewidth=0.6)
    magnitude.set_ylabel("|T|, dB")
    phase.set_ylabel("phase of T, deg")
    phase.set_xlabel("frequency, Hz")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    magnitude.legend(fontsize=8)
    save(figure, out / "datasheet_loop_gain.png", written)


def plot_startup(typ_runs, out, written):
    figure, axes = new_axes("VRAIL, V", "time, us")
    for code in END_CODES:
        plot = find_plot(read_raw(typ_runs.one("typ", code) / "startup.raw"),
                         ["time", "v(vrail)"])
        axes.plot(np.real(plot["time"]) * 1e6, np.real(plot["v(vrail)"]), linewidth=1,
                  label=f"enable at code {code}, step to code {7 - code} at 3 us")
    axes.axhline(1.3, color="black", linestyle="--", linewidth=0.8, label="rail limit")
    axes.legend(fontsize=8, loc="lower right")
    save(figure, out / "datasheet_startup.png", written)


def plot_common_mode(typ_runs, out, written):
    figure, axes = new_axes("output common mode, mV from final", "time, ns")
    for code in END_CODES:
        plot = find_plot(read_raw(typ_runs.one("typ", code) / "cm.raw"),
                         ["time", "v(outp)", "v(outn)"])
        t = np.real(plot["time"])
        common = np.real(plot["v(outp)"] + plot["v(outn)"]) / 2
        window = t <= 60e-9
        axes.plot(t[window] * 1e9, (common[window] - common[-1]) * 1e3, linewidth=1,
                  label=f"code {code}")
    for band in (-2, 2):
        axes.axhline(band, color="black", linestyle="--", linewidth=0.8,
                     label="2 mV band" if band > 0 else None)
    axes.legend(fontsize=8)
    save(figure, out / "datasheet_cm_step.png", written)


def plot_noise(typ_runs, out, written):
    figure, axes = new_axes("output noise, nV/sqrt(Hz)", "frequency, Hz", log_x=True)
    for code in END_CODES:
        plot = find_plot(read_raw(typ_runs.one("typ", code) / "noise.raw"),
                         ["frequency", "onoise_spectrum"])
        axes.plot(np.real(plot["frequency"]), np.real(plot["onoise_spectrum"]) * 1e9,
                  linewidth=1, label=f"code {code}")
    axes.set_yscale("log")
    axes.legend(fontsize=8)
    save(figure, out / "datasheet_noise.png", written)


# ============================================================================
# Model records
# ============================================================================

def model_records(folder):
    records = {}
    for key, (name, columns) in MODEL_FILES.items():
        path = Path(folder) / name
        if not path.is_file():
            raise DatasheetError(f"{path}: missing, so the model's curves can't be drawn; "
                                 f"run make model-records")
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if tuple(reader.fieldnames or ()) [:len(columns)] != columns:
                raise DatasheetError(f"{path}: columns {reader.fieldnames}, expected "
                                     f"{', '.join(columns)} first")
            rows = []
            for row in reader:
                if row.get("corner", MODEL_CORNER) != MODEL_CORNER:
                    continue
                rows.append({column: float(row[column]) for column in columns})
        if not rows:
            raise DatasheetError(f"{path}: no records at the {MODEL_CORNER} corner")
        records[key] = rows
    return records


def plot_model(records, out, written):
    figure, axes = new_axes("f-3dB error, %", "temperature, C")
    for code in CODES:
        rows = sorted((r for r in records["fc_temperature"] if r["code"] == code),
                      key=lambda r: r["temp_c"])
        if not rows:
            raise DatasheetError(f"fc_temperature.csv has no records at code {code}")
        axes.plot([r["temp_c"] for r in rows],
                  [100 * (r["f3db_mhz"] * 1e6 / nominal_cutoff(code) - 1) for r in rows],
                  linewidth=1, label=f"code {code}")
    axes.legend(fontsize=7, ncol=2)
    save(figure, out / "datasheet_model_fc_temperature.png", written)

    # The worst settling over the records of a pair, where several
    # temperatures were run.
    grid = np.full((8, 8), np.nan)
    for r in records["rail_settle"]:
        cell = (int(r["code_from"]), int(r["code_to"]))
        grid[cell] = np.fmax(grid[cell], r["settle_us"])
    figure, axes = plt.subplots(figsize=(4.6, 3.8), dpi=DPI)
    image = axes.imshow(grid, origin="lower", cmap="viridis")
    axes.set_xlabel("to code")
    axes.set_ylabel("from code")
    figure.colorbar(image, ax=axes, label="rail settling, us")
    save(figure, out / "datasheet_model_settle.png", written)

    rows = sorted(records["fc_trim"], key=lambda r: r["trim"])
    if [int(r["trim"]) for r in rows] != list(range(32)):
        raise DatasheetError("fc_trim.csv does not hold each TRIM code 0 to 31 once")
    default = next(r["f3db_mhz"] for r in rows if r["trim"] == TRIM_DEFAULT)
    figure, axes = new_axes("f-3dB against the default TRIM", "TRIM")
    axes.plot([r["trim"] for r in rows], [r["f3db_mhz"] / default for r in rows], marker=".",
              linewidth=1, label=f"model, typ, code {TRIM_CODE}")
    axes.plot([r["trim"] for r in rows], [128 / (158 - 2 * r["trim"]) for r in rows],
              linestyle="--", linewidth=0.8, color="black", label="128 / M")
    axes.legend(fontsize=8)
    save(figure, out / "datasheet_model_fc_trim.png", written)


# ============================================================================
# Tables
# ============================================================================

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def tables(runs, errors, samples):
    response_runs, typ = runs["response"], runs["typ"]
    parts = ["Generated by scripts/datasheet_plots.py from the runs of make datasheet-runs.", ""]

    rows = []
    for code in CODES:
        ac = figures(response_runs.one("typ", code))
        hd3 = figures(typ["hd3"].one("typ", code))
        rail = run_log_value(response_runs.one("typ", code), "vrail_v")
        rows.append((str(code), f"{nominal_cutoff(code) / 1e6:.0f}", f"{ac['f3db_mhz']:.1f}",
                     f"{ac['fc_error_pct']:+.2f}", f"{ac['ripple_db']:.2f}",
                     f"{ac['rejection_db']:.2f}", f"{rail:.3f}", f"{hd3['hd3_dbc']:.1f}",
                     f"{hd3['p3v3_mw']:.2f}"))
    parts += ["typ, every code (response and typ runs)", "",
              table(("code", "nominal MHz", "f-3dB MHz", "error %", "ripple dB",
                     "rejection dB", "rail V", "HD3 dBc", "power mW"), rows), ""]

    rows = [(corner, *[f"{errors[corner][code]:+.2f}" for code in CODES]) for corner in CORNERS]
    parts += ["f-3dB error in % by corner and code (response run)", "",
              table(("corner", *[str(code) for code in CODES]), rows), ""]

    rows = []
    for code, values in samples.items():
        rows.append((str(code), str(len(values)), f"{statistics.mean(values):+.2f}",
                     f"{statistics.stdev(values):.2f}", f"{min(values):+.2f}",
                     f"{max(values):+.2f}"))
    parts += ["mismatch at typ (mismatch run)", "",
              table(("code", "samples", "mean %", "sigma %", "least %", "greatest %"), rows),
              ""]

    rows = []
    for code in END_CODES:
        loop = figures(typ["loop"].one("typ", code))
        startup = figures(typ["startup"].one("typ", code))
        cm = figures(typ["cm"].one("typ", code))
        rows.append((str(code), f"{loop['pm_deg']:.1f}", f"{loop['ugf_mhz']:.3g}",
                     f"{startup['settle_us']:.2f}", f"{startup['rail_peak_v']:.3f}",
                     f"{cm['settle_ns']:.2f}"))
    parts += ["loop, start-up and common mode at typ (typ run)", "",
              table(("code", "loop PM deg", "crossover MHz", "rail settle us", "rail peak V",
                     "cm settle ns"), rows), ""]

    rows = []
    for corner in CORNERS:
        trim = runs["trim"][corner]
        rows.append((corner, f"{trim['untrimmed_error_pct']:+.2f}", f"{trim['trim_code']:.0f}",
                     *[f"{trim[f'code{code}_error_pct']:+.2f}" for code in CODES],
                     f"{trim['rail_max_v']:.3f}"))
    parts += [f"trimmed f-3dB error in % by corner and code, one search at code {TRIM_CODE} "
              f"(trim run)", "",
              table(("corner", f"untrimmed, code {TRIM_CODE}", "TRIM",
                     *[str(code) for code in CODES], "highest rail V"), rows), ""]

    noise = {code: figures(typ["noise"].one("typ", code)) for code in END_CODES}
    items = (
        ("band", lambda n: f"{n['f_low_hz']:.0f} Hz to {n['f_stop_mhz']:.0f} MHz"),
        ("output noise, uV rms", lambda n: f"{n['out_noise_uv']:.1f}"),
        ("dynamic range at 300 mVppd, dB", lambda n: f"{n['dynamic_range_db']:.1f}"),
        ("lv MOS, uV", lambda n: f"{n['class_lv_mos_uv']:.1f}"),
        ("of which channel thermal (idid), uV", lambda n: f"{n['mos_idid_uv']:.1f}"),
        ("of which induced gate (igig), uV", lambda n: f"{n['mos_igig_uv']:.1f}"),
        ("of which flicker, uV", lambda n: f"{n['mos_flicker_uv']:.1f}"),
        ("hv MOS, uV", lambda n: f"{n['class_hv_mos_uv']:.3f}"),
        ("rppd, uV", lambda n: f"{n['class_rppd_uv']:.3f}"),
        ("100 ohm source, uV", lambda n: f"{n['class_source_uv']:.1f}"),
        ("other bench elements, uV", lambda n: f"{n['class_other_uv']:.3f}"),
        ("ladder core, uV", lambda n: f"{n['block_ladder_uv']:.1f}"),
        ("replica, uV", lambda n: f"{n['block_rep_uv']:.2f}"),
        ("tap string, amplifier, driver, logic, uV", lambda n: ", ".join(
            f"{n[f'block_{block}_uv']:.3f}" for block in ("tap", "amp", "drv", "ctrl"))),
    )
    rows = [(label, *[text(noise[code]) for code in END_CODES]) for label, text in items]
    parts += ["noise at typ, estimate from .noise (typ run)", "",
              table(("figure", *[f"code {code}" for code in END_CODES]), rows), ""]
    return "\n".join(parts)


def model_tables(records):
    """Trim range and step, and the drift after a trim, from the model's records."""
    rows = sorted(records["fc_trim"], key=lambda r: r["trim"])
    default = next(r["f3db_mhz"] for r in rows if r["trim"] == TRIM_DEFAULT)
    ratios = [r["f3db_mhz"] / default for r in rows]
    steps = [100 * (b / a - 1) for a, b in zip(ratios, ratios[1:])]
    parts = ["Generated by scripts/datasheet_plots.py from the records of make model-records.",
             "", f"trim at typ, code {TRIM_CODE} (model)", "",
             table(("lowest ratio", "highest ratio", "least step %", "greatest step %"),
                   [(f"{min(ratios):.4f}", f"{max(ratios):.4f}", f"{min(steps):.2f}",
                     f"{max(steps):.2f}")]), ""]

    drift = []
    for code in CODES:
        curve = {r["temp_c"]: r["f3db_mhz"] for r in records["fc_temperature"]
                 if r["code"] == code}
        if TRIM_TEMP_C not in curve:
            raise DatasheetError(f"fc_temperature.csv has no record at {TRIM_TEMP_C} C, "
                                 f"code {code}")
        low, high = min(curve), max(curve)
        drift.append((str(code), f"{100 * (curve[low] / curve[TRIM_TEMP_C] - 1):+.2f}",
                      f"{100 * (curve[high] / curve[TRIM_TEMP_C] - 1):+.2f}"))
    parts += [f"cutoff drift after a trim at {TRIM_TEMP_C} C, typ (model)", "",
              table(("code", f"at {min(curve):g} C, %", f"at {max(curve):g} C, %"), drift), ""]
    return "\n".join(parts)


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves.")
    parser.add_argument("--runs", required=True, help="output folder of make datasheet-runs")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    parser.add_argument("--tables", required=True, help="markdown file for the tables")
    parser.add_argument("--model", help="folder of the model's CSV records; without it the "
                                        "model's curves are left out")
    options = parser.parse_args(argv)

    runs_folder, out = Path(options.runs), Path(options.out)
    written = []
    try:
        runs = {name: Runs(runs_folder / name, "ac") for name in ("response", "mismatch")}
        runs["typ"] = {bench: Runs(runs_folder / "typ", bench)
                       for bench in ("hd3", "loop", "startup", "cm", "noise")}
        runs["trim"] = {corner: trim_figures(runs_folder / "trim", corner) for corner in CORNERS}

        errors = {corner: {code: figures(runs["response"].one(corner, code))["fc_error_pct"]
                           for code in CODES} for corner in CORNERS}
        samples = {code: [figures(path)["fc_error_pct"]
                          for path in runs["mismatch"].samples("typ", code)]
                   for code in END_CODES}

        typ = runs["typ"]
        plot_response(runs["response"], out, written)
        plot_cutoff_error(errors, out, written)
        plot_mismatch(samples, out, written)
        plot_loop(typ["loop"], out, written)
        plot_startup(typ["startup"], out, written)
        plot_common_mode(typ["cm"], out, written)
        plot_noise(typ["noise"], out, written)
        if options.model:
            plot_model(model_records(options.model), out, written)

        text = tables(runs, errors, samples)
        if options.model:
            text += "\n" + model_tables(model_records(options.model))
        Path(options.tables).write_text(text + "\n")
    except (DatasheetError, MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    for path in written:
        print(f"wrote {path}")
    if not options.model:
        print("model records not given, so the model's curves were not drawn")
    return 0


if __name__ == "__main__":
    sys.exit(main())
