"""Reference stimulus and lock judgement of the loop runs."""

import numpy as np

from . import measure
from .settings import FREF

STEP_TIME = 100e-9
STEP_SIZE = 100e-12
ALIGN_TIME = 16e-9
PRE_STEP_FROM = 40e-9
LOCK_CYCLES = 32
LOCK_TOLERANCE = 20e-12
PERIOD_TOLERANCE = 100e-6
EDGE = 100e-12


def reference_pwl(vdd, first_edge, stop, step_time=STEP_TIME, step=STEP_SIZE):
    """PWL points of a 125 MHz square at the pin, rising at first_edge + k T.

    Edges at or after step_time are delayed by step. Edges that would start
    before time 0 are dropped, and the clock starts at the level they leave.
    """
    period = 1.0 / FREF
    rise = first_edge - period * np.ceil(first_edge / period)
    edges = []
    while rise < stop:
        edges += [(rise, True), (rise + period / 2, False)]
        rise += period
    points = []
    for at, rising in edges:
        if at >= step_time:
            at += step
        begin = at - EDGE / 2
        if begin <= 0 or at >= stop:
            continue
        before, after = (0.0, vdd) if rising else (vdd, 0.0)
        points += [(begin, before), (at + EDGE / 2, after)]
    if not points:
        raise measure.MeasureError("no reference edge inside the run")
    return [(0.0, points[0][1])] + points


def ideal_rises(pwl):
    """Mid times of the rising edges of a PWL made by reference_pwl."""
    return np.array([(a[0] + b[0]) / 2 for a, b in zip(pwl[1::2], pwl[2::2]) if b[1] > a[1]])


def judge(ref_edges, fb_edges, step_time=STEP_TIME, stop=None):
    """Lock verdict and phase errors from the edges of one run.

    Returns the phase errors, the pre-step mean, locked (0 or 1) and the
    divider period error over the last LOCK_CYCLES cycles.
    """
    errors = measure.phase_errors(ref_edges, fb_edges)
    pre = (ref_edges >= PRE_STEP_FROM) & (ref_edges < step_time)
    if np.count_nonzero(pre) < 3:
        raise measure.MeasureError("fewer than three reference cycles before the step")
    mean = float(np.mean(errors[pre]))
    after = ref_edges >= step_time
    if np.count_nonzero(after) < LOCK_CYCLES + 1:
        raise measure.MeasureError("fewer than 33 reference cycles after the step")
    last = errors[-LOCK_CYCLES:] - mean
    fb_last = fb_edges[-(LOCK_CYCLES + 1):]
    period = float(np.mean(np.diff(fb_last)))
    period_error = abs(period * FREF - 1.0)
    locked = int(np.all(np.abs(last) <= LOCK_TOLERANCE) and period_error <= PERIOD_TOLERANCE)
    return errors, mean, locked, period_error


def mean_power(time_axis, supply, vdd, start, stop):
    window = (time_axis >= start) & (time_axis <= stop)
    if np.count_nonzero(window) < 10:
        raise measure.MeasureError("too few samples for the supply power")
    energy = np.trapezoid(supply[window], time_axis[window]) * vdd
    return energy / (time_axis[window][-1] - time_axis[window][0])


def step_sequence(ref_edges, errors, step_time=STEP_TIME):
    """Phase errors from the step on, less the mean of the cycles before it."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    pre = (ref_edges >= PRE_STEP_FROM) & (ref_edges < step_time)
    if np.count_nonzero(pre) < 3:
        raise measure.MeasureError("fewer than three reference cycles before the step")
    return errors[ref_edges >= step_time] - float(np.mean(errors[pre]))


def model_error(transistor, model, step=STEP_SIZE):
    """Largest difference of two step sequences, as a share of the step.

    Both sequences start at the first stepped reference edge. The shorter one
    sets the length, which must hold at least LOCK_CYCLES cycles.
    """
    length = min(len(transistor), len(model))
    if length < LOCK_CYCLES:
        raise measure.MeasureError(f"only {length} cycles to compare after the step")
    difference = np.asarray(transistor[:length]) - np.asarray(model[:length])
    return float(np.max(np.abs(difference)) / step)
