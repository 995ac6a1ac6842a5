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
                   "X4 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=38\n"
                   "X2 A VSS sky130_fd_pr__cap_mim_m3_1 l=13.5 w=13.5\n"
                   "X3 A VSS sky130_fd_pr__cap_mim_m3_1 l=13.5 w=13.5\n.ends\n")
    (capacitor,) = _instances(merge.merge(text))
    assert capacitor[1:3] == ["A", "VSS"] and "m=2" in capacitor


def test_suffixes_are_read():
    text = HEAD + ("X0 A G B VSS sky130_fd_pr__nfet_01v8 ps=2.5k w=10u l=150n\n"
                   "X1 A G B VSS sky130_fd_pr__nfet_01v8 ps=2.5k w=10u l=150n\n.ends\n")
    (device,) = _instances(merge.merge(text))
    assert "ps=5000" in device and "w=2e-05" in device


def test_lone_resistor_is_kept():
    text = HEAD + "X7 A B VSS sky130_fd_pr__res_high_po_1p41 l=7.4\n.ends\n"
    (resistor,) = _instances(merge.merge(text))
    assert resistor[1:5] == ["A", "B", "VSS", "sky130_fd_pr__res_high_po"]
    assert "w=1.41" in resistor and "l=7.4" in resistor
    assert "mult=1" in resistor and "m=1" in resistor


def test_parallel_resistor_bodies_merge():
    text = HEAD + ("X0 A B VSS sky130_fd_pr__res_high_po_5p73 l=1.3\n"
                   "X1 B A VSS sky130_fd_pr__res_high_po_5p73 l=1.3\n"
                   "X2 A B VSS sky130_fd_pr__res_high_po_5p73 mult=2 m=2 l=1.3\n.ends\n")
    (resistor,) = _instances(merge.merge(text))
    assert resistor[1:5] == ["A", "B", "VSS", "sky130_fd_pr__res_high_po"]
    assert "mult=4" in resistor and "m=4" in resistor and "l=1.3" in resistor and "w=5.73" in resistor


def test_base_resistor_merges_with_its_wrapper():
    text = HEAD + ("X0 A B VSS sky130_fd_pr__res_high_po_2p85 l=38\n"
                   "X1 A B VSS sky130_fd_pr__res_high_po w=2.85 l=38 mult=1 m=1\n"
                   "X2 A B VSS sky130_fd_pr__res_high_po w=1.41 l=38\n.ends\n")
    first, second = _instances(merge.merge(text))
    assert "w=2.85" in first and "mult=2" in first
    assert "w=1.41" in second and "mult=1" in second


def test_other_resistor_ends_length_or_body_stay_apart():
    text = HEAD + ("X0 A B VSS sky130_fd_pr__res_high_po_5p73 l=1.3\n"
                   "X1 A G VSS sky130_fd_pr__res_high_po_5p73 l=1.3\n"
                   "X2 A B VSS sky130_fd_pr__res_high_po_5p73 l=2.6\n"
                   "X3 A B VDD sky130_fd_pr__res_high_po_5p73 l=1.3\n"
                   "X4 A B VSS sky130_fd_pr__res_high_po_2p85 l=1.3\n.ends\n")
    assert len(_instances(merge.merge(text))) == 5


@pytest.mark.parametrize("line", [
    "X0 A G B VSS sky130_fd_pr__nfet_01v8 w=ten l=0.15",
    "X0 A G B VSS sky130_fd_pr__nfet_01v8 w 10 l=0.15",
    "X0 A G VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15",
    "X0 A G B VSS w=10 l=0.15",
    "X0 A B sky130_fd_pr__res_high_po_5p73 l=1.3",
    "X0 A B VSS sky130_fd_pr__res_high_po_5p73 w=5.73",
    "X0 A B VSS sky130_fd_pr__res_high_po l=1.3",
])
def test_garbled_instances_fail(line):
    with pytest.raises(merge.MergeError):
        merge.merge(HEAD + line + "\n.ends\n")


def test_text_without_subcircuit_fails():
    with pytest.raises(merge.MergeError):
        merge.merge("X0 A G B VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15\n")


def test_missing_file_fails(tmp_path):
    assert merge.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.spice")]) == 1


# ---------------------------------------------------------------- coupling to ground

def _capacitors(text):
    """(net, net, fF) of every capacitor, by name."""
    return {words[0]: (words[1], words[2], round(float(words[3]) * 1e15, 6))
            for words in map(str.split, text.splitlines()) if words and words[0][0] == "C"}


def test_small_coupling_moves_to_ground_at_both_ends():
    text = HEAD + "C0 A B 0.5e-15\nC1 A VSS 2e-15\nC2 B G 3e-15\nC3 G A 1e-15\n.ends\n"
    out = merge.ground_coupling(text, 1e-15, "VSS")
    assert _capacitors(out) == {"C1": ("A", "VSS", 2), "C2": ("B", "G", 3), "C3": ("G", "A", 1),
                                "Cg0": ("A", "VSS", 0.5), "Cg1": ("B", "VSS", 0.5)}
    assert out.index("Cg1") < out.index(".ends")


def test_lumped_value_adds_over_couplings():
    text = HEAD + "C0 A B 0.25e-15\nC1 A G 0.5e-15\nC2 G B 0.125e-15\n.ends\n"
    assert _capacitors(merge.ground_coupling(text, 1e-15, "VSS")) == {
        "Cg0": ("A", "VSS", 0.75), "Cg1": ("B", "VSS", 0.375), "Cg2": ("G", "VSS", 0.625)}


def test_suffixed_values_are_read():
    text = HEAD + "C0 A B 0.5f\nC1 A G 2f\n.ends\n"
    out = merge.ground_coupling(text, 1e-15, "VSS")
    assert "C1 A G 2f" in out
    assert "Cg0 A VSS 5e-16" in out and "Cg1 B VSS 5e-16" in out


@pytest.mark.parametrize("text, ground", [
    (HEAD + "C0 A B\n.ends\n", "VSS"),
    (HEAD + "C0 A B 1x5\n.ends\n", "VSS"),
    (HEAD + "C0 A B 1f\n.ends\n", "GND"),
    ("C0 A B 1f\n", "VSS"),
    (HEAD + "C0 A B 0.5f\n", "VSS"),
])
def test_garbled_coupling_input_fails(text, ground):
    with pytest.raises(merge.MergeError):
        merge.ground_coupling(text, 1e-15, ground)


def test_main_grounds_on_request(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(HEAD + "C0 A B 0.5e-15\nX0 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    out = tmp_path / "out.spice"
    assert merge.main([str(source), "--out", str(out), "--ground-below", "1e-15"]) == 0
    assert _capacitors(out.read_text()) == {"Cg0": ("A", "VSS", 0.5), "Cg1": ("B", "VSS", 0.5)}
    assert merge.main([str(source), "--out", str(out)]) == 0
    assert _capacitors(out.read_text()) == {"C0": ("A", "B", 0.5)}
