# ============================================================================
# test_raw.py  raw reader on ngspice files, whole and damaged
# ============================================================================

import math
import shutil
import struct
import subprocess
from pathlib import Path

import numpy as np
import pytest

from boglpf_meas.errors import RawFileError
from boglpf_meas.raw import find_plot, read_raw
from boglpf_meas.response import f3db

CASES = Path(__file__).resolve().parent / "cases"

RC_CORNER = 1 / (2 * math.pi * 1e3 * 1.59155e-12)


@pytest.fixture(scope="session")
def rc_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"

    result = subprocess.run([ngspice, "-b", str(CASES / "rc_lowpass.cir")], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def _data_offset(data):
    return data.index(b"Binary:\n") + len(b"Binary:\n")


def _damaged(tmp_path, source, data):
    path = tmp_path / source.name
    path.write_bytes(data)
    return path


# ============================================================================
# Whole files
# ============================================================================

@pytest.mark.parametrize("name", ["rc_ac_binary.raw", "rc_ac_ascii.raw"])
def test_rc_corner(rc_files, name):
    plots = read_raw(rc_files / name)
    assert len(plots) == 1

    plot = plots[0]
    assert plot.is_complex
    assert list(plot.variables) == ["frequency", "v(out)", "v(in)"]
    assert plot["frequency"].dtype == float
    assert plot["frequency"][0] == pytest.approx(1e6)
    assert plot["frequency"].size == 201

    corner = f3db(plot["frequency"], plot["v(out)"] / plot["v(in)"])
    assert corner == pytest.approx(RC_CORNER, rel=0.005)


@pytest.mark.parametrize("name", ["rc_tran_binary.raw", "rc_tran_ascii.raw"])
def test_real_plot(rc_files, name):
    plot = read_raw(rc_files / name)[0]
    assert not plot.is_complex
    assert list(plot.variables) == ["time", "v(out)", "i(vin)"]

    time = plot["time"]
    assert time[0] == 0 and time[-1] == pytest.approx(100e-9)
    assert (np.diff(time) > 0).all()

    # The source drives the capacitor, so its branch current is negative once charging
    # and the output starts at the operating point.
    assert plot["v(out)"][0] == pytest.approx(0.5, abs=1e-9)
    assert plot["i(vin)"].min() < -1e-5


def test_binary_and_ascii_agree(rc_files):
    binary = read_raw(rc_files / "rc_ac_binary.raw")[0]
    text = read_raw(rc_files / "rc_ac_ascii.raw")[0]
    for name in binary.variables:
        np.testing.assert_allclose(text[name], binary[name], rtol=1e-13)


@pytest.mark.parametrize("name, order", [
    ("rc_both_ascii.raw",  ["AC Analysis", "Transient Analysis"]),
    ("rc_both_binary.raw", ["Transient Analysis", "AC Analysis"]),
])
def test_two_plots(rc_files, name, order):
    plots = read_raw(rc_files / name)
    assert [plot.name for plot in plots] == order

    ac = find_plot(plots, ["frequency", "v(out)"])
    tran = find_plot(plots, ["time", "v(out)"])
    assert ac.is_complex and not tran.is_complex
    assert ac["v(out)"].size == 201 and tran["time"].size == 408

    with pytest.raises(RawFileError, match="ambiguous"):
        find_plot(plots, ["v(out)"])
    with pytest.raises(RawFileError, match="no plot holds"):
        find_plot(plots, ["v(missing)"])


# ============================================================================
# Damaged files
# ============================================================================

def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="can't read"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="no plot"):
        read_raw(path)


