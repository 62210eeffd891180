# ============================================================================
# test_fit.py  model parameter fits against known answers
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from boglpf_meas import fit
from boglpf_meas.fit import FitError
from boglpf_meas.model_bench import BenchError, code_of, ladder_with_nodes

CASES = Path(__file__).parent / "cases"

LOCK   = 1.03
G_TRUE = (172e-6, 540e-6, 160e-6, -390e-6)    # S, S/V, S/V^2, S/V^3 about LOCK


def _cubic(rail, coefficients):
    x = rail - LOCK
    return sum(c * x ** n for n, c in enumerate(coefficients))


def _subunit_table(path, g=G_TRUE, step=5e-3):
    rail = np.arange(0.5, 1.45 + step / 2, step)
    columns = {
        "v-sweep": rail,
        "trip_v":  0.47 * rail - 0.01,
        "g_s":     _cubic(rail, g),
        "gin_s":   1.11 * _cubic(rail, g),
        "go_s":    _cubic(rail, g) / 28,
        "goin_s":  1.11 * _cubic(rail, g) / 28,
    }
    lines = [" ".join(columns)]
    lines += [" ".join(f"{columns[name][row]:.10e}" for name in columns) for row in range(rail.size)]
    path.write_text("\n".join(lines) + "\n")
    return path


# ============================================================================
# Sub-unit fits
# ============================================================================

def test_cubic_recovered(tmp_path):
    table = fit.read_subunit_table(_subunit_table(tmp_path / "subunit.txt"))
    fitted = fit.fit_polynomial(table["v-sweep"], table["g_s"], LOCK, "g_s")
    assert fitted.coefficients == pytest.approx(G_TRUE, rel=1e-6, abs=1e-12)
    assert fitted(LOCK) == pytest.approx(G_TRUE[0], rel=1e-9)
    assert fitted.slope(LOCK) == pytest.approx(G_TRUE[1], rel=1e-9)


def test_falling_transconductance_refused(tmp_path):
    falling = tuple(-c if n % 2 else c for n, c in enumerate(G_TRUE))
    table = fit.read_subunit_table(_subunit_table(tmp_path / "subunit.txt", g=falling))
    with pytest.raises(FitError, match="does not rise"):
        fit.fit_polynomial(table["v-sweep"], table["g_s"], LOCK, "g_s")


def test_negative_transconductance_refused(tmp_path):
    negative = tuple(-c for c in G_TRUE)
    table = fit.read_subunit_table(_subunit_table(tmp_path / "subunit.txt", g=negative))
    with pytest.raises(FitError, match="not positive"):
        fit.fit_polynomial(table["v-sweep"], table["g_s"], LOCK, "g_s")


def test_sweep_too_short_refused(tmp_path):
    table = fit.read_subunit_table(_subunit_table(tmp_path / "subunit.txt"))
    with pytest.raises(FitError, match="does not cover"):
        fit.fit_polynomial(table["v-sweep"], table["g_s"], 1.40, "g_s")


def test_model_parameters_at_the_lock(tmp_path):
    table = fit.read_subunit_table(_subunit_table(tmp_path / "subunit.txt"))
    node_c = np.diag([0.2e-12, 1.14e-12, 0.54e-12, 0.95e-12])
    node_c[1, 2] = -8e-15
    residual = np.array([30e-6, -12e-6, 25e-6])
    node_g = fit.width_conductance(3, G_TRUE[0], G_TRUE[0] / 28, 1.11 * G_TRUE[0] / 28) + residual
    parameters = fit.model_parameters(3, LOCK, table, node_c, node_g)
    assert parameters["gtap"] == pytest.approx(128 * G_TRUE[0], rel=1e-6)
    assert parameters["gi0"] / parameters["gm0"] == pytest.approx(1.11, rel=1e-6)
    assert parameters["go0"] == pytest.approx(G_TRUE[0] / 28, rel=1e-6)
    assert parameters["cm1"] == pytest.approx(0.47, rel=1e-9)
    assert (parameters["c22"], parameters["c12"], parameters["c21"]) == (0.54e-12, -8e-15, 0)
    found = [parameters[f"gres{node}"] for node in (1, 2, 3)]
    assert found == pytest.approx(residual, rel=1e-5)
    crossover = (parameters["aloop"] * parameters["gm1"]
                 / (128 * parameters["gm0"] ** 2 * parameters["cloop"]) / (2 * math.pi))
    assert crossover == pytest.approx(fit.LOOP_CROSSOVER, rel=1e-6)


