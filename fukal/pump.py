"""Measurements of the pump bench: tuning gain, vtune ripple and the reference spur."""

import math

import numpy as np

from .measure import MeasureError


def fref_amplitude(time, value, start, period, points=2048):
    """Amplitude of the fundamental of value over one period from start.

    The straight line between the period's end values is taken out first, so
    that a slow drift of vtune (a small net charge per cycle) is not read as
    ripple.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 4:
        raise MeasureError("ripple needs equal 1-D time and value arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("ripple waveform holds a NaN or an infinity")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    if period <= 0 or start < time[0] or start + period > time[-1]:
        raise MeasureError(f"one period from {start:g} s does not lie inside the waveform")
    grid = start + period * np.arange(points) / points
    sampled = np.interp(grid, time, value)
    end = float(np.interp(start + period, time, value))
    sampled = sampled - (sampled[0] + (end - sampled[0]) * np.arange(points) / points)
    phase = np.exp(-2j * np.pi * np.arange(points) / points)
    return float(2 * abs(np.mean(sampled * phase)))


def spur_dbc(kvco, amplitude, fref):
    """Reference spur of narrowband FM by a vtune ripple of the given fundamental amplitude."""
    if not (kvco > 0 and amplitude > 0 and fref > 0):
        raise MeasureError(f"spur needs a positive gain, ripple and reference: {kvco}, {amplitude}, {fref}")
    return 20 * math.log10(kvco * amplitude / (2 * fref))


def _last_cycles(time, value, frequency, cycles):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 4:
        raise MeasureError("a cycle measurement needs equal 1-D time and value arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a NaN or an infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    if not (frequency > 0 and cycles >= 1):
        raise MeasureError(f"no cycles at {frequency} Hz over {cycles} cycles")
    start = time[-1] - cycles / frequency
    if start < time[0]:
        raise MeasureError(f"{cycles} cycles at {frequency:g} Hz do not fit the waveform")
    points = int(round(256 * cycles))
    grid = start + (cycles / frequency) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def fundamental(time, value, frequency, cycles):
    """Complex amplitude of the fundamental over the last whole cycles of a waveform.

    value is taken as the real part of a exp(j 2 pi f t), with t the
    waveform's own time, so two waveforms of one run keep their relative phase.
    """
    grid, sampled = _last_cycles(time, value, frequency, cycles)
    return complex(2 * np.mean(sampled * np.exp(-2j * np.pi * frequency * grid)))


def cycle_mean(time, value, frequency, cycles):
    """Mean of a waveform over its last whole cycles."""
    return float(np.mean(_last_cycles(time, value, frequency, cycles)[1]))


def differential_capacitance(time, vp, vn, into_p, into_n, frequency, cycles):
    """Large-signal capacitance that a cell puts across the tank, from its drive current.

    The tank sees the cell through the fundamental of its differential
    current, (into_p - into_n) / 2, against the differential voltage vp - vn.
    Their ratio is the cell's admittance Y = G + j 2 pi f C, so a capacitance
    from each side to ground counts half.
    """
    voltage = fundamental(time, np.asarray(vp) - np.asarray(vn), frequency, cycles)
    current = fundamental(time, (np.asarray(into_p) - np.asarray(into_n)) / 2, frequency, cycles)
    if abs(voltage) < 1e-3:
        raise MeasureError(f"drive of {abs(voltage):.2g} V is too small to read a capacitance")
    admittance = current / voltage
    capacitance = admittance.imag / (2 * np.pi * frequency)
    if not capacitance > 0:
        raise MeasureError(f"the cell reads {capacitance:g} F, not a capacitance")
    return float(capacitance)


def capacitance_slope(points, capacitance, at, step):
    """dC/dvtune at each vtune of at, by central difference over at +- step."""
    table = dict(zip((round(float(point), 6) for point in points), capacitance))
    if len(table) != len(capacitance):
        raise MeasureError("capacitance points repeat a vtune value or miss a capacitance")
    slopes = []
    for vtune in np.atleast_1d(at):
        low, high = round(float(vtune) - step, 6), round(float(vtune) + step, 6)
        if low not in table or high not in table:
            raise MeasureError(f"no capacitance at {low} V and {high} V around {vtune} V")
        slopes.append(float((table[high] - table[low]) / (high - low)))
    return slopes


def coil_susceptance(frequencies, susceptances, target):
    """The coil's susceptance B and dB/domega at the target, from three AC points around it."""
    frequencies = np.asarray(frequencies, dtype=float)
    susceptances = np.asarray(susceptances, dtype=float)
    if frequencies.shape != (3,) or susceptances.shape != (3,):
        raise MeasureError("the coil needs exactly three AC points")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(susceptances))):
        raise MeasureError("the coil's AC points hold a NaN or an infinity")
    if not (frequencies[0] < target < frequencies[2]) or abs(frequencies[1] / target - 1) > 1e-6:
        raise MeasureError(f"the coil's AC points do not centre on {target:g} Hz")
    if not np.all(susceptances < 0):
        raise MeasureError("the coil is not inductive at the target")
    omega = 2 * np.pi * frequencies
    return float(susceptances[1]), float((susceptances[2] - susceptances[0]) / (omega[2] - omega[0]))


