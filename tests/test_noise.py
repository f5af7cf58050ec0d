import numpy as np
import pytest

from fukal import noise
from fukal.corners import ROOT, header
from fukal.ngspice import SimulationError
from fukal.oscillator import subcircuits

CASES = ROOT / "tests" / "cases"
F0 = 4.0e9


def grid():
    return noise.offset_grid()


# integration

def test_grid_spans_the_band_densely():
    offsets = grid()
    assert offsets[0] == pytest.approx(10e3, rel=1e-12)
    assert offsets[-1] == pytest.approx(40e6, rel=1e-12)
    per_decade = (offsets.size - 1) / np.log10(40e6 / 10e3)
    assert per_decade >= 20


def test_flat_phase_noise_gives_its_closed_form():
    # sqrt(2 * 1e-12 * (40 MHz - 10 kHz)) / (2 pi 4 GHz)
    offsets = grid()
    jitter = noise.integrated_jitter(offsets, np.full(offsets.size, 1e-12), F0)
    assert jitter == pytest.approx(0.355837e-12, rel=1e-5)


def test_one_over_f_squared_gives_its_closed_form():
    # L = 1e-2 / f^2 (-100 dBc/Hz at 10 kHz): sqrt(2 * 1e-2 * (1/10k - 1/40M)) / (2 pi 4 GHz)
    offsets = grid()
    jitter = noise.integrated_jitter(offsets, 1e-2 / offsets ** 2, F0)
    assert jitter == pytest.approx(0.0562627e-12, rel=2e-3)


def test_jitter_scales_with_the_carrier_and_the_square_root_of_the_density():
    offsets = grid()
    base = noise.integrated_jitter(offsets, np.full(offsets.size, 1e-12), F0)
    assert noise.integrated_jitter(offsets, np.full(offsets.size, 4e-12), F0) == pytest.approx(2 * base)
    assert noise.integrated_jitter(offsets, np.full(offsets.size, 1e-12), 2 * F0) == pytest.approx(base / 2)


@pytest.mark.parametrize("change", ["short", "nan", "negative", "falling", "carrier"])
def test_unusable_phase_noise_raises(change):
    offsets = grid()
    density = np.full(offsets.size, 1e-12)
    f0 = F0
    if change == "short":
        offsets, density = offsets[:-5], density[:-5]
    elif change == "nan":
        density[3] = np.nan
    elif change == "negative":
        density[3] = -1e-12
    elif change == "falling":
        offsets = offsets[::-1]
    else:
        f0 = 0.0
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(offsets, density, f0)


def test_root_sum_square_of_unequal_sources_in_both_orders():
    assert noise.root_sum_square([0.3, 0.4]) == pytest.approx(0.5)
    assert noise.root_sum_square([0.4, 0.3]) == pytest.approx(0.5)
    with pytest.raises(noise.NoiseError):
        noise.root_sum_square([0.3, np.nan])
    with pytest.raises(noise.NoiseError):
        noise.root_sum_square([])


def test_total_jitter_is_the_root_sum_square_of_the_sources():
    offsets = grid()
    low = np.full(offsets.size, 1e-12)
    steep = 1e-2 / offsets ** 2
    parts = [noise.integrated_jitter(offsets, density, F0) for density in (low, steep)]
    total = noise.integrated_jitter(offsets, low + steep, F0)
    assert total == pytest.approx(noise.root_sum_square(parts), rel=1e-12)
    assert total == pytest.approx(noise.root_sum_square(parts[::-1]), rel=1e-12)


# shaping

CORNER = 2e6


def integrator(offsets):
    # G = fc / (j f): a first-order loop with its crossover at fc
    return CORNER / (1j * offsets)