@pytest.mark.parametrize("code", [-1, 8])
def test_code_outside_range_refused(tmp_path, code):
    table = fit.read_subunit_table(_subunit_table(tmp_path / "subunit.txt"))
    with pytest.raises(FitError, match="outside 0 to 7"):
        fit.model_parameters(code, LOCK, table, np.eye(4) * 1e-12, np.zeros(3))


def test_missing_table_refused(tmp_path):
    with pytest.raises(FitError, match="can't read"):
        fit.read_subunit_table(tmp_path / "absent.txt")


def test_garbled_table_refused():
    with pytest.raises(FitError, match="not a number"):
        fit.read_subunit_table(CASES / "fit_subunit_garbled.txt")


def test_swapped_columns_refused():
    with pytest.raises(FitError, match="must start with the columns"):
        fit.read_subunit_table(CASES / "fit_subunit_columns.txt")


def test_truncated_table_refused(tmp_path):
    path = _subunit_table(tmp_path / "subunit.txt")
    text = path.read_text()
    path.write_text(text[:text.rindex(" ")])
    with pytest.raises(FitError, match="unequal length"):
        fit.read_subunit_table(path)


def test_width_conductance_known():
    g, go, gj = 170e-6, 6e-6, 7e-6
    expected = [7 * (0.9 * g + 2.9 * go) + 14 * gj + 7 * go,
                7 * (-0.112 * g + 1.112 * go) + 14 * go,
                7 * (0.972 * g + 2.972 * go) + 7 * go]
    assert fit.width_conductance(2, g, go, gj) == pytest.approx(expected, rel=1e-12)


# ============================================================================
# Lock rail
# ============================================================================

def test_lock_rail_read():
    text = (CASES / "fit_lock.log").read_text()
    assert fit.lock_rail(text, "fit_lock.log") == pytest.approx(1.03089)


def test_rising_error_refused():
    text = (CASES / "fit_lock_rising.log").read_text()
    with pytest.raises(FitError, match="does not fall through zero"):
        fit.lock_rail(text, "fit_lock_rising.log")


def test_failed_measure_refused():
    text = (CASES / "fit_lock_failed.log").read_text()
    with pytest.raises(FitError, match="not a number"):
        fit.lock_rail(text, "fit_lock_failed.log")


def test_missing_echo_refused():
    with pytest.raises(FitError, match="found 0"):
        fit.read_echoed("fit_err_low_v 0.2\n", ("lock_rail_v",), "lock.log")


# ============================================================================
# Ladder nodes
# ============================================================================

def _injection_plots(y, freq):
    """Runs of one differential ampere into each node pair, for a per-side Y."""
    z = np.linalg.inv(y)
    plots = []
    for column in range(len(fit.NODE_PORTS)):
        plot = {"frequency": freq}
        for row, (plus, minus) in enumerate(fit.NODE_PORTS):
            # per side, the pair's difference is twice the node's voltage
            plot[f"v({plus})"] = np.full(freq.size, z[row, column], dtype=complex)
            plot[f"v({minus})"] = -plot[f"v({plus})"]
        plots.append(plot)
    return plots


def _admittance(freq, capacitance, conductance, coupling):
    s = 2j * math.pi * freq
    y = np.diag(conductance + s * capacitance).astype(complex)
    y[1, 0], y[1, 2], y[2, 1], y[2, 3], y[3, 2] = -2.7e-3, 1.2e-3, -1.2e-3, 1.2e-3, -1.2e-3
    y[1, 2] += s * coupling
    return y


def test_node_capacitance_recovered():
    freq = np.array([3e6, 30e6, 300e6])
    capacitance = np.array([0.2e-12, 1.14e-12, 0.54e-12, 0.95e-12])
    conductance = np.array([1e-6, 1.34e-3, -4e-6, 1.34e-3])
    plots = [_injection_plots(_admittance(f, capacitance, conductance, 2e-15), np.array([f]))
             for f in freq]
    merged = [{key: np.concatenate([plots[k][port][key] for k in range(3)])
               for key in plots[0][port]} for port in range(4)]
    found_freq, z = fit.impedance_matrix(merged)
    matrix = fit.node_capacitance(found_freq, z)
    assert np.diag(matrix) == pytest.approx(capacitance, rel=1e-9)
    assert matrix[1, 2] == pytest.approx(2e-15, rel=1e-6)
    assert matrix[2, 1] == pytest.approx(0, abs=1e-21)
    _, y = fit.node_admittance(found_freq, z)
    assert np.diag(y).real == pytest.approx(conductance, rel=1e-9, abs=1e-12)


