import itertools

import numpy as np
import pytest

from fukal import blocks
from fukal.corners import ROOT, header
from fukal.measure import MeasureError
from fukal.ngspice import SimulationError
from fukal.tuning import TuningCurve
from model import bench, fit, linear
from model.loop_model import ModelError

GRID = np.logspace(3, 9, 1201)


def series_rc(r1, c1, frequency=GRID):
    return r1 + 1 / (2j * np.pi * frequency * c1)


def type_two(r1, icp=250e-6, kvco=120e6, n=32, c1=80e-12):
    response = linear.filter_response(GRID, series_rc(r1, c1))
    return linear.loop(125e6, n, icp, kvco, 0.0, response)


def natural(icp=250e-6, kvco=120e6, n=32, c1=80e-12):
    return np.sqrt(icp * kvco / (n * c1))


def hand_bandwidth(r1, c1=80e-12):
    omega = natural(c1=c1)
    damping = 0.5 * r1 * c1 * omega
    spread = 1 + 2 * damping ** 2
    return omega / (2 * np.pi) * np.sqrt(spread + np.sqrt(spread ** 2 + 1))


def hand_peaking_db(r1, c1=80e-12):
    # |H|^2 = (1 + a x) / ((1 - x)^2 + a x), a = 4 zeta^2, largest at a x^2 + 2 x = 2
    a = (r1 * c1 * natural(c1=c1)) ** 2
    x = (np.sqrt(1 + 2 * a) - 1) / a
    return 10 * np.log10((1 + a * x) / ((1 - x) ** 2 + a * x))


# bandwidth and peaking of a known loop

@pytest.mark.parametrize("r1", [11.5e3, 3e3])
def test_type_two_loop_matches_closed_form(r1):
    values = type_two(r1)
    assert linear.bandwidth(values) == pytest.approx(hand_bandwidth(r1), rel=0.005)
    assert linear.peaking_db(values) == pytest.approx(hand_peaking_db(r1), abs=0.02)


def test_known_figures_by_hand():
    # zeta 1.57 with the drawn R1: 1.888 MHz and 0.60 dB; zeta 0.41 with 3 kohm: 0.945 MHz and 4.24 dB
    assert hand_bandwidth(11.5e3) == pytest.approx(1.888e6, rel=1e-3)
    assert hand_peaking_db(11.5e3) == pytest.approx(0.60, abs=0.01)
    assert hand_bandwidth(3e3) == pytest.approx(0.945e6, rel=1e-3)
    assert hand_peaking_db(3e3) == pytest.approx(4.24, abs=0.01)


def test_doubled_gain_and_halved_r1_move_the_figures():
    base = linear.bandwidth(type_two(11.5e3))
    assert linear.bandwidth(type_two(11.5e3, icp=500e-6)) > 1.3 * base
    assert linear.bandwidth(type_two(5.75e3)) < 0.75 * base
    assert linear.peaking_db(type_two(5.75e3)) > linear.peaking_db(type_two(11.5e3)) + 0.3


def test_measured_response_agrees_with_drawn_third_order_filter():
    params = {"fref": 125e6, "n": 32, "vmid": 0.8, "coeffs": [4e9, 120e6, 0, 0],
              "icp_up": 250e-6, "icp_dn": 250e-6, "reset_s": 200e-12, "div_delay_s": 300e-12,
              "c_cp_out": 0.25e-12, "c_vtune": 0.35e-12, "vtune0": 0.8}
    drawn = linear.prepare(params)
    impedance = linear.impedance(drawn, 2j * np.pi * GRID)
    measured = linear.loop(125e6, 32, drawn["icp"], drawn["kvco"], drawn["delay"],
                           linear.filter_response(GRID, impedance))
    assert linear.bandwidth(measured) == pytest.approx(linear.bandwidth(drawn), rel=1e-3)
    assert linear.peaking_db(measured) == pytest.approx(linear.peaking_db(drawn), abs=0.005)


