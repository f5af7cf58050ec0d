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
from fukal import blocks, measure
from fukal.corners import ROOT
from fukal.loop import (ALIGN_TIME, PRE_STEP_FROM, STEP_SIZE, STEP_TIME, ideal_rises,
                        model_error, reference_pwl, step_sequence)
from fukal.ngspice import SimulationError, read_wrdata, run, signoff_paths
from fukal.settings import FREF, MAX_STEP
from model import loop_model

STOP = blocks.LOOP_STOP
PERIOD = 1.0 / FREF
TIMING_STOP = 20e-9

# digital signals into transistor inputs
DRIVE_EDGE = 50e-12
DRIVE_RESISTANCE = 50

# The behavioural oscillator stands in for tankp: about the tank's single-ended
# swing around mid-supply, behind half the tank's parallel resistance (Q w L / 2).
TANK_AMPLITUDE = 0.6
TANK_OFFSET = 0.9
TANK_RESISTANCE = 250

# next-stage loads, as the transistor loop bench puts them
INWIN_LOAD = 20e-15
FDIV_LOAD = 20e-15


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
    """Model parameters from the block runs, with the divider delay of the divider deck."""
    began = child_cpu()
    lock = blocks.lock_point(header, netlist, folder)
    pump = blocks.pump(header, netlist, folder, lock["vtune"], vdd)
    reset = blocks.reset_pulse(header, netlist, folder, vdd)
    c_vtune = blocks.vtune_capacitance(header, netlist, folder, lock["vtune"], vdd)

    # The transistor divider does not depend on the model's divider delay, so
    # its free-running run can be made before that delay is known.
    draft = pll.model_params(lock, pump, reset, c_vtune, 0.0)
    alignment = divider_phase(draft, header, netlist, folder, vdd)
    params = pll.model_params(lock, pump, reset, c_vtune, alignment["delay"])
    log(f"fits: band {lock['band']}, vtune0 {params['vtune0']:.4f} V, "
        f"up {pump['up'] * 1e6:.1f} uA, dn {pump['dn'] * 1e6:.1f} uA, "
        f"{pump['c_out'] * 1e15:.0f} fF on cp_out, {c_vtune * 1e15:.0f} fF on vtune, "
        f"reset {reset * 1e12:.0f} ps, divider delay {alignment['delay'] * 1e12:.0f} ps")
    return {"params": params, "lock": lock, "divider_edge": alignment["edge"],
            "cpu_s": child_cpu() - began}


def transistor_alignment(lock, header, netlist, folder, vdd):
    """Reference phase for the transistor loop, as the loop bench finds it."""
    idle = reference_pwl(vdd, ALIGN_TIME, ALIGN_TIME + 8e-9, step_time=1.0)
    data = pll.transistor_run(header, netlist, lock, idle, ALIGN_TIME + 4e-9, False, folder, "align")
    ref_edges, fb_edges = pll.edges(data, vdd)
    buffer_delay = float(np.median(ref_edges - ideal_rises(idle)[:ref_edges.size]))
    fb_edges = fb_edges[fb_edges > ALIGN_TIME - 6e-9]
    if fb_edges.size == 0:
        raise measure.MeasureError("the divider gave no edge before the alignment time")
    return float(fb_edges[0]) - buffer_delay


# deck surgery

def replace(text, label, block):
    """Swap the blank-line separated block that starts with label."""
    parts = text.split("\n\n")
    found = [k for k, part in enumerate(parts) if part.splitlines()[0] == label]
    if len(found) != 1:
        raise SimulationError(f"the model deck holds {len(found)} blocks labelled {label!r}")
    parts[found[0]] = block.strip("\n")
    return "\n\n".join(parts)


def without_line(block, start):
    lines = block.splitlines()
    kept = [line for line in lines if not line.startswith(start)]
    if len(kept) != len(lines) - 1:
        raise SimulationError(f"expected one line starting {start!r}")
    return "\n".join(kept)


def block_of(text, label):
    for part in text.split("\n\n"):
        if part.splitlines()[0] == label:
            return part
    raise SimulationError(f"the model deck has no block labelled {label!r}")


