# ----------------------------------------------------------------------------
# test_split.py : static harmonics and mismatch groups of the bow split
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from nyash import split

CASES = Path(__file__).parent / "cases"
MID, AMPLITUDE = 0.45, 0.2
VIN = np.linspace(0.25, 0.65, 17)


def cells():
    return (CASES / "split_cells.spice").read_text()


def spectrum_harmonics(error, harmonics=(2, 3), points=1024):
    """Harmonic amplitudes of error(mid + A sin) by FFT, with their signs
    against -cos(2wt) and -sin(3wt)."""
    phase = 2 * np.pi * np.arange(points) / points
    values = np.fft.rfft(error(AMPLITUDE * np.sin(phase))) * 2 / points
    return {2: -values[2].real, 3: values[3].imag}


# ---------------------------------------------------------------- static harmonics

def test_second_harmonic_matches_a_spectrum():
    def error(u):
        return 1e-3 + 2e-3 * u + 4e-3 * u ** 2
    found = split.harmonics(VIN, VIN + error(VIN - MID))
    assert found["h2_uv"] == pytest.approx(spectrum_harmonics(error)[2] * 1e6, rel=1e-6)
    assert found["h2_uv"] == pytest.approx(80.0, rel=1e-6)
    assert found["offset_mv"] == pytest.approx(1.0, rel=1e-6)
    assert found["hd2_dbc"] == pytest.approx(20 * np.log10(80e-6 / 0.2), abs=1e-6)


def test_third_harmonic_and_signs():
    def error(u):
        return -3e-3 * u ** 2 + 0.05 * u ** 3
    found = split.harmonics(VIN, VIN + error(VIN - MID))
    expected = spectrum_harmonics(error)
    assert found["h2_uv"] == pytest.approx(expected[2] * 1e6, rel=1e-6)
    assert found["h2_uv"] < 0
    assert found["h3_uv"] == pytest.approx(expected[3] * 1e6, rel=1e-6)
    assert found["h3_uv"] == pytest.approx(100.0, rel=1e-6)


def test_sweep_out_of_order_gives_the_same_answer():
    order = np.argsort(np.cos(np.arange(VIN.size)))
    vout = VIN + 2e-3 * (VIN - MID) ** 2
    assert split.harmonics(VIN[order], vout[order])["h2_uv"] == pytest.approx(40.0, rel=1e-6)


def test_sweep_must_span_full_scale():
    vin = np.linspace(0.3, 0.6, 17)
    with pytest.raises(split.SplitError, match="does not span"):
        split.harmonics(vin, vin)


def test_too_few_points():
    with pytest.raises(split.SplitError, match="cannot fit"):
        split.harmonics(VIN[::4], VIN[::4])


def test_nan_fails():
    vout = VIN.copy()
    vout[3] = np.nan
    with pytest.raises(split.SplitError, match="NaN"):
        split.harmonics(VIN, vout)


def test_value_at_mid_scale():
    assert split.at_mid_scale(VIN, 2 * VIN) == pytest.approx(0.9)
    with pytest.raises(split.SplitError, match="outside"):
        split.at_mid_scale(VIN[:4], VIN[:4])


# ---------------------------------------------------------------- netlist

def test_every_device_wrapped_but_the_kept():
    text, count = split.quiet(cells(), split.GROUPS["mirror"])
    assert count == 8
    assert "XMM1 DA DA VSS VSS sky130_fd_pr__nfet_01v8_lvt" in text
    assert "XMO VOUT DB VSS VSS quiet_" in text
    assert "CW1 VOUT VSS 20f m=1" in text


def test_wrapper_keeps_parameters_and_pins():
    text, _ = split.quiet(cells(), lambda *device: False)
    lines = text.splitlines()
    wrapper = lines.index(".subckt quiet_2 n0 n1 n2 n3 mismatch_factor=0")
    assert lines[wrapper + 1] == ("xq n0 n1 n2 n3 sky130_fd_pr__pfet_01v8_lvt ad=23.2 "
                                  "pd=164.64 as=29 ps=205.8 w=160 l=1 nf=16")
    assert ".subckt quiet_4 n0 n1 n2 mismatch_factor=0" in lines
    assert ".subckt quiet_5 n0 n1 mismatch_factor=0" in lines
    assert "XM5 DB VTRIM t2b VDD quiet_2" in lines


def test_core_groups_told_apart_by_model_and_gate():
    for group, kept in [("input", "XM5 "), ("tails", "XM0 "), ("degeneration", "X103 ")]:
        text, count = split.quiet(cells(), split.GROUPS[group])
        assert count == 8
        assert any(line.startswith(kept) and "sky130_fd_pr__" in line for line in text.splitlines())


def test_nothing_wrapped_when_all_kept():
    text, count = split.quiet(cells(), lambda *device: True)
    assert count == 0 and "quiet_" not in text


def test_mos_with_three_nets_fails():
    with pytest.raises(split.SplitError, match="3 nets"):
        split.quiet(".subckt a x y\nXM1 x y x sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n",
                    lambda *device: False)


def test_unclosed_subcircuit_fails():
    with pytest.raises(split.SplitError, match="not closed"):
        split.quiet(".subckt a x y\nXM1 x y x x sky130_fd_pr__nfet_01v8 w=1 l=1\n",
                    lambda *device: False)


def test_main_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert split.main([]) == 1
    assert "not set" in capsys.readouterr().err


# ---------------------------------------------------------------- bow file

def write_bow(path, vin, vout, da, db):
    rows = ["v-sweep vin_node vout_node da_node db_node"]
    rows += [f"{x:.12e} {x:.12e} {y:.12e} {a:.12e} {b:.12e}" for x, y, a, b in zip(vin, vout, da, db)]
    path.write_text("\n".join(rows) + "\n")


def test_bow_file_gives_harmonics_and_db_minus_da(tmp_path):
    write_bow(tmp_path / "bow.dat", VIN, VIN + 3e-3 * (VIN - MID) ** 2,
              np.full(VIN.size, 0.53), 0.5265 + 0.01 * (VIN - MID))
    found = split.read_bow(tmp_path / "bow.dat")
    assert found["h2_uv"] == pytest.approx(60.0, rel=1e-6)
    assert found["db_da_mv"] == pytest.approx(-3.5, abs=1e-6)


def test_bow_file_missing_column_fails(tmp_path):
    (tmp_path / "bow.dat").write_text("v-sweep vin_node vout_node\n0.25 0.25 0.25\n0.3 0.3 0.3\n")
    with pytest.raises(Exception, match="da_node"):
        split.read_bow(tmp_path / "bow.dat")

