# ----------------------------------------------------------------------------
# measure.py : waveform measurements for the sign-off benches
# ----------------------------------------------------------------------------

import math

import numpy as np

EDGES              = ("rise", "fall")
MIN_FIT_PERIODS    = 2
MIN_STEPS_PERIOD   = 8       # fit steps must stay under period / 8
MAX_FIT_CONDITION  = 1e6
MIN_SPECTRUM_SIZE  = 8


# ---------------------------------------------------------------- traces

def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value must be 1-D and of one length, "
                         f"got {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError(f"a trace needs at least 2 points, got {t.size}")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("trace holds NaN or infinite values")
    if (np.diff(t) <= 0).any():
        raise ValueError("time does not increase strictly")
    return t, v


def _finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def crossings(t, v, level, edge):
    """Times at which v crosses level on the given edge, interpolated."""
    t, v = _trace(t, v)
    level = _finite("level", level)
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")

    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample_at(t, v, times):
    """Values of v at the given times, interpolated."""
    t, v = _trace(t, v)
    times = np.asarray(times, dtype=float)
    if not np.isfinite(times).all():
        raise ValueError("sample times hold NaN or infinite values")
    outside = (times < t[0]) | (times > t[-1])
    if outside.any():
        first = float(times[outside].flat[0])
        raise ValueError(f"sample time {first:.6g} s is outside the record "
                         f"({t[0]:.6g} s to {t[-1]:.6g} s)")
    return np.interp(times, t, v)


# ---------------------------------------------------------------- spectra

def _bin_powers(samples, cycles):
    """One-sided power of each bin, with the fundamental checked."""
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1:
        raise ValueError(f"samples must be 1-D, got shape {x.shape}")
    size = x.size
    if size < MIN_SPECTRUM_SIZE:
        raise ValueError(f"{size} samples, at least {MIN_SPECTRUM_SIZE} needed")
    if not np.isfinite(x).all():
        raise ValueError("samples hold NaN or infinite values")
    if int(cycles) != cycles or not 0 < cycles < size / 2:
        raise ValueError(f"cycles must be an integer in 1..{(size - 1) // 2}, "
                         f"got {cycles}")
    cycles = int(cycles)
    if math.gcd(size, cycles) != 1:
        raise ValueError(f"{size} samples and {cycles} cycles are not coprime, "
                         f"so the record repeats itself")

    power = 2 * np.abs(np.fft.rfft(x)) ** 2 / size ** 2
    power[0] /= 2
    if size % 2 == 0:
        power[-1] /= 2

    others = np.delete(power[1:], cycles - 1)
    if not power[cycles] > others.max():
        largest = int(np.argmax(power[1:])) + 1
        raise ValueError(f"fundamental bin {cycles} is not the largest, "
                         f"bin {largest} is")
    return power


def _harmonic_bins(size, cycles, harmonics):
    bins = set()
    for order in range(2, harmonics + 1):
        folded = order * cycles % size
        folded = min(folded, size - folded)
        if folded == cycles:
            raise ValueError(f"harmonic {order} folds onto the fundamental "
                             f"with {size} samples")
        bins.add(folded)
    return sorted(bins)


def coherent_thd_db(samples, cycles, harmonics=9):
    """THD in dBc of a coherent record, harmonics 2..harmonics folded."""
    if int(harmonics) != harmonics or harmonics < 2:
        raise ValueError(f"harmonics must be an integer of 2 or more, got {harmonics}")
    power = _bin_powers(samples, cycles)
    distortion = power[_harmonic_bins(len(samples), int(cycles), int(harmonics))].sum()
    if distortion <= 0:
        raise ValueError("harmonic power is exactly zero")
    return 10 * math.log10(distortion / power[int(cycles)])


def coherent_sndr_db(samples, cycles):
    """Signal over every other bin but DC, in dB, of a coherent record."""
    power = _bin_powers(samples, cycles)
    signal = power[int(cycles)]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise ValueError("noise and distortion power is exactly zero")
    return 10 * math.log10(signal / rest)


# ---------------------------------------------------------------- sine fits

