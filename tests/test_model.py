# ----------------------------------------------------------------------------
# test_model.py : behavioural model on parameters with known answers
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from nyash import model


def parameters(**changes):
    values = dict(corner="test", gain=1.0, offset=0.0, trim_step=0.6e-3, switch_resistance=[0.0],
                  hold_capacitance=[[2e-12, 0.0], [0.0, 2e-12]],
                  input_coupling=[4.4e-15, 4.0e-15], frequencies=[0.5e6, 50e6],
                  differential_gain=[[1.0, 0.0], [1.0, 0.0]],
                  common_mode_gain=[[0.0, 0.0], [0.0, 0.0]],
                  pedestal=[0.0], leakage=[0.0, 0.0], ktc_noise=0.0, amplifier_noise=0.0)
    values.update(changes)
    return model.Parameters(**values)


# ---------------------------------------------------------------- hold mode

def test_hold_node_gains_are_capacitive_dividers():
    assert model.hold_node_gains(parameters()) == pytest.approx([2.2e-3, 2.0e-3])


def test_feedthrough_of_unequal_couplings():
    assert model.feedthrough_db(parameters(), 5e6) == pytest.approx(20 * math.log10(2e-4))


def test_feedthrough_sign_follows_the_larger_coupling():
    swapped = parameters(input_coupling=[4.0e-15, 4.4e-15])
    assert model.feedthrough(swapped, 5e6) == pytest.approx(-model.feedthrough(parameters(), 5e6))


def test_feedthrough_adds_common_mode():
    found = parameters(common_mode_gain=[[0.01, 0.0], [0.01, 0.0]])
    assert model.feedthrough(found, 5e6) == pytest.approx(2e-4 + 0.01 * 2.1e-3)


def test_feedthrough_of_matched_couplings_is_common_mode_alone():
    found = parameters(input_coupling=[4e-15, 4e-15], common_mode_gain=[[0.0, 2e-3], [0.0, 2e-3]])
    assert abs(model.feedthrough(found, 5e6)) == pytest.approx(2e-3 * 2e-3)


def test_feedthrough_outside_gain_table_fails():
    with pytest.raises(ValueError, match="outside the gain table"):
        model.feedthrough(parameters(), 60e6)


def test_droop_from_leakage():
    assert model.droop_rate(parameters(leakage=[1e-12, 0.0])) == pytest.approx(-0.5)
    assert model.droop_rate(parameters(leakage=[0.0, 1e-12])) == pytest.approx(0.5)


# ---------------------------------------------------------------- held samples

def test_clean_samples_follow_the_input():
    found = parameters(input_coupling=[4e-15, 4e-15])
    frequency = model.coherent_frequency(31, 64)
    samples = model.held_samples(found, 0.2, frequency, 64)
    edges = np.arange(64) / model.SAMPLE_RATE
    assert samples == pytest.approx(0.45 + 0.2 * np.sin(2 * math.pi * frequency * edges), abs=1e-12)


def test_offset_and_gain_error():
    found = parameters(input_coupling=[4e-15, 4e-15], gain=0.99, offset=1e-3)
    samples = model.held_samples(found, 0.2, 1e6, 3)
    edges = np.arange(3) / model.SAMPLE_RATE
    assert samples == pytest.approx(0.451 + 0.99 * 0.2 * np.sin(2 * math.pi * 1e6 * edges), abs=1e-12)


def test_trim_code_moves_the_output():
    found = parameters(input_coupling=[4e-15, 4e-15])
    low = model.held_samples(found, 0.2, 1e6, 3, code=24)
    high = model.held_samples(found, 0.2, 1e6, 3, code=40)
    assert high - low == pytest.approx(np.full(3, 16 * 0.6e-3), abs=1e-12)
    assert model.held_samples(found, 0.2, 1e6, 3)[0] == pytest.approx(0.45, abs=1e-12)


def test_switch_time_constant():
    found = parameters(switch_resistance=[25.0, 50.0], hold_capacitance=[[2.28e-12, 0], [0, 2.3e-12]])
    assert model.switch_time_constant(found, 0.45) == pytest.approx(57e-12)
    assert model.switch_time_constant(found, 0.65) == pytest.approx(35 * 2.28e-12)


def test_square_pedestal_gives_second_harmonic():
    found = parameters(input_coupling=[4e-15, 4e-15], pedestal=[0.0, 0.0, 0.01])
    sndr, thd = model.record_figures(found)
    assert thd == pytest.approx(-60.0, abs=0.05)
    assert sndr == pytest.approx(-thd, abs=0.05)


def test_noise_sets_sndr():
    found = parameters(input_coupling=[4e-15, 4e-15], amplifier_noise=100e-6)
    assert model.record_figures(found)[0] == pytest.approx(63.0, abs=0.3)


def test_thd_leaves_noise_out():
    found = parameters(input_coupling=[4e-15, 4e-15], pedestal=[0.0, 0.0, 0.01],
                       amplifier_noise=1e-3)
    sndr, thd = model.record_figures(found)
    assert thd == pytest.approx(-60.0, abs=0.05)
    assert sndr == pytest.approx(10 * math.log10(0.02 / (1e-6 + 4e-8)), abs=0.3)


def test_ktc_and_amplifier_noise_add_in_power():
    found = parameters(input_coupling=[4e-15, 4e-15], amplifier_noise=60e-6, ktc_noise=80e-6)
    assert model.record_figures(found)[0] == pytest.approx(63.0, abs=0.3)


# ---------------------------------------------------------------- file

def test_parameters_round_trip(tmp_path):
    found = parameters(runs={"folder": "build/x"})
    found.save(tmp_path / "p.json")
    assert model.Parameters.load(tmp_path / "p.json") == found


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="no model parameters"):
        model.Parameters.load(tmp_path / "none.json")
