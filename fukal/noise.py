"""Noise budget: in-loop sources from .noise, shaped by the fitted loop and integrated to jitter."""

import sys
import time
from pathlib import Path

import numpy as np

from . import blocks, measure, noise_oscillator
from .corners import ROOT
from .ngspice import SimulationError, read_wrdata, run, signoff_paths
from .oscillator import subcircuits
from .settings import F_TARGET, FREF, MAX_STEP, N_LOCK, VMID

# Integration band and its grid
BAND = (10e3, 40e6)
POINTS_PER_DECADE = 50

# Offsets of the total L(f) in the log, and the frequency at which the pump's
# largest contributors are logged (white, where its folding takes it from)
REPORTED_OFFSETS = (1e5, 1e6, 1e7)
PUMP_REPORT_FREQUENCY = 100e6

# .noise sweep, from below the band to past the top harmonic of the folding sums
NOISE_START = 1e3
NOISE_STOP = 100e9
NOISE_POINTS_PER_DECADE = 10

# Harmonics of fref summed when a windowed noise current folds down; the rest
# of Parseval's sum is taken at the density of the top harmonic.
HARMONICS = 400

# A DC hold through this inductor fixes a node's operating point and leaves it
# free at every analysis frequency (60 Gohm at 10 kHz). The inductor is noiseless,
# where a large hold resistor would add its own thermal noise.
HOLD_HENRY = 1e6

# Reference pin as the loop deck drives it
REFERENCE_EDGE = 100e-12
REFERENCE_OHMS = 50
PAD_CAPACITANCE = 1e-12
# The pump's out switches count as conducting while their drain current exceeds
# this share of the pump current. Their current peaks near three times the pump
# current while psrc and nsink settle, so only the share's order matters.
CONDUCTION_SHARE = 0.5

# Aligned ref and fb for the pump's on-time, as in the model bench's detector run
ALIGNED_EDGES = "60p 60p 3.94n 8n"
ALIGNED_FIRST = 2e-9
ALIGNED_STOP = 26e-9
ALIGNED_SETTLE = 9e-9

# Controller inputs and wire on ref_div2 and inwin, as in the pfd and ref_buf runs
REF_DIV2_LOAD = 50e-15
INWIN_LOAD = 50e-15

# Edge run: the divider settles for over an fdiv period before the judged
# edges. fdiv rises near whole reference periods in this run, so ref rises
# about half a period away, and the pfd's two paths switch apart with the
# reset outside every judged edge. An edge closer than SEPARATION to the
# other input's raises instead of being judged.
EDGE_STOP = 26e-9
EDGE_SAVE_FROM = 12e-9
REFERENCE_FIRST = 4e-9
SEPARATION = 1e-9
STAGE_SPAN = 1.5e-9

# Implied load capacitance of a stage (hold current over slew) outside this
# range means that the bias point was not taken on the edge
STAGE_CAPACITANCE = (0.5e-15, 2e-12)

LOOP_SOURCES = ("pump", "pump_bias", "loop_filter", "reference_buffer", "pfd", "divider")

# Switching nodes of each edge path, first to last, as (leaf instance, node).
# Every stage in a path adds its own jitter. The divider's edge is retimed by
# the prescaler and by each counter flip-flop, so only the P counter's last
# flip-flop (f3, whose n3 makes fdiv), its local clock buffers and its output
# drive count; the prescaler's output drive into pclk is not counted.
PATHS = {
    "reference_buffer": [[("xref", "inb"), ("xref", "gated"), ("xref", "refn"), ("xref", "ref")]],
    "pfd": [[("xpfd", "up_stateb"), ("xpfd", "up_state"), ("xpfd", "up_inv"), ("xpfd", "up")],
            [("xpfd", "dn_stateb"), ("xpfd", "dn_state"), ("xpfd", "dn_inv"), ("xpfd", "dn")]],
    "divider": [[("xdiv.xp", "ckb"), ("xdiv.xp", "ck"), ("xdiv.xp", "f3_y"), ("xdiv.xp", "n3"),
                 ("xdiv.xp", "qb3"), ("xdiv.xp", "fd1"), ("xdiv.xp", "fd2"), ("xdiv.xp", "fdiv")]],
}

# Top-level instances of the edge run: subcircuit and the nodes that it is placed on
EDGE_INSTANCES = {
    "xref": ("ref_buf", ["vdd", "0", "vdd", "ref_in", "ref", "ref_div2"]),
    "xpfd": ("pfd", ["vdd", "0", "ref", "fdiv", "up", "upb", "dn", "dnb", "inwin", "0"]),
    "xdiv": ("divider", ["vdd", "0", "clk", "s1", "s0", "fdiv"]),
}

ESTIMATE_NOTE = ("# The jitter figures are estimates from .noise at bias points and the oscillator's "
                 "impulse sensitivity function, shaped by the fitted linear loop, not from a noisy transient.")


class NoiseError(RuntimeError):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


# grid and integration

def offset_grid(band=BAND, per_decade=POINTS_PER_DECADE):
    """Log grid over the band, per_decade points a decade on whole decades, both ends included."""
    if band[0] <= 0 or band[1] <= band[0] or per_decade < 1:
        raise NoiseError(f"no grid over {band} at {per_decade} a decade")
    low, high = np.log10(band[0]), np.log10(band[1])
    steps = np.arange(0, int(np.floor((high - low) * per_decade + 1e-9)) + 1)
    offsets = 10 ** (low + steps / per_decade)
    if offsets[-1] < band[1] * (1 - 1e-9):
        offsets = np.append(offsets, band[1])
    offsets[-1] = band[1]
    return offsets


