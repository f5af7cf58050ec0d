"""Free-running phase noise of the oscillator, source by source, from ngspice runs at one corner."""

import re
import time
from pathlib import Path

import numpy as np

from . import measure, oscillator, settings
from .blocks import read_raw
from .corners import ROOT
from .ngspice import read_wrdata, run

# Charge kicks
KICK_SETTLE = 20e-9
KICKS = 20
LINEARITY_KICKS = 4
KICK_CYCLES = 8
KICK_CHARGE = 10e-15
KICK_RISE = 3e-12
KICK_FLAT = 4e-12
KICK_STEP = 1.2e-12
HARMONICS = 5

# The tank's amplitude recovers by about half each cycle after a kick and moves
# the phase while it does, so crossings are read only 5.6 cycles later.
RECOVERY = 1.4e-9
GUARD = 15e-12
LINEARITY_LIMIT = 0.1

# Bias points and .noise
BIAS_POINTS = 12
HOLD_INDUCTANCE = 1e9
SENSE_RESISTANCE = 0.01
STATE_START = 25e-9
STATE_STOP = 29e-9
POINTS_PER_DECADE = 10
SUM_TOLERANCE = 0.02

# Slow-node nudges: node, injected DC current (A) and what the nudge moves
NUDGES = {
    "low": ("xvco.xvar.low", 15e-6, ("xvco.xvar.g1p", "xvco.xvar.g1n")),
    "mid": ("xvco.xvar.mid", 15e-6, ("xvco.xvar.g3p", "xvco.xvar.g3n")),
    "top": ("xvco.xvar.top", 30e-6, ("xvco.xvar.g2p", "xvco.xvar.g2n")),
    "tbias": ("xvco.xvar.tbias", 0.5e-6, ("xvco.xvar.g4p", "xvco.xvar.g4n")),
    "tsource": ("xvco.xvar.tsource", 0.3e-6, ("xvco.xvar.tsource",)),
}
NUDGE_RANGE = (3e-3, 0.1)
TAIL_NUDGE = 30e-6

# Source groups by device path; the loop filter is the loop budget's own
GROUPS = (
    ("ladder_taps", r"xvco\.xvar\.xl[a-d]\."),
    ("gate_resistors", r"xvco\.xvar\.xr[1-4][pn]\."),
    ("tbias", r"xvco\.xvar\.xtn"),
    ("tsource", r"xvco\.xvar\.x(tp|tdec)"),
    ("tank_losses", r"(xvco\.xbank\.|xvco\.xvar\.xv[1-4][pn]\.|xcoil\.)"),
    ("core", r"xvco\.xcore\."),
    ("vco_bias", r"xbias\."),
    ("buffers", r"(xvbuf|xobuf|xpre)\."),
    ("loop_filter", r"xlf\."),
)
SOURCES = ("core", "tank_losses", "ladder_taps", "gate_resistors", "tbias", "tsource", "vco_bias", "buffers")

# Nodes that a source already drives, or that an inductor ties to another held node
UNHELD = {"vdd", "en", "mc", "preset", "b3", "b2", "b1", "b0", "cp_out", "tankp", "tankn"}


class NoiseError(measure.MeasureError):
    pass


# ISF from kicks

def kick_times(first, period, kicks=KICKS, linearity=LINEARITY_KICKS, cycles=KICK_CYCLES):
    """Centre times of the single kicks, then of the double ones.

    Single kicks step by 1/kicks of a cycle on each, so they cover the cycle
    evenly; the double kicks step by a quarter cycle.
    """
    times = [first + k * (cycles + 1.0 / kicks) * period for k in range(kicks)]
    last = times[-1]
    times += [last + (k + 1) * (cycles + 0.25) * period for k in range(linearity)]
    return np.array(times)


def kick_pwl(times, charges, rise=KICK_RISE, flat=KICK_FLAT):
    """PWL points of trapezoid current pulses, each of the given charge about its centre."""
    points = ["0 0"]
    for centre, charge in zip(times, charges):
        level = charge / (flat + rise)
        half = flat / 2
        points += [f"{centre - half - rise:.6e} 0", f"{centre - half:.6e} {level:.6e}",
                   f"{centre + half:.6e} {level:.6e}", f"{centre + half + rise:.6e} 0"]
    return "\n".join("+ " + point for point in points)


