"""Decks of the transistor loop and of the swap record, and the runs that start them in lock."""

import sys
import time
from pathlib import Path

import numpy as np

from . import blocks, measure, offset, oscillator, settings
from .corners import ROOT
from .loop import ALIGN_TIME, STEP_SIZE, STEP_TIME, ideal_rises, reference_pwl, reference_start
from .ngspice import SimulationError, read_wrdata, run, together
from .settings import F_TARGET, FREF, N_LOCK

PERIOD = 1.0 / FREF

STUB_DIVIDER = """* divider left out of the operating point, whose modulus loop has no DC solution
.subckt divider vdd vss clk s1 s0 fdiv
Rlow fdiv vss 1k
.ends divider
"""


# The tail gate and tbias filters are open here, as in lock, so the small
# disturbance that the tank's common-mode step at start-up leaves on them is
# still decaying; the state is taken after 450 ns and the held runs find the
# lock voltage from it.
STATE_TIME = 450e-9

# The loop deck's free-running oscillator must sit within 0.1 MHz of the
# target (0.2 ps of phase a reference cycle) before the loop starts, found in
# at most four held runs.
FREQUENCY_TOLERANCE = 0.1e6
ALIGN_RUNS = 4

# A uic start from the saved state does not quite continue the oscillation:
# every device's internal body node starts at 0 V (ngspice takes no .ic on
# them), so the PMOS bodies charge to vdd through their junctions in the first
# 0.5 ns, and the coil's current starts at zero. In a held run from the state
# at 450 ns (ff, at the state's own vtune) the tank's swing started 2 mV high
# and the frequency 0.9 MHz low, and both recovered over about 28 ns. Which of
# the two causes it was not separated. cp_out and the C1 node are therefore
# held at the lock voltage by switches that open at RELEASE_TIME, and the loop
# first acts on the reference edge after it.
RELEASE_TIME = 30e-9

# The held runs read the free-running frequency once the start-up has passed,
# over the next 16 ns, and give the divider's edges after the release.
FREQUENCY_FROM = RELEASE_TIME
ALIGN_STOP = RELEASE_TIME + 16e-9

# The first fdiv edge that the loop acts on comes at least this long after
# the release, so that the reference edge before it (the static offset, a few
# ps) also comes after the release.
RELEASE_MARGIN = 0.5e-9

# Filter nodes held in the held runs and at the start: all but vtune
HELD_NODES = ["xpll.cp_out", "xpll.xlf.zero"]


def log(text):
    print(text, file=sys.stderr, flush=True)


# whole transistor PLL

def held_at(nodes, voltage, prefix="Vhold"):
    return [f"{prefix}{k} {node} 0 {voltage:.5f}" for k, node in enumerate(nodes)]


