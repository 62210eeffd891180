# ============================================================================
# model_bench.py  model bench: block fits, model and transistor reference
# ============================================================================

"""Fit the Verilog-A model at one corner and code and compare it with the circuit."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import fit
from .checks import print_figures
from .cputime import record_children
from .errors import MeasurementError
from .raw import find_plot, read_raw
from .response import F_PASS, f3db, gain_db_at

ROOT      = Path(__file__).resolve().parent.parent
DECKS     = ROOT / "benches" / "model"
OSDI      = ROOT / "build" / "model" / "boglpf.osdi"
RESPONSE  = ["frequency", "v(outp)", "v(outn)", "v(srcp)", "v(srcn)"]
NODE_RAWS = [f"ladder{index}.raw" for index in range(len(fit.NODE_PORTS))]

# Lines of an ngspice log that void its results.
SPICE_ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|"
                         r"interrupted due to error|timestep too small|no such vector|"
                         r"^\s*\S+\s*.*failed!|unable to open|transient op")


class BenchError(MeasurementError):
    """A simulation of the model bench that failed or gave no figure."""


# ============================================================================
# Running decks
# ============================================================================

class Runner:
    """Writes the bench's decks into the run folder and runs ngspice on them."""

    def __init__(self, folder, header, netlist, init_dir):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.init_dir = Path(init_dir)

    def deck(self, name, parameters=None):
        text = (DECKS / f"{name}.cir").read_text()
        for key, value in (("SIGNOFF_HEADER", self.header), ("SIGNOFF_NETLIST", self.netlist),
                           ("SIGNOFF_DIR", self.folder), ("ROOT", ROOT)):
            text = text.replace(f"${key}", str(value))
        lines = [f".param {key} = {value:.10g}" for key, value in (parameters or {}).items()]
        text = re.sub(r"(?im)^\.end\s*$", "\n".join(lines + [".end"]), text)
        return text

    def run(self, name, parameters=None, label=None):
        """Run deck NAME, saved with its log under LABEL (default NAME)."""
        label = label or name
        path = self.folder / f"{label}.cir"
        log = self.folder / f"{label}.log"
        path.write_text(self.deck(name, parameters))
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.init_dir), OMP_NUM_THREADS="1")
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=stream,
                                  stderr=subprocess.STDOUT, env=environment)
        text = log.read_text(errors="replace")
        bad = SPICE_ERROR.search(text)
        if done.returncode or bad:
            reason = bad.group(0).strip() if bad else f"exit code {done.returncode}"
            raise BenchError(f"ngspice failed on {path.name} ({reason}); see {log}")
        return text

    def plot(self, file_name, names):
        return find_plot(read_raw(self.folder / file_name), names)


def ladder_with_nodes(netlist_text):
    """The ladder subcircuit as simulated, renamed, with its inner nodes as ports."""
    found = re.search(r"(?ims)^\.subckt\s+boglpf_ladder\s(.*?)^\.ends\b[^\n]*", netlist_text)
    if not found:
        raise BenchError("the netlist holds no subcircuit boglpf_ladder")
    body = found.group(0)
    head, _, rest = body.partition("\n")
    while rest.startswith("+"):
        more, _, rest = rest.partition("\n")
        head += " " + more[1:].strip()
    for node in ("n1p", "n1n", "n2p", "n2n"):
        if not re.search(rf"(?im)\s{node}(\s|$)", rest):
            raise BenchError(f"the ladder in the netlist has no node {node}")
    head = re.sub(r"(?i)^\.subckt\s+boglpf_ladder\b", ".subckt boglpf_ladder_nodes", head)
    return f"{head} n1p n1n n2p n2n\n{rest}\n"


def response_figures(plot):
    freq = plot["frequency"]
    h = (plot["v(outp)"] - plot["v(outn)"]) / (plot["v(srcp)"] - plot["v(srcn)"])
    return f3db(freq, h), gain_db_at(freq, h, F_PASS)


# ============================================================================
# Bench
# ============================================================================

def fit_subunit(runner):
    runner.run("subunit")
    return fit.read_subunit_table(runner.folder / "subunit.txt")


