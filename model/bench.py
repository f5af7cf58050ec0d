"""The model bench: loop bandwidth and peaking from the blocks at the corner, and lock from reset."""

import importlib
import sys
import time
from pathlib import Path

import numpy as np

from fukal import blocks, corners, measure
from fukal.ngspice import SimulationError, signoff_paths
from fukal.settings import FREF, VMID, VTUNE_WINDOW

from . import fit, linear
from .loop_model import ModelError

RATIOS = (31, 32)
BANDWIDTH_CENTRE = 2.5e6

# The search's last counts span 256 reference cycles, so one count is N fref / 256
COMPARE_CYCLES = 256

# Shift of the lock point allowed to a band held while the die warms (the drift row)
DRIFT_V = 0.08

# A Kvco extreme inside the lock span is judged too unless it lies this close to a judged point
POINT_SPACING = 0.02

LOCK_BAND = 20e-12
LOCK_HOLD = 32
INWIN = 0.7e-9
# Longer than the specification's 20 us lock time, so a loop that never locks
# within the run prints this length as its lock time and fails that row
START_STOP = 25e-6

# The lock from reset at this ratio is kept for the datasheet's plot
TRACE_RATIO = 32
TRACE_ROWS = 4000
TRACE_COLUMNS = "time_s,band,vtune_v,phase_error_s"


class BenchError(RuntimeError):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def count_hz(n, fref=FREF):
    """Frequency error of one count in the search's 256-cycle comparison."""
    return n * fref / COMPARE_CYCLES


def largest_spacing(measured, target):
    """Largest spacing of two adjacent bands that can straddle the target, in Hz.

    measured maps band codes to frequencies at vmid. The step of 1/f^2 from
    one code to the next grows a little over the bank, so a quadratic in the
    code is fitted, and the largest step within a code of the target's own
    position is taken. Two bands that straddle the target are at most that
    step apart in 1/f^2.
    """
    try:
        bands = np.array([int(band) for band in measured], dtype=float)
        frequencies = np.array([float(measured[band]) for band in measured])
        target = float(target)
    except (TypeError, ValueError, AttributeError) as failure:
        raise ModelError(f"the band table is not a map of codes to frequencies: {failure}")
    if bands.size < 3 or np.unique(bands).size != bands.size:
        raise ModelError(f"the band table needs three or more distinct bands, not {bands.size}")
    if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0) and np.isfinite(target) and target > 0):
        raise ModelError("band frequencies and the target must be finite and positive")
    inverse = frequencies ** -2.0
    curve = np.polyfit(bands, inverse, 2 if bands.size > 3 else 1)
    slope = np.polyder(curve)
    roots = np.roots(np.polysub(curve, [target ** -2.0]))
    position = [float(root.real) for root in roots if abs(root.imag) < 1e-9 and 0 <= root.real <= 15]
    if not position:
        raise ModelError(f"{target / 1e9:.4f} GHz lies outside the bank's bands")
    if len(position) > 1:
        raise ModelError("the band table does not fall steadily with the code")
    step = max(np.polyval(slope, position[0] + side) for side in (-1.0, 1.0))
    if step <= 0 or np.polyval(slope, position[0]) <= 0:
        raise ModelError("the bank's frequency does not fall with its code")
    if step >= target ** -2.0:
        raise ModelError("the bank's step is larger than the target itself")
    return float((target ** -2.0 - step) ** -0.5 - target)


