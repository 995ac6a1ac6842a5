# ----------------------------------------------------------------------------
# test_tester.py : production trim tester, deck and log handling
# ----------------------------------------------------------------------------

import subprocess

import pytest

from nyash import ngspice, tester


# ---------------------------------------------------------------- deck

def test_deck_sets_code_and_corner():
    text = tester.deck("/h.spice", "/n.spice", 17, 1.62, 105)
    lines = text.splitlines()
    assert lines[1:5] == [".include /h.spice", ".temp 105", ".param vdd=1.62", ".include /n.spice"]
    assert ".param trim_code = 17" in lines
    assert tester.CODE_LINE not in lines


def test_deck_includes_are_absolute():
    text = tester.deck("/h.spice", "/n.spice", 32, 1.8, 27)
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert all(path.startswith("/") for path in includes)
    assert any(path.endswith("benches/common/sources.spice") for path in includes)


def test_deck_without_code_line_fails(tmp_path, monkeypatch):
    bench = tmp_path / "offset.sp"
    bench.write_text("* title\n.param trim_code = 5\n.end\n")
    monkeypatch.setattr(tester, "BENCH", bench)
    with pytest.raises(tester.TesterError, match="expected one line"):
        tester.deck("/h.spice", "/n.spice", 1, 1.8, 27)


# ---------------------------------------------------------------- log

def test_figures_read_names_and_values():
    log = "noise\noffset_mv = -1.25e+00\nh1_h2_mv = 3.0e-01\nv_out               =  4.5e-01\n"
    found = tester.figures(log)
    assert found["offset_mv"] == -1.25
    assert found["h1_h2_mv"] == 0.3
    assert found["v_out"] == 0.45


def test_figures_skip_garbled_values():
    assert "offset_mv" not in tester.figures("offset_mv = nan(x)\n")


def fake_ngspice(monkeypatch, stdout, stderr="", returncode=0):
    run = subprocess.CompletedProcess([], returncode, stdout, stderr)
    monkeypatch.setattr(ngspice.subprocess, "run", lambda *args, **kwargs: run)


def test_missing_figure_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "h1_h2_mv = 0.3\n")
    with pytest.raises(tester.TesterError, match="no offset_mv"):
        tester.simulate(tmp_path, "step", "* deck\n")


def test_ngspice_error_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "offset_mv = 1\nh1_h2_mv = 0.3\n", "Error: no such vector\n")
    with pytest.raises(tester.TesterError, match="ngspice failed"):
        tester.simulate(tmp_path, "step", "* deck\n")


def test_ngspice_exit_status_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "offset_mv = 1\nh1_h2_mv = 0.3\n", returncode=1)
    with pytest.raises(tester.TesterError, match="ngspice failed"):
        tester.simulate(tmp_path, "step", "* deck\n")


# ---------------------------------------------------------------- flow

class FakePart:
    """Offset that rises 0.625 mV a code, 0.2 mV above a code step, with drift."""

    def __init__(self, drift_mv):
        self.drift_mv = drift_mv

    def offset(self, code):
        return ((code - 40) * 0.625 + 0.2) * 1e-3

    def measure(self, code, vdd=1.8, temp=27):
        drift = self.drift_mv.get((vdd, temp), 0.0)
        return {"offset_mv": self.offset(code) * 1e3 + drift, "h1_h2_mv": 0.5}


def test_run_part_picks_code_and_worst_extreme():
    drift = {(1.62, 0): 0.4, (1.62, 105): -1.1, (1.98, 0): 0.9, (1.98, 105): -0.3}
    chosen, results = tester.run_part(FakePart(drift))
    figures = dict(results)
    assert chosen.code == 40
    assert figures["trim_residual_mv"] == pytest.approx(0.2)
    assert figures["offset_worst_mv"] == pytest.approx(1.1)
    assert figures["offset_162v_105c_mv"] == pytest.approx(-0.9)


def test_run_part_worst_in_either_order():
    drift = {(1.62, 0): -1.4, (1.98, 105): 0.2}
    figures = dict(tester.run_part(FakePart(drift))[1])
    assert figures["offset_worst_mv"] == pytest.approx(1.2)
