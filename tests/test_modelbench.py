# ----------------------------------------------------------------------------
# test_modelbench.py : model bench set-up, decks and failures
# ----------------------------------------------------------------------------

import math

import pytest

from nyash import modelbench, ngspice

ENVIRONMENT = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice",
               "SIGNOFF_DIR": "/tmp/run", "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}


def set_environment(monkeypatch, **changes):
    for name, value in {**ENVIRONMENT, **changes}.items():
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)


# ---------------------------------------------------------------- corner

def test_corner_reads_signoff_environment(monkeypatch):
    set_environment(monkeypatch, SIGNOFF_VDD="1.62", SIGNOFF_CORNER="ss_hot")
    corner = modelbench.Corner()
    assert (corner.vdd, corner.name, str(corner.folder)) == (1.62, "ss_hot", "/tmp/run")


def test_corner_outside_signoff_fails(monkeypatch):
    set_environment(monkeypatch, SIGNOFF_NETLIST=None)
    with pytest.raises(modelbench.BenchError, match="SIGNOFF_NETLIST not set"):
        modelbench.Corner()


def test_corner_garbled_supply_fails(monkeypatch):
    set_environment(monkeypatch, SIGNOFF_VDD="1.8V")
    with pytest.raises(modelbench.BenchError, match="not a number"):
        modelbench.Corner()


def test_main_outside_signoff_exits_nonzero(monkeypatch, capsys):
    set_environment(monkeypatch, SIGNOFF_HEADER=None)
    assert modelbench.main([]) == 1
    assert "SIGNOFF_HEADER not set" in capsys.readouterr().err


# ---------------------------------------------------------------- decks

def test_feedthrough_frequency_line_is_in_the_bench():
    body = ngspice.bench_body(modelbench.BENCHES / "feedthrough.sp",
                              {modelbench.FT_FREQUENCY_LINE: ".param f_in   = 2e+06"})
    assert ".param f_in   = 2e+06" in body
    assert modelbench.FT_FREQUENCY_LINE not in body


def test_model_decks_print_what_the_bench_reads():
    hold = (modelbench.BENCHES / "model" / "hold.sp").read_text()
    for name in ("leak_h1_pa", "leak_h2_pa", "amp_noise_uv", "hold_probe1.dat", "hold_probe2.dat"):
        assert name in hold
    track = (modelbench.BENCHES / "model" / "track.sp").read_text()
    assert "alter iprobe dc = 10u" in track
    assert modelbench.PROBE_CURRENT == 10e-6
    assert "alterparam trim_code = 40" in track
    assert all(f"vtrim_code{code}" in track for code in modelbench.TRIM_CODES)


def test_coupling_read_of_a_schematic_netlist_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt nyash_core VIN H1 H2\nXMN1 H1 TRK VIN VSS nfet\n.ends\n")
    set_environment(monkeypatch, SIGNOFF_NETLIST=str(netlist))
    with pytest.raises(modelbench.fit.FitError, match="extracted core"):
        modelbench.coupling_read(modelbench.Corner())


def test_failed_simulation_exits_nonzero(tmp_path, monkeypatch, capsys):
    set_environment(monkeypatch, SIGNOFF_DIR=str(tmp_path))

    def failing(*args, **kwargs):
        raise ngspice.NgspiceError("ngspice failed in track.sp")
    monkeypatch.setattr(modelbench.ngspice, "run", failing)
    assert modelbench.main([]) == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_non_finite_figure_fails():
    with pytest.raises(modelbench.BenchError, match="nan"):
        modelbench._format(math.nan)