def sine_amplitude(t, v, freq, t_start, t_stop, others=()):
    """Amplitude of the tone at freq over a window, on a quadratic baseline.

    Tones at the frequencies in others are fitted alongside and dropped, so
    that a known tone does not leak into the one being measured.
    """
    t, v = _trace(t, v)
    freqs = [_finite("freq", freq)] + [_finite("others", other) for other in others]
    if min(freqs) <= 0:
        raise ValueError(f"frequencies must be positive, got {freqs}")
    t_start = _finite("t_start", t_start)
    t_stop = _finite("t_stop", t_stop)
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window {t_start:.6g} s to {t_stop:.6g} s is not inside "
                         f"the record ({t[0]:.6g} s to {t[-1]:.6g} s)")
    periods = (t_stop - t_start) * min(freqs)
    if periods < MIN_FIT_PERIODS:
        raise ValueError(f"window holds {periods:.3g} periods of {min(freqs):.6g} Hz, "
                         f"at least {MIN_FIT_PERIODS} needed")

    inside = (t >= t_start) & (t <= t_stop)
    t, v = t[inside], v[inside]
    step_limit = 1 / (MIN_STEPS_PERIOD * max(freqs))
    if t.size < 2 * len(freqs) + 4 or np.diff(t).max() > step_limit:
        raise ValueError(f"too few points in the window for {max(freqs):.6g} Hz, "
                         f"steps must stay under {step_limit:.3g} s")

    # Each point is weighted by the time it stands for, because ngspice steps
    # are uneven and a dense stretch would otherwise dominate the fit.
    spans = np.diff(t) / (t[-1] - t[0])
    weight = np.zeros_like(t)
    weight[:-1] += spans / 2
    weight[1:] += spans / 2

    x = (2 * t - t[0] - t[-1]) / (t[-1] - t[0])
    columns = [np.ones_like(t), x, x ** 2]
    for frequency in freqs:
        phase = 2 * np.pi * frequency * (t - t[0])
        columns += [np.sin(phase), np.cos(phase)]
    root = np.sqrt(weight)
    design = np.column_stack(columns) * root[:, None]

    condition = np.linalg.cond(design)
    if not condition < MAX_FIT_CONDITION:
        raise ValueError(f"sine fit is ill-conditioned (condition {condition:.3g})")
    coefficients = np.linalg.lstsq(design, v * root, rcond=None)[0]
    return math.hypot(coefficients[3], coefficients[4])


def feedthrough_db(amp_out, amp_in):
    amp_out = _finite("amp_out", amp_out)
    amp_in = _finite("amp_in", amp_in)
    if amp_out <= 0 or amp_in <= 0:
        raise ValueError(f"amplitudes must be positive, got {amp_out} and {amp_in}")
    return 20 * math.log10(amp_out / amp_in)


# ---------------------------------------------------------------- settling

def _window_mean(t, v, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate((sample_at(t, v, [start]), v[inside],
                             sample_at(t, v, [stop])))
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return area / (stop - start)


def settling_errors(t, v, edges, read_delay, final_window):
    """|v(edge + read_delay) - mean of v over the final window| at each edge."""
    t, v = _trace(t, v)
    edges = np.atleast_1d(np.asarray(edges, dtype=float))
    if edges.ndim != 1 or edges.size == 0:
        raise ValueError("no edges to measure settling at")
    read_delay = _finite("read_delay", read_delay)
    begin, end = (_finite("final_window", bound) for bound in final_window)
    if not begin < end:
        raise ValueError(f"final window must open before it closes, got {begin} to {end}")

    reads = sample_at(t, v, edges + read_delay)
    finals = np.array([_window_mean(t, v, edge + begin, edge + end) for edge in edges])
    return np.abs(reads - finals)


# ---------------------------------------------------------------- power-down

def window_mean(t, v, start, stop):
    """Mean of v from start to stop, by the trapezoid rule."""
    t, v = _trace(t, v)
    start = _finite("start", start)
    stop = _finite("stop", stop)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:.6g} s to {stop:.6g} s is not inside "
                         f"the record ({t[0]:.6g} s to {t[-1]:.6g} s)")
    return float(_window_mean(t, v, start, stop))


def wake_time(t, v, edges, read_delay, asleep, wake, period, tolerance):
    """Time from wake to the first read after which every read is settled.

    The input repeats every period samples, so the last period reads before
    the macro goes to sleep are the settled reference, and each read after
    wake is compared with the reference read of its own phase. Returns the
    time and the error of every read after wake.
    """
    t, v = _trace(t, v)
    edges = np.atleast_1d(np.asarray(edges, dtype=float))
    read_delay = _finite("read_delay", read_delay)
    asleep = _finite("asleep", asleep)
    wake = _finite("wake", wake)
    tolerance = _finite("tolerance", tolerance)
    if int(period) != period or period < 1:
        raise ValueError(f"period must be a positive integer, got {period}")
    if tolerance <= 0:
        raise ValueError(f"tolerance must be positive, got {tolerance}")
    if not asleep < wake:
        raise ValueError(f"wake at {wake:.6g} s is not after sleep at {asleep:.6g} s")
    period = int(period)

    before = np.flatnonzero(edges + read_delay < asleep)
    after = np.flatnonzero(edges > wake)
    if before.size < period:
        raise ValueError(f"{before.size} reads before sleep, {period} needed")
    if after.size == 0:
        raise ValueError("no sample edge after wake")
    reference = before[-period:]
    reads = sample_at(t, v, edges + read_delay)
    errors = np.abs(reads[after] - reads[reference[(after - reference[0]) % period]])

    # the first read from which every later one is inside the tolerance
    outside = np.flatnonzero(errors > tolerance)
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if first == after.size:
        raise ValueError(f"the last read after wake is still {errors[-1]:.3g} V from "
                         f"its reference, so nothing settled")
    return edges[after[first]] + read_delay - wake, errors
