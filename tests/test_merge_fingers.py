import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

from merge_fingers import main, merge  # noqa: E402

CASES = Path(__file__).parent / "cases"


def mos_lines(text):
    return [line for line in text.splitlines() if "sky130_fd_pr__nfet" in line]


def test_fingers_merge_with_their_junctions_summed():
    merged = merge((CASES / "fingers.spice").read_text())
    lines = mos_lines(merged)
    assert len(lines) == 2
    three = next(line for line in lines if " m=3" in line)
    # X1 has drain and source the other way round, so its areas swap before the mean
    assert three.startswith("X0 a g b vss sky130_fd_pr__nfet_01v8 ")
    assert "ad=1 " in three and "as=2 " in three and "pd=4 " in three and "ps=6 " in three
    assert "w=4 l=0.5" in three
    # another width stays apart, without m
    single = next(line for line in lines if "w=2" in line)
    assert " m=" not in single


def test_dummies_dropped_and_other_lines_kept():
    merged = merge((CASES / "fingers.spice").read_text())
    assert "X4 " not in merged
    assert "X5 a vdd vss sky130_fd_pr__res_high_po_0p35 l=2" in merged
    assert "C0 a b 1.5e-15" in merged
    assert merged.count(".subckt") == 1 and ".ends" in merged


def test_a_finger_without_its_width_fails():
    with pytest.raises(ValueError):
        merge(".subckt x a g b vss\nX0 a g b vss sky130_fd_pr__nfet_01v8 l=0.5\n.ends\n")


def test_a_file_without_a_cell_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing here\n")
    with pytest.raises(SystemExit):
        main(["merge_fingers.py", str(source), str(tmp_path / "out.spice")])
    with pytest.raises(SystemExit):
        main(["merge_fingers.py", str(source)])