def test_delay_raises_peaking():
    slow = linear.loop(125e6, 32, 250e-6, 120e6, 20e-9, type_two(3e3)["response"])
    assert linear.peaking_db(slow) > linear.peaking_db(type_two(3e3)) + 0.5


# worst case over the lock points

@pytest.mark.parametrize("values, worst", [
    ([2.0e6, 3.2e6], 3.2e6),
    ([3.2e6, 2.0e6], 3.2e6),
    ([1.7e6, 2.9e6], 1.7e6),
    ([2.9e6, 1.7e6], 1.7e6),
])
def test_farthest_bandwidth_in_both_orders(values, worst):
    assert linear.farthest(values, 2.5e6) == worst


@pytest.mark.parametrize("order", [1, -1])
def test_bench_picks_worst_of_cases(order):
    cases = [{"bandwidth": 2.4e6, "peaking": 1.1}, {"bandwidth": 2.9e6, "peaking": 0.7},
             {"bandwidth": 2.2e6, "peaking": 0.9}][::order]
    assert bench.worst(cases) == (2.9e6, 1.1)


def test_worst_rejects_empty_and_garbled():
    with pytest.raises(ModelError):
        bench.worst([])
    with pytest.raises(ModelError):
        bench.worst([{"bandwidth": float("nan"), "peaking": 1.0}])


# Kvco's spread over the lock points

@pytest.mark.parametrize("order", [1, -1])
def test_kvco_spread_in_both_orders(order):
    cases = [{"kvco": 82e6}, {"kvco": 120e6}, {"kvco": 154e6}][::order]
    gains = bench.kvco_spread(cases)
    assert gains["min"] == 82e6
    assert gains["max"] == 154e6
    assert gains["spread"] == pytest.approx(0.5325, abs=1e-4)


def test_kvco_spread_of_one_case_is_one():
    assert bench.kvco_spread([{"kvco": 120e6}])["spread"] == 1.0


@pytest.mark.parametrize("cases", [[], [{"kvco": float("nan")}], [{"kvco": -120e6}, {"kvco": 100e6}],
                                   [{"kvco": 0.0}], [{"bandwidth": 2.5e6}], [{"kvco": "fast"}], None])
def test_kvco_spread_rejects_garbled(cases):
    with pytest.raises(ModelError):
        bench.kvco_spread(cases)


# garbled input

@pytest.mark.parametrize("frequency, impedance", [
    (GRID[:10], series_rc(11.5e3, 80e-12, GRID[:10])),
    (GRID, np.where(GRID > 1e6, np.nan, series_rc(11.5e3, 80e-12))),
    (GRID[::-1], series_rc(11.5e3, 80e-12)),
    (GRID, series_rc(11.5e3, 80e-12)[:-1]),
    (GRID, np.zeros(GRID.size)),
])
def test_garbled_response_fails(frequency, impedance):
    with pytest.raises(ModelError):
        linear.filter_response(frequency, impedance)


@pytest.mark.parametrize("change", [{"kvco": -120e6}, {"icp": 0.0}, {"n": float("nan")},
                                    {"delay": "2n"}])
def test_garbled_loop_values_fail(change):
    values = dict(type_two(11.5e3), **change)
    with pytest.raises(ModelError):
        linear.bandwidth(values)


def test_loop_outside_measured_response_fails():
    narrow = np.logspace(4, 9, 500)
    values = linear.loop(125e6, 32, 250e-6, 120e6, 0.0,
                         linear.filter_response(narrow, series_rc(11.5e3, 80e-12, narrow)))
    with pytest.raises(ModelError):
        linear.bandwidth(values)


# tuning gain

