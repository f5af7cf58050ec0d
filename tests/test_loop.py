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


# the loop run's length in reference cycles
COUNT = round(blocks.LOOP_STOP * FREF)


def run_edges(after_step, before=30e-12, offset=1e-9, count=COUNT):
    """Reference edges and phase errors of a run, flat before the step and before + after_step from it."""
    ref = np.arange(count) * 8e-9 + offset
    errors = np.full(count, before)
    stepped = ref >= loop.STEP_TIME
    errors[stepped] += np.asarray(after_step)[:np.count_nonzero(stepped)]
    return ref, errors


def settling_tail(fast=11.25, share=0.15, scale=1.0, cycles=60):
    """A 100 ps step closing on a fast exponential and the filter zero's slow tail of 125 cycles."""
    k = np.arange(cycles)
    return scale * 100e-12 * (-(1 + share) * np.exp(-k / fast) + share * np.exp(-k / 125.0))


def judge_runs(transistor_tail, model_tail):
    ref, errors = run_edges(transistor_tail)
    # the model places its reference 2 ns later, keeps one more cycle and has its own pre-step mean
    model_ref, model_errors = run_edges(model_tail, before=-5e-12, offset=3e-9, count=COUNT + 1)
    return loop.judge(ref, ref + errors, model_ref, model_errors)


SETTLED = np.zeros(60)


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


def test_judge_locked_after_settled_step():
    tail = -100e-12 * np.exp(-np.arange(60) * 8e-9 / 30e-9)
    verdict = judge_runs(tail, tail)
    assert verdict["mean"] == pytest.approx(30e-12)
    assert verdict["spread"] == pytest.approx(0.0, abs=1e-18)
    assert verdict["model_mean"] == pytest.approx(-5e-12)
    assert verdict["transistor"][0] == pytest.approx(-100e-12)
    assert verdict["transistor"].size == 51 and verdict["model"].size == 52
    assert verdict["locked"] == 1
    assert abs(verdict["period_error"]) < 5e-6
    assert not verdict["slipped"]


@pytest.mark.parametrize("fast, share, scale, slope", [
    (11.25, 0.15, 1, 73.96e-6),
    (11.25, 0.15, 2, 147.92e-6),
    (9.0, 0.09, 3, 147.31e-6),
])
def test_judge_locked_on_the_linear_tail(fast, share, scale, slope):
    # the step's tail over the last 32 cycles, with the model on the same tail
    tail = settling_tail(fast, share, scale)
    verdict = judge_runs(tail, tail)
    assert verdict["period_error"] == pytest.approx(slope, rel=1e-3)
    assert verdict["model_period_error"] == pytest.approx(slope, rel=1e-3)
    assert verdict["residual"] == pytest.approx(0.0, abs=1e-9)
    assert verdict["largest"] < loop.LOCK_TOLERANCE
    assert verdict["locked"] == 1


def test_judge_period_error_agrees_with_the_divider_edges():
    ref, errors = run_edges(settling_tail())
    fb = ref + errors
    model_ref, model_errors = run_edges(settling_tail(), offset=3e-9)
    verdict = loop.judge(ref, fb, model_ref, model_errors)
    assert verdict["period_error"] == pytest.approx(np.mean(np.diff(fb[-33:])) * FREF - 1, rel=1e-6)


def test_judge_three_times_the_tail_leaves_the_phase_band():
    # 3 x 74 ppm over 32 cycles is 57 ps of phase, more than a 20 ps band either side can hold
    tail = settling_tail(scale=3)
    verdict = judge_runs(tail, tail)
    assert verdict["residual"] == pytest.approx(0.0, abs=1e-9)
    assert verdict["largest"] == pytest.approx(26.11e-12, rel=1e-3)
    assert verdict["locked"] == 0


@pytest.mark.parametrize("rate", [150e-6, -150e-6])
def test_judge_not_locked_on_a_frequency_offset(rate):
    # fdiv runs 150 ppm off over the last 33 edges while the phase stays within 20 ps of its mean
    ramp = np.zeros(60)
    ramp[18:51] = rate * 8e-9 * (np.arange(33) - 16)
    verdict = judge_runs(ramp, SETTLED)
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
    tail = settling_tail()
    # 74 ppm left over is within 100 ppm, 148 ppm is not
    assert judge_runs(tail, SETTLED)["locked"] == 1
    assert judge_runs(2 * tail, SETTLED)["locked"] == 0
    # the model's tail is taken off the transistor's, not added to it
    verdict = judge_runs(tail, -tail)
    assert verdict["residual"] == pytest.approx(2 * 73.96e-6, rel=1e-3)
    assert verdict["locked"] == 0


def test_judge_not_locked_when_error_stays():
    for level, locked in ((25e-12, 0), (-25e-12, 0), (15e-12, 1), (-15e-12, 1)):
        verdict = judge_runs(np.full(60, level), SETTLED)
        assert verdict["residual"] == pytest.approx(0.0, abs=1e-9)
        assert verdict["locked"] == locked


def test_judge_not_locked_when_the_tail_leaves_the_band():
    # one cycle 21 ps out inside the last 32, then the same cycle out just before them
    late = settling_tail()
    late[40] += 21e-12
    assert judge_runs(late, settling_tail())["locked"] == 0
    early = settling_tail()
    early[17] -= 21e-12
    assert judge_runs(early, settling_tail())["locked"] == 1


def test_judge_not_locked_after_a_slipped_cycle():
    ref, errors = run_edges(SETTLED)
    model_ref, model_errors = run_edges(SETTLED, offset=3e-9)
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
    ref, errors = run_edges(tail)
    model_ref, model_errors = run_edges(tail, offset=3e-9)
    # 33 cycles after the step are enough, 32 are not, on either side
    loop.judge(ref[:44], ref[:44] + errors[:44], model_ref, model_errors)
    loop.judge(ref, ref + errors, model_ref[:44], model_errors[:44])
    with pytest.raises(measure.MeasureError, match="only 32 reference cycles"):
        loop.judge(ref[:43], ref[:43] + errors[:43], model_ref, model_errors)
    with pytest.raises(measure.MeasureError, match="only 32 model cycles"):
        loop.judge(ref, ref + errors, model_ref[:43], model_errors[:43])


def test_judge_rejects_garbled_input():
    tail = settling_tail()
    ref, errors = run_edges(tail)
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
