# ----------------------------------------------------------------------------
# test_record.py : tests of the long-run record writer
# ----------------------------------------------------------------------------

from nyash import record

VALUES = "row,where,value,unit,netlist\nthd_mismatch,tt sample 1,-66.5,dBc,extracted\nthd_mismatch,tt sample 2,-58.25,dBc,extracted\n"
LOG = "thd tt: thd_dbc=-66.5..-58.25\nrow thd_mismatch, missed: -58.25 dBc (at most -60) at tt sample 2\n"


def _files(tmp_path, values=VALUES, log=LOG):
    (tmp_path / "values.csv").write_text(values)
    (tmp_path / "run.log").write_text(log)
    return ["--out", str(tmp_path / "out.txt"), "--log", str(tmp_path / "run.log"),
            "--values", str(tmp_path / "values.csv"), "--command", "make thd-mismatch"]


def test_record_keeps_every_sample_and_the_miss(tmp_path):
    assert record.main(_files(tmp_path)) == 0
    text = (tmp_path / "out.txt").read_text()
    assert "make thd-mismatch" in text
    assert "missed: -58.25 dBc" in text
    assert "tt sample 1" in text and "-66.5" in text
    assert "tt sample 2" in text and "-58.25" in text


def test_missing_values_file_fails(tmp_path):
    args = _files(tmp_path)
    (tmp_path / "values.csv").unlink()
    assert record.main(args) == 1
    assert not (tmp_path / "out.txt").exists()


def test_garbled_value_fails(tmp_path):
    args = _files(tmp_path, values=VALUES.replace("-66.5", "nan dBc"))
    assert record.main(args) == 1


def test_nan_value_fails(tmp_path):
    args = _files(tmp_path, values=VALUES.replace("-66.5", "nan"))
    assert record.main(args) == 1


def test_wrong_columns_fail(tmp_path):
    args = _files(tmp_path, values=VALUES.replace("netlist", "view"))
    assert record.main(args) == 1


def test_log_without_verdicts_fails(tmp_path):
    args = _files(tmp_path, log="thd tt: thd_dbc=-66.5\n")
    assert record.main(args) == 1
