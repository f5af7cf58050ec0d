#!/usr/bin/env python3
"""Static phase error and reference spur of the detector and pump at the corner sign-off gives."""

import sys
import time
from pathlib import Path

import numpy as np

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


# Parked preset: the pump enabled while the search counts, with the pfd held
# clear by preset and fdiv 6% slow, as with a slow band. An excursion of 5 mV
# moves a 256-cycle count by under 0.05 at 150 MHz/V, against 3.7 counts a band.
PARK_SLOW = 1.06
PARK_ENABLE = 0.1e-6
PARK_SETTLE = 0.5e-6
PARK_CYCLES = 256
PARK_LIMIT = 5e-3
DUMP_BAND = 5e-3
DUMP_TAIL = 50e-9


def parked_stop():
    return PARK_ENABLE + PARK_SETTLE + (PARK_CYCLES + 2) / FREF


def parked_deck(header, netlist, vdd, cut=False, data="parked.txt"):
    """ref_buf, pfd, bias, pump at code 01 and filter with preset high; en_cp rises at PARK_ENABLE.

    With cut the pfd's hold input is tied low while the filter stays preset.
    """
    period = 1 / FREF
    slow = period * PARK_SLOW
    hold = "0" if cut else "preset"
    return f"""* parked preset, fdiv {PARK_SLOW:g} of the reference period{', pfd hold cut' if cut else ''}
.include {header}
.include {netlist}

Vdd vdd 0 {vdd}
Vpreset preset_source 0 {vdd}
Rpreset preset_source preset 1k

* reference pin from 50 ohm
Vref ref_source 0 pulse(0 {vdd} 2n 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})
Rref ref_source ref_in 50
Xref vdd 0 vdd ref_in ref clk_ctl ref_buf
Cctl clk_ctl 0 20f

* fdiv from a copy of the P counter's last two inverters
Vfb fb_source 0 pulse(0 {vdd} 2.5n 60p 60p {slow / 2 - 60e-12:.6e} {slow:.6e})
Xfd2n fd2 fb_source 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xfd2p fd2 fb_source vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xfd3n fdiv fd2 0 0 sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xfd3p fdiv fd2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
Cpin fdiv 0 20f

* en_cp from the controller through 1 kohm
Ven en_source 0 pulse(0 {vdd} {PARK_ENABLE:.6e} 100p 100p 1 2)
Ren en_source en_cp 1k

* detector held by preset, pump at code 01, bias and filter preset to vmid
Xbias vdd 0 vdd iref_cp iref_vco vmid bias
Xvcodiode iref_vco iref_vco vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpfd vdd 0 ref fdiv up upb dn dnb inwin {hold} pfd
Cinwin inwin 0 20f
Xcp vdd 0 en_cp iref_cp 0 vdd up upb dn dnb cp_out cp
Xlf 0 cp_out vtune vmid preset lf
* largest oscillator load on vtune that the filter note gives
Cvco vtune 0 0.66p

.ic v(xpfd.up_state)=0 v(xpfd.dn_state)=0
.options method=trap
.control
set num_threads=1
tran 10p {parked_stop():.6e} 0 50p
wrdata {data} v(vtune) v(vmid) v(xcp.dump) v(up) v(dn) v(fdiv)
.endc
.end
"""