def reference_block(first, stop, level, pin):
    """Reference PWL whose rises sit at first + k T, with the step after STEP_TIME.

    pin is None for the model's bridge into the behavioural detector, or the
    node name of the transistor pfd's ref input behind the drive resistance.
    """
    rises, falls, moved = loop_model.reference_edges(first, PERIOD, stop, STEP_TIME, STEP_SIZE)
    half = 0.5 * loop_model.EDGE
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - half, 0.0), (rise, 0.5 * level), (rise + half, level)]
        points += [(fall - half, level), (fall, 0.5 * level), (fall + half, 0.0)]
    points = [point for point in points if point[0] <= stop]
    if points[1][0] <= 0:
        raise SimulationError("the first reference edge starts before time zero")
    source = "\n".join(f"+ {at:.12e} {value:.6g}" for at, value in points)
    lines = ["* reference", "Vref ref_in 0 pwl(", source, "+ )"]
    if pin is None:
        lines += [f"Aref [ref_in] [ref] reference_bridge",
                  f".model reference_bridge adc_bridge in_low={loop_model.REF_THRESHOLD:.6g} "
                  f"in_high={loop_model.REF_THRESHOLD:.6g}",
                  f"+ rise_delay={loop_model.BRIDGE_DELAY:g} fall_delay={loop_model.BRIDGE_DELAY:g}"]
    else:
        lines.append(f"Rref ref_in {pin} {DRIVE_RESISTANCE}")
    placed = rises[rises <= stop - loop_model.EDGE]
    return "\n".join(lines), placed, moved[:placed.size]


def supply_block(vdd, pump_on):
    return f"""* supply, bias and drive
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vencp en_cp 0 {vdd if pump_on else 0}
Xbias vdd 0 en iref_cp vdd bias_vmid bias
.model drive_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2}
+ t_rise={DRIVE_EDGE:g} t_fall={DRIVE_EDGE:g}"""


def pump_block(driven):
    """Transistor pump, fed by bridges from the behavioural detector when driven."""
    lines = ["* pump"]
    if driven:
        lines.append("Apump [up up_b dn dn_b] [up_drive upb_drive dn_drive dnb_drive] drive_bridge")
        for name in ("up", "upb", "dn", "dnb"):
            lines.append(f"R{name} {name}_drive cp_{name} {DRIVE_RESISTANCE}")
        pins = "cp_up cp_upb cp_dn cp_dnb"
    else:
        pins = "up upb dn dnb"
    lines.append(f"Xcp vdd 0 en_cp iref_cp 0 0 {pins} cp_out cp")
    return "\n".join(lines)


def detector_block(fb_pin, bridged):
    lines = ["* phase detector"]
    if bridged:
        lines += ["Afb [fdiv] [fb_drive] drive_bridge", f"Rfb fb_drive {fb_pin} {DRIVE_RESISTANCE}"]
    lines += [f"Xpfd vdd 0 ref_pin {fb_pin} up upb dn dnb inwin pfd", f"Cinwin inwin 0 {INWIN_LOAD:g}"]
    return "\n".join(lines)


def divider_block(values, vdd):
    c0, c1, c2, c3 = values["coeffs"]
    return f"""* oscillator and divider
.include {ROOT}/spice/divider.spice
Nosc vtune osc oscillator_model
.model oscillator_model oscillator c0={c0:.10g} c1={c1:.6g} c2={c2:.6g} c3={c3:.6g}
+ vmid={values["vmid"]:.6g} phase0={loop_model.START_PHASE:g} amplitude={TANK_AMPLITUDE:g}
+ overshoot={loop_model.OVERSHOOT:g}
Vtank tank osc {TANK_OFFSET}
Rtank tank tankp {TANK_RESISTANCE}
Xvbuf vdd 0 en tankp clk_div vco_buf
Vs1 s1 0 {vdd}
Vs0 s0 0 0
Xdiv vdd 0 clk_div s1 s0 fdiv divider
Cfdiv fdiv 0 {FDIV_LOAD:g}"""


