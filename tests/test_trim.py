# ----------------------------------------------------------------------------
# test_trim.py : tests of the trim code search
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from nyash import trim

LSB = 0.625e-3


class Offset:
    """Synthetic trim: offset(code) = (code - 32) * LSB + residual."""

    def __init__(self, residual):
        self.residual = residual
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return (code - 32) * LSB + self.residual


def check_calls(measure, result):
    assert measure.calls == [code for code, _ in result.measured]
    assert len(set(measure.calls)) == len(measure.calls)
    assert all(0 <= code <= 63 for code in measure.calls)
    assert measure.calls[0] == 32


# ---------------------------------------------------------------- mid-range

def test_residual_just_under_half_lsb():
    measure = Offset(10.51 * LSB)
    result = trim.search(measure)
    assert result.code == 21
    assert result.offset == pytest.approx(-0.49 * LSB)
    check_calls(measure, result)


def test_residual_just_over_half_lsb():
    measure = Offset(10.49 * LSB)
    result = trim.search(measure)
    assert result.code == 22
    assert result.offset == pytest.approx(0.49 * LSB)
    check_calls(measure, result)


def test_negative_offset_trims_up():
    measure = Offset(-5.3 * LSB)
    result = trim.search(measure)
    assert result.code == 37
    assert result.offset == pytest.approx(-0.3 * LSB)
    assert [code for code, _ in result.measured] == [32, 48, 40, 36, 38, 37]


def test_every_residual_within_half_lsb():
    for residual in np.linspace(-31.4, 30.6, 311) * LSB:
        measure = Offset(residual)
        result = trim.search(measure)
        best = min(abs(measure(code)) for code in range(64))
        assert abs(result.offset) == pytest.approx(best, abs=1e-12)
        assert abs(result.offset) <= LSB / 2 + 1e-12
        assert len(result.measured) <= 8


# ---------------------------------------------------------------- range ends

def test_clamped_at_code_zero():
    measure = Offset(40 * LSB)
    result = trim.search(measure)
    assert result.code == 0
    assert result.offset == pytest.approx(8 * LSB)
    assert sorted(measure.calls) == [0, 1, 2, 4, 8, 16, 32]
    check_calls(measure, result)


def test_clamped_at_code_63():
    measure = Offset(-40 * LSB)
    result = trim.search(measure)
    assert result.code == 63
    assert result.offset == pytest.approx(-9 * LSB)
    assert measure.calls == [32, 48, 56, 60, 62, 63]
    check_calls(measure, result)


def test_other_width():
    result = trim.search(lambda code: (code - 8) * LSB + 2.2 * LSB, bits=4)
    assert result.code == 6
    assert result.offset == pytest.approx(0.2 * LSB)


# ---------------------------------------------------------------- bad measures

def test_falling_offset_raises():
    with pytest.raises(ValueError, match="does not rise"):
        trim.search(lambda code: (32 - code) * LSB + 0.3 * LSB)


def test_glitch_raises():
    def measure(code):
        return -20 * LSB if code == 48 else (code - 32) * LSB - 5.3 * LSB

    with pytest.raises(ValueError, match="does not rise"):
        trim.search(measure)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_not_finite_raises(bad):
    with pytest.raises(ValueError, match="trim code 40"):
        trim.search(lambda code: bad if code == 40 else (code - 37) * LSB)


@pytest.mark.parametrize("bits", [0, -1, 2.5])
def test_bad_width_raises(bits):
    with pytest.raises(ValueError, match="bits"):
        trim.search(lambda code: code * LSB, bits=bits)
