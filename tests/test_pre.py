import importlib.util

import numpy as np
import pytest

from fukal.corners import ROOT
from fukal.measure import MeasureError
from fukal.ngspice import SimulationError, read_wrdata
from fukal.settings import MAX_STEP

PERIOD = 250e-12
VDD = 1.8
RAMP = 20e-12
SAMPLE = 1e-12
DELAY = 150e-12
START = 1e-9


def load_bench():
    spec = importlib.util.spec_from_file_location("pre_bench", ROOT / "benches" / "pre.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pre = load_bench()
STOP = pre.stop_time(1 / PERIOD)
TIME = np.arange(0, STOP, SAMPLE)


def waveform(rises, falls, low=0.0, high=VDD):
    """Trapezoid logic waveform from alternating rise and fall times, starting low."""
    value = np.full_like(TIME, low)
    for edge in rises:
        value += (high - low) * np.clip((TIME - edge) / RAMP, 0, 1)
    for edge in falls:
        value -= (high - low) * np.clip((TIME - edge) / RAMP, 0, 1)
    return value


def clock_edges():
    rises = np.arange(0, STOP - PERIOD, PERIOD)
    return rises, rises + PERIOD / 2


def out_edges(divide):
    """Out rises DELAY after every divide-th clock edge and stays high for divide - 1 cycles."""
    rises = np.arange(0, STOP - divide * PERIOD, divide * PERIOD) + DELAY
    return rises, rises + (divide - 1) * PERIOD


CLOCK = waveform(*clock_edges())


def test_exact_division_passes():
    for divide in (2, 3):
        assert pre.division_fault(TIME, CLOCK, waveform(*out_edges(divide)), VDD, divide, START) is None


def test_swapped_mode_fails():
    assert pre.division_fault(TIME, CLOCK, waveform(*out_edges(3)), VDD, 2, START) is not None
    assert pre.division_fault(TIME, CLOCK, waveform(*out_edges(2)), VDD, 3, START) is not None


def test_counts_catch_a_factor_of_two():
    rises, _ = clock_edges()
    out_rises, out_falls = out_edges(2)
    counts = pre.period_counts(rises, out_rises)
    assert set(counts) == {2}
    assert set(pre.period_counts(rises[::2], out_rises)) == {1}
    assert set(pre.period_counts(rises, out_rises[::2])) == {4}
    assert pre.division_fault(TIME, CLOCK, waveform(out_rises[::2], out_falls[::2]), VDD, 2, START) is not None


def test_missed_out_edge_fails():
    for divide in (2, 3):
        rises, falls = out_edges(divide)
        keep = np.arange(rises.size) != 10
        fault = pre.division_fault(TIME, CLOCK, waveform(rises[keep], falls[keep]), VDD, divide, START)
        assert fault is not None and str(2 * divide) in fault


def test_extra_out_edge_fails():
    for divide in (2, 3):
        rises, falls = out_edges(divide)
        # a full-swing pulse halfway through one low phase
        extra = rises[10] + (divide - 0.5) * PERIOD
        out = waveform(np.sort(np.append(rises, extra)), np.sort(np.append(falls, extra + 60e-12)))
        assert pre.division_fault(TIME, CLOCK, out, VDD, divide, START) is not None


def test_missed_clock_edge_fails():
    rises, falls = clock_edges()
    keep = np.arange(rises.size) != 20
    clock = waveform(rises[keep], falls[keep])
    assert pre.division_fault(TIME, clock, waveform(*out_edges(2)), VDD, 2, START) is not None


def test_runt_clock_pulse_fails():
    rises, falls = clock_edges()
    runt = waveform(rises[20:21], falls[20:21], high=1.1)
    keep = np.arange(rises.size) != 20
    clock = waveform(rises[keep], falls[keep]) + runt
    fault = pre.division_fault(TIME, clock, waveform(*out_edges(2)), VDD, 2, START)
    assert fault is not None and fault.startswith("clk")


def test_partial_swing_fails():
    out = waveform(*out_edges(2), low=0.5, high=1.3)
    fault = pre.division_fault(TIME, CLOCK, out, VDD, 2, START)
    assert fault is not None and fault.startswith("out")
    assert pre.division_fault(TIME, CLOCK * 0.5 + 0.45, waveform(*out_edges(2)), VDD, 2, START) is not None


def test_stopped_out_fails():
    rises, falls = out_edges(3)
    assert pre.division_fault(TIME, CLOCK, waveform(rises[:6], falls[:6]), VDD, 3, START) is not None
    assert pre.division_fault(TIME, CLOCK, np.zeros_like(TIME), VDD, 3, START) is not None


def test_too_few_periods_fail():
    rises, falls = out_edges(3)
    assert pre.division_fault(TIME, CLOCK, waveform(*out_edges(3)), VDD, 3, START, periods=10) is None
    assert pre.division_fault(TIME, CLOCK, waveform(*out_edges(3)), VDD, 3, START, periods=40) is not None


def test_edges_before_the_settling_time_are_ignored():
    rises, falls = out_edges(2)
    out = waveform(np.sort(np.append(rises, 0.45e-9)), np.sort(np.append(falls, 0.5e-9)))
    assert pre.division_fault(TIME, CLOCK, out, VDD, 2, START) is None
    assert pre.division_fault(TIME, CLOCK, out, VDD, 2, 0.0) is not None


def test_garbled_waveforms_raise():
    out = waveform(*out_edges(2))
    with pytest.raises(MeasureError):
        pre.division_fault(np.array([]), np.array([]), np.array([]), VDD, 2, START)
    broken = CLOCK.copy()
    broken[5000] = np.nan
    with pytest.raises(MeasureError):
        pre.division_fault(TIME, broken, out, VDD, 2, START)
    with pytest.raises(MeasureError):
        pre.division_fault(TIME, CLOCK[:-1], out, VDD, 2, START)
    with pytest.raises(MeasureError):
        pre.division_fault(TIME, CLOCK, out, float("nan"), 2, START)
    with pytest.raises(MeasureError):
        pre.division_fault(TIME, CLOCK, out, VDD, 2, STOP)
    with pytest.raises(MeasureError):
        pre.period_counts([0.0, 1.0], [0.5])


def test_clock_to_out_takes_the_launching_rising_edge():
    clock_rises, clock_falls = clock_edges()
    for divide in (2, 3):
        out_rises, out_falls = out_edges(divide)
        out_rises = out_rises[out_rises > 1e-9]
        assert pre.clock_to_out(clock_rises, out_rises) == pytest.approx(DELAY, abs=1e-15)
        assert pre.clock_to_out(clock_falls, out_rises) == pytest.approx(DELAY - PERIOD / 2, abs=1e-15)
    with pytest.raises(MeasureError):
        pre.clock_to_out(clock_rises, [-1e-9])


def test_clock_to_out_from_sampled_edges():
    clock = pre.logic_edges(TIME, CLOCK, VDD, START)
    out = pre.logic_edges(TIME, waveform(*out_edges(3)), VDD, START)
    assert pre.clock_to_out(clock, out) == pytest.approx(DELAY, abs=0.5e-12)


def test_average_of_a_pulsed_current():
    # 300 uA for one third of each 750 ps period, sampled on an uneven time axis
    edges = np.arange(0, 30) * 750e-12
    knots = np.sort(np.concatenate([edges, edges + 1e-15, edges + 250e-12, edges + 250e-12 + 1e-15]))
    levels = np.tile([0.0, -300e-6, -300e-6, 0.0], edges.size)
    time_axis = np.unique(np.concatenate([knots, np.linspace(0, knots[-1], 777)]))
    current = np.interp(time_axis, knots, levels)
    assert pre.average(time_axis, current, edges[2], edges[20]) == pytest.approx(-100e-6, rel=1e-3)
    with pytest.raises(MeasureError):
        pre.average(time_axis, current, edges[20], edges[2])
    with pytest.raises(MeasureError):
        pre.average(time_axis, current, 0.0, 2 * edges[-1])
    current[10] = np.nan
    with pytest.raises(MeasureError):
        pre.average(time_axis, current, edges[2], edges[20])
    with pytest.raises(MeasureError):
        pre.average(np.array([]), np.array([]), 0.0, 1.0)


def test_bisection_lands_within_its_resolution():
    calls = []

    def passes(frequency):
        calls.append(frequency)
        return frequency <= 6.3e9

    best, ceiling = pre.bisect(passes, 4e9, 10e9, 7)
    assert best <= 6.3e9 < ceiling
    assert ceiling - best == pytest.approx(6e9 / 2 ** 7)
    assert len(calls) == 8 and calls[0] == 4e9


def test_bisection_reports_a_search_that_never_failed():
    best, ceiling = pre.bisect(lambda frequency: True, 4e9, 10e9, 6)
    assert ceiling == 10e9
    assert best == pytest.approx(10e9 - 6e9 / 2 ** 6)


def test_bisection_fails_at_a_failing_low_end():
    with pytest.raises(MeasureError):
        pre.bisect(lambda frequency: frequency <= 3.9e9, 4e9, 10e9, 7)
    with pytest.raises(ValueError):
        pre.bisect(lambda frequency: True, 10e9, 4e9, 7)


def test_missing_or_garbled_data_file_raises(tmp_path):
    columns = ["vdd", "clk2", "out2", "ipre2", "clk3", "out3", "ipre3"]
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "missing.txt", columns)
    short = tmp_path / "short.txt"
    short.write_text("0 1.8 0 0\n1e-12 1.8 1e-12 0.1\n")
    with pytest.raises(SimulationError):
        read_wrdata(short, columns)