def kick_shifts(rises, falls, kicks, recovery=RECOVERY, guard=GUARD, span=None):
    """Time shift of the tank's crossings across each kick, later crossings positive.

    Crossings before a kick and after its recovery are fitted together with
    one smooth trend (offset, half period and curvature, and a constant for
    falling edges) and a step at the kick, so that the slow settling of the
    oscillator drops out. Each kick is fitted between its neighbours.
    """
    rises = np.sort(np.asarray(rises, dtype=float))
    falls = np.sort(np.asarray(falls, dtype=float))
    kicks = np.asarray(kicks, dtype=float)
    if rises.size < 4 or falls.size < 4 or kicks.size < 1:
        raise NoiseError("too few crossings or kicks for a phase shift")
    if not (np.all(np.isfinite(rises)) and np.all(np.isfinite(falls)) and np.all(np.isfinite(kicks))):
        raise NoiseError("a crossing or kick time is not finite")
    if np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times must rise")
    half = float(np.median(np.diff(rises))) / 2
    if span is None:
        span = float(np.min(np.diff(kicks))) if kicks.size > 1 else 10 * half
    edges = np.concatenate([rises, falls])
    falling = np.concatenate([np.zeros(rises.size), np.ones(falls.size)])
    shifts, phases = [], []
    for k, kick in enumerate(kicks):
        start = kicks[k - 1] + recovery if k else kick - span
        stop = kicks[k + 1] - guard if k + 1 < kicks.size else kick + span
        before = (edges >= max(start, kick - span)) & (edges < kick - guard)
        after = (edges > kick + recovery) & (edges < min(stop, kick + span))
        if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 3:
            raise NoiseError(f"kick at {kick:.4e} s has too few crossings on one side")
        chosen = before | after
        times = edges[chosen]
        index = np.round((times - times.min()) / half)
        matrix = np.column_stack([np.ones(times.size), index, index ** 2, falling[chosen], after[chosen]])
        solution, *_ = np.linalg.lstsq(matrix, times - kick, rcond=None)
        residual = times - kick - matrix @ solution
        if np.max(np.abs(residual)) > 0.05 * half:
            raise NoiseError(f"crossings around the kick at {kick:.4e} s do not follow one trend")
        shifts.append(solution[4])
        offset, step, bend = solution[0], solution[1], solution[2]
        # last rising edge of the trend at or before the kick
        parity = int(index[falling[chosen] == 0][0]) % 2
        middle = int(np.floor(-offset / step))
        leads = [offset + step * m + bend * m ** 2 for m in range(middle - 4, middle + 4) if m % 2 == parity]
        lead = max(value for value in leads if value <= 0)
        phases.append((2 * np.pi * (-lead) / (2 * step)) % (2 * np.pi))
    return np.array(shifts), np.array(phases)


