import importlib.util
from pathlib import Path

import numpy as np
import pytest

from fukal import measure
from fukal.corners import ROOT

CASES = Path(__file__).resolve().parent / "cases"
COIL = 2e-9
TANK_C = 1.0e-12
CORE_C = 0.1e-12
FREQUENCY = np.linspace(2.5e9, 6.0e9, 701)
OMEGA = 2 * np.pi * FREQUENCY


def load():
    spec = importlib.util.spec_from_file_location("vco_start", ROOT / "benches" / "blocks" / "vco_start.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


start = load()


def tank(loss=4e-3):
    return loss + 1j * OMEGA * TANK_C + 1 / (1j * OMEGA * COIL)


def core(conductance=-8e-3):
    return conductance + 1j * OMEGA * CORE_C + 0 * OMEGA


# differential admittance

def test_resistor_reads_its_conductance():
    # 250 ohm across the two sources, 1 V differential: 4 mA out of the p source and into the n source
    found = start.differential_admittance(np.array([-4e-3 + 0j]), np.array([4e-3 + 0j]))
    assert found[0] == pytest.approx(4e-3)


def test_negative_resistor_reads_negative():
    found = start.differential_admittance(np.array([3e-3 + 0j]), np.array([-3e-3 + 0j]))
    assert found[0] == pytest.approx(-3e-3)


def test_common_mode_current_is_not_differential():
    # 1 mA into both nodes alike adds nothing
    found = start.differential_admittance(np.array([-5e-3 + 0j]), np.array([3e-3 + 0j]))
    assert found[0] == pytest.approx(4e-3)


def test_swapped_sources_flip_the_sign():
    p, n = np.array([-5e-3 + 1e-3j]), np.array([3e-3 - 2e-3j])
    assert start.differential_admittance(n, p)[0] == pytest.approx(-start.differential_admittance(p, n)[0])


def test_unequal_source_arrays_fail():
    with pytest.raises(measure.MeasureError):
        start.differential_admittance(np.zeros(3), np.zeros(4))


# resonance and margin

def test_resonance_known_answer():
    expected = 1 / (2 * np.pi * np.sqrt(COIL * (TANK_C + CORE_C)))
    assert start.resonance(FREQUENCY, core() + tank()) == pytest.approx(expected, rel=1e-4)


def test_margin_known_answer():
    found = start.start_margin(FREQUENCY, core(-8e-3), tank(4e-3))
    assert found["margin"] == pytest.approx(2.0, rel=1e-6)
    assert found["g_core"] == pytest.approx(-8e-3)
    assert found["g_tank"] == pytest.approx(4e-3)


def test_margin_is_not_symmetric_in_core_and_tank():
    # unequal halves in both orders: the ratio is the core's over the tank's
    one = start.start_margin(FREQUENCY, core(-6e-3), tank(3e-3))["margin"]
    other = start.start_margin(FREQUENCY, core(-3e-3), tank(6e-3))["margin"]
    assert one == pytest.approx(2.0)
    assert other == pytest.approx(0.5)


def test_core_without_negative_conductance_reads_below_zero():
    assert start.start_margin(FREQUENCY, core(1e-3), tank(4e-3))["margin"] == pytest.approx(-0.25)


def test_tank_without_loss_fails():
    with pytest.raises(measure.MeasureError):
        start.start_margin(FREQUENCY, core(), tank(0.0))


def test_no_resonance_in_the_sweep_fails():
    capacitive = 4e-3 + 1j * OMEGA * TANK_C
    with pytest.raises(measure.MeasureError):
        start.resonance(FREQUENCY, capacitive)


def test_two_resonances_fail():
    twice = 1j * np.cos(OMEGA / (2 * np.pi) / 0.5e9 * np.pi)
    with pytest.raises(measure.MeasureError):
        start.resonance(FREQUENCY, twice)


# data files

def test_ac_file_of_a_run_is_read():
    frequency, currents = start.read_ac(CASES / "vco_start_ac.dat")
    assert frequency.size == 10
    assert frequency[0] == pytest.approx(3.275e9)
    found = start.start_margin(frequency, start.differential_admittance(currents["core_p"], currents["core_n"]),
                               start.differential_admittance(currents["tank_p"], currents["tank_n"]))
    assert found["frequency"] == pytest.approx(3.2959e9, rel=1e-4)
    assert found["margin"] == pytest.approx(2.598, abs=1e-3)


def test_garbled_ac_file_fails():
    with pytest.raises(measure.MeasureError):
        start.read_ac(CASES / "vco_start_ac_garbled.dat")


def test_missing_ac_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        start.read_ac(tmp_path / "none.dat")


def test_ac_file_with_too_few_columns_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("\n".join(" ".join(["1e9"] * 12) for _ in range(5)) + "\n")
    with pytest.raises(measure.MeasureError):
        start.read_ac(path)


def test_op_file_is_read():
    found = start.read_op(CASES / "vco_start_op.txt")
    assert found["tank_dc"] == pytest.approx(0.72221)
    assert found["vdd"] - found["tail_v"] == pytest.approx(0.12721)
    assert found["core_ma"] == pytest.approx(1.73977)


@pytest.mark.parametrize("text", ["op 0.7 1.5 1.7\n", "", "vdd 0.7 1.5 1.7 1.71\n"])
def test_short_or_unnamed_op_file_fails(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        start.read_op(path)


def test_garbled_op_file_fails():
    with pytest.raises(measure.MeasureError):
        start.read_op(CASES / "vco_start_op_garbled.txt")


# running current

def running_case(swing=1.0, current=2.5e-3):
    time = np.linspace(0, 4e-9, 4001)
    phase = 2 * np.pi * 3.5e9 * time
    return {"time": time, "tankp": 0.7 + swing / 2 * np.sin(phase), "tankn": 0.7 - swing / 2 * np.sin(phase),
            "vddcore": -current * (1 + 0.5 * np.sin(2 * phase))}


def test_running_current_known_answer():
    found = start.running_figures(running_case(1.0, 2.5e-3))
    assert found["current"] == pytest.approx(2.5e-3, rel=1e-3)
    assert found["swing"] == pytest.approx(1.0, rel=1e-3)
    assert found["frequency"] == pytest.approx(3.5e9, rel=1e-3)


def test_quiet_tank_fails():
    with pytest.raises(measure.MeasureError):
        start.running_figures(running_case(0.05))