def search_error(spacing, count):
    """Largest frequency error at vmid of the band that the search keeps, in Hz.

    Each 256-cycle count is the real count error e rounded up or down, so it
    is off by less than one count. The nearest band lies within half a
    spacing S of the target, and the band kept has a count no larger than
    its. A kept band on the other side of the target has |e| = S - |e_near|
    and |e| < |e_near| + 2, so |e| < S / 2 + 1. A band two codes away can
    never win while S exceeds two counts, which also keeps the nearest band
    among the three that the 128-cycle binary search hands on.
    """
    try:
        spacing, count = float(spacing), float(count)
    except (TypeError, ValueError):
        raise ModelError(f"spacing and count must be numbers: {spacing!r}, {count!r}") from None
    if not (np.isfinite(spacing) and np.isfinite(count) and count > 0):
        raise ModelError("spacing and count must be finite and the count positive")
    if spacing <= 2 * count:
        raise ModelError(f"a band spacing of {spacing / 1e6:.1f} MHz is within two counts "
                         f"({2 * count / 1e6:.1f} MHz), where the search's bound does not hold")
    return 0.5 * spacing + count


def lock_span(curve, centre, target, error, drift=DRIFT_V, window=VTUNE_WINDOW):
    """Lowest and highest lock point of a band kept within error of the target.

    curve is the tuning curve of one band, and centre the voltage at which
    the search held vtune. With the coil fixed the varactor moves 1/f^2 by
    the same amount in every band, so a band error Hz fast at centre locks
    where this band's 1/f^2 has risen by target^-2 - (target + error)^-2
    from its value at centre, and a band error Hz slow where it has fallen by
    (target - error)^-2 - target^-2. drift widens both ends, and the window
    clips them.
    """
    low_end, high_end = (float(value) for value in window)
    grid = np.linspace(low_end, high_end, 951)
    inverse = curve.frequency(grid) ** -2.0
    if not (np.all(np.isfinite(inverse)) and np.all(np.diff(inverse) < 0)):
        raise ModelError("the tuning curve does not rise steadily over the window")
    if not (low_end <= centre <= high_end and 0 < error < target):
        raise ModelError(f"centre {centre!r} or error {error!r} is unusable")
    at_centre = curve.frequency(centre) ** -2.0
    ends = []
    for shift in (target ** -2.0 - (target + error) ** -2.0, target ** -2.0 - (target - error) ** -2.0):
        wanted = at_centre + shift
        # the grid falls, so it is searched reversed
        vtune = float(np.interp(wanted, inverse[::-1], grid[::-1], left=high_end, right=low_end))
        ends.append(vtune)
    low = max(low_end, ends[0] - drift)
    high = min(high_end, ends[1] + drift)
    return low, high


def judged_points(curve, low, centre, high, spacing=POINT_SPACING):
    """The span's ends, its centre and the voltages of the lowest and highest Kvco within it."""
    if not low <= centre <= high:
        raise ModelError(f"the lock span {low:.3f} to {high:.3f} V does not hold {centre:.3f} V")
    points = [low, centre, high]
    grid = np.linspace(low, high, 201)
    # Kvco at a fixed lock frequency goes as the fall of 1/f^2 with vtune
    gain = 2.0 * curve.slope(grid) * curve.frequency(grid) ** -3.0
    for extreme in (float(grid[np.argmin(gain)]), float(grid[np.argmax(gain)])):
        if min(abs(extreme - point) for point in points) > spacing:
            points.append(extreme)
    return sorted(points)


def lock_points(lock, centre):
    """Judged lock points and the search's bound for each ratio."""
    spans = {}
    curve = lock["curve"]
    for n in RATIOS:
        target = n * FREF
        spacing = largest_spacing(lock["table"], target)
        error = search_error(spacing, count_hz(n))
        low, high = lock_span(curve, centre, target, error)
        bare = lock_span(curve, centre, target, error, drift=0.0)
        spans[n] = {"spacing": spacing, "error": error, "low": low, "high": high, "bare": bare,
                    "points": judged_points(curve, low, centre, high)}
    return spans