def _check_density(offsets, density, name):
    offsets = np.asarray(offsets, dtype=float)
    density = np.asarray(density, dtype=float)
    if offsets.ndim != 1 or offsets.shape != density.shape or offsets.size < 2:
        raise NoiseError(f"{name}: offsets and density must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(density))):
        raise NoiseError(f"{name}: a NaN or an infinity")
    if offsets[0] <= 0 or np.any(np.diff(offsets) <= 0):
        raise NoiseError(f"{name}: offsets must rise from above zero")
    if np.any(density < 0):
        raise NoiseError(f"{name}: a negative density")
    return offsets, density


def integrated_jitter(offsets, ssb, f0, band=BAND):
    """RMS jitter in seconds of a single-sideband L(f) in rad^2/Hz over the band.

    The grid must span the band exactly. The trapezoid rule on it gives the
    phase variance as twice the area under L(f).
    """
    offsets, ssb = _check_density(offsets, ssb, "L(f)")
    if not (np.isclose(offsets[0], band[0], rtol=1e-9) and np.isclose(offsets[-1], band[1], rtol=1e-9)):
        raise NoiseError(f"L(f) runs from {offsets[0]:g} to {offsets[-1]:g} Hz, not over the band")
    if not (np.isfinite(f0) and f0 > 0):
        raise NoiseError(f"carrier {f0!r} is not a positive frequency")
    area = float(np.sum(0.5 * (ssb[1:] + ssb[:-1]) * np.diff(offsets)))
    return np.sqrt(2 * area) / (2 * np.pi * f0)


def root_sum_square(values):
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise NoiseError("root sum of squares needs finite, non-negative values")
    return float(np.sqrt(np.sum(values ** 2)))


# loop shaping

def loop_shapes(gain, n):
    """Power transfers of the closed loop from its open-loop gain G at each offset.

    high: |1 / (1 + G)|^2, from the oscillator's phase (and vtune) to the output.
    low: |N G / (1 + G)|^2, from the phase at the PFD input to the output.
    """
    gain = np.asarray(gain, dtype=complex)
    if gain.ndim != 1 or gain.size == 0 or not np.all(np.isfinite(gain)):
        raise NoiseError("the open-loop gain must be a finite 1-D array")
    if not n > 0:
        raise NoiseError(f"division ratio {n!r} is not positive")
    closed = 1.0 / (1.0 + gain)
    return {"high": np.abs(closed) ** 2, "low": np.abs(n * gain * closed) ** 2}


def shaped_sources(gain, n, oscillator=None, reference=None, tuning=None):
    """Single-sideband L(f) at the output for every source, in rad^2/Hz.

    oscillator holds free-running L(f) of the oscillator's own sources,
    reference holds one-sided S_phi(f) at the PFD input, and tuning holds
    one-sided S_phi(f) that a vtune noise puts on the free-running oscillator.
    """
    shapes = loop_shapes(gain, n)
    shaped = {}
    groups = ((oscillator, 1.0, "high"), (reference, 0.5, "low"), (tuning, 0.5, "high"))
    for group, scale, shape in groups:
        for name, density in (group or {}).items():
            if name in shaped:
                raise NoiseError(f"source {name} is given twice")
            density = np.asarray(density, dtype=float)
            if density.shape != shapes[shape].shape:
                raise NoiseError(f"source {name}: {density.size} points for {shapes[shape].size} offsets")
            if not np.all(np.isfinite(density)) or np.any(density < 0):
                raise NoiseError(f"source {name}: a negative or unusable density")
            shaped[name] = scale * density * shapes[shape]
    if not shaped:
        raise NoiseError("no noise sources")
    return shaped


# referral of the in-loop sources

def pump_phase(current_density, icp):
    """One-sided S_phi at the PFD input of a pump noise current (A^2/Hz)."""
    if not icp > 0:
        raise NoiseError(f"pump current {icp!r} is not positive")
    return np.asarray(current_density, dtype=float) * (2 * np.pi / icp) ** 2


def time_phase(time_density, fref=FREF):
    """One-sided S_phi at the PFD input of an edge time jitter density (s^2/Hz)."""
    return np.asarray(time_density, dtype=float) * (2 * np.pi * fref) ** 2


def tuning_phase(voltage_density, kvco, offsets):
    """One-sided S_phi of the free-running oscillator for a vtune noise (V^2/Hz)."""
    if not kvco > 0:
        raise NoiseError(f"Kvco {kvco!r} is not positive")
    return np.asarray(voltage_density, dtype=float) * (kvco / np.asarray(offsets, dtype=float)) ** 2


def spectrum_at(frequency, density, at):
    """Density interpolated in log-log between the points of a .noise sweep."""
    frequency, density = _check_density(frequency, density, "spectrum")
    if np.any(density <= 0):
        raise NoiseError("spectrum: a zero density cannot be interpolated on a log scale")
    at = np.asarray(at, dtype=float)
    if np.min(at) < frequency[0] * (1 - 1e-9) or np.max(at) > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"spectrum asked at {np.min(at):g} to {np.max(at):g} Hz, "
                         f"swept from {frequency[0]:g} to {frequency[-1]:g} Hz")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density)))


