import numpy as np
import pytest

from benches import pfd
from benches.pfd import overlap, pulse_widths
from liplcsynth.spice import ROOT


def square(t, start, width, period, high=1.8):
    phase = np.mod(t - start, period)
    return np.where(phase < width, high, 0.0)


def test_widths_of_known_pulses():
    t = np.arange(0, 40e-9, 1e-12)
    v = square(t, 5e-9, 300e-12, 10e-9)
    starts, widths = pulse_widths(t, v, 0.9)
    assert len(starts) == 4
    assert np.allclose(widths, 300e-12, atol=2e-12)
    assert np.allclose(starts, [5e-9, 15e-9, 25e-9, 35e-9], atol=2e-12)


def test_ramp_crossings_are_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([-1.0, 1.0, 1.0, 1.0, -1.0, -1.0])
    starts, widths = pulse_widths(t, v, 0.0)
    assert starts[0] == pytest.approx(0.5)
    assert widths[0] == pytest.approx(3.0)


def test_edge_pulses_and_polarity():
    t = np.arange(0, 30e-9, 1e-12)
    v = square(t, -100e-12, 2e-9, 10e-9)  # high at the first sample
    starts, widths = pulse_widths(t, v, 0.9)
    assert len(starts) == 2 and starts[0] == pytest.approx(9.9e-9, abs=2e-12)
    inverted = pulse_widths(t, 1.8 - v, 0.9)[1]
    assert np.allclose(inverted, 8e-9, atol=2e-12)
    assert starts[0] + widths[0] == pytest.approx(11.9e-9, abs=2e-12)


def test_overlap_either_order():
    assert overlap((0.0, 3.0), (1.0, 5.0)) == pytest.approx(2.0)
    assert overlap((1.0, 5.0), (0.0, 3.0)) == pytest.approx(2.0)
    assert overlap((0.0, 1.0), (2.0, 1.0)) == 0.0


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [1.0, 0.0]]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
])
def test_garbled_input_raises(t, v):
    with pytest.raises(ValueError):
        pulse_widths(t, v)


def pwl_falls(line):
    """Times where a one-line PWL source starts to fall, from its points in ps."""
    words = line.split("pwl(")[1].rstrip(")").split()
    points = [(float(t.rstrip("p")) * 1e-12, v) for t, v in zip(words[::2], words[1::2])]
    return [t0 for (t0, v0), (_, v1) in zip(points, points[1:]) if v0 == "{vdd}" and v1 != "{vdd}"]


def test_deck_offsets_div_as_the_bench_reads_it():
    lines = (ROOT / "benches" / "decks" / "pfd.sp").read_text().splitlines()
    for k, offset in enumerate(pfd.OFFSETS):
        ref = pwl_falls(next(line for line in lines if line.startswith(f"vr{k} ")))
        div = pwl_falls(next(line for line in lines if line.startswith(f"vd{k} ")))
        assert ref == pytest.approx([pfd.FIRST + n * pfd.PERIOD for n in range(pfd.CYCLES)])
        assert div == pytest.approx([ref[0]] + [t + offset for t in ref[1:]])
        assert f"xpfd{k} ref{k} div{k} up{k} upb{k} dn{k} dnb{k} vdd 0 pfd" in lines