def fit_lock(runner, code, trim=fit.TRIM_DEFAULT):
    return fit.lock_rail(runner.run("lock", {"code": code, "trim": trim}), "lock.cir")


def fit_nodes(runner, code, rail):
    """Capacitance matrix and conductance of the ladder's nodes at this code's banks and rail."""
    (runner.folder / "ladder_nodes.spice").write_text(ladder_with_nodes(runner.netlist.read_text()))
    runner.run("ladder", {"code": code, "rail": rail})
    names = ["frequency"] + [f"v({node})" for pair in fit.NODE_PORTS for node in pair]
    freq, z = fit.impedance_matrix([runner.plot(raw, names) for raw in NODE_RAWS])
    return fit.node_capacitance(freq, z), fit.node_conductance(freq, z)


def fit_model(runner, code, subunit=None, trim=fit.TRIM_DEFAULT):
    """Block runs and fits at the runner's corner. Returns the parameters and the lock rail."""
    subunit = fit_subunit(runner) if subunit is None else subunit
    lock = fit_lock(runner, code, trim)
    node_c, node_g = fit_nodes(runner, code, lock)
    return fit.model_parameters(code, lock, subunit, node_c, node_g, trim), lock


def run_model(runner, parameters):
    (runner.folder / "model_card.spice").write_text(fit.model_card(parameters))
    text = runner.run("model")
    rail = fit.read_echoed(text, ("rail_v",), "model.cir")["rail_v"]
    return rail, response_figures(runner.plot("model.raw", RESPONSE))


def run_reference(runner, code):
    text = runner.run("reference", {"code": code})
    rail = fit.read_echoed(text, ("rail_v",), "reference.cir")["rail_v"]
    return rail, response_figures(runner.plot("reference.raw", RESPONSE))


def check_init(init_dir):
    """The model is loaded through the start-up file, so it must name the compiled model."""
    init = Path(init_dir) / ".spiceinit"
    try:
        text = init.read_text()
    except OSError:
        raise BenchError(f"no ngspice start-up file {init}") from None
    if not OSDI.exists():
        raise BenchError(f"{OSDI} is missing; make model builds it")
    loaded = [Path(path).resolve() for path in re.findall(r"(?m)^osdi\s+'?([^'\n]+?)'?\s*$", text)]
    if OSDI.resolve() not in loaded:
        raise BenchError(f"{init} does not load {OSDI}; it must be in [spice] osdi")


def code_of(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"code '{text}' is not a number") from None
    if not (math.isfinite(value) and value == int(value) and int(value) in range(8)):
        raise BenchError(f"code '{text}' is not a whole number from 0 to 7")
    return int(value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m boglpf_meas.model_bench",
                                     description="Fit the boglpf model and compare it with the circuit.")
    parser.parse_args(argv)

    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                     "SIGNOFF_CODE", "SPICE_USERINIT_DIR") if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
        code = code_of(os.environ["SIGNOFF_CODE"])
        check_init(os.environ["SPICE_USERINIT_DIR"])
        runner = Runner(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                        os.environ["SIGNOFF_NETLIST"], os.environ["SPICE_USERINIT_DIR"])

        parameters, lock = fit_model(runner, code)
        model_rail, (model_f3db, model_gain) = run_model(runner, parameters)
        circuit_rail, (circuit_f3db, circuit_gain) = run_reference(runner, code)
        record_children(runner.folder)
    except MeasurementError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    figures = [
        ("fc_error_pct",       100 * (model_f3db / circuit_f3db - 1)),
        ("gain_error_db",      model_gain - circuit_gain),
        ("f3db_mhz",           model_f3db / 1e6),
        ("reference_f3db_mhz", circuit_f3db / 1e6),
        ("gain_db",            model_gain),
        ("reference_gain_db",  circuit_gain),
        ("vrail_v",            model_rail),
        ("lock_rail_v",        lock),
        ("reference_vrail_v",  circuit_rail),
    ]
    try:
        print_figures(figures)
    except MeasurementError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
