#!/usr/bin/env python3
"""The behavioural loop with its blocks swapped for transistors one at a time.

    python3 benches/swaps.py           the five runs through a 100 ps reference step
    python3 benches/swaps.py pfd       the runs up to and including the named swap
    python3 benches/swaps.py timing    20 ns pieces of the swapped decks and the transistor loop, timed
"""

import os
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import pll
from fukal import blocks, loop_deck, measure
from fukal.corners import ROOT
from fukal.loop import PRE_STEP_FROM, STEP_SIZE, STEP_TIME, model_error, reference_pwl, step_sequence
from fukal.loop_deck import swapped_deck
from fukal.ngspice import SimulationError, read_wrdata, run, signoff_paths
from fukal.settings import FREF
from model import loop_model

STOP = blocks.LOOP_STOP
PERIOD = 1.0 / FREF
TIMING_STOP = 20e-9

# free-running divider deck: start-up, then three whole periods
DIVIDER_ALIGN_TIME = 40e-9

# held-filter runs that find each swapped pump's static offset
BALANCE_SPREAD = 40e-12
BALANCE_CYCLES = 4
BALANCE_REACH = 200e-12
BALANCE_RUNS = 6
BALANCE_TOLERANCE = 0.05e-15

SETTLE_BAND = 20e-12
SETTLE_CYCLES = 32

SWAPS = [
    ("behavioural", "none, every block behavioural"),
    ("pump", "cp and bias"),
    ("pfd", "pfd"),
    ("divider", "vco_buf and divider"),
    ("transistor", "oscillator, ref_buf, out_buf"),
]


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# block fits

def fit(header, netlist, folder, vdd):
    """Model parameters from the loop bench's block runs, with the divider delay of the divider deck."""
    began = child_cpu()
    runs = loop_deck.block_runs(header, netlist, folder, vdd)
    lock, pump, c_vtune = runs["lock"], runs["pump"], runs["c_vtune"]
    reset = runs["offset"]["reset"]

    # The transistor divider does not depend on the model's divider delay, so
    # its free-running run can be made before that delay is known.
    draft = pll.model_params(lock, pump, reset, c_vtune, 0.0)
    alignment = divider_phase(draft, header, netlist, folder, vdd)
    params = pll.model_params(lock, pump, reset, c_vtune, alignment["delay"])
    log(f"fits: band {lock['band']}, vtune0 {params['vtune0']:.4f} V, "
        f"up {pump['up'] * 1e6:.1f} uA, dn {pump['dn'] * 1e6:.1f} uA, "
        f"{pump['c_out'] * 1e15:.0f} fF on cp_out, {c_vtune * 1e15:.0f} fF on vtune, "
        f"reset {reset * 1e12:.0f} ps, divider delay {alignment['delay'] * 1e12:.0f} ps")
    return {"params": params, "lock": lock, "offset": runs["offset"]["offset"],
            "divider_edge": alignment["edge"], "cpu_s": child_cpu() - began}


# runs

def read_pins(folder, vdd, placed, vtune0):
    data = read_wrdata(Path(folder) / "pins.txt", ["ref", "fb", "vtune", "osc"])
    if abs(data["vtune"][0] - vtune0) > 1e-3:
        raise SimulationError(f"vtune starts at {data['vtune'][0]:.4f} V, not at vtune0 {vtune0:.4f} V")
    ref = measure.crossings(data["time"], data["ref"], vdd / 2, "rise")
    feedback = measure.crossings(data["time"], data["fb"], vdd / 2, "rise")
    if ref.size != placed.size:
        raise SimulationError(f"{ref.size} reference edges at the pfd where {placed.size} were placed")
    skew = np.max(np.abs(ref - placed))
    if skew > 5e-12:
        raise SimulationError(f"a reference edge reaches the pfd {skew * 1e12:.2f} ps off its place")
    return ref, feedback


def behavioural(params, header, netlist, folder):
    result = loop_model.run_step(params, header, folder, STOP, t_step=STEP_TIME, step=STEP_SIZE, netlist=netlist)
    return {"ref": result["ref_edges"], "errors": result["phase_error"], "cpu_s": result["cpu_s"]}


