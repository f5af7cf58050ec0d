import numpy as np
import pytest

from fukal import measure
from fukal import noise_oscillator as noise
from fukal.corners import ROOT

PERIOD = 250e-12
CASES = ROOT / "tests" / "cases"


def kicked_crossings(kicks, shifts, drift=0.0, count=400, start=19e-9, fall_offset=3e-15):
    """Rising and falling crossings of a tank whose phase steps at each kick and drifts slowly."""
    rises = start + PERIOD * np.arange(count)
    delay = drift * (rises - start) ** 2
    for kick, shift in zip(kicks, shifts):
        delay = delay + np.where(rises > kick, shift, 0.0)
    rises = rises + delay
    falls = rises + PERIOD / 2 + fall_offset
    return rises, falls


# ISF extraction

def test_kick_shifts_known_steps_and_signs():
    kicks = noise.kick_times(20e-9, PERIOD, kicks=6, linearity=0)
    shifts = np.array([300e-15, -200e-15, 0.0, 150e-15, -450e-15, 80e-15])
    rises, falls = kicked_crossings(kicks, shifts)
    found, phases = noise.kick_shifts(rises, falls, kicks)
    assert found == pytest.approx(shifts, abs=0.5e-15)
    expected = 2 * np.pi * ((kicks - 19e-9) / PERIOD % 1)
    assert np.allclose(np.angle(np.exp(1j * (phases - expected))), 0, atol=0.02)


def test_kick_shifts_drop_a_slow_drift():
    kicks = noise.kick_times(20e-9, PERIOD, kicks=6, linearity=0)
    shifts = np.full(6, 100e-15)
    # the period grows by 0.1 ps over 20 ns
    rises, falls = kicked_crossings(kicks, shifts, drift=0.1e-12 / PERIOD / 2 / 20e-9)
    found, _ = noise.kick_shifts(rises, falls, kicks)
    assert found == pytest.approx(shifts, abs=2e-15)


def test_delayed_crossings_give_a_negative_isf_of_the_right_size():
    # a kick of 1% of q_max that delays the tank by 1% of a radian gives Gamma = -1
    shift = 0.01 * PERIOD / (2 * np.pi)
    gamma = noise.isf_samples([shift, -2 * shift], PERIOD, [1e-14, 1e-14], 1e-12)
    assert gamma == pytest.approx([-1.0, 2.0])


def test_double_charge_halves_the_isf_of_the_same_shift():
    gamma = noise.isf_samples([1e-13, 1e-13], PERIOD, [1e-14, 2e-14], 1e-12)
    assert gamma[0] == pytest.approx(2 * gamma[1])


def test_kick_shifts_fail_without_crossings_after_a_kick():
    kicks = noise.kick_times(20e-9, PERIOD, kicks=3, linearity=0)
    rises, falls = kicked_crossings(kicks, np.zeros(3))
    keep = rises < kicks[-1] + 0.3e-9
    with pytest.raises(measure.MeasureError):
        noise.kick_shifts(rises[keep], falls[keep], kicks)


def test_kick_shifts_fail_on_garbled_crossings():
    kicks = noise.kick_times(20e-9, PERIOD, kicks=3, linearity=0)
    rises, falls = kicked_crossings(kicks, np.zeros(3))
    rises[40] = np.nan
    with pytest.raises(measure.MeasureError):
        noise.kick_shifts(rises, falls, kicks)
    with pytest.raises(measure.MeasureError):
        noise.kick_shifts(rises[:2], falls[:2], kicks)


def test_kick_times_cover_the_cycle():
    times = noise.kick_times(20e-9, PERIOD, kicks=20, linearity=4)
    phases = np.sort((times[:20] - 20e-9) / PERIOD % 1)
    assert np.allclose(np.diff(phases), 1 / 20)
    assert np.allclose(np.diff(times[19:]) / PERIOD, noise.KICK_CYCLES + 0.25)


def test_kick_pulse_carries_its_charge():
    text = noise.kick_pwl([1e-9, 2e-9], [1e-14, 2e-14])
    points = np.array([[float(word) for word in line[2:].split()] for line in text.splitlines()])
    assert np.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(3e-14, rel=1e-4)


def test_fourier_fit_recovers_a_known_isf():
    phases = 2 * np.pi * np.arange(20) / 20
    values = 0.1 + np.cos(phases) - 0.3 * np.sin(2 * phases)
    coefficients = noise.fourier_fit(phases, values)
    assert coefficients[:5] == pytest.approx([0.1, 1.0, 0.0, 0.0, -0.3], abs=1e-9)
    assert noise.fourier_value(coefficients, [0.5]) == pytest.approx(0.1 + np.cos(0.5) - 0.3 * np.sin(1.0))
    with pytest.raises(measure.MeasureError):
        noise.fourier_fit(phases[:5], values[:5])


