import math
from pathlib import Path

import numpy as np
import pytest

from fukal import measure, oscillator, pump
from fukal.ngspice import SimulationError

PERIOD = 8e-9
CASES = Path(__file__).resolve().parent / "cases"
F_TANK = 4e9
OMEGA = 2 * np.pi * F_TANK


def ripple(amplitude, drift=0.0, harmonic=0.0, offset_phase=0.3):
    time = np.linspace(0, 3 * PERIOD, 6001)
    value = (0.8 + amplitude * np.sin(2 * np.pi * time / PERIOD + offset_phase)
             + harmonic * np.sin(4 * np.pi * time / PERIOD) + drift * time / PERIOD)
    return time, value


def test_fref_amplitude_known_answer():
    time, value = ripple(20e-6, harmonic=50e-6)
    assert pump.fref_amplitude(time, value, PERIOD, PERIOD) == pytest.approx(20e-6, rel=0.01)


def test_fref_amplitude_ignores_a_drift():
    time, value = ripple(20e-6, drift=300e-6)
    assert pump.fref_amplitude(time, value, PERIOD, PERIOD) == pytest.approx(20e-6, rel=0.02)


def test_fref_amplitude_outside_the_waveform_fails():
    time, value = ripple(20e-6)
    with pytest.raises(measure.MeasureError):
        pump.fref_amplitude(time, value, 2.5 * PERIOD, PERIOD)


def test_fref_amplitude_garbled_input_fails():
    time, value = ripple(20e-6)
    value[10] = np.nan
    with pytest.raises(measure.MeasureError):
        pump.fref_amplitude(time, value, PERIOD, PERIOD)
    with pytest.raises(measure.MeasureError):
        pump.fref_amplitude(time[::-1], value, PERIOD, PERIOD)


def test_spur_known_answer():
    # 120 MHz/V and 10 uV at 125 MHz: 4.8e-6, or -106.4 dBc
    assert pump.spur_dbc(120e6, 10e-6, 125e6) == pytest.approx(20 * math.log10(4.8e-6), abs=1e-9)
    assert pump.spur_dbc(120e6, 20e-6, 125e6) - pump.spur_dbc(120e6, 10e-6, 125e6) == pytest.approx(6.02, abs=0.01)


def test_spur_rejects_missing_values():
    with pytest.raises(measure.MeasureError):
        pump.spur_dbc(0.0, 10e-6, 125e6)
    with pytest.raises(measure.MeasureError):
        pump.spur_dbc(120e6, float("nan"), 125e6)


def test_worst_magnitude_in_both_orders():
    assert pump.worst_magnitude([3e-12, -7e-12, 5e-12]) == -7e-12
    assert pump.worst_magnitude([5e-12, -7e-12, 3e-12][::-1]) == -7e-12
    assert pump.worst_magnitude([-2e-12, 9e-12]) == 9e-12
    assert pump.worst_magnitude([9e-12, -2e-12]) == 9e-12


def test_worst_magnitude_fails_on_nothing():
    with pytest.raises(measure.MeasureError):
        pump.worst_magnitude([])
    with pytest.raises(measure.MeasureError):
        pump.worst_magnitude([1e-12, float("nan")])


def drive(capacitance, across=True, sign=1.0, conductance=1e-3, cycles=12):
    """Tank voltages and cell currents of a linear capacitance at 4 GHz, 1.31 V across."""
    time = np.arange(0, cycles / F_TANK, 2e-12)
    vd = 1.31 * np.sin(OMEGA * time + 0.4)
    slope = 1.31 * OMEGA * np.cos(OMEGA * time + 0.4)
    if across:
        into_p = capacitance * slope + conductance * vd
        into_n = -into_p
    else:
        # the same capacitance from each side to ground
        into_p = capacitance * slope / 2 + conductance * vd
        into_n = -into_p
    common = 0.2e-3 * np.sin(2 * OMEGA * time)
    return time, 0.64 + vd / 2, 0.64 - vd / 2, sign * into_p + common, sign * into_n + common


def test_fundamental_known_answer():
    time = np.linspace(0, 5e-9, 5001)
    value = 0.3 + 0.5 * np.cos(OMEGA * time - 0.7) + 0.2 * np.cos(2 * OMEGA * time)
    found = pump.fundamental(time, value, F_TANK, 8)
    assert abs(found) == pytest.approx(0.5, rel=1e-3)
    assert np.angle(found) == pytest.approx(-0.7, abs=1e-3)
    assert pump.cycle_mean(time, value, F_TANK, 8) == pytest.approx(0.3, abs=1e-3)


