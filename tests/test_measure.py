# ----------------------------------------------------------------------------
# test_measure.py : tests of the waveform measurements
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from nyash import measure

LSB_TIME = 1e-15


# ---------------------------------------------------------------- crossings

def trapezoid():
    """1.8 V pulses with a 1 ns rise and a 3 ns fall, every 20 ns."""
    corners_t, corners_v = [0.0], [0.0]
    for start in (2e-9, 22e-9, 42e-9):
        corners_t += [start, start + 1e-9, start + 8e-9, start + 11e-9]
        corners_v += [0.0, 1.8, 1.8, 0.0]
    corners_t.append(60e-9)
    corners_v.append(0.0)
    grid = np.union1d(corners_t, np.linspace(0, 60e-9, 37))
    return grid, np.interp(grid, corners_t, corners_v)


def test_rise_and_fall_crossings():
    t, v = trapezoid()
    rises = measure.crossings(t, v, 0.6, "rise")
    falls = measure.crossings(t, v, 0.6, "fall")
    starts = np.array([2e-9, 22e-9, 42e-9])
    assert rises == pytest.approx(starts + 1e-9 / 3, abs=LSB_TIME)
    assert falls == pytest.approx(starts + 8e-9 + 2e-9, abs=LSB_TIME)


def test_sample_on_level_counts_once():
    t = np.arange(6) * 1e-9
    v = np.array([0.0, 0.9, 1.8, 0.9, 0.0, 0.9])
    assert measure.crossings(t, v, 0.9, "rise") == pytest.approx([1e-9, 5e-9])
    assert measure.crossings(t, v, 0.9, "fall") == pytest.approx([3e-9])


def test_no_crossing_is_empty():
    t, v = trapezoid()
    assert measure.crossings(t, v, 2.0, "rise").size == 0


@pytest.mark.parametrize("t, v, edge, message", [
    ([0, 1, 2], [0, 1, 0], "up", "edge must be"),
    ([0, 1, 2], [0, math.nan, 0], "rise", "NaN"),
    ([0, 2, 1], [0, 1, 0], "rise", "increase"),
    ([0, 1], [0, 1, 2], "rise", "one length"),
    ([0], [0], "rise", "at least 2"),
])
def test_crossings_reject(t, v, edge, message):
    with pytest.raises(ValueError, match=message):
        measure.crossings(t, v, 0.5, edge)


def test_sample_at():
    t, v = trapezoid()
    values = measure.sample_at(t, v, [2.5e-9, 12e-9, 21e-9])
    assert values == pytest.approx([0.9, 0.6, 0.0])
    with pytest.raises(ValueError, match="outside the record"):
        measure.sample_at(t, v, [10e-9, 61e-9])


# ---------------------------------------------------------------- spectra

def tones(size, cycles, levels, phase=0.4):
    """Full-scale sine with extra tones at {bin or ('h', order): dBc}."""
    n = np.arange(size)
    x = 0.2 + 0.8 * np.sin(2 * np.pi * cycles * n / size + phase)
    for key, level in levels.items():
        amplitude = 0.8 * 10 ** (level / 20)
        if isinstance(key, tuple):
            x += amplitude * np.sin(2 * np.pi * key[1] * cycles * n / size + key[1])
        else:
            x += amplitude * np.sin(2 * np.pi * key * n / size + 1.3)
    return x


def test_thd_second_and_third():
    samples = tones(64, 31, {("h", 2): -50, ("h", 3): -60})
    expected = 10 * math.log10(10 ** -5 + 10 ** -6)
    assert measure.coherent_thd_db(samples, 31) == pytest.approx(expected, abs=0.1)


def test_thd_ninth_folds():
    samples = tones(64, 31, {("h", 9): -70})
    assert measure.coherent_thd_db(samples, 31) == pytest.approx(-70, abs=0.01)


def test_thd_ignores_other_tones_and_sndr_counts_them():
    samples = tones(64, 31, {("h", 2): -50, 5: -55})
    assert measure.coherent_thd_db(samples, 31) == pytest.approx(-50, abs=0.01)
    expected = -10 * math.log10(10 ** -5 + 10 ** -5.5)
    assert measure.coherent_sndr_db(samples, 31) == pytest.approx(expected, abs=0.01)


def test_sndr_nyquist_bin():
    samples = tones(64, 31, {})
    samples += 0.8 * 10 ** (-60 / 20) / math.sqrt(2) * (-1.0) ** np.arange(64)
    assert measure.coherent_sndr_db(samples, 31) == pytest.approx(60, abs=0.01)


