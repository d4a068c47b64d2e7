import sys
from pathlib import Path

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