def test_fundamental_garbled_or_too_short_fails():
    time = np.linspace(0, 1e-9, 1001)
    value = np.sin(OMEGA * time)
    with pytest.raises(measure.MeasureError):
        pump.fundamental(time, value, F_TANK, 8)
    value[3] = np.nan
    with pytest.raises(measure.MeasureError):
        pump.fundamental(time, value, F_TANK, 2)
    with pytest.raises(measure.MeasureError):
        pump.fundamental(time[::-1], np.sin(OMEGA * time), F_TANK, 2)


def test_capacitance_of_a_linear_capacitor():
    assert pump.differential_capacitance(*drive(120e-15), F_TANK, 8) == pytest.approx(120e-15, rel=0.01)
    assert pump.differential_capacitance(*drive(60e-15), F_TANK, 8) == pytest.approx(60e-15, rel=0.01)


def test_capacitance_to_ground_counts_half():
    assert pump.differential_capacitance(*drive(120e-15, across=False), F_TANK, 8) == pytest.approx(60e-15, rel=0.01)


def test_capacitance_with_the_current_sign_swapped_fails():
    with pytest.raises(measure.MeasureError):
        pump.differential_capacitance(*drive(120e-15, sign=-1.0), F_TANK, 8)


def test_capacitance_of_no_drive_fails():
    time, vp, vn, into_p, into_n = drive(120e-15)
    with pytest.raises(measure.MeasureError):
        pump.differential_capacitance(time, vp * 0 + 0.64, vn * 0 + 0.64, into_p, into_n, F_TANK, 8)


def test_capacitance_slope_known_answer_in_both_orders():
    points = [0.30, 0.40, 0.75, 0.85, 1.25, 1.35]
    curve = lambda v: 130e-15 - 50e-15 * v + 10e-15 * v ** 2
    expected = [-50e-15 + 20e-15 * v for v in (0.35, 0.8, 1.30)]
    found = pump.capacitance_slope(points, [curve(v) for v in points], [0.35, 0.8, 1.30], 0.05)
    backward = pump.capacitance_slope(points[::-1], [curve(v) for v in points[::-1]], [0.35, 0.8, 1.30], 0.05)
    assert found == pytest.approx(expected, rel=1e-9)
    assert backward == pytest.approx(expected, rel=1e-9)


def test_capacitance_slope_fails_on_a_missing_or_repeated_point():
    with pytest.raises(measure.MeasureError):
        pump.capacitance_slope([0.30, 0.40, 0.75], [1e-13, 0.9e-13, 0.8e-13], [0.8], 0.05)
    with pytest.raises(measure.MeasureError):
        pump.capacitance_slope([0.75, 0.75, 0.85], [1e-13, 0.9e-13, 0.8e-13], [0.8], 0.05)


def lossy_coil(frequency, inductance=2e-9, resistance=5.03):
    omega = 2 * np.pi * frequency
    return (1 / (resistance + 1j * omega * inductance)).imag


def test_coil_susceptance_of_an_ideal_coil():
    frequencies = [0.99 * F_TANK, F_TANK, 1.01 * F_TANK]
    b, slope = pump.coil_susceptance(frequencies, [-1 / (2 * np.pi * f * 2e-9) for f in frequencies], F_TANK)
    assert b == pytest.approx(-1 / (OMEGA * 2e-9), rel=1e-9)
    assert slope == pytest.approx(1 / (OMEGA ** 2 * 2e-9), rel=1e-3)


def test_coil_susceptance_fails_off_target_or_capacitive():
    frequencies = [0.99 * F_TANK, F_TANK, 1.01 * F_TANK]
    with pytest.raises(measure.MeasureError):
        pump.coil_susceptance(frequencies, [OMEGA * 1e-12] * 3, F_TANK)
    with pytest.raises(measure.MeasureError):
        pump.coil_susceptance(frequencies, [-0.02] * 3, 4.1e9)
    with pytest.raises(measure.MeasureError):
        pump.coil_susceptance(frequencies[:2], [-0.02] * 2, F_TANK)


