"""Oscillator runs shared by the osc, drift, pump and loop benches."""

import re
from pathlib import Path

import numpy as np

from . import measure
from .pump import coil_susceptance, cycle_mean, differential_capacitance, fundamental
from .corners import ROOT
from .ngspice import read_wrdata, run
from . import settings

SETTLE = 25e-9
WINDOW = 4e-9
KICK = 0.1

# Start-up kick: 2 mA for 50 ps puts about 0.13 V across the tank without
# moving its common mode from the operating point. A start from .ic values
# about vdd/2 put the tank 0.23 V above its running common mode at tt, and the
# charge that this left on the temperature group's coupling capacitors took
# over 300 ns to leak away through the group's bias node, moving the
# frequency by 10 MHz after the window.
KICK_CURRENT = 2e-3
KICK_WIDTH = 50e-12

# When Newton, gmin stepping and source stepping all fail, ngspice finds the
# operating point by a transient of its own, by default 10 us, which a running
# 4 GHz tank stretches past every time-out. Under sign-off's settings the
# model_passives bench at ff hung so at band 0 (all three steps failed, with
# or without out_buf's trim held), while the same deck converged by source
# stepping without them. That transient is cut to 20 ns; the runs then settle
# for 25 ns more before their window, and ngspice.run notes each such start.
OP_FALLBACK = "optran 1 1 1 10p 20n 0"

# out_buf's trim at the start of a transient, in the middle of the settled
# trims of the five corners (0.95 to 1.25 V, osc bench)
TRIM_START = 1.1

# Range of the kit's models of its 1.8 V devices
DEVICE_LIMIT = 1.95
BULK_FORWARD = 0.3


def bits(band):
    if not 0 <= band <= 15:
        raise ValueError(f"band {band} outside 0..15")
    return [(band >> bit) & 1 for bit in (3, 2, 1, 0)]


def circuit(header, netlist, band, cp_source, name="osc", drive="lf", settle=True):
    """Oscillator, bias, lf, buffers, coil and loads, vtune driven through lf from cp_out.

    cp_source is the value of the source on cp_out (a level or a PWL). The
    preset is off, so vtune sees R3, C3 and the varactor's own charge as it
    does in the loop. drive="source" puts the source on vtune itself, which
    only the comparison of the two drives uses. settle holds the tail gate
    filter shorted, as the controller does while the oscillator starts, so
    that a run read tens of ns after the kick sees the tail settled.
    """
    levels = " ".join(f"{value}" for value in bits(band))
    settle_level = "{vdd}" if settle else "0"
    b3, b2, b1, b0 = ("{vdd}" if value else "0" for value in bits(band))
    if drive == "lf":
        tune = f"Vcp cp_out 0 {cp_source}\nXlf 0 cp_out vtune vmid preset lf"
    elif drive == "source":
        tune = f"Vtune vtune 0 {cp_source}"
    else:
        raise ValueError(f"unknown drive {drive!r}")
    return f"""* {name}: band {band} ({levels}), vtune through lf
.include {header}
.include {netlist}
.include {ROOT}/spice/vco.spice
.include {ROOT}/benches/coil.spice

Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vmc mc 0 {{vdd}}
Vpreset preset 0 0
Vsettle settle 0 {settle_level}
Vb3 b3 0 {b3}
Vb2 b2 0 {b2}
Vb1 b1 0 {b1}
Vb0 b0 0 {b0}

Xbias vdd 0 en iref_cp iref_vco vmid bias
{tune}
Xvco vdd 0 en iref_vco vtune b3 b2 b1 b0 tankp tankn settle vco
Xcoil tankp tankn 0 coil
Xvbuf vdd 0 en tankp clk_div vco_buf
Xpre vdd 0 clk_div mc pre_out prescaler
Cpre pre_out 0 26f
* The prescaler's dynamic stages sit half on with clk_div at the buffer's DC level, and with its
* low-threshold stacks gmin and source stepping failed at ff with high resistors and MIM, after
* which ngspice's transient operating point ran for over 25 minutes. A start with clk_div low
* lets source stepping finish.
.nodeset v(clk_div)=0
* out_buf's duty loop closes at DC through its 4 pF integrator with a very high gain, and at ff
* band 1 the operating point then did not converge in 15 minutes, with or without a .nodeset of
* the trim. The trim is held mid-range for the operating point, which opens that loop, and
* integrates from there. Under sign-off's settings that alone did not converge at ff with high
* passives and band 0, which the shortened transient operating point (OP_FALLBACK) mends.
.ic v(xobuf.trim)={TRIM_START}
Xobuf vdd 0 en tankn clk_out out_buf
Cload clk_out 0 200f

Ikick tankn tankp PULSE(0 {KICK_CURRENT:g} 0 10p 10p {KICK_WIDTH:g} 1)
.options method=trap
"""


