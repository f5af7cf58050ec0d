"""Block runs that the loop script makes at its corner before the loop itself."""

import os
from pathlib import Path

import numpy as np

from . import measure, oscillator
from .corners import ROOT
from .tuning import TuningCurve
from .ngspice import read_wrdata, run, together
from .settings import F_TARGET, VMID, VTUNE_WINDOW

# Filter nodes preset to the lock voltage, as the loop deck names them
FILTER_NODES = ["xpll.cp_out", "xpll.vtune", "xpll.xlf.zero"]

# Transistor loop length: the step, about 17 cycles of settling, and 32 cycles
LOOP_STOP = 0.494e-6

# Bands run for the bank's equation, and the tuning points run besides vmid
TABLE_BANDS = (0, 5, 10, 15)
TUNE_POINTS = (0.35, 1.05, 1.30)

# Tuning points of the benches that judge Kvco, about 0.1 V apart so that the
# spline follows the varactor groups' ripple
CURVE_POINTS = (0.35, 0.45, 0.55, 0.65, 0.9, 1.0, 1.1, 1.2, 1.3)
FIT_TOLERANCE = 0.01


def corner_vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as failure:
        raise measure.MeasureError(f"no usable SIGNOFF_VDD: {failure}")


def solve_vtune(points, frequencies, target, window=VTUNE_WINDOW):
    """vtune where a cubic through the points gives target, inside the window."""
    points = np.asarray(points, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if points.size < 4 or points.size != frequencies.size:
        raise measure.MeasureError("a cubic needs four or more tuning points")
    coefficients = np.polyfit(points - VMID, frequencies, 3)
    roots = np.roots(coefficients - np.array([0, 0, 0, target]))
    inside = [float(r.real) + VMID for r in roots if abs(r.imag) < 1e-9
              and window[0] <= float(r.real) + VMID <= window[1]]
    if not inside:
        raise measure.MeasureError(f"{target / 1e9:.4f} GHz is outside the band's tuning window")
    return min(inside, key=lambda v: abs(v - VMID)), coefficients[::-1]


def pick_band(at_vmid, target):
    """Band whose frequency at vmid lies nearest the target, from a partial table."""
    if not at_vmid:
        raise measure.MeasureError("band table is empty")
    return min(at_vmid, key=lambda band: abs(at_vmid[band] - target))


def fit_band_table(measured):
    """Line of 1/f^2 against band code through oscillator runs at vmid.

    The bank adds k Cu to C0, so 1/f^2 = 4 pi^2 L (C0 + k Cu) is linear in the
    code k. measured maps band codes to frequencies. A fit that misses a run
    by over FIT_TOLERANCE of its frequency raises, because the bank's code then
    does not step its capacitance evenly.
    """
    if len(measured) < 3:
        raise measure.MeasureError(f"a band table needs three or more bands, not {len(measured)}")
    try:
        bands = np.array([int(band) for band in measured], dtype=float)
        frequencies = np.array([float(measured[band]) for band in measured])
    except (TypeError, ValueError) as failure:
        raise measure.MeasureError(f"band table entry is not a number: {failure}")
    if np.any((bands < 0) | (bands > 15)):
        raise measure.MeasureError("band codes must lie in 0..15")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise measure.MeasureError("band frequencies must be finite and positive")
    slope, intercept = np.polyfit(bands, 1.0 / frequencies ** 2, 1)
    if slope <= 0:
        raise measure.MeasureError("the bank's frequency does not fall with its code")
    table = {"inv_f2_per_band": float(slope), "inv_f2_band0": float(intercept)}
    fitted = np.array([table_frequency(table, band) for band in bands])
    worst = float(np.max(np.abs(fitted / frequencies - 1.0)))
    if worst > FIT_TOLERANCE:
        raise measure.MeasureError(f"the bank's equation misses a run by {100 * worst:.2f} %")
    return table


def table_frequency(table, band):
    """Frequency at vmid of one band code from the fitted bank."""
    inverse = table["inv_f2_band0"] + band * table["inv_f2_per_band"]
    if inverse <= 0:
        raise measure.MeasureError(f"the fitted bank gives no frequency at band {band}")
    return float(inverse ** -0.5)


def nearest_band(table, target):
    """Band of the fitted bank nearest the target, as the controller's search picks it."""
    return min(range(16), key=lambda band: abs(table_frequency(table, band) - target))


def checked_band(table, frequency_of, measured, target):
    """The fitted pick checked by at most two more runs, the pick and its neighbour.

    The neighbour is taken on the side of the target that the pick's own run
    shows, so the target lies between the two runs when the bank is monotonic.
    """
    pick = nearest_band(table, target)
    if pick not in measured:
        measured[pick] = frequency_of(pick)
    neighbour = pick + 1 if measured[pick] > target else pick - 1
    if 0 <= neighbour <= 15 and neighbour not in measured:
        measured[neighbour] = frequency_of(neighbour)
    candidates = {band: measured[band] for band in (pick, neighbour) if band in measured}
    return pick_band(candidates, target)


def band_table(header, netlist, folder):
    """The bank's equation fitted to four oscillator runs at vmid."""
    found = together([lambda band=band: oscillator.frequency(header, netlist, band, VMID, folder)
                      for band in TABLE_BANDS])
    measured = dict(zip(TABLE_BANDS, found))
    table = fit_band_table(measured)
    table["measured"] = measured
    return table


def lock_point(header, netlist, folder, target=F_TARGET, points=TUNE_POINTS):
    """Band, vtune and the band's tuning curve for the target frequency.

    The band comes from the fitted bank and at most two checking runs. The
    tuning curve goes through the chosen band's run at vmid and points, and
    coeffs is the cubic through the four runs nearest the lock point (with
    three points besides vmid, the one cubic through all four).
    """
    table = band_table(header, netlist, folder)
    measured = dict(table["measured"])
    band = checked_band(table, lambda b: oscillator.frequency(header, netlist, b, VMID, folder),
                        measured, target)
    points = [float(v) for v in points if abs(v - VMID) > 1e-9]
    frequencies = [measured[band]] + together([lambda v=v: oscillator.frequency(header, netlist, band, v, folder)
                                               for v in points])
    curve = TuningCurve([VMID] + points, frequencies)
    vtune = curve.solve(target, VTUNE_WINDOW, VMID)
    return {"band": band, "vtune": vtune, "coeffs": curve.cubic(vtune, VMID), "curve": curve, "table": measured,
            "inv_f2_per_band": table["inv_f2_per_band"], "inv_f2_band0": table["inv_f2_band0"]}


def _values(path, names):
    words = Path(path).read_text().split()
    if len(words) != len(names):
        raise measure.MeasureError(f"{path}: {len(words)} values for {len(names)} names")
    try:
        return dict(zip(names, (float(word) for word in words)))
    except ValueError as failure:
        raise measure.MeasureError(f"{path}: {failure}")


def pump(header, netlist, folder, vtune, vdd):
    """Up and down currents into vtune, and the pump's capacitance on its output.

    The pump runs from the bias block at code 00, as in the loop. Both pairs
    steer to out together, then up alone, each for 3 ns from the idle
    operating point; the down current is up less their sum. Holding dn alone
    at DC would let the dump node run away and trim the sink wrongly.
    """
    folder = Path(folder)
    (folder / "pump.txt").unlink(missing_ok=True)
    high = f"{vdd}"
    both = f"pwl(0 0 10n 0 10.05n {high} 13n {high} 13.05n 0)"
    both_b = f"pwl(0 {high} 10n {high} 10.05n 0 13n 0 13.05n {high})"
    alone = f"pwl(0 0 10n 0 10.05n {high} 13n {high} 13.05n 0 30n 0 30.05n {high} 33n {high} 33.05n 0)"
    alone_b = f"pwl(0 {high} 10n {high} 10.05n 0 13n 0 13.05n {high} 30n {high} 30.05n 0 33n 0 33.05n {high})"
    deck = f"""* pump currents at vtune {vtune:.4f} V
.include {header}
.include {netlist}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias vdd 0 en iref_cp iref_vco vmid bias
Xcp vdd 0 en iref_cp 0 0 up upb dn dnb out cp
Vout out 0 dc {vtune} ac 1
Vup up 0 {alone}
Vupb upb 0 {alone_b}
Vdn dn 0 {both}
Vdnb dnb 0 {both_b}

.options method=trap
.control
set num_threads=1
ac lin 1 10e6 10e6
let cout = imag(i(Vout)) / (2 * 3.14159265 * 10e6)
let ca = abs(cout)
set ca = "$&ca"
tran 5p 36n 0 20p
meas tran net avg i(Vout) from=12n to=13n
meas tran iup avg i(Vout) from=32n to=33n
echo "$&iup $&net $ca" > pump.txt
.endc
.end
"""
    run(deck, folder, "pump")
    values = _values(folder / "pump.txt", ["up", "net", "c_out"])
    values["dn"] = values["up"] - values.pop("net")
    for key in ("up", "dn"):
        if not 50e-6 < values[key] < 1e-3:
            raise measure.MeasureError(f"pump {key} current {values[key]:g} A is not a pump's")
    return values


def reset_pulse(header, netlist, folder, vdd):
    """Width of the up and dn pulses with ref and fb aligned."""
    folder = Path(folder)
    edge = "60p 60p 3.94n 8n"
    deck = f"""* PFD reset pulse
.include {header}
.include {netlist}

Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} 2n {edge})
Vfb fb 0 pulse(0 {vdd} 2n {edge})
Xpfd vdd 0 ref fb up upb dn dnb inwin 0 pfd
Cup up 0 10f
Cupb upb 0 10f
Cdn dn 0 10f
Cdnb dnb 0 10f
Cinwin inwin 0 50f

.options method=trap
.control
set num_threads=1
tran 1p 26n 0 2p
wrdata pfd.dat v(up) v(dn)
.endc
.end
"""
    run(deck, folder, "pfd")
    data = read_wrdata(folder / "pfd.dat", ["up", "dn"])
    widths = []
    for name in ("up", "dn"):
        rises = measure.crossings(data["time"], data[name], vdd / 2, "rise")
        falls = measure.crossings(data["time"], data[name], vdd / 2, "fall")
        rises = rises[rises > 9e-9]
        falls = falls[falls > rises[0]] if rises.size else falls
        if rises.size < 2 or falls.size < 2:
            raise measure.MeasureError(f"PFD {name} gave no reset pulses")
        widths.append(float(np.mean(falls[:2] - rises[:2])))
    return float(np.mean(widths))


def bias_vmid(header, netlist, folder, vdd):
    """vmid of the bias block, the voltage at which the search holds vtune."""
    folder = Path(folder)
    (folder / "vmid.txt").unlink(missing_ok=True)
    deck = f"""* vmid of the bias block
.include {header}
.include {netlist}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias vdd 0 en iref_cp iref_vco vmid bias
Vcp iref_cp 0 0.7
Vvco iref_vco 0 0.7

.control
set num_threads=1
op
let vmid = v(vmid)
echo "$&vmid" > vmid.txt
.endc
.end
"""
    run(deck, folder, "vmid")
    vmid = _values(folder / "vmid.txt", ["vmid"])["vmid"]
    if not 0.3 * vdd < vmid < 0.6 * vdd:
        raise measure.MeasureError(f"vmid of {vmid:.4f} V is not the bias block's")
    return vmid


def vtune_capacitance(header, netlist, folder, vtune, vdd):
    """Capacitance the oscillator puts on vtune, at its operating point."""
    folder = Path(folder)
    deck = f"""* vtune capacitance
.include {header}
.include {netlist}
.include {ROOT}/spice/vco.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias vdd 0 en iref_cp iref_vco vmid bias
Xvco vdd 0 en iref_vco vtune 0 0 0 0 tankp tankn 0 vco
Lcoil tankp tankn 2n
Vtune vtune 0 dc {vtune} ac 1

.control
set num_threads=1
ac lin 1 10e6 10e6
let c = abs(imag(i(Vtune)) / (2 * 3.14159265 * 10e6))
echo "$&c" > vtune.txt
.endc
.end
"""
    run(deck, folder, "vtune")
    return _values(folder / "vtune.txt", ["c"])["c"]


def read_raw(path):
    """Vector names and values (points by vectors) of an ascii raw file."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:")
        names = [lines[start + 1 + k].split()[1] for k in range(count)]
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError) as failure:
        raise measure.MeasureError(f"{path}: not an ascii raw file ({failure})")
    body = " ".join(lines[values_at + 1:]).split()
    if len(body) < count + 1 or len(body) % (count + 1):
        raise measure.MeasureError(f"{path}: {len(body)} values do not fill points of {count}")
    table = np.array([float(value.split(",")[0]) for value in body]).reshape(-1, count + 1)
    return names, table[:, 1:]


def _last_point(path):
    """Every vector's value at the last point of an ascii raw file."""
    names, table = read_raw(path)
    return dict(zip(names, table[-1]))


def divider_state(header, netlist, folder, vdd, frequency=F_TARGET, run_time=12e-9):
    """Node voltages of the running divider, 1 ns after an fdiv falling edge.

    The divider has no DC solution (its modulus loop rings with the clock
    held), so the loop deck takes its state from this run instead of an
    operating point. Names are relative to the divider instance. The state is
    taken with fdiv low, as the loop deck's operating point has it (the
    divider is stubbed there), because a start with fdiv half-way up gave the
    detector an fdiv edge at once and an 8 ns dn pulse before the first
    reference edge.
    """
    folder = Path(folder)
    raw = folder / "divider_state.raw"
    raw.unlink(missing_ok=True)
    deck = f"""* divider state for the loop deck
.include {header}
.include {netlist}
.include {ROOT}/spice/divider.spice

Vdd vdd 0 {vdd}
Vs1 s1 0 {vdd}
Vs0 s0 0 0
Vclk clk 0 pulse(0 {vdd} 0 30p 30p {0.5 / frequency - 30e-12:.4e} {1 / frequency:.4e})
Xdiv vdd 0 clk s1 s0 fdiv divider
Cfdiv fdiv 0 20f

.options method=trap gminsteps=0 srcsteps=0 noopiter
.control
set num_threads=1
set filetype=ascii
tran 2p {run_time:.4e} 0 4p
meas tran tlast when v(fdiv)={vdd / 2} fall=last
let stop = tlast + 1n
tran 2p $&stop 0 4p
write {raw.name} all
.endc
.end
"""
    run(deck, folder, "divider_state")
    state = _last_point(raw)
    return {name[2:-1]: value for name, value in state.items()
            if name.startswith("v(") and name[2:-1].startswith("xdiv.")}
