import pytest

from liplcsynth import loopdeck

CTX = {"vdd": 1.8, "header": "header.spice", "netlist": "cells.spice"}
POINT = {"code": 9, "presets": {"xpll.vctrl": 0.9}}


def transients(text):
    return [line.split() for line in text.splitlines() if line.split()[:1] == ["tran"]]


def test_deck_keeps_the_loop_step_unless_told():
    runs = transients(loopdeck.deck(CTX, POINT, [20e-9], None, 72.6e-9, "i(vdd)"))
    assert len(runs) == 1
    assert float(runs[0][1]) == float(runs[0][4]) == pytest.approx(loopdeck.STEP)
    assert float(runs[0][2]) == pytest.approx(72.6e-9)


def test_deck_takes_a_step_of_its_own():
    runs = transients(loopdeck.deck(CTX, POINT, [20e-9], None, 72.6e-9, "i(vdd)", 12.5e-12))
    assert float(runs[0][1]) == float(runs[0][4]) == pytest.approx(12.5e-12)
    assert float(runs[0][2]) == pytest.approx(72.6e-9)
