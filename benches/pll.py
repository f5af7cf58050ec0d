#!/usr/bin/env python3
"""The loop script: block runs at the corner, the model, and the transistor loop.

    python3 benches/pll.py model     block runs, the fitted loop and lock from reset with the controller
    python3 benches/pll.py model passives
                                     the same with the resistor and capacitor corners at their other end
    python3 benches/pll.py loop      transistor loop at N = 32 from its static offset, 100 ps reference step,
                                     as long as the model run of the same step sets
    python3 benches/pll.py timing    a 50 ns transistor run, timed
    python3 benches/pll.py noise     noise budget at N = 32, an estimate from .noise and the oscillator's ISF
"""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fukal import blocks, loop_deck, measure
from fukal.loop import (LOCK_CYCLES, LOCK_TOLERANCE, MODEL_STOP, SHORTEST_RUN, STEP_SIZE, STEP_TIME, cycle_errors, ideal_rises,
                        judge, mean_power, model_error, reference_pwl, run_stop, settle_cycle, step_boundary,
                        step_sequence)
from fukal.ngspice import SimulationError, signoff_paths
from fukal.settings import F_TARGET, FREF, N_LOCK, VMID
from model import loop_model

log = loop_deck.log


def loop_deck_curve(lock):
    """The tuning cubic moved to go through the target at the loop deck's lock voltage.

    The held runs find where the loop deck's oscillator gives the target, and
    the model is fitted at that same voltage with the osc runs' slope.
    """
    c0, c1, c2, c3 = lock["coeffs"]
    at_lock = loop_model.frequency({"coeffs": lock["coeffs"], "vmid": VMID}, lock["vtune"])
    return [c0 + F_TARGET - at_lock, c1, c2, c3]


def model_params(lock, pump, reset, c_vtune, div_delay):
    params = {
        "fref": FREF, "n": N_LOCK, "vmid": VMID, "coeffs": loop_deck_curve(lock),
        "icp_up": pump["up"], "icp_dn": pump["dn"], "reset_s": reset,
        "div_delay_s": div_delay, "c_cp_out": pump["c_out"], "c_vtune": c_vtune,
        "vtune0": lock["vtune"],
    }
    params["vtune0"] = loop_model.lock_voltage(params)
    return params


