import numpy as np
import pytest

from fukal import blocks
from fukal.measure import MeasureError
from fukal.tuning import TuningCurve

POINTS = np.array([0.8, *blocks.CURVE_POINTS])


def cubic(v):
    offset = np.asarray(v) - 0.8
    return 4.0e9 + offset * (120e6 + offset * (-30e6 + offset * 50e6))


def rippled(v):
    # a rising curve whose slope ripples by +-30 MHz/V over a 0.8 V period, as staggered groups give
    v = np.asarray(v)
    return 4.0e9 + 130e6 * (v - 0.8) + 30e6 * 0.8 / (2 * np.pi) * np.sin(2 * np.pi * (v - 0.5) / 0.8)


def rippled_slope(v):
    return 130e6 + 30e6 * np.cos(2 * np.pi * (v - 0.5) / 0.8)


def test_spline_gives_a_cubic_back():
    curve = TuningCurve(POINTS, cubic(POINTS))
    grid = np.linspace(0.35, 1.30, 40)
    assert np.max(np.abs(curve.frequency(grid) - cubic(grid))) < 1.0
    # slope at 0.5 V: 120 + 2 (-30)(-0.3) + 3 (50)(0.09) = 151.5 MHz/V
    assert curve.slope(0.5) == pytest.approx(151.5e6, rel=1e-9)
    assert curve.slope(1.3) == pytest.approx(120e6 - 60e6 * 0.5 + 150e6 * 0.25, rel=1e-9)


def test_runs_in_any_order_give_the_same_curve():
    order = np.argsort(-POINTS)
    forward = TuningCurve(POINTS, rippled(POINTS))
    backward = TuningCurve(POINTS[order], rippled(POINTS)[order])
    assert forward.slope(0.42) == backward.slope(0.42)


def test_spline_follows_a_ripple_that_four_runs_miss():
    curve = TuningCurve(POINTS, rippled(POINTS))
    for v in (0.35, 0.5, 0.7, 0.9, 1.1, 1.3):
        assert curve.slope(v) == pytest.approx(rippled_slope(v), rel=0.03)
    # the cubic through vmid, 0.35, 1.05 and 1.30 reads the window's low end far off
    few = np.array([0.35, 0.8, 1.05, 1.30])
    four = TuningCurve(few, rippled(few))
    assert abs(four.slope(0.35) / rippled_slope(0.35) - 1) > 0.1


def test_gain_scales_with_frequency_cubed():
    line = TuningCurve(POINTS, 4.0e9 + 120e6 * (POINTS - 0.8))
    assert line.gain(0.8, 4.0e9) == pytest.approx(120e6)
    assert line.gain(0.8, 3.875e9) == pytest.approx(120e6 * 0.9091, rel=1e-4)
    # a lock point off vmid scales from the band's own frequency there
    assert line.gain(1.3, 4.0e9) == pytest.approx(120e6 * (4.0 / 4.06) ** 3, rel=1e-9)


def test_solve_known_answer():
    line = TuningCurve(POINTS, 4.0e9 + 120e6 * (POINTS - 0.8))
    assert line.solve(4.03e9, (0.35, 1.30), 0.8) == pytest.approx(1.05, abs=1e-9)
    curve = TuningCurve(POINTS, cubic(POINTS))
    found = curve.solve(3.95e9, (0.35, 1.30), 0.8)
    assert cubic(found) == pytest.approx(3.95e9, abs=1.0)
    with pytest.raises(MeasureError):
        line.solve(4.5e9, (0.35, 1.30), 0.8)


def test_cubic_goes_through_the_four_nearest_runs():
    curve = TuningCurve(POINTS, rippled(POINTS))
    c0, c1, c2, c3 = curve.cubic(0.62, 0.8)
    for v in (0.45, 0.55, 0.65, 0.8):
        offset = v - 0.8
        assert c0 + offset * (c1 + offset * (c2 + offset * c3)) == pytest.approx(rippled(v), abs=1.0)


def test_falling_slope_has_no_gain():
    falling = TuningCurve(POINTS, 4.0e9 - 120e6 * (POINTS - 0.8))
    with pytest.raises(MeasureError):
        falling.gain(0.8, 4.0e9)
    with pytest.raises(MeasureError):
        TuningCurve(POINTS, cubic(POINTS)).gain(0.8, 0.0)


@pytest.mark.parametrize("points, frequencies", [
    ([0.35, 0.8, 1.3], [3.9e9, 4.0e9, 4.1e9]),
    ([0.35, 0.8, 0.8, 1.3], [3.9e9, 4.0e9, 4.0e9, 4.1e9]),
    ([0.35, 0.6, 0.8, 1.3], [3.9e9, np.nan, 4.0e9, 4.1e9]),
    ([0.35, 0.6, 0.8, 1.3], [3.9e9, -1.0, 4.0e9, 4.1e9]),
    ([0.35, 0.6, 0.8, 1.3], [3.9e9, 4.0e9, 4.1e9]),
    ([0.35, "x", 0.8, 1.3], [3.9e9, 3.95e9, 4.0e9, 4.1e9]),
])
def test_garbled_runs_fail(points, frequencies):
    with pytest.raises(MeasureError):
        TuningCurve(points, frequencies)


def test_vtune_outside_the_runs_fails():
    curve = TuningCurve(POINTS, cubic(POINTS))
    for v in (0.30, 1.35, np.nan):
        with pytest.raises(MeasureError):
            curve.slope(v)
