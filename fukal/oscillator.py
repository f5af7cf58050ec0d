"""Oscillator runs shared by the osc bench and the loop bench."""

from pathlib import Path

import numpy as np

from . import measure
from .corners import ROOT
from .ngspice import read_wrdata, run
from . import settings

SETTLE = 25e-9
WINDOW = 4e-9
KICK = 0.1


def bits(band):
    if not 0 <= band <= 15:
        raise ValueError(f"band {band} outside 0..15")
    return [(band >> bit) & 1 for bit in (3, 2, 1, 0)]


def deck(header, netlist, band, vtune, name="osc"):
    """Oscillator with its bias, buffers, coil and loads at one band and vtune."""
    levels = " ".join(f"{value}" for value in bits(band))
    b3, b2, b1, b0 = ("{vdd}" if value else "0" for value in bits(band))
    stop = SETTLE + WINDOW
    return f"""* {name}: band {band} ({levels}), vtune {vtune} V
.include {header}
.include {netlist}
.include {ROOT}/spice/vco.spice
.include {ROOT}/benches/coil.spice

Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vmc mc 0 {{vdd}}
Vtune vtune 0 {vtune}
Vb3 b3 0 {b3}
Vb2 b2 0 {b2}
Vb1 b1 0 {b1}
Vb0 b0 0 {b0}

Xbias vdd 0 en iref_cp iref_vco vmid bias
Xvco vdd 0 en iref_vco vtune b3 b2 b1 b0 tankp tankn vco
Xcoil tankp tankn 0 coil
Xvbuf vdd 0 en tankp clk_div vco_buf
Xpre vdd 0 clk_div mc pre_out prescaler
Cpre pre_out 0 26f
Xobuf vdd 0 en tankn clk_out out_buf
Cload clk_out 0 200f

.ic v(tankp)={{vdd/2+{KICK}}} v(tankn)={{vdd/2-{KICK}}}
.options method=trap
.control
set num_threads=1
tran {settings.MAX_STEP} {stop} 0 {settings.MAX_STEP}
linearize v(tankp) v(tankn)
let diff = v(tankp) - v(tankn)
wrdata tank.dat diff
.endc
.end
"""


def state(header, netlist, band, vtune, folder, run_time=150e-9):
    """Node voltages of the running oscillator and its buffers at a tank peak.

    At the peak of the differential swing the coil current is near zero, so a
    start from these voltages with the coil at rest continues the oscillation.
    The run is long beside the bias and coupling nodes' time constants, so
    the loop starts with them settled.
    """
    from .blocks import read_raw
    folder = Path(folder)
    name = f"state_b{band}_v{vtune:.3f}"
    text = deck(header, netlist, band, vtune, name)
    stop = SETTLE + WINDOW
    text = text.replace(f"tran {settings.MAX_STEP} {stop} 0 {settings.MAX_STEP}",
                        f"set filetype=ascii\ntran {settings.MAX_STEP} {run_time} {run_time - 0.4e-9} "
                        f"{settings.MAX_STEP}\nwrite {name}.raw all")
    run(text, folder, name)
    names, table = read_raw(folder / f"{name}.raw")
    if "v(tankp)" not in names or "v(tankn)" not in names:
        raise measure.MeasureError(f"{name}: no tank voltages in the raw file")
    swing = table[:, names.index("v(tankp)")] - table[:, names.index("v(tankn)")]
    peak = int(np.argmax(swing))
    if swing[peak] < 0.2:
        raise measure.MeasureError(f"{name}: tank swings only {swing[peak]:.3f} V")
    return {vector[2:-1]: value for vector, value in zip(names, table[peak])
            if vector.startswith("v(") and "#" not in vector}


def frequency(header, netlist, band, vtune, folder):
    """Frequency of the tank over the window after start-up, in Hz."""
    folder = Path(folder)
    name = f"osc_b{band}_v{vtune:.3f}"
    run(deck(header, netlist, band, vtune, name), folder, name)
    data = read_wrdata(folder / "tank.dat", ["diff"])
    swing = np.max(np.abs(data["diff"][data["time"] >= SETTLE]))
    if swing < 0.2:
        raise measure.MeasureError(f"{name}: tank swings only {swing:.3f} V, not oscillating")
    return measure.frequency(data["time"], data["diff"], 0.0, start=SETTLE)


def overlap(low_edges, high_edges):
    """Smallest overlap of adjacent bands as a share of the narrower span.

    low_edges[k] and high_edges[k] are band k's lowest and highest frequency
    over the tuning window; band k + 1 lies below band k.
    """
    low = np.asarray(low_edges, dtype=float)
    high = np.asarray(high_edges, dtype=float)
    if low.size != high.size or low.size < 2:
        raise measure.MeasureError("overlap needs two or more bands with both edges")
    if np.any(high <= low):
        raise measure.MeasureError("a band's high edge is not above its low edge")
    shares = []
    for k in range(low.size - 1):
        span = min(high[k] - low[k], high[k + 1] - low[k + 1])
        shares.append((high[k + 1] - low[k]) / span)
    return float(min(shares))