def test_netlist_without_a_prescaler_raises(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco_buf vdd vss en in out\n.ends vco_buf\n")
    with pytest.raises(SimulationError):
        pre.Bench(tmp_path / "header.spice", netlist, tmp_path)
    with pytest.raises(SimulationError):
        pre.Bench(tmp_path / "header.spice", tmp_path / "missing.spice", tmp_path)


def test_only_missing_leaves_are_included(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".SUBCKT prescaler vdd vss clk mc out\n.ends\n.subckt pcounter a b\n.ends\n")
    assert pre.subcircuits(netlist.read_text()) == {"prescaler", "pcounter"}
    bench = pre.Bench(tmp_path / "header.spice", netlist, tmp_path)
    assert [path.name for path in bench.includes] == ["vco_buf.spice", "scounter.spice"]


def test_time_step_and_deck():
    assert pre.time_step(4e9) == MAX_STEP
    assert pre.time_step(10e9) == pytest.approx(1 / (50 * 10e9))
    text = pre.deck("h.spice", "n.spice", [], 5e9, "d.txt")
    assert "set num_threads=1" in text and "method=trap" in text
    assert "Xpre2 vpre2 0 clk2 vdd out2 prescaler" in text
    assert "Xpre3 vpre3 0 clk3 0 out3 prescaler" in text
    assert f"tran {pre.time_step(5e9):.4g} " in text


def fake_run(tmp_path, monkeypatch, columns):
    """Replace ngspice by a writer of the given data columns, each after its own time column."""
    def write(deck, folder, name, **options):
        if columns is not None:
            table = np.column_stack([part for column in columns for part in (TIME, column)])
            np.savetxt(folder / f"{name}.txt", table)
        return ""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt prescaler vdd vss clk mc out\n.ends prescaler\n")
    monkeypatch.setattr(pre, "run", write)
    return pre.Bench(tmp_path / "header.spice", netlist, tmp_path)


def supply(divide, amount):
    """Supply current drawn in a 50 ps pulse after every out rise, as ngspice signs it."""
    rises, _ = out_edges(divide)
    return -amount * divide * PERIOD / 50e-12 * (waveform(rises, rises + 50e-12) / VDD)


def good_columns():
    return [np.full_like(TIME, VDD),
            CLOCK, waveform(*out_edges(2)), supply(2, 300e-6),
            CLOCK, waveform(*out_edges(3)), supply(3, 400e-6)]


def test_records_from_a_synthetic_run(tmp_path, monkeypatch):
    bench = fake_run(tmp_path, monkeypatch, good_columns())
    assert bench.passes(4e9)
    found = bench.records(4e9)
    assert found["clk_to_out_div2_ps"] == pytest.approx(150, abs=0.5)
    assert found["clk_to_out_div3_ps"] == pytest.approx(150, abs=0.5)
    assert found["current_div2_ua"] == pytest.approx(300, rel=0.01)
    assert found["current_div3_ua"] == pytest.approx(400, rel=0.01)


def test_records_refuse_a_failing_mode_or_a_reversed_current(tmp_path, monkeypatch):
    columns = good_columns()
    columns[4], columns[5] = CLOCK, waveform(*out_edges(2))
    bench = fake_run(tmp_path, monkeypatch, columns)
    assert not bench.passes(4e9)
    with pytest.raises(MeasureError):
        bench.records(4e9)

    columns = good_columns()
    columns[3] = -columns[3]
    with pytest.raises(MeasureError):
        fake_run(tmp_path, monkeypatch, columns).records(4.1e9)


def test_missing_or_garbled_run_raises(tmp_path, monkeypatch):
    with pytest.raises(SimulationError):
        fake_run(tmp_path, monkeypatch, None).simulate(4e9)
    columns = good_columns()
    columns[1] = columns[1].copy()
    columns[1][7000] = np.nan
    with pytest.raises(MeasureError):
        fake_run(tmp_path, monkeypatch, columns).simulate(4.2e9)
    with pytest.raises(SimulationError):
        fake_run(tmp_path, monkeypatch, good_columns()[:-1]).simulate(4.3e9)
