import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

from merge_fingers import main, merge  # noqa: E402

CASES = Path(__file__).parent / "cases"


def mos_lines(text):
    return [line for line in text.splitlines() if "sky130_fd_pr__" in line and "fet_" in line]


def params(line):
    return dict(word.split("=", 1) for word in line.split()[6:])


def merged_case():
    return mos_lines(merge((CASES / "fingers.spice").read_text()))


def test_three_fingers_become_one_instance_of_their_summed_width():
    three = next(line for line in merged_case() if line.startswith("X0 "))
    assert three.split()[:6] == ["X0", "a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    values = params(three)
    assert float(values["w"]) == pytest.approx(12.0)
    assert values["l"] == "0.5"
    assert values["nf"] == "3"
    assert "m" not in values


def test_swapped_finger_adds_its_source_area_to_the_drain():
    values = params(next(line for line in merged_case() if line.startswith("X0 ")))
    # X1 runs from b to a, so its as and ps count on X0's drain side
    assert float(values["ad"]) == pytest.approx(1 + 1.5 + 1)
    assert float(values["as"]) == pytest.approx(2 + 0.5 + 2)
    assert float(values["pd"]) == pytest.approx(4 + 5 + 4)
    assert float(values["ps"]) == pytest.approx(6 + 3 + 6)


def test_other_widths_and_models_stay_apart():
    lines = merged_case()
    assert len(lines) == 3
    narrow = params(next(line for line in lines if line.startswith("X3 ")))
    assert (narrow["w"], narrow["nf"], narrow["ad"], narrow["ps"]) == ("2", "1", "0.6", "3.2")
    # two pfet fingers the other way round from each other, first one's sense kept
    pair = next(line for line in lines if line.startswith("X6 "))
    assert pair.split()[1:4] == ["b", "g2", "vdd"]
    values = params(pair)
    assert (float(values["w"]), values["nf"]) == (pytest.approx(6.0), "2")
    assert float(values["ad"]) == pytest.approx(1.8) and float(values["as"]) == pytest.approx(0.9)


def test_dummies_dropped_and_other_lines_kept():
    merged = merge((CASES / "fingers.spice").read_text())
    assert "X4 " not in merged
    assert "X5 a vdd vss sky130_fd_pr__res_high_po_0p35 l=2" in merged
    assert "C0 a b 1.5e-15" in merged
    assert " m=" not in merged
    assert merged.count(".subckt") == 1 and ".ends" in merged


def test_a_finger_without_its_width_fails():
    with pytest.raises(ValueError):
        merge(".subckt x a g b vss\nX0 a g b vss sky130_fd_pr__nfet_01v8 l=0.5\n.ends\n")


def test_a_garbled_area_fails(tmp_path):
    with pytest.raises(ValueError, match="ad=0.5.1"):
        merge((CASES / "merge_garbled.spice").read_text())
    with pytest.raises(SystemExit):
        main(["merge_fingers.py", str(CASES / "merge_garbled.spice"), str(tmp_path / "out.spice")])
    assert not (tmp_path / "out.spice").exists()


def test_a_file_without_a_cell_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing here\n")
    with pytest.raises(SystemExit):
        main(["merge_fingers.py", str(source), str(tmp_path / "out.spice")])
    with pytest.raises(SystemExit):
        main(["merge_fingers.py", str(source)])
