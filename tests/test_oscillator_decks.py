import re
from pathlib import Path

import pytest

from benches.vco import check_deck
from liplcsynth.isf import source_group
from liplcsynth.oscillator import (CROSSING_KICK, GATE_SHARE, TANK_COMMON_MODE, capacitance_deck, doublet_deck,
                                   oscillator, start_lines, sweep_deck)
from liplcsynth.oscillator import testbench as oscillator_bench

VCO = Path(__file__).resolve().parents[1] / "blocks" / "vco.sp"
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


# The cell's transistors

def instances(text):
    """Kit transistors of the netlist text: name, nodes and parameters."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and re.fullmatch(r"sky130_fd_pr__[np]fet\w*", words[5]):
            params = dict(word.split("=", 1) for word in words[6:])
            found.append((words[0], words[1:5], words[5], params))
    return found


def test_vco_has_transistors():
    assert len(instances(VCO.read_text())) > 40


def test_no_transistor_of_the_vco_is_an_m_copy():
    for name, _, _, params in instances(VCO.read_text()):
        assert "m" not in params, name


def test_instances_finds_an_m_copy():
    line = "xn1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58"
    ((name, nodes, model, params),) = instances(line)
    assert (name, nodes[3], model, params["m"]) == ("xn1", "vss", "sky130_fd_pr__nfet_01v8_lvt", "16")


def test_junctions_cover_every_finger():
    for name, _, _, params in instances(VCO.read_text()):
        w, nf = float(params["w"]), int(params["nf"])
        for key in ("ad", "as"):
            assert float(params[key]) == pytest.approx(0.29 * w, abs=1e-3), name
        for key in ("pd", "ps"):
            assert float(params[key]) == pytest.approx(2 * (w + 0.29 * nf), abs=1e-3), name


def test_cross_coupled_pairs_match():
    devices = {name: (nodes, model, params) for name, nodes, model, params in instances(VCO.read_text())}
    for one, other in (("xn1", "xn2"), ("xp1", "xp2")):
        assert devices[one][1:] == devices[other][1:]
        assert devices[one][0][:2] == devices[other][0][1::-1]
    assert float(devices["xn1"][2]["w"]) == 80 and int(devices["xn1"][2]["nf"]) == 16
    assert float(devices["xtail"][2]["w"]) == 300


def test_varactor_halves_match():
    sides = {"gbp": [], "gbn": []}
    for name, nodes, model, params in instances(VCO.read_text()):
        if nodes[1] in sides:
            assert nodes[0] == nodes[2] == nodes[3] == "vtune", name
            sides[nodes[1]].append((model, params["w"], params["l"], params["nf"]))
    assert sorted(sides["gbp"]) == sorted(sides["gbn"])
    assert sum(int(nf) for *_, nf in sides["gbp"]) == 122
    assert sum(float(w) for _, w, _, _ in sides["gbp"]) == pytest.approx(610)


def test_every_noisy_device_of_the_vco_counts_in_a_noise_source():
    for line in VCO.read_text().splitlines():
        words = line.split()
        if len(words) > 3 and words[0].startswith("x") and re.search(r"sky130_fd_pr__(nfet|pfet|res)", line):
            assert source_group(f"onoise.m.xvco.{words[0]}.msky130") is not None, words[0]
