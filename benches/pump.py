#!/usr/bin/env python3
"""Static phase error and reference spur of the detector and pump at the corner sign-off gives."""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fukal import blocks, measure, offset, oscillator, pump  # noqa: E402
from fukal.ngspice import SimulationError, read_wrdata, run, signoff_paths  # noqa: E402
from fukal.settings import F_TARGET, FREF, VMID, VTUNE_WINDOW  # noqa: E402

FIRST_BAND = 7
BAND_SPACING = 58e6
POINTS = [VTUNE_WINDOW[0], VMID, VTUNE_WINDOW[1]]

# dC/dvtune by central difference over +-STEP. The gates of the tuning groups
# settle through 10 kohm in about 14 ns after the drive starts, so the
# capacitance is read over the last 8 cycles of a 40 ns run.
STEP = 0.05
CAPACITANCE_STOP = 40e-9
CAPACITANCE_CYCLES = 8

# A working replica loop brings dump from 50 mV off to within a few mV of out
# in well under the balance run's 150 ns.
BALANCE_STOP = 150e-9
BALANCE_LIMIT = 10e-3


def log(text):
    print(text, file=sys.stderr, flush=True)


def band_near_target(header, netlist, folder):
    """A band whose frequency at vmid lies within about one spacing of the target, and its tank."""
    band = FIRST_BAND
    tank = oscillator.tank(header, netlist, band, VMID, folder)
    steps = int(round((tank["frequency"] - F_TARGET) / BAND_SPACING))
    if steps:
        band = min(15, max(0, band + steps))
        tank = oscillator.tank(header, netlist, band, VMID, folder)
    log(f"band {band}: {tank['frequency'] / 1e9:.4f} GHz at vmid, {tank['amplitude']:.3f} V across, "
        f"common mode {tank['common_mode']:.3f} V")
    return band, tank


def gains(header, netlist, folder, vdd):
    """Kvco at 4 GHz at each bench point, from the varactor's capacitance against vtune.

    The running tank near the target sets the drive of the capacitance runs,
    and the coil sets the tank capacitance at the target.
    """
    band, tank = band_near_target(header, netlist, folder)
    points = sorted({round(vtune + sign * STEP, 6) for vtune in POINTS for sign in (-1, 1)})
    found = oscillator.varactor_capacitance(header, netlist, folder, vdd, points, tank["amplitude"],
                                            tank["common_mode"], F_TARGET, CAPACITANCE_STOP,
                                            CAPACITANCE_CYCLES)
    log("varactor " + ", ".join(f"{v:.3f} V {c * 1e15:.2f} fF" for v, c in zip(points, found["capacitance"])))
    slopes = pump.capacitance_slope(points, found["capacitance"], POINTS, STEP)
    return pump.varactor_gain(slopes, F_TARGET, *found["coil"])


def steady_ripple(data, vdd):
    """Fundamental of vtune over the last whole reference cycle of an offset run."""
    period = 1 / FREF
    edges = measure.crossings(data["time"], data["ref"], vdd / 2, "rise")
    edges = edges[(edges - period / 2 >= data["time"][0]) & (edges + period / 2 <= data["time"][-1])]
    if edges.size == 0:
        raise measure.MeasureError("no whole reference cycle for the ripple")
    return pump.fref_amplitude(data["time"], data["vtune"], edges[-1] - period / 2, period)


def balance():
    """Short check that the replica loop pulls dump back onto out."""
    header, netlist, folder = signoff_paths()
    vdd = blocks.corner_vdd()
    (folder / "balance.txt").unlink(missing_ok=True)
    run(pump.balance_deck(header, netlist, vdd, stop=BALANCE_STOP), folder, "balance")
    error = pump.dump_error(read_wrdata(folder / "balance.txt", ["dump", "out"]), BALANCE_STOP)
    print(f"dump_error_mv = {error * 1e3:.2f}")
    if abs(error) > BALANCE_LIMIT:
        print("replica loop does not hold dump at out")
        sys.exit(1)


def main():
    header, netlist, folder = signoff_paths()
    started = time.time()
    vdd = blocks.corner_vdd()
    kvco = gains(header, netlist, folder, vdd)
    log(f"Kvco runs took {(time.time() - started) / 60:.1f} min")

    errors, spurs = [], []
    first, slope = offset.FIRST_SHIFT, offset.NOMINAL_CURRENT
    for vtune, gain in zip(POINTS, kvco):
        load = blocks.vtune_capacitance(header, netlist, folder, vtune, vdd)
        found = offset.static_offset(header, netlist, folder, vdd, vtune, f"Cvco vtune 0 {load:.4e}",
                                     first=first, slope=slope)
        first, slope = found["shift"], found["slope"]
        ripple = steady_ripple(found["data"], vdd)
        spur = pump.spur_dbc(gain, ripple, FREF)
        errors.append(found["offset"])
        spurs.append(spur)
        log(f"vtune {vtune:.2f} V: Kvco {gain / 1e6:.1f} MHz/V, vtune load {load * 1e15:.0f} fF, "
            f"offset {found['offset'] * 1e12:+.2f} ps in {found['runs']} runs, reset {found['reset'] * 1e12:.1f} ps "
            f"(up {found['up'] * 1e12:.1f}, dn {found['dn'] * 1e12:.1f}), ripple {ripple * 1e6:.2f} uV, "
            f"spur {spur:.1f} dBc")
    log(f"bench minutes: {(time.time() - started) / 60:.1f}")
    print(f"phase_error_ps = {abs(pump.worst_magnitude(errors)) * 1e12:.2f}")
    print(f"spur_dbc = {max(spurs):.1f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["balance"]:
            balance()
        elif sys.argv[1:]:
            sys.exit("usage: python3 benches/pump.py [balance]")
        else:
            main()
    except (SimulationError, measure.MeasureError) as failure:
        sys.exit(f"pump bench failed: {failure}")
