# ----------------------------------------------------------------------------
# test_sweep.py : long model records
# ----------------------------------------------------------------------------

import pytest

from nyash import sweep
from tests.test_model import parameters


def corner_folder(tmp_path, name, noise, table=None):
    folder = tmp_path / name
    folder.mkdir()
    parameters(input_coupling=[4e-15, 4e-15], amplifier_noise=noise).save(folder / "model_parameters.json")
    if table is not None:
        (folder / "feedthrough_sweep.txt").write_text(table)
    return folder


TABLE = "frequency_mhz transistor_db model_db\n1 -92.5 -92.3\n5 -92.6 -92.3\n"


def test_worst_corner_either_order():
    assert sweep.worst_corner({"tt": (51.0, -70), "ss_hot": (49.8, -61)}) == "ss_hot"
    assert sweep.worst_corner({"ss_hot": (49.8, -61), "tt": (51.0, -70)}) == "ss_hot"


def test_record_names_worst_corner(tmp_path):
    corner_folder(tmp_path, "tt", 100e-6, TABLE)
    corner_folder(tmp_path, "ss_hot", 200e-6)
    out = tmp_path / "records"
    assert sweep.main(["--runs", str(tmp_path), "--command", "make x", "--out", str(out)]) == 0
    text = (out / "model_sweep.txt").read_text()
    assert "Sweep at tt (typical)" in text
    assert "Sweep at ss_hot (least SNDR)" in text
    table = (out / "feedthrough_sweep.txt").read_text().splitlines()
    assert table[3] == sweep.FEEDTHROUGH_HEADER
    assert table[4:] == ["1 -92.500 -92.300", "5 -92.600 -92.300"]


def test_sweep_sndr_follows_amplitude():
    rows = sweep.sweep(parameters(input_coupling=[4e-15, 4e-15], amplifier_noise=100e-6))
    by_amplitude = {amplitude: sndr for swept, _, amplitude, sndr, _ in rows if swept == "amplitude"}
    assert by_amplitude[0.2] - by_amplitude[0.1] == pytest.approx(6.02, abs=0.3)


def test_missing_runs_fail(tmp_path, capsys):
    assert sweep.main(["--runs", str(tmp_path), "--command", "x", "--out", str(tmp_path)]) == 1
    assert "no model_parameters.json" in capsys.readouterr().err


def test_garbled_feedthrough_table_fails(tmp_path):
    corner_folder(tmp_path, "tt", 100e-6, TABLE.replace("\n5 ", "\nx "))
    with pytest.raises(sweep.SweepError, match="line 3"):
        sweep.read_feedthrough(tmp_path / "tt" / "feedthrough_sweep.txt")


def test_short_feedthrough_row_fails(tmp_path):
    corner_folder(tmp_path, "tt", 100e-6, "frequency_mhz transistor_db model_db\n1 -92.5\n")
    with pytest.raises(sweep.SweepError, match="three numbers"):
        sweep.read_feedthrough(tmp_path / "tt" / "feedthrough_sweep.txt")


def test_feedthrough_table_skips_comments(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("# Command: make model-records\n" + TABLE)
    assert sweep.read_feedthrough(path) == [(1.0, -92.5, -92.3), (5.0, -92.6, -92.3)]