def varactor_gain(slopes, frequency, susceptance, susceptance_slope):
    """Kvco in Hz/V at the frequency from the varactor's dC/dvtune and the coil.

    The tank oscillates where the coil's susceptance B(w) and the capacitance
    C of the rest of the tank cancel, B(w) + w C = 0, so at a given frequency
    C = -B(w) / w in every band. With vtune moving C,

        dw/dv = -w (dC/dv) / (C + dB/dw)

    so that Kvco = -f (dC/dv) / (C + dB/dw). For a lossless coil
    C + dB/dw = 2 C, which gives the familiar -(f / 2) (dC/dv) / C. The
    inversion-mode varactor loses capacitance as vtune rises, so dC/dv is
    negative and Kvco positive.
    """
    if not (frequency > 0 and susceptance < 0 and susceptance_slope > 0):
        raise MeasureError(f"no inductive coil at {frequency} Hz: B {susceptance}, dB/dw {susceptance_slope}")
    omega = 2 * np.pi * frequency
    tank = -susceptance / omega
    gains = []
    for slope in slopes:
        gain = -frequency * slope / (tank + susceptance_slope)
        if not gain > 0:
            raise MeasureError(f"tuning gain {gain:g} Hz/V is not positive (dC/dv {slope:g} F/V)")
        gains.append(float(gain))
    return gains


def worst_magnitude(values):
    """Value of largest magnitude; fails on an empty or broken list."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"no usable values: {values}")
    return max(values, key=abs)


def balance_deck(header, netlist, vdd, out=0.8, start=-0.05, stop=150e-9):
    """Pump at code 00 from the bias block, switches idle, dump started off out by start volts."""
    return f"""* dump balance, out {out} V
.include {header}
.include {netlist}

Vdd vdd 0 {vdd}
Xbias vdd 0 vdd iref_cp iref_vco vmid bias
Xvcodiode iref_vco iref_vco vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcp vdd 0 vdd iref_cp 0 0 up upb dn dnb out cp
Vout out 0 {out}
Vup up_source 0 0
Vupb upb_source 0 {vdd}
Vdn dn_source 0 0
Vdnb dnb_source 0 {vdd}
Rup up_source up 50
Rupb upb_source upb 50
Rdn dn_source dn 50
Rdnb dnb_source dnb 50

.ic v(xcp.dump)={out + start}
.options method=trap
.control
set num_threads=1
tran 100p {stop:.4e} 0 1n
wrdata balance.txt v(xcp.dump) v(out)
.endc
.end
"""


def dump_error(data, stop):
    """dump less out at the end of a balance run, after checking the run reached its end."""
    time = np.asarray(data["time"], dtype=float)
    if time.size < 2 or time[-1] < 0.99 * stop:
        raise MeasureError("the balance run stopped early")
    error = float(data["dump"][-1] - data["out"][-1])
    if not math.isfinite(error):
        raise MeasureError("the balance run gave no number")
    return error
