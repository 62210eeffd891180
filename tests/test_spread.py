# ============================================================================
# test_spread.py  mismatch spread and its input
# ============================================================================

import pytest

from boglpf_meas.errors import MeasurementError
from boglpf_meas.spread import read_samples, spread


def test_known_spread():
    mean, sigma, worst = spread([1.0, 2.0, 3.0, 4.0], "max")
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(1.2909944, rel=1e-6)
    assert worst == 4.0


@pytest.mark.parametrize("values", [[-7.0, 3.0, 5.0], [5.0, 3.0, -7.0]])
def test_worst_in_both_orders(values):
    assert spread(values, "abs")[2] == -7.0
    assert spread(values, "min")[2] == -7.0
    assert spread(values, "max")[2] == 5.0


@pytest.mark.parametrize("values", [[1.0], [1.0, float("nan")]])
def test_spread_refuses(values):
    with pytest.raises(MeasurementError):
        spread(values, "max")


def _values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_read_samples(tmp_path):
    path = _values(tmp_path / "values.csv", [
        "mc_fc_error,typ code=7.0 sample 2,-3.5,%,schematic",
        "mc_fc_error,typ code=7.0 sample 1,1.5,%,schematic",
        "mc_ripple,typ code=7.0 sample 1,1.2,dB,schematic",
        "mc_fc_error,slow_cold code=0.0 sample 1,-12,%,schematic",
    ])
    groups = read_samples(path, "mc_fc_error")
    assert groups == {("typ", 7): [1.5, -3.5], ("slow_cold", 0): [-12.0]}


@pytest.mark.parametrize("line", ["mc_fc_error,typ code=7.0,1.5,%,schematic",
                                  "mc_fc_error,typ code=7.0 sample 1,abc,%,schematic"])
def test_read_samples_garbled(tmp_path, line):
    path = _values(tmp_path / "values.csv", [line])
    with pytest.raises(MeasurementError):
        read_samples(path, "mc_fc_error")


def test_read_samples_missing(tmp_path):
    with pytest.raises(MeasurementError):
        read_samples(tmp_path / "none.csv", "mc_fc_error")
    path = _values(tmp_path / "values.csv", ["mc_ripple,typ code=7.0 sample 1,1.2,dB,schematic"])
    with pytest.raises(MeasurementError):
        read_samples(path, "mc_fc_error")