def loop_cases(header, netlist, folder, vdd, lock, spans):
    """Bandwidth and peaking of the fitted loop at both ratios and their judged lock points."""
    divider = fit.divider_delay(header, netlist, folder)
    pfd = fit.detector(header, netlist, folder, VMID, vdd)
    delay = divider + pfd["delay"]
    log(f"divider delay {divider * 1e12:.0f} ps (modulo a tank cycle), pfd to pump "
        f"{pfd['delay'] * 1e12:.0f} ps, reset pulse {pfd['reset'] * 1e12:.0f} ps")

    loads = {}
    cases = []
    for n in RATIOS:
        for vtune in spans[n]["points"]:
            key = round(vtune, 4)
            if key not in loads:
                pump = blocks.pump(header, netlist, folder, vtune, vdd)
                c_vtune = blocks.vtune_capacitance(header, netlist, folder, vtune, vdd)
                frequency, impedance = fit.filter_response(header, netlist, folder, vtune,
                                                           pump["c_out"], c_vtune)
                loads[key] = (pump, c_vtune, linear.filter_response(frequency, impedance))
            pump, c_vtune, response = loads[key]
            icp = 0.5 * (pump["up"] + pump["dn"])
            kvco = lock["curve"].gain(vtune, n * FREF)
            values = linear.loop(FREF, n, icp, kvco, delay, response)
            cases.append({
                "n": n, "vtune": vtune, "icp": icp, "kvco": kvco,
                "c_cp_out": pump["c_out"], "c_vtune": c_vtune,
                "bandwidth": linear.bandwidth(values), "peaking": linear.peaking_db(values),
                "margin": linear.phase_margin(values),
            })
    return cases, {"delay": delay, "divider": divider, "reset": pfd["reset"]}


def worst(cases):
    """Bandwidth farthest from its centre and the highest peaking over the cases."""
    if not cases:
        raise ModelError("no loop cases to judge")
    peaking = [float(case["peaking"]) for case in cases]
    if not np.all(np.isfinite(peaking)):
        raise ModelError("a peaking figure is not finite")
    return linear.farthest([case["bandwidth"] for case in cases], BANDWIDTH_CENTRE), max(peaking)


def kvco_spread(cases):
    """Lowest and highest Kvco over the cases, and the lowest over the highest.

    With one pump current the bandwidth follows Kvco, so this ratio says how
    much of the bandwidth window the tuning curve alone takes.
    """
    try:
        gains = np.array([float(case["kvco"]) for case in cases])
    except (KeyError, TypeError, ValueError) as failure:
        raise ModelError(f"a loop case has no usable Kvco: {failure!r}") from None
    if gains.size == 0:
        raise ModelError("no loop cases to take Kvco's spread over")
    if not (np.all(np.isfinite(gains)) and np.all(gains > 0)):
        raise ModelError("every Kvco must be finite and positive")
    low, high = float(gains.min()), float(gains.max())
    return {"min": low, "max": high, "spread": low / high}


def first_hold(errors, band, hold):
    """Index of the first edge that starts hold edges within band, or None."""
    inside = np.abs(errors) <= band
    for k in range(inside.size - hold + 1):
        if inside[k:k + hold].all():
            return k
    return None


def lock_bit_time(result):
    """Earlier of the first STATUS read with locked set and the controller's entry into LOCKED.

    STATUS is read over the bus every 0.2 us or so, so the read alone can
    come late; the state log gives the entry itself.
    """
    times = [] if result["locked_at"] is None else [float(result["locked_at"])]
    for when, state in result.get("states") or []:
        if state == "LOCKED":
            times.append(float(when))
            break
    return min(times) if times else None


