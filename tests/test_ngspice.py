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