def test_high_pass_and_low_pass_limits():
    offsets = np.array([1e3, 1e9])
    shapes = noise.loop_shapes(integrator(offsets), 32)
    assert shapes["high"][0] == pytest.approx((1e3 / CORNER) ** 2, rel=1e-3)
    assert shapes["high"][1] == pytest.approx(1.0, rel=1e-3)
    assert shapes["low"][0] == pytest.approx(32 ** 2, rel=1e-3)
    assert shapes["low"][1] == pytest.approx(32 ** 2 * (CORNER / 1e9) ** 2, rel=1e-3)


def test_reference_side_scales_with_n_squared():
    offsets = np.array([1e4])
    low_32 = noise.loop_shapes(integrator(offsets), 32)["low"][0]
    low_31 = noise.loop_shapes(integrator(offsets), 31)["low"][0]
    assert low_32 / low_31 == pytest.approx((32 / 31) ** 2, rel=1e-6)


def test_shaped_sources_halve_a_one_sided_density_and_keep_an_ssb_one():
    offsets = np.array([1e3, 1e9])
    gain = integrator(offsets)
    shaped = noise.shaped_sources(gain, 32, oscillator={"core": np.array([1e-12, 1e-12])},
                                  reference={"pump": np.array([2e-12, 2e-12])},
                                  tuning={"loop_filter": np.array([2e-12, 2e-12])})
    # oscillator L passes above the loop, S_phi at the PFD comes out as N^2 S_phi / 2 inside it
    assert shaped["core"][1] == pytest.approx(1e-12, rel=1e-3)
    assert shaped["pump"][0] == pytest.approx(0.5 * 2e-12 * 32 ** 2, rel=1e-3)
    assert shaped["loop_filter"][1] == pytest.approx(1e-12, rel=1e-3)
    assert shaped["core"][0] < 1e-17


def test_a_source_named_twice_raises():
    gain = integrator(np.array([1e4, 1e6]))
    with pytest.raises(noise.NoiseError):
        noise.shaped_sources(gain, 32, oscillator={"pump": np.ones(2)}, reference={"pump": np.ones(2)})
    with pytest.raises(noise.NoiseError):
        noise.shaped_sources(gain, 32, oscillator={"core": np.ones(3)})


# referral to the PFD input and to vtune

def test_pump_current_to_phase():
    # (2 pi / 250 uA)^2 * 1e-22 A^2/Hz
    assert noise.pump_phase(1e-22, 250e-6) == pytest.approx(6.31655e-14, rel=1e-5)
    with pytest.raises(noise.NoiseError):
        noise.pump_phase(1e-22, 0.0)


def test_time_and_vtune_to_phase():
    assert noise.time_phase(1e-34, 125e6) == pytest.approx(1e-34 * (2 * np.pi * 125e6) ** 2)
    assert noise.tuning_phase(1e-16, 120e6, 1e6) == pytest.approx(1e-16 * 120 ** 2)


FREQUENCY = np.logspace(3, 11, 81)


def test_folding_of_white_noise_gives_the_duty():
    density = np.full(FREQUENCY.size, 1e-22)
    offsets = grid()
    for duty in (0.023, 0.2):
        result = noise.folded(FREQUENCY, density, duty, offsets)
        assert result == pytest.approx(np.full(offsets.size, duty * 1e-22), rel=1e-3)


def test_folding_of_slow_noise_gives_the_duty_squared():
    # 1/f^3 falls far below any fold at the harmonics
    density = 1e-12 * (1e3 / FREQUENCY) ** 3
    offsets = np.array([1e4, 1e5])
    result = noise.folded(FREQUENCY, density, 0.023, offsets)
    expected = 0.023 ** 2 * noise.spectrum_at(FREQUENCY, density, offsets)
    assert result == pytest.approx(expected, rel=1e-3)


def test_folding_refuses_a_bad_duty_or_a_short_sweep():
    density = np.full(FREQUENCY.size, 1e-22)
    with pytest.raises(noise.NoiseError):
        noise.folded(FREQUENCY, density, 1.2, grid())
    with pytest.raises(noise.NoiseError):
        noise.folded(FREQUENCY[:60], density[:60], 0.02, grid())


