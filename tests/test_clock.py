from pathlib import Path

import numpy as np
import pytest

from fukal import measure, oscillator
from fukal.ngspice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
PERIOD = 250e-12


def clock(duty, low=0.02, high=1.78, edge=20e-12, cycles=24, step=1e-12):
    time = np.arange(0, cycles * PERIOD, step)
    phase = np.mod(time, PERIOD)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * PERIOD) / edge, 0, 1)
    return time, low + (high - low) * (rise - fall)


# duty cycle and levels

def test_duty_known_answer_and_edges_not_swapped():
    time, value = clock(0.4)
    found = oscillator.clock_cycles(time, value, VDD)
    assert found["duty_pct"] == pytest.approx(40.0, abs=0.05)
    assert found["low_v"] == pytest.approx(0.02, abs=1e-6)
    assert found["high_v"] == pytest.approx(1.78, abs=1e-6)


def test_duty_above_half():
    time, value = clock(0.55)
    assert oscillator.clock_cycles(time, value, VDD)["duty_pct"] == pytest.approx(55.0, abs=0.05)


def test_one_short_cycle_sets_the_levels():
    time, value = clock(0.5)
    late = (time > 10 * PERIOD) & (time < 11 * PERIOD)
    value = np.where(late, np.minimum(value, 1.5), value)
    # a cycle runs from one rise through vdd/2 to the next, 10 ps after each period's start
    value = np.where((time > 15 * PERIOD) & (time < 16.04 * PERIOD), np.maximum(value, 0.3), value)
    found = oscillator.clock_cycles(time, value, VDD)
    assert found["high_v"] == pytest.approx(1.5, abs=1e-6)
    assert found["low_v"] == pytest.approx(0.3, abs=1e-6)


def test_start_drops_the_early_cycles():
    time, value = clock(0.5)
    value = np.where(time < 4 * PERIOD, 0.5 * value, value)
    assert oscillator.clock_cycles(time, value, VDD, start=5 * PERIOD)["high_v"] == pytest.approx(1.78)


def test_mean_follows_the_duty():
    time, value = clock(0.4, low=0.0, high=VDD)
    assert oscillator.clock_cycles(time, value, VDD)["mean_v"] == pytest.approx(0.4 * VDD, abs=2e-3)


def test_stuck_clock_fails():
    time = np.linspace(0, 6e-9, 3000)
    with pytest.raises(measure.MeasureError):
        oscillator.clock_cycles(time, np.full_like(time, 1.7), VDD)


def test_garbled_clock_fails():
    time, value = clock(0.5)
    value[100] = np.nan
    with pytest.raises(measure.MeasureError):
        oscillator.clock_cycles(time, value, VDD)
    with pytest.raises(measure.MeasureError):
        oscillator.clock_cycles(time, value[:-3], VDD)
    with pytest.raises(measure.MeasureError):
        oscillator.clock_cycles(*clock(0.5), 0.0)


# worst over points

def test_worst_in_both_orders():
    a = {"duty_pct": 46.0, "low_v": 0.05, "high_v": 1.70}
    b = {"duty_pct": 53.0, "low_v": 0.02, "high_v": 1.76}
    for points in ([a, b], [b, a]):
        worst = oscillator.clock_worst(points)
        assert worst == {"duty_min_pct": 46.0, "duty_max_pct": 53.0, "low_v_max": 0.05, "high_v_min": 1.70}


def test_worst_of_nothing_or_a_missing_figure_fails():
    with pytest.raises(measure.MeasureError):
        oscillator.clock_worst([])
    with pytest.raises(measure.MeasureError):
        oscillator.clock_worst([{"duty_pct": 50.0, "low_v": 0.0}])
    with pytest.raises(measure.MeasureError):
        oscillator.clock_worst([{"duty_pct": np.nan, "low_v": 0.0, "high_v": 1.8}])


# held runs

def test_trim_runs_known_answer():
    found = oscillator.read_trim_runs(CASES / "clock_trim.dat", 2, VDD, start=4e-9)
    assert found[0]["clock"]["duty_pct"] == pytest.approx(40.0, abs=0.05)
    assert found[0]["error_v"] < 0
    assert found[1]["clock"] is None
    assert found[1]["error_v"] == pytest.approx(1.75 - 0.9)


