import re

import pytest

from benches.vco import check_deck
from liplcsynth.oscillator import (CROSSING_KICK, GATE_SHARE, TANK_COMMON_MODE, capacitance_deck, doublet_deck,
                                   oscillator, start_lines, sweep_deck)
from liplcsynth.oscillator import testbench as oscillator_bench

RAISED = 0.2


@pytest.fixture
def ctx(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt bias en ib vdd vss\n.ends bias\n")
    return {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "vdd": 1.8}


def starts(deck):
    """Every node voltage that the deck's .ic lines set."""
    found = {}
    for line in deck.splitlines():
        if line.lower().startswith(".ic"):
            found.update({node: float(value) for node, value in re.findall(r"v\(([^)]+)\)=([-+0-9.eE]+)", line)})
    return found


# Tank start

def test_start_is_a_zero_crossing_on_the_orbit():
    levels = starts("\n".join(start_lines("_b", RAISED)))
    assert levels["outp_b"] - levels["outn_b"] == pytest.approx(2 * CROSSING_KICK)
    assert (levels["outp_b"] + levels["outn_b"]) / 2 == pytest.approx(TANK_COMMON_MODE)
    assert levels["xvco_b.gbp"] - RAISED == pytest.approx(GATE_SHARE * CROSSING_KICK, abs=1e-4)
    assert levels["xvco_b.gbn"] - RAISED == pytest.approx(-GATE_SHARE * CROSSING_KICK, abs=1e-4)


def test_gates_follow_the_tank_side_they_hang_on():
    levels = starts("\n".join(start_lines("", RAISED)))
    assert levels["outp"] > levels["outn"]
    assert levels["xvco.gbp"] > RAISED > levels["xvco.gbn"]


def test_kick_stays_small_against_the_swing():
    # 1.2 V across the coil threw the sides to -0.3 and 2.7 V
    assert 0.03 < CROSSING_KICK < 0.1
    assert 0.5 < GATE_SHARE < 1


def test_every_oscillator_deck_starts_on_the_orbit(ctx):
    decks = {
        "sweep": (sweep_deck(ctx, True, [(8, 0.9), (0, 0.55)], RAISED), [""]),
        "charge": (capacitance_deck(ctx, True, RAISED, 8, [0.9], 0.02), ["", "_flat"]),
        "doublet": (doublet_deck(ctx, 2e-5, RAISED, [(8, 0.6, 0.04)]), ["", "_b"]),
        "divider check": (check_deck(ctx, True, [(8, 0.9, 6e-9)], RAISED), [""]),
        "bench": (oscillator_bench(ctx, False, ["vctrl vctrl 0 0.9"], ("", "_x"), RAISED), ["", "_x"]),
    }
    for name, (deck, suffixes) in decks.items():
        levels = starts(deck)
        for x in suffixes:
            assert levels[f"outp{x}"] - levels[f"outn{x}"] == pytest.approx(2 * CROSSING_KICK), name
            assert abs(levels[f"xvco{x}.gbp"] - RAISED) < CROSSING_KICK, name
        assert "1.55" not in deck and "0.35 " not in deck, name


def test_each_copy_has_exactly_one_start():
    lines = oscillator(True, RAISED, "_q", loads=False)
    assert sum(line.startswith(".ic v(outp_q)") for line in lines) == 1
    assert sum(line.startswith(".ic v(xvco_q.gbp)") for line in lines) == 1
