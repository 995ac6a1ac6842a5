# ----------------------------------------------------------------------------
# test_fit.py : model parameter fits on signals with known answers
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from nyash import fit

MID = 0.45
OMEGA = 2 * math.pi * 5e6


# ---------------------------------------------------------------- track DC

def test_dc_transfer_gain_and_offset():
    vin = np.linspace(0.25, 0.65, 9)
    gain, offset = fit.dc_transfer(vin, MID + 0.998 * (vin - MID) + 1.2e-3, MID)
    assert gain == pytest.approx(0.998, abs=1e-9)
    assert offset == pytest.approx(1.2e-3, abs=1e-9)


def test_dc_transfer_negative_offset():
    vin = np.linspace(0.25, 0.65, 9)
    assert fit.dc_transfer(vin, vin - 0.7e-3, MID)[1] == pytest.approx(-0.7e-3, abs=1e-9)


def test_dc_transfer_needs_points_about_mid_scale():
    with pytest.raises(fit.FitError, match="about 0.45"):
        fit.dc_transfer([0.5, 0.55, 0.6], [0.5, 0.55, 0.6], MID)


def test_dc_transfer_rejects_nan():
    with pytest.raises(fit.FitError, match="NaN"):
        fit.dc_transfer([0.3, 0.45, 0.6], [0.3, math.nan, 0.6], MID)


def test_switch_resistance_polynomial():
    vin = np.linspace(0.25, 0.65, 9)
    resistance = 25 + 40 * (vin - MID) + 100 * (vin - MID) ** 2
    found = fit.switch_resistance(vin, vin + 10e-6 * resistance, 10e-6, MID)
    assert found == pytest.approx([25, 40, 100], rel=1e-6)


def test_switch_resistance_current_the_wrong_way():
    vin = np.linspace(0.25, 0.65, 9)
    with pytest.raises(fit.FitError, match="other way"):
        fit.switch_resistance(vin, vin - 10e-6 * 25, 10e-6, MID)


# ---------------------------------------------------------------- amplifier gains

def runs(differential, common_mode):
    pairs = [(np.array([1.0 + 0j]), np.array([1e-5j])),
             (np.array([1.0 + 0j]), np.array([0.999 + 0j]))]
    return [(h1, h2, differential * (h1 - h2) + common_mode * (h1 + h2) / 2) for h1, h2 in pairs]


def test_amplifier_gains_recovered():
    differential, common_mode = fit.amplifier_gains(*runs(0.99 - 0.11j, -2e-4 + 1.9e-3j))
    assert differential[0] == pytest.approx(0.99 - 0.11j, abs=1e-9)
    assert common_mode[0] == pytest.approx(-2e-4 + 1.9e-3j, abs=1e-9)


def test_amplifier_gains_either_run_order():
    first, second = runs(0.99 - 0.11j, 3e-3)
    assert fit.amplifier_gains(second, first)[1][0] == pytest.approx(3e-3, abs=1e-9)


def test_amplifier_gains_same_run_twice_fails():
    first, _ = runs(1.0, 0.0)
    with pytest.raises(fit.FitError, match="do not separate"):
        fit.amplifier_gains(first, first)


# ---------------------------------------------------------------- hold capacitance

def probes(capacitance, conductance=0.0):
    impedance = np.linalg.inv(1j * OMEGA * np.asarray(capacitance) + conductance)
    return impedance[:, 0], impedance[:, 1]


def test_capacitance_matrix_recovered():
    capacitance = [[2.28e-12, -0.17e-12], [-0.166e-12, 2.315e-12]]
    found = fit.capacitance_matrix(*probes(capacitance), 5e6)
    assert found == pytest.approx(np.array(capacitance), abs=1e-18)


def test_capacitance_matrix_wrong_frequency_scales():
    capacitance = [[2e-12, 0.0], [0.0, 2e-12]]
    assert fit.capacitance_matrix(*probes(capacitance), 10e6)[0][0] == pytest.approx(1e-12)


def test_capacitance_matrix_lossy_node_fails():
    with pytest.raises(fit.FitError, match="lossy"):
        fit.capacitance_matrix(*probes([[2e-12, 0.0], [0.0, 2e-12]], conductance=1e-5), 5e6)


def test_capacitance_matrix_inductive_node_fails():
    first, second = probes([[2e-12, 0.0], [0.0, 2e-12]])
    with pytest.raises(fit.FitError, match="capacitive"):
        fit.capacitance_matrix(np.conj(first), np.conj(second), 5e6)


# ---------------------------------------------------------------- extracted coupling

NETLIST = """* extracted
.subckt other VIN h1
C9 VIN h1 1f
.ends
.subckt nyash_core VDD VSS VIN VREF
XM14 h1 TRK VIN VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
Cw64 VIN h1 4.40698e-15
Cw65 h2 VIN 4.41999e-15
Cw66 VIN h1 0.5f
Cw67 VIN VSS 14f
.ends
"""


def test_coupling_sums_each_pair_in_the_cell():
    found = fit.coupling(NETLIST, "nyash_core", "VIN", ["H1", "H2"])
    assert found == pytest.approx([4.90698e-15, 4.41999e-15], rel=1e-9)


def test_coupling_in_given_order():
    found = fit.coupling(NETLIST, "nyash_core", "VIN", ["H2", "H1"])
    assert found[0] == pytest.approx(4.41999e-15, rel=1e-9)


def test_coupling_of_a_schematic_fails():
    schematic = ".subckt nyash_core VIN H1 H2\nXMN1 H1 TRK VIN VSS nfet\n.ends\n"
    with pytest.raises(fit.FitError, match="extracted core"):
        fit.coupling(schematic, "nyash_core", "VIN", ["H1", "H2"])


def test_coupling_missing_cell_fails():
    with pytest.raises(fit.FitError, match="no subcircuit"):
        fit.coupling(NETLIST, "nyash_amp", "VIN", ["H1"])


def test_coupling_garbled_value_fails():
    with pytest.raises(fit.FitError, match="not a number"):
        fit.coupling(NETLIST.replace("0.5f", "0.5q"), "nyash_core", "VIN", ["H1"])


# ---------------------------------------------------------------- held levels

def clock_record():
    time = np.linspace(0, 300e-9, 3001)
    clock = np.where((time % 100e-9) < 50e-9, 1.8, 0.0)
    vin = 0.25 + 1e6 * time
    vout = 0.45 + 1e5 * time
    return time, clock, vin, vout


def test_held_levels_at_falling_edges():
    time, clock, vin, vout = clock_record()
    levels, held = fit.held_levels(time, clock, vin, vout, 0.9, 40e-9)
    edges = np.array([50e-9, 150e-9, 250e-9])
    assert levels == pytest.approx(0.25 + 1e6 * edges, abs=1e-4)
    assert held == pytest.approx(0.45 + 1e5 * (edges + 40e-9), abs=1e-5)


def test_held_levels_without_edges_fail():
    time, _, vin, vout = clock_record()
    with pytest.raises(fit.FitError, match="no hold edge"):
        fit.held_levels(time, np.zeros_like(time), vin, vout, 0.9, 40e-9)


def test_pedestal_removes_track_transfer_and_droop():
    levels = np.linspace(0.25, 0.65, 9)
    shape = [1.1e-3, -2e-3, 5e-3, 0.02]
    held = (MID + 0.3e-3 + 0.999 * (levels - MID) - 2.0 * 40e-9
            + np.polynomial.polynomial.polyval(levels - MID, shape))
    found = fit.pedestal(levels, held, 0.999, 0.3e-3, MID, -2.0, 40e-9)
    assert found == pytest.approx(shape, abs=1e-9)
