import numpy as np
import pytest

from benches.pfd import overlap, pulse_widths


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