def test_varactor_gain_matches_the_resonance_of_a_lossy_tank():
    # The tank of a series R L coil and C oscillates at w^2 = 1 / (L C) - R^2 / L^2.
    inductance, resistance, slope = 2e-9, 5.03, -60e-15
    b, db = pump.coil_susceptance([0.99 * F_TANK, F_TANK, 1.01 * F_TANK],
                                  [lossy_coil(f) for f in (0.99 * F_TANK, F_TANK, 1.01 * F_TANK)], F_TANK)
    tank = -b / OMEGA
    resonance = lambda c: math.sqrt(1 / (inductance * c) - (resistance / inductance) ** 2) / (2 * math.pi)
    assert resonance(tank) == pytest.approx(F_TANK, rel=1e-6)
    dv = 1e-3
    expected = (resonance(tank + slope * dv) - resonance(tank - slope * dv)) / (2 * dv)
    found = pump.varactor_gain([slope, slope / 2], F_TANK, b, db)
    assert found[0] == pytest.approx(expected, rel=0.002)
    assert found[1] == pytest.approx(expected / 2, rel=0.002)


def test_varactor_gain_of_an_ideal_tank_is_half_the_relative_slope():
    b, db = -1 / (OMEGA * 2e-9), 1 / (OMEGA ** 2 * 2e-9)
    tank = -b / OMEGA
    assert pump.varactor_gain([-60e-15], F_TANK, b, db)[0] == pytest.approx(F_TANK / 2 * 60e-15 / tank, rel=1e-9)


def test_varactor_gain_fails_on_a_rising_capacitance_or_no_coil():
    b, db = -1 / (OMEGA * 2e-9), 1 / (OMEGA ** 2 * 2e-9)
    with pytest.raises(measure.MeasureError):
        pump.varactor_gain([60e-15], F_TANK, b, db)
    with pytest.raises(measure.MeasureError):
        pump.varactor_gain([-60e-15], F_TANK, -b, db)


def test_read_capacitance_of_the_case_files():
    found = oscillator.read_capacitance(CASES / "pump_coil.dat",
                                        [CASES / "pump_cap_100f.dat", CASES / "pump_cap_90f.dat"],
                                        F_TANK, 2e-9, 4)
    assert found["capacitance"] == pytest.approx([100e-15, 90e-15], rel=0.01)
    assert found["coil"][0] == pytest.approx(-1 / (OMEGA * 2e-9), rel=1e-6)
    assert found["coil"][1] == pytest.approx(1 / (OMEGA ** 2 * 2e-9), rel=1e-3)


@pytest.mark.parametrize("name", ["pump_cap_garbled.dat", "pump_cap_short.dat", "pump_cap_missing.dat"])
def test_read_capacitance_fails_on_a_broken_file(name):
    with pytest.raises((measure.MeasureError, SimulationError)):
        oscillator.read_capacitance(CASES / "pump_coil.dat", [CASES / "pump_cap_100f.dat", CASES / name],
                                    F_TANK, 2e-9, 4)


def test_read_capacitance_fails_without_the_coil():
    with pytest.raises(SimulationError):
        oscillator.read_capacitance(CASES / "pump_coil_missing.dat", [CASES / "pump_cap_100f.dat"], F_TANK, 2e-9, 4)


VCO = """.subckt vco vdd vss en iref vtune band3 band2 band1 band0 tankp tankn settle
Xcore vdd vss en iref tankp tankn settle vco_core
Xvar vss tankp tankn vtune vdd settle varactor
Xbank vdd vss tankp tankn band3 band2 band1 band0 cap_bank
.ends vco
"""


def test_tuned_cells_of_an_oscillator():
    assert oscillator.tuned_cells(VCO) == ["xvar 0 tankp tankn vtune vdd settle varactor"]


def test_tuned_cells_of_the_oscillator_in_the_tree():
    text = (Path(__file__).resolve().parent.parent / "spice" / "vco.spice").read_text()
    cells = [line.split() for line in oscillator.tuned_cells(text)]
    assert [words[0] for words in cells] == ["xvar"]
    assert {"tankp", "tankn", "vtune"} <= set(cells[0])


def test_tuned_cells_fail_on_a_foreign_node_or_no_cell():
    with pytest.raises(measure.MeasureError):
        oscillator.tuned_cells(VCO.replace("vtune vdd settle varactor", "vtune vdd iref varactor"))
    with pytest.raises(measure.MeasureError):
        oscillator.tuned_cells(VCO.replace("tankn vtune vdd settle varactor", "tankn vdd vdd settle varactor"))
    with pytest.raises(measure.MeasureError):
        oscillator.tuned_cells(VCO.replace(".subckt vco ", ".subckt oscillator "))


