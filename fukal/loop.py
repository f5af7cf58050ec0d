"""Reference stimulus, start placement and lock judgement of the loop runs."""

import numpy as np

from . import measure
from .settings import FREF

# The filter is held for the first 30 ns of the transistor run (see
# loop_deck.RELEASE_TIME). The step comes after five judged cycles that start
# two cycles after the release. The model run of the same step comes first and
# lasts MODEL_STOP, and the transistor run ends STOP_MARGIN after the last
# cycle that the model's settling sets for judgement (see settle_cycle).
STEP_TIME = 88e-9
STEP_SIZE = 100e-12
ALIGN_TIME = 16e-9
PRE_STEP_FROM = 46e-9
PRE_STEP_SPREAD = 2e-12
LOCK_CYCLES = 32
LOCK_TOLERANCE = 20e-12
PERIOD_TOLERANCE = 100e-6
MODEL_STOP = 2.0e-6
# Half a period lets the slip count see the whole period about the last
# judged edge, and 1 ns covers the reference buffer's delay to the pfd.
STOP_MARGIN = 5e-9
# A transistor run over this would not finish inside the bench's time-out.
LONGEST_RUN = 0.9e-6
# The run is never shorter than the fixed run that the verdict judged before
# the model set its length. At its first settled cycles the model sits just
# inside the band, where a transistor loop that lags it by a few picoseconds
# would read unlocked although it follows the model (tt, 100 ps step).
SHORTEST_RUN = 0.494e-6
EDGE = 100e-12


class StartError(measure.MeasureError):
    """The run did not start in lock, so its figures mean nothing."""


