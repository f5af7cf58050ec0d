#!/usr/bin/env python3
"""Highest input frequency of the prescaler in both modes, at the corner sign-off gives."""

import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fukal.measure import MeasureError, crossings
from fukal.ngspice import ROOT, SimulationError, read_wrdata, run, signoff_paths
from fukal.settings import MAX_STEP

# tank-like drive, as in the div bench
AMPLITUDE = 0.3
COMMON_MODE = 0.9
SOURCE_OHMS = 250

# search range and length of each run
LOW = 4.0e9
HIGH = 10.0e9
STEPS = 7
SETTLE = 6e-9
JUDGED_PERIODS = 12
STEPS_PER_CYCLE = 50

# The records share the low end's run.
RECORD = 4.0e9

# A phase counts only when it comes within this fraction of vdd of its rail.
RAIL_MARGIN = 0.2

# divider wires and the PFD fb load, as in the divider and the div bench
PCLK_WIRE = 10e-15
MC_WIRE = 3e-15
TC_WIRE = 3e-15
FDIV_LOAD = 70e-15

# mc for each division ratio
MODES = {2: "vdd", 3: "0"}
LEAVES = ["vco_buf", "pcounter", "scounter"]


class SwingError(MeasureError):
    pass


def subcircuits(text):
    """Names of the subcircuits a netlist defines, in lower case."""
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def chain(divide, mc):
    """vco_buf, prescaler on its own supply, and the counters that out clocks.

    mc is held, so the S counter's mc output drives only its own wire.
    """
    return f"""
* divide by {divide}, mc tied to {mc}
Rtank{divide} tank tankp{divide} {SOURCE_OHMS}
Xbuf{divide} vdd 0 vdd tankp{divide} clk{divide} vco_buf
Vpre{divide} vpre{divide} 0 {{vdd}}
Xpre{divide} vpre{divide} 0 clk{divide} {mc} out{divide} prescaler
Xp{divide} vdd 0 out{divide} vdd vdd vdd vdd tc{divide} fdiv{divide} pcounter
Xs{divide} vdd 0 out{divide} tc{divide} vdd 0 smc{divide} scounter
Cwpclk{divide} out{divide} 0 {PCLK_WIRE:g}
Cwmc{divide} smc{divide} 0 {MC_WIRE:g}
Cwtc{divide} tc{divide} 0 {TC_WIRE:g}
Cfdiv{divide} fdiv{divide} 0 {FDIV_LOAD:g}
"""


def time_step(frequency):
    return min(MAX_STEP, 1 / (STEPS_PER_CYCLE * frequency))


def stop_time(frequency):
    return SETTLE + (JUDGED_PERIODS + 3) * 3 / frequency


def deck(header, netlist, includes, frequency, data):
    step = time_step(frequency)
    stop = stop_time(frequency)
    lines = "\n".join(f".include {path}" for path in includes)
    chains = "".join(chain(divide, mc) for divide, mc in MODES.items())
    saved = " ".join(f"clk{divide} out{divide} vpre{divide}#branch" for divide in MODES)
    vectors = " ".join(f"v(clk{divide}) v(out{divide}) i(vpre{divide})" for divide in MODES)
    return f"""* pre bench, prescaler between vco_buf and the counters at {frequency / 1e9:.4f} GHz
.include {header}
.include {netlist}
{lines}

Vdd vdd 0 {{vdd}}

* tank node, one source impedance for each chain
Vtank tank 0 sin({COMMON_MODE} {AMPLITUDE} {frequency:.6g})
{chains}
.control
set num_threads=1
option method=trap
save vdd {saved}
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata {data} v(vdd) {vectors}
.endc
.end
"""


