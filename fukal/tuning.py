"""One band's tuning curve, a spline through oscillator runs across the vtune window."""

import numpy as np

from . import measure


class TuningCurve:
    """Not-a-knot cubic spline of frequency against vtune.

    The varactor groups sit at staggered offsets, so Kvco ripples across the
    window (by hand at ss_cold it dips near 0.5 V and peaks near 0.9 V). A
    cubic through four runs misses that ripple and read Kvco at the window's
    ends up to half too low, so every figure that needs Kvco takes the
    spline's slope through runs about 0.1 V apart.
    """

    def __init__(self, points, frequencies):
        try:
            x = np.asarray(points, dtype=float)
            y = np.asarray(frequencies, dtype=float)
        except (TypeError, ValueError) as failure:
            raise measure.MeasureError(f"tuning points are not numbers: {failure}") from None
        if x.ndim != 1 or x.shape != y.shape or x.size < 4:
            raise measure.MeasureError(f"a tuning curve needs four or more runs, not {x.size}")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and np.all(y > 0)):
            raise measure.MeasureError("tuning runs must be finite, with positive frequencies")
        order = np.argsort(x)
        x, y = x[order], y[order]
        if np.any(np.diff(x) <= 0):
            raise measure.MeasureError("two tuning runs share one vtune")
        self.points, self.frequencies = x, y
        self.second = _second_derivatives(x, y)

    def _segment(self, vtune):
        v = np.asarray(vtune, dtype=float)
        span = self.points[-1] - self.points[0]
        if not np.all(np.isfinite(v)) or np.any(v < self.points[0] - 1e-9 * span) \
                or np.any(v > self.points[-1] + 1e-9 * span):
            raise measure.MeasureError(f"vtune {vtune!r} lies outside the tuning runs "
                                       f"{self.points[0]:.3f} to {self.points[-1]:.3f} V")
        index = np.clip(np.searchsorted(self.points, v, side="right") - 1, 0, self.points.size - 2)
        x0, x1 = self.points[index], self.points[index + 1]
        return v, index, x0, x1, x1 - x0

    def frequency(self, vtune):
        v, k, x0, x1, h = self._segment(vtune)
        y0, y1 = self.frequencies[k], self.frequencies[k + 1]
        m0, m1 = self.second[k], self.second[k + 1]
        value = (m0 * (x1 - v) ** 3 + m1 * (v - x0) ** 3) / (6 * h) \
            + (y0 / h - m0 * h / 6) * (x1 - v) + (y1 / h - m1 * h / 6) * (v - x0)
        return value if np.ndim(vtune) else float(value)

    def slope(self, vtune):
        v, k, x0, x1, h = self._segment(vtune)
        y0, y1 = self.frequencies[k], self.frequencies[k + 1]
        m0, m1 = self.second[k], self.second[k + 1]
        value = (m1 * (v - x0) ** 2 - m0 * (x1 - v) ** 2) / (2 * h) \
            + (y1 - y0) / h - (m1 - m0) * h / 6
        return value if np.ndim(vtune) else float(value)

    def gain(self, vtune, frequency):
        """Kvco of a lock point at vtune and frequency, in Hz/V.

        The varactor's dC/dV at vtune is the same in every band, and with the
        coil fixed Kvco goes as frequency cubed for the same dC/dV, so the
        band's own slope is scaled to the lock frequency.
        """
        slope = self.slope(vtune)
        if not (np.isfinite(frequency) and frequency > 0):
            raise measure.MeasureError(f"lock frequency {frequency!r} is not positive")
        if slope <= 0:
            raise measure.MeasureError(f"the tuning slope at {vtune:.3f} V is not positive")
        return slope * (frequency / self.frequency(vtune)) ** 3

    def solve(self, target, window, near):
        """vtune inside the window where the curve gives target, nearest to near."""
        grid = np.linspace(window[0], window[1], 2001)
        values = self.frequency(grid) - target
        found = []
        for k in np.nonzero(np.diff(np.sign(values)) != 0)[0]:
            low, high = grid[k], grid[k + 1]
            for _ in range(60):
                middle = 0.5 * (low + high)
                if np.sign(self.frequency(middle) - target) == np.sign(values[k]):
                    low = middle
                else:
                    high = middle
            found.append(0.5 * (low + high))
        found += [float(v) for v, error in zip(grid, values) if error == 0]
        if not found:
            raise measure.MeasureError(f"{target / 1e9:.4f} GHz is outside the band's tuning window")
        return min(found, key=lambda v: abs(v - near))

    def cubic(self, vtune, vmid):
        """Coefficients c0 to c3 about vmid of the cubic through the four runs nearest vtune."""
        nearest = np.sort(np.argsort(np.abs(self.points - vtune), kind="stable")[:4])
        return list(np.polyfit(self.points[nearest] - vmid, self.frequencies[nearest], 3)[::-1])


def _second_derivatives(x, y):
    """Second derivatives at the knots, with the third derivative continuous at the second and last but one."""
    n = x.size
    h = np.diff(x)
    matrix = np.zeros((n, n))
    rhs = np.zeros(n)
    for i in range(1, n - 1):
        matrix[i, i - 1:i + 2] = h[i - 1], 2 * (h[i - 1] + h[i]), h[i]
        rhs[i] = 6 * ((y[i + 1] - y[i]) / h[i] - (y[i] - y[i - 1]) / h[i - 1])
    matrix[0, 0:3] = h[1], -(h[0] + h[1]), h[0]
    matrix[-1, -3:] = h[-1], -(h[-2] + h[-1]), h[-2]
    return np.linalg.solve(matrix, rhs)