def folded(frequency, density, duty, at, fref=FREF, harmonics=HARMONICS):
    """Density at low offsets of a noise current seen through a periodic window.

    A window of duty d at fref has Fourier coefficients c_k = d sinc(k d), so
    the density at offset f is the sum of |c_k|^2 S(|f - k fref|). White noise
    gives d S and slow noise d^2 S. Every |k| up to harmonics is summed; the
    rest of the coefficients' sum (d in all) is taken at the top harmonic.
    """
    if not 0 < duty < 1:
        raise NoiseError(f"window duty {duty!r} must lie between 0 and 1")
    at = np.asarray(at, dtype=float)
    if np.max(at) >= 0.5 * fref:
        raise NoiseError("folding needs offsets below half the reference frequency")
    k = np.arange(1, harmonics + 1)
    weights = (duty * np.sinc(k * duty)) ** 2
    above = spectrum_at(frequency, density, k[:, None] * fref + at[None, :])
    below = spectrum_at(frequency, density, k[:, None] * fref - at[None, :])
    result = duty ** 2 * spectrum_at(frequency, density, at)
    result = result + np.sum(weights[:, None] * (above + below), axis=0)
    rest = duty - duty ** 2 - 2 * float(np.sum(weights))
    top = spectrum_at(frequency, density, harmonics * fref)
    return result + max(rest, 0.0) * top


def edge_time_density(frequency, current_density, current, slew, vdd, at, fref=FREF):
    """One-sided density of an edge's time error, sampled once a reference cycle.

    The stage's noise current (short-circuit, at the edge's own bias point)
    is integrated on the switching node over the window in which the node
    runs from its rail to the threshold, taken as vdd/2 over the slew there,
    and the charge is turned into time by the current that drives the edge.
    """
    if not (current > 0 and slew > 0 and vdd > 0):
        raise NoiseError(f"edge current {current!r}, slew {slew!r} and vdd {vdd!r} must be positive")
    window = 0.5 * vdd / slew
    return folded(frequency, current_density, window * fref, at, fref) / (current * fref) ** 2


# ngspice output

def read_spectra(path, names, minimum=20):
    """Frequency and each named density from a wrdata file of a .noise sweep."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"no .noise output {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as failure:
        raise NoiseError(f"{path}: garbled .noise output ({failure})")
    if data.shape[1] != 2 * len(names) or data.shape[0] < minimum:
        raise NoiseError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for {len(names)} vectors")
    frequency = data[:, 0]
    if not np.all(data[:, 0::2] == frequency[:, None]):
        raise NoiseError(f"{path}: the vectors do not share one frequency scale")
    result = {}
    for index, name in enumerate(names):
        _, density = _check_density(frequency, data[:, 2 * index + 1], f"{path.name} {name}")
        if not np.any(density > 0):
            raise NoiseError(f"{path}: {name} is zero everywhere")
        result[name] = density
    return frequency, result


def read_values(path, names):
    """Numbers that a deck echoed on one line, by name."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"no output {path}")
    words = path.read_text().split()
    if len(words) != len(names):
        raise NoiseError(f"{path}: {len(words)} values for {len(names)} names")
    try:
        values = [float(word) for word in words]
    except ValueError as failure:
        raise NoiseError(f"{path}: {failure}")
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{path}: a value is not finite")
    return dict(zip(names, values))


def read_binary_raw(path):
    """Vector names and a points-by-vectors table of a real binary raw file."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"no raw file {path}")
    content = path.read_bytes()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path}: not a binary raw file")
    lines = content[:marker].decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        flags = next(line for line in lines if line.startswith("Flags:")).split(":")[1]
        start = lines.index("Variables:")
        names = [lines[start + 1 + k].split()[1] for k in range(count)]
    except (StopIteration, ValueError, IndexError) as failure:
        raise NoiseError(f"{path}: unreadable header ({failure})")
    if "complex" in flags:
        raise NoiseError(f"{path}: complex data, a real run was expected")
    body = content[marker + len(b"Binary:\n"):]
    if len(body) % 8:
        raise NoiseError(f"{path}: the data stop inside a number")
    body = np.frombuffer(body, dtype="<f8")
    if body.size != count * points:
        raise NoiseError(f"{path}: {body.size} numbers for {points} points of {count} vectors")
    return names, body.reshape(points, count)


def device_totals(names):
    """Names of the per-device totals among a noise plot's vectors.

    ngspice adds one vector per noise generator of a device, named as the
    device's total with a suffix, so a total is a name that extends no other.
    """
    devices = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    normalised = {name.replace("_", ".") for name in devices}
    totals = []
    for name in devices:
        parts = name.replace("_", ".").split(".")
        if not any(".".join(parts[:k]) in normalised for k in range(1, len(parts))):
            totals.append(name)
    return totals


def grouped_noise(names, table, groups):
    """Output density of each group of devices, checked against the total.

    groups maps a source name to the instance path that its devices sit
    under (".xcp."). A device under no group, or a sum that misses the
    total by over 1%, raises.
    """
    index = {name: k for k, name in enumerate(names)}
    if "onoise_spectrum" not in index or "frequency" not in index:
        raise NoiseError("the noise plot has no frequency or onoise_spectrum")
    total = table[:, index["onoise_spectrum"]]
    sums = {source: np.zeros(table.shape[0]) for source in groups}
    for name in device_totals(names):
        owners = [source for source, path in groups.items() if path in name]
        if len(owners) != 1:
            raise NoiseError(f"noise device {name} belongs to {len(owners)} groups")
        sums[owners[0]] += table[:, index[name]]
    together = sum(sums.values())
    if not np.allclose(together, total, rtol=0.01, atol=0):
        worst = float(np.max(np.abs(together / total - 1)))
        raise NoiseError(f"the devices' densities miss the total by {100 * worst:.1f} %")
    return table[:, index["frequency"]], sums


# in-loop sources from .noise

def _noise_sweep():
    return f"dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}"


def pump_noise(header, netlist, folder, vtune, vdd):
    """Output noise current of the pump with up and dn both on, split into pump and bias.

    The replica amplifier holds dump at out through the idle part of each
    cycle, so the first run finds dump's voltage with the currents steered
    there. The noise run then steers both currents to out, as the reset pulse
    does in lock, with dump held at that voltage by a DC hold that leaves it
    free at the analysis frequencies. The trim loop's correction of slow
    noise through the idle part of the cycle is not in this run, so the pump's
    flicker noise here is an upper estimate.
    """
    folder = Path(folder)
    common = f""".include {header}
