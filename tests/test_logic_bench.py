"""Reading the logic testbenches' output, and the bench command's refusals."""

from pathlib import Path

import pytest

import benches.logic as logic
from benches.logic import parse_summary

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