def lock_figures(result, band=LOCK_BAND, hold=LOCK_HOLD, window=INWIN):
    """Lock time from reset, and the phase error's entry into the window.

    Lock is the first reference edge from which the phase error stays within
    band for hold cycles. The window is entered at the first edge from which
    the phase error never again leaves it. A cycle without a feedback edge
    near its reference edge (NaN) counts as outside both. A loop that never
    holds within band gives a lock of None, which the bench prints as the
    run's length. Raises when no cycle has a feedback edge at all, and when
    the lock bit never asserts or asserts before the window's entry.
    """
    try:
        edges = np.asarray(result["ref_edges"], dtype=float)
        errors = np.asarray(result["phase_error"], dtype=float)
        locked_at = lock_bit_time(result)
    except (KeyError, TypeError, ValueError, AttributeError) as failure:
        raise BenchError(f"the start-up run returned no usable edges: {failure!r}")
    if edges.ndim != 1 or edges.shape != errors.shape or edges.size < hold:
        raise BenchError(f"{edges.size} reference edges and {errors.size} phase errors")
    if not np.all(np.isfinite(edges)) or np.any(np.isinf(errors)):
        raise BenchError("the edges hold a NaN, or the phase error an infinity")
    # a cycle with no feedback edge near its reference edge (NaN) counts as outside
    if not np.any(np.isfinite(errors)):
        raise BenchError("no reference edge has a feedback edge near it")
    errors = np.where(np.isnan(errors), np.inf, errors)
    start = first_hold(errors, band, hold)
    if start is None:
        return {"lock": None, "entry": None, "locked_at": locked_at}
    outside = np.nonzero(np.abs(errors) > window)[0]
    entry_index = int(outside[-1]) + 1 if outside.size else 0
    if entry_index >= edges.size:
        raise BenchError("the phase error ends outside the window")
    entry = float(edges[entry_index])
    if locked_at is None:
        raise BenchError("the lock bit never asserted")
    if locked_at < entry:
        raise BenchError(f"the lock bit asserted at {locked_at * 1e6:.3f} us, before the "
                         f"phase error entered the {window * 1e9:.1f} ns window at {entry * 1e6:.3f} us")
    return {"lock": float(edges[start]), "entry": entry, "locked_at": locked_at}


def start_up(params, header, netlist, folder, nsel):
    try:
        startup = importlib.import_module("model.startup")
    except ModuleNotFoundError as missing:
        if missing.name != "model.startup":
            raise
        raise BenchError("model.startup, the loop from reset with the controller RTL, is not built")
    try:
        return startup.run(params, header, netlist, folder, nsel=nsel, stop=START_STOP)
    except ValueError as failure:
        raise BenchError(f"the start-up model refused its input: {failure}")


def band_table(header, netlist, folder, lock):
    """The bank's fitted step of 1/f^2, from the lock point when it carries one."""
    for table in (lock, lock.get("table")):
        if isinstance(table, dict) and "inv_f2_per_band" in table:
            return table
    if not hasattr(blocks, "band_table"):
        raise BenchError("fukal.blocks has no band_table for the start-up model")
    return blocks.band_table(header, netlist, folder)


def settled_vtune(result, span):
    """vtune at the end of a start-up run, which must lie within the judged lock points."""
    try:
        values = np.asarray(result["vtune"]["value"], dtype=float)
        settled = float(values[-1])
    except (KeyError, TypeError, ValueError, IndexError) as failure:
        raise BenchError(f"the start-up run returned no vtune: {failure!r}")
    if not np.isfinite(settled):
        raise BenchError("the start-up run's vtune is not finite")
    if not span["low"] <= settled <= span["high"]:
        raise BenchError(f"the search locked at {settled:.3f} V, outside the judged lock points "
                         f"{span['low']:.3f} to {span['high']:.3f} V")
    return settled


def lock_trace(result, rows=TRACE_ROWS):
    """Band code, vtune and phase error at the reference edges of a start-up run.

    One row a reference edge, thinned to at most rows rows. The band code is
    the oscillator's band input at the edge, and the phase error is NaN where
    no feedback edge lies near the reference edge.
    """
    try:
        edges = np.asarray(result["ref_edges"], dtype=float)
        errors = np.asarray(result["phase_error"], dtype=float)
        vtune = (np.asarray(result["vtune"]["time"], dtype=float), np.asarray(result["vtune"]["value"], dtype=float))
        band = (np.asarray(result["band_code"]["time"], dtype=float),
                np.asarray(result["band_code"]["value"], dtype=float))
    except (KeyError, TypeError, ValueError) as failure:
        raise BenchError(f"the start-up run returned no trace to keep: {failure!r}")
    if edges.ndim != 1 or edges.shape != errors.shape or edges.size < 2:
        raise BenchError(f"{edges.size} reference edges and {errors.size} phase errors")
    for times, values in (vtune, band):
        if times.ndim != 1 or times.shape != values.shape or times.size < 2 or np.any(np.diff(times) < 0):
            raise BenchError("a trace of the start-up run is not a rising time series")
    step = max(1, int(np.ceil(edges.size / rows)))
    kept = slice(0, edges.size, step)
    return np.column_stack([edges[kept], np.round(np.interp(edges[kept], *band)),
                            np.interp(edges[kept], *vtune), errors[kept]])


