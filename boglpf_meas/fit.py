# ============================================================================
# fit.py  parameters of the Verilog-A model from block runs
# ============================================================================

import math
import re
from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

# ----------------------------------------------------------------------------
# Design constants
# ----------------------------------------------------------------------------

REPLICA_SUBUNITS = 128       # at the default trim
TRIM_DEFAULT     = 15
TRIM_CODES       = 32
ACTIVE_SUBUNITS  = (5, 5, 7, 7, 9, 9, 11, 11)    # sub-units on in every unit, by code
POLY_DEGREE      = 3
FIT_HALF_WIDTH   = 0.15      # V each side of the lock rail
FIT_TOLERANCE    = 2e-3      # largest relative residual of a polynomial fit
NODE_FREQUENCY   = 30e6      # Hz, far below the inverters' excess phase
LOOP_CROSSOVER   = 1e6       # Hz, the replica loop's planned crossover
LOOP_CAPACITANCE = 1e-9      # F, the model loop's integrating node

# Widths of each ring's self-loaded and cross-coupled inverters against a
# sub-unit inverter, nodes 1 to 3.
RING_SELF        = (1.9, 0.5, 1.972)
RING_CROSS       = (1.0, 0.612, 1.0)

SUBUNIT_COLUMNS  = ("v-sweep", "trip_v", "g_s", "gin_s", "go_s", "goin_s")
NODE_PORTS       = (("inp", "inn"), ("n1p", "n1n"), ("n2p", "n2n"), ("outp", "outn"))


class FitError(MeasurementError):
    """A block run that is missing, garbled or gives no sensible fit."""


@dataclass
class Polynomial:
    """Cubic in (rail - center), valid from low to high."""

    center: float
    coefficients: tuple
    low: float
    high: float

    def __call__(self, rail):
        x = np.asarray(rail, dtype=float) - self.center
        return sum(c * x ** n for n, c in enumerate(self.coefficients))

    def slope(self, rail):
        x = np.asarray(rail, dtype=float) - self.center
        return sum(n * c * x ** (n - 1) for n, c in enumerate(self.coefficients) if n)


def replica_subunits(trim):
    """Sub-units in the replica at a TRIM code, 158 at code 0 down to 96 at code 31."""
    if trim not in range(TRIM_CODES):
        raise FitError(f"trim {trim} lies outside 0 to {TRIM_CODES - 1}")
    return REPLICA_SUBUNITS + 2 * (TRIM_DEFAULT - trim)


def active_subunits(code):
    if code not in range(len(ACTIVE_SUBUNITS)):
        raise FitError(f"code {code} lies outside 0 to {len(ACTIVE_SUBUNITS) - 1}")
    return ACTIVE_SUBUNITS[code]


# ============================================================================
# Sub-unit against the rail
# ============================================================================

def read_subunit_table(path):
    """Columns of the sub-unit sweep written by wrdata, keyed by name."""
    try:
        lines = open(path, encoding="ascii").read().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"{path}: can't read the sub-unit table ({error})") from None

    rows = [line.split() for line in lines if line.strip()]
    if not rows or tuple(rows[0]) != SUBUNIT_COLUMNS:
        raise FitError(f"{path}: the sub-unit table must start with the columns "
                       f"{' '.join(SUBUNIT_COLUMNS)}")
    if any(len(row) != len(SUBUNIT_COLUMNS) for row in rows):
        raise FitError(f"{path}: the sub-unit table has rows of unequal length")
    try:
        table = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise FitError(f"{path}: the sub-unit table holds a value that is not a number") from None
    if len(table) <= 2 * POLY_DEGREE:
        raise FitError(f"{path}: the sub-unit table has {len(table)} rows, too few for a fit")
    if not np.isfinite(table).all():
        raise FitError(f"{path}: the sub-unit table holds NaN or infinity")
    if (np.diff(table[:, 0]) <= 0).any():
        raise FitError(f"{path}: the rail does not rise through the sub-unit table")
    return {name: table[:, index] for index, name in enumerate(SUBUNIT_COLUMNS)}