.include {netlist}

Vdd vdd 0 dc {vdd} ac 1
Ven en 0 {vdd}
Xbias vdd 0 en iref_cp iref_vco vmid bias
Xcp vdd 0 en iref_cp 0 0 up upb dn dnb out cp
Vhold hold 0 {vtune}
Vsense hold out 0
"""
    idle = f"""* pump idle, currents into dump, at vtune {vtune:.4f} V
{common}Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}

.options sparse
.control
set num_threads=1
op
let dump = v(xcp.dump)
let leak = i(vsense)
echo "$&dump $&leak" > pump_idle.txt
.endc
.end
"""
    (folder / "pump_idle.txt").unlink(missing_ok=True)
    run(idle, folder, "pump_idle")
    dump = read_values(folder / "pump_idle.txt", ["dump", "leak"])["dump"]

    noise = f"""* pump with up and dn on, dump held at its idle {dump:.4f} V
{common}Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
Vdump dump_level 0 {dump:.6f}
Ldump dump_level xcp.dump {HOLD_HENRY:g}
Hsense sense 0 Vsense 1

.options sparse
.control
set num_threads=1
set sqrnoise
set filetype=binary
op
let net = i(vsense)
echo "$&net" > pump_on.txt
noise v(sense) Vdd {_noise_sweep()} 1
setplot noise1
write pump_noise.raw all
.endc
.end
"""
    for name in ("pump_on.txt", "pump_noise.raw"):
        (folder / name).unlink(missing_ok=True)
    run(noise, folder, "pump_noise")
    net = read_values(folder / "pump_on.txt", ["net"])["net"]
    names, table = read_binary_raw(folder / "pump_noise.raw")
    frequency, groups = grouped_noise(names, table, {"pump": ".xcp.", "pump_bias": ".xbias."})
    return {"frequency": frequency, "pump": groups["pump"], "pump_bias": groups["pump_bias"],
            "dump": dump, "net": net, "leaders": leading_devices(names, table, PUMP_REPORT_FREQUENCY)}


def leading_devices(names, table, frequency, count=3):
    """Instances with the largest shares of the output density at one frequency."""
    index = {name: k for k, name in enumerate(names)}
    row = int(np.argmin(np.abs(table[:, index["frequency"]] - frequency)))
    total = table[row, index["onoise_spectrum"]]
    shares = {}
    for name in device_totals(names):
        instance = ".".join(name.split(".")[2:-1]) or name
        shares[instance] = shares.get(instance, 0.0) + table[row, index[name]] / total
    return sorted(shares.items(), key=lambda item: -item[1])[:count]


def conduction_time(time_axis, current, level, start, period=1.0 / FREF):
    """Mean time a period for which |current| exceeds level, over the whole periods after start."""
    time_axis = np.asarray(time_axis, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if time_axis.ndim != 1 or time_axis.shape != current.shape or time_axis.size < 2:
        raise NoiseError("time and current must be equal 1-D arrays")
    if not (np.all(np.isfinite(time_axis)) and np.all(np.isfinite(current))) or np.any(np.diff(time_axis) <= 0):
        raise NoiseError("the switch current is not a usable waveform")
    periods = int(np.floor((time_axis[-1] - start) / period))
    if periods < 1 or not level > 0:
        raise NoiseError(f"no whole period after {start:g} s, or no positive level")
    stop = start + periods * period
    inside = (time_axis >= start) & (time_axis <= stop)
    above = (current[inside] > level).astype(float)
    on = float(np.sum(0.5 * (above[1:] + above[:-1]) * np.diff(time_axis[inside]))) / periods
    if on <= 0:
        raise NoiseError(f"the switch never carried {level * 1e6:.1f} uA")
    return on


def pump_on_time(header, netlist, folder, vtune, vdd, icp):
    """Time in each reference cycle for which the pump's out switches conduct, ref and fb aligned.

    The pfd drives the pump at code 00 with its output held at vtune, as in
    the model bench's detector run. The up and dn out switches each give
    their conduction time, and the mean of the two is returned with both.
    """
    folder = Path(folder)
    switches = ("@m.xcp.xup_out.msky130_fd_pr__pfet_01v8[id]", "@m.xcp.xdn_out.msky130_fd_pr__nfet_01v8[id]")
    deck = f"""* pump out switches with ref and fb aligned, at vtune {vtune:.4f} V
