import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import cpu_table  # noqa: E402
import results_table  # noqa: E402
from liplcsynth.spice import SimulationError, measures, read_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_cpu_table_sums_each_bench():
    totals, runs, missing = cpu_table.cpu_by_bench(CASES / "signoff_run")
    assert totals["loop"] == pytest.approx(2609)
    assert runs["loop"] == 2
    assert totals["vco"] == pytest.approx(157)
    assert missing == []


def test_cpu_table_names_a_run_without_cpu(tmp_path):
    shutil.copytree(CASES / "signoff_run", tmp_path / "run")
    (tmp_path / "run" / "spec" / "vco" / "tt" / "command.log").write_text("f_min_ghz = 2.9\n")
    totals, runs, missing = cpu_table.cpu_by_bench(tmp_path / "run")
    assert missing == ["vco/tt"]
    assert "vco" not in totals


def test_cpu_table_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cpu_table.cpu_by_bench(tmp_path)


def test_results_table_replaces_between_markers():
    body = results_table.table(CASES / "signoff_run" / "report.json")
    assert "verdict OPEN" in body and "Output duty cycle" in body
    text = f"head\n{results_table.BEGIN}\nold\n{results_table.END}\ntail\n"
    new = results_table.splice(text, body)
    assert "old" not in new
    assert new.startswith("head\n") and new.endswith(f"{results_table.END}\ntail\n")


def test_results_table_without_markers_fails():
    with pytest.raises(ValueError):
        results_table.splice("no markers here\n", "body")


def test_results_table_garbled_report_fails(tmp_path):
    shutil.copytree(CASES / "signoff_run", tmp_path / "run")
    (tmp_path / "run" / "report.json").write_text('{"version": "1.6c"}')
    with pytest.raises(ValueError):
        results_table.table(tmp_path / "run" / "report.json")


def test_read_wrdata_keeps_the_later_of_repeated_times():
    data = read_wrdata(CASES / "wrdata_repeated.txt")
    assert list(data["time"]) == [0.0, 1e-9, 2e-9]
    assert list(data["v(a)"]) == [0.0, 0.6, 1.0]


def test_read_wrdata_backwards_time_fails():
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "wrdata_backwards.txt")


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "none.dat")


def test_measures_reads_values_and_skips_failed():
    log = "iout = -5.04e-05 from= 1.2e-08 to= 1.6e-08\ntpd = failed\nfreq = 3.2e9\n"
    found = measures(log)
    assert found["iout"] == pytest.approx(-5.04e-05)
    assert found["freq"] == pytest.approx(3.2e9)
    assert "tpd" not in found