def loop():
    header, netlist, folder = signoff_paths()
    vdd = blocks.corner_vdd()
    bench_began = time.time()
    fits = loop_deck.block_runs(header, netlist, folder, vdd)
    lock, static = fits["lock"], fits["offset"]["offset"]
    seconds = dict(fits["seconds"])

    began = time.time()
    placed = loop_deck.align(header, netlist, lock, folder, vdd, static)
    seconds["free-running run"] = time.time() - began
    log(f"free-running in the loop deck at {placed['frequency'] / 1e9:.5f} GHz "
        f"({placed['frequency_error'] / 1e6:+.2f} MHz from the target) at vtune {lock['vtune']:.4f} V, "
        f"{placed['vtune_shift'] * 1e3:+.1f} mV from the osc runs' lock point after {placed['runs']} held runs")
    log(f"reference placed at {placed['first'] * 1e9:.4f} ns for {static * 1e12:.2f} ps at the pfd "
        f"(buffer delay {placed['buffer_delay'] * 1e12:.1f} ps, divider delay {placed['div_delay'] * 1e12:.0f} ps)")

    # the model's settling sets how long the transistor run lasts
    began = time.time()
    params = model_params(lock, fits["pump"], fits["offset"]["reset"], fits["c_vtune"], placed["div_delay"])
    result = model_run(params, header, folder, MODEL_STOP, netlist)
    seconds["model"] = time.time() - began
    model_boundary = result["ref_edges"][result["step_index"]] - 0.5 / FREF
    model = step_sequence(result["ref_edges"], result["phase_error"], model_boundary)
    np.savetxt(Path(folder) / "model_step.csv", model, delimiter=",", header="model_s")
    first = settle_cycle(model)
    stop = run_stop(ideal_rises(reference_pwl(vdd, placed["first"], MODEL_STOP, STEP_TIME, STEP_SIZE)), first)
    log(f"model within {LOCK_TOLERANCE * 1e12:.0f} ps of its pre-step mean from cycle {first} after the step, "
        f"so the transistor run lasts {stop * 1e6:.4f} us (at least {SHORTEST_RUN * 1e6:.3f} us) and its last "
        f"{LOCK_CYCLES} cycles are judged")

    began = time.time()
    pwl = reference_pwl(vdd, placed["first"], stop, STEP_TIME, STEP_SIZE)
    data = loop_deck.transistor_run(header, netlist, lock, pwl, stop, True, folder, "loop", vdd)
    seconds["transistor loop"] = time.time() - began
    ref_edges, fb_edges = loop_deck.edges(data, vdd)
    boundary = step_boundary(ideal_rises(pwl), STEP_TIME)
    errors, _ = cycle_errors(ref_edges, fb_edges)
    np.savetxt(Path(folder) / "phase_error.csv", np.column_stack([ref_edges, errors]),
               delimiter=",", header="ref_edge_s,phase_error_s")
    log(f"transistor run: {stop * 1e6:.4f} us in {seconds['transistor loop']:.0f} s wall, one thread")

    verdict = judge(ref_edges, fb_edges, result["ref_edges"], result["phase_error"], boundary, model_boundary)
    judged_from = ref_edges[ref_edges >= boundary][verdict["first"] - 1]
    power = mean_power(data["time"], data["supply"], vdd, judged_from, ref_edges[-1])
    log(f"pre-step mean {verdict['mean'] * 1e12:.2f} ps, spread {verdict['spread'] * 1e12:.2f} ps "
        f"(static offset {static * 1e12:.2f} ps){', a cycle slipped' if verdict['slipped'] else ''}")
    log(f"model pre-step mean {verdict['model_mean'] * 1e12:.2f} ps, spread {verdict['model_spread'] * 1e12:.2f} ps")
    log(f"{verdict['judged']} judged cycles from cycle {verdict['first']} after the step")
    log(f"divider period error over the last {LOCK_CYCLES} periods: transistor "
        f"{verdict['period_error'] * 1e6:+.1f} ppm, model {verdict['model_period_error'] * 1e6:+.1f} ppm, "
        f"residual {verdict['residual'] * 1e6:+.1f} ppm")
    log(f"largest phase error of the judged cycles from the pre-step mean {verdict['largest'] * 1e12:.2f} ps, "
        f"from the model's {verdict['apart'] * 1e12:.2f} ps")
    transistor, model = verdict["transistor"], verdict["model"]
    length = min(len(transistor), len(model))
    np.savetxt(Path(folder) / "step.csv", np.column_stack([transistor[:length], model[:length]]),
               delimiter=",", header="transistor_s,model_s")

    seconds["whole bench"] = time.time() - bench_began
    timing = "\n".join(f"{name}: {value:.0f} s" for name, value in seconds.items())
    (Path(folder) / "timing.txt").write_text(timing + "\n")
    log(timing)
    print(f"locked = {verdict['locked']}")
    print(f"offset_ps = {static * 1e12:.2f}")
    print(f"model_error_pct = {100 * model_error(transistor, model):.2f}")
    print(f"power_mw = {power * 1e3:.3f}")


def model_run(params, header, folder, stop, netlist):
    """The model from the same lock point through the transistor run's step."""
    return loop_model.run_step(params, header, Path(folder) / "model", stop, t_step=STEP_TIME, step=STEP_SIZE,
                               netlist=netlist)


def timing():
    header, netlist, folder = signoff_paths()
    vdd = blocks.corner_vdd()
    lock = {"band": 7, "vtune": 0.8, "divider": blocks.divider_state(header, netlist, folder, vdd)}
    pwl = reference_pwl(vdd, 20e-9, 60e-9, step_time=1.0)
    began = time.time()
    loop_deck.transistor_run(header, netlist, lock, pwl, 50e-9, True, folder, "timing", vdd)
    print(f"50 ns transistor run: {time.time() - began:.1f} s wall, one thread")


def main(argv):
    if argv[1:] == ["model", "passives"]:
        from model import bench
        bench.main(passives=True)
        return
    if len(argv) != 2 or argv[1] not in ("model", "loop", "timing", "noise"):
        sys.exit("usage: pll.py model [passives]|loop|timing|noise")
    if argv[1] == "model":
        from model import bench
        bench.main()
    elif argv[1] == "noise":
        from fukal import noise
        noise.main()
    elif argv[1] == "loop":
        loop()
    else:
        timing()


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (SimulationError, measure.MeasureError, loop_model.ModelError) as failure:
        sys.exit(f"loop bench failed: {failure}")