.include {header}
.include {netlist}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref ref 0 pulse(0 {vdd} {ALIGNED_FIRST:g} {ALIGNED_EDGES})
Vfb fb 0 pulse(0 {vdd} {ALIGNED_FIRST:g} {ALIGNED_EDGES})
Xbias vdd 0 en iref_cp iref_vco vmid bias
Xpfd vdd 0 ref fb up upb dn dnb inwin 0 pfd
Xcp vdd 0 en iref_cp 0 0 up upb dn dnb out cp
Vout out 0 {vtune}
Cinwin inwin 0 {INWIN_LOAD:g}

.options method=trap
.control
set num_threads=1
save {" ".join(switches)}
tran 1p {ALIGNED_STOP:g} 0 2p
wrdata pump_switches.txt {" ".join(switches)}
.endc
.end
"""
    (folder / "pump_switches.txt").unlink(missing_ok=True)
    run(deck, folder, "pump_switches")
    try:
        data = read_wrdata(folder / "pump_switches.txt", ["up", "dn"])
    except (SimulationError, ValueError) as failure:
        raise NoiseError(f"no pump switch currents: {failure}")
    times = {name: conduction_time(data["time"], data[name], CONDUCTION_SHARE * icp, ALIGNED_SETTLE)
             for name in ("up", "dn")}
    return {"on_time": 0.5 * (times["up"] + times["dn"]), "up": times["up"], "dn": times["dn"]}


def filter_noise(header, netlist, folder, vtune, c_cp_out, c_vtune, vmid):
    """Noise voltage at vtune of the lf cell with the pump and oscillator capacitances.

    The pump is a current source, so cp_out sees only its capacitance, and
    a DC hold sets the operating point without adding noise.
    """
    folder = Path(folder)
    deck = f"""* lf noise at vtune {vtune:.4f} V with the block loads
.include {header}
.include {netlist}

Vmid vmid 0 dc {vmid} ac 1
Vpreset preset 0 0
Vlevel level 0 {vtune}
Lhold level cp_out {HOLD_HENRY:g}
Xlf 0 cp_out vtune vmid preset lf
Cpump cp_out 0 {c_cp_out:.6g}
Coscillator vtune 0 {c_vtune:.6g}

.options sparse
.control
set num_threads=1
set sqrnoise
noise v(vtune) Vmid {_noise_sweep()}
setplot noise1
wrdata lf_noise.txt onoise_spectrum
.endc
.end
"""
    (folder / "lf_noise.txt").unlink(missing_ok=True)
    run(deck, folder, "lf_noise")
    frequency, spectra = read_spectra(folder / "lf_noise.txt", ["vtune"])
    return frequency, spectra["vtune"]


# edge jitter of the reference buffer, pfd and divider

def leaf_nodes(library, path, instances=EDGE_INSTANCES):
    """Subcircuit, flat port nodes, gate nodes and every node of a leaf instance.

    path is the instance path of the edge run ("xdiv.xp"). Flat names are
    those of the run ("xdiv.pclk", "fdiv", "0").
    """
    parts = path.split(".")
    if parts[0] not in instances:
        raise NoiseError(f"no instance {parts[0]} in the edge run")
    name, nodes = instances[parts[0]]
    prefix = parts[0]
    for part in parts[1:]:
        if name not in library:
            raise NoiseError(f"no subcircuit {name} in the netlist")
        mapping = dict(zip(library[name]["ports"], nodes))
        found = [words for words in library[name]["instances"] if words[0] == part]
        if len(found) != 1:
            raise NoiseError(f"no instance {part} in {name}")
        words = [word for word in found[0][1:] if "=" not in word]
        name, local = words[-1], words[:-1]
        nodes = [mapping.get(node, "0" if node in ("0", "gnd") else f"{prefix}.{node}") for node in local]
        prefix = f"{prefix}.{part}"
    if name not in library:
        raise NoiseError(f"no subcircuit {name} in the netlist")
    ports = library[name]["ports"]
    if len(ports) != len(nodes):
        raise NoiseError(f"{path}: {len(nodes)} nodes for {len(ports)} ports of {name}")
    gates, every = set(), set()
    for words in library[name]["instances"]:
        local = [word for word in words[1:] if "=" not in word]
        model, local = local[-1], local[:-1]
        every.update(local)
        if "fet_" in model:
            gates.add(local[1])
    return {"subckt": name, "ports": dict(zip(ports, nodes)), "gates": gates, "nodes": every,
            "prefix": prefix}


def flat_node(leaf, node):
    return leaf["ports"].get(node, f"{leaf['prefix']}.{node}")


def edge_deck(header, netlist, vtune, vdd, probes, first_edge=REFERENCE_FIRST):
    """The reference pin, ref_buf, pfd, pump and divider from a tank-like drive.

    fdiv keeps the div bench's whole load beside the pfd's own inputs, which
    counts the pfd twice and slows the edge by a few percent.
    """
    from model import fit
    period = 1.0 / FREF
    high = 0.5 * period - REFERENCE_EDGE
    vectors = " ".join(f"v({node})" for node in probes)
    return f"""* edges of ref_buf, pfd and divider at vtune {vtune:.4f} V
