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


def test_reference_pwl_starts_low_when_the_first_edge_falls():
    # a rise at 21 ns puts a fall at 1 ns and a rise at 5 ns; the fall is dropped
    pwl = loop.reference_pwl(1.8, 21e-9, 50e-9)
    assert pwl[0] == (0.0, 0.0)
    assert pwl[1][1] == 0.0 and pwl[2][1] == 1.8
    assert loop.ideal_rises(pwl)[0] == pytest.approx(5e-9, abs=1e-15)


# reference edges before the step in run_edges, either offset
PRE_COUNT = 11


def run_edges(after_step, before=30e-12, offset=1e-9):
    """Reference edges and phase errors of a run, flat before the step and before + after_step from it."""
    after_step = np.asarray(after_step, dtype=float)
    ref = np.arange(PRE_COUNT + after_step.size) * 8e-9 + offset
    assert ref[PRE_COUNT - 1] < loop.STEP_TIME <= ref[PRE_COUNT]
    errors = np.full(ref.size, before)
    errors[PRE_COUNT:] += after_step
    return ref, errors


def settling_tail(fast=11.25, share=0.15, scale=1.0, cycles=200):
    """A 100 ps step closing on a fast exponential and the filter zero's slow tail of 125 cycles."""
    k = np.arange(cycles)
    return scale * 100e-12 * (-(1 + share) * np.exp(-k / fast) + share * np.exp(-k / 125.0))


def judge_runs(transistor_tail, model_tail, length=None):
    """Verdict on a transistor run that ends where the model's settling sets, or after length cycles of the step.

    The model places its reference 2 ns later and has its own pre-step mean.
    """
    if length is None:
        length = loop.settle_cycle(model_tail) + loop.LOCK_CYCLES
    ref, errors = run_edges(np.asarray(transistor_tail)[:length])
    model_ref, model_errors = run_edges(model_tail, before=-5e-12, offset=3e-9)
    return loop.judge(ref, ref + errors, model_ref, model_errors)


def slope(tail, end):
    """Period error of a tail over the 32 periods that end at cycle end, from its own values."""
    return (tail[end] - tail[end - 32]) / (32 * 8e-9)


SETTLED = np.zeros(200)


