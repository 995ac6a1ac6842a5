# ----------------------------------------------------------------------------
# fit.py : model parameters from block-run results
# ----------------------------------------------------------------------------

import math
import re

import numpy as np

from nyash import measure, ngspice

MAX_LOSS_RATIO = 0.05       # |conductance| over |susceptance| of the hold nodes


class FitError(Exception):
    pass


def _vectors(*arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    size = arrays[0].shape
    for array in arrays:
        if array.ndim != 1 or array.shape != size:
            raise FitError(f"vectors must be 1-D and of one length, got "
                           f"{[a.shape for a in arrays]}")
        if not np.isfinite(array).all():
            raise FitError("vector holds NaN or infinite values")
    return arrays


# ---------------------------------------------------------------- track DC

def dc_transfer(vin, vout, mid_scale):
    """Gain (slope) and offset at mid-scale of a straight line through VOUT(VIN)."""
    vin, vout = _vectors(vin, vout)
    if vin.size < 3 or not vin.min() < mid_scale < vin.max():
        raise FitError(f"the sweep must hold 3 or more points about {mid_scale} V")
    slope, intercept = np.polynomial.polynomial.polyfit(vin - mid_scale, vout, 1)[::-1]
    return float(slope), float(intercept - mid_scale)


def switch_resistance(vin, hold, current, mid_scale, order=2):
    """On-resistance (hold - vin) / current, as a polynomial in (VIN - mid-scale)."""
    vin, hold = _vectors(vin, hold)
    if not current > 0:
        raise FitError(f"probe current must be positive, got {current}")
    if vin.size <= order:
        raise FitError(f"{vin.size} points cannot fit order {order}")
    resistance = (hold - vin) / current
    if not (resistance > 0).all():
        raise FitError("the probe current raised no voltage across the switch "
                       "(is it flowing the other way?)")
    return [float(value) for value in np.polynomial.polynomial.polyfit(vin - mid_scale, resistance, order)]


# ---------------------------------------------------------------- small signal

def complex_column(data, name):
    return np.asarray(data[f"{name}_re"]) + 1j * np.asarray(data[f"{name}_im"])


def amplifier_gains(differential_run, common_mode_run):
    """Solve VOUT = A_dm (H1 - H2) + A_cm (H1 + H2) / 2 from two runs, per frequency.

    Each run is (h1, h2, out) of complex arrays over one frequency table.
    """
    runs = [np.broadcast_arrays(*[np.asarray(v, dtype=complex) for v in run]) for run in
            (differential_run, common_mode_run)]
    gains = []
    for index in range(runs[0][0].size):
        matrix = np.array([[h1[index] - h2[index], (h1[index] + h2[index]) / 2] for h1, h2, _ in runs])
        outputs = np.array([out[index] for _, _, out in runs])
        if not np.isfinite(matrix).all() or abs(np.linalg.det(matrix)) < 1e-12 * np.abs(matrix).max() ** 2:
            raise FitError("the two runs do not separate differential and common mode")
        gains.append(np.linalg.solve(matrix, outputs))
    gains = np.array(gains)
    return gains[:, 0], gains[:, 1]


def capacitance_matrix(first_probe, second_probe, frequency):
    """Nodal capacitance of two nodes from a 1 A probe into each in turn.

    Each probe is the complex (v1, v2) that it raised. The columns form the
    impedance matrix, whose inverse over j omega is the capacitance.
    """
    impedance = np.array([[first_probe[0], second_probe[0]],
                          [first_probe[1], second_probe[1]]], dtype=complex)
    if not np.isfinite(impedance).all():
        raise FitError("probe responses hold NaN or infinite values")
    admittance = np.linalg.inv(impedance)
    susceptance = admittance.imag
    if not (np.diag(susceptance) > 0).all():
        raise FitError("hold nodes do not look capacitive (negative susceptance)")
    loss = np.abs(admittance.real).max() / np.abs(susceptance).max()
    if loss > MAX_LOSS_RATIO:
        raise FitError(f"hold nodes are lossy: conductance {loss:.3g} of the susceptance")
    return susceptance / (2 * math.pi * frequency)


# ---------------------------------------------------------------- extracted netlist

def _value(text):
    try:
        return ngspice.number(text)
    except ValueError:
        raise FitError(f"capacitor value {text!r} is not a number") from None


def coupling(netlist, cell, net, others):
    """Capacitance from net onto each of others in the subcircuit cell.

    A netlist whose cell holds no capacitor between two of the nets is not an
    extraction, and fails.
    """
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise FitError(f"the netlist holds no subcircuit {cell}")
    total = {other.lower(): 0.0 for other in others}
    found = {other.lower(): False for other in others}
    for line in match.group(1).splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("c"):
            continue
        ends = {fields[1].lower(), fields[2].lower()}
        for other in total:
            if ends == {net.lower(), other}:
                total[other] += _value(fields[3])
                found[other] = True
    missing = [other for other, seen in found.items() if not seen]
    if missing:
        raise FitError(f"{cell} holds no capacitor from {net} onto {', '.join(missing)}: "
                       f"the model needs the extracted core")
    return [total[other.lower()] for other in others]


# ---------------------------------------------------------------- held levels

def held_levels(time, clock, vin, vout, threshold, delay):
    """VIN at each falling CLK edge and VOUT a delay later."""
    edges = measure.crossings(time, clock, threshold, "fall")
    edges = edges[edges + delay <= time[-1]]
    if edges.size == 0:
        raise FitError("no hold edge with a read inside the record")
    return measure.sample_at(time, vin, edges), measure.sample_at(time, vout, edges + delay)


def pedestal(levels, held, gain, offset, mid_scale, droop, delay, order=3):
    """Held output less the track transfer and the droop, as a polynomial in (VIN - mid-scale)."""
    levels, held = _vectors(levels, held)
    if levels.size <= order:
        raise FitError(f"{levels.size} held levels cannot fit order {order}")
    residue = held - (mid_scale + offset + gain * (levels - mid_scale)) - droop * delay
    return [float(value) for value in np.polynomial.polynomial.polyfit(levels - mid_scale, residue, order)]