.include {header}
.include {netlist}
.include {ROOT / "spice" / "divider.spice"}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vs1 s1 0 {vdd}
Vs0 s0 0 0
Vref ref_src 0 pulse(0 {vdd} {first_edge:g} {REFERENCE_EDGE:g} {REFERENCE_EDGE:g} {high:g} {period:g})
Rref ref_src ref_in {REFERENCE_OHMS}
Cpad ref_in 0 {PAD_CAPACITANCE:g}
Xref vdd 0 vdd ref_in ref ref_div2 ref_buf
Cdiv2 ref_div2 0 {REF_DIV2_LOAD:g}
Vtank tank 0 sin({fit.TANK_COMMON_MODE} {fit.TANK_AMPLITUDE} {F_TARGET:g})
Rtank tank tankp {fit.TANK_OHMS}
Xbuf vdd 0 vdd tankp clk vco_buf
Xdiv vdd 0 clk s1 s0 fdiv divider
Cfdiv fdiv 0 {fit.FDIV_LOAD:g}
Xpfd vdd 0 ref fdiv up upb dn dnb inwin 0 pfd
Cinwin inwin 0 {INWIN_LOAD:g}
Xbias vdd 0 en iref_cp iref_vco vmid bias
Xcp vdd 0 en iref_cp 0 0 up upb dn dnb out cp
Vout out 0 {vtune}