def edges_of(kind, folder, vdd, placed, vtune0):
    """Reference and feedback rises where the detector sees them."""
    if kind != "pump":
        return read_pins(folder, vdd, placed, vtune0)
    edges = loop_model.read_events(Path(folder) / "edges.txt", loop_model.EVENTS)
    ref, feedback = edges["ref"], edges["fdiv"]
    if ref.size != placed.size:
        raise SimulationError(f"{ref.size} reference edges seen where {placed.size} were placed")
    if np.max(np.abs(ref - placed - loop_model.BRIDGE_DELAY)) > loop_model.OVERSHOOT:
        raise SimulationError("a reference edge lands off its place")
    return ref, feedback


def swapped(kind, params, header, netlist, folder, vdd, first, stop=STOP):
    """One swapped run whose reference rises start at first."""
    values = loop_model.check(params)
    osdi = loop_model.compile_oscillator()
    folder = Path(folder)
    for stale in ("edges.txt", "pins.txt"):
        (folder / stale).unlink(missing_ok=True)
    deck, placed, _ = swapped_deck(kind, values, header, netlist, osdi, vdd, first, stop)
    began = child_cpu()
    run(deck, folder, kind)
    cpu = child_cpu() - began
    ref, feedback = edges_of(kind, folder, vdd, placed, values["vtune0"])
    return {"ref": ref, "errors": measure.phase_errors(ref, feedback), "cpu_s": cpu}


def held_charge(kind, values, header, netlist, osdi, folder, vdd, start):
    """Phase error and charge per cycle of a short run with the filter held at vtune0."""
    for stale in ("edges.txt", "pins.txt", "hold.txt"):
        (folder / stale).unlink(missing_ok=True)
    stop = start + (BALANCE_CYCLES + 0.5) * PERIOD
    deck, placed, _ = swapped_deck(kind, values, header, netlist, osdi, vdd, start, stop, hold=True)
    run(deck, folder, f"{kind}_hold")
    ref, feedback = edges_of(kind, folder, vdd, placed, values["vtune0"])
    errors = measure.phase_errors(ref, feedback)
    data = read_wrdata(folder / "hold.txt", ["current"])
    window = (data["time"] >= ref[1]) & (data["time"] <= ref[-1])
    charge = np.trapezoid(data["current"][window], data["time"][window]) / (ref.size - 2)
    return float(np.mean(errors[1:])), float(charge)


def balance(kind, params, header, netlist, folder, vdd, first):
    """Reference start at which the swapped pump's charge per cycle is zero.

    Short runs with the filter held give the charge per cycle at a few phase
    errors, and a regula falsi step between them gives the error of zero
    charge. Starting there matters, because an error left at the start decays
    with R1 C1 (about 1 us) and would still sit in the step response.
    """
    values = loop_model.check(params)
    osdi = loop_model.compile_oscillator()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    began = child_cpu()

    points = [held_charge(kind, values, header, netlist, osdi, folder, vdd, first + spread)
              for spread in (-BALANCE_SPREAD, BALANCE_SPREAD)]
    reference_error = points[0][0] - BALANCE_SPREAD

    # the error falls by as much as the reference start is moved later
    def start_for(error):
        return first + reference_error - error

    # secant steps until the charge changes sign or vanishes, then regula falsi
    while points[-1][1] * points[-2][1] > 0 and abs(points[-1][1]) > BALANCE_TOLERANCE:
        if len(points) == BALANCE_RUNS:
            raise measure.MeasureError(f"no zero of the held charge: {points}")
        (error_a, charge_a), (error_b, charge_b) = points[-2:]
        guess = error_b - charge_b * (error_b - error_a) / (charge_b - charge_a)
        guess = float(np.clip(guess, error_b - BALANCE_REACH, error_b + BALANCE_REACH))
        points.append(held_charge(kind, values, header, netlist, osdi, folder, vdd, start_for(guess)))
    (error_a, charge_a), (error_b, charge_b) = points[-2:]
    if abs(charge_b) <= BALANCE_TOLERANCE:
        error = error_b
    else:
        guess = error_a - charge_a * (error_b - error_a) / (charge_b - charge_a)
        error_c, charge_c = held_charge(kind, values, header, netlist, osdi, folder, vdd, start_for(guess))
        error_d, charge_d = points[-2] if charge_a * charge_c < 0 else points[-1]
        error = error_c - charge_c * (error_d - error_c) / (charge_d - charge_c)
        points.append((error_c, charge_c))
    log(f"{kind}: held charge {', '.join(f'{q * 1e15:.1f} fC at {e * 1e12:.1f} ps' for e, q in points)}; "
        f"zero at {error * 1e12:.2f} ps")
    return start_for(error), error, child_cpu() - began


