import numpy as np
import pytest

from fukal.corners import header
from fukal.measure import crossings
from fukal.ngspice import SimulationError, read_wrdata, run
from model import linear, loop_model
from model.first_cut import FIRST_CUT


def params(**changes):
    values = dict(FIRST_CUT)
    values.update(changes)
    return values


@pytest.fixture(scope="module")
def header_tt(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "header.spice"
    path.write_text(header("tt"))
    return path


# linear model

def second_order(icp):
    """First-cut loop with C2, C3 and R3 shrunk away, so the type-II closed form holds."""
    tiny = {"r1": 11.5e3, "c1": 80e-12, "c2": 1e-18, "r3": 1e-3, "c3": 1e-18}
    return params(icp_up=icp, icp_dn=icp, c_cp_out=0.0, c_vtune=0.0, div_delay_s=0.0, filter=tiny)


def hand_bandwidth(icp, kvco=120e6, n=32, r1=11.5e3, c1=80e-12):
    natural = np.sqrt(icp * kvco / (n * c1))
    damping = 0.5 * r1 * c1 * natural
    spread = 1 + 2 * damping ** 2
    return natural / (2 * np.pi) * np.sqrt(spread + np.sqrt(spread ** 2 + 1))


def test_bandwidth_matches_second_order_closed_form():
    # 1.89 MHz by hand for 250 uA
    assert hand_bandwidth(250e-6) == pytest.approx(1.888e6, rel=1e-3)
    assert linear.bandwidth(second_order(250e-6)) == pytest.approx(hand_bandwidth(250e-6), rel=0.02)


def test_doubled_pump_current_moves_bandwidth():
    low = linear.bandwidth(second_order(250e-6))
    high = linear.bandwidth(second_order(500e-6))
    assert high / low == pytest.approx(hand_bandwidth(500e-6) / hand_bandwidth(250e-6), rel=0.02)
    assert high / low > 1.3
    assert linear.bandwidth(params(icp_up=500e-6, icp_dn=500e-6)) > 1.3 * linear.bandwidth(params())


def test_first_cut_loop():
    # drawn lf with the first-cut block figures: 2.77 MHz, 0.73 dB, 59.9 degrees
    assert linear.bandwidth(params()) == pytest.approx(2.77e6, rel=0.05)
    assert linear.peaking_db(params()) == pytest.approx(0.73, abs=0.15)
    assert linear.phase_margin(params()) == pytest.approx(59.9, abs=3)


def test_delay_costs_phase_margin():
    # the crossover stays put, and 4.7 ns more delay there costs 360 fc 4.7 ns degrees
    extra = 4.7e-9
    slower = params(div_delay_s=FIRST_CUT["div_delay_s"] + extra)
    cost = linear.phase_margin(params()) - linear.phase_margin(slower)
    assert cost == pytest.approx(360 * linear.crossover(params()) * extra, rel=0.01)
    assert cost > 2.5


def test_step_response_sign_and_ends():
    late = linear.step_response(params(), 400, step=100e-12)
    early = linear.step_response(params(), 400, step=-100e-12)
    assert late[0] == pytest.approx(-100e-12)
    assert early == pytest.approx(-late)
    assert abs(late[-1]) < 3e-12
    assert late[1] > late[0]


def test_filter_fit_finds_drawn_values_at_tt(header_tt, tmp_path):
    fitted = linear.measure_filter(header_tt, tmp_path)
    for name, value in linear.FILTER.items():
        assert fitted[name] == pytest.approx(value, rel=0.03), name


def test_filter_fit_fails_without_subcircuit(header_tt, tmp_path):
    with pytest.raises(SimulationError):
        linear.measure_filter(header_tt, tmp_path, netlist=tmp_path / "header_only.spice")


# measurements on the phase error sequence

def test_settling_time_known_sequence():
    errors = np.array([-100, -60, -30, -21, 19, 5, -3, 2, 1, 0, 0, 0]) * 1e-12
    assert loop_model.settling_time(errors, 8e-9, hold=4) == pytest.approx(4 * 8e-9)
    assert loop_model.settling_time(-errors, 8e-9, hold=4) == pytest.approx(4 * 8e-9)
    assert loop_model.settling_time(errors, 8e-9, band=25e-12, hold=4) == pytest.approx(3 * 8e-9)


def test_settling_time_late_excursion_restarts_hold():
    errors = np.array([-100, 10, 10, 30, 10, 10, 10, 10]) * 1e-12
    assert loop_model.settling_time(errors, 1.0, hold=3) == pytest.approx(4.0)


def test_settling_time_rejects_bad_input():
    with pytest.raises(loop_model.ModelError):
        loop_model.settling_time(np.array([-100e-12, -90e-12, -80e-12]), 8e-9, hold=2)
    with pytest.raises(loop_model.ModelError):
        loop_model.settling_time(np.array([0.0, np.nan, 0.0]), 8e-9, hold=1)
    with pytest.raises(loop_model.ModelError):
        loop_model.settling_time(np.zeros(5), -8e-9)


def test_step_errors_take_pre_step_mean_from_second_edge():
    result = {"phase_error": np.array([9.0, 2.0, 4.0, 3.0, -97.0, -50.0]), "step_index": 4}
    errors, mean = loop_model.step_errors(result)
    assert mean == pytest.approx(3.0)
    assert errors == pytest.approx([-100.0, -53.0])


def test_run_step_has_no_step_of_its_own(header_tt, tmp_path):
    with pytest.raises(TypeError, match="step"):
        loop_model.run_step(params(), header_tt, tmp_path, 100e-9, t_step=20e-9)
    with pytest.raises(TypeError, match="t_step"):
        loop_model.run_step(params(), header_tt, tmp_path, 100e-9, step=100e-12)
    with pytest.raises(loop_model.ModelError, match="finite step"):
        loop_model.run_step(params(), header_tt, tmp_path, 100e-9, t_step=20e-9, step=float("nan"))


def test_reference_edges_move_by_the_step_given():
    for step in (100e-12, 300e-12, -50e-12):
        rises, falls, moved = loop_model.reference_edges(1e-9, 8e-9, 60e-9, 20e-9, step)
        steady = 1e-9 + 8e-9 * np.arange(rises.size)
        assert rises[~moved] == pytest.approx(steady[~moved], abs=1e-18)
        assert rises[moved] - steady[moved] == pytest.approx(np.full(np.count_nonzero(moved), step), abs=1e-18)
        assert steady[moved][0] > 20e-9 > steady[~moved][-1]


# params

@pytest.mark.parametrize("key", loop_model.KEYS)
def test_missing_key_raises(key, header_tt, tmp_path):
    garbled = params()
    del garbled[key]
    with pytest.raises(loop_model.ModelError, match=key):
        loop_model.run_step(garbled, header_tt, tmp_path, 100e-9, t_step=20e-9, step=100e-12)
    with pytest.raises(loop_model.ModelError, match=key):
        linear.bandwidth(garbled)


@pytest.mark.parametrize("change", [
    {"coeffs": [4e9, 120e6]},
    {"coeffs": "4e9"},
    {"icp_up": -250e-6},
    {"n": 31.5},
    {"fref": None},
    {"reset_s": 5e-12},
    {"vtune": 0.8},
])
def test_garbled_params_raise(change):
    with pytest.raises(loop_model.ModelError):
        loop_model.check(params(**change))


def test_lock_voltage_solves_polynomial():
    curved = params(n=31, coeffs=[3.93e9, 110e6, -15e6, 4e6])
    vtune = loop_model.lock_voltage(curved)
    assert loop_model.frequency(loop_model.check(dict(curved, vtune0=vtune)), vtune) == \
        pytest.approx(3.875e9, rel=1e-12)
    assert loop_model.lock_voltage(params()) == pytest.approx(0.8)


# transient model

def test_oscillator_edges_land_on_crossings(tmp_path):
    osdi = loop_model.compile_oscillator()
    deck = f"""* oscillator edge landing
Vtune vtune 0 pwl(0 0.8 2n 0.8 6n 1.2)
Nosc vtune osc oscillator_model
.model oscillator_model oscillator c0=4e9 c1=120e6 vmid=0.8 phase0=-0.25 overshoot=50e-15
Aosc [osc] [osc_logic] bridge
.model bridge adc_bridge in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12
.control
set num_threads=1
pre_osdi {osdi}
tran 1p 8n 0 10p
eprint osc_logic > events.txt
wrdata osc.txt v(osc)
.endc
.end
"""
    run(deck, tmp_path, "landing")
    wave = read_wrdata(tmp_path / "osc.txt", ["osc"])
    edges = crossings(wave["time"], wave["osc"], 0.0, "rise")
    events = loop_model.read_events(tmp_path / "events.txt", ["osc_logic"])["osc_logic"]
    assert events.size == edges.size > 30
    late = events - 1e-12 - edges
    assert np.all(late > 0) and np.all(late < 0.1e-12)
    # 4.0 GHz at vmid, then 4.048 GHz at 1.2 V
    assert 1 / np.diff(edges[1:6]) == pytest.approx(4.0e9, rel=1e-6)
    assert 1 / np.diff(edges[-5:]) == pytest.approx(4.048e9, rel=1e-6)


def test_transient_follows_linear_step(header_tt, tmp_path):
    result = loop_model.run_step(params(), header_tt, tmp_path, 440e-9, t_step=40e-9, step=100e-12)
    errors, mean = loop_model.step_errors(result)
    predicted = linear.step_response(params(), errors.size)
    assert abs(mean) < 1e-12
    assert errors[0] == pytest.approx(-100e-12, abs=1e-12)
    assert np.max(np.abs(errors - predicted)) < 3e-12
    assert loop_model.settling_time(errors, result["period"]) == \
        pytest.approx(loop_model.settling_time(predicted, result["period"]), abs=8.1e-9)


def test_transient_holds_pump_offset_at_n31(header_tt, tmp_path):
    skewed = params(n=31, icp_up=240e-6, icp_dn=260e-6, coeffs=[3.93e9, 110e6, -15e6, 4e6])
    skewed["vtune0"] = loop_model.lock_voltage(skewed)
    result = loop_model.run_step(skewed, header_tt, tmp_path, 320e-9, t_step=40e-9, step=100e-12)
    errors, mean = loop_model.step_errors(result)
    # up and down charges cancel at 200 ps x 20 uA / 240 uA
    assert mean == pytest.approx(16.7e-12, abs=0.5e-12)
    assert np.max(np.abs(errors - linear.step_response(skewed, errors.size))) < 3e-12


def test_broken_header_fails(tmp_path):
    broken = tmp_path / "header.spice"
    broken.write_text("* no models\n.include /nokit/models.spice\n")
    with pytest.raises(SimulationError):
        loop_model.run_step(params(), broken, tmp_path, 60e-9, t_step=20e-9, step=100e-12)