def isf_samples(shifts, period, charges, q_max):
    """ISF at each kick: Gamma = -2 pi dt / T * q_max / dq, so a kick that advances the phase is positive."""
    shifts = np.asarray(shifts, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if shifts.shape != charges.shape or shifts.size == 0:
        raise NoiseError("one charge is needed for every shift")
    if period <= 0 or q_max <= 0 or np.any(charges == 0):
        raise NoiseError("period, q_max and every charge must be non-zero and positive")
    return -2 * np.pi * shifts / period * q_max / charges


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Coefficients [c0/2, a1, b1, ...] of a truncated Fourier series through samples on the cycle."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size != values.size or phases.size < 2 * harmonics + 1:
        raise NoiseError(f"{phases.size} samples cannot fix {2 * harmonics + 1} Fourier terms")
    columns = [np.ones(phases.size)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    value = np.full(phases.shape, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        value = value + coefficients[2 * n - 1] * np.cos(n * phases) + coefficients[2 * n] * np.sin(n * phases)
    return value


def fitted_isf(phases, gamma, singles):
    """Fourier series through the single kicks, and the double kicks' worst miss as a share of its peak."""
    phases = np.asarray(phases, dtype=float)
    gamma = np.asarray(gamma, dtype=float)
    if phases.shape != gamma.shape or not 0 < singles < phases.size:
        raise NoiseError("the ISF needs single kicks and at least one double kick")
    coefficients = fourier_fit(phases[:singles], gamma[:singles])
    peak = float(np.max(np.abs(fourier_value(coefficients, np.linspace(0, 2 * np.pi, 360, endpoint=False)))))
    if peak <= 0:
        raise NoiseError("the ISF is zero everywhere")
    miss = np.abs(gamma[singles:] - fourier_value(coefficients, phases[singles:]))
    return coefficients, float(np.max(miss)) / peak, peak


# Combination

def white_phase_noise(gamma, density, q_max, offsets):
    """L(f) of a cyclostationary white current noise through the ISF.

    gamma and density are sampled at equally spaced phases of one cycle
    (density in A^2/Hz, one-sided, at each bias point). The effective ISF
    is Gamma alpha, so Gamma_rms_eff^2 i_n^2/df is the cycle mean of
    Gamma^2 times the density, and

        L(f) = mean(Gamma^2 S) / (2 q_max^2 (2 pi f)^2)
    """
    gamma = np.asarray(gamma, dtype=float)
    density = np.asarray(density, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if gamma.shape != density.shape or gamma.size < 4:
        raise NoiseError("ISF and noise density must share four or more phases")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise NoiseError("noise density must be finite and not negative")
    if q_max <= 0 or np.any(offsets <= 0):
        raise NoiseError("q_max and every offset must be positive")
    return np.mean(gamma ** 2 * density) / (2 * q_max ** 2 * (2 * np.pi * offsets) ** 2)


def fm_phase_noise(frequency_density, offsets):
    """L(f) = S_f(f) / (2 f^2) for a frequency-noise density S_f in Hz^2/Hz, for example K^2 v_n^2."""
    frequency_density = np.asarray(frequency_density, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if frequency_density.shape != offsets.shape:
        raise NoiseError("one frequency-noise density is needed for every offset")
    if np.any(frequency_density < 0) or not np.all(np.isfinite(frequency_density)):
        raise NoiseError("frequency-noise density must be finite and not negative")
    if np.any(offsets <= 0):
        raise NoiseError("every offset must be positive")
    return frequency_density / (2 * offsets ** 2)


def level_db(phase_noise, offsets, frequency):
    """L in dBc/Hz at one frequency, interpolated on log axes."""
    return float(10 * np.log10(np.exp(np.interp(np.log(frequency), np.log(offsets),
                                                np.log(np.asarray(phase_noise) + 1e-300)))))


# .noise output

def group_of(device):
    for name, pattern in GROUPS:
        if re.search(pattern, device):
            return name
    raise NoiseError(f"noise of {device} belongs to no source")


def device_totals(names, table):
    """Output noise density of each device (V/rtHz), from a noise1 plot with per-device vectors."""
    if "onoise_spectrum" not in names or "frequency" not in names:
        raise NoiseError("the noise plot holds no output spectrum")
    # resistors are written onoise_r.x.r and onoise_r.x.r_thermal, MOSFETs onoise.m.x.m and onoise.m.x.m.id
    vectors = [name for name in names if name[:7] in ("onoise_", "onoise.") and name != "onoise_spectrum"]
    totals = {}
    for name in vectors:
        if any(other.startswith(name + "_") or other.startswith(name + ".") for other in vectors):
            totals[name[7:]] = table[:, names.index(name)]
    if not totals:
        raise NoiseError("the noise plot holds no per-device contributions")
    spectrum = table[:, names.index("onoise_spectrum")]
    summed = np.sqrt(np.sum([value ** 2 for value in totals.values()], axis=0))
    if np.any(np.abs(summed - spectrum) > SUM_TOLERANCE * spectrum + 1e-30):
        raise NoiseError("per-device noise does not add up to the output spectrum")
    return table[:, names.index("frequency")], totals


def grouped_power(totals):
    """Output noise power of each source group, the sum of its devices' squares."""
    power = {}
    for device, value in totals.items():
        if not np.any(value):
            continue
        group = group_of(device)
        power[group] = power.get(group, 0.0) + np.asarray(value) ** 2
    return power


# Decks

def coil_inductance(text=None):
    text = text if text is not None else (ROOT / "benches" / "coil.spice").read_text()
    found = re.search(r"^\s*Lcoil\s+\S+\s+\S+\s+([0-9.eE+-]+)([a-zA-Z]*)", text, re.MULTILINE)
    if not found:
        raise NoiseError("no Lcoil line in the coil model")
    scale = {"": 1.0, "n": 1e-9, "p": 1e-12, "u": 1e-6}.get(found.group(2).lower())
    if scale is None:
        raise NoiseError(f"coil inductance unit {found.group(2)!r} is not read here")
    return float(found.group(1)) * scale


def _replace_once(text, old, new):
    if text.count(old) != 1:
        raise NoiseError(f"expected exactly one {old.strip()!r} in the deck")
    return text.replace(old, new)


def held_circuit(header, netlist, band, vtune, holds, tank, name):
    """The oscillator circuit with every other node held at DC through a large inductor.

    The inductors fix the operating point of a chosen instant and are open
    at every offset, so .noise sees the whole linearised circuit. The tank is
    held by sources behind noiseless sense resistors, and the coil returns
    through a large capacitor so that it carries no DC current.
    """
    # the loop is locked, so the tail gate filter is open as in lock
    text = oscillator.circuit(header, netlist, band, f"{vtune}", name, settle=False)
    text = _replace_once(text, "Xcoil tankp tankn 0 coil", "Xcoil tankp coil_return 0 coil\n"
                         "Ccoil_return coil_return tankn 1")
    lines = [f"Vhold_p hold_p 0 dc {tank[0]:.9g} ac 1",
             f"Rsense_p hold_p tankp {SENSE_RESISTANCE} noisy=0",
             f"Vhold_n hold_n 0 dc {tank[1]:.9g}",
             f"Rsense_n hold_n tankn {SENSE_RESISTANCE} noisy=0"]
    for index, (node, value) in enumerate(sorted(holds.items())):
        lines.append(f"Lhold{index} {node} hold{index} {HOLD_INDUCTANCE:g}")
        lines.append(f"Vhold{index} hold{index} 0 dc {value:.9g}")
    return text + "\n".join(lines) + "\n.options sparse\n"


def held_nodes(names):
    """Node names of a transient's raw file that a held deck may hold."""
    nodes = []
    for vector in names:
        if not (vector.startswith("v(") and vector.endswith(")")) or "#" in vector:
            continue
        node = vector[2:-1]
        if node in UNHELD or node.startswith("xcoil."):
            continue
        nodes.append(node)
    return nodes


def noise_control(output, stop_frequency, start_frequency, raw, plot="noise1", sweep="dec",
                  points=POINTS_PER_DECADE):
    """One .noise with per-device densities, written from its spectral plot.

    Each analysis adds a spectral and an integrated plot, so the second
    analysis of a deck writes noise3.
    """
    return (f"noise {output} Vhold_p {sweep} {points} {start_frequency:.6e} {stop_frequency:.6e} 1\n"
            f"setplot {plot}\nwrite {raw} all\n")


def read_noise(path):
    if not Path(path).exists():
        raise NoiseError(f"no noise output {path}")
    try:
        names, table = read_raw(path)
    except ValueError as failure:
        raise NoiseError(f"{path}: unreadable noise output ({failure})")
    if table.shape[0] < 1:
        raise NoiseError(f"{path}: no noise points")
    return device_totals(names, table)


# Runs

def state_run(header, netlist, band, vtune, folder, name="state"):
    """Every node over the window of the oscillator's own settled run, at the benches' time step."""
    folder = Path(folder)
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    text = oscillator.circuit(header, netlist, band, f"{vtune}", name, settle=False) + f""".control
set num_threads=1
set filetype=ascii
{oscillator.OP_FALLBACK}
save all
tran {settings.MAX_STEP} {STATE_STOP} {STATE_START} {settings.MAX_STEP}
write {raw.name} all
.endc
.end
"""
    run(text, folder, name)
    if not raw.exists():
        raise NoiseError(f"the state run wrote no {raw}")
    return read_raw(raw)


def nudge_run(header, netlist, band, vtune, folder, name, element, probes):
    """Frequency and the probes' mean over the window, with one extra DC element in the deck."""
    folder = Path(folder)
    data_file = folder / f"{name}.dat"
    data_file.unlink(missing_ok=True)
    vectors = " ".join(f"v({node})" for node in ("tankp", "tankn", *probes))
    text = oscillator.circuit(header, netlist, band, f"{vtune}", name, settle=False) + element + f"""
.control
set num_threads=1
{oscillator.OP_FALLBACK}
save {vectors}
tran {settings.MAX_STEP} {STATE_STOP} {STATE_START} {settings.MAX_STEP}
wrdata {data_file.name} {vectors}
.endc
.end
"""
    run(text, folder, name)
    data = read_wrdata(data_file, ["tankp", "tankn", *probes])
    swing = data["tankp"] - data["tankn"]
    if np.max(np.abs(swing)) < 0.2:
        raise NoiseError(f"{name}: tank is not oscillating")
    found = {"frequency": measure.frequency(data["time"], swing, 0.0)}
    for probe in probes:
        found[probe] = float(np.mean(data[probe]))
    return found


def kick_run(header, netlist, band, vtune, folder, period):
    """Tank crossings of one transient with single and double charge kicks."""
    folder = Path(folder)
    data_file = folder / "kicks.dat"
    data_file.unlink(missing_ok=True)
    times = kick_times(KICK_SETTLE, period)
    charges = np.array([KICK_CHARGE] * KICKS + [2 * KICK_CHARGE] * LINEARITY_KICKS)
    stop = times[-1] + (KICK_CYCLES + 1) * period
    text = oscillator.circuit(header, netlist, band, f"{vtune}", "kicks", settle=False) + f"""Iisf tankn tankp PWL(
{kick_pwl(times, charges)}
+ )
.control
set num_threads=1
{oscillator.OP_FALLBACK}
save v(tankp) v(tankn)
tran {KICK_STEP} {stop:.6e} {KICK_SETTLE - 2e-9:.6e} {KICK_STEP}
wrdata {data_file.name} v(tankp) v(tankn)
.endc
.end
"""
    run(text, folder, "kicks")
    data = read_wrdata(data_file, ["tankp", "tankn"])
    swing = data["tankp"] - data["tankn"]
    rises = measure.crossings(data["time"], swing, 0.0, "rise")
    falls = measure.crossings(data["time"], swing, 0.0, "fall")
    return times, charges, rises, falls


def cycle_state(names, table):
    """Node voltages at BIAS_POINTS phases of the last whole cycle, phase zero at a rising crossing."""
    if "time" not in names or "v(tankp)" not in names or "v(tankn)" not in names:
        raise NoiseError("the state run holds no time or tank voltages")
    time_axis = table[:, names.index("time")]
    swing = table[:, names.index("v(tankp)")] - table[:, names.index("v(tankn)")]
    rises = measure.crossings(time_axis, swing, 0.0, "rise")
    if rises.size < 3:
        raise NoiseError("the state run holds fewer than two whole cycles")
    start, stop = rises[-2], rises[-1]
    phases = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    instants = start + (stop - start) * phases / (2 * np.pi)
    grid = np.linspace(start, stop, 401)
    nodes = held_nodes(names)
    points = [{} for _ in phases]
    mean, window = {}, {}
    for node in nodes + ["tankp", "tankn"]:
        values = table[:, names.index(f"v({node})")]
        for point, value in zip(points, np.interp(instants, time_axis, values)):
            point[node] = float(value)
        mean[node] = float(np.mean(np.interp(grid[:-1], time_axis, values)))
        window[node] = float(np.mean(values))
    return {"phases": phases, "points": points, "mean": mean, "window": window, "nodes": nodes,
            "period": float(stop - start), "swing": float(0.5 * (np.max(swing) - np.min(swing))),
            "frequency": measure.frequency(time_axis, swing, 0.0)}


def tail_sensed(netlist_text):
    """The netlist with a zero-volt source in the tail's drain, so that .noise can read its current."""
    return _replace_once(netlist_text, "Xtail tail tgate vdd vdd", "Vtail_sense tail_sense tail 0\n"
                         "Htail_sense tail_current 0 Vtail_sense 1\n"
                         "Xtail tail_sense tgate vdd vdd")


def bias_point_noise(header, netlist, band, vtune, folder, state, f0):
    """Differential short-circuit noise current into the tank (A^2/Hz) at each bias point, by source."""
    folder = Path(folder)
    per_point = []
    for index, point in enumerate(state["points"]):
        name = f"bias{index:02d}"
        raw = folder / f"{name}.raw"
        raw.unlink(missing_ok=True)
        holds = {node: point[node] for node in state["nodes"]}
        text = held_circuit(header, netlist, band, vtune, holds, (point["tankp"], point["tankn"]), name)
        text += ".control\nset num_threads=1\nset filetype=ascii\n"
        text += noise_control("v(tankp,tankn)", 1.001 * f0, f0, raw.name, sweep="lin", points=2)
        text += ".endc\n.end\n"
        run(text, folder, name)
        _, totals = read_noise(raw)
        # v(tankp,tankn) = Rs (i_p - i_n) = 2 Rs i_d
        power = {group: float(value[0]) / (2 * SENSE_RESISTANCE) ** 2
                 for group, value in grouped_power(totals).items()}
        per_point.append(power)
    return per_point


def fm_noise(header, netlist, folder, band, vtune, state, gains, offsets):
    """Frequency-noise density (Hz^2/Hz) of each source through the slow nodes, at the cycle's mean bias."""
    folder = Path(folder)
    sensed = folder / "netlist_tail_sensed.spice"
    sensed.write_text(tail_sensed(Path(netlist).read_text()))
    mean = state["mean"]
    holds = {node: mean[node] for node in state["nodes"]}
    text = held_circuit(header, sensed, band, vtune, holds, (mean["tankp"], mean["tankn"]), "fm")
    terms = []
    for key, (_, _, moved) in NUDGES.items():
        for node in moved:
            terms.append(f"{gains[key] / len(moved) * 1e-6:.9e}*v({node})")
    terms.append(f"{gains['tail'] * 1e-6:.9e}*v(xvco.xcore.tail_current)")
    # frequency noise output, in MHz
    text += "Bfm fm 0 V = " + " + ".join(terms) + "\n"
    low, high = float(np.min(offsets)) / 1.01, float(np.max(offsets)) * 1.01
    text += ".control\nset num_threads=1\nset filetype=ascii\n"
    text += noise_control("v(fm)", high, low, "fm.raw")
    text += noise_control("v(xvco.xvar.tbias)", high, low, "tbias.raw", plot="noise3")
    text += ".endc\n.end\n"
    for raw in ("fm.raw", "tbias.raw"):
        (folder / raw).unlink(missing_ok=True)
    run(text, folder, "fm")
    frequency, totals = read_noise(folder / "fm.raw")
    power = {group: value * 1e12 for group, value in grouped_power(totals).items()}
    on_offsets = {group: np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(value + 1e-300)))
                  for group, value in power.items()}
    tbias_frequency, tbias_totals = read_noise(folder / "tbias.raw")
    tbias_density = np.sqrt(np.sum([value ** 2 for value in tbias_totals.values()], axis=0))
    return on_offsets, (tbias_frequency, tbias_density)


def slow_node_gains(header, netlist, band, vtune, folder, reference):
    """Tank frequency per volt of each varactor bias node and per ampere of tail current.

    Each gain comes from one run with a small DC current pushed into the node
    (which moves it by 5 to 30 mV) against the unnudged run.
    A tap moves both gates of its group together, so its gain is the group's.
    """
    gains, moved = {}, {}
    for key, (node, current, _) in NUDGES.items():
        found = nudge_run(header, netlist, band, vtune, folder, f"nudge_{key}",
                          f"Inudge 0 {node} dc {current:g}", [node])
        shift = found[node] - reference["window"][node]
        if not NUDGE_RANGE[0] <= abs(shift) <= NUDGE_RANGE[1]:
            raise NoiseError(f"nudge of {node} moved it by {shift * 1e3:.2f} mV, outside the usable range")
        gains[key] = (found["frequency"] - reference["frequency"]) / shift
        moved[key] = shift
    found = nudge_run(header, netlist, band, vtune, folder, "nudge_tail",
                      f"Inudge vdd xvco.xcore.tail dc {TAIL_NUDGE:g}", [])
    gains["tail"] = (found["frequency"] - reference["frequency"]) / TAIL_NUDGE
    return gains, moved


def oscillator_sources(header, netlist, folder, band, vtune, offsets):
    """Free-running single-sideband phase noise L(f) (rad^2/Hz) of each oscillator source at the offsets.

    Returns {"f0", "sources", "notes"}. Every figure comes from runs made
    here. Any failed run or measurement raises.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or np.any(offsets <= 0) or np.any(np.diff(offsets) <= 0):
        raise NoiseError("offsets must be two or more rising positive frequencies")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    seconds = {}
    notes = [f"oscillator sources are estimates from .noise at {BIAS_POINTS} bias points, the ISF of charge "
             "kicks and the gains of nudged slow nodes, not from a noisy transient"]

    # settled state and bias points
    began = time.time()
    names, table = state_run(header, netlist, band, vtune, folder)
    state = cycle_state(names, table)
    seconds["state run"] = time.time() - began
    f0 = state["frequency"]

    # charge kicks
    began = time.time()
    times, charges, rises, falls = kick_run(header, netlist, band, vtune, folder, 1.0 / f0)
    period = float(np.median(np.diff(rises)))
    c_tank = 1.0 / ((2 * np.pi / period) ** 2 * coil_inductance())
    q_max = c_tank * state["swing"]
    shifts, phases = kick_shifts(rises, falls, times)
    gamma = isf_samples(shifts, period, charges, q_max)
    coefficients, deviation, peak = fitted_isf(phases, gamma, KICKS)
    if deviation > LINEARITY_LIMIT:
        raise NoiseError(f"double kicks miss the single kicks' ISF by {100 * deviation:.1f}% of its peak")
    dense = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    gamma_rms = float(np.sqrt(np.mean(fourier_value(coefficients, dense) ** 2)))
    seconds["kick run"] = time.time() - began
    notes.append(f"carrier {f0 / 1e9:.5f} GHz, differential swing {state['swing']:.3f} V, "
                 f"C_tank {c_tank * 1e15:.0f} fF, q_max {q_max * 1e15:.0f} fC")
    notes.append(f"ISF from {KICKS} kicks of {KICK_CHARGE * 1e15:.0f} fC: Gamma_rms {gamma_rms:.3f}, "
                 f"c0/2 {coefficients[0]:+.4f}, peak {peak:.3f}; {LINEARITY_KICKS} double kicks within "
                 f"{100 * deviation:.1f}% of the peak")

    # white noise at the bias points
    began = time.time()
    per_point = bias_point_noise(header, netlist, band, vtune, folder, state, f0)
    gamma_points = fourier_value(coefficients, state["phases"])
    sources = {name: np.zeros(offsets.size) for name in SOURCES}
    white = {}
    for group in {group for point in per_point for group in point}:
        density = np.array([point.get(group, 0.0) for point in per_point])
        white[group] = white_phase_noise(gamma_points, density, q_max, offsets)
    seconds["bias-point .noise"] = time.time() - began

    # slow nodes
    began = time.time()
    gains, moved = slow_node_gains(header, netlist, band, vtune, folder, state)
    fm, (tbias_frequency, tbias_density) = fm_noise(header, netlist, folder, band, vtune, state, gains, offsets)
    seconds["slow-node runs"] = time.time() - began
    notes.append("slow-node gains: " + ", ".join(f"{key} {gains[key] / 1e6:+.1f} MHz/V "
                                                 f"({moved[key] * 1e3:+.1f} mV nudge)" for key in NUDGES)
                 + f", tail current {gains['tail'] * 1e-9:+.1f} kHz/uA")
    for key, value in fm.items():
        fm[key] = fm_phase_noise(value, offsets)

    probe = min(max(1e6, offsets[0]), offsets[-1])
    for group in sorted(set(white) | set(fm)):
        parts = {"ISF": white.get(group), "slow nodes": fm.get(group)}
        total = sum(part for part in parts.values() if part is not None)
        levels = ", ".join(f"{label} {level_db(part, offsets, probe):.1f}"
                           for label, part in parts.items() if part is not None)
        if group == "loop_filter":
            notes.append(f"loop_filter left out, the loop budget counts it: L({probe / 1e6:g} MHz) "
                         f"{level_db(total, offsets, probe):.1f} dBc/Hz ({levels})")
            continue
        sources[group] = sources[group] + total
        notes.append(f"{group}: L({probe / 1e6:g} MHz) {level_db(total, offsets, probe):.1f} dBc/Hz ({levels})")
    silent = [name for name, value in sources.items() if not np.all(value > 0)]
    if silent:
        raise NoiseError(f"no noise reached the tank from {', '.join(silent)}")
    tbias_levels = np.interp(np.log([1e4, 1e6, 1e7]), np.log(tbias_frequency), tbias_density)
    notes.append("tbias node noise " + ", ".join(
        f"{value * 1e9:.0f} nV/rtHz at {frequency / 1e6:g} MHz"
        for value, frequency in zip(tbias_levels, (1e4, 1e6, 1e7)) if tbias_frequency[0] <= frequency <= tbias_frequency[-1]))
    notes.append("oscillator run times: " + ", ".join(f"{key} {value:.0f} s" for key, value in seconds.items()))
    return {"f0": f0, "sources": sources, "notes": notes}
