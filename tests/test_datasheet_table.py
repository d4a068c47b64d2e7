import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet_table  # noqa: E402
import plot_lock  # noqa: E402
import plot_tuning  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RUN = CASES / "datasheet_run"


def fill(tmp_path, root=RUN):
    sheet = tmp_path / "datasheet.rst"
    shutil.copy(RUN / "datasheet.rst", sheet)
    text = datasheet_table.body(root / "reports", root, "abc1234")
    sheet.write_text(datasheet_table.splice(sheet.read_text(), text))
    return sheet.read_text()


def copy_run(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    return tmp_path / "run"


def test_known_report_gives_known_table(tmp_path):
    assert fill(tmp_path) == (CASES / "datasheet_expected.rst").read_text()


def test_refill_is_unchanged(tmp_path):
    once = fill(tmp_path)
    text = datasheet_table.body(RUN / "reports", RUN, "abc1234")
    assert datasheet_table.splice(once, text) == once


def test_margin_of_a_window_is_the_nearer_side():
    window = {"min": 45, "max": 55}
    assert datasheet_table.margin(window, "50.586") == "4.414"
    assert datasheet_table.margin(window, "46.2") == "1.2"
    assert datasheet_table.margin({"max": 80}, "33.95") == "46.05"
    assert datasheet_table.margin({"min": 0}, "-0.0429") == "-0.0429"
    assert datasheet_table.margin({"max": -45}, "-78.05") == "33.05"


def test_where_reads_fref_and_samples():
    assert datasheet_table.where("ff fref=98000000.0", {}) == "ff, 98 MHz"
    assert datasheet_table.where("ss sample 2", {}) == "ss, sample 2"
    assert datasheet_table.where("tt", {"no_corners": "RTL"}) == "no corner"


def test_missing_row_fails(tmp_path):
    run = copy_run(tmp_path)
    table = run / "reports" / "pll" / "spec" / "table.md"
    table.write_text("".join(line for line in table.read_text().splitlines(True) if "Output duty cycle |" not in line))
    with pytest.raises(ValueError, match="no row duty"):
        datasheet_table.body(run / "reports", run, "abc1234")


def test_row_the_configuration_lacks_fails(tmp_path):
    run = copy_run(tmp_path)
    limits = run / "signoff" / "locked_rows.toml"
    text = limits.read_text()
    limits.write_text(text[:text.index('[[spec]]\nname = "duty"\n')])
    with pytest.raises(ValueError, match="rows its configuration lacks"):
        datasheet_table.body(run / "reports", run, "abc1234")


def test_garbled_report_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "reports" / "pll" / "report.json").write_text('{"version": "1.6c", "verdict": "OPEN", "figu')
    with pytest.raises(ValueError):
        datasheet_table.body(run / "reports", run, "abc1234")


def test_report_without_figures_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "reports" / "pfdcp" / "report.json").write_text('{"version": "1.6c", "verdict": "PASS"}')
    with pytest.raises(ValueError, match="no verdict or figures"):
        datasheet_table.body(run / "reports", run, "abc1234")


def test_table_disagreeing_with_report_fails(tmp_path):
    run = copy_run(tmp_path)
    path = run / "reports" / "pll" / "report.json"
    report = json.loads(path.read_text())
    report["figures"]["spec.spe"] = 67.9
    path.write_text(json.dumps(report))
    with pytest.raises(ValueError, match="reads 33.95 against 67.9"):
        datasheet_table.body(run / "reports", run, "abc1234")


def test_garbled_figure_fails(tmp_path):
    run = copy_run(tmp_path)
    table = run / "reports" / "pfdcp" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 32.08 | ps", "| 32,08 | ps"))
    with pytest.raises(ValueError, match="garbled figure"):
        datasheet_table.body(run / "reports", run, "abc1234")


def test_missing_values_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "reports" / "pll" / "spec" / "values.csv").unlink()
    with pytest.raises(OSError):
        datasheet_table.body(run / "reports", run, "abc1234")


def test_run_outside_a_checkout_needs_a_commit(tmp_path):
    run = copy_run(tmp_path)
    with pytest.raises(ValueError, match="--commit"):
        datasheet_table.body(run / "reports", run)


def test_datasheet_without_markers_fails():
    with pytest.raises(ValueError):
        datasheet_table.splice("no markers\n", "rows")


# tuning curves

TUNING = "corner,code,vtune_v,f_hz,amplitude_v,idd_a,nearest\n"


