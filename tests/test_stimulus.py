import pytest

from liplcsynth.stimulus import EDGE, MARKS, mark_times, reference, reference_points, step_marks


def test_marks_sit_around_every_reference_edge():
    times = mark_times([20e-9, 30e-9], 50e-9)
    edges = [20e-9, 25e-9, 30e-9, 35e-9, 40e-9, 45e-9]
    expected = sorted(e + m for e in edges for m in MARKS)
    assert times == pytest.approx(expected, abs=1e-15)
    assert len(times) == 4 * len(edges)


def test_marks_follow_the_period_after_the_listed_edges():
    times = mark_times([5e-9], 30e-9, fref=200e6)
    assert min(times) == pytest.approx(5e-9 - 0.6e-9)
    assert max(times) == pytest.approx(27.5e-9 + 0.6e-9)
    assert times[5] == pytest.approx(7.5e-9 - 0.25e-9)


def test_marks_stay_inside_the_run():
    times = mark_times([0.3e-9], 10.5e-9)
    assert all(0 < t < 10.5e-9 for t in times)
    assert times[0] == pytest.approx(0.3e-9 - 0.25e-9)


def test_marks_rise_and_the_source_is_flat():
    line = step_marks([20e-9, 30e-9], 40e-9).splitlines()[0]
    values = line.split("pwl(")[1].rstrip(")").split()
    times = [float(t) for t in values[0::2]]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert set(values[1::2]) == {"0"}


def test_no_edges_is_an_error():
    with pytest.raises(ValueError):
        mark_times([], 10e-9)


def test_reference_falls_at_the_listed_times():
    text = reference(1.8, [20e-9], 35e-9)
    assert "2.000000e-08 1.8" in text and "2.005000e-08 0" in text



def test_reference_source_lists_its_corners():
    points = reference_points(1.8, [20e-9], 35e-9)
    assert points[:5] == [(0.0, 1.8), (20e-9, 1.8), (20e-9 + EDGE, 0.0), (25e-9, 0.0), (25e-9 + EDGE, 1.8)]
    # one more period follows before the stop
    assert len(points) == 9 and points[5][0] == pytest.approx(30e-9)
    text = reference(1.8, [20e-9], 35e-9)
    assert [line for line in text.splitlines() if line[2:3].isdigit()] == [f"+ {t:.6e} {v:g}" for t, v in points]