def pll_deck(header, netlist, lock, pwl, stop, pump_on, name, state=None, hold=False, vdd=1.8):
    """The whole transistor PLL.

    With state None the deck finds the operating point of everything but the
    divider and writes it out. With a state it starts from those voltages, the
    filter at the lock voltage, the divider's own running state and the
    running oscillator's, and runs the transient from there. With hold,
    cp_out and the C1 node are held at the lock voltage by sources for the
    whole run, and without it until RELEASE_TIME.
    """
    bits = oscillator.bits(lock["band"])
    b3, b2, b1, b0 = ("{vdd}" if value else "0" for value in bits)
    source = " ".join(f"{at:.6e} {level:.4f}" for at, level in pwl)
    en_cp = "{vdd}" if pump_on else "0"
    vtune = lock["vtune"]
    if state is None:
        divider = STUB_DIVIDER
        ics = []
        # Sources, because ngspice's op does not hold .ic nodes, and a filter
        # left to the op sits near a rail with the pump's dump capacitor beside
        # it. With ref and fdiv low the detector's state nodes float, and the op
        # lands them half-way (a .nodeset does not hold them), so they are held
        # idle too. In the transient they keep that level on their own charge.
        holds = held_at(blocks.FILTER_NODES, vtune)
        holds += [f"Vidle_up xpll.xpfd.up_stateb 0 {vdd}", f"Vidle_dn xpll.xpfd.dn_stateb 0 {vdd}"]
        # out_buf's duty loop has no operating point that Newton finds readily at ff
        # (see oscillator.circuit), so its trim is held where the oscillator's runs start it
        holds += [f"Vtrim_start xpll.xobuf.trim 0 {oscillator.TRIM_START}"]
        analysis = "op\nwrite state.raw all"
    else:
        divider = f".include {ROOT}/spice/divider.spice"
        start = dict(state)
        start.update({node: vtune for node in blocks.FILTER_NODES})
        if hold:
            # vtune itself stays behind R3 and C3, because the varactors' second-harmonic
            # current ripples it by about 10 mV, which moves the frequency by 3 MHz at tt
            holds = held_at(HELD_NODES, vtune)
            for node in HELD_NODES:
                start.pop(node, None)
        else:
            holds = held_at([f"start{k}" for k in range(len(HELD_NODES))], vtune, "Vstart")
            holds += [f"Sstart{k} {node} start{k} release 0 start_hold" for k, node in enumerate(HELD_NODES)]
            holds += [f"Vrelease release 0 PWL(0 {vdd} {RELEASE_TIME:.4e} {vdd} {RELEASE_TIME + 0.1e-9:.4e} 0)",
                      f".model start_hold sw vt={vdd / 2} vh=0 ron=1 roff=1e12"]
        start.update({f"xpll.{node}": value for node, value in lock["divider"].items()})
        if "oscillator" in lock:
            start.update(lock["oscillator"])
        else:
            middle = 0.5 * (start["tankp"] + start["tankn"])
            start["tankp"] = middle + oscillator.KICK
            start["tankn"] = middle - oscillator.KICK
        ics = [f"v({node})={value:.5f}" for node, value in sorted(start.items())]
        analysis = f"""save v(xpll.ref) v(fdiv) v(xpll.vtune) v(tankp) v(tankn) i(Vdd)
tran {settings.MAX_STEP} {stop:.4e} 0 {settings.MAX_STEP} uic
let supply = -i(Vdd)
let tank = v(tankp) - v(tankn)
wrdata loop.dat v(xpll.ref) v(fdiv) v(xpll.vtune) supply tank"""
    ic_lines = "\n".join(".ic " + " ".join(ics[k:k + 6]) for k in range(0, len(ics), 6))
    return f"""* {name}: whole transistor PLL at N = {N_LOCK}
.include {header}
.include {netlist}
.include {ROOT}/spice/vco.spice
{divider}
.include {ROOT}/spice/pll.spice
.include {ROOT}/benches/coil.spice

Vdd vdd 0 {{vdd}}
Vref ref_src 0 PWL({source})
Rref ref_src ref_in 50
Cpad ref_in 0 1p
Ven en 0 {{vdd}}
Vencp en_cp 0 {en_cp}
Vpreset preset 0 0
Vb3 b3 0 {b3}
Vb2 b2 0 {b2}
Vb1 b1 0 {b1}
Vb0 b0 0 {b0}
Vs1 s1 0 {{vdd}}
Vs0 s0 0 0
Vicp1 icp1 0 0
Vicp0 icp0 0 0

Xpll vdd 0 ref_in clk_out tankp tankn clk_ctl fdiv inwin en en en_cp preset b3 b2 b1 b0 s1 s0 icp1 icp0 pll
Xcoil tankp tankn 0 coil
Cload clk_out 0 200f
Cctl clk_ctl 0 20f
Cfdiv fdiv 0 20f
Cinwin inwin 0 20f
{chr(10).join(holds)}
{ic_lines}
.options method=trap
.control
set num_threads=1
set filetype=ascii
{analysis}
.endc
.end
"""


def oscillator_start(header, netlist, lock, folder, vdd):
    """The running oscillator's state at a tank peak, named as in the loop deck.

    out_buf's duty loop settles in microseconds, during the controller's VCO
    and SEARCH states, so its trim starts the loop where held runs of out_buf
    on the state's own tankn settle it, as in the osc bench.
    """
    running = oscillator.state(header, netlist, lock["band"], lock["vtune"], folder, STATE_TIME, wave=True)
    frequency = running.pop("frequency")
    log(f"oscillator settled {STATE_TIME * 1e9:.0f} ns at {lock['vtune']:.4f} V: "
        f"{frequency / 1e9:.5f} GHz over the last 20 ns")
    time_axis, tankn = running.pop("wave")
    clock = oscillator.settled_clock(header, netlist, vdd, time_axis, tankn, frequency, folder, "clock")
    log(f"clk_out settles at trim {clock['trim']:.4f} V after {clock['runs']} held runs, duty "
        f"{clock['duty_pct']:.2f}%, {clock['low_v']:.3f} to {clock['high_v']:.3f} V")
    start = {}
    for node, value in running.items():
        if node.startswith(("xvco.", "xvbuf.", "xobuf.")) or node == "clk_div":
            start[f"xpll.{node}"] = value
        elif node in ("tankp", "tankn", "clk_out"):
            start[node] = value
    if "tankp" not in start or not any(node.startswith("xpll.xvco.") for node in start):
        raise measure.MeasureError("the oscillator state lacks the tank or the core")
    start["xpll.xobuf.trim"] = clock["trim"]
    return start


