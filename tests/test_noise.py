# ============================================================================
# test_noise.py  integrated noise and device terms
# ============================================================================

import math

import numpy as np
import pytest

from boglpf_meas.errors import MeasurementError
from boglpf_meas.noise import (bench_noise, device_block, device_class, dynamic_range_db,
                               integrate_density, read_device_terms)


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

def test_white_noise_integrates_to_density_squared_times_band():
    freq = np.logspace(3, 8, 101)
    density = np.full_like(freq, 10e-9)
    assert integrate_density(freq, density, 1e3, 1e8) == pytest.approx(1e-16 * (1e8 - 1e3))


def test_flicker_noise_integrates_to_a_logarithm():
    freq = np.logspace(2, 6, 41)
    density = np.sqrt(1e-12 / freq)
    assert integrate_density(freq, density, 1e2, 1e6) == pytest.approx(1e-12 * math.log(1e4))


def test_band_edge_inside_a_step_is_interpolated():
    freq = np.array([1e3, 1e4, 1e5])
    density = np.full(3, 1e-9)
    assert integrate_density(freq, density, 1e3, 5e4) == pytest.approx(1e-18 * (5e4 - 1e3))


@pytest.mark.parametrize("density", [[1e-9, float("nan"), 1e-9], [1e-9, 0.0, 1e-9]])
def test_garbled_density_fails(density):
    with pytest.raises(MeasurementError):
        integrate_density([1e3, 1e4, 1e5], density, 1e3, 1e5)


def test_band_outside_sweep_fails():
    with pytest.raises(MeasurementError):
        integrate_density([1e3, 1e4], [1e-9, 1e-9], 1e3, 1e6)


def test_dynamic_range_of_300_mvppd():
    assert dynamic_range_db(0.15 / math.sqrt(2) / 1000) == pytest.approx(60.0)


# ----------------------------------------------------------------------------
# Device terms
# ----------------------------------------------------------------------------

DEVICES = """\
onoise_total = 5.0000000000e-04
onoise_total_n.xdut.xcore.xladder.x1.nsg13_lv_nmos = 9.9e-01
onoise_total_n.xdut.xcore.xladder.x1.nsg13_lv_nmos_idid = 3.0000000000e-04
onoise_total_n.xdut.xcore.xladder.x1.nsg13_lv_nmos_flicker = 0.0
onoise_total_n.xdut.xcore.xtap.xr1.nr1 = 7.7e-01
onoise_total_n.xdut.xcore.xtap.xr1.nr1_body thermal noise = 4.0000000000e-04
onoise_total_r.xsig.rsp = 1.0e-09
onoise_total_r.xsig.rsp_thermal = 0.0
inoise_total = 1.0e-03
"""


def test_terms_split_by_class_and_block(tmp_path):
    path = tmp_path / "devices.txt"
    path.write_text(DEVICES)
    total, terms = read_device_terms(path)
    assert total == pytest.approx(5e-4)
    assert len(terms) == 4
    by_device = {device: value for device, term, value in terms if value}
    assert by_device == {"n.xdut.xcore.xladder.x1.nsg13_lv_nmos": 3e-4,
                         "n.xdut.xcore.xtap.xr1.nr1": 4e-4}
    assert device_class("n.xdut.xcore.xladder.x1.nsg13_lv_nmos") == "lv_mos"
    assert device_class("n.xdut.xcore.xtap.xr1.nr1") == "rppd"
    assert device_class("r.xsig.rsp") == "source"
    assert device_block("n.xdut.xcore.xtap.xr1.nr1") == "tap"
    assert device_block("r.xsig.rsp") == "source"


def test_terms_in_either_order_give_the_same_split(tmp_path):
    lines = DEVICES.splitlines()
    path = tmp_path / "devices.txt"
    path.write_text("\n".join(reversed(lines)) + "\n")
    _, terms = read_device_terms(path)
    assert sorted(value for *_, value in terms) == [0.0, 0.0, 3e-4, 4e-4]


@pytest.mark.parametrize("text", ["", "onoise_total = 1e-4\n", "onoise_total = 1e-4\nno equals\n",
                                  "onoise_total = 1e-4\nonoise_total_r1 = 1\n"
                                  "onoise_total_r1_thermal = -1e-6\n"])
def test_garbled_device_file_fails(tmp_path, text):
    path = tmp_path / "devices.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_device_terms(path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        bench_noise(tmp_path, 0)


def test_bench_on_a_synthetic_run(tmp_path, write_raw):
    freq = np.logspace(np.log10(250), np.log10(250e6), 121)
    density = np.full_like(freq, 10e-9)
    write_raw(tmp_path / "noise.raw", [("noise1", {"frequency": freq,
                                                   "onoise_spectrum": density,
                                                   "inoise_spectrum": density})])
    total = 10e-9 * math.sqrt(250e6 - 250)
    (tmp_path / "devices.txt").write_text(
        f"onoise_total = {total:.10e}\n"
        f"onoise_total_n.xdut.xcore.xladder.x1.nsg13_lv_nmos = 1\n"
        f"onoise_total_n.xdut.xcore.xladder.x1.nsg13_lv_nmos_idid = {total * 0.8:.10e}\n"
        f"onoise_total_r.xsig.rsp = 1\n"
        f"onoise_total_r.xsig.rsp_thermal = {total * 0.6:.10e}\n")
    figures = dict(bench_noise(tmp_path, 0))
    assert figures["out_noise_uv"] == pytest.approx(total * 1e6, rel=1e-6)
    assert figures["class_lv_mos_uv"] == pytest.approx(total * 0.8e6)
    assert figures["block_source_uv"] == pytest.approx(total * 0.6e6)


def test_bench_with_the_wrong_code_fails(tmp_path, write_raw):
    freq = np.logspace(np.log10(250), np.log10(250e6), 121)
    write_raw(tmp_path / "noise.raw", [("noise1", {"frequency": freq,
                                                   "onoise_spectrum": np.full_like(freq, 1e-8)})])
    with pytest.raises(MeasurementError):
        bench_noise(tmp_path, 7)