def test_tuning_gain_scales_with_frequency_cubed():
    flat = [4e9, 120e6, 0.0, 0.0]
    assert fit.tuning_gain(flat, 0.8, 4e9) == pytest.approx(120e6)
    assert fit.tuning_gain(flat, 0.8, 3.875e9) == pytest.approx(120e6 * 0.9091, rel=1e-4)
    # at 1.25 V the band sits at 4.054 GHz with a slope of 120 + 2 x 10 x 0.45 MHz/V
    curved = [4e9, 120e6, 10e6, 0.0]
    slope = 129e6 * (4e9 / (4e9 + 0.45 * 120e6 + 0.45 ** 2 * 10e6)) ** 3
    assert fit.tuning_gain(curved, 1.25, 4e9) == pytest.approx(slope, rel=1e-9)


@pytest.mark.parametrize("coeffs", [[4e9, -120e6, 0, 0], [4e9, 120e6], "4e9", [0, 120e6, 0, 0]])
def test_tuning_gain_rejects_bad_cubic(coeffs):
    with pytest.raises(ModelError):
        fit.tuning_gain(coeffs, 0.8, 4e9)


# detector and divider measures

def pulses(time, starts, width, vdd=1.8, edge=20e-12):
    wave = np.zeros_like(time)
    for start in starts:
        wave += np.clip((time - start) / edge + 0.5, 0, 1) - np.clip((time - start - width) / edge + 0.5, 0, 1)
    return vdd * wave


def test_detector_figures_known_delays():
    time = np.arange(0, 26e-9, 1e-12)
    inputs = [2e-9, 10e-9, 18e-9]
    data = {"time": time, "ref": pulses(time, inputs, 4e-9), "fb": pulses(time, inputs, 4e-9),
            "up": pulses(time, [t + 80e-12 for t in inputs], 200e-12),
            "dn": pulses(time, [t + 100e-12 for t in inputs], 180e-12)}
    figures = fit.detector_figures(data, 1.8)
    assert figures["delay"] == pytest.approx(90e-12, abs=1e-12)
    assert figures["reset"] == pytest.approx(190e-12, abs=1e-12)


def test_detector_figures_fail_without_pulses():
    time = np.arange(0, 26e-9, 1e-12)
    inputs = [2e-9, 10e-9, 18e-9]
    data = {"time": time, "ref": pulses(time, inputs, 4e-9), "fb": pulses(time, inputs, 4e-9),
            "up": pulses(time, [t + 80e-12 for t in inputs], 200e-12), "dn": np.zeros_like(time)}
    with pytest.raises(MeasureError):
        fit.detector_figures(data, 1.8)


def test_edge_delay_takes_last_fast_edge():
    fast = np.arange(40) * 250e-12
    assert fit.edge_delay(fast, [2.1e-9, 6.1e-9]) == pytest.approx(100e-12)
    with pytest.raises(MeasureError):
        fit.edge_delay(fast + 5e-9, [1e-9])


# lock from reset

def start_result(locked_at, errors=None):
    period = 8e-9
    if errors is None:
        errors = np.concatenate([np.full(100, 3e-9), np.linspace(600e-12, 25e-12, 40),
                                 np.full(200, 5e-12)])
    return {"ref_edges": period * np.arange(len(errors)), "phase_error": errors,
            "locked_at": locked_at}


def test_lock_time_and_window_entry():
    figures = bench.lock_figures(start_result(2.5e-6))
    # edges 100 to 139 ramp from 600 to 25 ps, so 20 ps holds from edge 140
    assert figures["lock"] == pytest.approx(140 * 8e-9)
    assert figures["entry"] == pytest.approx(100 * 8e-9)


def test_negative_errors_count_the_same():
    result = start_result(2.5e-6)
    result["phase_error"] = -result["phase_error"]
    assert bench.lock_figures(result)["lock"] == pytest.approx(140 * 8e-9)


def test_lock_bit_before_window_fails():
    with pytest.raises(bench.BenchError, match="before"):
        bench.lock_figures(start_result(0.5e-6))


