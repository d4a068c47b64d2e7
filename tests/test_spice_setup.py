"""Setup files that the benches write for the decks under benches/decks/."""

import pytest

from liplcsynth.spice import (ROOT, SPICEINIT, SimulationError, deck_text, run_deck, setup_text,
                              write_setup, write_spiceinit)


@pytest.fixture
def ctx(tmp_path):
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    header.write_text("* tt\n")
    cells.write_text("")
    return {"dir": tmp_path / "work", "header": str(header), "netlist": str(cells), "vdd": 1.8}


def test_setup_includes_then_params_in_order(ctx, tmp_path):
    text = setup_text(ctx, {"vlock": "0.60000", "b3": 1.8}, {"vstop": "1.4"}, [tmp_path / "pll.sp"])
    assert text.splitlines() == [
        f".include {tmp_path / 'header.spice'}",
        f".include {tmp_path / 'cells.spice'}",
        f".include {tmp_path / 'pll.sp'}",
        ".param vlock=0.60000",
        ".param b3=1.8",
        ".csparam vstop=1.4",
    ]


def test_setup_keeps_the_exact_text_of_a_value(ctx):
    assert ".param tfall=4.9e-09" in setup_text(ctx, {"tfall": 4.9e-9})
    assert ".param t=1.000000000e-08" in setup_text(ctx, {"t": f"{1e-8:.9e}"})


def test_setup_resolves_relative_includes(ctx, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    ctx = {**ctx, "header": "header.spice"}
    assert setup_text(ctx).splitlines()[0] == f".include {tmp_path / 'header.spice'}"


@pytest.mark.parametrize("params", [{"1st": 1}, {"a b": 1}, {"vdd": ""}, {"pts": "0 1"}, {"x": None}])
def test_setup_rejects_garbled_parameters(ctx, params):
    with pytest.raises(ValueError):
        setup_text(ctx, params)


def test_write_setup_names_the_file_after_the_deck(ctx):
    path = write_setup(ctx, "opamp", csparams={"vstart": "0.45"})
    assert path == ctx["dir"] / "opamp_setup.spice"
    assert path.read_text().endswith(".csparam vstart=0.45\n")


def test_run_deck_fails_on_a_missing_deck(ctx):
    with pytest.raises(FileNotFoundError):
        run_deck(ctx, "nodeck")


def test_every_deck_includes_its_own_setup():
    for deck in sorted((ROOT / "benches" / "decks").glob("*.sp")):
        text = deck.read_text()
        if "_setup.spice" in text:
            assert f".include {deck.stem}_setup.spice" in text, deck.name


def test_deck_text_replaces_one_line_each():
    plain = deck_text("opamp")
    text = deck_text("opamp", {"dc vin ": "dc vin 0.5 1.3 0.01", "wrdata loop.dat": "wrdata gain.dat real(gain)"})
    assert text.count("\n") == plain.count("\n")
    assert "dc vin 0.5 1.3 0.01\n" in text and "wrdata gain.dat real(gain)\n" in text
    assert "$&vstart" not in text and "wrdata track.dat v(vctrl) v(dump)" in text


@pytest.mark.parametrize("start", ["x", "nosuchline", "* "])
def test_deck_text_fails_unless_the_line_is_one(start):
    with pytest.raises(SimulationError):
        deck_text("opamp", {start: "* gone"})


def test_spiceinit_is_replaced_whole_and_leaves_no_spare(tmp_path):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    write_spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == SPICEINIT
    write_spiceinit(tmp_path)
    assert sorted(p.name for p in tmp_path.iterdir()) == [".spiceinit"]
