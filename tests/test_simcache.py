"""The sign-off run's store of simulated decks (liplcsynth.simcache through spice.run)."""

import os
import stat
import sys
from pathlib import Path

import pytest

from liplcsynth import simcache, spice
from liplcsynth.spice import SimulationError

# A stand-in for ngspice: counts its calls, writes out.dat from the deck and the file
# it includes, and fails on a deck that holds the word "fail".
FAKE = """#!{python}
import os, sys
from pathlib import Path
deck = Path(sys.argv[-1]).read_text()
with open(os.environ["FAKE_CALLS"], "a") as calls:
    calls.write(sys.argv[-1] + "\\n")
if "fail" in deck:
    sys.exit(1)
included = ""
for line in deck.splitlines():
    if line.startswith(".include"):
        included += Path(line.split()[1]).read_text()
Path("out.dat").write_text(str(len(deck)) + " " + str(len(included)) + "\\n")
print("fake run of", sys.argv[-1])
"""


@pytest.fixture
def fake(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    binary = tools / "ngspice"
    binary.write_text(FAKE.format(python=sys.executable))
    binary.chmod(binary.stat().st_mode | stat.S_IEXEC)
    calls = tmp_path / "calls.txt"
    calls.write_text("")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_CALLS", str(calls))
    monkeypatch.setenv("LIPLCSYNTH_SIMCACHE", str(tmp_path / "store"))
    spice._MEMO.clear()

    def count():
        return len(calls.read_text().split())
    return count


def deck_in(folder, include, extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    return f"* test deck\n.include {include}\nv1 a 0 1\n{extra}\n.end\n"


def test_same_deck_in_another_folder_is_copied(tmp_path, fake):
    include = tmp_path / "cells.spice"
    include.write_text("* cells\nr1 a 0 1k\n")
    first, second = tmp_path / "spec" / "b" / "tt", tmp_path / "spec" / "b" / "tt_sample_1"
    log1 = spice.run(deck_in(first, include), first, "deck")
    log2 = spice.run(deck_in(second, include), second, "deck")
    assert fake() == 1
    assert log1 == log2 and "fake run" in log2
    assert (second / "out.dat").read_text() == (first / "out.dat").read_text()
    assert (second / "deck.log").read_text() == log1
    assert (second / "cpu.log").read_text().split() == ["deck", "0.0", "stored"]


def test_changed_include_runs_again(tmp_path, fake):
    include = tmp_path / "cells.spice"
    include.write_text("r1 a 0 1k\n")
    spice.run(deck_in(tmp_path / "a", include), tmp_path / "a", "deck")
    include.write_text("r1 a 0 2k\n")
    spice._MEMO.clear()
    spice.run(deck_in(tmp_path / "b", include), tmp_path / "b", "deck")
    assert fake() == 2


def test_comment_lines_of_an_include_do_not_count(tmp_path, fake):
    texts = {"a": "* The cells of bench loop\nr1 a 0 1k\n", "b": "* The cells of bench power\nr1 a 0 1k\n",
             "c": "* The cells of bench power\nr1 a 0 2k\n"}
    for name, text in texts.items():
        folder = tmp_path / name
        folder.mkdir()
        (folder / "cells.spice").write_text(text)
        spice.run(deck_in(folder, folder / "cells.spice"), folder, "deck")
    assert fake() == 2
    assert (tmp_path / "b" / "cpu.log").read_text().split()[-1] == "stored"


def test_a_named_file_in_the_folder_counts(tmp_path, fake):
    include = tmp_path / "cells.spice"
    include.write_text("r1 a 0 1k\n")
    for name, level in (("a", "0.5"), ("b", "0.6")):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "start.txt").write_text(level)
        spice.run(deck_in(folder, include, "* reads start.txt"), folder, "deck")
    assert fake() == 2


def test_a_damaged_entry_is_simulated_again(tmp_path, fake):
    include = tmp_path / "cells.spice"
    include.write_text("r1 a 0 1k\n")
    spice.run(deck_in(tmp_path / "a", include), tmp_path / "a", "deck")
    stored = list((tmp_path / "store").glob("*/files/out.dat"))
    assert len(stored) == 1
    stored[0].write_text("garbled\n")
    spice.run(deck_in(tmp_path / "b", include), tmp_path / "b", "deck")
    assert fake() == 2
    assert (tmp_path / "b" / "out.dat").read_text() != "garbled\n"


def test_a_failed_run_is_not_stored(tmp_path, fake):
    include = tmp_path / "cells.spice"
    include.write_text("r1 a 0 1k\n")
    for name in ("a", "b"):
        with pytest.raises(SimulationError):
            spice.run(deck_in(tmp_path / name, include, "* fail"), tmp_path / name, "deck")
    assert fake() == 2


def test_no_store_outside_a_sign_off_run(tmp_path, fake, monkeypatch):
    monkeypatch.setenv("LIPLCSYNTH_SIMCACHE", "off")
    include = tmp_path / "cells.spice"
    include.write_text("r1 a 0 1k\n")
    for name in ("a", "b"):
        spice.run(deck_in(tmp_path / name, include), tmp_path / name, "deck")
    assert fake() == 2
    assert (tmp_path / "a" / "cpu.log").read_text().split()[0] == "deck"


def test_store_root():
    assert simcache.store_root({}) is None
    assert simcache.store_root({"SIGNOFF_DIR": "/x/build/design/tt"}) is None
    assert simcache.store_root({"SIGNOFF_DIR": "/x/signoff/pll/spec/drift/tt/1v71_125"}) == \
        Path("/x/signoff/pll/simcache")
    assert simcache.store_root({"SIGNOFF_DIR": "/x/spec/b/tt", "LIPLCSYNTH_SIMCACHE": "off"}) is None
    assert simcache.store_root({"LIPLCSYNTH_SIMCACHE": "/y"}) == Path("/y")


def test_folder_path_is_replaced_in_the_key(tmp_path):
    a, b = tmp_path / "a", tmp_path / "b"
    a.mkdir()
    b.mkdir()
    assert simcache.deck_key(f".include {a}/h.spice\n", a) == simcache.deck_key(f".include {b}/h.spice\n", b)
    assert simcache.deck_key("v1 a 0 1\n", a) != simcache.deck_key("v1 a 0 2\n", a)


def test_an_include_naming_its_own_folder_is_the_same(tmp_path, fake):
    for name in ("a", "b"):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "cells.spice").write_text("r1 a 0 1k\n")
        (folder / "setup.spice").write_text(f".include {folder / 'cells.spice'}\n.param level=0.6\n")
        spice.run(deck_in(folder, folder / "setup.spice"), folder, "deck")
    assert fake() == 1