def deck(header, netlist, band, vtune, name="osc", probes=(), drive="lf", data="tank.dat"):
    """The oscillator at one band and vtune, writing the tank and probes over the window into data."""
    stop = SETTLE + WINDOW
    vectors = " ".join(f"v({node})" for node in ("tankp", "tankn", "vtune", *probes))
    return circuit(header, netlist, band, f"{vtune}", name, drive) + f""".control
set num_threads=1
{OP_FALLBACK}
save {vectors}
tran {settings.MAX_STEP} {stop} {SETTLE} {settings.MAX_STEP}
wrdata {data} {vectors}
.endc
.end
"""


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Ports and instance lines of each subcircuit in a netlist, by lowercase name."""
    found = {}
    current = None
    for line in _logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = {"ports": [word for word in words[2:] if "=" not in word], "instances": []}
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            found[current]["instances"].append(words)
    return found


def tank_devices(netlist_text, top="vco", instance="xvco",
                 ports=("vdd", "0", "en", "iref_vco", "vtune", "b3", "b2", "b1", "b0", "tankp", "tankn",
                        "settle")):
    """Every kit MOSFET under the oscillator, with its flat drain, gate, source and bulk nodes.

    Nodes are named as ngspice names them in the osc deck (xvco.xvar.g1p).
    """
    library = subcircuits(netlist_text)
    if top not in library:
        raise measure.MeasureError(f"no subcircuit {top} in the netlist")
    devices = []

    def walk(name, prefix, mapping):
        for words in library[name]["instances"]:
            nodes = [word for word in words[1:] if "=" not in word]
            model, nodes = nodes[-1], nodes[:-1]
            flat = [mapping.get(node, "0" if node in ("0", "gnd") else f"{prefix}.{node}") for node in nodes]
            path = f"{prefix}.{words[0]}"
            kind = re.match(r"sky130_fd_pr__([np])fet_", model)
            if kind:
                if len(flat) != 4:
                    raise measure.MeasureError(f"{path}: a MOSFET needs four nodes")
                devices.append({"name": path, "polarity": kind.group(1),
                                "d": flat[0], "g": flat[1], "s": flat[2], "b": flat[3]})
            elif model in library:
                inner = library[model]["ports"]
                if len(inner) != len(flat):
                    raise measure.MeasureError(f"{path}: {len(flat)} nodes for {len(inner)} ports of {model}")
                walk(model, path, dict(zip(inner, flat)))

    outer = library[top]["ports"]
    if len(outer) != len(ports):
        raise measure.MeasureError(f"{top} has {len(outer)} ports, the deck gives {len(ports)}")
    walk(top, instance, dict(zip(outer, ports)))
    if not devices:
        raise measure.MeasureError(f"no MOSFET under {top}")
    return devices


def probe_nodes(devices):
    return sorted({device[pin] for device in devices for pin in "dgsb"} - {"0"})


def device_range(voltages, devices):
    """Largest terminal voltage of the tank's devices against the kit's model range.

    voltages maps node names to equal arrays over a cycle or more. Returns the
    figure (the largest of |vgs|, |vgd|, |vds| and, for the bulk, 1.95 V less
    its margin to the nearer end of +0.3 to -1.95 V, signs mirrored for a
    PMOS), the device and the pair that set it. The bulk is taken against the
    lower terminal of an NMOS and the higher of a PMOS, which is the source
    that the model sees.
    """
    if not devices:
        raise measure.MeasureError("no devices to judge")
    worst = (-np.inf, None, None)
    length = None
    for device in devices:
        values = {}
        for pin in "dgsb":
            node = device[pin]
            if node == "0":
                values[pin] = 0.0
                continue
            if node not in voltages:
                raise measure.MeasureError(f"{device['name']}: no voltage of node {node}")
            array = np.asarray(voltages[node], dtype=float)
            if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)):
                raise measure.MeasureError(f"{device['name']}: node {node} holds no usable waveform")
            if length is not None and array.size != length:
                raise measure.MeasureError(f"node {node} has {array.size} points, others {length}")
            length = array.size
            values[pin] = array
        d, g, s, b = (values[pin] for pin in "dgsb")
        if device["polarity"] == "n":
            bulk = b - np.minimum(d, s)
        elif device["polarity"] == "p":
            bulk = np.maximum(d, s) - b
        else:
            raise measure.MeasureError(f"{device['name']}: unknown polarity {device['polarity']!r}")
        margin = np.minimum(bulk + DEVICE_LIMIT, BULK_FORWARD - bulk)
        pairs = {"gs": np.abs(g - s), "gd": np.abs(g - d), "ds": np.abs(d - s),
                 "bs": DEVICE_LIMIT - margin}
        for pair, series in pairs.items():
            peak = float(np.max(series))
            if peak > worst[0]:
                worst = (peak, device["name"], pair)
    if worst[1] is None:
        raise measure.MeasureError("no device voltages were read")
    return {"value": worst[0], "device": worst[1], "pair": worst[2]}


def point(header, netlist, band, vtune, folder, devices=None, drive="lf", wave=False):
    """Frequency after start-up and, with devices given, their range over the window.

    With wave set, tankn over the window comes back under "wave" as (time, value).
    """
    folder = Path(folder)
    name = f"osc_b{band}_v{vtune:.3f}" + ("" if drive == "lf" else f"_{drive}")
    probes = probe_nodes(devices) if devices else []
    # a data file of the run's own, because independent runs share the folder at the same time
    data_file = folder / f"{name}.dat"
    data_file.unlink(missing_ok=True)
    run(deck(header, netlist, band, vtune, name, probes, drive, data_file.name), folder, name)
    columns = ["tankp", "tankn", "vtune"] + probes
    data = read_wrdata(data_file, columns)
    diff = data["tankp"] - data["tankn"]
    swing = np.max(np.abs(diff))
    if swing < 0.2:
        raise measure.MeasureError(f"{name}: tank swings only {swing:.3f} V, not oscillating")
    found = {"frequency": measure.frequency(data["time"], diff, 0.0, start=SETTLE),
             "vtune": float(np.mean(data["vtune"]))}
    if devices:
        found["range"] = device_range(data, devices)
        varactors = [device for device in devices if ".xvar." in device["name"]]
        if varactors:
            found["varactor_range"] = device_range(data, varactors)
    if wave:
        found["wave"] = (data["time"], data["tankn"])
    return found


def frequency(header, netlist, band, vtune, folder):
    """Frequency of the tank over the window after start-up, in Hz."""
    return point(header, netlist, band, vtune, folder)["frequency"]


def state(header, netlist, band, vtune, folder, run_time=150e-9, wave=False):
    """Node voltages of the running oscillator and its buffers at a tank peak.

    At the peak of the differential swing the coil current is near zero, so a
    start from these voltages with the coil at rest continues the oscillation.
    The run must be long beside the bias and coupling nodes' time constants,
    so that the loop starts with them settled. The frequency over the last
    20 ns comes back under the key "frequency", and with wave set tankn over
    those 20 ns under "wave" as (time, value).
    """
    from .blocks import read_raw
    folder = Path(folder)
    name = f"state_b{band}_v{vtune:.3f}"
    text = circuit(header, netlist, band, f"{vtune}", name) + f""".control