def test_period_error_is_the_phase_slope():
    sequence = np.zeros(40)
    sequence[5:38] = 1.2e-12 * np.arange(33)
    sequence[38:] = sequence[37]
    assert loop.period_error(sequence, 37) == pytest.approx(150e-6, rel=1e-9)
    assert loop.period_error(-sequence, 37) == pytest.approx(-150e-6, rel=1e-9)
    # one cycle later the window holds a flat period
    assert loop.period_error(sequence, 38) == pytest.approx(150e-6 * 31 / 32, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        loop.period_error(sequence, 40)
    with pytest.raises(measure.MeasureError):
        loop.period_error(sequence, 31)


def test_settle_cycle_of_an_exponential():
    # 100 ps e^(-k/10) is within 20 ps from k = 10 ln 5 = 16.1, 200 ps from k = 10 ln 10 = 23.0
    k = np.arange(80)
    assert loop.settle_cycle(-100e-12 * np.exp(-k / 10)) == 17
    assert loop.settle_cycle(-200e-12 * np.exp(-k / 10)) == 24
    assert loop.settle_cycle(100e-12 * np.exp(-k / 10)) == 17
    # an overshoot of 21 ps at cycle 30 moves the window past it, one of 20 ps does not
    late = -100e-12 * np.exp(-k / 10)
    late[30] = 21e-12
    assert loop.settle_cycle(late) == 31
    late[30] = 20e-12
    assert loop.settle_cycle(late) == 17


def test_settle_cycle_starts_after_the_stepped_edge():
    # a step inside the band is judged from cycle 1, so that the period window starts after the step
    assert loop.settle_cycle(np.full(40, -10e-12)) == 1


def test_settle_cycle_fails_without_32_settled_cycles():
    k = np.arange(80)
    with pytest.raises(measure.MeasureError, match="did not stay within 20 ps"):
        loop.settle_cycle(-100e-12 * np.exp(-k / 10)[:48])
    loop.settle_cycle(-100e-12 * np.exp(-k / 10)[:49])
    with pytest.raises(measure.MeasureError):
        loop.settle_cycle(np.full(31, 1e-12))
    broken = -100e-12 * np.exp(-k / 10)
    broken[60] = np.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        loop.settle_cycle(broken)


def test_run_stop_ends_after_the_last_judged_cycle():
    rises = loop.ideal_rises(loop.reference_pwl(1.8, 21e-9, loop.MODEL_STOP))
    # the first stepped pin edge is 93 ns + 100 ps, and cycle 16 + 31 comes 47 periods later
    assert loop.run_stop(rises, 16, shortest=0) == pytest.approx(93.1e-9 + 47 * 8e-9 + loop.STOP_MARGIN, abs=1e-15)
    # a model that settles seven cycles later lengthens the run by seven periods
    assert (loop.run_stop(rises, 23, shortest=0) - loop.run_stop(rises, 16, shortest=0)
            == pytest.approx(56e-9, abs=1e-15))


def test_run_stop_is_never_shorter_than_the_fixed_run():
    rises = loop.ideal_rises(loop.reference_pwl(1.8, 21e-9, loop.MODEL_STOP))
    # cycle 16 ends the window at 474.1 ns, under the fixed run, and cycle 19 at 498.1 ns, over it
    assert loop.run_stop(rises, 16) == loop.SHORTEST_RUN
    assert loop.run_stop(rises, 19) == pytest.approx(93.1e-9 + 50 * 8e-9 + loop.STOP_MARGIN, abs=1e-15)
    assert loop.run_stop(rises, 19) > loop.SHORTEST_RUN


def test_run_stop_fails_when_the_run_cannot_hold_the_window():
    rises = loop.ideal_rises(loop.reference_pwl(1.8, 21e-9, 400e-9))
    stepped = np.count_nonzero(rises >= loop.STEP_TIME)
    loop.run_stop(rises, stepped - 32, longest=1e-6)
    with pytest.raises(measure.MeasureError):
        loop.run_stop(rises, stepped - 31, longest=1e-6)
    with pytest.raises(measure.MeasureError):
        loop.run_stop(rises, 0)
    with pytest.raises(measure.MeasureError, match="over the longest"):
        loop.run_stop(loop.ideal_rises(loop.reference_pwl(1.8, 21e-9, 2e-6)), 120)


def test_judge_locked_after_settled_step():
    tail = -100e-12 * np.exp(-np.arange(200) * 8e-9 / 30e-9)
    verdict = judge_runs(tail, tail)
    assert verdict["mean"] == pytest.approx(30e-12)
    assert verdict["spread"] == pytest.approx(0.0, abs=1e-18)
    assert verdict["model_mean"] == pytest.approx(-5e-12)
    assert verdict["transistor"][0] == pytest.approx(-100e-12)
    # 100 ps e^(-k/3.75) is within 20 ps from k = 3.75 ln 5 = 6.04
    assert verdict["first"] == 7 and verdict["judged"] == 32
    assert verdict["transistor"].size == 39 and verdict["model"].size == 200
    assert verdict["locked"] == 1
    assert verdict["apart"] == pytest.approx(0.0, abs=1e-18)
    assert verdict["period_error"] == pytest.approx(slope(tail, 38), rel=1e-6)
    assert not verdict["slipped"]


@pytest.mark.parametrize("fast, share, scale, first", [
    (11.25, 0.15, 1, 14),
    (11.25, 0.15, 2, 19),
    (9.0, 0.09, 3, 19),
    (11.25, 0.15, 3, 102),
])
def test_judge_locked_on_the_linear_tail(fast, share, scale, first):
    # a larger step settles later in the model and lengthens the run, so its tail is judged in lock
    tail = settling_tail(fast, share, scale)
    verdict = judge_runs(tail, tail)
    assert verdict["first"] == first
    end = first + loop.LOCK_CYCLES - 1
    assert verdict["period_error"] == pytest.approx(slope(tail, end), rel=1e-6)
    assert verdict["model_period_error"] == pytest.approx(slope(tail, end), rel=1e-6)
    assert verdict["residual"] == pytest.approx(0.0, abs=1e-9)
    assert verdict["largest"] <= loop.LOCK_TOLERANCE
    assert verdict["locked"] == 1


def test_judge_period_error_agrees_with_the_divider_edges():
    tail = settling_tail()
    ref, errors = run_edges(tail[:46])
    fb = ref + errors
    model_ref, model_errors = run_edges(tail, offset=3e-9)
    verdict = loop.judge(ref, fb, model_ref, model_errors)
    assert verdict["period_error"] == pytest.approx(np.mean(np.diff(fb[-33:])) * FREF - 1, rel=1e-6)


def test_judge_cannot_judge_a_run_shorter_than_the_model_sets():
    # three times the tail overshoots 26 ps on the slow zero, so the model keeps the run going to
    # cycle 133, and a run of the fixed 51 cycles cannot be judged
    tail = settling_tail(scale=3)
    with pytest.raises(measure.MeasureError, match="fewer than the 134"):
        judge_runs(tail, tail, length=51)
    # a model run too short to show its settling fails as well
    with pytest.raises(measure.MeasureError, match="did not stay"):
        judge_runs(tail, tail[:60], length=51)


@pytest.mark.parametrize("rate", [150e-6, -150e-6])
def test_judge_not_locked_on_a_frequency_offset(rate):
    # fdiv runs 150 ppm off over the last 33 edges of the run while the phase stays within 20 ps of its mean
    ramp = np.zeros(200)
    ramp[0:33] = rate * 8e-9 * (np.arange(33) - 16)
    verdict = judge_runs(ramp, SETTLED)
    assert verdict["first"] == 1 and verdict["judged"] == 32
    assert verdict["largest"] < loop.LOCK_TOLERANCE
    assert verdict["period_error"] == pytest.approx(rate, rel=1e-6)
    assert verdict["model_period_error"] == pytest.approx(0.0, abs=1e-12)
    assert verdict["residual"] == pytest.approx(rate, rel=1e-6)
    assert verdict["locked"] == 0
    # the ramp in the model alone is the other order of the difference
    verdict = judge_runs(SETTLED, ramp)
    assert verdict["residual"] == pytest.approx(-rate, rel=1e-6)
    assert verdict["locked"] == 0
    # a ramp that the model predicts as well is tracking
    assert judge_runs(ramp, ramp)["locked"] == 1


def test_judge_residual_tolerance_and_sign():
    # a ramp over the 33 edges of the window: 74 ppm left over is within 100 ppm, 148 ppm is not
    for rate, locked in ((73.96e-6, 1), (147.92e-6, 0)):
        ramp = np.zeros(200)
        ramp[0:33] = rate * 8e-9 * (np.arange(33) - 16)
        verdict = judge_runs(ramp, SETTLED)
        assert verdict["residual"] == pytest.approx(rate, rel=1e-6)
        assert verdict["largest"] < loop.LOCK_TOLERANCE
        assert verdict["locked"] == locked
    # the model's tail is taken off the transistor's, not added to it
    tail = settling_tail()
    verdict = judge_runs(2 * tail, tail)
    assert verdict["residual"] == pytest.approx(slope(tail, 45), rel=1e-6)
    verdict = judge_runs(SETTLED, tail)
    assert verdict["residual"] == pytest.approx(-slope(tail, 45), rel=1e-6)


def test_judge_not_locked_when_error_stays():
    for level, locked in ((25e-12, 0), (-25e-12, 0), (15e-12, 1), (-15e-12, 1)):
        verdict = judge_runs(np.full(200, level), SETTLED)
        assert verdict["residual"] == pytest.approx(0.0, abs=1e-9)
        assert verdict["locked"] == locked


@pytest.mark.parametrize("sign", [1, -1])
def test_judge_not_locked_25_ps_off_the_model(sign):
    # the model settles at 12 ps from cycle 3; the transistors sit 25 ps from it, inside the pre-step band
    model = np.full(200, sign * 12e-12)
    model[:3] = [-100e-12, -60e-12, -30e-12]
    off = model - sign * 25e-12
    off[:2] = model[:2]
    verdict = judge_runs(off, model)
    assert verdict["first"] == 3
    assert verdict["largest"] == pytest.approx(13e-12)
    assert verdict["residual"] == pytest.approx(0.0, abs=1e-9)
    assert verdict["apart"] == pytest.approx(25e-12)
    assert verdict["locked"] == 0
    # 15 ps from the model is tracking
    near = model - sign * 15e-12
    near[:2] = model[:2]
    verdict = judge_runs(near, model)
    assert verdict["apart"] == pytest.approx(15e-12)
    assert verdict["locked"] == 1


def test_judge_not_locked_when_the_tail_leaves_the_band():
    # one cycle 21 ps out inside the judged cycles, then the same cycle out just before them
    late = settling_tail()
    late[40] += 21e-12
    assert judge_runs(late, settling_tail())["locked"] == 0
    early = settling_tail()
    early[13] -= 21e-12
    assert judge_runs(early, settling_tail())["locked"] == 1


def test_judge_not_locked_after_a_slipped_cycle():
    ref, errors = run_edges(SETTLED[:33])
    model_ref, model_errors = run_edges(SETTLED, offset=3e-9)
    verdict = loop.judge(ref, ref + errors, model_ref, model_errors)
    assert verdict["locked"] == 1
    # one fdiv edge missing after the step: the phase is back, the count is not
    fb = np.delete(ref + errors, 20)
    verdict = loop.judge(ref, fb, model_ref, model_errors)
    assert verdict["slipped"]
    assert verdict["locked"] == 0
    # two fdiv edges in one reference period
    fb = np.sort(np.append(ref + errors, ref[20] + 3e-9))
    assert loop.judge(ref, fb, model_ref, model_errors)["locked"] == 0


def test_judge_needs_cycles_both_sides_of_the_step():
    ref = np.arange(10) * 8e-9
    with pytest.raises(measure.MeasureError):
        loop.judge(ref, ref, ref, np.zeros(10))
    tail = settling_tail()
    # the model settles at cycle 14, so the transistor run needs 46 cycles after the step
    ref, errors = run_edges(tail[:46])
    model_ref, model_errors = run_edges(tail, offset=3e-9)
    loop.judge(ref, ref + errors, model_ref, model_errors)
    with pytest.raises(measure.MeasureError, match="only 45 reference cycles"):
        loop.judge(ref[:-1], ref[:-1] + errors[:-1], model_ref, model_errors)
    # the model must hold every cycle of the transistor run
    ref, errors = run_edges(SETTLED[:46])
    model_ref, model_errors = run_edges(SETTLED, offset=3e-9)
    short = PRE_COUNT + 46
    loop.judge(ref, ref + errors, model_ref[:short], model_errors[:short])
    with pytest.raises(measure.MeasureError, match="only 45 model cycles"):
        loop.judge(ref, ref + errors, model_ref[:short - 1], model_errors[:short - 1])


def test_judge_rejects_garbled_input():
    tail = settling_tail()
    ref, errors = run_edges(tail[:46])
    fb = ref + errors
    model_ref, model_errors = run_edges(tail, offset=3e-9)
    broken = fb.copy()
    broken[30] = np.nan
    with pytest.raises(measure.MeasureError):
        loop.judge(ref, broken, model_ref, model_errors)
    broken = model_errors.copy()
    broken[30] = np.nan
    with pytest.raises(measure.MeasureError):
        loop.judge(ref, fb, model_ref, broken)
    broken = model_ref.copy()
    broken[50] = np.inf
    with pytest.raises(measure.MeasureError):
        loop.judge(ref, fb, broken, model_errors)
    with pytest.raises(measure.MeasureError):
        loop.judge(ref, fb, model_ref, model_errors[:-1])
    with pytest.raises(measure.MeasureError):
        loop.judge(ref, fb, model_ref[:-1], model_errors)


def test_pre_step_spread_over_two_ps_is_a_start_error():
    ref = np.arange(20) * 8e-9 + 1e-9
    judged = (ref >= loop.PRE_STEP_FROM) & (ref < loop.STEP_TIME)
    errors = np.full(ref.size, 56e-12)
    # a slope before the step of 0.6 ps a cycle, rising and falling
    errors[judged] += 0.6e-12 * np.arange(np.count_nonzero(judged))
    with pytest.raises(loop.StartError, match="spreads 2.40 ps"):
        loop.pre_step(ref, errors)
    errors[judged] = 56e-12 - 0.6e-12 * np.arange(np.count_nonzero(judged))
    with pytest.raises(loop.StartError):
        loop.pre_step(ref, errors)
    # the same slope at half the rate passes, with its mean and spread
    errors[judged] = 56e-12 + 0.3e-12 * np.arange(np.count_nonzero(judged))
    mean, spread = loop.pre_step(ref, errors)
    assert spread == pytest.approx(1.2e-12)
    assert mean == pytest.approx(56.6e-12)
    # cycles before the judged window and after the step do not count
    errors[~judged] = -300e-12
    assert loop.pre_step(ref, errors)[1] == pytest.approx(1.2e-12)


def test_pre_step_rejects_garbled_input():
    ref = np.arange(20) * 8e-9 + 1e-9
    errors = np.zeros(20)
    errors[5] = np.nan
    with pytest.raises(measure.MeasureError):
        loop.pre_step(ref, errors)
    with pytest.raises(measure.MeasureError):
        loop.pre_step(ref, np.zeros(19))
    with pytest.raises(measure.MeasureError):
        loop.pre_step(ref[:3], np.zeros(3))


def test_reference_start_puts_ref_the_offset_before_fdiv():
    fb = np.array([7.95e-9, 15.95e-9, 23.95e-9])
    # fdiv lags ref by +56 ps at the offset, so the reference leaves the pin
    # 56 ps plus the buffer delay before the first fdiv edge after 10 ns
    first = loop.reference_start(fb, 180e-12, 56e-12, 10e-9)
    assert first == pytest.approx(15.95e-9 - 56e-12 - 180e-12, abs=1e-16)
    # a negative offset puts the reference after the fdiv edge
    first = loop.reference_start(fb, 180e-12, -20e-12, 10e-9)
    assert first == pytest.approx(15.95e-9 + 20e-12 - 180e-12, abs=1e-16)
    # the placed edge, delayed by the buffer, gives back the offset as fdiv less ref
    assert fb[1] - (first + 180e-12) == pytest.approx(-20e-12, abs=1e-16)


def test_reference_start_rejects_bad_input():
    fb = np.array([7.95e-9, 15.95e-9])
    with pytest.raises(measure.MeasureError):
        loop.reference_start(fb, 180e-12, 56e-12, 20e-9)
    with pytest.raises(measure.MeasureError):
        loop.reference_start(fb, -5e-12, 56e-12, 1e-9)
    with pytest.raises(measure.MeasureError):
        loop.reference_start(fb, 180e-12, 5e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        loop.reference_start(fb, 180e-12, float("nan"), 1e-9)


def test_cycle_errors_sign_and_slip():
    ref = np.arange(20) * 8e-9 + 1e-9
    errors, slipped = loop.cycle_errors(ref, ref + 40e-12)
    assert errors == pytest.approx(np.full(20, 40e-12))
    assert not slipped
    errors, _ = loop.cycle_errors(ref + 40e-12, ref)
    assert errors == pytest.approx(np.full(20, -40e-12))
    _, slipped = loop.cycle_errors(ref, np.delete(ref, 10))
    assert slipped
    with pytest.raises(measure.MeasureError):
        loop.cycle_errors(ref, np.array([]))


def test_mean_power_known_answer():
    time = np.linspace(0, 100e-9, 1001)
    supply = np.full_like(time, 10e-3)
    assert loop.mean_power(time, supply, 1.8, 10e-9, 90e-9) == pytest.approx(18e-3)
    with pytest.raises(measure.MeasureError):
        loop.mean_power(time, supply, 1.8, 50e-9, 50.01e-9)


def test_solve_vtune_on_a_known_curve():
    points = np.array([0.8, *blocks.TUNE_POINTS])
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


# a bank of 2.0 nH on 640 fF with 16 fF a code step
INDUCTANCE = 2.0e-9
C_FIXED = 640e-15
C_UNIT = 16e-15


def bank(band, inductance=INDUCTANCE, fixed=C_FIXED, unit=C_UNIT):
    return 1.0 / (2 * np.pi * np.sqrt(inductance * (fixed + band * unit)))


def test_band_table_fit_known_answer():
    table = blocks.fit_band_table({band: bank(band) for band in blocks.TABLE_BANDS})
    assert table["inv_f2_per_band"] == pytest.approx(4 * np.pi ** 2 * INDUCTANCE * C_UNIT, rel=1e-9)
    assert table["inv_f2_band0"] == pytest.approx(4 * np.pi ** 2 * INDUCTANCE * C_FIXED, rel=1e-9)
    for band in range(16):
        assert blocks.table_frequency(table, band) == pytest.approx(bank(band), rel=1e-9)
    # twice the unit capacitor gives twice the slope
    double = blocks.fit_band_table({band: bank(band, unit=2 * C_UNIT) for band in blocks.TABLE_BANDS})
    assert double["inv_f2_per_band"] / table["inv_f2_per_band"] == pytest.approx(2.0, rel=1e-9)


def test_band_table_rejects_garbled_runs():
    good = {band: bank(band) for band in blocks.TABLE_BANDS}
    with pytest.raises(measure.MeasureError):
        blocks.fit_band_table({0: good[0], 5: good[5]})
    # frequency rising with the code is a swapped bank
    with pytest.raises(measure.MeasureError):
        blocks.fit_band_table({band: bank(15 - band) for band in blocks.TABLE_BANDS})
    with pytest.raises(measure.MeasureError):
        blocks.fit_band_table({**good, 5: float("nan")})
    with pytest.raises(measure.MeasureError):
        blocks.fit_band_table({**good, 5: -good[5]})
    with pytest.raises(measure.MeasureError):
        blocks.fit_band_table({0: good[0], 5: good[5], 10: good[10], 16: good[15]})
    # one run 3 % off the bank's equation is not a bank
    with pytest.raises(measure.MeasureError):
        blocks.fit_band_table({**good, 5: 1.03 * good[5]})
    with pytest.raises(measure.MeasureError):
        blocks.fit_band_table({0: good[0], 5: "fast", 10: good[10], 15: good[15]})


def test_nearest_band_of_the_fitted_bank():
    table = blocks.fit_band_table({band: bank(band) for band in blocks.TABLE_BANDS})
    for target in (3.40e9, 3.9e9, 4.0e9, 4.07e9, 4.5e9):
        expected = min(range(16), key=lambda b: abs(bank(b) - target))
        assert blocks.nearest_band(table, target) == expected


def test_checked_band_runs_at_most_two_more_and_picks_either_side():
    table = blocks.fit_band_table({band: bank(band) for band in blocks.TABLE_BANDS})
    for target in (bank(7) - 1e6, bank(7) + 1e6, 0.4 * bank(7) + 0.6 * bank(8), 0.6 * bank(7) + 0.4 * bank(8)):
        runs = []

        def frequency_of(band):
            runs.append(band)
            return bank(band)

        measured = {band: bank(band) for band in blocks.TABLE_BANDS}
        band = blocks.checked_band(table, frequency_of, measured, target)
        assert band == min(range(16), key=lambda b: abs(bank(b) - target))
        assert len(runs) <= 2
        assert band in measured


def test_checked_band_corrects_a_fit_that_is_one_band_off():
    # the real bank sits 0.6 of a band step below the fitted one
    table = blocks.fit_band_table({band: bank(band) for band in blocks.TABLE_BANDS})
    target = bank(7)
    shifted = lambda band: bank(band + 0.6)
    measured = {}
    band = blocks.checked_band(table, shifted, measured, target)
    assert band == 6
    assert sorted(measured) == [6, 7]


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


def test_step_boundary_keeps_a_late_edge_before_the_step():
    # a pin edge 0.1 ns before the step reaches the pfd 0.2 ns later, after STEP_TIME
    pwl = loop.reference_pwl(1.8, loop.STEP_TIME - 0.1e-9, 300e-9)
    rises = loop.ideal_rises(pwl)
    boundary = loop.step_boundary(rises)
    assert boundary == pytest.approx(loop.STEP_TIME - 0.1e-9 + 8e-9 + loop.STEP_SIZE - 4e-9, abs=1e-15)
    at_pfd = rises + 0.2e-9
    errors = np.full(rises.size, 10e-12)
    errors[rises >= loop.STEP_TIME] += loop.STEP_SIZE
    sequence = loop.step_sequence(at_pfd, errors, boundary)
    assert sequence[0] == pytest.approx(loop.STEP_SIZE)
    # split at STEP_TIME itself, the unstepped edge would open the sequence
    assert loop.step_sequence(at_pfd, errors)[0] == pytest.approx(0.0, abs=1e-18)
    with pytest.raises(measure.MeasureError):
        loop.step_boundary(rises[rises < loop.STEP_TIME])


def pll_bench():
    import importlib.util
    from fukal.corners import ROOT
    spec = importlib.util.spec_from_file_location("pll_bench", ROOT / "benches" / "pll.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_model_run_takes_the_step_of_the_transistor_run(monkeypatch):
    from model import loop_model
    # a step and step time that no one would write by hand, so a copy of the old values fails
    monkeypatch.setattr(loop, "STEP_SIZE", 250e-12)
    monkeypatch.setattr(loop, "STEP_TIME", 96e-9)
    bench = pll_bench()
    received = {}

    def run_step(params, header, folder, t_stop, **options):
        received.update(options, t_stop=t_stop)
        return "model result"

    monkeypatch.setattr(loop_model, "run_step", run_step)
    assert bench.model_run({}, "header.spice", "run", 494e-9, "netlist.spice") == "model result"
    assert received["step"] == 250e-12
    assert received["t_step"] == 96e-9
    assert received["t_stop"] == 494e-9
    assert received["netlist"] == "netlist.spice"


def test_model_curve_goes_through_the_target_at_the_loop_deck_lock_voltage():
    from fukal.settings import F_TARGET, VMID
    bench = pll_bench()
    coefficients = [4.01e9, 120e6, 10e6, -50e6]
    lock = {"vtune": VMID + 0.2, "coeffs": coefficients}
    moved = bench.loop_deck_curve(lock)
    x = 0.2
    assert moved[0] + moved[1] * x + moved[2] * x * x + moved[3] * x ** 3 == pytest.approx(F_TARGET, abs=1.0)
    # only the constant term moves, so the slope the model sees is the osc runs'
    assert moved[1:] == coefficients[1:]
    assert moved[0] == pytest.approx(4.01e9 - (4.01e9 + 24e6 + 0.4e6 - 0.4e6 - F_TARGET), abs=1.0)


def test_together_keeps_the_order_of_the_calls(monkeypatch):
    import threading
    from fukal.ngspice import together
    monkeypatch.setenv("FUKAL_WORKERS", "3")
    gate = threading.Barrier(3)

    def call(value):
        gate.wait(timeout=10)  # all three must be running at once to pass the barrier
        return value

    assert together([lambda: call(3), lambda: call(1), lambda: call(2)]) == [3, 1, 2]
    assert together([]) == []


def test_together_runs_one_call_at_a_time_by_default(monkeypatch):
    from fukal.ngspice import together
    monkeypatch.delenv("FUKAL_WORKERS", raising=False)
    running, most = [0], [0]

    def call(value):
        running[0] += 1
        most[0] = max(most[0], running[0])
        running[0] -= 1
        return value

    assert together([lambda: call(2), lambda: call(1)]) == [2, 1]
    assert most[0] == 1


def test_together_caps_the_runs_at_the_workers(monkeypatch):
    import threading
    import time
    from fukal.ngspice import together
    monkeypatch.setenv("FUKAL_WORKERS", "2")
    lock = threading.Lock()
    running, most = [0], [0]

    def call(value):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return value

    assert together([lambda v=v: call(v) for v in (5, 4, 3, 2)]) == [5, 4, 3, 2]
    assert most[0] == 2


@pytest.mark.parametrize("text", ["0", "-1", "two", "1.5", ""])
def test_garbled_worker_count_fails(monkeypatch, text):
    from fukal.ngspice import SimulationError, together
    monkeypatch.setenv("FUKAL_WORKERS", text)
    with pytest.raises(SimulationError, match="FUKAL_WORKERS"):
        together([lambda: 1, lambda: 2])


def test_together_raises_what_a_call_raised():
    from fukal.ngspice import SimulationError, together

    def fails():
        raise SimulationError("run 2 failed")

    with pytest.raises(SimulationError, match="run 2 failed"):
        together([lambda: 1, fails, lambda: 3])


def run_bench_loop(monkeypatch, tmp_path, model_tail):
    """The loop bench with every run replaced: the model gives model_tail, the transistors follow it."""
    bench = pll_bench()
    period = 1 / FREF
    model_ref, model_errors = run_edges(model_tail, offset=3e-9)
    received = {}

    def transistor_run(header, netlist, lock, pwl, stop, pump_on, folder, name, vdd):
        received.update(stop=stop, pwl=pwl)
        time = np.linspace(0, stop, 2000)
        return {"time": time, "supply": np.full(time.size, 8e-3)}

    def edges(data, vdd):
        rises = loop.ideal_rises(received["pwl"]) + 0.2e-9
        stepped = rises >= loop.STEP_TIME + 0.2e-9
        errors = np.full(rises.size, -2e-12)
        errors[stepped] += np.asarray(model_tail)[:np.count_nonzero(stepped)]
        return rises, rises + errors

    monkeypatch.setattr(bench, "signoff_paths", lambda: ("header.spice", "cells.spice", tmp_path))
    monkeypatch.setattr(bench.blocks, "corner_vdd", lambda: 1.8)
    monkeypatch.setattr(bench.loop_deck, "block_runs", lambda *args: {
        "lock": {"vtune": 0.8}, "offset": {"offset": -2e-12, "reset": 100e-12}, "seconds": {},
        "pump": {}, "c_vtune": 0.0})
    monkeypatch.setattr(bench.loop_deck, "align", lambda *args: {
        "first": 21e-9, "frequency": 4e9, "frequency_error": 0.0, "vtune_shift": 0.0, "runs": 1,
        "buffer_delay": 0.2e-9, "div_delay": 0.3e-9})
    monkeypatch.setattr(bench, "model_params", lambda *args: {})
    def model_run(params, header, folder, stop, netlist):
        received["model_stop"] = stop
        return {"ref_edges": model_ref, "phase_error": model_errors, "step_index": PRE_COUNT}

    monkeypatch.setattr(bench, "model_run", model_run)
    monkeypatch.setattr(bench.loop_deck, "transistor_run", transistor_run)
    monkeypatch.setattr(bench.loop_deck, "edges", edges)
    bench.loop()
    assert received["model_stop"] == loop.MODEL_STOP
    assert loop.ideal_rises(received["pwl"])[-1] < received["stop"]
    return received["stop"]


def test_bench_model_settling_sets_the_transistor_run(monkeypatch, tmp_path, capsys):
    # the model settles at cycle 14, whose window would end 5 ns after the pin edge of cycle 45 at
    # 458.1 ns, so the run keeps the fixed length; the first stepped pin edge is 93.1 ns
    stop = run_bench_loop(monkeypatch, tmp_path, settling_tail())
    assert stop == loop.SHORTEST_RUN
    assert "locked = 1" in capsys.readouterr().out
    # twice the step settles at cycle 19 and ends the run 5 ns after the pin edge of cycle 50
    longer = run_bench_loop(monkeypatch, tmp_path, settling_tail(scale=2))
    assert longer == pytest.approx(93.1e-9 + 50 * 8e-9 + loop.STOP_MARGIN, abs=1e-15)
    assert "locked = 1" in capsys.readouterr().out


def test_bench_fails_when_the_model_does_not_settle(monkeypatch, tmp_path):
    with pytest.raises(measure.MeasureError, match="did not stay"):
        run_bench_loop(monkeypatch, tmp_path, np.full(200, 30e-12))