def divider_phase(params, header, netlist, folder, vdd):
    """Feedback phase and delay of the divider deck, free-running with the pump off.

    The transistor divider starts from whatever state the operating point
    gives, so its phase is read from a short run before the reference is placed.
    """
    values = loop_model.check(params)
    osdi = loop_model.compile_oscillator()
    stop = DIVIDER_ALIGN_TIME
    deck, _, _ = swapped_deck("divider", values, header, netlist, osdi, vdd, stop - 1e-9, stop,
                              pump_on=False)
    run(deck, folder, "divider_align")
    data = read_wrdata(Path(folder) / "pins.txt", ["ref", "fb", "vtune", "osc"])
    feedback = measure.crossings(data["time"], data["fb"], vdd / 2, "rise")
    delay = loop_deck.divider_delay({"time": data["time"], "tank": data["osc"]}, vdd, feedback)
    cycles = measure.ratio(feedback[feedback > 10e-9], measure.crossings(data["time"], data["osc"], 0.0, "rise"))
    if cycles != values["n"]:
        raise measure.MeasureError(f"the transistor divider counts {cycles}, not {values['n']}")
    feedback = feedback[feedback > 10e-9]
    return {"edge": float(feedback[0]), "delay": delay}


def earliest(edge):
    """The same phase as edge, moved back by whole periods to the start of the run."""
    return edge - PERIOD * np.floor((edge - loop_model.EDGE) / PERIOD)


def transistor(fits, header, netlist, folder, vdd):
    """The whole transistor PLL, started at its static offset as the loop bench starts it."""
    began = child_cpu()
    lock = fits["lock"]
    placed = loop_deck.align(header, netlist, lock, folder, vdd, fits["offset"])
    pwl = reference_pwl(vdd, placed["first"], STOP)
    data = loop_deck.transistor_run(header, netlist, lock, pwl, STOP, True, folder, "loop", vdd)
    ref, feedback = loop_deck.edges(data, vdd)
    return {"ref": ref, "errors": measure.phase_errors(ref, feedback), "cpu_s": child_cpu() - began}


# figures

def summary(result, reference):
    ref, errors = result["ref"], result["errors"]
    sequence = step_sequence(ref, errors)
    pre = (ref >= PRE_STEP_FROM) & (ref < STEP_TIME)
    try:
        settling = loop_model.settling_time(sequence, PERIOD, SETTLE_BAND, SETTLE_CYCLES)
    except loop_model.ModelError:
        settling = None
    return {
        "sequence": sequence,
        "offset": float(np.mean(errors[pre])),
        "pre_spread": float(np.ptp(errors[pre])),
        "difference": model_error(sequence, reference) if reference is not None else 0.0,
        "settling": settling,
    }


def log(text):
    print(text, file=sys.stderr, flush=True)


def prepare_folder():
    """Run folder with its own copies of the header and the leaves.

    The copies keep every run on one netlist, because another bench started
    meanwhile can rewrite the files that sign-off or devenv handed us.
    """
    header, netlist, _ = signoff_paths()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = ROOT / "build" / "swaps" / corner
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(header, folder / "header.spice")
    shutil.copyfile(netlist, folder / "cells.spice")
    return folder / "header.spice", folder / "cells.spice", folder


