"""Small-signal start margin of the oscillator core against the tank's loss at one corner.

    python3 benches/blocks/vco_start.py CORNER [--band 15] [--vtune 0.35]
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from fukal import measure, oscillator, settings  # noqa: E402
from fukal.corners import corners  # noqa: E402
from fukal.ngspice import SimulationError, prepare, read_wrdata, run  # noqa: E402
from fukal.oscillator import bits  # noqa: E402

SWEEP = (2.5e9, 6.0e9, 701)

# Columns of the AC data file, each vector's real and imaginary part
AC_COLUMNS = ("core_p", "core_n", "tank_p", "tank_n")

# Operating-point figures, as the deck prints them
OP_NAMES = ("tank_dc", "tail_v", "core_ma", "vdd")


def deck(header, netlist, band, vtune, vdd, ac_file, op_file):
    """The whole oscillator at rest, and its core and tank apart with their tank nodes held at its level.

    The copies' tank nodes follow the whole oscillator's through unity VCVS, so
    each half sits exactly at the operating point, and a differential AC
    source of 1 V in series drives each half alone.
    """
    b3, b2, b1, b0 = (f"{vdd}" if value else "0" for value in bits(band))
    start, stop, points = SWEEP
    vectors = []
    for name, source in zip(AC_COLUMNS, ("vcorep", "vcoren", "vtankp", "vtankn")):
        vectors += [f"{name}_re", f"{name}_im"]
    lets = "\n".join(f"let {name}_re = real(i({source}))\nlet {name}_im = imag(i({source}))"
                     for name, source in zip(AC_COLUMNS, ("vcorep", "vcoren", "vtankp", "vtankn")))
    return f"""* start margin: band {band}, vtune {vtune}
.include {header}
.include {netlist}
.include {ROOT}/spice/vco.spice
.include {ROOT}/benches/coil.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vsettle settle 0 {vdd}
Vtune vtune 0 {vtune}
Vb3 b3 0 {b3}
Vb2 b2 0 {b2}
Vb1 b1 0 {b1}
Vb0 b0 0 {b0}

* whole oscillator at rest
Xbias vdd 0 en iref_cp iref_vco vmid bias
Xvco vdd 0 en iref_vco vtune b3 b2 b1 b0 tankp tankn settle vco
Xcoil tankp tankn 0 coil
Xvbuf vdd 0 en tankp clk_div vco_buf
Cdiv clk_div 0 20f
Xobuf vdd 0 en tankn clk_out out_buf
Cout clk_out 0 200f

* core alone, on a supply of its own
Vddcore vddcore 0 {vdd}
Xbiascore vdd 0 en iref_cp_core iref_core vmid_core bias
Xcore vddcore 0 en iref_core corep coren settle vco_core
Ecorep corep_dc 0 tankp 0 1
Ecoren coren_dc 0 tankn 0 1
Vcorep corep corep_dc dc 0 ac 0.5
Vcoren coren coren_dc dc 0 ac 0.5 180

* tank alone: varactor, bank, coil and buffer inputs
Xvar 0 tp tn vtune vdd settle varactor
Xbank vdd 0 tp tn b3 b2 b1 b0 cap_bank
Xcoilt tp tn 0 coil
Xvbuft vdd 0 en tp div_t vco_buf
Cdivt div_t 0 20f
Xobuft vdd 0 en tn out_t out_buf
Coutt out_t 0 200f
Etankp tp_dc 0 tankp 0 1
Etankn tn_dc 0 tankn 0 1
Vtankp tp tp_dc dc 0 ac 0.5
Vtankn tn tn_dc dc 0 ac 0.5 180

