import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_parse_reads_rows_and_cpu():
    rows, cpu = crossings.parse("vbuf", (CASES / "crossings_vbuf_slow_cold.log").read_text())
    assert [name for name, _, _ in rows] == ["vbuf_bw", "vbuf_cin", "vbuf_range_low", "vbuf_range_high", "vbuf_offset"]
    assert rows[0][1] == "met on the schematic"
    assert rows[0][2].startswith("34.24 MHz")
    assert cpu == 15


def test_parse_takes_cpu_only_from_its_own_bench():
    text = "opamp ss: track_err_mv=1.2, cpu_s=99\nvbuf ss: bw_mhz=40, cpu_s=7\n"
    assert crossings.parse("vbuf", text)[1] == 7
    assert crossings.parse("opamp", text)[1] == 99


def test_garbled_output_gives_no_rows():
    rows, cpu = crossings.parse("vbuf", "Traceback (most recent call last):\n  KeyError: 'x'\n")
    assert rows == [] and cpu is None


def test_a_missed_binding_row_is_bad_and_a_missed_stretch_row_is_not():
    stretch = next(iter(crossings.STRETCH))
    missed_stretch = {"failure": None, "rows": [(stretch, "missed on the schematic", "45.6 ps")]}
    missed_binding = {"failure": None, "rows": [("vbuf_bw", "missed on the schematic", "20 MHz")]}
    assert not crossings.bad(missed_stretch)
    assert crossings.bad(missed_binding)


def test_a_run_without_rows_is_bad_whichever_order_its_rows_come():
    met = ("vbuf_bw", "met on the schematic", "40 MHz")
    missed = ("vbuf_cin", "missed on the schematic", "30 fF")
    assert crossings.bad({"failure": "no row judged (exit 1): KeyError", "rows": []})
    assert crossings.bad({"failure": None, "rows": [met, missed]})
    assert crossings.bad({"failure": None, "rows": [missed, met]})
    assert not crossings.bad({"failure": None, "rows": [met]})


def test_not_measured_is_not_met():
    assert crossings.verdict("not measured") == "not measured"
    assert crossings.bad({"failure": None, "rows": [("vbuf_bw", "not measured", "")]})


# Rows' own sweeps and benches judged at one process

def test_the_model_runs_at_both_reference_frequencies():
    fref = crossings.PARAMETERS["model"]["fref"]
    assert sorted(fref) == [98e6, 102e6]
    moved = crossings.command("model", "slow_cold", Path("c.toml"), Path("out"))
    assert moved[moved.index("--corner") + 1] == "ss"
    assert "temp=-40" in moved and "vdd=1.71" in moved
    assert moved[moved.index("fref=98000000.0,102000000.0") - 1] == "--at"
    assert moved[moved.index("-j") + 1] == "1"
    generated = crossings.command("model", "fast_rc_high", Path("c.toml"), Path("out"))
    assert generated[generated.index("--corner") + 1] == "fast_rc_high" and "fref=98000000.0,102000000.0" in generated
    assert not any(word.startswith("fref") for word in crossings.command("vbuf", "slow_cold", Path("c.toml"), Path("out")))


def test_parameters_leave_out_supply_and_temperature_and_merge_rows():
    rows = [{"name": "a", "figure": "model.x", "at": {"fref": [98e6, 102e6], "temp": [-40, 125]}},
            {"name": "b", "figure": "model.y", "at": {"fref": [102e6, 100e6]}},
            {"name": "c", "figure": "vbuf.z", "at": {"vdd": 1.8, "cload": "1p"}},
            {"name": "d", "figure": "opamp.w"}]
    assert crossings.parameters(rows) == {"model": {"fref": [98e6, 102e6, 100e6]}, "vbuf": {"cload": ["1p"]}}
    with pytest.raises(AttributeError):
        crossings.parameters([{"name": "e", "figure": "model.x", "at": "fref=98e6"}])