def control(osdi, stop, max_step, pins, hold):
    """Control block: digital edges from the behavioural detector, or the pfd's inputs.

    The transistor divider has no operating point that Newton finds, and
    ngspice's default transient op would then run 10 us at the oscillator's
    bounded step, so the transient op is cut to 4 ns.
    """
    lines = [".options method=trap", "", ".control", "set num_threads=1", f"pre_osdi {osdi}"]
    if pins:
        lines += ["save v(ref_pin) v(fb_pin) v(vtune) v(osc)" + (" vhold#branch" if hold else ""),
                  "optran 1 1 1 10p 4n 0"]
    lines.append(f"tran {loop_model.TRACE_STEP:g} {stop:.6g} 0 {max_step:g}")
    if pins:
        lines.append("wrdata pins.txt v(ref_pin) v(fb_pin) v(vtune) v(osc)")
    else:
        lines.append("eprint ref fdiv up dn > edges.txt")
    if hold:
        lines.append("wrdata hold.txt i(vhold)")
    return "\n".join(lines + [".endc", ".end", ""])


def swapped_deck(kind, values, header, netlist, osdi, vdd, first, stop, pump_on=True, hold=False):
    """Model deck with the blocks of kind (pump, pfd or divider) and all before it on transistors.

    With hold, cp_out and vtune are held at vtune0 by sources instead of the
    filter. Returns the deck, the placed reference rises and which of them moved.
    """
    text, _, _ = loop_model.deck(values, header, netlist, osdi, stop, STEP_TIME, STEP_SIZE,
                                 loop_model.DEFAULT_MAX_STEP, name=f"{kind} on transistors")
    text = replace(text, "* pump", supply_block(vdd, pump_on) + "\n\n" + pump_block(kind == "pump"))
    if hold:
        held = f"* filter held\nVhold cp_out 0 {values['vtune0']:.6g}\nVtune vtune 0 {values['vtune0']:.6g}"
        text = replace(text, "* loop filter and block parasitics", held)
    else:
        text = replace(text, "* loop filter and block parasitics",
                       without_line(block_of(text, "* loop filter and block parasitics"), "Ccp_out"))

    max_step = loop_model.DEFAULT_MAX_STEP
    if kind == "pump":
        reference, placed, moved = reference_block(first, stop, loop_model.SWING, None)
        text = replace(text, "* reference", reference)
    else:
        reference, placed, moved = reference_block(first, stop, vdd, "ref_pin")
        text = replace(text, "* reference", reference)
        if kind == "pfd":
            text = replace(text, "* phase detector", detector_block("fb_pin", True))
        elif kind == "divider":
            text = replace(text, "* phase detector", detector_block("fb_pin", False))
            text = replace(text, "* oscillator and divider", divider_block(values, vdd) + "\nVfb fdiv fb_pin 0")
            max_step = MAX_STEP
        else:
            raise ValueError(f"unknown swap {kind!r}")
    deck = text[:text.index(".options")] + control(osdi, stop, max_step, kind != "pump", hold)
    return deck, placed, moved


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
    result = loop_model.run_step(params, header, folder, STOP, netlist=netlist)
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
    delay = pll.divider_delay({"time": data["time"], "tank": data["osc"]}, vdd, feedback)
    cycles = measure.ratio(feedback[feedback > 10e-9], measure.crossings(data["time"], data["osc"], 0.0, "rise"))
    if cycles != values["n"]:
        raise measure.MeasureError(f"the transistor divider counts {cycles}, not {values['n']}")
    feedback = feedback[feedback > 10e-9]
    return {"edge": float(feedback[0]), "delay": delay}


def earliest(edge):
    """The same phase as edge, moved back by whole periods to the start of the run."""
    return edge - PERIOD * np.floor((edge - loop_model.EDGE) / PERIOD)


def transistor(fits, header, netlist, folder, vdd):
    began = child_cpu()
    lock = dict(fits["lock"], divider=blocks.divider_state(header, netlist, folder, vdd))
    first = transistor_alignment(lock, header, netlist, folder, vdd)
    pwl = reference_pwl(vdd, first, STOP)
    data = pll.transistor_run(header, netlist, lock, pwl, STOP, True, folder, "loop")
    ref, feedback = pll.edges(data, vdd)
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
    late = loop_model.BRIDGE_DELAY + 0.5 * DRIVE_EDGE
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
    pll.transistor_run(header, netlist, lock, pwl, TIMING_STOP, True, folder / "timing", "loop")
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