def write_lock_trace(path, result):
    table = lock_trace(result)
    np.savetxt(path, table, delimiter=",", header=TRACE_COLUMNS, comments="", fmt="%.6g")
    log(f"lock from reset at N = {TRACE_RATIO} kept in {path}, {table.shape[0]} rows")


def write_tuning(folder, lock, step=0.01):
    """The lock band's oscillator runs, and its spline with slope across the window, for the tuning plot."""
    curve = lock["curve"]
    band = np.full(curve.points.size, lock["band"])
    np.savetxt(Path(folder) / "tuning_runs.csv", np.column_stack([band, curve.points, curve.frequencies]),
               delimiter=",", header="band,vtune_v,frequency_hz", comments="", fmt="%.8g")
    first, last = float(curve.points[0]), float(curve.points[-1])
    grid = np.linspace(first, last, int(round((last - first) / step)) + 1)
    np.savetxt(Path(folder) / "tuning.csv",
               np.column_stack([np.full(grid.size, lock["band"]), grid, curve.frequency(grid), curve.slope(grid)]),
               delimiter=",", header="band,vtune_v,frequency_hz,slope_hz_per_v", comments="", fmt="%.8g")


def lock_times(header, netlist, folder, vdd, lock, detector, spans):
    """Lock time from reset at N = 31 and N = 32, in seconds."""
    table = band_table(header, netlist, folder, lock)
    pump = blocks.pump(header, netlist, folder, lock["vtune"], vdd)
    c_vtune = blocks.vtune_capacitance(header, netlist, folder, lock["vtune"], vdd)
    params = {
        "fref": FREF, "vmid": VMID, "band_ref": lock["band"], "coeffs": list(lock["coeffs"]),
        "inv_f2_per_band": table["inv_f2_per_band"],
        "icp_up": pump["up"], "icp_dn": pump["dn"], "reset_s": detector["reset"],
        "div_delay_s": detector["divider"], "c_cp_out": pump["c_out"], "c_vtune": c_vtune,
    }
    times = {}
    for n, nsel in ((31, 0), (32, 1)):
        result = start_up(params, header, netlist, Path(folder) / f"start_n{n}", nsel)
        if n == TRACE_RATIO:
            write_lock_trace(Path(folder) / f"lock_n{n}.csv", result)
        figures = lock_figures(result)
        if figures["lock"] is None:
            log(f"ratio {n}: the phase error never stays within {LOCK_BAND * 1e12:.0f} ps for {LOCK_HOLD} "
                f"cycles in the {START_STOP * 1e6:.0f} us run, so the lock time printed is the run's length, "
                f"a lower bound")
            times[n] = None
            continue
        settled = settled_vtune(result, spans[n])
        # no "name = number" in the log, which sign-off would read as a figure
        log(f"ratio {n}: band {result.get('band')} settled at {settled:.3f} V, phase error within "
            f"{LOCK_BAND * 1e12:.0f} ps from {figures['lock'] * 1e6:.3f} us, inside {INWIN * 1e9:.1f} ns from "
            f"{figures['entry'] * 1e6:.3f} us, lock bit at {figures['locked_at'] * 1e6:.3f} us")
        times[n] = figures["lock"]
    return times