set num_threads=1
set filetype=ascii
{OP_FALLBACK}
save all
tran {settings.MAX_STEP} {run_time} {run_time - 20e-9} {settings.MAX_STEP}
write {name}.raw all
.endc
.end
"""
    run(text, folder, name)
    names, table = read_raw(folder / f"{name}.raw")
    if "v(tankp)" not in names or "v(tankn)" not in names:
        raise measure.MeasureError(f"{name}: no tank voltages in the raw file")
    swing = table[:, names.index("v(tankp)")] - table[:, names.index("v(tankn)")]
    time_axis = table[:, names.index("time")]
    last = time_axis >= run_time - 0.4e-9
    peak = int(np.flatnonzero(last)[np.argmax(swing[last])])
    if swing[peak] < 0.2:
        raise measure.MeasureError(f"{name}: tank swings only {swing[peak]:.3f} V")
    found = {vector[2:-1]: value for vector, value in zip(names, table[peak])
             if vector.startswith("v(") and "#" not in vector}
    found["frequency"] = measure.frequency(time_axis, swing, 0.0)
    if wave:
        found["wave"] = (time_axis, table[:, names.index("v(tankn)")])
    return found


def overlap(low_edges, high_edges):
    """Smallest overlap of adjacent bands as a share of the narrower span.

    low_edges[k] and high_edges[k] are band k's lowest and highest frequency
    over the tuning window; band k + 1 lies below band k.
    """
    low = np.asarray(low_edges, dtype=float)
    high = np.asarray(high_edges, dtype=float)
    if low.size != high.size or low.size < 2:
        raise measure.MeasureError("overlap needs two or more bands with both edges")
    if np.any(high <= low):
        raise measure.MeasureError("a band's high edge is not above its low edge")
    shares = []
    for k in range(low.size - 1):
        span = min(high[k] - low[k], high[k + 1] - low[k + 1])
        shares.append((high[k + 1] - low[k]) / span)
    return float(min(shares))


def tank(header, netlist, band, vtune, folder, cycles=8):
    """Frequency, differential amplitude and common mode of the running tank.

    The amplitude is that of the fundamental of tankp - tankn, and the common
    mode the mean of their average, both over the last whole cycles of the
    window.
    """
    folder = Path(folder)
    name = f"osc_b{band}_v{vtune:.3f}"
    data_file = folder / f"{name}.dat"
    data_file.unlink(missing_ok=True)
    run(deck(header, netlist, band, vtune, name, data=data_file.name), folder, name)
    data = read_wrdata(data_file, ["tankp", "tankn", "vtune"])
    diff = data["tankp"] - data["tankn"]
    swing = np.max(np.abs(diff))
    if swing < 0.2:
        raise measure.MeasureError(f"{name}: tank swings only {swing:.3f} V, not oscillating")
    found = measure.frequency(data["time"], diff, 0.0, start=SETTLE)
    common = (data["tankp"] + data["tankn"]) / 2
    return {"frequency": found, "vtune": float(np.mean(data["vtune"])),
            "amplitude": abs(fundamental(data["time"], diff, found, cycles)),
            "common_mode": cycle_mean(data["time"], common, found, cycles)}


# Deck nodes of the oscillator's ports, as circuit() connects them
VCO_NODES = ("vdd", "0", "en", "iref_vco", "vtune", "b3", "b2", "b1", "b0", "tankp", "tankn", "settle")

# Nodes that a cell on vtune may use in the capacitance deck
CELL_NODES = {"vdd", "0", "en", "settle", "vtune", "tankp", "tankn"}


def tuned_cells(vco_text, top="vco"):
    """Instance lines of the oscillator's cells that connect to vtune, in deck nodes.

    Read from the oscillator's own subcircuit, so that a cell added on vtune
    (or the varactor's ports changed) follows into the capacitance runs.
    """
    library = subcircuits(vco_text)
    if top not in library:
        raise measure.MeasureError(f"no subcircuit {top} in the oscillator's netlist")
    ports = library[top]["ports"]
    if len(ports) != len(VCO_NODES):
        raise measure.MeasureError(f"{top} has {len(ports)} ports, the deck gives {len(VCO_NODES)}")
    mapping = dict(zip(ports, VCO_NODES))
    lines = []
    for words in library[top]["instances"]:
        nodes = [word for word in words[1:] if "=" not in word]
        parameters = [word for word in words[1:] if "=" in word]
        model, nodes = nodes[-1], nodes[:-1]
        flat = [mapping.get(node, "0" if node in ("0", "gnd") else f"{words[0]}_{node}") for node in nodes]
        if "vtune" not in flat:
            continue
        foreign = sorted(set(node for node in flat if node in VCO_NODES) - CELL_NODES)
        if foreign:
            raise measure.MeasureError(f"{words[0]} on vtune also uses {', '.join(foreign)}")
        lines.append(" ".join([words[0], *flat, model, *parameters]))
    if not lines:
        raise measure.MeasureError(f"no cell of {top} connects to vtune")
    return lines


def capacitance_deck(header, netlist, vdd, points, amplitude, common_mode, frequency, stop, cycles,
                     spread=0.01):
    """The oscillator's cells on vtune, driven across as the running tank drives them.

    Every cell of the oscillator that connects to vtune (the varactor) sits
    between two sine sources at the frequency, in antiphase about the tank's
    common mode, and vtune is reached through lf from a source on cp_out as in
    the oscillator deck. One circuit serves every vtune point, so that a
    mismatch sample draws its devices once. The coil's admittance comes first
    from an AC run at the frequency and spread either side.
    """
    cells = "\n".join(tuned_cells((ROOT / "spice" / "vco.spice").read_text()))
    period = 1 / frequency
    start = max(0.0, stop - cycles * period - 2 * settings.MAX_STEP)
    steps = []
    for index, vtune in enumerate(points):
        steps.append(f"alter vcp dc = {vtune}\n"
                     f"tran {settings.MAX_STEP} {stop:.6e} {start:.6e} {settings.MAX_STEP}\n"
                     f"wrdata cap_{index}.dat v(tankp) v(tankn) i(vp) i(vn)\n"
                     f"destroy all")
    run_steps = "\n".join(steps)
    return f"""* cells on vtune driven at {frequency / 1e9:.4f} GHz, {amplitude:.3f} V across
.include {header}
.include {netlist}
.include {ROOT}/benches/coil.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vsettle settle 0 {vdd}
Vmid vmid 0 {settings.VMID}
Vcp cp_out 0 {points[0]}
Xlf 0 cp_out vtune vmid 0 lf
Vp tankp 0 dc {common_mode:.5f} sin({common_mode:.5f} {amplitude / 2:.5f} {frequency:.6e} 0 0 0)
Vn tankn 0 dc {common_mode:.5f} sin({common_mode:.5f} {amplitude / 2:.5f} {frequency:.6e} 0 0 180)
{cells}

Vcoilp coilp 0 dc 0 ac 0.5
Vcoiln coiln 0 dc 0 ac 0.5 180
Xcoil coilp coiln 0 coil

.options method=trap
.control
set num_threads=1
ac lin 3 {frequency * (1 - spread):.6e} {frequency * (1 + spread):.6e}
let b = imag(-i(vcoilp))
wrdata coil.dat b
destroy all
{run_steps}
.endc
.end
"""


def varactor_capacitance(header, netlist, folder, vdd, points, amplitude, common_mode, frequency,
                         stop, cycles):
    """Large-signal capacitance of the cells on vtune at each point, and the coil's susceptance."""
    folder = Path(folder)
    coil_file = folder / "coil.dat"
    files = [folder / f"cap_{index}.dat" for index in range(len(points))]
    for path in [coil_file, *files]:
        path.unlink(missing_ok=True)
    run(capacitance_deck(header, netlist, vdd, points, amplitude, common_mode, frequency, stop, cycles),
        folder, "capacitance")
    return read_capacitance(coil_file, files, frequency, stop, cycles)


def _read_data(path, columns):
    try:
        return read_wrdata(path, columns)
    except ValueError as failure:
        raise measure.MeasureError(f"{Path(path).name}: {failure}")


def read_capacitance(coil_file, files, frequency, stop, cycles):
    """The coil's B and dB/domega at the frequency and each run's capacitance, from the data files.

    Each capacitance is read over the last cycles of a run, which must reach
    stop. ngspice's i(Vp) flows into the source's positive node, so the
    current into the cell is its negative.
    """
    coil = _read_data(coil_file, ["b"])
    found = {"coil": coil_susceptance(coil["time"], coil["b"], frequency), "capacitance": []}
    for path in files:
        data = _read_data(path, ["vp", "vn", "ip", "in"])
        if data["time"][-1] < stop * (1 - 1e-6):
            raise measure.MeasureError(f"{Path(path).name}: the run stopped at {data['time'][-1]:g} s")
        found["capacitance"].append(differential_capacitance(data["time"], data["vp"], data["vn"],
                                                             -data["ip"], -data["in"], frequency, cycles))
    return found


def clock_cycles(time, value, vdd, start=0.0):
    """Duty cycle and levels of a clock over its whole cycles after start.

    Cycles run from one rise through vdd/2 to the next. The duty cycle is the
    high time over the whole cycles, the low level is the highest of the
    cycles' minima and the high level the lowest of their maxima, so one
    cycle that misses a rail sets the figure. The mean over the same cycles
    comes back as "mean_v" for the duty loop's error.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not np.isfinite(vdd) or vdd <= 0:
        raise measure.MeasureError(f"supply {vdd} is not a positive voltage")
    if time.ndim != 1 or time.shape != value.shape:
        raise measure.MeasureError("time and clock must be equal 1-D arrays")
    keep = time >= start
    time, value = time[keep], value[keep]
    half = vdd / 2
    rises = measure.crossings(time, value, half, "rise")
    falls = measure.crossings(time, value, half, "fall")
    if rises.size < 3:
        raise measure.MeasureError(f"the clock rises through {half:.3f} V only {rises.size} times")
    high = 0.0
    lows, highs = [], []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise measure.MeasureError(f"{inside.size} falls in the cycle from {begin:.4e} s")
        high += inside[0] - begin
        cycle = (time >= begin) & (time <= end)
        lows.append(np.min(value[cycle]))
        highs.append(np.max(value[cycle]))
    span = rises[-1] - rises[0]
    whole = (time >= rises[0]) & (time <= rises[-1])
    mean = np.trapezoid(value[whole], time[whole]) / (time[whole][-1] - time[whole][0])
    return {"duty_pct": 100 * high / span, "low_v": float(max(lows)), "high_v": float(min(highs)),
            "mean_v": float(mean), "cycles": int(rises.size - 1)}


# Duty loop of out_buf, settled by held runs
CLOCK_RUN = 8e-9
CLOCK_START = 4e-9
CLOCK_HARMONICS = 5
TRIM_RANGE = (0.3, 1.7)
TRIM_COPIES = 8
TRIM_ROUNDS = 2
TRIM_TOLERANCE = 0.002
TRIM_STEPS = 3


def harmonics(time, value, frequency, count=CLOCK_HARMONICS):
    """Mean and the first count harmonics of a periodic waveform over its last whole cycles.

    Returns (mean, [(amplitude, phase_deg), ...]) with harmonic k as
    amplitude * sin(2 pi k f t + phase), so that ngspice's sin source gives
    it back.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 8:
        raise measure.MeasureError("a waveform needs equal time and value arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or frequency <= 0:
        raise measure.MeasureError("waveform or frequency unusable")
    cycles = int(np.floor((time[-1] - time[0]) * frequency))
    if cycles < 4:
        raise measure.MeasureError(f"only {cycles} whole cycles to fit")
    keep = time >= time[-1] - cycles / frequency
    t, v = time[keep], value[keep]
    columns = [np.ones_like(t)]
    for k in range(1, count + 1):
        columns += [np.sin(2 * np.pi * k * frequency * t), np.cos(2 * np.pi * k * frequency * t)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), v, rcond=None)
    series = [(float(np.hypot(fit[2 * k - 1], fit[2 * k])),
               float(np.degrees(np.arctan2(fit[2 * k], fit[2 * k - 1])))) for k in range(1, count + 1)]
    return float(fit[0]), series


def trim_deck(header, netlist, vdd, mean, series, frequency, trims, data="trim.dat"):
    """Copies of out_buf on the replayed tankn, each with its trim node held and 200 fF on clk_out."""
    sources = []
    node = "tank"
    for k, (amplitude, phase) in enumerate(series, start=1):
        below = f"h{k}" if k < len(series) else "0"
        offset = mean if k == 1 else 0.0
        sources.append(f"Vh{k} {node} {below} sin({offset:.6f} {amplitude:.6f} {k * frequency:.8e} 0 0 {phase:.4f})")
        node = below
    copies, vectors = [], []
    for index, trim in enumerate(trims):
        copies.append(f"X{index} vdd 0 vdd tank clk{index} out_buf\nC{index} clk{index} 0 200f\n"
                      f"Vtrim{index} x{index}.trim 0 {trim:.6f}")
        vectors += [f"v(clk{index})", f"v(x{index}.ref)"]
    lines = "\n".join(sources + copies)
    names = " ".join(vectors)
    return f"""* out_buf with its trim held, on the tank's own waveform at {frequency / 1e9:.4f} GHz
.include {header}
.include {netlist}

Vdd vdd 0 {vdd}
{lines}
.options method=trap
.control
set num_threads=1
save {names}
tran {settings.MAX_STEP} {CLOCK_RUN} {CLOCK_START - 2 * settings.MAX_STEP} {settings.MAX_STEP}
wrdata {data} {names}
.endc
.end
"""


def read_trim_runs(path, count, vdd, start=CLOCK_START):
    """The duty loop's error (clk_out's mean less ref) and the clock figures of each held copy.

    The clock figures are None where clk_out does not toggle, whose error is
    still read from the mean.
    """
    columns = []
    for index in range(count):
        columns += [f"clk{index}", f"ref{index}"]
    data = _read_data(path, columns)
    if data["time"][-1] < CLOCK_RUN * (1 - 1e-6):
        raise measure.MeasureError(f"{Path(path).name}: the run stopped at {data['time'][-1]:g} s")
    window = data["time"] >= start
    found = []
    for index in range(count):
        try:
            clock = clock_cycles(data["time"], data[f"clk{index}"], vdd, start)
        except measure.MeasureError:
            clock = None
        mean = clock["mean_v"] if clock else float(np.mean(data[f"clk{index}"][window]))
        found.append({"error_v": mean - float(np.mean(data[f"ref{index}"][window])), "clock": clock})
    return found


def settle_trim(evaluate, vdd, low=TRIM_RANGE[0], high=TRIM_RANGE[1], copies=TRIM_COPIES,
                rounds=TRIM_ROUNDS, steps=TRIM_STEPS, tolerance=TRIM_TOLERANCE):
    """Trim voltage at which the duty loop's error is zero, by held runs.

    evaluate(trims) returns read_trim_runs' entries for a list of trims. The
    error rises with the trim. Rounds of copies spread over the bracket
    narrow it, then secant steps from the bracket's ends go on until the
    error is within tolerance times vdd (0.2 duty points). A bracket without
    a sign change or steps that do not converge raise.
    """
    for _ in range(rounds):
        trims = list(np.linspace(low, high, copies))
        found = evaluate(trims)
        errors = [entry["error_v"] for entry in found]
        change = [k for k in range(len(trims) - 1) if errors[k] <= 0 < errors[k + 1]]
        if not change:
            raise measure.MeasureError("the duty loop's error does not change sign from "
                                       f"{trims[0]:.3f} to {trims[-1]:.3f} V (errors "
                                       f"{errors[0] * 1e3:.1f} to {errors[-1] * 1e3:.1f} mV)")
        k = change[0]
        low, high = trims[k], trims[k + 1]
        low_error, high_error = errors[k], errors[k + 1]
    for _ in range(steps):
        trim = low - low_error * (high - low) / (high_error - low_error)
        entry = evaluate([trim])[0]
        if abs(entry["error_v"]) <= tolerance * vdd:
            if entry["clock"] is None:
                raise measure.MeasureError(f"clk_out does not toggle at the settled trim {trim:.4f} V")
            return {"trim": trim, **entry}
        if entry["error_v"] <= 0:
            low, low_error = trim, entry["error_v"]
        else:
            high, high_error = trim, entry["error_v"]
    raise measure.MeasureError(f"the duty loop's error is still {entry['error_v'] * 1e3:.1f} mV "
                               f"after {steps} secant steps")


def settled_clock(header, netlist, vdd, time, tankn, frequency, folder, name):
    """clk_out's duty cycle and levels at the duty loop's settled trim, for one oscillator point."""
    folder = Path(folder)
    mean, series = harmonics(time, tankn, frequency)
    runs = [0]

    def evaluate(trims):
        runs[0] += 1
        label = f"{name}_trim{runs[0]}"
        data_file = folder / f"{label}.dat"
        data_file.unlink(missing_ok=True)
        run(trim_deck(header, netlist, vdd, mean, series, frequency, trims, data_file.name), folder, label)
        return read_trim_runs(data_file, len(trims), vdd)

    settled = settle_trim(evaluate, vdd)
    return {"trim": settled["trim"], "error_v": settled["error_v"], "runs": runs[0], **settled["clock"]}


def clock_worst(points):
    """Worst duty cycle either way and worst levels over settled clock points."""
    if not points:
        raise measure.MeasureError("no clock points to judge")
    for entry in points:
        for key in ("duty_pct", "low_v", "high_v"):
            if key not in entry or not np.isfinite(entry[key]):
                raise measure.MeasureError(f"a clock point has no usable {key}")
    return {"duty_min_pct": min(entry["duty_pct"] for entry in points),
            "duty_max_pct": max(entry["duty_pct"] for entry in points),
            "low_v_max": max(entry["low_v"] for entry in points),
            "high_v_min": min(entry["high_v"] for entry in points)}


def clock_band(low_edges, high_edges, target=settings.F_TARGET):
    """The band whose tuning window holds target with the widest margin to both edges."""
    best = None
    for band, (low, high) in enumerate(zip(low_edges, high_edges)):
        margin = min(target - low, high - target)
        if margin >= 0 and (best is None or margin > best[1]):
            best = (band, margin)
    if best is None:
        raise measure.MeasureError(f"no band holds {target / 1e9:.4f} GHz")
    return best[0]
