# ----------------------------------------------------------------------------
# test_ngspice.py : bench decks around a sign-off header and netlist
# ----------------------------------------------------------------------------

import pytest

from nyash import ngspice


def bench(tmp_path, text):
    path = tmp_path / "bench.sp"
    path.write_text(text)
    return path


def test_body_drops_title_and_makes_includes_absolute(tmp_path):
    path = bench(tmp_path, "* title\n.include spice/nyash_th.spice\n.include /abs/x.spice\n.end\n")
    body = ngspice.bench_body(path)
    assert body == [f".include {ngspice.ROOT / 'spice/nyash_th.spice'}", ".include /abs/x.spice", ".end"]


def test_body_replaces_one_line(tmp_path):
    path = bench(tmp_path, "* title\n.param f_in = 5meg\n.end\n")
    assert ngspice.bench_body(path, {".param f_in = 5meg": ".param f_in = 1e6"})[0] == ".param f_in = 1e6"


def test_body_missing_line_fails(tmp_path):
    path = bench(tmp_path, "* title\n.param f_in = 5meg\n.param f_in = 5meg\n")
    with pytest.raises(ngspice.NgspiceError, match="expected one line"):
        ngspice.bench_body(path, {".param f_in = 5meg": ".param f_in = 1e6"})


def test_missing_bench_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="no such bench"):
        ngspice.bench_body(tmp_path / "none.sp")


def test_deck_order():
    text = ngspice.deck("t", "/h", "/n", ["x"], temp=105, vdd=1.62)
    assert text.splitlines() == ["* t", ".include /h", ".temp 105", ".param vdd=1.62", ".include /n", "x"]


def test_require_names_the_missing():
    with pytest.raises(ngspice.NgspiceError, match="run.log has no b, c"):
        ngspice.require({"a": 1.0}, ("a", "b", "c"), "run.log")


def test_number_scales():
    assert ngspice.number("4.40698e-15") == pytest.approx(4.40698e-15)
    assert ngspice.number("0.5f") == pytest.approx(0.5e-15)
    assert ngspice.number("2.5K") == pytest.approx(2500)
    assert ngspice.number("1meg") == pytest.approx(1e6)
    assert ngspice.number("1m") == pytest.approx(1e-3)


def test_garbled_number_fails():
    for text in ("0.5q", "1.2.3", "", "f"):
        with pytest.raises(ValueError, match="not a SPICE number"):
            ngspice.number(text)
