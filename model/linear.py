"""Linear phase-domain model of the FUKAL loop, from the same params as the transient model."""

from pathlib import Path

import numpy as np

from fukal.ngspice import read_wrdata, run

from .loop_model import EDGE, FLOP_DELAY, LOOP_FILTER, ModelError, check

# lf as drawn, with the 50 fF wire estimates on cp_out and vtune
FILTER = {"r1": 12.87e3, "c1": 80e-12, "c2": 0.65e-12, "r3": 2.33e3, "c3": 1.81e-12}


LOOP_KEYS = ("fref", "n", "icp", "kvco", "delay")


def constants(params):
    """Checked params, or loop values already made by prepare or loop."""
    if isinstance(params, dict) and "kvco" in params:
        return check_loop(params)
    return prepare(params)


def check_loop(values):
    """Raise on loop values that lack a key, a number or a filter."""
    missing = [key for key in LOOP_KEYS if key not in values]
    if missing:
        raise ModelError(f"loop values lack {', '.join(missing)}")
    for key in LOOP_KEYS:
        number = values[key]
        if not isinstance(number, (int, float, np.floating, np.integer)) or not np.isfinite(number):
            raise ModelError(f"{key} is not a finite number: {number!r}")
        if number < 0 or (number == 0 and key != "delay"):
            raise ModelError(f"{key} must be positive: {number!r}")
    if "response" not in values and any(key not in values for key in FILTER):
        raise ModelError("loop values need a measured response or r1, c1, c2, r3 and c3")
    return values


def loop(fref, n, icp, kvco, delay, response):
    """Loop values from block figures and a filter response made by filter_response."""
    return check_loop({"fref": fref, "n": n, "icp": icp, "kvco": kvco, "delay": delay,
                       "response": response})


