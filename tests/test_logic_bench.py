"""Reading the logic testbenches' output, and the bench command's refusals."""

from pathlib import Path

import pytest

import benches.logic as logic
from benches.logic import LOSS_FIGURES, parse_figures, parse_summary

CASES = Path(__file__).parent / "cases"


def test_passing_run():
    assert parse_summary((CASES / "logic_bench_pass.txt").read_text()) == (172, 0)


def test_run_with_the_planted_fault():
    assert parse_summary((CASES / "logic_bench_fault.txt").read_text()) == (130, 22)


def test_small_known_output():
    text = "case: registers\nFAIL: one\nFAIL: two\nchecks = 12\nfailures = 2\n"
    assert parse_summary(text) == (12, 2)


@pytest.mark.parametrize("text", [
    "",
    "checks = 12\n",
    "failures = 0\n",
    "checks = 12\nfailures = none\n",
    "checks = 1.5\nfailures = 0\n",
    "checks = -1\nfailures = 0\n",
    "checks = 12\nfailures = 0\nchecks = 12\n",
    "checks = 0\nfailures = 0\n",
    "checks = 2\nfailures = 12\n" + "FAIL: x\n" * 12,
    "checks = 12\nfailures = 0\nFAIL: not counted\n",
    "checks = 12\nfailures = 2\nFAIL: only one listed\n",
])
def test_garbled_output_fails(text):
    with pytest.raises(ValueError):
        parse_summary(text)


def test_run_cut_short_fails():
    text = (CASES / "logic_bench_pass.txt").read_text()
    with pytest.raises(ValueError):
        parse_summary(text[: text.index("checks =")])


def test_missing_simulator_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    assert logic.main() != 0
    assert "failures =" not in capsys.readouterr().out


def test_compile_error_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "DESIGN", logic.DESIGN + ["rtl/missing.sv"])
    assert logic.main() != 0
    assert "failures =" not in capsys.readouterr().out


# the run on the unmended logic with divq at twice div's rate: the early slip and the
# off-frequency oscillator keep lock, the late slip drops it
def test_losses_of_lock_on_the_unmended_logic():
    text = (CASES / "logic_bench_true_divq.txt").read_text()
    assert parse_figures(text, LOSS_FIGURES) == {"slip_late_lol": 1, "slip_early_lol": 0, "offset_lol": 0}
    assert parse_summary(text) == (181, 4)


def test_figures_by_name_not_by_order():
    text = "offset_lol = 3\nslip_early_lol = 0\nslip_late_lol = 1\n"
    assert parse_figures(text, LOSS_FIGURES) == {"slip_late_lol": 1, "slip_early_lol": 0, "offset_lol": 3}


def test_a_figure_is_not_read_from_a_longer_name():
    with pytest.raises(ValueError):
        parse_figures("xoffset_lol = 3\n", ("offset_lol",))


@pytest.mark.parametrize("text", [
    "",
    "slip_late_lol = 1\nslip_early_lol = 1\n",
    "slip_late_lol = 1\nslip_early_lol = 1\noffset_lol = many\n",
    "slip_late_lol = 1\nslip_early_lol = -1\noffset_lol = 2\n",
    "slip_late_lol = 1\nslip_early_lol = 1\noffset_lol = 2\noffset_lol = 2\n",
])
def test_garbled_figures_fail(text):
    with pytest.raises(ValueError):
        parse_figures(text, LOSS_FIGURES)


def test_run_before_the_figures_fails():
    with pytest.raises(ValueError):
        parse_figures((CASES / "logic_bench_pass.txt").read_text(), LOSS_FIGURES)