def fit_polynomial(rail, value, center, what):
    """Cubic fit of value against the rail over center +- FIT_HALF_WIDTH."""
    rail = np.asarray(rail, dtype=float)
    value = np.asarray(value, dtype=float)
    low, high = center - FIT_HALF_WIDTH, center + FIT_HALF_WIDTH
    if rail[0] > low or rail[-1] < high:
        raise FitError(f"{what}: the sweep, {rail[0]:.4g} to {rail[-1]:.4g} V, does not cover "
                       f"{low:.4g} to {high:.4g} V about the lock")

    chosen = (rail >= low) & (rail <= high)
    if (value[chosen] <= 0).any():
        raise FitError(f"{what} is not positive everywhere from {low:.4g} to {high:.4g} V")

    coefficients = np.polynomial.polynomial.polyfit(rail[chosen] - center, value[chosen],
                                                    POLY_DEGREE)
    fitted = Polynomial(center, tuple(float(c) for c in coefficients), low, high)
    residual = np.max(np.abs(fitted(rail[chosen]) / value[chosen] - 1))
    if residual > FIT_TOLERANCE:
        raise FitError(f"{what}: the cubic misses the sweep by {100 * residual:.3g} %")
    if (fitted.slope(rail[chosen]) <= 0).any():
        raise FitError(f"{what} does not rise with the rail from {low:.4g} to {high:.4g} V")
    return fitted


# ============================================================================
# Echoed figures
# ============================================================================

def read_echoed(text, names, source):
    """Values of the lines 'fit_NAME value' that a deck echoed."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^fit_{re.escape(name)}\s+(\S+)\s*$", text)
        if len(matches) != 1:
            raise FitError(f"{source}: expected one line 'fit_{name} value', found {len(matches)}")
        try:
            value = float(matches[0])
        except ValueError:
            raise FitError(f"{source}: fit_{name} is '{matches[0]}', not a number") from None
        if not math.isfinite(value):
            raise FitError(f"{source}: fit_{name} is not finite")
        found[name] = value
    return found


def lock_rail(text, source):
    """The rail where the sense error crosses zero, checked against the sweep's ends."""
    values = read_echoed(text, ("lock_rail_v", "err_low_v", "err_high_v"), source)
    if not (values["err_low_v"] > 0 > values["err_high_v"]):
        raise FitError(f"{source}: the sense error runs from {values['err_low_v']:.4g} V to "
                       f"{values['err_high_v']:.4g} V, so it does not fall through zero")
    return values["lock_rail_v"]


# ============================================================================
# Ladder nodes
# ============================================================================

def impedance_matrix(plots):
    """Per-side impedance matrix, one column for each injected node pair."""
    if len(plots) != len(NODE_PORTS):
        raise FitError(f"expected {len(NODE_PORTS)} injection runs, got {len(plots)}")
    freq = np.asarray(plots[0]["frequency"])
    z = np.zeros((freq.size, len(NODE_PORTS), len(NODE_PORTS)), dtype=complex)
    for column, plot in enumerate(plots):
        if not np.array_equal(np.asarray(plot["frequency"]), freq):
            raise FitError("the injection runs were swept at different frequencies")
        for row, (plus, minus) in enumerate(NODE_PORTS):
            # One ampere in at the plus side and out at the minus side.
            z[:, row, column] = (plot[f"v({plus})"] - plot[f"v({minus})"]) / 2
    if not np.isfinite(z).all():
        raise FitError("the node impedances hold NaN or infinity")
    return freq, z


def node_admittance(freq, z, f_node=NODE_FREQUENCY):
    """Per-side admittance matrix at f_node, from the impedance matrix."""
    if not freq[0] <= f_node <= freq[-1]:
        raise FitError(f"{f_node:.4g} Hz lies outside the sweep of the node runs")
    index = int(np.argmin(np.abs(np.log(freq / f_node))))
    if abs(math.log(freq[index] / f_node)) > 0.05:
        raise FitError(f"the node runs have no point near {f_node:.4g} Hz")
    try:
        y = np.linalg.inv(z[index])
    except np.linalg.LinAlgError:
        raise FitError("the node impedance matrix is singular") from None
    return freq[index], y


