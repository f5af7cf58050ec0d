import numpy as np
import pytest

from fukal import blocks, loop, measure, oscillator
from fukal.settings import FREF


def test_reference_pwl_edges_and_step():
    pwl = loop.reference_pwl(1.8, 21e-9, 130e-9)
    rises = loop.ideal_rises(pwl)
    period = 1 / FREF
    before = rises[rises < loop.STEP_TIME]
    after = rises[rises >= loop.STEP_TIME]
    assert np.allclose(np.diff(before), period)
    assert np.allclose(np.diff(after), period)
    # every edge after the step is late by exactly the step, not early, not doubled
    assert after[0] - before[-1] == pytest.approx(period + loop.STEP_SIZE, abs=1e-15)
    assert 21e-9 in [pytest.approx(r, abs=1e-15) for r in rises]


def test_reference_pwl_is_monotonic_and_starts_at_zero():
    pwl = loop.reference_pwl(1.8, 3e-9, 50e-9)
    times = [t for t, _ in pwl]
    assert times[0] == 0.0
    assert all(b > a for a, b in zip(times, times[1:]))
    assert {level for _, level in pwl} == {0.0, 1.8}


def edges_with(errors, period=8e-9):
    ref = np.arange(len(errors)) * period + 1e-9
    return ref, ref + np.asarray(errors)


def test_judge_locked_after_settled_step():
    count = 200
    ref, _ = edges_with(np.zeros(count))
    errors = np.full(count, 30e-12)
    after = ref >= loop.STEP_TIME
    errors[after] += 100e-12 * np.exp(-(ref[after] - loop.STEP_TIME) / 100e-9)
    fb = ref + errors
    _, mean, locked, period_error = loop.judge(ref, fb)
    assert mean == pytest.approx(30e-12)
    assert locked == 1
    assert period_error < 1e-6


def test_judge_not_locked_when_error_stays():
    count = 200
    ref, _ = edges_with(np.zeros(count))
    errors = np.zeros(count)
    errors[ref >= loop.STEP_TIME] = 25e-12
    _, _, locked, _ = loop.judge(ref, ref + errors)
    assert locked == 0
    errors[ref >= loop.STEP_TIME] = -25e-12
    _, _, locked, _ = loop.judge(ref, ref + errors)
    assert locked == 0


def test_judge_not_locked_on_wrong_period():
    count = 200
    ref = np.arange(count) * 8e-9
    fb = np.arange(count) * 8e-9 * (1 + 200e-6)
    with pytest.raises(measure.MeasureError):
        loop.judge(ref, fb + 8e-9 * 0.6)
    _, _, locked, period_error = loop.judge(ref, fb)
    assert period_error == pytest.approx(200e-6, rel=1e-3)
    assert locked == 0


def test_judge_needs_cycles_both_sides_of_the_step():
    ref = np.arange(10) * 8e-9
    with pytest.raises(measure.MeasureError):
        loop.judge(ref, ref)


def test_mean_power_known_answer():
    time = np.linspace(0, 100e-9, 1001)
    supply = np.full_like(time, 10e-3)
    assert loop.mean_power(time, supply, 1.8, 10e-9, 90e-9) == pytest.approx(18e-3)
    with pytest.raises(measure.MeasureError):
        loop.mean_power(time, supply, 1.8, 50e-9, 50.01e-9)