.options method=trap
.control
set num_threads=1
set filetype=binary
save {vectors}
tran {MAX_STEP:g} {EDGE_STOP:g} {EDGE_SAVE_FROM:g} {MAX_STEP:g}
write edges.raw {vectors}
.endc
.end
"""


def _crossing_before(time_axis, values, level, before, span):
    rises = measure.crossings(time_axis, values, level, "rise")
    falls = measure.crossings(time_axis, values, level, "fall")
    both = np.sort(np.concatenate([rises, falls]))
    both = both[(both <= before) & (both > before - span)]
    if both.size == 0:
        raise NoiseError(f"no crossing within {span * 1e9:.1f} ns before {before * 1e9:.3f} ns")
    return float(both[-1])


def stage_points(time_axis, waves, path_nodes, end_time, vdd, span=STAGE_SPAN):
    """Crossing time and slew of each stage of a path, walked back from its last edge.

    Each stage's crossing is the last one before the next stage's, so an
    earlier clock edge is never taken for the one that set the path.
    """
    points = []
    before = end_time
    for node in reversed(path_nodes):
        values = waves[node]
        at = _crossing_before(time_axis, values, 0.5 * vdd, before, span)
        k = int(np.searchsorted(time_axis, at))
        if k < 1 or k >= time_axis.size:
            raise NoiseError(f"crossing of {node} at the edge of the run")
        slew = abs(values[k] - values[k - 1]) / (time_axis[k] - time_axis[k - 1])
        points.append({"node": node, "time": at, "slew": float(slew)})
        before = at
    return points[::-1]


def path_end(time_axis, waves, node, vdd, after, not_near, separation=SEPARATION):
    """The last rising crossing of node after a time, away from every not_near edge."""
    rises = measure.crossings(time_axis, waves[node], 0.5 * vdd, "rise")
    rises = rises[rises > after]
    for at in rises[::-1]:
        if all(np.min(np.abs(np.asarray(others) - at)) > separation for others in not_near if len(others)):
            return float(at)
    raise NoiseError(f"no rising edge of {node} lies {separation * 1e9:.1f} ns from the other input's")


def held_deck(header, netlist, vdd, stage):
    """The stage's leaf with every gate node held at the edge's bias point.

    A node that reaches no gate (a stack's inner node) is left free, so the
    lower devices of a stack add their noise through it. The switching node
    itself is held through a sense source, whose current is the current that
    drives the edge and whose noise is the stage's noise current.
    """
    leaf = stage["leaf"]
    port_nodes = []
    for port, flat in leaf["ports"].items():
        port_nodes.append(flat if flat in ("vdd", "0") else f"port_{port}")
    lines = [f"* {stage['node']} held at its edge's bias point", f".include {header}", f".include {netlist}",
             "", f"Vdd vdd 0 dc {vdd} ac 1", f"xstage {' '.join(port_nodes)} {leaf['subckt']}"]
    for node in sorted(leaf["gates"] | {stage["local"]}):
        flat = flat_node(leaf, node)
        if flat in ("vdd", "0"):
            continue
        local = f"port_{node}" if node in leaf["ports"] else f"xstage.{node}"
        level = stage["bias"][flat]
        if node == stage["local"]:
            lines += [f"Vlevel level 0 {level:.6f}", f"Vsense level {local} 0", "Hsense sense 0 Vsense 1"]
        else:
            lines.append(f"Vhold_{node} {local} 0 {level:.6f}")
    lines += ["", ".options sparse", ".control", "set num_threads=1", "set sqrnoise", "op",
              "let current = i(vsense)", 'echo "$&current" > stage_current.txt',
              f"noise v(sense) Vdd {_noise_sweep()}", "setplot noise1", "wrdata stage_noise.txt onoise_spectrum",
              ".endc", ".end", ""]
    return "\n".join(lines)


def edge_noise(header, netlist, folder, vtune, vdd):
    """Per-stage bias points, currents, slews and noise currents of every edge path."""
    folder = Path(folder)
    library = subcircuits(Path(netlist).read_text() + "\n" + (ROOT / "spice" / "divider.spice").read_text())
    leaves = {}
    probes = {"ref", "fdiv", "up", "dn"}
    for paths in PATHS.values():
        for path in paths:
            for instance, node in path:
                leaf = leaves.setdefault(instance, leaf_nodes(library, instance))
                probes.update(flat_node(leaf, gate) for gate in leaf["gates"] | {node})
    probes -= {"vdd", "0"}
    probes = sorted(probes)

    (folder / "edges.raw").unlink(missing_ok=True)
    run(edge_deck(header, netlist, vtune, vdd, probes), folder, "edges")
    names, table = read_binary_raw(folder / "edges.raw")
    waves = {name[2:-1]: table[:, k] for k, name in enumerate(names) if name.startswith("v(")}
    time_axis = table[:, names.index("time")]
    missing = [node for node in probes if node not in waves]
    if missing:
        raise NoiseError(f"the edge run saved no {', '.join(missing[:3])}")

    ref_rises = measure.crossings(time_axis, waves["ref"], 0.5 * vdd, "rise")
    fdiv_rises = measure.crossings(time_axis, waves["fdiv"], 0.5 * vdd, "rise")
    after = time_axis[0] + STAGE_SPAN
    ends = {"ref": path_end(time_axis, waves, "ref", vdd, after, [fdiv_rises]),
            "fdiv": path_end(time_axis, waves, "fdiv", vdd, after, [ref_rises]),
            "up": path_end(time_axis, waves, "up", vdd, after, [fdiv_rises]),
            "dn": path_end(time_axis, waves, "dn", vdd, after, [ref_rises])}

    stages = []
    for block, paths in PATHS.items():
        for path in paths:
            flats = [flat_node(leaves[instance], node) for instance, node in path]
            points = stage_points(time_axis, waves, flats, ends[flats[-1]], vdd)
            for (instance, node), point in zip(path, points):
                bias = {flat: float(np.interp(point["time"], time_axis, waves[flat]))
                        for flat in probes}
                stages.append({"block": block, "leaf": leaves[instance], "local": node,
                               "node": point["node"], "time": point["time"], "slew": point["slew"],
                               "bias": bias})

    for stage in stages:
        for name in ("stage_current.txt", "stage_noise.txt"):
            (folder / name).unlink(missing_ok=True)
        run(held_deck(header, netlist, vdd, stage), folder, f"stage_{stage['node'].replace('.', '_')}")
        stage["current"] = abs(read_values(folder / "stage_current.txt", ["current"])["current"])
        capacitance = stage["current"] / stage["slew"]
        if not STAGE_CAPACITANCE[0] <= capacitance <= STAGE_CAPACITANCE[1]:
            raise NoiseError(f"stage {stage['node']}: {stage['current'] * 1e6:.2f} uA at "
                             f"{stage['slew'] * 1e-9:.2f} V/ns implies {capacitance * 1e15:.2f} fF")
        stage["capacitance"] = capacitance
        stage["frequency"], spectra = read_spectra(folder / "stage_noise.txt", ["noise"])
        stage["density"] = spectra["noise"]
    return stages


# the bench

def oscillator_part(header, netlist, folder, band, vtune, offsets):
    """Free-running L(f) of the oscillator's sources, from the oscillator's own module."""
    result = noise_oscillator.oscillator_sources(header, netlist, folder, band, vtune, offsets)
    try:
        f0 = float(result["f0"])
        sources = dict(result["sources"])
        notes = list(result.get("notes") or [])
    except (KeyError, TypeError, ValueError) as failure:
        raise NoiseError(f"the oscillator's noise sources came back unusable: {failure!r}")
    if not np.isfinite(f0) or abs(f0 / F_TARGET - 1) > 0.02:
        raise NoiseError(f"the oscillator's carrier {f0!r} Hz is not near {F_TARGET:g} Hz")
    if not sources:
        raise NoiseError("the oscillator gave no noise sources")
    for name, density in sources.items():
        try:
            density = np.asarray(density, dtype=float)
        except (TypeError, ValueError):
            raise NoiseError(f"oscillator source {name} is not a density") from None
        if density.shape != offsets.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
            raise NoiseError(f"oscillator source {name} is not a density at every offset")
        sources[name] = density
    return f0, sources, notes


def loop_gain(header, netlist, folder, vdd, lock, offsets):
    """Open-loop gain at N = 32 and the lock point, from the model bench's block runs."""
    from model import fit, linear
    vtune = lock["vtune"]
    divider = fit.divider_delay(header, netlist, folder)
    detector = fit.detector(header, netlist, folder, vtune, vdd)
    pump = blocks.pump(header, netlist, folder, vtune, vdd)
    c_vtune = blocks.vtune_capacitance(header, netlist, folder, vtune, vdd)
    frequency, impedance = fit.filter_response(header, netlist, folder, vtune, pump["c_out"], c_vtune)
    icp = 0.5 * (pump["up"] + pump["dn"])
    kvco = fit.tuning_gain(lock["coeffs"], vtune, F_TARGET)
    values = linear.loop(FREF, N_LOCK, icp, kvco, divider + detector["delay"],
                         linear.filter_response(frequency, impedance))
    return {"gain": linear.open_loop(values, offsets), "icp": icp, "kvco": kvco,
            "reset": detector["reset"], "c_cp_out": pump["c_out"], "c_vtune": c_vtune,
            "bandwidth": linear.bandwidth(values), "delay": divider + detector["delay"]}


def reference_sources(header, netlist, folder, vdd, vtune, loop, offsets):
    """One-sided S_phi at the PFD input of the pump, the bias and each edge path."""
    pump = pump_noise(header, netlist, folder, vtune, vdd)
    switches = pump_on_time(header, netlist, folder, vtune, vdd, loop["icp"])
    duty = switches["on_time"] * FREF
    log(f"pump with up and dn on: net {pump['net'] * 1e6:+.2f} uA into out, dump held at {pump['dump']:.4f} V")
    leaders = ", ".join(f"{name} {100 * share:.0f}%" for name, share in pump["leaders"])
    log(f"largest shares of the pump's density at {PUMP_REPORT_FREQUENCY / 1e6:g} MHz: {leaders}")
    log(f"out switches conduct {switches['up'] * 1e12:.0f} ps (up) and {switches['dn'] * 1e12:.0f} ps (dn) "
        f"a cycle against a {loop['reset'] * 1e12:.0f} ps reset pulse; pump noise gated at duty {duty:.4f}")
    sources = {}
    for name in ("pump", "pump_bias"):
        current = folded(pump["frequency"], pump[name], duty, offsets)
        sources[name] = pump_phase(current, loop["icp"])
        log(f"{name}: {np.sqrt(pump[name][np.argmin(np.abs(pump['frequency'] - 1e6))]) * 1e12:.2f} pA/rtHz "
            f"at 1 MHz with both currents on")

    stages = edge_noise(header, netlist, folder, vtune, vdd)
    log(" block             node            slew V/ns  current uA  C fF   sigma fs")
    for block in PATHS:
        total = np.zeros_like(offsets)
        for stage in (stage for stage in stages if stage["block"] == block):
            density = edge_time_density(stage["frequency"], stage["density"], stage["current"],
                                        stage["slew"], vdd, offsets)
            total += density
            window = 0.5 * vdd / stage["slew"]
            white = spectrum_at(stage["frequency"], stage["density"], HARMONICS * FREF)
            sigma = np.sqrt(white * window / 2) / stage["current"]
            log(f" {block:17s} {stage['node']:15s} {stage['slew'] * 1e-9:9.2f}  "
                f"{stage['current'] * 1e6:10.1f}  {stage['capacitance'] * 1e15:5.1f}  {sigma * 1e15:8.2f}")
        sources[block] = time_phase(total)
    return sources


def write_table(path, offsets, shaped, total):
    names = list(shaped)
    header = "offset_hz,total," + ",".join(names)
    columns = [offsets, total] + [shaped[name] for name in names]
    np.savetxt(path, np.column_stack(columns), delimiter=",", header=header, comments="", fmt="%.6e")


def bench():
    """The noise bench: block runs, sources, shaping, integration and the printed figures."""
    began = time.time()
    header, netlist, folder = signoff_paths()
    vdd = blocks.corner_vdd()
    offsets = offset_grid()
    seconds = {}

    lock = blocks.lock_point(header, netlist, folder)
    seconds["lock point"] = time.time() - began
    log(f"lock point: band {lock['band']}, vtune {lock['vtune']:.4f} V")

    mark = time.time()
    loop = loop_gain(header, netlist, folder, vdd, lock, offsets)
    seconds["loop fit"] = time.time() - mark
    log(f"loop at N = {N_LOCK}: Icp {loop['icp'] * 1e6:.1f} uA, Kvco {loop['kvco'] / 1e6:.1f} MHz/V, "
        f"delay {loop['delay'] * 1e12:.0f} ps, bandwidth {loop['bandwidth'] / 1e6:.3f} MHz")

    mark = time.time()
    reference = reference_sources(header, netlist, folder, vdd, lock["vtune"], loop, offsets)
    frequency, vtune_density = filter_noise(header, netlist, folder, lock["vtune"], loop["c_cp_out"],
                                            loop["c_vtune"], VMID)
    tuning = {"loop_filter": tuning_phase(spectrum_at(frequency, vtune_density, offsets), loop["kvco"], offsets)}
    seconds["in-loop sources"] = time.time() - mark

    mark = time.time()
    f0, oscillator, notes = oscillator_part(header, netlist, folder, lock["band"], lock["vtune"], offsets)
    seconds["oscillator sources"] = time.time() - mark
    for note in notes:
        log(f"oscillator: {note}")
    log(f"oscillator carrier {f0 / 1e9:.4f} GHz in its own runs; jitter is taken at {F_TARGET / 1e9:.3f} GHz")

    clash = set(oscillator) & set(LOOP_SOURCES)
    if clash:
        raise NoiseError(f"the oscillator names a loop source: {', '.join(sorted(clash))}")
    shaped = shaped_sources(loop["gain"], N_LOCK, oscillator=oscillator, reference=reference, tuning=tuning)
    total = sum(shaped.values())
    write_table(Path(folder) / "phase_noise.csv", offsets, shaped, total)

    jitter = {name: integrated_jitter(offsets, density, F_TARGET) for name, density in shaped.items()}
    overall = integrated_jitter(offsets, total, F_TARGET)
    if not np.isclose(overall, root_sum_square(jitter.values()), rtol=1e-9):
        raise NoiseError("the total's jitter is not the root sum of squares of the sources'")
    seconds["whole bench"] = time.time() - began
    for name, value in seconds.items():
        log(f"{name}: {value:.0f} s")
    for offset in REPORTED_OFFSETS:
        k = int(np.argmin(np.abs(offsets - offset)))
        log(f"total L at {offsets[k] / 1e6:g} MHz: {10 * np.log10(total[k]):.1f} dBc/Hz")

    print(ESTIMATE_NOTE, flush=True)
    print(f"jitter_ps = {overall * 1e12:.4f}", flush=True)
    for name in shaped:
        print(f"jitter_{name}_ps = {jitter[name] * 1e12:.4f}", flush=True)


def main():
    from model.loop_model import ModelError
    try:
        bench()
    except (NoiseError, SimulationError, measure.MeasureError, ModelError) as failure:
        sys.exit(f"noise bench failed: {failure}")