@pytest.mark.parametrize("samples, cycles, message", [
    (tones(64, 31, {}), 32, "cycles must be"),
    (tones(64, 30, {}), 30, "not coprime"),
    (tones(64, 31, {7: 6}), 31, "not the largest"),
    (tones(9, 2, {}), 2, "harmonic 8 folds onto the fundamental"),
    (tones(7, 2, {}), 2, "at least 8"),
    (np.append(tones(63, 31, {}), math.nan), 31, "NaN"),
])
def test_spectrum_rejects(samples, cycles, message):
    with pytest.raises(ValueError, match=message):
        measure.coherent_thd_db(samples, cycles)


# ---------------------------------------------------------------- sine fits

def uneven_grid():
    """Steps of 0.1 ns up to 2 us, then 2 ns up to 4 us."""
    return np.concatenate([np.arange(0, 20000) * 0.1e-9,
                           2e-6 + np.arange(0, 1001) * 2e-9])


def drifting(t, amplitude, phase=0.7):
    baseline = 0.9 + 2e-3 * (t / 1e-6) - 1e-3 * (t / 1e-6) ** 2
    return baseline + amplitude * np.sin(2 * np.pi * 5e6 * t + phase)


def test_amplitude_on_drifting_baseline():
    t = uneven_grid()
    amplitude = measure.sine_amplitude(t, drifting(t, 4.5e-4), 5e6, 1e-6, 3e-6)
    assert amplitude == pytest.approx(4.5e-4, rel=1e-6)


def test_uneven_steps_weighted():
    t = uneven_grid()
    v = drifting(t, 1e-3) + 1e-3 * np.sin(2 * np.pi * 7.5e6 * t + 0.2)
    amplitude = measure.sine_amplitude(t, v, 5e6, 1e-6, 3e-6)
    assert amplitude == pytest.approx(1e-3, rel=0.01)


def test_other_tone_fitted_out():
    t = uneven_grid()
    v = drifting(t, 1e-3)
    leaked = measure.sine_amplitude(t, v, 3.7e6, 1e-6, 3e-6)
    floor = measure.sine_amplitude(t, v, 3.7e6, 1e-6, 3e-6, others=(5e6,))
    assert leaked > 1e-5
    assert floor < 1e-12


@pytest.mark.parametrize("t, freq, window, others, message", [
    (uneven_grid(), 5e6, (1e-6, 1.35e-6), (), "1.75 periods"),
    (uneven_grid(), 5e6, (3e-6, 5e-6), (), "not inside the record"),
    (uneven_grid(), 5e6, (2e-6, 1e-6), (), "not inside the record"),
    (np.arange(0, 134) * 30e-9, 5e6, (1e-6, 3e-6), (), "too few points"),
    (uneven_grid(), 5e6, (1e-6, 3e-6), (5e6,), "ill-conditioned"),
    (uneven_grid(), -5e6, (1e-6, 3e-6), (), "positive"),
])
def test_fit_rejects(t, freq, window, others, message):
    with pytest.raises(ValueError, match=message):
        measure.sine_amplitude(t, drifting(t, 1e-3), freq, *window, others=others)


def test_feedthrough_db():
    assert measure.feedthrough_db(0.8 * 10 ** (-65 / 20), 0.8) == pytest.approx(-65)
    assert measure.feedthrough_db(0.8, 0.08) == pytest.approx(20)
    for out, into in ((0.0, 0.8), (-1e-3, 0.8), (1e-3, 0.0), (math.nan, 0.8)):
        with pytest.raises(ValueError):
            measure.feedthrough_db(out, into)


# ---------------------------------------------------------------- settling

def settling_trace(steps, tau=8e-9):
    """Exponential settling after edges at 0.5 us and 1.5 us."""
    edges = np.array([0.5e-6, 1.5e-6])
    finals = np.array([1.1, 0.7])
    t = np.union1d(np.arange(0, 2.5e-6, 2e-9),
                   np.concatenate([edge + np.arange(0, 1000) * 0.1e-9 for edge in edges]))
    v = np.full_like(t, 0.9)
    for edge, final, step in zip(edges, finals, steps):
        after = t >= edge
        v[after] = final + step * np.exp(-(t[after] - edge) / tau)
    return t, v, edges


@pytest.mark.parametrize("steps", [(30e-3, -60e-3), (-60e-3, 30e-3)])
def test_settling_errors(steps):
    t, v, edges = settling_trace(steps)
    errors = measure.settling_errors(t, v, edges, 40e-9, (300e-9, 400e-9))
    expected = np.abs(steps) * math.exp(-5)
    assert errors == pytest.approx(expected, rel=1e-3)


