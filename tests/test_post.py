# ============================================================================
# test_post.py  post command end to end on synthetic raw files
# ============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import scipy.signal

ROOT = Path(__file__).resolve().parent.parent


def _post(bench, folder, code=None, vdd=None, options=()):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    if code is not None:
        environment["SIGNOFF_CODE"] = str(code)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    return subprocess.run([sys.executable, "-m", "boglpf_meas.post", bench, *options],
                          cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)


def _figures(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        figures[name] = float(value)
    return figures


def _uneven_time(t_end, mean_step, seed):
    steps = mean_step * np.random.default_rng(seed).uniform(0.5, 1.5, int(2 * t_end / mean_step))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(t[t < t_end], t_end)


def _differential(common, difference):
    return common + difference / 2, common - difference / 2


# ============================================================================
# ac
# ============================================================================

CODE_AC   = 3
F_NOM_AC  = 400e6
EPSILON   = math.sqrt(10 ** 0.1 - 1)
STRETCH   = math.cosh(math.acosh(1 / EPSILON) / 3)


def _chebyshev_db(f, f_edge):
    x = f / f_edge
    return -10 * math.log10(1 + EPSILON ** 2 * (4 * x ** 3 - 3 * x) ** 2)


@pytest.fixture
def ac_folder(tmp_path, write_raw):
    # f-3dB 5 % above the nominal 400 MHz of code 3, 1 dB ripple, source of 0.8 V
    f_edge = 1.05 * F_NOM_AC / STRETCH
    freq = np.logspace(5, 10, 501)
    b, a = scipy.signal.cheby1(3, 1.0, 2 * math.pi * f_edge, analog=True)
    _, h = scipy.signal.freqs(b, a, worN=2 * math.pi * freq)

    source = np.full(freq.size, 0.8 + 0j)
    outp, outn = _differential(0, 0.8 * h)
    srcp, srcn = _differential(0, source)
    write_raw(tmp_path / "ac.raw", [("AC Analysis", {
        "frequency": freq + 0j, "v(outp)": outp, "v(outn)": outn,
        "v(srcp)": srcp, "v(srcn)": srcn})])
    return tmp_path, f_edge


def test_ac(ac_folder):
    folder, f_edge = ac_folder
    figures = _figures(_post("ac", folder, code=CODE_AC))

    assert list(figures) == ["fc_error_pct", "ripple_db", "rejection_db", "f3db_mhz"]
    assert figures["fc_error_pct"] == pytest.approx(5.0, abs=0.2)
    assert figures["f3db_mhz"] == pytest.approx(420.0, rel=0.002)
    assert figures["ripple_db"] == pytest.approx(1.0, abs=0.02)

    expected = _chebyshev_db(1e6, f_edge) - _chebyshev_db(2 * F_NOM_AC, f_edge)
    assert figures["rejection_db"] == pytest.approx(expected, abs=0.02)


def test_ac_options_override_environment(ac_folder, tmp_path_factory):
    folder, _ = ac_folder
    empty = tmp_path_factory.mktemp("empty")
    result = _post("ac", empty, code=0, options=["--dir", str(folder), "--code", "7"])
    assert _figures(result)["fc_error_pct"] == pytest.approx(100 * (420 / 600 - 1), abs=0.2)


def test_ac_without_code(ac_folder):
    folder, _ = ac_folder
    result = _post("ac", folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_CODE" in result.stderr


@pytest.mark.parametrize("text", ["3.0", "3"])
def test_ac_code_whole_float(ac_folder, text):
    folder, _ = ac_folder
    figures = _figures(_post("ac", folder, code=text))
    assert figures["fc_error_pct"] == pytest.approx(5.0, abs=0.2)


@pytest.mark.parametrize("text", ["3.5", "three", "nan", "inf"])
def test_ac_code_not_whole(ac_folder, text):
    folder, _ = ac_folder
    result = _post("ac", folder, code=text)
    assert result.returncode != 0 and result.stdout == ""
    assert "code" in result.stderr


def test_ac_code_out_of_range(ac_folder):
    folder, _ = ac_folder
    result = _post("ac", folder, code=8)
    assert result.returncode != 0 and result.stdout == ""


# ============================================================================
# hd3
# ============================================================================

def test_hd3(tmp_path, write_raw):
    # code 0, so the tone is at 50 MHz, 150 mV peak with HD3 at -42 dBc
    f0 = 50e6
    t_end = 200e-9
    t = _uneven_time(t_end, 1 / f0 / 200, seed=21)
    w = 2 * math.pi * f0
    vout = 0.15 * np.sin(w * t) + 0.15 * 10 ** (-42 / 20) * np.sin(3 * w * t + 0.5)
    outp, outn = _differential(0.9, vout)

    # 10 mA over the last 4 periods, 30 mA before them
    current = np.where(t < t_end - 4 / f0, -30e-3, -10e-3)
    write_raw(tmp_path / "hd3.raw", [("Transient Analysis", {
        "time": t, "v(outp)": outp, "v(outn)": outn, "i(vdd)": current})])

    figures = _figures(_post("hd3", tmp_path, code=0, vdd=3.3))
    assert list(figures) == ["hd3_dbc", "p3v3_mw", "out_amp_mv"]
    assert figures["hd3_dbc"] == pytest.approx(-42.0, abs=0.1)
    assert figures["p3v3_mw"] == pytest.approx(33.0, rel=0.002)
    assert figures["out_amp_mv"] == pytest.approx(150.0, rel=0.002)


def test_hd3_without_supply(tmp_path, write_raw):
    t = np.linspace(0, 200e-9, 4001)
    write_raw(tmp_path / "hd3.raw", [("Transient Analysis", {
        "time": t, "v(outp)": np.sin(2 * math.pi * 50e6 * t), "v(outn)": 0 * t,
        "i(vdd)": 0 * t - 1e-3})])
    result = _post("hd3", tmp_path, code=0)
    assert result.returncode != 0 and result.stdout == ""
    assert "SIGNOFF_VDD" in result.stderr


# ============================================================================
# loop
# ============================================================================

def test_loop(tmp_path, write_raw):
    freq = np.logspace(0, 9, 451)
    t = 1000 / ((1 + 1j * freq / 1e3) * (1 + 1j * freq / 1e6))
    # a break between a 2 kohm source and a 1 pF load, which alone would skew t
    ratio = 2e3 * 2j * np.pi * freq * 1e-12
    t_voltage = t * (1 + ratio) + ratio
    t_current = t * (1 + 1 / ratio) + 1 / ratio
    forward = np.full(freq.size, 0.5 + 0.1j)
    current_forward = np.full(freq.size, 0.2 - 0.3j)
    write_raw(tmp_path / "loop.raw", [
        ("AC Analysis", {"frequency": freq + 0j, "v(ret)": -t_voltage * forward,
                         "v(fwd)": forward}),
        ("AC Analysis", {"frequency": freq + 0j, "i(i_ret)": t_current * current_forward,
                         "i(i_fwd)": current_forward})])

    # |t| = 1 where f^4 / 1e18 + f^2 (1e-6 + 1e-12) + 1 - 1e6 = 0
    b = 1e-6 + 1e-12
    crossover = math.sqrt((-b + math.sqrt(b * b + 4e-18 * (1e6 - 1))) / 2e-18)
    margin = 180 - math.degrees(math.atan(crossover / 1e3) + math.atan(crossover / 1e6))

    figures = _figures(_post("loop", tmp_path, code=4))
    assert list(figures) == ["pm_deg", "ugf_mhz"]
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["ugf_mhz"] == pytest.approx(crossover / 1e6, rel=0.005)


def test_localloop_reads_its_own_file(tmp_path, write_raw):
    # poles at 10 kHz and 10 MHz under a gain of 1000, crossing near 7.9 MHz with about 52 deg,
    # broken between 8 kohm and 0.6 pF as at the pass gate
    freq = np.logspace(3, 9, 301)
    t = 1000 / ((1 + 1j * freq / 1e4) * (1 + 1j * freq / 1e7))
    ratio = 8e3 * 2j * np.pi * freq * 0.6e-12
    forward = np.full(freq.size, 1 + 0j)
    write_raw(tmp_path / "localloop.raw", [
        ("AC Analysis", {"frequency": freq + 0j, "v(ret)": -(t * (1 + ratio) + ratio) * forward,
                         "v(fwd)": forward}),
        ("AC Analysis", {"frequency": freq + 0j, "i(i_ret)": (t * (1 + 1 / ratio) + 1 / ratio) * forward,
                         "i(i_fwd)": forward})])

    a, b = 1e-22, 1e-8 + 1e-14
    crossover = math.sqrt((-b + math.sqrt(b * b + 4 * a * (1e6 - 1))) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / 1e4) + math.atan(crossover / 1e7))

    figures = _figures(_post("localloop", tmp_path, code=0))
    assert list(figures) == ["pm_deg", "ugf_mhz"]
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["ugf_mhz"] == pytest.approx(crossover / 1e6, rel=0.005)

    # the tuning loop's file is not read in its place
    assert _post("loop", tmp_path, code=0).returncode != 0


# ============================================================================
# zrail
# ============================================================================

def _zrail(tmp_path, write_raw, z):
    freq = np.logspace(3, 9, 601)
    write_raw(tmp_path / "zrail.raw", [("AC Analysis", {
        "frequency": freq + 0j, "v(zrail)": z(freq)})])
    return _figures(_post("zrail", tmp_path, code=7))


def test_zrail_capacitor(tmp_path, write_raw):
    # 1 nF alone: 7.96 ohm at 20 MHz, the top of the low band and the bottom of the high one
    figures = _zrail(tmp_path, write_raw, lambda f: 1 / (2j * np.pi * f * 1e-9))
    assert list(figures) == ["zlow_ohm", "zhigh_ohm"]
    assert figures["zlow_ohm"] > 1e5
    assert figures["zhigh_ohm"] == pytest.approx(1 / (2 * math.pi * 20e6 * 1e-9), rel=0.002)


@pytest.mark.parametrize("low_peak, high_peak", [(3e6, 60e6), (60e6, 3e6)])
def test_zrail_peaks_by_band(tmp_path, write_raw, low_peak, high_peak):
    # resonances of 4 ohm and 9 ohm, each placed in one band and then in the other
    def resonance(f, f0, height):
        return height / (1 + 4j * (f / f0 - f0 / f))

    figures = _zrail(tmp_path, write_raw,
                     lambda f: resonance(f, low_peak, 4.0) + resonance(f, high_peak, 9.0))
    expect_low = 4.0 if low_peak < 20e6 else 9.0
    expect_high = 9.0 if high_peak > 20e6 else 4.0
    assert figures["zlow_ohm"] == pytest.approx(expect_low, rel=0.01)
    assert figures["zhigh_ohm"] == pytest.approx(expect_high, rel=0.01)


def test_zrail_sweep_short_of_the_band(tmp_path, write_raw):
    freq = np.logspace(3, 8, 101)
    write_raw(tmp_path / "zrail.raw", [("AC Analysis", {
        "frequency": freq + 0j, "v(zrail)": np.ones(freq.size, dtype=complex)})])
    result = _post("zrail", tmp_path, code=7)
    assert result.returncode != 0 and result.stdout == ""
    assert "not inside the sweep" in result.stderr


# ============================================================================
# startup
# ============================================================================

def test_startup(tmp_path, write_raw):
    # rail from zero at the 0.2 us edge with tau = 0.3 us, then a code step at 3 us
    # that overshoots to 1.25 V
    t = np.union1d(_uneven_time(6e-6, 4e-9, seed=31), [3.1e-6])
    rail = np.where(t > 0.2e-6, 0.9 * (1 - np.exp(-(t - 0.2e-6) / 0.3e-6)), 0.0)
    after = np.interp(t, [3.0e-6, 3.1e-6, 3.3e-6, 6e-6], [rail[t <= 3.0e-6][-1], 1.25, 1.1, 1.1])
    rail = np.where(t > 3.0e-6, after, rail)
    write_raw(tmp_path / "startup.raw", [("Transient Analysis", {"time": t, "v(vrail)": rail})])

    tail = math.exp(-2.7 / 0.3)
    expected = -0.3 * math.log(0.01 * (1 - tail) + tail)

    figures = _figures(_post("startup", tmp_path, code=7))
    assert list(figures) == ["settle_us", "rail_peak_v"]
    assert figures["settle_us"] == pytest.approx(expected, rel=0.002)
    assert figures["rail_peak_v"] == pytest.approx(1.25, abs=1e-9)


def test_startup_ends_before_code_step(tmp_path, write_raw):
    t = np.linspace(0, 2.95e-6, 1000)
    write_raw(tmp_path / "startup.raw", [("Transient Analysis", {
        "time": t, "v(vrail)": 0.9 * (1 - np.exp(-t / 0.1e-6))})])
    result = _post("startup", tmp_path, code=0)
    assert result.returncode != 0 and result.stdout == ""
    assert "code step" in result.stderr


def test_codestep(tmp_path, write_raw):
    # settled at 1.0 V, then a step at 3 us that overshoots to 1.2 V and decays with
    # tau = 0.2 us to 1.05 V
    t = np.union1d(_uneven_time(6e-6, 4e-9, seed=37), [3.05e-6])
    after = 1.05 + 0.15 * np.exp(-(t - 3.05e-6) / 0.2e-6)
    rail = np.where(t < 3.0e-6, 1.0, np.where(t < 3.05e-6, 1.0 + (t - 3.0e-6) * 4e6, after))
    write_raw(tmp_path / "codestep.raw", [("Transient Analysis", {"time": t, "v(vrail)": rail})])

    tail = 0.15 * math.exp(-2.95 / 0.2)
    final = 1.05 + tail
    expected = 0.05 + 0.2 * math.log(0.15 / (0.01 * final + tail))

    figures = _figures(_post("codestep", tmp_path, code=1))
    assert list(figures) == ["settle_us", "rail_peak_v"]
    assert figures["settle_us"] == pytest.approx(expected, rel=0.002)
    assert figures["rail_peak_v"] == pytest.approx(1.2, abs=1e-9)


# ============================================================================
# job
# ============================================================================

def test_job(tmp_path, write_raw):
    # passband tone at 100 MHz with -0.5 dB, stop tone at 1 GHz with -25 dB, both
    # delayed, and a start-up offset that dies out before the last 10 ns
    f1, f2 = 100e6, 1e9
    t = _uneven_time(60e-9, 5e-12, seed=41)
    source = 0.15 * np.sin(2 * math.pi * f1 * t) + 0.15 * np.sin(2 * math.pi * f2 * t)
    output = (0.15 * 10 ** (-0.5 / 20) * np.sin(2 * math.pi * f1 * t - 0.6)
              + 0.15 * 10 ** (-25 / 20) * np.sin(2 * math.pi * f2 * t - 2.5)
              + 0.3 * np.where(t < 50e-9, 1.0, 0.0))
    outp, outn = _differential(0.9, output)
    srcp, srcn = _differential(0.9, source)
    write_raw(tmp_path / "job.raw", [("Transient Analysis", {
        "time": t, "v(outp)": outp, "v(outn)": outn, "v(srcp)": srcp, "v(srcn)": srcn})])

    figures = _figures(_post("job", tmp_path))
    assert list(figures) == ["pass_gain_db", "discrimination_db"]
    assert figures["pass_gain_db"] == pytest.approx(-0.5, abs=0.02)
    assert figures["discrimination_db"] == pytest.approx(24.5, abs=0.05)


# ============================================================================
# cm
# ============================================================================

def test_cm(tmp_path, write_raw):
    # common mode steps by 50 mV at 10 ns with tau = 3 ns, under a large differential tone
    t = _uneven_time(60e-9, 0.02e-9, seed=51)
    common = np.where(t > 10e-9, 0.6 + 0.05 * (1 - np.exp(-(t - 10e-9) / 3e-9)), 0.6)
    outp, outn = _differential(common, 0.3 * np.sin(2 * math.pi * 200e6 * t))
    write_raw(tmp_path / "cm.raw", [("Transient Analysis", {
        "time": t, "v(outp)": outp, "v(outn)": outn})])

    tail = 0.05 * math.exp(-50 / 3)
    expected = -3 * math.log((2e-3 + tail) / 0.05)

    figures = _figures(_post("cm", tmp_path))
    assert list(figures) == ["settle_ns"]
    assert figures["settle_ns"] == pytest.approx(expected, rel=0.002)


# ============================================================================
# Missing and garbled inputs
# ============================================================================

@pytest.mark.parametrize("bench", ["ac", "hd3", "loop", "localloop", "zrail", "startup",
                                   "codestep", "job", "cm"])
def test_missing_raw_file(tmp_path, bench):
    result = _post(bench, tmp_path, code=2, vdd=3.3)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"{bench}.raw" in result.stderr


def test_missing_vector(tmp_path, write_raw):
    freq = np.logspace(0, 9, 91)
    write_raw(tmp_path / "loop.raw", [("AC Analysis", {
        "frequency": freq + 0j, "v(ret)": -10 / (1 + 1j * freq)})])
    result = _post("loop", tmp_path, code=0)
    assert result.returncode != 0 and result.stdout == ""
    assert "v(fwd)" in result.stderr


def test_truncated_raw_file(ac_folder):
    folder, _ = ac_folder
    path = folder / "ac.raw"
    path.write_bytes(path.read_bytes()[:-100])
    result = _post("ac", folder, code=CODE_AC)
    assert result.returncode != 0 and result.stdout == ""
    assert "truncated" in result.stderr


def test_unmeasurable_figure(tmp_path, write_raw):
    # a flat response never reaches its f-3dB, so no figure at all is printed
    freq = np.logspace(5, 10, 101)
    flat = np.ones(freq.size, dtype=complex)
    write_raw(tmp_path / "ac.raw", [("AC Analysis", {
        "frequency": freq + 0j, "v(outp)": flat, "v(outn)": 0 * flat,
        "v(srcp)": flat, "v(srcn)": 0 * flat})])
    result = _post("ac", tmp_path, code=1)
    assert result.returncode != 0 and result.stdout == ""
    assert "never falls" in result.stderr