def test_edge_time_density_of_white_noise():
    # sigma^2 = S_i t_w / (2 I^2) per edge with t_w = vdd / (2 slew); one-sided 2 sigma^2 T
    density = np.full(FREQUENCY.size, 1e-23)
    current, slew, vdd = 300e-6, 30e9, 1.8
    window = 0.5 * vdd / slew
    expected = 2 * (1e-23 * window / (2 * current ** 2)) * 8e-9
    result = noise.edge_time_density(FREQUENCY, density, current, slew, vdd, grid())
    assert result == pytest.approx(np.full(grid().size, expected), rel=1e-3)
    slower = noise.edge_time_density(FREQUENCY, density, current, slew / 2, vdd, grid())
    assert slower[0] == pytest.approx(2 * result[0], rel=1e-3)


# .noise output

def test_read_spectra_reads_a_wrdata_file():
    frequency, spectra = noise.read_spectra(CASES / "noise_spectrum.txt", ["noise"])
    assert frequency.size == 25
    assert spectra["noise"][0] == pytest.approx(1.001e-19)


@pytest.mark.parametrize("name", ["noise_spectrum_garbled.txt", "noise_spectrum_short.txt", "no_such_file.txt"])
def test_missing_or_garbled_noise_output_raises(name):
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(CASES / name, ["noise"])


def test_a_spectrum_with_the_wrong_columns_raises():
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(CASES / "noise_spectrum.txt", ["noise", "other"])