def filter_response(frequency, impedance):
    """Measured transimpedance for the loop, checked and ready to interpolate.

    Magnitude and phase are interpolated on log frequency, so the grid must be
    dense beside the filter's corners (a hundred points a decade is plenty).
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 20 or frequency.shape != impedance.shape:
        raise ModelError("a filter response needs 20 or more points with one impedance each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise ModelError("the filter response holds a NaN or an infinity")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ModelError("the filter response's frequencies must rise from above zero")
    if np.any(np.abs(impedance) == 0):
        raise ModelError("the filter response has a zero impedance")
    return {"log_f": np.log(frequency), "log_z": np.log(np.abs(impedance)),
            "phase": np.unwrap(np.angle(impedance))}


def _measured(response, s):
    log_f = np.log(np.abs(np.asarray(s)) / (2 * np.pi))
    if np.min(log_f) < response["log_f"][0] - 1e-9 or np.max(log_f) > response["log_f"][-1] + 1e-9:
        raise ModelError("the loop is evaluated outside the measured filter response")
    magnitude = np.exp(np.interp(log_f, response["log_f"], response["log_z"]))
    return magnitude * np.exp(1j * np.interp(log_f, response["log_f"], response["phase"]))


def prepare(params):
    """Loop constants: pump current, oscillator gain, filter and loop delay."""
    values = check(params)
    filter_values = dict(FILTER)
    filter_values.update(params.get("filter") or {})
    if set(filter_values) != set(FILTER) or min(filter_values.values()) <= 0:
        raise ModelError(f"filter needs positive {', '.join(FILTER)}")
    c0, c1, c2, c3 = values["coeffs"]
    offset = values["vtune0"] - values["vmid"]
    values["kvco"] = c1 + 2 * c2 * offset + 3 * c3 * offset ** 2
    if values["kvco"] <= 0:
        raise ModelError("the oscillator gain at vtune0 is not positive")
    values["icp"] = 0.5 * (values["icp_up"] + values["icp_dn"])
    values["f0"] = values["n"] * values["fref"]
    values["r1"] = filter_values["r1"]
    values["c1"] = filter_values["c1"]
    values["c2"] = filter_values["c2"] + values["c_cp_out"]
    values["r3"] = filter_values["r3"]
    values["c3"] = filter_values["c3"] + values["c_vtune"]

    # The charge of a cycle lands one detector flop and half a pump edge after
    # the feedback edge, which itself trails the oscillator by the divider delay.
    values["delay"] = values["div_delay_s"] + FLOP_DELAY + 0.5 * EDGE
    return values


def impedance(values, s):
    """Transimpedance from pump current into cp_out to vtune."""
    if "response" in values:
        return _measured(values["response"], s)
    zero_branch = values["r1"] + 1.0 / (s * values["c1"])
    pole_branch = values["r3"] + 1.0 / (s * values["c3"])
    at_pump = 1.0 / (s * values["c2"] + 1.0 / zero_branch + 1.0 / pole_branch)
    return at_pump / (1.0 + s * values["r3"] * values["c3"])


def open_loop(params, frequency):
    """Loop gain at frequency (Hz): Icp Z(s) Kvco exp(-s Td) / (N s)."""
    values = constants(params)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return (values["icp"] * impedance(values, s) * values["kvco"] * np.exp(-s * values["delay"])
            / (values["n"] * s))


def closed_loop(params, frequency):
    """Output phase over N times reference phase."""
    gain = open_loop(params, frequency)
    return gain / (1.0 + gain)


def _grid(values):
    return np.logspace(3, np.log10(values["fref"]), 4000)


def bandwidth(params):
    """Closed-loop -3 dB frequency in Hz."""
    values = constants(params)
    grid = _grid(values)
    level = np.abs(closed_loop(values, grid)) ** 2 - 0.5
    below = np.nonzero(level < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("no -3 dB point below the reference frequency")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = np.sqrt(low * high)
        if abs(closed_loop(values, middle)) ** 2 > 0.5:
            low = middle
        else:
            high = middle
    return float(np.sqrt(low * high))


def peaking_db(params):
    """Largest closed-loop gain above unity, in dB."""
    values = constants(params)
    grid = _grid(values)
    magnitude = np.abs(closed_loop(values, grid))
    index = int(np.argmax(magnitude))
    fine = np.linspace(grid[max(index - 1, 0)], grid[min(index + 1, grid.size - 1)], 2001)
    peak = max(float(np.max(np.abs(closed_loop(values, fine)))), 1.0)
    return 20 * np.log10(peak)


def crossover(params):
    """Open-loop unity-gain frequency in Hz."""
    values = constants(params)
    grid = _grid(values)
    index = np.nonzero(np.abs(open_loop(values, grid)) < 1)[0][0]
    low, high = grid[index - 1], grid[index]
    for _ in range(60):
        middle = np.sqrt(low * high)
        if abs(open_loop(values, middle)) > 1:
            low = middle
        else:
            high = middle
    return float(np.sqrt(low * high))


def phase_margin(params):
    """Phase margin in degrees at the crossover."""
    values = constants(params)
    return 180.0 + float(np.degrees(np.angle(open_loop(values, crossover(values)))))


def _state_matrix(values):
    """Filter and feedback edge time: v(C1), v(cp_out), v(vtune), feedback delay."""
    r1, c1, c2, r3, c3 = (values[key] for key in ("r1", "c1", "c2", "r3", "c3"))
    gain = values["kvco"] / values["f0"]
    return np.array([
        [-1 / (r1 * c1), 1 / (r1 * c1), 0.0, 0.0],
        [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2), 0.0],
        [0.0, 1 / (r3 * c3), -1 / (r3 * c3), 0.0],
        [0.0, 0.0, -gain, 0.0],
    ])


def _expm(matrix):
    """Matrix exponential by scaling, Taylor series and squaring."""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(np.ceil(np.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(matrix.shape[0])
    term = np.eye(matrix.shape[0])
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def step_response(params, cycles, step=100e-12):
    """Phase error (feedback minus reference) at each reference edge after a step.

    The reference edges move late by step from edge 0 on. The pump charge of a
    cycle is taken as an impulse, which holds while the pulses stay short beside
    the reference period, so the response is exact at the edges for the linear loop.
    """
    values = constants(params)
    if cycles < 1:
        raise ModelError("cycles must be at least 1")
    period = 1.0 / values["fref"]
    delay = min(values["delay"], period)
    matrix = _state_matrix(values)
    before = _expm(matrix * delay)
    after = _expm(matrix * (period - delay))
    state = np.zeros(4)
    errors = np.empty(cycles)
    for k in range(cycles):
        errors[k] = state[3] - step
        state = before @ state
        state[1] += values["icp"] * errors[k] / values["c2"]
        state = after @ state
    return errors


def measure_filter(header, folder, netlist=None, vtune=0.8, vmid=0.8):
    """R1, C1, C2, R3 and C3 of the lf subcircuit at a corner, fitted to an AC run.

    C2 and C3 come out with the wire loads that the subcircuit holds. The fit
    takes R3 C3 from vtune over cp_out, then for each trial R1 C1 solves the
    drive current for the three capacitors by least squares and keeps the best.
    """
    folder = Path(folder)
    netlist = Path(netlist) if netlist else LOOP_FILTER
    deck = f"""* lf at the corner, 1 A into cp_out