def operating_state(header, netlist, lock, pwl, folder, vdd):
    """Node voltages of the PLL, less its divider, at the operating point.

    The filter is held at the lock voltage and the detector steered idle, so
    the pump's dump node starts beside out, as in lock.
    """
    run(pll_deck(header, netlist, lock, pwl, 1e-9, True, "state", vdd=vdd), folder, "state")
    state = blocks._last_point(Path(folder) / "state.raw")
    state = {name[2:-1]: value for name, value in state.items()
             if name.startswith("v(") and "#" not in name}
    for node in ("xpll.up", "xpll.dn"):
        if node not in state or state[node] > 0.1 * vdd:
            raise measure.MeasureError(f"the operating point has {node} at "
                                       f"{state.get(node, float('nan')):.3f} V, not idle")
    return state


def transistor_run(header, netlist, lock, pwl, stop, pump_on, folder, name, vdd, hold=False):
    state = operating_state(header, netlist, lock, pwl, folder, vdd)
    (Path(folder) / "loop.dat").unlink(missing_ok=True)
    run(pll_deck(header, netlist, lock, pwl, stop, pump_on, name, state, hold, vdd), folder, name, stop=stop)
    return read_wrdata(Path(folder) / "loop.dat", ["ref", "fdiv", "vtune", "supply", "tank"])


def edges(data, vdd):
    return (measure.crossings(data["time"], data["ref"], vdd / 2, "rise"),
            measure.crossings(data["time"], data["fdiv"], vdd / 2, "rise"))


def divider_delay(data, vdd, fb_edges):
    """Delay from the last tank rising crossing to each fdiv edge, modulo a tank cycle."""
    tank = measure.crossings(data["time"], data["tank"], 0.0, "rise")
    delays = []
    for edge in fb_edges:
        before = tank[tank < edge]
        if before.size:
            delays.append(edge - before[-1])
    if not delays:
        raise measure.MeasureError("no tank edge before an fdiv edge")
    return float(np.median(delays))


# start in lock

def block_runs(header, netlist, folder, vdd):
    """Everything the loop start and the model need, measured at the corner.

    Returns the lock point (band, vtune, tuning cubic, the divider's and the
    oscillator's running state), the pump, the vtune load, the static offset
    with its reset pulse, and the wall seconds of each group.
    """
    seconds = {}
    began = time.time()
    lock, divider = together([lambda: blocks.lock_point(header, netlist, folder, points=blocks.CURVE_POINTS),
                              lambda: blocks.divider_state(header, netlist, folder, vdd)])
    lock["divider"] = divider
    seconds["band table, tuning runs and divider state"] = time.time() - began
    log(f"lock point: band {lock['band']}, vtune {lock['vtune']:.4f} V "
        f"(bank runs at vmid: {', '.join(f'{b}: {f / 1e9:.4f}' for b, f in sorted(lock['table'].items()))} GHz)")

    # the pump's runs, the offset search and the oscillator's start all begin from the lock point alone
    def pump_and_offset():
        pump = blocks.pump(header, netlist, folder, lock["vtune"], vdd)
        c_vtune = blocks.vtune_capacitance(header, netlist, folder, lock["vtune"], vdd)
        extra = f"Cvtune_load vtune 0 {c_vtune:.4e}"
        balance = offset.static_offset(header, netlist, Path(folder) / "offset", vdd, lock["vtune"], extra)
        return pump, c_vtune, balance

    began = time.time()
    (pump, c_vtune, balance), running = together([pump_and_offset,
                                                  lambda: oscillator_start(header, netlist, lock, folder, vdd)])
    lock["oscillator"] = running
    seconds["pump, vtune load, static offset and oscillator state"] = time.time() - began
    log(f"pump up {pump['up'] * 1e6:.1f} uA, dn {pump['dn'] * 1e6:.1f} uA, "
        f"{pump['c_out'] * 1e15:.0f} fF on cp_out, {c_vtune * 1e15:.0f} fF on vtune; static offset "
        f"{balance['offset'] * 1e12:.2f} ps with a {balance['reset'] * 1e12:.0f} ps reset pulse "
        f"({balance['runs']} held runs)")
    return {"lock": lock, "pump": pump, "c_vtune": c_vtune, "offset": balance, "seconds": seconds}


