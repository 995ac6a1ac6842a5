# ----------------------------------------------------------------------------
# test_noise.py : tests of the hold-noise split by device group
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FILES = {"noise_split.txt": "noise_split.txt", "noise_hump.txt": "noise_hump.txt",
         "cells.spice": "noise_cells.spice", "run.sp": "noise_run.sp"}

# known answers of the cases, uV rms
SPLIT = {"input": 50, "loads": 20, "second": 29, "bias": 15, "trim": 10, "other": 13}
HUMP = {"input": 30, "loads": 10, "second": 17, "bias": 5, "trim": 2, "other": 1}


@pytest.fixture
def folder(tmp_path):
    for name, case in FILES.items():
        shutil.copy(CASES / case, tmp_path / name)
    return tmp_path


def edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) == count, old
    path.write_text(text.replace(old, new))


def drop(path, pattern):
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not re.search(pattern, line)]
    assert len(kept) < len(lines), pattern
    path.write_text("".join(kept))


def noise(folder):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "nyash.noise", "--split", "noise_split.txt",
                           "--hump", "noise_hump.txt"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(re.fullmatch(r"\w+ = \S+", line) for line in lines), lines
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def failed(result, words):
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr and words in result.stderr, result.stderr


def quadrature(groups):
    return math.sqrt(sum(value ** 2 for value in groups.values()))


# ---------------------------------------------------------------- known split

def test_known_split(folder):
    found = figures(noise(folder))
    expected = {"noise_uv": quadrature(SPLIT), "hump_uv": quadrature(HUMP)}
    expected.update({f"noise_{name}_uv": value for name, value in SPLIT.items()})
    expected.update({f"hump_{name}_uv": value for name, value in HUMP.items()})
    assert found.keys() == expected.keys()
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-5), name


def test_components_are_not_counted(folder):
    drop(folder / "noise_split.txt", r"(\.(1overf|id|igb)|_(1overf|thermal)) = ")
    found = figures(noise(folder))
    assert found["noise_input_uv"] == pytest.approx(SPLIT["input"], rel=1e-5)
    assert found["noise_other_uv"] == pytest.approx(SPLIT["other"], rel=1e-5)


def test_largest_device_listed_first(folder):
    result = noise(folder)
    listing = result.stderr.split("noise_split.txt: largest devices\n")[1].splitlines()
    assert listing[0].split()[:2] == ["xdut.xcore.x40", "input"]
    assert all(line.startswith("  ") for line in listing[:10])
    assert listing[10] == "noise_hump.txt: largest devices"


# ---------------------------------------------------------------- grouping rule

def test_device_moves_with_its_drain(folder):
    edit(folder / "cells.spice", "XMO OUT INB", "XMO INB INB")
    found = figures(noise(folder))
    assert found["noise_loads_uv"] == pytest.approx(math.hypot(20, 16), rel=1e-5)
    assert found["noise_second_uv"] == pytest.approx(math.hypot(21, 12), rel=1e-5)


def test_degeneration_resistor_of_a_load(folder):
    edit(folder / "cells.spice", "XMBB INB NB VSS VSS", "XMBB INB NB SB VSS")
    edit(folder / "cells.spice", "XRZ CZ INB VSS", "XRZ SB VSS VSS")
    found = figures(noise(folder))
    assert found["noise_loads_uv"] == pytest.approx(math.hypot(20, 12), rel=1e-5)
    assert found["noise_second_uv"] == pytest.approx(math.sqrt(29 ** 2 - 12 ** 2), rel=1e-5)


def test_extracted_resistor_wrapper(folder):
    edit(folder / "cells.spice", "XMBB INB NB VSS VSS", "XMBB INB NB SB VSS")
    edit(folder / "cells.spice", "XRZ CZ INB VSS sky130_fd_pr__res_high_po w=1.41 l=3.5 mult=1 m=1",
         "XRZ SB VSS VSS sky130_fd_pr__res_high_po_2p85 l=38")
    edit(folder / "noise_split.txt", "xdut.xamp.xrz.rbody", "xdut.xamp.xrz.x0.rbody", count=3)
    found = figures(noise(folder))
    assert found["noise_loads_uv"] == pytest.approx(math.hypot(20, 12), rel=1e-5)
    assert found["noise_second_uv"] == pytest.approx(math.sqrt(29 ** 2 - 12 ** 2), rel=1e-5)