def logic_edges(time_axis, value, vdd, start):
    """Rising crossings of vdd/2 after start, once every phase is known to swing to its rail.

    Each whole high phase after start must rise above (1 - RAIL_MARGIN) vdd and each whole
    low phase fall below RAIL_MARGIN vdd, else SwingError is raised, so a runt pulse or a
    node stuck near mid-rail never counts as an edge.
    """
    time_axis = np.asarray(time_axis, dtype=float)
    value = np.asarray(value, dtype=float)
    if time_axis.ndim != 1 or time_axis.shape != value.shape:
        raise MeasureError("time and value must be equal 1-D arrays")
    if not np.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"vdd of {vdd} V")
    keep = time_axis >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no samples after {start:g} s")
    time_axis, value = time_axis[keep], value[keep]
    rises = crossings(time_axis, value, vdd / 2, "rise")
    falls = crossings(time_axis, value, vdd / 2, "fall")
    if rises.size == 0 or falls.size == 0:
        raise SwingError(f"no full cycle after {start * 1e9:.2f} ns")

    # phases between successive crossings
    marks = sorted([(edge, "high") for edge in rises] + [(edge, "low") for edge in falls])
    for (begin, phase), (end, _) in zip(marks[:-1], marks[1:]):
        inside = value[(time_axis > begin) & (time_axis < end)]
        if phase == "high" and (inside.size == 0 or inside.max() < (1 - RAIL_MARGIN) * vdd):
            raise SwingError(f"high phase at {begin * 1e9:.3f} ns stays below "
                             f"{(1 - RAIL_MARGIN) * vdd:.2f} V")
        if phase == "low" and (inside.size == 0 or inside.min() > RAIL_MARGIN * vdd):
            raise SwingError(f"low phase at {begin * 1e9:.3f} ns stays above {RAIL_MARGIN * vdd:.2f} V")
    return rises


def period_counts(clock_edges, out_edges):
    """Clock rising edges in each period between successive out rising edges."""
    clock = np.asarray(clock_edges, dtype=float)
    out = np.asarray(out_edges, dtype=float)
    if out.size < 2:
        raise MeasureError(f"only {out.size} out edges")
    return [int(np.count_nonzero((clock >= a) & (clock < b))) for a, b in zip(out[:-1], out[1:])]


def division_fault(time_axis, clock, out, vdd, divide, start, periods=JUDGED_PERIODS):
    """None when every out period after start holds exactly divide clock periods, else the reason.

    Unusable waveforms (empty, NaN, unequal lengths) raise instead, because they are no verdict.
    """
    for name, value in (("clk", clock), ("out", out)):
        try:
            edges = logic_edges(time_axis, value, vdd, start)
        except SwingError as failure:
            return f"{name}: {failure}"
        if name == "clk":
            clock_edges = edges
        else:
            out_edges = edges
    if out_edges.size < periods + 1:
        return f"only {out_edges.size} out edges after {start * 1e9:.2f} ns, {periods + 1} needed"
    counts = period_counts(clock_edges, out_edges)
    if any(count != divide for count in counts):
        return f"clk periods per out period {''.join(str(count) for count in counts)}, expected {divide}"
    return None


def clock_to_out(clock_edges, out_edges):
    """Mean time from the last clock rising edge before each out rising edge to that edge.

    This takes the launching edge to be the one just before out, so it holds while the delay
    is under one clock period (250 ps at 4 GHz).
    """
    clock = np.asarray(clock_edges, dtype=float)
    out = np.asarray(out_edges, dtype=float)
    delays = []
    for edge in out:
        before = clock[clock < edge]
        if before.size:
            delays.append(edge - before[-1])
    if not delays:
        raise MeasureError("no out edge with a clock edge before it")
    return float(np.mean(delays))


def average(time_axis, value, start, stop):
    """Time average of a sampled value from start to stop, by the trapezoid rule."""
    time_axis = np.asarray(time_axis, dtype=float)
    value = np.asarray(value, dtype=float)
    if time_axis.ndim != 1 or time_axis.shape != value.shape or time_axis.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more samples")
    if not (np.all(np.isfinite(time_axis)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a NaN or an infinity")
    if not (time_axis[0] <= start < stop <= time_axis[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time_axis > start) & (time_axis < stop)
    points = np.concatenate([[start], time_axis[inside], [stop]])
    samples = np.interp(points, time_axis, value)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)) / (stop - start))