def test_lock_bit_taken_from_state_log_when_earlier():
    result = start_result(2.5e-6)
    result["states"] = [(0.3e-6, "BIAS"), (2.2e-6, "LOCKED"), (2.4e-6, "LOCKED")]
    assert bench.lock_figures(result)["locked_at"] == pytest.approx(2.2e-6)
    result["states"] = [(0.5e-6, "LOCKED")]
    with pytest.raises(bench.BenchError, match="before"):
        bench.lock_figures(result)
    late = start_result(None)
    late["states"] = [(3e-6, "LOCKED")]
    assert bench.lock_figures(late)["locked_at"] == pytest.approx(3e-6)


def test_lock_bit_never_asserted_fails():
    with pytest.raises(bench.BenchError, match="never asserted"):
        bench.lock_figures(start_result(None))


def test_cycles_without_feedback_count_as_outside():
    result = start_result(2.5e-6)
    result["phase_error"][120] = np.nan
    result["phase_error"][150] = np.nan
    figures = bench.lock_figures(result)
    assert figures["lock"] == pytest.approx(151 * 8e-9)
    assert figures["entry"] == pytest.approx(151 * 8e-9)


def test_loop_that_never_settles_prints_the_run_length():
    figures = bench.lock_figures(start_result(2.5e-6, errors=np.full(300, 30e-12)))
    assert figures["lock"] is None
    assert bench.lock_us(None) == pytest.approx(bench.START_STOP * 1e6)
    assert bench.lock_us(140 * 8e-9) == pytest.approx(1.12)


def test_run_length_fails_the_lock_row():
    # the specification's lock time is at most 20 us, so a loop that never
    # locks in the run must print more than that
    assert bench.lock_us(None) > 20


@pytest.mark.parametrize("result", [
    {},
    {"ref_edges": [0, 8e-9], "phase_error": [0.0], "locked_at": 1e-6},
    dict(start_result(2.5e-6), phase_error=np.full(340, np.nan)),
    dict(start_result(2.5e-6), ref_edges=np.full(340, np.nan)),
    "garbled",
])
def test_garbled_start_up_result_fails(result):
    with pytest.raises(bench.BenchError):
        bench.lock_figures(result)


def test_missing_start_up_model_fails_the_bench(monkeypatch):
    import sys
    import model
    monkeypatch.setitem(sys.modules, "model.startup", None)
    monkeypatch.delattr(model, "startup", raising=False)
    with pytest.raises(bench.BenchError, match="not built"):
        bench.start_up({}, "header", "netlist", "folder", 1)


# the lf cell's own response in ngspice

@pytest.fixture(scope="module")
def header_tt(tmp_path_factory):
    path = tmp_path_factory.mktemp("bench") / "header.spice"
    path.write_text(header("tt"))
    return path


def lf_loop(header_path, netlist, folder):
    frequency, impedance = fit.filter_response(header_path, netlist, folder, 0.8, 0.2e-12, 0.35e-12)
    return linear.loop(125e6, 32, 250e-6, 120e6, 0.5e-9, linear.filter_response(frequency, impedance))


def test_lf_response_follows_drawn_values_and_r1(header_tt, tmp_path):
    drawn = lf_loop(header_tt, ROOT / "spice" / "lf.spice", tmp_path)
    frequency = np.logspace(4, 8, 50)
    values = dict(linear.FILTER, fref=125e6, n=32, icp=1.0, kvco=1.0, delay=0.0)
    values["c2"] += 0.2e-12
    values["c3"] += 0.35e-12
    by_hand = linear.impedance(values, 2j * np.pi * frequency)
    measured = linear.impedance(drawn, 2j * np.pi * frequency)
    assert np.abs(measured / by_hand) == pytest.approx(np.ones(frequency.size), rel=0.03)

    text = (ROOT / "spice" / "lf.spice").read_text().replace("w=1 l=38.45", "w=1 l=18.65")
    halved = tmp_path / "halved_r1.spice"
    halved.write_text(text)
    low = lf_loop(header_tt, halved, tmp_path)
    assert linear.bandwidth(low) < 0.8 * linear.bandwidth(drawn)
    assert linear.peaking_db(low) > linear.peaking_db(drawn) + 0.5