.control
set num_threads=1
op
let tank_dc = 0.5 * (v(tankp) + v(tankn))
let tail_v = v(xcore.tail)
let core_ma = -1000 * i(vddcore)
let vdd_v = v(vdd)
echo "op $&tank_dc $&tail_v $&core_ma $&vdd_v" > {op_file}
ac lin {points} {start:.6e} {stop:.6e}
{lets}
wrdata {ac_file} {" ".join(vectors)}
.endc
.end
"""


def running_deck(header, netlist, band, vtune, data):
    """The osc bench's circuit with the core on a supply of its own, writing the tank and that supply's current."""
    text = oscillator.circuit(header, netlist, band, f"{vtune}", f"running_b{band}")
    whole = "Xvco vdd 0 en iref_vco vtune b3 b2 b1 b0 tankp tankn settle vco"
    if text.count(whole) != 1:
        raise measure.MeasureError("the osc circuit no longer holds the vco line that this deck splits")
    leaves = ("Vddcore vddcore 0 {vdd}\n"
              "Xcore vddcore 0 en iref_vco tankp tankn settle vco_core\n"
              "Xvar 0 tankp tankn vtune vdd settle varactor\n"
              "Xbank vdd 0 tankp tankn b3 b2 b1 b0 cap_bank")
    stop = oscillator.SETTLE + oscillator.WINDOW
    return text.replace(whole, leaves) + f""".control
set num_threads=1
save v(tankp) v(tankn) i(vddcore)
tran {settings.MAX_STEP} {stop} {oscillator.SETTLE} {settings.MAX_STEP}
wrdata {data} v(tankp) v(tankn) i(vddcore)
.endc
.end
"""


def running_figures(data):
    """Mean core current (A) and peak differential swing (V) over the window of a running deck."""
    diff = data["tankp"] - data["tankn"]
    swing = float(0.5 * (np.max(diff) - np.min(diff)))
    if swing < 0.2:
        raise measure.MeasureError(f"the tank swings only {swing:.3f} V, not oscillating")
    time = data["time"]
    frequency = measure.frequency(time, diff, 0.0)
    rises = measure.crossings(time, diff, 0.0, "rise")
    whole = (time >= rises[0]) & (time <= rises[-1])
    current = -np.trapezoid(data["vddcore"][whole], time[whole]) / (rises[-1] - rises[0])
    return {"current": float(current), "swing": swing, "frequency": frequency}


def read_op(path):
    """Tank DC level, tail node, core current (mA) and supply of the operating point."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"no operating-point file {path}")
    words = path.read_text().split()
    if len(words) != 1 + len(OP_NAMES) or words[0] != "op":
        raise measure.MeasureError(f"{path.name}: expected 'op' and {len(OP_NAMES)} values")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError:
        raise measure.MeasureError(f"{path.name}: a value is not a number")
    if not all(np.isfinite(values)):
        raise measure.MeasureError(f"{path.name}: a value is not finite")
    return dict(zip(OP_NAMES, values))


def read_ac(path):
    """Frequency and the four source currents (complex) of the AC data file.

    wrdata writes the frequency before every vector, so the file has two
    columns for each of the eight real vectors.
    """
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"no AC data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as failure:
        raise measure.MeasureError(f"{path.name}: {failure}")
    width = 4 * len(AC_COLUMNS)
    if data.shape[1] != width or data.shape[0] < 3:
        raise measure.MeasureError(f"{path.name}: {data.shape[1]} columns and {data.shape[0]} rows, "
                                   f"expected {width} columns")
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path.name}: holds a NaN or an infinity")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError(f"{path.name}: frequency does not rise")
    currents = {}
    for index, name in enumerate(AC_COLUMNS):
        real = data[:, 4 * index + 1]
        imag = data[:, 4 * index + 3]
        currents[name] = real + 1j * imag
    return frequency, currents


def differential_admittance(source_p, source_n, drive=1.0):
    """Differential admittance of a load driven by +drive/2 and -drive/2 through two sources.

    source_p and source_n are ngspice's source currents i(V), which flow into
    the source's positive node, so the current into the load is their
    negative. The differential current is half the difference of the two.
    """
    source_p = np.asarray(source_p, dtype=complex)
    source_n = np.asarray(source_n, dtype=complex)
    if source_p.shape != source_n.shape or source_p.size == 0:
        raise measure.MeasureError("the two source currents must be equal non-empty arrays")
    if drive == 0:
        raise measure.MeasureError("no differential drive")
    return (-source_p + source_n) / 2 / drive