def test_resistor_on_a_rail_is_no_load(folder):
    edit(folder / "cells.spice", "XRZ CZ INB VSS", "XRZ CZ VSS VSS")
    found = figures(noise(folder))
    assert found["noise_loads_uv"] == pytest.approx(SPLIT["loads"], rel=1e-5)
    assert found["noise_second_uv"] == pytest.approx(SPLIT["second"], rel=1e-5)


def test_group_of_instance_path(folder):
    edit(folder / "noise_split.txt", "xdut.xbias.xmd.", "xdut.xtrim.xmd.", count=4)
    found = figures(noise(folder))
    assert found["noise_bias_uv"] == pytest.approx(9, rel=1e-5)
    assert found["noise_trim_uv"] == pytest.approx(math.hypot(10, 12), rel=1e-5)


# ---------------------------------------------------------------- failures

def test_amplifier_device_missing_from_netlist(folder):
    drop(folder / "cells.spice", r"^XMBB ")
    failed(noise(folder), "xmbb")


def test_amplifier_cell_missing(folder):
    edit(folder / "run.sp", "DB PL NB VOUT                                nyash_amp",
         "DB PL NB VOUT                                nyash_amp2")
    failed(noise(folder), "nyash_amp2")


def test_empty_group(folder):
    drop(folder / "noise_split.txt", r"xdut\.xbias\.")
    failed(noise(folder), "group bias")


def test_source_that_cannot_be_grouped(folder):
    edit(folder / "noise_split.txt", "onoise_total_rpin1 = ", "onoise_total.m.xm9 = ")
    failed(noise(folder), "xm9")


@pytest.mark.parametrize("old, new", [
    ("onoise_total.m.xdut.xamp.xmo.msky130_fd_pr__nfet_01v8_lvt = 1.60000000e-05",
     "onoise_total.m.xdut.xamp.xmo.msky130_fd_pr__nfet_01v8_lvt = nan"),
    ("onoise_total.m.xdut.xamp.xmo.msky130_fd_pr__nfet_01v8_lvt = 1.60000000e-05",
     "onoise_total.m.xdut.xamp.xmo.msky130_fd_pr__nfet_01v8_lvt = -1.60000000e-05"),
    ("onoise_total.m.xdut.xamp.xmo.msky130_fd_pr__nfet_01v8_lvt = 1.60000000e-05",
     "onoise_total.m.xdut.xamp.xmo.msky130_fd_pr__nfet_01v8_lvt 1.60000000e-05"),
    ("onoise_total_rpin1 = ", "onoise_total_rpin1_thermal = "),
    ("onoise_total_rpin1 = ", "onoise_spectrum = "),
])
def test_garbled_line(folder, old, new):
    edit(folder / "noise_split.txt", old, new)
    failed(noise(folder), "noise_split.txt")


@pytest.mark.parametrize("name", list(FILES))
def test_missing_file(folder, name):
    (folder / name).unlink()
    failed(noise(folder), name)


def test_run_folder_unknown():
    failed(noise(None), "SIGNOFF_DIR")


@pytest.mark.parametrize("name", ["noise_split.txt", "noise_hump.txt"])
def test_missing_total(folder, name):
    drop(folder / name, r"^onoise_total = ")
    failed(noise(folder), f"{name}: no onoise_total")


@pytest.mark.parametrize("scale", [1.02, 0.98])
def test_sum_disagrees_with_total(folder, scale):
    edit(folder / "noise_split.txt", "onoise_total = 6.50768776e-05",
         f"onoise_total = {6.50768776e-05 * scale:.8e}")
    failed(noise(folder), "add up to")


@pytest.mark.parametrize("scale", [1.005, 0.995])
def test_sum_within_one_percent(folder, scale):
    edit(folder / "noise_hump.txt", "onoise_total = 3.63180396e-05",
         f"onoise_total = {3.63180396e-05 * scale:.8e}")
    assert figures(noise(folder))["hump_uv"] == pytest.approx(36.318040 * scale, rel=1e-5)