def settling_time(time, value, start, band=DUMP_BAND, tail=DUMP_TAIL):
    """Time from start until value last leaves band of its mean over the last tail of the run.

    Returns 0 when it never leaves the band after start.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3 or np.any(np.diff(time) < 0):
        raise measure.MeasureError("settling needs one rising time axis and one value per point")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise measure.MeasureError("settling trace is not finite")
    if not time[0] <= start < time[-1] - tail:
        raise measure.MeasureError("settling start lies outside the run less its tail")
    final = float(np.mean(value[time >= time[-1] - tail]))
    after = time >= start
    outside = np.nonzero(np.abs(value[after] - final) > band)[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if time[after][last] >= time[-1] - tail:
        raise measure.MeasureError("value still outside its band in the last tail of the run")
    return float(time[after][last + 1] - start), final


def largest_excursion(time, value, reference, start):
    """Signed value less reference of largest magnitude from start on, and its time."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2 or np.any(np.diff(time) < 0):
        raise measure.MeasureError("excursion needs one rising time axis and one value per point")
    after = time >= start
    if not after.any() or not np.all(np.isfinite(value[after])):
        raise measure.MeasureError("no finite point after the start")
    difference = value[after] - reference
    k = int(np.argmax(np.abs(difference)))
    return float(difference[k]), float(time[after][k])


def parked(cut=False):
    """Parked-preset run; exits 1 when vtune leaves vmid by more than PARK_LIMIT or dump settles late."""
    header, netlist, folder = signoff_paths()
    vdd = blocks.corner_vdd()
    started = time.time()
    name = "parked_cut.txt" if cut else "parked.txt"
    (folder / name).unlink(missing_ok=True)
    run(parked_deck(header, netlist, vdd, cut=cut, data=name), folder, "parked_cut" if cut else "parked")
    data = read_wrdata(folder / name, ["vtune", "vmid", "dump", "up", "dn", "fdiv"])
    if data["time"][-1] < 0.99 * parked_stop():
        raise SimulationError("the parked run stopped early")

    mid = float(np.interp(PARK_ENABLE, data["time"], data["vmid"]))
    level = vdd / 2
    pulses = {side: int(measure.crossings(data["time"], data[side], level, "rise").size) for side in ("up", "dn")}
    fb = measure.crossings(data["time"], data["fdiv"], level, "rise")
    window = PARK_ENABLE + PARK_SETTLE
    whole, at = largest_excursion(data["time"], data["vtune"], mid, PARK_ENABLE)
    counted, counted_at = largest_excursion(data["time"], data["vtune"], mid, window)
    drift, _ = largest_excursion(data["time"], data["vmid"], mid, PARK_ENABLE)
    print(f"parked preset{' with the pfd hold cut' if cut else ''}: fdiv period "
          f"{np.median(np.diff(fb)) * 1e9:.3f} ns, vmid {mid:.4f} V at en_cp, "
          f"{pulses['up']} up and {pulses['dn']} dn pulses")
    print(f"vtune_excursion_mv = {whole * 1e3:+.2f} (at {at * 1e6:.3f} us, from en_cp on)")
    print(f"vtune_excursion_counted_mv = {counted * 1e3:+.2f} (at {counted_at * 1e6:.3f} us, "
          f"over {PARK_CYCLES} cycles from {window * 1e6:.1f} us)")
    print(f"vmid_drift_mv = {drift * 1e3:+.2f}")
    log(f"parked run took {(time.time() - started) / 60:.1f} min")
    if cut:
        # the switches run with the hold cut, so dump never rests
        print("dump settling not judged with the hold cut")
        settle = 0.0
    else:
        settle, final = settling_time(data["time"], data["dump"], PARK_ENABLE)
        print(f"dump_settling_us = {settle * 1e6:.3f} (within {DUMP_BAND * 1e3:g} mV of {final:.4f} V, "
              f"from en_cp)")
    if abs(whole) > PARK_LIMIT or settle > PARK_SETTLE:
        print(f"vtune left vmid by more than {PARK_LIMIT * 1e3:g} mV or dump took over "
              f"{PARK_SETTLE * 1e6:g} us")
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
        elif sys.argv[1:] == ["parked"]:
            parked()
        elif sys.argv[1:] == ["parked", "--cut"]:
            parked(cut=True)
        elif sys.argv[1:]:
            sys.exit("usage: python3 benches/pump.py [balance | parked [--cut]]")
        else:
            main()
    except (SimulationError, measure.MeasureError) as failure:
        sys.exit(f"pump bench failed: {failure}")
