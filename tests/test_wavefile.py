# ----------------------------------------------------------------------------
# test_wavefile.py : tests of the wrdata reader
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from nyash.wavefile import read_wrdata

CASES = Path(__file__).parent / "cases"
HEADER = " time            v(clk)          v(vout)        \n"


def write(path, text):
    path.write_text(text)
    return path


# ---------------------------------------------------------------- good files

def test_reads_named_columns():
    data = read_wrdata(CASES / "clock_hold.dat", ["clk", "v(vout)"])
    assert sorted(data) == ["clk", "time", "v(vout)"]
    assert data["time"].size == 27
    assert data["time"][7] == pytest.approx(50.2e-9, rel=1e-12)
    assert data["clk"][7] == 0.0
    assert data["v(vout)"][-1] == pytest.approx(0.55)
    assert np.all(np.diff(data["time"]) > 0)


def test_bare_name_in_file(tmp_path):
    path = write(tmp_path / "bare.dat", " time vout\n 0 1.0\n 1e-9 2.0\n")
    data = read_wrdata(path, ["V(VOUT)"])
    assert list(data["V(VOUT)"]) == [1.0, 2.0]


# ---------------------------------------------------------------- bad files

def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="nothing.dat"):
        read_wrdata(tmp_path / "nothing.dat", ["clk"])


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("\n\n", "empty file"),
    (HEADER, "no data rows"),
    (HEADER + " 0 0 0.9\n 1e-9 1.8\n", "line 3 holds 2 values"),
    (HEADER + " 0 0 0.9\n 1e-9 1.8 abc\n", "line 3 holds a value that is not a number"),
    (HEADER + " 0 0 0.9\n 1e-9 nan 0.9\n", "line 3 holds nan for v\\(clk\\)"),
    (HEADER + " 0 0 0.9\n 2e-9 0 0.9\n 1e-9 0 0.9\n", "time does not increase at line 4"),
    (HEADER + " 0 0 0.9\n 0 0 0.9\n", "time does not increase at line 3"),
    (" v(clk) time\n 0 0\n", "first vector is 'v\\(clk\\)'"),
    (" time v(clk) time v(vout)\n 0 0 0 0.9\n", "repeated vector names"),
    ("\x00\x9f\xff garbage\n", "first vector"),
])
def test_garbled_file(tmp_path, text, message):
    path = write(tmp_path / "bad.dat", text)
    with pytest.raises(ValueError, match=message) as caught:
        read_wrdata(path, ["clk"])
    assert "bad.dat" in str(caught.value)


def test_missing_column():
    with pytest.raises(ValueError, match="no vector 'hold'"):
        read_wrdata(CASES / "clock_hold.dat", ["clk", "hold"])


# ---------------------------------------------------------------- other scales

def test_frequency_scale(tmp_path):
    path = write(tmp_path / "ac.dat", " frequency out_re out_im\n 1e6 1.0 -0.1\n 2e6 0.9 -0.2\n")
    data = read_wrdata(path, ["out_im"], "frequency")
    assert list(data["frequency"]) == [1e6, 2e6]
    assert list(data["out_im"]) == [-0.1, -0.2]


def test_wrong_scale_fails(tmp_path):
    path = write(tmp_path / "dc.dat", " v-sweep vout\n 0.25 0.25\n 0.3 0.3\n")
    with pytest.raises(ValueError, match="not time"):
        read_wrdata(path, ["vout"])