def reference_pwl(vdd, first_edge, stop, step_time=STEP_TIME, step=STEP_SIZE):
    """PWL points of a 125 MHz square at the pin, rising at first_edge + k T.

    Edges at or after step_time are delayed by step. Edges that would start
    before time 0 are dropped, and the clock always starts low: a falling edge
    before the first rise is dropped too, because the pfd's reference flop at
    the operating point would otherwise start set by a high reference.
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
    if points and points[0][1] > 0:
        points = points[2:]
    if not points:
        raise measure.MeasureError("no reference edge inside the run")
    return [(0.0, 0.0)] + points


def ideal_rises(pwl):
    """Mid times of the rising edges of a PWL made by reference_pwl."""
    return np.array([(a[0] + b[0]) / 2 for a, b in zip(pwl[1::2], pwl[2::2]) if b[1] > a[1]])


def reference_start(fb_edges, buffer_delay, offset, after):
    """Pin edge that puts the first reference edge at the pfd offset before fdiv.

    The phase error is fdiv less ref at the pfd inputs, so for a start at the
    static offset the reference must reach the pfd offset seconds before the
    first fdiv edge after the given time, and leave the pin buffer_delay earlier.
    """
    fb_edges = np.asarray(fb_edges, dtype=float)
    later = fb_edges[fb_edges > after]
    if later.size == 0:
        raise measure.MeasureError(f"the divider gave no edge after {after * 1e9:.1f} ns")
    if not (np.isfinite(buffer_delay) and np.isfinite(offset)):
        raise measure.MeasureError("buffer delay and offset must be finite")
    if not 0 < buffer_delay < 2e-9:
        raise measure.MeasureError(f"reference buffer delay {buffer_delay * 1e12:.1f} ps is not a buffer's")
    if abs(offset) >= 0.5 / FREF:
        raise measure.MeasureError(f"static offset {offset * 1e12:.1f} ps is over half a period")
    return float(later[0]) - offset - buffer_delay


def step_boundary(pin_rises, step_time=STEP_TIME):
    """Time half a period before the first stepped reference edge.

    The edges reach the pfd up to a buffer delay after they leave the pin, so
    an edge that leaves just before step_time can reach the pfd after it.
    Splitting the detector's edges at this boundary keeps every edge on the
    side of the step that the stimulus put it.
    """
    rises = np.asarray(pin_rises, dtype=float)
    stepped = rises[rises >= step_time]
    if stepped.size == 0:
        raise measure.MeasureError("no reference edge after the step")
    return float(stepped[0]) - 0.5 / FREF


def cycle_errors(ref_edges, fb_edges):
    """Phase error of each reference edge and whether the divider slipped a cycle.

    The error is the nearest fdiv edge less the reference edge. A cycle is
    slipped when the reference period about a judged edge (from PRE_STEP_FROM
    on) holds no fdiv edge or two.
    """
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if ref.size < 2 or fb.size < 1:
        raise measure.MeasureError("too few edges for a phase error")
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(fb))):
        raise measure.MeasureError("an edge time is not finite")
    half = 0.5 * float(np.median(np.diff(ref)))
    errors = np.array([fb[np.argmin(np.abs(fb - edge))] - edge for edge in ref])
    judged = ref >= PRE_STEP_FROM
    counts = [np.count_nonzero((fb >= edge - half) & (fb < edge + half)) for edge in ref[judged]]
    slipped = any(count != 1 for count in counts)
    return errors, slipped


def pre_step(ref_edges, errors, step_time=STEP_TIME, spread_limit=PRE_STEP_SPREAD):
    """Mean and spread of the phase error over the judged cycles before the step.

    A spread over spread_limit means the run did not start in lock, which is
    a fault of the bench and not a verdict on the loop, so it raises StartError.
    """
    ref = np.asarray(ref_edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if ref.shape != errors.shape:
        raise measure.MeasureError("one phase error is needed for each reference edge")
    if not np.all(np.isfinite(errors)):
        raise measure.MeasureError("a phase error is not finite")
    judged = (ref >= PRE_STEP_FROM) & (ref < step_time)
    if np.count_nonzero(judged) < 3:
        raise measure.MeasureError("fewer than three reference cycles before the step")
    mean = float(np.mean(errors[judged]))
    spread = float(np.ptp(errors[judged]))
    if spread > spread_limit:
        values = ", ".join(f"{value * 1e12:.2f}" for value in errors[judged])
        raise StartError(f"the phase error before the step spreads {spread * 1e12:.2f} ps "
                         f"(over {spread_limit * 1e12:.0f} ps: {values} ps), so the run did not start in lock")
    return mean, spread


def period_error(sequence, end):
    """Mean divider period less the reference period over LOCK_CYCLES periods, as a share of the latter.

    The periods are those that end at cycle end of a step sequence, so the
    figure is the slope of the phase error there, signed (positive when fdiv
    is slow).
    """
    sequence = np.asarray(sequence, dtype=float)
    if not LOCK_CYCLES <= end < sequence.size:
        raise measure.MeasureError(f"no {LOCK_CYCLES} periods end at cycle {end} of {sequence.size}")
    return float((sequence[end] - sequence[end - LOCK_CYCLES]) * FREF / LOCK_CYCLES)


def settle_cycle(model_sequence, tolerance=LOCK_TOLERANCE):
    """First cycle after the step from which the model stays within tolerance for LOCK_CYCLES cycles.

    Cycle 0 is the first stepped edge. The search starts at cycle 1, so that
    the period window over the judged cycles has its first edge after the step.
    """
    sequence = np.asarray(model_sequence, dtype=float)
    if not np.all(np.isfinite(sequence)):
        raise measure.MeasureError("a model phase error after the step is not finite")
    inside = np.abs(sequence) <= tolerance
    for first in range(1, sequence.size - LOCK_CYCLES + 1):
        if np.all(inside[first:first + LOCK_CYCLES]):
            return first
    raise measure.MeasureError(f"the model did not stay within {tolerance * 1e12:.0f} ps of its pre-step mean "
                               f"for {LOCK_CYCLES} cycles in its {sequence.size} cycles after the step")


def run_stop(pin_rises, first, step_time=STEP_TIME, margin=STOP_MARGIN, longest=LONGEST_RUN,
             shortest=SHORTEST_RUN):
    """End of the transistor run: margin after the pin edge of the model's last settled cycle, or shortest.

    first is the model's first settled cycle after the step, from
    settle_cycle, and pin_rises are the reference's rises at the pin, stepped
    from step_time on.
    """
    rises = np.asarray(pin_rises, dtype=float)
    stepped = rises[rises >= step_time]
    last = first + LOCK_CYCLES - 1
    if first < 1 or last >= stepped.size:
        raise measure.MeasureError(f"the reference has {stepped.size} edges after the step, "
                                   f"not the {last + 1} that judged cycles {first} to {last} need")
    stop = max(float(stepped[last]) + margin, shortest)
    if stop > longest:
        raise measure.MeasureError(f"a transistor run of {stop * 1e6:.3f} us, to judge cycles {first} to {last} "
                                   f"after the step, is over the longest of {longest * 1e6:.2f} us")
    return stop


def judge(ref_edges, fb_edges, model_ref_edges, model_errors, boundary=STEP_TIME, model_boundary=STEP_TIME):
    """Lock verdict of a transistor run against the model run through the same step.

    The judged cycles are the last LOCK_CYCLES of the transistor run, and the
    model must have settled (settle_cycle) by the first of them. locked is 1 when no cycle
    slipped, and over the judged cycles the phase error is within
    LOCK_TOLERANCE of the pre-step mean and of the model's (each less its own
    pre-step mean), and the divider's period error over the last LOCK_CYCLES
    periods is within PERIOD_TOLERANCE of the model's over the same cycles.
    The model's period error is the linear loop's own settling tail, which is
    not a lost lock. Cycles are matched by their count after the step,
    because the two runs place their references apart.
    """
    ref = np.asarray(ref_edges, dtype=float)
    model_ref = np.asarray(model_ref_edges, dtype=float)
    model_errors = np.asarray(model_errors, dtype=float)
    if model_ref.shape != model_errors.shape:
        raise measure.MeasureError("the model needs one phase error for each reference edge")
    if not (np.all(np.isfinite(model_ref)) and np.all(np.isfinite(model_errors))):
        raise measure.MeasureError("a model edge or phase error is not finite")

    errors, slipped = cycle_errors(ref, fb_edges)
    mean, spread = pre_step(ref, errors, boundary)
    model_mean, model_spread = pre_step(model_ref, model_errors, model_boundary)
    transistor = step_sequence(ref, errors, boundary)
    model = step_sequence(model_ref, model_errors, model_boundary)
    settled = settle_cycle(model)
    end = transistor.size
    first = end - LOCK_CYCLES
    if first < settled:
        raise measure.MeasureError(f"only {end} reference cycles after the step, fewer than the "
                                   f"{settled + LOCK_CYCLES} that the model's settling at cycle {settled} needs")
    if model.size < end:
        raise measure.MeasureError(f"only {model.size} model cycles after the step, fewer than the "
                                   f"transistor run's {end}")

    transistor_period = period_error(transistor, end - 1)
    model_period = period_error(model, end - 1)
    residual = transistor_period - model_period
    largest = float(np.max(np.abs(transistor[first:end])))
    apart = float(np.max(np.abs(transistor[first:end] - model[first:end])))
    locked = int(not slipped and largest <= LOCK_TOLERANCE and apart <= LOCK_TOLERANCE
                 and abs(residual) <= PERIOD_TOLERANCE)
    return {"errors": errors, "mean": mean, "spread": spread, "model_mean": model_mean,
            "model_spread": model_spread, "transistor": transistor, "model": model, "locked": locked,
            "settled": settled, "first": first, "judged": end - first, "largest": largest, "apart": apart,
            "period_error": transistor_period, "model_period_error": model_period,
            "residual": residual, "slipped": slipped}


def mean_power(time_axis, supply, vdd, start, stop):
    window = (time_axis >= start) & (time_axis <= stop)
    if np.count_nonzero(window) < 10:
        raise measure.MeasureError("too few samples for the supply power")
    energy = np.trapezoid(supply[window], time_axis[window]) * vdd
    return energy / (time_axis[window][-1] - time_axis[window][0])


def step_sequence(ref_edges, errors, step_time=STEP_TIME):
    """Phase errors from the step on, less the mean of the judged cycles before it."""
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