def test_solve_vtune_on_a_known_curve():
    points = np.array(blocks.TUNE_POINTS)
    frequencies = 4.0e9 + 120e6 * (points - 0.8) - 20e6 * (points - 0.8) ** 2
    vtune, coefficients = blocks.solve_vtune(points, frequencies, 4.03e9)
    assert 4.0e9 + 120e6 * (vtune - 0.8) - 20e6 * (vtune - 0.8) ** 2 == pytest.approx(4.03e9, rel=1e-7)
    assert coefficients[1] == pytest.approx(120e6, rel=1e-6)
    falling = 4.0e9 - 120e6 * (points - 0.8)
    vtune, _ = blocks.solve_vtune(points, falling, 4.03e9)
    assert vtune == pytest.approx(0.55, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        blocks.solve_vtune(points, frequencies, 4.5e9)
    with pytest.raises(measure.MeasureError):
        blocks.solve_vtune(points[:3], frequencies[:3], 4.0e9)


def test_pick_band_nearest():
    table = {band: 4.4e9 - 58e6 * band for band in range(16)}
    assert blocks.pick_band(table, 4.0e9) == 7
    reversed_table = {band: 3.5e9 + 58e6 * band for band in range(16)}
    assert blocks.pick_band(reversed_table, 4.0e9) == 9
    with pytest.raises(measure.MeasureError):
        blocks.pick_band({}, 4.0e9)


def test_band_search_finds_the_nearest_band_in_few_runs():
    for target in (3.60e9, 3.97e9, 4.0e9, 4.03e9, 4.38e9):
        runs = []

        def frequency_of(band):
            runs.append(band)
            return 4.4e9 - 55e6 * band

        band, _ = blocks.band_search(frequency_of, target)
        assert band == min(range(16), key=lambda b: abs(4.4e9 - 55e6 * b - target))
        assert len(set(runs)) <= 6


def test_band_search_at_the_range_ends():
    band, _ = blocks.band_search(lambda b: 4.4e9 - 55e6 * b, 5.0e9)
    assert band == 0
    band, _ = blocks.band_search(lambda b: 4.4e9 - 55e6 * b, 3.0e9)
    assert band == 15


def test_overlap_share_and_worst_pair():
    high = np.array([4.10, 4.05, 4.00]) * 1e9
    low = high - 0.1e9
    # each lower band's top reaches half a span into the band above
    assert oscillator.overlap(low, high) == pytest.approx(0.5)


def test_overlap_picks_the_worst_pair_wherever_it_is():
    high = np.array([4.10, 4.05, 4.03]) * 1e9
    low = np.array([4.00, 3.95, 3.93]) * 1e9
    # pair 0-1: 0.05 of 0.1, pair 1-2: 0.08 of 0.1
    assert oscillator.overlap(low, high) == pytest.approx(0.5)
    high = np.array([4.10, 4.08, 4.00]) * 1e9
    low = np.array([4.00, 3.98, 3.90]) * 1e9
    # pair 0-1: 0.08 of 0.1, pair 1-2: 0.02 of 0.1
    assert oscillator.overlap(low, high) == pytest.approx(0.2)


def test_overlap_rejects_swapped_edges_and_one_band():
    high = np.array([4.10, 4.05]) * 1e9
    low = high - 0.1e9
    with pytest.raises(measure.MeasureError):
        oscillator.overlap(high, low)
    with pytest.raises(measure.MeasureError):
        oscillator.overlap(low[:1], high[:1])


def test_step_sequence_removes_its_own_mean():
    ref = np.arange(100) * 8e-9
    errors = np.full(100, 12e-12)
    errors[ref >= loop.STEP_TIME] += 100e-12
    sequence = loop.step_sequence(ref, errors)
    assert sequence[0] == pytest.approx(100e-12)
    assert sequence.size == np.count_nonzero(ref >= loop.STEP_TIME)


def test_model_error_share_of_step_and_sign():
    base = 100e-12 * np.exp(-np.arange(60) / 10.0)
    assert loop.model_error(base, base) == 0.0
    worse = base.copy()
    worse[5] += 30e-12
    assert loop.model_error(base, worse) == pytest.approx(0.30)
    assert loop.model_error(worse, base) == pytest.approx(0.30)
    # an inverted response is off by twice the response, not zero
    assert loop.model_error(base, -base) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        loop.model_error(base[:10], base[:10])


def test_vtune_trim_moves_toward_the_target():
    import importlib.util
    from fukal.corners import ROOT
    spec = importlib.util.spec_from_file_location("pll_bench_trim", ROOT / "benches" / "pll.py")
    pll = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(pll)
    lock = {"vtune": 0.9, "coeffs": [4.0e9, 120e6, 0.0, 0.0]}
    # divider edges of a 3.996 GHz oscillator: 4 MHz low, so vtune must rise by 33 mV
    period = 32 / 3.996e9
    edges = 1e-9 + period * np.arange(5)
    trim = pll.vtune_trim(lock, edges)
    assert trim["frequency"] == pytest.approx(3.996e9, rel=1e-9)
    assert trim["step"] == pytest.approx(4e6 / 120e6, rel=1e-6)
    fast = pll.vtune_trim(lock, 1e-9 + (32 / 4.006e9) * np.arange(5))
    assert fast["step"] == pytest.approx(-6e6 / 120e6, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        pll.vtune_trim(lock, edges[:2])
    with pytest.raises(measure.MeasureError):
        pll.vtune_trim({"vtune": 0.9, "coeffs": [4.0e9, -120e6, 0.0, 0.0]}, edges)