def lock_us(lock):
    """The lock time to print, in us: the run's length when the loop never locked in it."""
    return (START_STOP if lock is None else lock) * 1e6


def swap_passives(text):
    """The corner's header with its resistor and capacitor corners at the other end.

    Each of the four kit lines that set the passives must appear exactly once,
    and each must name a high or low corner, or the bench fails.
    """
    try:
        return corners.set_passives(text, corners.other_end)
    except ValueError as failure:
        raise BenchError(str(failure))


def main(passives=False):
    began = time.time()
    try:
        header, netlist, folder = signoff_paths()
        if passives:
            try:
                text = Path(header).read_text()
            except OSError as failure:
                raise BenchError(f"cannot read the corner's header: {failure}")
            header = Path(folder) / "header_passives.spice"
            header.write_text("* resistor and capacitor corners at the other end\n" + swap_passives(text))
            log(f"passives at the other end, header {header}")
        vdd = blocks.corner_vdd()
        lock = blocks.lock_point(header, netlist, folder, points=blocks.CURVE_POINTS)
        curve = lock["curve"]
        log(f"lock point: band {lock['band']}, vtune {lock['vtune']:.4f} V; band {lock['band']} runs "
            + ", ".join(f"{v:.2f} V {f / 1e9:.5f}" for v, f in zip(curve.points, curve.frequencies)) + " GHz")
        write_tuning(folder, lock)
        centre = blocks.bias_vmid(header, netlist, folder, vdd)
        spans = lock_points(lock, centre)
        for n in RATIOS:
            span = spans[n]
            log(f"ratio {n}: spacing {span['spacing'] / 1e6:.1f} MHz, band error at most "
                f"{span['error'] / 1e6:.1f} MHz, lock points {span['bare'][0]:.3f} to {span['bare'][1]:.3f} V "
                f"about vmid {centre:.4f} V, {span['low']:.3f} to {span['high']:.3f} V with {DRIFT_V} V "
                f"of drift, judged at "
                + ", ".join(f"{point:.3f}" for point in span["points"]) + " V")

        cases, detector = loop_cases(header, netlist, folder, vdd, lock, spans)
        log(" N  vtune V  icp uA  Kvco MHz/V  cp_out fF  vtune fF  bw MHz  peak dB  margin deg")
        for case in cases:
            log(f"{case['n']:2d}  {case['vtune']:7.3f}  {case['icp'] * 1e6:6.1f}  "
                f"{case['kvco'] / 1e6:10.1f}  {case['c_cp_out'] * 1e15:9.0f}  "
                f"{case['c_vtune'] * 1e15:8.0f}  {case['bandwidth'] / 1e6:6.3f}  "
                f"{case['peaking']:7.2f}  {case['margin']:10.1f}")
        bandwidths = [case["bandwidth"] for case in cases]
        log(f"bandwidth from {min(bandwidths) / 1e6:.3f} to {max(bandwidths) / 1e6:.3f} MHz")
        bandwidth, peaking = worst(cases)
        print(f"bw_mhz = {bandwidth / 1e6:.4f}", flush=True)
        print(f"peaking_db = {peaking:.3f}", flush=True)
        gains = kvco_spread(cases)
        print(f"kvco_min_mhz_v = {gains['min'] / 1e6:.2f}", flush=True)
        print(f"kvco_max_mhz_v = {gains['max'] / 1e6:.2f}", flush=True)
        print(f"kvco_spread = {gains['spread']:.4f}", flush=True)
        log(f"loop fit done after {time.time() - began:.0f} s")

        times = lock_times(header, netlist, folder, vdd, lock, detector, spans)
        print(f"lock_n31_us = {lock_us(times[31]):.3f}")
        print(f"lock_n32_us = {lock_us(times[32]):.3f}")
    except (BenchError, ModelError, SimulationError, measure.MeasureError) as failure:
        sys.exit(f"model bench failed: {failure}")
    finally:
        log(f"model bench: {time.time() - began:.0f} s wall")