def write_raw(path, names, table, flags="real"):
    lines = ["Title: test", "Plotname: noise", f"Flags: {flags}", f"No. Variables: {len(names)}",
             f"No. Points: {table.shape[0]}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def test_binary_raw_round_trip_and_a_cut_file(tmp_path):
    table = np.arange(12.0).reshape(4, 3)
    write_raw(tmp_path / "good.raw", ["frequency", "a", "b"], table)
    names, read = noise.read_binary_raw(tmp_path / "good.raw")
    assert names == ["frequency", "a", "b"]
    assert np.array_equal(read, table)
    content = (tmp_path / "good.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(content[:-8])
    (tmp_path / "torn.raw").write_bytes(content[:-3])
    with pytest.raises(noise.NoiseError):
        noise.read_binary_raw(tmp_path / "torn.raw")
    with pytest.raises(noise.NoiseError):
        noise.read_binary_raw(tmp_path / "cut.raw")
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n")
    with pytest.raises(noise.NoiseError):
        noise.read_binary_raw(tmp_path / "text.raw")


NAMES = ["frequency", "inoise_spectrum", "onoise.m.xcp.xsrc.msky130_fd_pr__pfet_01v8",
         "onoise.m.xcp.xsrc.msky130_fd_pr__pfet_01v8.id", "onoise.m.xcp.xsrc.msky130_fd_pr__pfet_01v8.1overf",
         "onoise.r.xbias.xrb_1.rsky130", "onoise.r.xbias.xrb_1.rsky130.thermal", "onoise_spectrum"]


def device_table(total):
    # pump device 3 = 2 + 1, bias resistor 1, total as given
    return np.array([[1e3, 0.0, 3.0, 2.0, 1.0, 1.0, 1.0, total]])


def test_device_totals_skip_the_generators():
    totals = noise.device_totals(NAMES)
    assert sorted(totals) == ["onoise.m.xcp.xsrc.msky130_fd_pr__pfet_01v8", "onoise.r.xbias.xrb_1.rsky130"]


def test_grouped_noise_splits_pump_and_bias():
    _, groups = noise.grouped_noise(NAMES, device_table(4.0), {"pump": ".xcp.", "pump_bias": ".xbias."})
    assert groups["pump"][0] == pytest.approx(3.0)
    assert groups["pump_bias"][0] == pytest.approx(1.0)


def test_grouped_noise_raises_on_a_stray_device_or_a_missed_total():
    with pytest.raises(noise.NoiseError):
        noise.grouped_noise(NAMES, device_table(8.0), {"pump": ".xcp.", "pump_bias": ".xbias."})
    with pytest.raises(noise.NoiseError):
        noise.grouped_noise(NAMES, device_table(4.0), {"pump": ".xcp."})


# edge paths

def ramp(time_axis, at, slew, rising, vdd=1.8):
    level = 0.5 * vdd + slew * (time_axis - at) * (1 if rising else -1)
    return np.clip(level, 0.0, vdd)


def test_stage_points_walk_back_along_the_path():
    time_axis = np.arange(0, 3e-9, 1e-12)
    # a toggles twice; the path output c is set by the later fall of a
    a = np.minimum(ramp(time_axis, 0.6e-9, 20e9, True), ramp(time_axis, 1.5e-9, 20e9, False))
    b = ramp(time_axis, 1.55e-9, 30e9, True)
    c = ramp(time_axis, 1.62e-9, 40e9, False)
    points = noise.stage_points(time_axis, {"a": a, "b": b, "c": c}, ["a", "b", "c"], 1.7e-9, 1.8)
    assert [point["node"] for point in points] == ["a", "b", "c"]
    assert [point["time"] for point in points] == pytest.approx([1.5e-9, 1.55e-9, 1.62e-9], abs=1e-13)
    assert [point["slew"] for point in points] == pytest.approx([20e9, 30e9, 40e9], rel=1e-6)


def test_stage_points_raise_when_a_stage_never_switched():
    time_axis = np.arange(0, 3e-9, 1e-12)
    flat = np.zeros(time_axis.size)
    c = ramp(time_axis, 1.62e-9, 40e9, False)
    with pytest.raises(noise.NoiseError):
        noise.stage_points(time_axis, {"a": flat, "c": c}, ["a", "c"], 1.7e-9, 1.8)


def test_path_end_keeps_away_from_the_other_input():
    time_axis = np.arange(0, 30e-9, 2e-12)
    wave = np.zeros(time_axis.size)
    for at in (4e-9, 12e-9, 20e-9):
        wave = np.maximum(wave, np.minimum(ramp(time_axis, at, 20e9, True), ramp(time_axis, at + 4e-9, 20e9, False)))
    assert noise.path_end(time_axis, {"x": wave}, "x", 1.8, 0.0, [np.array([20.3e-9])]) == pytest.approx(12e-9)
    with pytest.raises(noise.NoiseError):
        noise.path_end(time_axis, {"x": wave}, "x", 1.8, 0.0, [np.array([4.2e-9, 12.2e-9, 20.2e-9])])


def test_leaf_nodes_resolve_the_counter_inside_the_divider():
    text = "\n".join((ROOT / "spice" / name).read_text() for name in ("divider.spice", "pcounter.spice",
                                                                      "scounter.spice", "prescaler.spice"))
    leaf = noise.leaf_nodes(subcircuits(text), "xdiv.xp")
    assert leaf["subckt"] == "pcounter"
    assert leaf["ports"]["clk"] == "xdiv.pclk"
    assert leaf["ports"]["fdiv"] == "fdiv"
    assert leaf["ports"]["p3"] == "vdd"
    assert "f3_y" in leaf["gates"] and "f3_c" not in leaf["gates"]
    assert noise.flat_node(leaf, "n3") == "xdiv.xp.n3"


# the oscillator part, stubbed

def stub(monkeypatch, result):
    monkeypatch.setattr(noise.noise_oscillator, "oscillator_sources", lambda *args: result)


def test_oscillator_part_passes_its_sources_through(monkeypatch):
    offsets = grid()
    stub(monkeypatch, {"f0": 4.001e9, "sources": {"core": np.full(offsets.size, 1e-14)}, "notes": ["run"]})
    f0, sources, notes = noise.oscillator_part("h", "n", "f", 5, 0.6, offsets)
    assert f0 == pytest.approx(4.001e9)
    assert sources["core"][0] == pytest.approx(1e-14)
    assert notes == ["run"]


@pytest.mark.parametrize("result", [
    {"f0": 3.5e9, "sources": {"core": None}},
    {"f0": 4.0e9, "sources": {}},
    {"f0": 4.0e9, "sources": {"core": "x"}},
    {"sources": {"core": None}},
])
def test_oscillator_part_refuses_an_unusable_result(monkeypatch, result):
    offsets = grid()
    result = dict(result)
    if "core" in result["sources"] and result["sources"]["core"] is None:
        result["sources"] = {"core": -np.ones(offsets.size)}
    stub(monkeypatch, result)
    with pytest.raises(noise.NoiseError):
        noise.oscillator_part("h", "n", "f", 5, 0.6, offsets)


# the lf cell's noise in ngspice

@pytest.fixture(scope="module")
def header_tt(tmp_path_factory):
    path = tmp_path_factory.mktemp("noise") / "header.spice"
    path.write_text(header("tt"))
    return path


def thermal_at_vtune(r1, r3, c_cp_out, c_vtune, kelvin=300.15):
    # below every corner the capacitors divide each resistor's noise onto vtune
    c1, c2, c3 = 80e-12, 0.65e-12 + c_cp_out, 1.81e-12 + c_vtune
    total = c1 + c2 + c3
    return 4 * 1.380649e-23 * kelvin * (r1 * (c1 / total) ** 2 + r3 * ((c1 + c2) / total) ** 2)


def test_lf_noise_is_the_resistors_thermal_noise(header_tt, tmp_path):
    frequency, density = noise.filter_noise(header_tt, ROOT / "spice" / "lf.spice", tmp_path, 0.8,
                                            0.07e-12, 0.48e-12, 0.8)
    low = noise.spectrum_at(frequency, density, 10e3)
    assert low == pytest.approx(thermal_at_vtune(12.87e3, 2.33e3, 0.07e-12, 0.48e-12), rel=0.05)

    text = (ROOT / "spice" / "lf.spice").read_text().replace("w=1 l=38.45", "w=1 l=18.65")
    halved = tmp_path / "halved_r1.spice"
    halved.write_text(text)
    frequency, density = noise.filter_noise(header_tt, halved, tmp_path, 0.8, 0.07e-12, 0.48e-12, 0.8)
    assert noise.spectrum_at(frequency, density, 10e3) == pytest.approx(
        thermal_at_vtune(6.44e3, 2.33e3, 0.07e-12, 0.48e-12), rel=0.05)


def test_lf_noise_fails_without_the_cell(header_tt, tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")
    with pytest.raises((SimulationError, noise.NoiseError)):
        noise.filter_noise(header_tt, empty, tmp_path, 0.8, 0.07e-12, 0.48e-12, 0.8)


def test_held_deck_holds_gates_and_frees_stack_nodes():
    library = subcircuits((ROOT / "spice" / "pfd.spice").read_text())
    leaf = noise.leaf_nodes(library, "xpfd")
    bias = {noise.flat_node(leaf, node): 0.5 for node in leaf["gates"] | {"up_stateb"}}
    deck = noise.held_deck("header.spice", "cells.spice", 1.8,
                           {"leaf": leaf, "local": "up_stateb", "node": "xpfd.up_stateb", "bias": bias})
    lines = deck.splitlines()
    assert "Vsense level xstage.up_stateb 0" in lines
    assert any(line.startswith("Vhold_rstb xstage.rstb 0") for line in lines)
    assert any(line.startswith("Vhold_ref port_ref 0") for line in lines)
    # the set stack's inner nodes stay free, so its lower devices reach the output
    assert not any("up_setx" in line or "up_sety" in line for line in lines if line.startswith("V"))
    assert not any(line.startswith("Vhold_up_stateb") for line in lines)


def test_bench_prints_every_source_and_the_estimate_line(monkeypatch, tmp_path, capsys):
    offsets = grid()
    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(noise.blocks, "lock_point", lambda *args: {"band": 5, "vtune": 0.6, "coeffs": [4e9, 1e8, 0, 0]})
    gain = integrator(offsets)
    monkeypatch.setattr(noise, "loop_gain", lambda *args: {
        "gain": gain, "icp": 250e-6, "kvco": 120e6, "reset": 186e-12, "c_cp_out": 70e-15, "c_vtune": 480e-15,
        "bandwidth": 2.5e6, "delay": 0.2e-9})
    monkeypatch.setattr(noise, "reference_sources", lambda *args: {"pump": np.full(offsets.size, 2e-15),
                                                                   "pfd": np.full(offsets.size, 1e-15)})
    monkeypatch.setattr(noise, "filter_noise", lambda *args: (FREQUENCY, np.full(FREQUENCY.size, 2.3e-16)))
    stub(monkeypatch, {"f0": 4.0e9, "sources": {"core": 1e-2 / offsets ** 2}, "notes": []})
    noise.bench()
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line and not line.startswith("#"))
    assert set(figures) == {"jitter_ps", "jitter_core_ps", "jitter_pump_ps", "jitter_pfd_ps", "jitter_loop_filter_ps"}
    parts = [float(figures[name]) for name in figures if name != "jitter_ps"]
    assert float(figures["jitter_ps"]) == pytest.approx(noise.root_sum_square(parts), rel=1e-3)
    assert any(line.startswith("#") and "estimate" in line for line in lines)
    table = np.loadtxt(tmp_path / "phase_noise.csv", delimiter=",", skiprows=1)
    assert table.shape == (offsets.size, 6)
    assert table[:, 1] == pytest.approx(np.sum(table[:, 2:], axis=1), rel=1e-5)


def test_conduction_time_of_known_pulses():
    # a 300 ps pulse of 1 mA each 8 ns; above 125 uA for 300 ps less the ramps' share
    time_axis = np.arange(0, 26e-9, 1e-12)
    current = np.zeros(time_axis.size)
    for start in (2e-9, 10e-9, 18e-9):
        current = np.maximum(current, np.clip(np.minimum(time_axis - start, start + 300e-12 - time_axis) / 50e-12,
                                              0, 1) * 1e-3)
    on = noise.conduction_time(time_axis, -current, 125e-6, 9e-9)
    assert on == pytest.approx(300e-12 - 2 * 50e-12 * 0.125, abs=2e-12)
    assert noise.conduction_time(time_axis, current, 875e-6, 9e-9) == pytest.approx(300e-12 - 2 * 50e-12 * 0.875,
                                                                                   abs=2e-12)


def test_conduction_time_refuses_a_silent_switch_or_a_short_run():
    time_axis = np.arange(0, 26e-9, 1e-12)
    with pytest.raises(noise.NoiseError):
        noise.conduction_time(time_axis, np.zeros(time_axis.size), 125e-6, 9e-9)
    with pytest.raises(noise.NoiseError):
        noise.conduction_time(time_axis[:5000], np.ones(5000), 125e-6, 9e-9)
    with pytest.raises(noise.NoiseError):
        noise.conduction_time(time_axis, np.full(time_axis.size, np.nan), 125e-6, 9e-9)


@pytest.mark.parametrize("pump, bias", [(3.0, 1.0), (1.0, 3.0)])
def test_leading_devices_rank_by_share(pump, bias):
    table = np.array([[1e8, 0.0, pump, pump, 0.0, bias, bias, pump + bias]])
    leaders = noise.leading_devices(NAMES, table, 1e8)
    assert [name for name, _ in leaders] == (["xcp.xsrc", "xbias.xrb_1"] if pump > bias else ["xbias.xrb_1", "xcp.xsrc"])
    assert leaders[0][1] == pytest.approx(0.75)