def test_cpu_of_a_swept_bench_is_the_sum_of_its_runs():
    text = ("model ss temp=-40.0 vdd=1.71 fref=98000000.0: bw_min_mhz=1.3, cpu_s=280\n"
            "model ss temp=-40.0 vdd=1.71 fref=102000000.0: bw_min_mhz=1.4, cpu_s=300\n"
            "row bw_low, met on the schematic: 1.3 MHz (at least 1.2) at ss temp=-40.0 vdd=1.71 fref=98000000.0\n")
    rows, cpu = crossings.parse("model", text)
    assert cpu == 580 and [name for name, _, _ in rows] == ["bw_low"]


def test_a_row_judged_at_ss_alone_binds_at_the_slow_crossings_only():
    missed = ("jitter", "missed on the schematic", "1.6 ps (at most 1.5)")
    assert crossings.CORNERS["jitter"] == ["ss"]
    assert crossings.verdict(missed[1], "jitter", "fast_hot") == "missed (not judged at this process)"
    assert crossings.verdict(missed[1], "jitter", "slow_cold") == "missed"
    assert not crossings.bad({"crossing": "fast_rc_high", "failure": None, "rows": [missed]})
    assert crossings.bad({"crossing": "slow_rc_low", "failure": None, "rows": [missed]})


# Results kept in the document

def test_a_table_without_commits_takes_the_documents_commit():
    earlier = crossings.from_document((CASES / "crossings_six_columns.rst").read_text(), "cf6e587")
    assert sorted(earlier) == [("opamp", "fast_hot"), ("pfdcp", "fast_hot"), ("vbuf", "slow_cold")]
    vbuf = earlier["vbuf", "slow_cold"]
    assert [name for name, _, _ in vbuf["rows"]] == ["vbuf_bw", "vbuf_cin"]
    assert vbuf["cpu"] == 15 and vbuf["commit"] == "cf6e587" and vbuf["failure"] is None
    assert earlier["opamp", "fast_hot"]["failure"].startswith("no row judged")
    assert crossings.bad(earlier["opamp", "fast_hot"]) and not crossings.bad(earlier["pfdcp", "fast_hot"])


def test_the_document_reads_back_what_it_wrote():
    results = [{"bench": "drift", "crossing": "slow_cold", "cpu": 300.0, "failure": None, "commit": "ae90803",
                "rows": [("drift_window", "missed", "-0.05 V (at least 0) at ss temp=-40.0 vdd=1.71")]},
               {"bench": "model", "crossing": "fast_hot", "cpu": None, "failure": "no row judged (exit 1): x",
                "rows": [], "commit": "0123abc"}]
    again = crossings.from_document(crossings.document(results), "other")
    assert again["drift", "slow_cold"] == results[0] | {"rows": results[0]["rows"]}
    assert again["model", "fast_hot"]["failure"] == results[1]["failure"]
    assert again["model", "fast_hot"]["commit"] == "0123abc"


def test_a_garbled_results_table_fails():
    text = (CASES / "crossings_six_columns.rst").read_text().replace("     - 15\n", "", 1)
    with pytest.raises(ValueError):
        crossings.from_document(text)
    assert crossings.from_document("Crossings\n=========\n") == {}


def test_cpu_comes_from_each_runs_own_log():
    runs = CASES / "crossings_runs"
    assert crossings.bench_cpu(runs, "model") == 300
    assert crossings.bench_cpu(runs, "drift") is None
    assert crossings.bench_cpu(runs, "vbuf") is None


def test_a_run_from_a_changed_tree_is_marked(monkeypatch):
    class Done:
        def __init__(self, stdout):
            self.stdout = stdout

    def git(changed):
        return lambda words, **kwargs: Done("ae90803\n" if "rev-parse" in words else changed)
    monkeypatch.setattr(crossings.subprocess, "run", git(" M blocks/vco.sp\n"))
    assert crossings.head() == "ae90803+"
    monkeypatch.setattr(crossings.subprocess, "run", git(""))
    assert crossings.head() == "ae90803"