# parked-preset run

def load_pump_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location(
        "pump_bench", Path(__file__).resolve().parent.parent / "benches" / "pump.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pump_bench = load_pump_bench()


@pytest.mark.parametrize("sign", [1, -1])
def test_dump_settling_known_answer_either_way(sign):
    # 100 mV off with a 50 ns time constant: within 5 mV after 50 ns * ln(20)
    time = np.linspace(0, 1e-6, 20001)
    start = 0.1e-6
    value = 0.9 + sign * 0.1 * np.exp(-np.clip(time - start, 0, None) / 50e-9)
    settle, final = pump_bench.settling_time(time, value, start)
    assert settle == pytest.approx(50e-9 * math.log(20), abs=0.2e-9)
    assert final == pytest.approx(0.9, abs=1e-6)


def test_dump_settling_is_zero_when_already_settled_and_refuses_a_late_one():
    time = np.linspace(0, 1e-6, 2001)
    settle, _ = pump_bench.settling_time(time, np.full(time.size, 0.7), 0.1e-6)
    assert settle == 0.0
    late = np.where(time > 0.97e-6, 0.75, 0.7)
    with pytest.raises(measure.MeasureError):
        pump_bench.settling_time(time, late, 0.1e-6)


@pytest.mark.parametrize("time, value, start", [
    (np.linspace(0, 1e-6, 11), np.full(10, 0.7), 0.1e-6),
    (np.linspace(0, 1e-6, 11), np.where(np.arange(11) == 5, np.nan, 0.7), 0.1e-6),
    (np.linspace(0, 1e-6, 11)[::-1], np.full(11, 0.7), 0.1e-6),
    (np.linspace(0, 1e-6, 11), np.full(11, 0.7), 2e-6),
])
def test_dump_settling_refuses_garbled_input(time, value, start):
    with pytest.raises(measure.MeasureError):
        pump_bench.settling_time(time, value, start)


def test_excursion_picks_the_largest_in_both_orders():
    time = np.linspace(0, 2e-6, 2001)
    small = 3e-3 * np.exp(-((time - 0.5e-6) / 20e-9) ** 2)
    large = -7e-3 * np.exp(-((time - 1.5e-6) / 20e-9) ** 2)
    for first, second, where in ((small, large, 1.5e-6), (large[::-1], small[::-1], 0.5e-6)):
        excursion, at = pump_bench.largest_excursion(time, 0.8 + first + second, 0.8, 0.0)
        assert excursion == pytest.approx(-7e-3, rel=1e-3)
        assert at == pytest.approx(where, abs=2e-9)
    # from the start on only
    excursion, _ = pump_bench.largest_excursion(time, 0.8 + small + large, 0.8, 1.0e-6)
    assert excursion == pytest.approx(-7e-3, rel=1e-3)
    excursion, _ = pump_bench.largest_excursion(time, 0.8 + small, 0.8, 1.0e-6)
    assert abs(excursion) < 1e-6


def test_excursion_refuses_garbled_input():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        pump_bench.largest_excursion(time, np.full(10, 0.8), 0.8, 0.0)
    with pytest.raises(measure.MeasureError):
        pump_bench.largest_excursion(time, np.full(11, np.nan), 0.8, 0.0)
    with pytest.raises(measure.MeasureError):
        pump_bench.largest_excursion(time, np.full(11, 0.8), 0.8, 2e-6)


def test_parked_deck_ties_hold_to_preset_and_cuts_it_in_the_copy():
    deck = pump_bench.parked_deck("h.spice", "n.spice", 1.8)
    cut = pump_bench.parked_deck("h.spice", "n.spice", 1.8, cut=True)
    assert "Xpfd vdd 0 ref fdiv up upb dn dnb inwin preset pfd" in deck
    assert "Xpfd vdd 0 ref fdiv up upb dn dnb inwin 0 pfd" in cut
    assert "Xlf 0 cp_out vtune vmid preset lf" in cut
    assert "Xcp vdd 0 en_cp iref_cp 0 vdd up upb dn dnb cp_out cp" in deck
    assert "8.480000e-09" in deck
    assert pump_bench.parked_stop() >= pump_bench.PARK_ENABLE + pump_bench.PARK_SETTLE + 256 / 125e6