def swaps(last="transistor"):
    header, netlist, folder = prepare_folder()
    vdd = blocks.corner_vdd()
    fits = fit(header, netlist, folder / "fits", vdd)
    params = fits["params"]
    log(f"block fits: {fits['cpu_s']:.0f} s CPU")

    results = {"behavioural": behavioural(params, header, netlist, folder / "behavioural")}
    model_first = results["behavioural"]["ref"][0] - loop_model.BRIDGE_DELAY
    model_offset = loop_model.static_offset(loop_model.check(params))

    # Every swapped run starts at its own static offset, found with the filter held.
    start, _, cpu = balance("pump", params, header, netlist, folder / "pump", vdd, model_first + model_offset)
    results["pump"] = swapped("pump", params, header, netlist, folder / "pump", vdd, start)
    results["pump"]["cpu_s"] += cpu
    report(results, fits, folder)
    if last == "pump":
        return

    # the feedback bridge's ramp crosses mid-supply half an edge after its event
    late = loop_model.BRIDGE_DELAY + 0.5 * loop_deck.DRIVE_EDGE
    start, offset, cpu = balance("pfd", params, header, netlist, folder / "pfd", vdd,
                                 model_first + model_offset + late)
    results["pfd"] = swapped("pfd", params, header, netlist, folder / "pfd", vdd, start)
    results["pfd"]["cpu_s"] += cpu
    report(results, fits, folder)
    if last == "pfd":
        return

    # the divider leaves the pfd and cp as they were, so the pfd run's offset holds
    first = earliest(fits["divider_edge"] - offset)
    results["divider"] = swapped("divider", params, header, netlist, folder / "divider", vdd, first)
    report(results, fits, folder)
    if last == "divider":
        return

    results["transistor"] = transistor(fits, header, netlist, folder / "transistor", vdd)
    report(results, fits, folder)


def report(results, fits, folder):
    reference = step_sequence(results["behavioural"]["ref"], results["behavioural"]["errors"])
    rows = []
    columns = []
    for name, swapped_blocks in SWAPS:
        if name not in results:
            continue
        figures = summary(results[name], None if name == "behavioural" else reference)
        settling = "not settled" if figures["settling"] is None else f"{figures['settling'] * 1e9:.0f} ns"
        rows.append(f"{name:12s} {swapped_blocks:32s} offset {figures['offset'] * 1e12:7.2f} ps  "
                    f"spread {figures['pre_spread'] * 1e12:5.2f} ps  "
                    f"difference {100 * figures['difference']:5.1f} %  settling {settling:>11s}  "
                    f"CPU {results[name]['cpu_s']:6.0f} s")
        columns.append(figures["sequence"])
        np.savetxt(folder / f"{name}_phase_error.csv",
                   np.column_stack([results[name]["ref"], results[name]["errors"]]),
                   delimiter=",", header="ref_edge_s,phase_error_s")
    length = min(len(column) for column in columns)
    np.savetxt(folder / "steps.csv", np.column_stack([column[:length] for column in columns]),
               delimiter=",", header=",".join(name for name, _ in SWAPS))
    total = fits["cpu_s"] + sum(result["cpu_s"] for result in results.values())
    (folder / "swaps.txt").write_text("\n".join(rows) + "\n")
    log("\n".join(rows))
    print(f"block fits {fits['cpu_s']:.0f} s CPU, total {total / 60:.1f} min CPU")


def timing():
    """20 ns of each swapped deck and of the transistor loop, with the CPU of each."""
    header, netlist, folder = prepare_folder()
    vdd = blocks.corner_vdd()
    fits = fit(header, netlist, folder / "fits", vdd)
    values = loop_model.check(fits["params"])
    osdi = loop_model.compile_oscillator()
    for kind in ("pump", "pfd", "divider"):
        deck, _, _ = swapped_deck(kind, values, header, netlist, osdi, vdd, 4e-9, TIMING_STOP)
        began = child_cpu()
        run(deck, folder / "timing", kind)
        print(f"{kind}: 20 ns in {child_cpu() - began:.1f} s CPU")
    pwl = reference_pwl(vdd, 4e-9, TIMING_STOP, step_time=1.0)
    lock = dict(fits["lock"], divider=blocks.divider_state(header, netlist, folder / "timing", vdd))
    began = child_cpu()
    loop_deck.transistor_run(header, netlist, lock, pwl, TIMING_STOP, True, folder / "timing", "loop", vdd)
    print(f"transistor: 20 ns in {child_cpu() - began:.1f} s CPU")


def main(argv):
    runs = [name for name, _ in SWAPS[1:]]
    if len(argv) == 1:
        swaps()
    elif argv[1:] == ["timing"]:
        timing()
    elif len(argv) == 2 and argv[1] in runs:
        swaps(last=argv[1])
    else:
        sys.exit(f"usage: swaps.py [timing | {' | '.join(runs)}]")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (SimulationError, measure.MeasureError, loop_model.ModelError) as failure:
        sys.exit(f"swap runs failed: {failure}")
