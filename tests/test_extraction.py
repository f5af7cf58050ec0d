import pytest

from fukal.extraction import ExtractionError, merge_fingers, number

CELL = """* cell, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=10 as=1.5 ps=10 w=10 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=10 as=0 ps=0 w=10 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=1 ps=6 w=5 l=0.15
X3 a b vss sky130_fd_pr__res_high_po_0p35 l=40
X4 a g b vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=10 as=1.5 ps=10 w=10 l=0.5
X5 a a b vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=10 as=1.5 ps=10 w=10 l=0.15
C0 a b 1.2f
.ends cell
"""


def instances(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_fingers_of_one_device_merge_in_either_orientation():
    merged = instances(merge_fingers(CELL))
    assert "X1" not in merged
    assert merged["X0"].split()[1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    assert "w=20 " in merged["X0"] and " nf=2 " in merged["X0"]
    assert "ad=3 " in merged["X0"] and "as=1.5 " in merged["X0"] and merged["X0"].endswith("ps=10")


def test_other_widths_lengths_gates_and_other_lines_stay():
    merged = merge_fingers(CELL)
    found = instances(merged)
    for name in ("X2", "X3", "X4", "X5"):
        assert name in found
    assert "w=5 " in found["X2"] and " nf=1 " in found["X2"]
    assert "C0 a b 1.2f" in merged
    assert ".ends cell" in merged


def test_numbers_with_suffixes():
    assert number("1.8742k") == pytest.approx(1874.2)
    assert number("2u") == pytest.approx(2e-6)
    assert number("3meg") == pytest.approx(3e6)
    with pytest.raises(ExtractionError):
        number("abc")


def test_garbled_or_empty_input_fails():
    with pytest.raises(ExtractionError):
        merge_fingers(CELL.replace("w=5 l=0.15", "l=0.15"))
    with pytest.raises(ExtractionError):
        merge_fingers(CELL.replace("ps=6 w=5", "ps=6 junk w=5"))
    with pytest.raises(ExtractionError):
        merge_fingers(".subckt cell a\n.ends cell\n")
    with pytest.raises(ExtractionError):
        merge_fingers(CELL.replace("X1 b g a", "+ X1 b g a"))