def test_lf_response_fails_without_the_cell(header_tt, tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")
    with pytest.raises(SimulationError):
        fit.filter_response(header_tt, empty, tmp_path, 0.8, 0.2e-12, 0.35e-12)


# lock points that the band search can give

def rounded(error):
    """Counts that a window can read for a real count error: rounded down or up."""
    return {float(np.floor(error)), float(np.ceil(error))}


def kept_bands(errors):
    """Every band that the sequencer's search can keep, over every rounding of its counts.

    errors[k] is band k's real count error over 256 reference cycles (a higher
    code runs slower). The binary search keeps a trial bit when its 128-cycle
    count error is zero or more, then the chosen band and its neighbours are
    counted over 256 cycles in that order, and a later band replaces the
    best only with a strictly smaller error.
    """
    codes = {0}
    for bit in (3, 2, 1, 0):
        following = set()
        for code in codes:
            trial = code | (1 << bit)
            for count in rounded(errors[trial] / 2):
                following.add(trial if count >= 0 else code)
        codes = following
    kept = set()
    for code in codes:
        order = [code] + [band for band in (code - 1, code + 1) if 0 <= band <= 15]
        for counts in itertools.product(*(sorted(rounded(errors[band])) for band in order)):
            best = min(range(len(order)), key=lambda k: (abs(counts[k]), k))
            kept.add(order[best])
    return kept


def worst_kept_error(spacing_counts, positions=400):
    """Largest real error of a kept band over target positions between bands 5 and 7."""
    worst = 0.0
    for position in np.linspace(5.0, 7.0, positions):
        errors = (position - np.arange(16)) * spacing_counts
        worst = max(worst, max(abs(errors[band]) for band in kept_bands(errors)))
    return worst


@pytest.mark.parametrize("spacing_counts", [2.6, 3.3, 4.0, 4.3])
def test_search_keeps_band_within_bound(spacing_counts):
    # the bound holds for every rounding and is reached within half a count
    bound = bench.search_error(spacing_counts * 15.625e6, 15.625e6) / 15.625e6
    worst = worst_kept_error(spacing_counts)
    assert worst <= bound
    assert worst > bound - 0.5


def test_search_error_known_answer():
    assert bench.search_error(58e6, 15.625e6) == pytest.approx(44.625e6)
    assert bench.count_hz(32) == pytest.approx(15.625e6)
    assert bench.count_hz(31) == pytest.approx(15.136719e6, rel=1e-6)


@pytest.mark.parametrize("spacing, count", [(30e6, 15.625e6), (float("nan"), 15.625e6), (58e6, 0.0),
                                            ("58e6", None)])
def test_search_error_rejects_unusable_input(spacing, count):
    with pytest.raises(ModelError):
        bench.search_error(spacing, count)


def ideal_bank(step, first=4.4e9, bands=(0, 5, 10, 15), curve=0.0):
    """Band frequencies of a bank whose 1/f^2 grows by step a code, plus curve times code squared."""
    return {band: float((first ** -2 + step * band + curve * band ** 2) ** -0.5) for band in bands}


def test_largest_spacing_of_an_ideal_bank():
    # 1.45% of 4 GHz: the pair with its lower band at the target is 58.5 MHz apart
    step = 4e9 ** -2 * (1.0145 ** 2 - 1) / 1.0145 ** 2
    spacing = bench.largest_spacing(ideal_bank(step), 4e9)
    assert spacing == pytest.approx(58.0e6, rel=1e-3)
    assert bench.largest_spacing(dict(reversed(list(ideal_bank(step).items()))), 4e9) == pytest.approx(spacing)


@pytest.mark.parametrize("sign", [1, -1])
def test_largest_spacing_takes_the_wider_side(sign):
    # 1/f^2 = a + s k + q k^2 with the target on code 6, so the slope is s + 2 q k and the
    # wider side is code 7 when the step grows (+14%) and code 5 when it shrinks (-10%)
    step, curve = 4e9 ** -2 * 0.0288, sign * 0.01 * 4e9 ** -2 * 0.0288
    first = 4e9 ** -2 - 6 * step - 36 * curve
    table = {band: (first + step * band + curve * band ** 2) ** -0.5 for band in (0, 3, 5, 10, 15)}
    wider = step + 2 * curve * (7 if sign > 0 else 5)
    expected = (4e9 ** -2 - wider) ** -0.5 - 4e9
    assert bench.largest_spacing(table, 4e9) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(58.8e6 * (1.14 if sign > 0 else 0.90), rel=0.01)


@pytest.mark.parametrize("table, target", [
    ({0: 4.4e9, 5: 4.1e9}, 4e9),
    ({0: 4.4e9, 5: 4.1e9, 10: 3.8e9, 15: 3.5e9}, 3e9),
    ({0: 3.5e9, 5: 3.8e9, 10: 4.1e9, 15: 4.4e9}, 4e9),
    ({0: 4.4e9, 5: "fast", 10: 3.8e9}, 4e9),
    ({0: 4.4e9, 5: 0.0, 10: 3.8e9, 15: 3.5e9}, 4e9),
    ("garbled", 4e9),
])
def test_largest_spacing_rejects_unusable_tables(table, target):
    with pytest.raises(ModelError):
        bench.largest_spacing(table, target)


def sampled(coeffs):
    """The tuning curve through the bench's runs of a known cubic, which the spline gives back exactly."""
    points = np.array([0.8, *blocks.CURVE_POINTS])
    offset = points - 0.8
    c0, c1, c2, c3 = coeffs
    return TuningCurve(points, c0 + offset * (c1 + offset * (c2 + offset * c3)))


LINEAR = sampled([4.02e9, 120e6, 0.0, 0.0])


def test_lock_span_known_answer():
    # a band 36 MHz fast locks where this band's 1/f^2 has risen by 4.0^-2 - 4.036^-2 GHz^-2,
    # at 3.98442 GHz, 35.58 MHz below its own 4.02 GHz; a band 36 MHz slow at 4.05756 GHz
    low, high = bench.lock_span(LINEAR, 0.8, 4e9, 36e6)
    assert low == pytest.approx(0.8 - 0.2965 - 0.08, abs=2e-4)
    assert high == pytest.approx(0.8 + 0.3130 + 0.08, abs=2e-4)
    # no drift, and a centre moved up by the bias block to a band 4.8 MHz faster
    low, high = bench.lock_span(LINEAR, 0.84, 4e9, 36e6, drift=0.0)
    assert low == pytest.approx(0.84 - 0.2975, abs=2e-4)
    assert high == pytest.approx(0.84 + 0.3141, abs=2e-4)


def test_lock_span_clips_to_the_window():
    low, high = bench.lock_span(LINEAR, 0.8, 4e9, 60e6)
    assert (low, high) == (0.35, 1.30)


def test_lock_span_follows_a_falling_gain_at_the_top():
    # Kvco falls towards 1.30 V, so the top end lies further from vmid than the bottom
    falling = sampled([4.02e9, 120e6, -40e6, 0.0])
    low, high = bench.lock_span(falling, 0.8, 4e9, 36e6, drift=0.0)
    assert 0.8 - low < high - 0.8
    flipped = sampled([4.02e9, 120e6, 40e6, 0.0])
    low, high = bench.lock_span(flipped, 0.8, 4e9, 36e6, drift=0.0)
    assert 0.8 - low > high - 0.8


@pytest.mark.parametrize("coeffs, centre, error", [
    ([4.02e9, -120e6, 0.0, 0.0], 0.8, 36e6),
    ([4.02e9, 120e6, -400e6, 0.0], 0.8, 36e6),
    ([4.02e9, 120e6, 0.0, 0.0], 1.5, 36e6),
    ([4.02e9, 120e6, 0.0, 0.0], 0.8, -36e6),
])
def test_lock_span_rejects_unusable_input(coeffs, centre, error):
    with pytest.raises(ModelError):
        bench.lock_span(sampled(coeffs), centre, 4e9, error)


def test_judged_points_add_the_gain_peak():
    # Kvco at a fixed frequency goes as f'/f^3, which peaks where f f'' = 3 f'^2, near 0.615 V
    peaked = sampled([4.02e9, 120e6, -50e6, -100e6])
    points = bench.judged_points(peaked, 0.4, 0.8, 1.2)
    assert points[0] == 0.4 and points[-1] == 1.2 and 0.8 in points
    assert len(points) == 4
    assert points[1] == pytest.approx(0.615, abs=0.005)
    assert bench.judged_points(LINEAR, 0.4, 0.8, 1.2)[1] == 0.8
    with pytest.raises(ModelError):
        bench.judged_points(LINEAR, 0.9, 0.8, 1.2)


# the passive corners swapped

def test_swapped_passives_give_the_crossings():
    for corner, crossing in (("ss", "ss_passives_low"), ("ff", "ff_passives_high")):
        swapped = bench.swap_passives(header(corner)).splitlines()[1:]
        assert swapped == header(crossing).splitlines()[1:]
    back = bench.swap_passives(bench.swap_passives(header("ss")))
    assert back == header("ss")


@pytest.mark.parametrize("change", [
    lambda text: text,
    lambda text: text.replace("parameters_cap_nom.spice", "parameters_cap_high.spice"),
    lambda text: "\n".join(line for line in text.splitlines() if "__lin" not in line),
    lambda text: text.replace(".include", "* .include"),
])
def test_swap_fails_on_nominal_or_missing_lines(change):
    text = change(header("tt"))
    with pytest.raises(bench.BenchError):
        bench.swap_passives(text)


def test_swap_fails_on_a_doubled_line():
    text = header("ss")
    line = next(line for line in text.splitlines() if "parameters_res_" in line)
    with pytest.raises(bench.BenchError, match="2 lines"):
        bench.swap_passives(text + line + "\n")


# vmid of the bias block in ngspice

def test_bias_vmid_is_four_ninths_of_the_supply(header_tt, tmp_path):
    from fukal import blocks
    assert blocks.bias_vmid(header_tt, ROOT / "spice" / "bias.spice", tmp_path, 1.8) == pytest.approx(0.8, abs=0.01)
    assert blocks.bias_vmid(header_tt, ROOT / "spice" / "bias.spice", tmp_path, 1.71) == pytest.approx(0.76, abs=0.01)


def test_bias_vmid_fails_without_the_cell(header_tt, tmp_path):
    from fukal import blocks
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")
    with pytest.raises(SimulationError):
        blocks.bias_vmid(header_tt, empty, tmp_path, 1.8)


def test_settled_vtune_inside_the_span():
    span = {"low": 0.38, "high": 1.17}
    assert bench.settled_vtune({"vtune": {"value": [0.8, 0.95, 0.924]}}, span) == pytest.approx(0.924)
    with pytest.raises(bench.BenchError, match="outside"):
        bench.settled_vtune({"vtune": {"value": [0.8, 1.2]}}, span)
    with pytest.raises(bench.BenchError, match="outside"):
        bench.settled_vtune({"vtune": {"value": [0.8, 0.35]}}, span)


@pytest.mark.parametrize("result", [{}, {"vtune": {"value": []}}, {"vtune": {"value": [float("nan")]}},
                                    {"vtune": "garbled"}])
def test_settled_vtune_garbled_fails(result):
    with pytest.raises(bench.BenchError):
        bench.settled_vtune(result, {"low": 0.38, "high": 1.17})