def bisect(passes, low, high, steps):
    """Highest passing and lowest failing point after a fixed number of halvings.

    low must pass, else MeasureError is raised. high is never run, so when every step
    passes the second value is high itself and the true limit may lie above it.
    """
    if not low < high or steps < 1:
        raise ValueError(f"bad search from {low:g} to {high:g} in {steps} steps")
    if not passes(low):
        raise MeasureError(f"fails at the low end of the search, {low:g}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return low, high


class Bench:
    """Runs of the two chains, one run for each frequency asked."""

    def __init__(self, header, netlist, folder):
        self.header = header
        self.netlist = netlist
        self.folder = folder
        if not Path(netlist).exists():
            raise SimulationError(f"no netlist {netlist}")
        defined = subcircuits(Path(netlist).read_text())
        if "prescaler" not in defined:
            raise SimulationError(f"{netlist} defines no prescaler subcircuit")
        self.includes = [ROOT / "spice" / f"{leaf}.spice" for leaf in LEAVES if leaf not in defined]
        self.runs = {}

    def simulate(self, frequency):
        if frequency in self.runs:
            return self.runs[frequency]
        name = f"pre_{frequency / 1e6:.3f}".replace(".", "p")
        data = self.folder / f"{name}.txt"
        if data.exists():
            data.unlink()
        started = time.time()
        run(deck(self.header, self.netlist, self.includes, frequency, data.name), self.folder, name)
        columns = ["vdd"] + [f"{kind}{divide}" for divide in MODES for kind in ("clk", "out", "ipre")]
        wave = read_wrdata(data, columns)
        vdd = float(np.median(wave["vdd"]))
        faults = {divide: division_fault(wave["time"], wave[f"clk{divide}"], wave[f"out{divide}"], vdd,
                                         divide, SETTLE)
                  for divide in MODES}
        verdict = "pass" if not any(faults.values()) else "; ".join(
            f"divide by {divide}: {fault}" for divide, fault in faults.items() if fault)
        print(f"{frequency / 1e9:.4f} GHz: {verdict} ({time.time() - started:.0f} s)", file=sys.stderr)
        self.runs[frequency] = (wave, vdd, faults)
        return self.runs[frequency]

    def passes(self, frequency):
        _, _, faults = self.simulate(frequency)
        return not any(faults.values())

    def records(self, frequency):
        """Clock-to-out delay and prescaler supply current in each mode."""
        wave, vdd, faults = self.simulate(frequency)
        found = {}
        for divide in MODES:
            if faults[divide]:
                raise MeasureError(f"divide by {divide} fails at {frequency / 1e9:.2f} GHz: {faults[divide]}")
            clock = logic_edges(wave["time"], wave[f"clk{divide}"], vdd, SETTLE)
            out = logic_edges(wave["time"], wave[f"out{divide}"], vdd, SETTLE)
            found[f"clk_to_out_div{divide}_ps"] = clock_to_out(clock, out) * 1e12
            current = -average(wave["time"], wave[f"ipre{divide}"], out[0], out[-1])
            if current <= 0:
                raise MeasureError(f"divide by {divide}: prescaler supply current of {current:g} A")
            found[f"current_div{divide}_ua"] = current * 1e6
        return found


def main():
    header, netlist, folder = signoff_paths()
    folder = Path(folder) / "pre"
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    bench = Bench(header, netlist, folder)
    records = bench.records(RECORD)
    best, ceiling = bisect(bench.passes, LOW, HIGH, STEPS)
    if ceiling == HIGH:
        print(f"every step passed: f_max is at least {best / 1e9:.4f} GHz", file=sys.stderr)
    print(f"bench minutes: {(time.time() - started) / 60:.1f}", file=sys.stderr)
    print(f"f_max_ghz = {best / 1e9:.4f}")
    for name, value in records.items():
        print(f"{name} = {value:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as failure:
        sys.exit(f"pre bench failed: {failure}")