def test_double_kicks_report_their_worst_miss_in_either_order():
    phases = 2 * np.pi * np.arange(20) / 20
    gamma = np.cos(phases)
    doubles = np.array([0.3, 2.0])
    for misses in ([0.02, 0.08], [0.08, 0.02]):
        values = np.concatenate([gamma, np.cos(doubles) + np.array(misses)])
        _, deviation, peak = noise.fitted_isf(np.concatenate([phases, doubles]), values, 20)
        assert peak == pytest.approx(1.0, abs=1e-3)
        assert deviation == pytest.approx(0.08, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        noise.fitted_isf(phases, gamma, 20)


def test_kick_phase_follows_the_rising_edge():
    kicks = noise.kick_times(20e-9, PERIOD, kicks=4, linearity=0)
    rises, falls = kicked_crossings(kicks, np.zeros(4), fall_offset=0.0)
    _, right = noise.kick_shifts(rises, falls, kicks)
    _, swapped = noise.kick_shifts(falls, rises, kicks)
    assert np.allclose(np.angle(np.exp(1j * (swapped - right - np.pi))), 0, atol=0.02)


# combination

def test_white_noise_through_a_sine_isf_known_answer():
    phases = 2 * np.pi * np.arange(16) / 16
    gamma = np.sqrt(2) * np.sin(phases)
    density = np.full(16, 1e-22)
    found = noise.white_phase_noise(gamma, density, 1e-12, np.array([1e6]))
    # Gamma_rms = 1: L = 1e-22 / (2e-24 (2 pi 1e6)^2)
    assert found[0] == pytest.approx(1e-22 / (2 * 1e-24 * (2 * np.pi * 1e6) ** 2), rel=1e-9)
    assert 10 * np.log10(found[0]) == pytest.approx(-118.97, abs=0.01)


def test_noise_only_where_the_isf_is_zero_gives_nothing():
    phases = 2 * np.pi * np.arange(16) / 16
    gamma = np.sin(phases)
    at_peaks = np.where(np.abs(np.sin(phases)) < 1e-9, 1e-22, 0.0)
    at_crossings = np.where(np.abs(np.cos(phases)) < 1e-9, 1e-22, 0.0)
    assert noise.white_phase_noise(gamma, at_peaks, 1e-12, np.array([1e6]))[0] == pytest.approx(0.0, abs=1e-30)
    assert noise.white_phase_noise(gamma, at_crossings, 1e-12, np.array([1e6]))[0] > 0


def test_white_noise_falls_20_db_a_decade():
    gamma = np.sin(2 * np.pi * np.arange(8) / 8)
    found = noise.white_phase_noise(gamma, np.full(8, 1e-22), 1e-12, np.array([1e5, 1e6]))
    assert 10 * np.log10(found[0] / found[1]) == pytest.approx(20.0)


def test_white_noise_fails_on_bad_inputs():
    gamma = np.ones(8)
    with pytest.raises(measure.MeasureError):
        noise.white_phase_noise(gamma, np.ones(7), 1e-12, [1e6])
    with pytest.raises(measure.MeasureError):
        noise.white_phase_noise(gamma, np.full(8, np.nan), 1e-12, [1e6])
    with pytest.raises(measure.MeasureError):
        noise.white_phase_noise(gamma, np.ones(8), 0.0, [1e6])


def test_fm_noise_known_gain_and_density():
    # 100 MHz/V on 10 nV/rtHz is 1 Hz/rtHz of frequency noise, -123 dBc/Hz at 1 MHz
    gain, density = 100e6, 10e-9
    found = noise.fm_phase_noise(np.array([(gain * density) ** 2] * 2), np.array([1e5, 1e6]))
    assert found[1] == pytest.approx(5e-13)
    assert 10 * np.log10(found[1]) == pytest.approx(-123.01, abs=0.01)
    assert found[0] == pytest.approx(100 * found[1])


def test_fm_noise_fails_on_bad_inputs():
    with pytest.raises(measure.MeasureError):
        noise.fm_phase_noise(np.ones(3), np.array([1e5, 1e6]))
    with pytest.raises(measure.MeasureError):
        noise.fm_phase_noise(np.array([1.0, -1.0]), np.array([1e5, 1e6]))
    with pytest.raises(measure.MeasureError):
        noise.fm_phase_noise(np.array([1.0, 1.0]), np.array([0.0, 1e6]))


# .noise output

def test_device_noise_case_is_read_and_grouped():
    frequency, totals = noise.read_noise(CASES / "noise_oscillator_devices.txt")
    assert frequency == pytest.approx([1e3, 1e4])
    power = noise.grouped_power(totals)
    assert set(power) == {"core", "tank_losses"}
    assert power["core"][0] == pytest.approx(2.714248e-09 ** 2)
    assert power["tank_losses"][0] == pytest.approx(1.919263e-09 ** 2)


def test_device_noise_that_does_not_add_up_fails(tmp_path):
    text = (CASES / "noise_oscillator_devices.txt").read_text().replace("2.714248e-09\n\t2.714248e-09", "5.0e-09\n\t5.0e-09")
    path = tmp_path / "noise.raw"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        noise.read_noise(path)


def test_missing_or_garbled_noise_output_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        noise.read_noise(tmp_path / "absent.raw")
    path = tmp_path / "garbled.raw"
    path.write_text((CASES / "noise_oscillator_devices.txt").read_text()[:600])
    with pytest.raises(measure.MeasureError):
        noise.read_noise(path)
    names = ["frequency", "onoise_spectrum"]
    with pytest.raises(measure.MeasureError):
        noise.device_totals(names, np.array([[1e3, 1e-9]]))


def test_unknown_device_belongs_to_no_source():
    assert noise.group_of("m.xvco.xcore.xtail.msky130_fd_pr__pfet_01v8") == "core"
    assert noise.group_of("r.xvco.xvar.xr4p.x0.r1") == "gate_resistors"
    assert noise.group_of("r.xvco.xvar.xtnrf.x0.r1") == "tbias"
    assert noise.group_of("m.xvco.xvar.xtpm.msky130_fd_pr__pfet_01v8") == "tsource"
    assert noise.group_of("r.xvco.xvar.xlc.x0.r1") == "ladder_taps"
    with pytest.raises(measure.MeasureError):
        noise.group_of("m.xnokit.xq1")


def test_temperature_bias_devices_are_sources_of_their_own():
    text = (ROOT / "spice" / "varactor.spice").read_text()
    names = [line.split()[0].lower() for line in text.splitlines() if line.startswith("Xt")]
    assert {"xtnfilter", "xtncap", "xtnsettle", "xtnrf", "xtprf", "xtdec"} <= set(names)
    for name in names:
        expected = "tbias" if name.startswith("xtn") else "tsource"
        assert noise.group_of(f"m.xvco.xvar.{name}.msky130_fd_pr__nfet_01v8") == expected
        assert noise.group_of(f"r.xvco.xvar.{name}.x0.rbody") == expected


# decks

def test_coil_inductance_is_read():
    assert noise.coil_inductance() == pytest.approx(2e-9)
    assert noise.coil_inductance("Lcoil tankp mid 750p\n") == pytest.approx(0.75e-9)
    with pytest.raises(measure.MeasureError):
        noise.coil_inductance("Rcoil mid tankn 5\n")


def test_tail_sense_needs_the_tail_line():
    text = "Xtail tail tgate vdd vdd sky130_fd_pr__pfet_01v8 w=600\n"
    assert "Vtail_sense tail_sense tail 0" in noise.tail_sensed(text)
    with pytest.raises(measure.MeasureError):
        noise.tail_sensed("Xtail tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=600\n")


def test_held_nodes_skip_sources_coil_and_device_internals():
    names = ["time", "v(tankp)", "v(vdd)", "v(xcoil.mid)", "v(xvco.xcore.tail)",
             "v(m.xvco.xcore.xn1.msky130_fd_pr__nfet_01v8#body)", "i(vdd)"]
    assert noise.held_nodes(names) == ["xvco.xcore.tail"]


def test_cycle_state_takes_phase_zero_at_a_rising_crossing():
    frequency = 4e9
    time_axis = np.linspace(0, 3e-9, 3001)
    wave = np.sin(2 * np.pi * frequency * time_axis)
    names = ["time", "v(tankp)", "v(tankn)", "v(xvco.xvar.g1p)"]
    table = np.column_stack([time_axis, 0.9 + 0.7 * wave, 0.9 - 0.7 * wave, 0.6 + 0.1 * np.cos(2 * np.pi * frequency * time_axis)])
    state = noise.cycle_state(names, table)
    assert state["frequency"] == pytest.approx(frequency, rel=1e-4)
    assert state["swing"] == pytest.approx(1.4, abs=1e-3)
    assert state["points"][0]["tankp"] == pytest.approx(0.9, abs=2e-3)
    quarter = noise.BIAS_POINTS // 4
    assert state["points"][quarter]["tankp"] == pytest.approx(1.6, abs=2e-3)
    assert state["points"][quarter]["tankn"] == pytest.approx(0.2, abs=2e-3)
    assert state["mean"]["xvco.xvar.g1p"] == pytest.approx(0.6, abs=1e-3)
    assert state["nodes"] == ["xvco.xvar.g1p"]


def test_cycle_state_fails_without_tank_voltages():
    with pytest.raises(measure.MeasureError):
        noise.cycle_state(["time", "v(tankp)"], np.zeros((10, 2)))


def test_offsets_must_rise():
    with pytest.raises(measure.MeasureError):
        noise.oscillator_sources("h", "n", "/nonexistent", 5, 0.6, [1e6, 1e5])