def tuning_rows(codes=16, nearest=8):
    rows = []
    for code in range(codes):
        for vtune, f in ((0.5, 3.7e9 - code * 4e7), (1.3, 3.6e9 - code * 4e7)):
            rows.append(f"tt,{code},{vtune},{f:.6e},0.7,0.01,{int(code == nearest)}\n")
    return rows


def test_tuning_table_reads_curves(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text(TUNING + "".join(reversed(tuning_rows())))
    curves, marked = plot_tuning.read(path)
    vtune, f = curves["tt"][3]
    assert list(vtune) == [0.5, 1.3]
    assert list(f) == [3.58e9, 3.48e9]
    assert marked == {"tt": 8}


def test_tuning_table_missing_band_fails(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text(TUNING + "".join(row for row in tuning_rows() if not row.startswith("tt,15,")))
    with pytest.raises(ValueError, match="codes \\[15\\]"):
        plot_tuning.read(path)


def test_tuning_table_two_marked_bands_fails(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text(TUNING + "".join(tuning_rows()) + "tt,9,0.9,3.3e9,0.7,0.01,1\n")
    with pytest.raises(ValueError, match="marks 2 bands"):
        plot_tuning.read(path)


def test_tuning_table_garbled_fails(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text(TUNING + "".join(tuning_rows()) + "tt,3,0.9,nan,0.7,0.01,0\n")
    with pytest.raises(ValueError, match="garbled"):
        plot_tuning.read(path)
    path.write_text("code,f\n1,2\n")
    with pytest.raises(ValueError, match="not a tuning table"):
        plot_tuning.read(path)


# lock transient

LOCK_DECK = """* lock deck
.param vdd=1.8 fref=98000000 t_release=1e-07 t_stop=3e-05
.control
save v(lock) v(b0)
* the run stops at lock, within one step of lock's rising edge
stop when v(lock) > 0.9
run
print time[last]
.endc
"""


def test_lock_deck_runs_on_past_lock_and_writes_waveforms():
    deck = plot_lock.waveform_deck(LOCK_DECK, 16e-6)
    assert "t_stop=1.6e-05" in deck and "stop when" not in deck
    lines = deck.splitlines()
    assert lines[lines.index("run") + 1].startswith("wrdata lock.dat v(xpll.vctrl)")
    assert "set wr_vecnames" in lines


def test_lock_deck_without_save_fails():
    with pytest.raises(ValueError):
        plot_lock.waveform_deck(LOCK_DECK.replace("save v(lock) v(b0)\n", ""), 16e-6)
    with pytest.raises(ValueError):
        plot_lock.waveform_deck(LOCK_DECK.replace("t_stop=3e-05", ""), 16e-6)


def test_lock_time_needs_the_stop_on_lock():
    log = "time[last] = 1.428581e-05\n9 : condition met: stop  when v(lock) > 0.9\n"
    assert plot_lock.lock_time(log) == pytest.approx(14.28581e-6)
    with pytest.raises(ValueError):
        plot_lock.lock_time("time[last] = 3.0e-05\n")


def square(period, cycles, step=10e-12, vdd=1.8):
    t = np.arange(0, cycles * period, step)
    return t, np.where((t % period) < period / 2, vdd, 0.0)


@pytest.mark.parametrize("fref", [98e6, 102e6])
def test_output_frequency_is_32_div_periods(fref):
    t, div = square(1 / fref, 40)
    times, freq = plot_lock.output_frequency(t, div, 1.8)
    assert freq == pytest.approx(np.full(freq.size, 32 * fref), rel=1e-4)
    assert times.size == 40 - plot_lock.AVERAGE


def test_output_frequency_of_too_few_edges_fails():
    t, div = square(10e-9, 8)
    with pytest.raises(ValueError):
        plot_lock.output_frequency(t, div, 1.8)


def test_band_code_reads_b3_as_msb():
    data = {f"v(b{bit})": np.array([0.0, 1.8 * (bit == 3), 1.8 * (bit == 0)]) for bit in range(4)}
    assert list(plot_lock.band_code(data, 1.8)) == [0, 8, 1]


def test_first_rise_of_lock():
    t = np.linspace(0, 10e-9, 1001)
    assert plot_lock.first_rise(t, np.where(t > 4e-9, 1.8, 0.0), 1.8) == pytest.approx(4e-9, abs=2e-11)
    with pytest.raises(ValueError):
        plot_lock.first_rise(t, np.zeros_like(t), 1.8)