def node_conductance(freq, z, f_node=NODE_FREQUENCY):
    """Per-side conductance of nodes 1 to 3, Re(Y) on the diagonal."""
    _, y = node_admittance(freq, z, f_node)
    return np.diag(y).real[1:]


def width_conductance(code, g, go, gj):
    """Node conductance that the rings' widths and the units' outputs give, nodes 1 to 3."""
    active = active_subunits(code)
    rings = [active * ((loaded - cross) * g + (loaded + cross) * go)
             for loaded, cross in zip(RING_SELF, RING_CROSS)]
    outputs = [2 * active * gj + active * go, 2 * active * go, active * go]
    return np.array(rings) + np.array(outputs)


def node_capacitance(freq, z, f_node=NODE_FREQUENCY):
    """Per-side capacitance matrix of the input and nodes 1 to 3, Im(Y) over omega."""
    at, y = node_admittance(freq, z, f_node)
    capacitance = y.imag / (2 * math.pi * at)
    if (np.diag(capacitance) <= 0).any():
        raise FitError(f"a node's capacitance is not positive: {np.diag(capacitance)}")
    return capacitance


# ============================================================================
# Loop and model card
# ============================================================================

def loop_gain(g, rail, crossover=LOOP_CROSSOVER, capacitance=LOOP_CAPACITANCE,
              subunits=REPLICA_SUBUNITS):
    """Model loop's error gain, so that it crosses over at the given frequency at this rail."""
    slope = float(g.slope(rail))
    level = float(g(rail))
    return 2 * math.pi * crossover * capacitance * subunits * level ** 2 / slope


def model_parameters(code, lock, subunit, node_c, node_g, trim=TRIM_DEFAULT):
    """Parameters of the model at one code and trim, from the fitted blocks."""
    active_subunits(code)
    replica = replica_subunits(trim)
    names = {"g_s": "gm", "go_s": "go", "gin_s": "gi", "goin_s": "gj"}
    fits = {key: fit_polynomial(subunit["v-sweep"], subunit[key], lock, key) for key in names}
    trip = np.polynomial.polynomial.polyfit(subunit["v-sweep"], subunit["trip_v"], 1)

    parameters = {"code": code, "trim": trim,
                  "vfit": lock, "vlow": lock - FIT_HALF_WIDTH, "vhigh": lock + FIT_HALF_WIDTH}
    for key, prefix in names.items():
        for order, value in enumerate(fits[key].coefficients):
            parameters[f"{prefix}{order}"] = value
    parameters |= {
        "cm0": float(trip[0]), "cm1": float(trip[1]),
        "gtap": replica * float(fits["g_s"](lock)),
        "aloop": loop_gain(fits["g_s"], lock, subunits=replica),
        "cloop": LOOP_CAPACITANCE,
    }

    # rings and the node conductance that their widths leave out
    widths = width_conductance(code, *(float(fits[key](lock)) for key in ("g_s", "go_s", "goin_s")))
    for node, (loaded, cross) in enumerate(zip(RING_SELF, RING_CROSS), 1):
        parameters[f"kd{node}"], parameters[f"kc{node}"] = loaded, cross
        parameters[f"gres{node}"] = float(node_g[node - 1] - widths[node - 1])

    for row in range(len(NODE_PORTS)):
        for column in range(len(NODE_PORTS)):
            parameters[f"c{row}{column}"] = float(node_c[row, column])
    return parameters


def model_card(parameters, name="boglpf_fitted"):
    lines = [f".model {name} boglpf"]
    lines += [f"+ {key} = {value:.10g}" if isinstance(value, float) else f"+ {key} = {value}"
              for key, value in parameters.items()]
    return "\n".join(lines) + "\n"