def resonance(frequency, total):
    """Frequency at which the total susceptance rises through zero, by linear interpolation.

    A parallel tank is inductive below its resonance and capacitive above it.
    Exactly one such crossing must lie in the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    susceptance = np.imag(np.asarray(total, dtype=complex))
    if frequency.shape != susceptance.shape or frequency.size < 2:
        raise measure.MeasureError("frequency and admittance must be equal arrays of two or more points")
    rising = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if rising.size != 1:
        raise measure.MeasureError(f"{rising.size} resonances in the sweep, expected one")
    k = rising[0]
    f0, f1 = frequency[k], frequency[k + 1]
    b0, b1 = susceptance[k], susceptance[k + 1]
    return float(f0 - b0 * (f1 - f0) / (b1 - b0))


def start_margin(frequency, core, tank):
    """Resonance, the core's and the tank's differential conductance there, and their ratio.

    The margin is the core's negative conductance over the tank's loss, so a
    core that gives no negative conductance reads zero or below.
    """
    core = np.asarray(core, dtype=complex)
    tank = np.asarray(tank, dtype=complex)
    if core.shape != tank.shape:
        raise measure.MeasureError("core and tank admittances differ in length")
    f0 = resonance(frequency, core + tank)
    g_core = float(np.interp(f0, frequency, core.real))
    g_tank = float(np.interp(f0, frequency, tank.real))
    if g_tank <= 0:
        raise measure.MeasureError(f"the tank alone reads {g_tank * 1e3:.3f} mS, not a loss")
    return {"frequency": f0, "g_core": g_core, "g_tank": g_tank, "margin": -g_core / g_tank}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("--band", type=int, default=15)
    parser.add_argument("--vtune", type=float, default=0.35)
    parser.add_argument("--running", action="store_true",
                        help="also run the oscillator and read the core's mean current")
    args = parser.parse_args(argv)
    if args.corner not in corners():
        sys.exit(f"unknown corner {args.corner}")
    vdd = corners()[args.corner]["vdd"]
    folder = prepare("vco_start", args.corner)
    name = f"start_b{args.band}_v{args.vtune:.3f}"
    ac_file, op_file = folder / f"{name}_ac.dat", folder / f"{name}_op.txt"
    for path in (ac_file, op_file):
        path.unlink(missing_ok=True)
    run(deck(folder / "header.spice", folder / "cells.spice", args.band, args.vtune, vdd,
             ac_file.name, op_file.name), folder, name)
    op = read_op(op_file)
    frequency, currents = read_ac(ac_file)
    core = differential_admittance(currents["core_p"], currents["core_n"])
    tank = differential_admittance(currents["tank_p"], currents["tank_n"])
    found = start_margin(frequency, core, tank)
    print(f"{args.corner}, band {args.band}, vtune {args.vtune} V, vdd {op['vdd']:.3f} V")
    print(f"tank_dc_v = {op['tank_dc']:.3f}")
    print(f"tail_headroom_v = {op['vdd'] - op['tail_v']:.3f}")
    print(f"core_ma = {op['core_ma']:.3f}")
    print(f"f0_ghz = {found['frequency'] / 1e9:.4f}")
    print(f"g_core_ms = {found['g_core'] * 1e3:.3f}")
    print(f"g_tank_ms = {found['g_tank'] * 1e3:.3f}")
    print(f"start_margin = {found['margin']:.2f}")
    if args.running:
        data_file = folder / f"running_b{args.band}_v{args.vtune:.3f}.dat"
        data_file.unlink(missing_ok=True)
        run(running_deck(folder / "header.spice", folder / "cells.spice", args.band, args.vtune,
                         data_file.name), folder, f"running_b{args.band}")
        running = running_figures(read_wrdata(data_file, ["tankp", "tankn", "vddcore"]))
        print(f"running_core_ma = {running['current'] * 1e3:.3f}")
        print(f"running_swing_v = {running['swing']:.3f}")
        print(f"running_f_ghz = {running['frequency'] / 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as failure:
        sys.exit(f"vco_start failed: {failure}")
