import importlib.util

import numpy as np
import pytest

from fukal import measure, oscillator
from fukal.corners import ROOT

PHASE = np.linspace(0, 2 * np.pi, 201)


def load_step():
    spec = importlib.util.spec_from_file_location("vco_step", ROOT / "benches" / "blocks" / "vco_step.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def nmos(name, d, g, s, b="0"):
    return {"name": name, "polarity": "n", "d": d, "g": g, "s": s, "b": b}


def pmos(name, d, g, s, b):
    return {"name": name, "polarity": "p", "d": d, "g": g, "s": s, "b": b}


def varactor_voltages(bias, swing, vtune):
    return {"gate": bias + swing * np.sin(PHASE), "vtune": np.full(PHASE.size, vtune)}


# device range

def test_varactor_gate_to_channel_known_answer():
    voltages = varactor_voltages(1.55, 0.6, 0.35)
    found = oscillator.device_range(voltages, [nmos("xv", "vtune", "gate", "vtune")])
    assert found["value"] == pytest.approx(1.80, abs=1e-3)
    assert found["device"] == "xv"
    assert found["pair"] in ("gs", "gd")


def test_drain_source_is_judged():
    voltages = {"a": 1.0 + 1.0 * np.sin(PHASE), "b": 1.0 - 1.0 * np.sin(PHASE), "g": np.full(PHASE.size, 0.9)}
    found = oscillator.device_range(voltages, [nmos("xs", "a", "g", "b")])
    assert found["value"] == pytest.approx(2.0, abs=1e-3)
    assert found["pair"] == "ds"


def test_forward_bulk_reads_above_the_limit():
    # source 0.4 V below the grounded bulk of an NMOS: 0.1 V past +0.3 V
    voltages = {"d": np.full(PHASE.size, 0.5), "g": np.full(PHASE.size, 0.2), "s": -0.4 + 0 * PHASE}
    found = oscillator.device_range(voltages, [nmos("xn", "d", "g", "s")])
    assert found["value"] == pytest.approx(2.05)
    assert found["pair"] == "bs"


def test_pmos_bulk_is_mirrored():
    flat = np.full(PHASE.size, 1.0)
    voltages = {"d": flat, "g": flat, "s": np.full(PHASE.size, 1.8), "w": np.full(PHASE.size, 1.8)}
    found = oscillator.device_range(voltages, [pmos("xp", "d", "g", "s", "w")])
    # bulk at the source: 0.3 V of margin to the forward end
    assert found["value"] == pytest.approx(1.65)
    voltages["s"] = np.full(PHASE.size, 2.2)
    found = oscillator.device_range(voltages, [pmos("xp", "d", "g", "s", "w")])
    assert found["value"] == pytest.approx(2.05)
    assert found["pair"] == "bs"


def test_worst_device_in_both_orders():
    voltages = {**varactor_voltages(1.55, 0.6, 0.35), "low": 0.76 + 0.6 * np.sin(PHASE)}
    high = nmos("xhigh", "vtune", "gate", "vtune")
    low = nmos("xlow", "vtune", "low", "vtune")
    assert oscillator.device_range(voltages, [high, low])["device"] == "xhigh"
    assert oscillator.device_range(voltages, [low, high])["device"] == "xhigh"


def test_missing_node_fails():
    with pytest.raises(measure.MeasureError):
        oscillator.device_range({"vtune": np.zeros(5)}, [nmos("xv", "vtune", "gate", "vtune")])


def test_garbled_waveforms_fail():
    bad = varactor_voltages(1.55, 0.6, 0.35)
    bad["gate"][3] = np.nan
    with pytest.raises(measure.MeasureError):
        oscillator.device_range(bad, [nmos("xv", "vtune", "gate", "vtune")])
    short = varactor_voltages(1.55, 0.6, 0.35)
    short["gate"] = short["gate"][:50]
    with pytest.raises(measure.MeasureError):
        oscillator.device_range(short, [nmos("xv", "vtune", "gate", "vtune")])
    with pytest.raises(measure.MeasureError):
        oscillator.device_range(varactor_voltages(1.55, 0.6, 0.35), [])


# device list from the netlist

NETLIST = """
.subckt leaf vss a b vtune
Xm1 vtune a vtune vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xm2 b a inner vss
+ sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xr a inner vss sky130_fd_pr__res_high_po_0p35 l=10
.ends leaf
.subckt vco vdd vss en iref vtune band3 band2 band1 band0 tankp tankn settle
Xleaf vss tankp tankn vtune leaf
.ends vco
"""


def test_tank_devices_flatten_names():
    devices = {device["name"]: device for device in oscillator.tank_devices(NETLIST)}
    assert set(devices) == {"xvco.xleaf.xm1", "xvco.xleaf.xm2"}
    first = devices["xvco.xleaf.xm1"]
    assert (first["d"], first["g"], first["s"], first["b"], first["polarity"]) == ("vtune", "tankp", "vtune", "0", "n")
    second = devices["xvco.xleaf.xm2"]
    assert (second["d"], second["s"], second["polarity"]) == ("tankn", "xvco.xleaf.inner", "p")
    assert oscillator.probe_nodes(devices.values()) == ["tankn", "tankp", "vtune", "xvco.xleaf.inner"]


def test_tank_devices_reject_a_broken_netlist():
    with pytest.raises(measure.MeasureError):
        oscillator.tank_devices(NETLIST.replace(".subckt vco", ".subckt other"))
    with pytest.raises(measure.MeasureError):
        oscillator.tank_devices(NETLIST.replace("Xleaf vss tankp tankn vtune leaf", "Xleaf vss tankp vtune leaf"))


def test_the_project_netlist_holds_every_tank_device():
    text = "".join((ROOT / "spice" / f"{name}.spice").read_text()
                   for name in ("vco_core", "varactor", "cap_bank", "vco"))
    devices = oscillator.tank_devices(text)
    names = {device["name"] for device in devices}
    assert {"xvco.xcore.xn1", "xvco.xcore.xp1", "xvco.xbank.xs1"} <= names
    assert any(name.startswith("xvco.xvar.") for name in names)


# step response

def test_settle_time_known_answer():
    step = load_step()
    time = np.linspace(0, 200e-9, 20001)
    change = np.where(time >= 20e-9, 1.0 - np.exp(-(time - 20e-9) / 10e-9), 0.0)
    taken, final = step.settle_time(time, change, 20e-9)
    assert final == pytest.approx(1.0, abs=1e-4)
    assert taken == pytest.approx(10e-9 * np.log(50), rel=0.01)


def test_settle_time_of_a_falling_step():
    step = load_step()
    time = np.linspace(0, 200e-9, 20001)
    change = np.where(time >= 20e-9, -3.0 * (1.0 - np.exp(-(time - 20e-9) / 5e-9)), 0.0)
    taken, final = step.settle_time(time, change, 20e-9)
    assert final == pytest.approx(-3.0, abs=1e-3)
    assert taken == pytest.approx(5e-9 * np.log(50), rel=0.01)


def test_settle_time_fails_without_a_change():
    step = load_step()
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(measure.MeasureError):
        step.settle_time(time, np.zeros_like(time), 10e-9)
    with pytest.raises(measure.MeasureError):
        step.settle_time(time, np.full(time.size - 1, 1.0), 10e-9)


def test_smooth_removes_a_fast_ripple():
    step = load_step()
    time = np.sort(np.random.default_rng(3).uniform(0, 40e-9, 20000))
    value = 0.5 + 0.2 * np.sin(2 * np.pi * 8e9 * time)
    grid, mean = step.smooth(time, value, 2e-9)
    assert np.max(np.abs(mean - 0.5)) < 2e-3
