# ----------------------------------------------------------------------------
# test_record.py : tests of the long-run record writer
# ----------------------------------------------------------------------------

from nyash import record

VALUES = "row,where,value,unit,netlist\nthd_mismatch,tt sample 1,-66.5,dBc,extracted\nthd_mismatch,tt sample 2,-58.25,dBc,extracted\n"
LOG = "thd tt: thd_dbc=-66.5..-58.25\nrow thd_mismatch, missed: -58.25 dBc (at most -60) at tt sample 2\n"


NOISE_VALUES = ("row,where,value,unit,netlist\n"
                "output_noise,tt,404.1,uV rms,schematic\n"
                "output_noise,ss_hot,445.9,uV rms,schematic\n")
NOISE_LOG = ("hold_noise tt: noise_uv=404.1, noise_core_uv=207.3, noise_loads_uv=285.6\n"
             "hold_noise ss_hot: noise_uv=445.9, noise_core_uv=226.8, noise_loads_uv=319.2\n"
             "row output_noise, missed on the schematic: 445.9 uV rms (at most 250) at ss_hot; "
             "2 values from 404.1 to 445.9, 2 outside\n"
             "Not a sign-off. Schematic of nyash_amp; runs in build/signoff/noise_split/spec\n")


def _files(tmp_path, values=VALUES, log=LOG, benches=("thd",)):
    (tmp_path / "values.csv").write_text(values)
    (tmp_path / "run.log").write_text(log)
    return ["--out", str(tmp_path / "out.txt"), "--log", str(tmp_path / "run.log"),
            "--values", str(tmp_path / "values.csv"), "--benches", *benches,
            "--command", "make thd-mismatch"]


def _noise(tmp_path, log=NOISE_LOG, values=NOISE_VALUES):
    return _files(tmp_path, values=values, log=log, benches=("hold_noise",))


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


def test_log_without_bench_figures_fails(tmp_path):
    args = _files(tmp_path, log=LOG.replace("thd tt: thd_dbc=-66.5..-58.25\n", ""))
    assert record.main(args) == 1
    assert not (tmp_path / "out.txt").exists()


# ---------------------------------------------------------------- printed figures

def test_record_keeps_each_group_at_each_corner(tmp_path):
    assert record.main(_noise(tmp_path)) == 0
    lines = (tmp_path / "out.txt").read_text().splitlines()
    printed = lines[lines.index("Printed:") + 1:]
    assert [line.split() for line in printed] == [
        ["hold_noise", "tt", "noise_uv", "404.1"],
        ["hold_noise", "tt", "noise_core_uv", "207.3"],
        ["hold_noise", "tt", "noise_loads_uv", "285.6"],
        ["hold_noise", "ss_hot", "noise_uv", "445.9"],
        ["hold_noise", "ss_hot", "noise_core_uv", "226.8"],
        ["hold_noise", "ss_hot", "noise_loads_uv", "319.2"],
    ]


def test_mismatch_summary_is_kept(tmp_path):
    log = LOG + "thd tt mismatch: thd_dbc=-66.5..-58.25(sigma 2.1)\n"
    assert record.main(_files(tmp_path, log=log)) == 0
    assert "tt mismatch  thd_dbc  -66.5..-58.25(sigma 2.1)" in (tmp_path / "out.txt").read_text()


def test_figures_that_signoff_left_out_are_counted(tmp_path):
    log = NOISE_LOG.replace("noise_loads_uv=285.6", "noise_loads_uv=285.6 and 7 more")
    assert record.main(_noise(tmp_path, log=log)) == 0
    lines = (tmp_path / "out.txt").read_text().splitlines()
    printed = lines[lines.index("Printed:") + 1:]
    assert printed[2].split() == ["hold_noise", "tt", "noise_loads_uv", "285.6"]
    assert printed[3].split() == ["hold_noise", "tt", "and", "7", "more", "not", "shown", "by", "signoff", "sim"]
    assert printed[4].split()[:3] == ["hold_noise", "ss_hot", "noise_uv"]


def test_failed_corner_fails_without_a_record(tmp_path):
    log = NOISE_LOG.replace(
        "hold_noise ss_hot: noise_uv=445.9, noise_core_uv=226.8, noise_loads_uv=319.2",
        "hold_noise ss_hot: ngspice: Error: argument out of range for log; see run.log")
    assert record.main(_noise(tmp_path, log=log)) == 1
    assert not (tmp_path / "out.txt").exists()


def test_garbled_figure_fails(tmp_path):
    log = NOISE_LOG.replace("noise_core_uv=207.3", "noise_core_uv=nan")
    assert record.main(_noise(tmp_path, log=log)) == 1


def test_bench_that_printed_nothing_fails(tmp_path):
    args = _files(tmp_path, values=NOISE_VALUES, log=NOISE_LOG, benches=("hold_noise", "noise"))
    assert record.main(args) == 1


# ---------------------------------------------------------------- verdicts

def test_row_not_measured_fails_without_a_record(tmp_path):
    log = NOISE_LOG + ("row ktc_noise, not measured: 1 of 2 runs gave no value: at ss_hot, "
                       "ngspice: Error: argument out of range for log\n")
    assert record.main(_noise(tmp_path, log=log)) == 1
    assert not (tmp_path / "out.txt").exists()


def test_unparsed_verdict_fails(tmp_path):
    log = NOISE_LOG.replace("row output_noise, missed on the schematic:", "row output_noise missed")
    assert record.main(_noise(tmp_path, log=log)) == 1


def test_unknown_verdict_fails(tmp_path):
    log = NOISE_LOG.replace("missed on the schematic:", "skipped:")
    assert record.main(_noise(tmp_path, log=log)) == 1


def test_figures_of_a_row_without_verdict_fail(tmp_path):
    values = NOISE_VALUES + "ktc_noise,tt,81.6,uV,schematic\n"
    assert record.main(_noise(tmp_path, values=values)) == 1


def test_verdict_of_a_row_without_figures_fails(tmp_path):
    log = NOISE_LOG + "row ktc_noise, met on the schematic: 81.6 uV (at most 100) at tt\n"
    assert record.main(_noise(tmp_path, log=log)) == 1