.include {Path(header).resolve()}
.include {netlist.resolve()}
Vmid vmid 0 {vmid}
Vpreset preset 0 0
Vbias bias 0 {vtune}
Rbias bias cp_out 1e12
Xlf 0 cp_out vtune vmid preset lf
Idrive 0 cp_out dc 0 ac 1
.control
set num_threads=1
ac dec 20 10k 1g
wrdata filter.txt real(v(cp_out)) imag(v(cp_out)) real(v(vtune)) imag(v(vtune))
.endc
.end
"""
    (folder / "filter.txt").unlink(missing_ok=True)
    run(deck, folder, "filter")
    data = read_wrdata(folder / "filter.txt", ["cp_re", "cp_im", "tune_re", "tune_im"])
    omega = 2 * np.pi * data["time"]
    at_pump = data["cp_re"] + 1j * data["cp_im"]
    at_tune = data["tune_re"] + 1j * data["tune_im"]
    tau3 = float(np.median(np.imag(at_pump / at_tune)[omega > 2 * np.pi * 1e6] /
                           omega[omega > 2 * np.pi * 1e6]))

    def solve(tau1):
        columns = np.column_stack([1j * omega * at_pump,
                                   1j * omega * at_pump / (1 + 1j * omega * tau1),
                                   1j * omega * at_tune])
        matrix = np.vstack([columns.real, columns.imag])
        target = np.concatenate([np.ones(omega.size), np.zeros(omega.size)])
        caps, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        return caps, float(np.sum((matrix @ caps - target) ** 2))

    low, high = -9.0, -4.0
    ratio = 0.5 * (np.sqrt(5) - 1)
    for _ in range(80):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if solve(10 ** left)[1] < solve(10 ** right)[1]:
            high = right
        else:
            low = left
    tau1 = 10 ** (0.5 * (low + high))
    (c2, c1, c3), residual = solve(tau1)
    if min(c1, c2, c3, tau3) <= 0 or residual > 1e-6 * omega.size:
        raise ModelError(f"the lf does not fit a third-order filter (residual {residual:g})")
    return {"r1": tau1 / c1, "c1": c1, "c2": c2, "r3": tau3 / c3, "c3": c3}


def farthest(values, centre):
    """The value farthest from centre, the first of equals."""
    values = [float(value) for value in values]
    if not values or not np.all(np.isfinite(values)):
        raise ModelError("no finite values to pick from")
    return max(values, key=lambda value: abs(value - centre))