@pytest.mark.parametrize("name", ["rc_ac_binary.raw", "rc_tran_binary.raw"])
def test_binary_cut_mid_data(rc_files, tmp_path, name):
    source = rc_files / name
    data = source.read_bytes()
    start = _data_offset(data)

    with pytest.raises(RawFileError, match="truncated.*and part of one more"):
        read_raw(_damaged(tmp_path, source, data[:start + (len(data) - start) // 2 + 5]))

    # whole points only, but fewer than the header gives
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(_damaged(tmp_path, source, data[:start + 3 * 24]))


def test_binary_one_byte_short(rc_files, tmp_path):
    source = rc_files / "rc_ac_binary.raw"
    with pytest.raises(RawFileError, match="200 whole points and part of one more of the 201"):
        read_raw(_damaged(tmp_path, source, source.read_bytes()[:-1]))


def test_ascii_cut_mid_data(rc_files, tmp_path):
    source = rc_files / "rc_ac_ascii.raw"
    data = source.read_bytes()

    with pytest.raises(RawFileError, match="truncated"):
        read_raw(_damaged(tmp_path, source, data[:len(data) // 2]))

    # the last line of the last point is lost
    cut = data.rstrip(b"\n").rfind(b"\n")
    with pytest.raises(RawFileError, match="200 whole points and part of one more"):
        read_raw(_damaged(tmp_path, source, data[:cut + 1]))


@pytest.mark.parametrize("name", ["rc_ac_binary.raw", "rc_ac_ascii.raw"])
def test_cut_in_header(rc_files, tmp_path, name):
    source = rc_files / name
    data = source.read_bytes()
    cut = data.index(b"Variables:") + 20
    with pytest.raises(RawFileError, match="ends inside|truncated"):
        read_raw(_damaged(tmp_path, source, data[:cut]))


def test_second_plot_truncated(rc_files, tmp_path):
    source = rc_files / "rc_both_binary.raw"
    with pytest.raises(RawFileError, match="'AC Analysis' is truncated"):
        read_raw(_damaged(tmp_path, source, source.read_bytes()[:-40]))


@pytest.mark.parametrize("old, new, message", [
    (b"No. Variables: 3", b"No. Variables: 4", "No. Variables"),
    (b"No. Variables: 3", b"No. Variables: 2", "more variables"),
    (b"No. Variables: 3", b"No. Variables: three", "garbled 'no. variables'"),
    (b"No. Points: 201", b"No. Points: 2x1", "garbled 'no. points'"),
    (b"Flags: complex", b"Flags: complicated", "garbled flags"),
    (b"Plotname: AC Analysis", b"Plot name AC Analysis", "garbled header line"),
    (b"\t1\tv(out)\tvoltage", b"\t7\tv(out)\tvoltage", "garbled variable line"),
    (b"Title:", b"Tidle:", "no plot header"),
])
def test_garbled_header(rc_files, tmp_path, old, new, message):
    source = rc_files / "rc_ac_binary.raw"
    data = source.read_bytes()
    assert data.count(old) == 1
    with pytest.raises(RawFileError, match=message):
        read_raw(_damaged(tmp_path, source, data.replace(old, new)))


def test_more_points_than_header(rc_files, tmp_path):
    source = rc_files / "rc_tran_binary.raw"
    data = source.read_bytes().replace(b"No. Points: 408", b"No. Points: 400")
    with pytest.raises(RawFileError, match="no plot header"):
        read_raw(_damaged(tmp_path, source, data))


@pytest.mark.parametrize("name", ["rc_tran_binary.raw", "rc_ac_binary.raw"])
def test_nan_in_data(rc_files, tmp_path, name):
    source = rc_files / name
    data = bytearray(source.read_bytes())
    start = _data_offset(data)
    width = 16 if b"Flags: complex" in data else 8

    # v(out) of point 7
    offset = start + (7 * 3 + 1) * width
    data[offset:offset + 8] = struct.pack("<d", math.nan)
    with pytest.raises(RawFileError, match="NaN.*v\\(out\\) at point 7"):
        read_raw(_damaged(tmp_path, source, bytes(data)))


def test_nan_in_ascii(rc_files, tmp_path):
    source = rc_files / "rc_tran_ascii.raw"
    lines = source.read_bytes().split(b"\n")
    start = lines.index(b"Values:")
    lines[start + 1 + 4 * 5 + 1] = b"\tnan"
    with pytest.raises(RawFileError, match="NaN.*v\\(out\\) at point 5"):
        read_raw(_damaged(tmp_path, source, b"\n".join(lines)))


def test_garbled_ascii_value(rc_files, tmp_path):
    source = rc_files / "rc_ac_ascii.raw"
    data = source.read_bytes()
    start = data.index(b"Values:")
    garbled = data[:start] + data[start:].replace(b",", b";", 5)
    with pytest.raises(RawFileError, match="garbled value"):
        read_raw(_damaged(tmp_path, source, garbled))