def test_settling_rejects():
    t, v, edges = settling_trace((30e-3, -60e-3))
    with pytest.raises(ValueError, match="outside the record"):
        measure.settling_errors(t, v, edges, 40e-9, (300e-9, 1.2e-6))
    with pytest.raises(ValueError, match="no edges"):
        measure.settling_errors(t, v, [], 40e-9, (300e-9, 400e-9))
    with pytest.raises(ValueError, match="open before"):
        measure.settling_errors(t, v, edges, 40e-9, (400e-9, 300e-9))


# ---------------------------------------------------------------- power-down

def test_window_mean_of_ramp():
    t = np.linspace(0, 10e-9, 11)
    assert measure.window_mean(t, 2 * t / 10e-9, 2.5e-9, 7.5e-9) == pytest.approx(1.0)
    assert measure.window_mean(t, np.full(11, -3.0), 0, 10e-9) == pytest.approx(-3.0)


def test_window_mean_rejects_outside():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError, match="not inside"):
        measure.window_mean(t, t, 5e-9, 12e-9)
    with pytest.raises(ValueError, match="not inside"):
        measure.window_mean(t, t, 6e-9, 5e-9)


PHASES = np.array([0.45, 0.60, 0.31, 0.52, 0.38, 0.63, 0.27, 0.49])
EDGES = 50e-9 + 100e-9 * np.arange(30)          # sleep at 1.2 us, wake at 1.6 us


def staircase(values, edges):
    t = np.sort(np.concatenate([[0.0], edges + 1e-12, edges + 99e-9]))
    v = np.concatenate([[values[0]], np.repeat(values, 2)])
    return t, v


def held(offsets):
    """Every phase value, asleep (0 V) from 1.2 to 1.6 us, plus offsets."""
    values = PHASES[np.arange(30) % 8] + np.asarray(offsets)
    values[(EDGES > 1.2e-6) & (EDGES < 1.6e-6)] = 0.0
    return staircase(values, EDGES)


def wake(t, v):
    return measure.wake_time(t, v, EDGES, 40e-9, 1.2e-6, 1.6e-6, 8, 0.25e-3)


@pytest.mark.parametrize("tau, sign, expected", [(100e-9, 1, 0.39e-6), (200e-9, 1, 0.79e-6),
                                                 (100e-9, -1, 0.39e-6)])
def test_wake_time_of_exponential(tau, sign, expected):
    late = np.clip(EDGES + 40e-9 - 1.6e-6, 0, None)
    offsets = np.where(EDGES > 1.6e-6, sign * 10e-3 * np.exp(-late / tau), 0.0)
    time, errors = wake(*held(offsets))
    assert time == pytest.approx(expected, abs=1e-12)
    assert errors.size == 14
    assert errors[0] == pytest.approx(10e-3 * np.exp(-90e-9 / tau), rel=1e-3)


@pytest.mark.parametrize("late, sizes", [(19, [2e-3, -1e-3]), (23, [2e-3, -1e-3]),
                                         (23, [-0.5e-3, 3e-3])])
def test_wake_time_waits_for_the_last_excursion(late, sizes):
    offsets = np.zeros(30)
    offsets[[17, late]] = sizes
    time, _ = wake(*held(offsets))
    assert time == pytest.approx(EDGES[late + 1] + 40e-9 - 1.6e-6, abs=1e-12)


def test_wake_time_compares_with_the_phase_before_sleep():
    # a lasting shift after wake never settles, although it repeats itself
    offsets = np.where(EDGES > 1.6e-6, 1e-3, 0.0)
    with pytest.raises(ValueError, match="nothing settled"):
        wake(*held(offsets))
    # an output that stays asleep never settles either
    values = PHASES[np.arange(30) % 8].copy()
    values[EDGES > 1.2e-6] = 0.0
    with pytest.raises(ValueError, match="nothing settled"):
        wake(*staircase(values, EDGES))


def test_wake_time_rejects():
    t, v = held(np.zeros(30))
    with pytest.raises(ValueError, match="reads before sleep, 8 needed"):
        measure.wake_time(t, v, EDGES, 40e-9, 0.6e-6, 1.6e-6, 8, 0.25e-3)
    with pytest.raises(ValueError, match="no sample edge after wake"):
        measure.wake_time(t, v, EDGES, 40e-9, 1.2e-6, 3.1e-6, 8, 0.25e-3)
    with pytest.raises(ValueError, match="not after sleep"):
        measure.wake_time(t, v, EDGES, 40e-9, 1.6e-6, 1.2e-6, 8, 0.25e-3)
    with pytest.raises(ValueError, match="positive integer"):
        measure.wake_time(t, v, EDGES, 40e-9, 1.2e-6, 1.6e-6, 7.5, 0.25e-3)
    with pytest.raises(ValueError, match="tolerance"):
        measure.wake_time(t, v, EDGES, 40e-9, 1.2e-6, 1.6e-6, 8, 0.0)