def align(header, netlist, lock, folder, vdd, static):
    """Reference pin phase that starts the loop at the static offset.

    A run with the filter held at the lock voltage, from the same start,
    gives the divider's edges, the reference buffer's delay, the divider
    delay and the free-running frequency. The loop run starts from the same
    state with the pump on, so its divider edges fall at the same times until
    the pump first acts. The pump is on here as in the loop run, and pumps
    into the held nodes.
    """
    from model import fit
    idle = reference_pwl(vdd, ALIGN_TIME, ALIGN_STOP + 8e-9, step_time=1.0)
    first_vtune = lock["vtune"]
    for attempt in range(1, ALIGN_RUNS + 1):
        data = transistor_run(header, netlist, lock, idle, ALIGN_STOP, True, folder, "align", vdd, hold=True)
        frequency = measure.frequency(data["time"], data["tank"], 0.0, start=FREQUENCY_FROM)
        error = frequency - F_TARGET
        log(f"held run {attempt}: {frequency / 1e9:.5f} GHz ({error / 1e6:+.2f} MHz) at vtune {lock['vtune']:.4f} V")
        if abs(error) <= FREQUENCY_TOLERANCE:
            break
        if attempt == ALIGN_RUNS:
            raise measure.MeasureError(f"the free-running oscillator is still {error / 1e6:+.2f} MHz from the "
                                       f"target after {ALIGN_RUNS} held runs")
        lock["vtune"] -= error / fit.tuning_gain(lock["coeffs"], lock["vtune"], F_TARGET)
    ref_edges, fb_edges = edges(data, vdd)
    if ref_edges.size == 0:
        raise measure.MeasureError("the reference buffer gave no edge in the free-running run")
    buffer_delay = float(np.median(ref_edges - ideal_rises(idle)[:ref_edges.size]))
    # the first reference edge that the loop acts on reaches the pfd after the release
    first = reference_start(fb_edges, buffer_delay, static, RELEASE_TIME + RELEASE_MARGIN)
    return {"first": first, "buffer_delay": buffer_delay, "div_delay": divider_delay(data, vdd, fb_edges),
            "frequency": frequency, "frequency_error": error, "vtune_shift": lock["vtune"] - first_vtune,
            "runs": attempt}


# swap record: the model deck with blocks swapped for transistors

# digital signals into transistor inputs
DRIVE_EDGE = 50e-12
DRIVE_RESISTANCE = 50

# The behavioural oscillator stands in for tankp: about the tank's single-ended
# swing around mid-supply, behind half the tank's parallel resistance (Q w L / 2).
TANK_AMPLITUDE = 0.6
TANK_OFFSET = 0.9
TANK_RESISTANCE = 250

# next-stage loads, as the transistor loop deck puts them
INWIN_LOAD = 20e-15
FDIV_LOAD = 20e-15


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


def reference_block(first, stop, level, pin, step_time=STEP_TIME, step=STEP_SIZE):
    """Reference PWL whose rises sit at first + k T, with the step after step_time.

    pin is None for the model's bridge into the behavioural detector, or the
    node name of the transistor pfd's ref input behind the drive resistance.
    """
    from model import loop_model
    rises, falls, moved = loop_model.reference_edges(first, PERIOD, stop, step_time, step)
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
    lines += [f"Xpfd vdd 0 ref_pin {fb_pin} up upb dn dnb inwin 0 pfd", f"Cinwin inwin 0 {INWIN_LOAD:g}"]
    return "\n".join(lines)


def divider_block(values, vdd):
    from model import loop_model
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
    from model import loop_model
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


def swapped_deck(kind, values, header, netlist, osdi, vdd, first, stop, pump_on=True, hold=False,
                 step_time=STEP_TIME, step=STEP_SIZE):
    """Model deck with the blocks of kind (pump, pfd or divider) and all before it on transistors.

    With hold, cp_out and vtune are held at vtune0 by sources instead of the
    filter. Returns the deck, the placed reference rises and which of them moved.
    """
    from model import loop_model
    text, _, _ = loop_model.deck(values, header, netlist, osdi, stop, step_time, step,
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
        reference, placed, moved = reference_block(first, stop, loop_model.SWING, None, step_time, step)
        text = replace(text, "* reference", reference)
    else:
        reference, placed, moved = reference_block(first, stop, vdd, "ref_pin", step_time, step)
        text = replace(text, "* reference", reference)
        if kind == "pfd":
            text = replace(text, "* phase detector", detector_block("fb_pin", True))
        elif kind == "divider":
            text = replace(text, "* phase detector", detector_block("fb_pin", False))
            text = replace(text, "* oscillator and divider", divider_block(values, vdd) + "\nVfb fdiv fb_pin 0")
            max_step = settings.MAX_STEP
        else:
            raise ValueError(f"unknown swap {kind!r}")
    deck = text[:text.index(".options")] + control(osdi, stop, max_step, kind != "pump", hold)
    return deck, placed, moved