def test_trim_runs_missing_or_garbled_fail():
    with pytest.raises((SimulationError, measure.MeasureError)):
        oscillator.read_trim_runs(CASES / "no_such_clock.dat", 2, VDD)
    with pytest.raises((SimulationError, measure.MeasureError)):
        oscillator.read_trim_runs(CASES / "clock_trim_garbled.dat", 2, VDD)
    with pytest.raises((SimulationError, measure.MeasureError)):
        oscillator.read_trim_runs(CASES / "clock_trim.dat", 3, VDD)


def steep(zero, width=0.01):
    """A loop error like the one at ss_cold: a narrow window between two stuck plateaus."""
    calls = []

    def evaluate(trims):
        calls.append(list(trims))
        found = []
        for trim in trims:
            error = 0.85 * np.tanh((trim - zero) / width)
            duty = 50 + 50 * np.tanh((trim - zero) / width)
            found.append({"error_v": error,
                          "clock": None if abs(error) > 0.8 else {"duty_pct": duty, "low_v": 0.0,
                                                                  "high_v": 1.7}})
        return found
    return evaluate, calls


def test_settle_trim_finds_a_narrow_window():
    evaluate, calls = steep(1.2183)
    settled = oscillator.settle_trim(evaluate, VDD)
    assert settled["trim"] == pytest.approx(1.2183, abs=0.002)
    assert abs(settled["error_v"]) <= oscillator.TRIM_TOLERANCE * VDD
    assert len(calls) <= oscillator.TRIM_ROUNDS + oscillator.TRIM_STEPS


def test_settle_trim_without_a_sign_change_fails():
    evaluate, _ = steep(2.5)
    with pytest.raises(measure.MeasureError):
        oscillator.settle_trim(evaluate, VDD)


def test_settle_trim_falling_error_fails():
    def evaluate(trims):
        return [{"error_v": 1.0 - trim, "clock": {"duty_pct": 50, "low_v": 0, "high_v": 1.8}} for trim in trims]
    with pytest.raises(measure.MeasureError):
        oscillator.settle_trim(evaluate, VDD)


# tank replay

def test_harmonics_known_answer():
    frequency = 4.1e9
    time = np.arange(0, 4e-9, 4e-12)
    value = 0.9 + 0.4 * np.sin(2 * np.pi * frequency * time + 0.3) + 0.05 * np.sin(4 * np.pi * frequency * time + 1.0)
    mean, series = oscillator.harmonics(time, value, frequency)
    assert mean == pytest.approx(0.9, abs=1e-4)
    assert series[0][0] == pytest.approx(0.4, abs=1e-4)
    assert series[0][1] == pytest.approx(np.degrees(0.3), abs=0.05)
    assert series[1][0] == pytest.approx(0.05, abs=1e-4)
    assert series[2][0] == pytest.approx(0.0, abs=1e-4)


def test_harmonics_of_too_short_a_wave_fails():
    time = np.arange(0, 0.5e-9, 4e-12)
    with pytest.raises(measure.MeasureError):
        oscillator.harmonics(time, np.sin(2 * np.pi * 4e9 * time), 4e9)


def test_trim_deck_holds_every_copy():
    text = oscillator.trim_deck("h.spice", "n.spice", VDD, 0.9, [(0.4, 10.0), (0.02, 5.0)], 4e9, [0.5, 1.2])
    assert "Vh1 tank h1 sin(0.900000 0.400000 4.00000000e+09 0 0 10.0000)" in text
    assert "Vh2 h1 0 sin(0.000000 0.020000 8.00000000e+09 0 0 5.0000)" in text
    assert "Vtrim0 x0.trim 0 0.500000" in text and "Vtrim1 x1.trim 0 1.200000" in text
    assert "set num_threads=1" in text


def test_clock_band_picks_the_widest_margin():
    low = [4.3e9, 3.95e9, 3.8e9, 3.6e9]
    high = [4.6e9, 4.25e9, 4.03e9, 3.9e9]
    assert oscillator.clock_band(low, high, 4.0e9) == 1
    assert oscillator.clock_band(list(reversed(low)), list(reversed(high)), 4.0e9) == 2
    with pytest.raises(measure.MeasureError):
        oscillator.clock_band(low, high, 5e9)
