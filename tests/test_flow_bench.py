import hashlib
import shutil
from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).parent / "cases"


def corners():
    return (CASES / "flow_corners.rpt").read_text()


def test_slack_of_each_corner():
    slacks = flow.read_corner_slack(corners())
    assert slacks == {("slow", "setup"): 0.7348, ("slow", "hold"): 0.1191,
                      ("fast", "setup"): 2.3891, ("fast", "hold"): 0.1071}


def test_worst_slack_picks_the_least_in_either_order():
    slacks = flow.read_corner_slack(corners())
    assert flow.worst_slack(slacks, "setup") == (0.7348, "slow")
    assert flow.worst_slack(slacks, "hold") == (0.1071, "fast")
    swapped = "fast setup -0.2500\nfast hold 0.3000\nslow setup 1.5000\nslow hold -0.0400\n"
    slacks = flow.read_corner_slack(swapped)
    assert flow.worst_slack(slacks, "setup") == (-0.25, "fast")
    assert flow.worst_slack(slacks, "hold") == (-0.04, "slow")


@pytest.mark.parametrize("text", [
    "",
    "slow setup 0.7\nslow hold 0.1\nfast setup 2.4\n",
    "slow setup 0.7\nslow hold 0.1\nfast setup 2.4\nfast hold 0.1\nfast hold 0.2\n",
    "slow setup 0.7\nslow hold 0.1\nfast setup 2.4\nfast hold none\n",
    "slow setup 0.7\nslow hold 0.1\nfast setup 2.4\nfast hold nan\n",
    "slow setup 0.7\nslow hold 0.1\nfast setup 1e+21\nfast hold 0.1\n",
    "slow setup 0.7 ns\nslow hold 0.1\nfast setup 2.4\nfast hold 0.1\n",
    "slow recovery 0.7\nslow hold 0.1\nfast setup 2.4\nfast hold 0.1\n",
    "typical setup 0.7\ntypical hold 0.1\nfast setup 2.4\nfast hold 0.1\n",
])
def test_garbled_slack_report_fails(text):
    with pytest.raises(ValueError):
        flow.read_corner_slack(text)


def test_counts():
    assert flow.read_count((CASES / "flow_drc_count.rpt").read_text(), "drc") == 0
    assert flow.read_count("12\n", "drc") == 12


@pytest.mark.parametrize("text", ["", "none", "1 2", "-1", "3.5"])
def test_garbled_count_fails(text):
    with pytest.raises(ValueError):
        flow.read_count(text, "drc")


def test_route_metrics():
    text = (CASES / "flow_route.json").read_text()
    assert flow.read_metric(text, "detailedroute__route__drc_errors") == 0
    assert flow.read_metric(text, "detailedroute__route__drc_errors__iter:1") == 159
    assert flow.read_metric(text, "detailedroute__antenna__violating__nets") == 0


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    '{"other": 0}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 2.5}',
    '{"detailedroute__route__drc_errors": true}',
    '{"detailedroute__route__drc_errors": "0"}',
    '[0]',
])
def test_garbled_metrics_fail(text):
    with pytest.raises(ValueError):
        flow.read_metric(text, "detailedroute__route__drc_errors")


def test_flow_cpu_time_adds_every_step(tmp_path):
    (tmp_path / "1_2_yosys.log").write_text(
        "Elapsed time: 0:08.37[h:]min:sec. CPU time: user 7.58 sys 0.72 (99%). Peak memory: 73408KB.\n")
    (tmp_path / "5_2_route.log").write_text(
        "Elapsed time: 4:44.61[h:]min:sec. CPU time: user 470.18 sys 0.97 (182%). Peak memory: 270992KB.\n")
    assert flow.flow_cpu_seconds(tmp_path) == pytest.approx(479.45)
    with pytest.raises(ValueError):
        flow.flow_cpu_seconds(tmp_path / "missing")


def flow_tree(root):
    """A flow run's reports as the bench reads them, from the cases."""
    reports, logs = root / "reports" / flow.PART, root / "logs" / flow.PART
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_corners.rpt", reports / "6_corners.rpt")
    shutil.copy(CASES / "flow_drc_count.rpt", reports / "6_drc_count.rpt")
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    (logs / "5_2_route.log").write_text("CPU time: user 470.18 sys 0.97\n")
    (root / "sources.sha256").write_text(source_sums())
    return reports, logs


def source_sums():
    """sha256sum lines of the flow's sources as the tree holds them now."""
    sources = (flow.ROOT / "rtl" / "pll_ctrl.f").read_text().split() + flow.SOURCES
    return "".join(f"{hashlib.sha256((flow.ROOT / name).read_bytes()).hexdigest()}  {name}\n" for name in sources)


def test_reports_of_a_flow_run(tmp_path):
    flow_tree(tmp_path)
    figures = flow.read_reports(tmp_path)
    assert figures["setup_slack_ns"] == 0.7348 and figures["setup_corner"] == "slow"
    assert figures["hold_slack_ns"] == 0.1071 and figures["hold_corner"] == "fast"
    assert figures["route_violations"] == figures["antenna_violations"] == figures["klayout_violations"] == 0


@pytest.mark.parametrize("name", ["6_corners.rpt", "6_drc_count.rpt", "5_2_route.json"])
def test_missing_report_fails(tmp_path, name):
    reports, logs = flow_tree(tmp_path)
    for folder in (reports, logs):
        if (folder / name).exists():
            (folder / name).unlink()
    with pytest.raises(FileNotFoundError):
        flow.read_reports(tmp_path)


def test_run_of_other_sources_fails(tmp_path):
    flow_tree(tmp_path)
    sums = source_sums()
    changed = sums.replace(sums[:64], "0" * 64, 1)
    (tmp_path / "sources.sha256").write_text(changed)
    with pytest.raises(ValueError):
        flow.read_reports(tmp_path)


@pytest.mark.parametrize("edit", [
    lambda sums: "",
    lambda sums: sums.splitlines(keepends=True)[0],
    lambda sums: sums + "0" * 64 + "  rtl/extra.sv\n",
    lambda sums: sums.replace("  ", " x ", 1),
])
def test_garbled_source_list_fails(edit):
    with pytest.raises(ValueError):
        flow.check_sources(edit(source_sums()))


def test_missing_source_list_fails(tmp_path):
    flow_tree(tmp_path)
    (tmp_path / "sources.sha256").unlink()
    with pytest.raises(FileNotFoundError):
        flow.read_reports(tmp_path)


def test_bench_without_a_flow_run_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(flow, "WORK", tmp_path)
    monkeypatch.setattr(flow.read_reports, "__defaults__", (tmp_path,))
    assert flow.main() != 0
    assert "setup_slack_ns" not in capsys.readouterr().out