def test_node_frequency_missing_refused():
    freq = np.array([1e6, 3e6])
    plots = _injection_plots(_admittance(1e6, np.ones(4) * 1e-12, np.ones(4) * 1e-3, 0), freq)
    found_freq, z = fit.impedance_matrix(plots)
    with pytest.raises(FitError, match="outside the sweep"):
        fit.node_capacitance(found_freq, z)


def test_negative_capacitance_refused():
    freq = np.array([30e6])
    capacitance = np.array([0.2e-12, -1.14e-12, 0.54e-12, 0.95e-12])
    plots = _injection_plots(_admittance(30e6, capacitance, np.ones(4) * 1e-3, 0), freq)
    found_freq, z = fit.impedance_matrix(plots)
    with pytest.raises(FitError, match="not positive"):
        fit.node_capacitance(found_freq, z)


def test_missing_injection_run_refused():
    freq = np.array([30e6])
    plots = _injection_plots(_admittance(30e6, np.ones(4) * 1e-12, np.ones(4) * 1e-3, 0), freq)
    with pytest.raises(FitError, match="expected 4 injection runs"):
        fit.impedance_matrix(plots[:3])


# ============================================================================
# Ladder with its nodes
# ============================================================================

LADDER = """* netlist
.subckt boglpf_gm INP INN OUTP OUTN VRAIL VSS BANK BANK_N
.ends boglpf_gm
.subckt boglpf_ladder INP INN OUTP OUTN VRAIL VSS BANK0 BANK1 BANK2
+ BANK_N0 BANK_N1 BANK_N2
X1 n1p n2n VSS VSS sg13_lv_nmos w=1u l=0.3u
X2 n1n n2p VSS VSS sg13_lv_nmos w=1u l=0.3u
.ends boglpf_ladder
"""


def test_ladder_nodes_brought_out():
    text = ladder_with_nodes(LADDER)
    assert text.splitlines()[0] == (".subckt boglpf_ladder_nodes INP INN OUTP OUTN VRAIL VSS "
                                    "BANK0 BANK1 BANK2 BANK_N0 BANK_N1 BANK_N2 n1p n1n n2p n2n")
    assert "boglpf_gm" not in text
    assert text.rstrip().endswith(".ends boglpf_ladder")


def test_ladder_without_node_refused():
    with pytest.raises(BenchError, match="no node n2n"):
        ladder_with_nodes(LADDER.replace("n2n", "n9n"))


def test_netlist_without_ladder_refused():
    with pytest.raises(BenchError, match="no subcircuit boglpf_ladder"):
        ladder_with_nodes(LADDER.replace("boglpf_ladder", "boglpf_other"))


# ============================================================================
# Code from signoff
# ============================================================================

def test_code_as_signoff_passes_it():
    assert code_of("7.0") == 7
    assert code_of("0") == 0


@pytest.mark.parametrize("text", ["7.5", "8.0", "-1", "seven", "", None])
def test_bad_code_refused(text):
    with pytest.raises(BenchError):
        code_of(text)


def test_replica_count_follows_trim():
    counts = [fit.replica_subunits(trim) for trim in range(fit.TRIM_CODES)]
    assert (counts[0], counts[fit.TRIM_DEFAULT], counts[-1]) == (158, 128, 96)
    assert all(a - b == 2 for a, b in zip(counts, counts[1:]))


@pytest.mark.parametrize("trim", [-1, 32])
def test_trim_outside_range_refused(trim):
    with pytest.raises(FitError, match="outside 0 to 31"):
        fit.replica_subunits(trim)


def test_model_parameters_at_a_trim(tmp_path):
    table = fit.read_subunit_table(_subunit_table(tmp_path / "subunit.txt"))
    node_c = np.diag([0.2e-12, 1.14e-12, 0.54e-12, 0.95e-12])
    parameters = fit.model_parameters(3, LOCK, table, node_c, np.zeros(3), trim=31)
    assert parameters["trim"] == 31
    assert parameters["gtap"] == pytest.approx(96 * G_TRUE[0], rel=1e-6)