def test_an_unmeasured_row_takes_its_benchs_reason():
    result = {"bench": "drift", "crossing": "slow_cold", "cpu": None, "failure": None, "commit": "ae90803",
              "rows": [("drift_window", "not measured", "1 of 1 runs gave no value: cpu_s = 12"),
                       ("other", "met on the schematic", "1 V")]}
    rows = crossings.explained(result, CASES / "crossings_runs")["rows"]
    assert rows[0][2].endswith("(drift bench failed: ngspice exited with 1)")
    assert rows[1] == result["rows"][1]
    again = crossings.explained(dict(result, rows=rows), CASES / "crossings_runs")["rows"]
    assert again == rows
    assert crossings.explained(result, CASES / "nowhere")["rows"] == result["rows"]


def test_markup_in_a_figure_is_escaped_and_read_back():
    detail = "see build/x/ss_temp_-40.0_vdd_1.71/command.log, *not* `x` | y\\z ends_"
    text = crossings.escaped(detail)
    assert "ss_temp\\_-40.0_vdd_1.71" in text and "\\*not\\*" in text and text.endswith("ends\\_")
    results = [{"bench": "jitter", "crossing": "slow_cold", "cpu": 1.0, "failure": None, "commit": "084a660",
                "rows": [("jitter", "not measured", detail)]}]
    assert crossings.from_document(crossings.document(results))["jitter", "slow_cold"]["rows"][0][2] == detail


# Benches without rows

def test_the_window_and_duty_monitor_benches_run_at_the_crossings():
    assert "vcwin" in crossings.BENCHES and "dutymon" in crossings.BENCHES
    assert set(crossings.PRINTED) <= set(crossings.BENCHES)


def test_a_benchs_printed_figures_become_rows_and_a_garbled_one_is_left_out():
    rows = crossings.printed(CASES / "crossings_runs", "vcwin")
    assert rows == [("trip_lo_v", "printed", "0.5893"), ("trip_hi_v", "printed", "1.1702"),
                    ("power_uw", "printed", "63.34")]
    assert crossings.bench_cpu(CASES / "crossings_runs", "vcwin") == 18
    assert crossings.printed(CASES / "nowhere", "vcwin") == []
    assert crossings.printed(CASES / "crossings_runs", "vbuf") == []


def test_printed_rows_are_not_bad_but_a_bench_that_printed_nothing_is():
    rows = [("trip_lo_v", "printed", "0.5893"), ("trip_hi_v", "printed", "1.1702")]
    assert crossings.verdict("printed") == "printed"
    assert not crossings.bad({"crossing": "slow_cold", "failure": None, "rows": rows})
    assert crossings.bad({"crossing": "slow_cold", "failure": "no row judged (exit 1): cpu_s = 3", "rows": []})


def test_printed_rows_read_back_from_the_document():
    results = [{"bench": "vcwin", "crossing": "fast_hot", "cpu": 17.0, "failure": None, "commit": "01eca43",
                "rows": [("trip_lo_v", "printed", "0.5898"), ("trip_hi_v", "printed", "1.1691")]}]
    text = crossings.document(results)
    assert "Every binding row held" in text
    assert crossings.from_document(text)["vcwin", "fast_hot"] == results[0]


def test_a_printed_bench_that_exits_non_zero_fails_even_with_figures(monkeypatch, tmp_path):
    class Done:
        def __init__(self, returncode):
            self.stdout, self.stderr, self.returncode = "vcwin bench failed: no ref edges\n", "", returncode

    log = tmp_path / "vcwin" / "slow_cold" / "spec" / "vcwin" / "ss_temp_-40.0_vdd_1.71" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("trip_lo_v = 0.5893\ncpu_s = 4\n")
    monkeypatch.setattr(crossings, "WORK", tmp_path)
    monkeypatch.setattr(crossings.subprocess, "run", lambda words, **kwargs: Done(1))
    failed = crossings.run("vcwin", "slow_cold", Path("c.toml"))
    assert failed["rows"] == [] and failed["failure"].startswith("no row judged (exit 1)")
    monkeypatch.setattr(crossings.subprocess, "run", lambda words, **kwargs: Done(0))
    passed = crossings.run("vcwin", "slow_cold", Path("c.toml"))
    assert passed["rows"] == [("trip_lo_v", "printed", "0.5893")] and passed["failure"] is None
    assert passed["cpu"] == 4
