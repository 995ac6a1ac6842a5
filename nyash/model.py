# ----------------------------------------------------------------------------
# model.py : behavioural model of the Nyash track-and-hold
# ----------------------------------------------------------------------------

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from nyash import measure

SAMPLE_RATE   = 10e6
READ_DELAY    = 40e-9       # output read after the hold edge
MID_SCALE     = 0.45
MID_CODE      = 32
FULL_SCALE    = 0.2         # sine amplitude over 0.25 to 0.65 V
RECORD_SIZE   = 4096
RECORD_CYCLES = 1983        # 4.841 MHz, the THD bench's 31 of 64 scaled up
NOISE_SEED    = 1


@dataclass
class Parameters:
    """One corner's parameters, each from a block run named beside it."""

    corner: str
    gain: float                     # track DC gain, VIN to VOUT
    offset: float                   # V, track output offset at mid-scale, code 32
    trim_step: float                # V of VTRIM per trim code
    switch_resistance: list         # ohm, polynomial in (VIN - mid-scale), lowest first
    hold_capacitance: list          # F, 2x2 nodal matrix of H1 and H2 in hold
    input_coupling: list            # F, VIN onto H1 and onto H2, extracted wiring
    frequencies: list               # Hz, of the amplifier gain tables
    differential_gain: list         # [re, im] of VOUT / (H1 - H2)
    common_mode_gain: list          # [re, im] of VOUT / ((H1 + H2) / 2)
    pedestal: list                  # V, polynomial in (VIN - mid-scale), lowest first
    leakage: list                   # A, current lost by H1 and by H2 in hold
    ktc_noise: float                # V rms, sampled onto H1 - H2, estimate from .noise
    amplifier_noise: float          # V rms at VOUT in hold, estimate from .noise
    runs: dict = field(default_factory=dict)

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"{path}: no model parameters")
        return cls(**json.loads(path.read_text()))


# ---------------------------------------------------------------- hold mode

def hold_node_gains(parameters):
    """H1 and H2 per volt of VIN in hold: C v = c_in, charge balance of the hold nodes."""
    capacitance = np.asarray(parameters.hold_capacitance, dtype=float)
    coupling = np.asarray(parameters.input_coupling, dtype=float)
    return np.linalg.solve(capacitance, coupling)


def amplifier_gains(parameters, frequency):
    """Differential and common-mode gain to VOUT at one frequency, interpolated."""
    table = np.asarray(parameters.frequencies, dtype=float)
    if not table[0] <= frequency <= table[-1]:
        raise ValueError(f"{frequency:.6g} Hz is outside the gain table "
                         f"({table[0]:.6g} to {table[-1]:.6g} Hz)")
    gains = []
    for pairs in (parameters.differential_gain, parameters.common_mode_gain):
        pairs = np.asarray(pairs, dtype=float)
        gains.append(complex(np.interp(frequency, table, pairs[:, 0]),
                             np.interp(frequency, table, pairs[:, 1])))
    return gains


def feedthrough(parameters, frequency):
    """VOUT per volt of VIN in hold, complex."""
    h1, h2 = hold_node_gains(parameters)
    differential, common_mode = amplifier_gains(parameters, frequency)
    return differential * (h1 - h2) + common_mode * (h1 + h2) / 2


def feedthrough_db(parameters, frequency):
    return 20 * math.log10(abs(feedthrough(parameters, frequency)))


def droop_rate(parameters):
    """VOUT slope in hold from the leakage of each hold node, V/s."""
    capacitance = np.asarray(parameters.hold_capacitance, dtype=float)
    slopes = np.linalg.solve(capacitance, -np.asarray(parameters.leakage, dtype=float))
    return parameters.gain * (slopes[0] - slopes[1])


# ---------------------------------------------------------------- held samples

def polynomial(coefficients, x):
    return np.polynomial.polynomial.polyval(x, coefficients)


def switch_time_constant(parameters, level):
    """S1 on-resistance times the H1 capacitance, at each input level."""
    return polynomial(parameters.switch_resistance, level - MID_SCALE) * parameters.hold_capacitance[0][0]


def held_samples(parameters, amplitude, frequency, count, code=MID_CODE, noise=True,
                 seed=NOISE_SEED):
    """VOUT at each read, for a sine about mid-scale sampled at SAMPLE_RATE."""
    omega = 2 * math.pi * frequency
    edges = np.arange(count) / SAMPLE_RATE
    reads = edges + READ_DELAY

    # input through the switch time constant
    level = MID_SCALE + amplitude * np.sin(omega * edges)
    lag = switch_time_constant(parameters, level)
    sampled = MID_SCALE + amplitude * np.sin(omega * (edges - lag))

    # trim, track transfer and pedestal
    held = (MID_SCALE + parameters.offset + parameters.trim_step * (code - MID_CODE)
            + parameters.gain * (sampled - MID_SCALE)
            + polynomial(parameters.pedestal, sampled - MID_SCALE))

    # droop and feedthrough until the read
    held += droop_rate(parameters) * READ_DELAY
    coupled = feedthrough(parameters, frequency) * amplitude
    held += (coupled * (np.exp(1j * omega * reads) - np.exp(1j * omega * edges))).imag

    # kT/C and amplifier noise, estimates from .noise
    if not noise:
        return held
    generator = np.random.default_rng(seed)
    held += parameters.ktc_noise * generator.standard_normal(count)
    held += parameters.amplifier_noise * generator.standard_normal(count)
    return held


def coherent_frequency(cycles=RECORD_CYCLES, count=RECORD_SIZE):
    return cycles * SAMPLE_RATE / count


def record_figures(parameters, amplitude=FULL_SCALE, cycles=RECORD_CYCLES, count=RECORD_SIZE):
    """SNDR in dB of one coherent record, and THD in dBc of the same record without noise."""
    frequency = coherent_frequency(cycles, count)
    noisy = held_samples(parameters, amplitude, frequency, count)
    clean = held_samples(parameters, amplitude, frequency, count, noise=False)
    return measure.coherent_sndr_db(noisy, cycles), measure.coherent_thd_db(clean, cycles)
