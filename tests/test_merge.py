# ----------------------------------------------------------------------------
# test_merge.py : tests of the finger merge of extracted netlists
# ----------------------------------------------------------------------------

import pytest

from nyash import merge

HEAD = ".subckt core VDD VSS A B G\n"


def _instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_merge_with_sums():
    text = HEAD + ("X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 as=2 pd=3 ps=4 w=10 l=0.15\n"
                   "X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 as=2 pd=3 ps=4 w=10 l=0.15\n"
                   "C0 A VSS 1.5f\n.ends\n")
    out = merge.merge(text)
    (device,) = _instances(out)
    assert device[1:5] == ["A", "G", "B", "VSS"]
    assert "w=20" in device and "nf=2" in device and "l=0.15" in device
    assert "ad=2" in device and "as=4" in device and "pd=6" in device and "ps=8" in device
    assert "C0 A VSS 1.5f" in out


def test_swapped_drain_and_source_merge_with_areas_in_place():
    text = HEAD + ("X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 as=5 pd=1 ps=5 w=10 l=0.15\n"
                   "X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=5 as=1 pd=5 ps=1 w=10 l=0.15\n.ends\n")
    (device,) = _instances(merge.merge(text))
    assert "ad=2" in device and "as=10" in device


def test_other_gate_or_length_stays_apart():
    text = HEAD + ("X0 A G B VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15\n"
                   "X1 A B G VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15\n"
                   "X2 A G B VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5\n.ends\n")
    assert len(_instances(merge.merge(text))) == 3


def test_shorted_dummies_and_plate_units_are_dropped():
    text = HEAD + ("X0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1\n"
                   "X1 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=13.5 w=13.5\n"
                   "X2 A VSS sky130_fd_pr__cap_mim_m3_1 l=13.5 w=13.5\n"
                   "X3 A VSS sky130_fd_pr__cap_mim_m3_1 l=13.5 w=13.5\n.ends\n")
    (capacitor,) = _instances(merge.merge(text))
    assert capacitor[1:3] == ["A", "VSS"] and "m=2" in capacitor


def test_suffixes_are_read():
    text = HEAD + ("X0 A G B VSS sky130_fd_pr__nfet_01v8 ps=2.5k w=10u l=150n\n"
                   "X1 A G B VSS sky130_fd_pr__nfet_01v8 ps=2.5k w=10u l=150n\n.ends\n")
    (device,) = _instances(merge.merge(text))
    assert "ps=5000" in device and "w=2e-05" in device


def test_resistors_pass_through():
    text = HEAD + "X7 A B VSS sky130_fd_pr__res_high_po_1p41 l=7.4\n.ends\n"
    assert "X7 A B VSS sky130_fd_pr__res_high_po_1p41 l=7.4" in merge.merge(text)


@pytest.mark.parametrize("line", [
    "X0 A G B VSS sky130_fd_pr__nfet_01v8 w=ten l=0.15",
    "X0 A G B VSS sky130_fd_pr__nfet_01v8 w 10 l=0.15",
    "X0 A G VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15",
    "X0 A G B VSS w=10 l=0.15",
])
def test_garbled_instances_fail(line):
    with pytest.raises(merge.MergeError):
        merge.merge(HEAD + line + "\n.ends\n")


def test_text_without_subcircuit_fails():
    with pytest.raises(merge.MergeError):
        merge.merge("X0 A G B VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15\n")


def test_missing_file_fails(tmp_path):
    assert merge.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.spice")]) == 1
