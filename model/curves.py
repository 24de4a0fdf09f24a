"""Smooth curves through the fitted tables: line delay D(vctrl) and pump charge Q(error, vctrl)."""

import bisect
import math

import numpy as np

SHORTEST_DELAY_S = 1e-12


def hermite_slopes(x, y):
    """Slopes of a monotone piecewise-cubic (Fritsch-Carlson) curve through the points."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    h = np.diff(x)
    delta = np.diff(y) / h
    slopes = np.zeros(len(x))
    if len(x) == 2:
        slopes[:] = delta[0]
        return slopes
    for k in range(1, len(x) - 1):
        if delta[k - 1] * delta[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            slopes[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
    for end, inner, span, next_span, step, next_step in (
            (0, 1, h[0], h[1], delta[0], delta[1]),
            (-1, -2, h[-1], h[-2], delta[-1], delta[-2])):
        slope = ((2 * span + next_span) * step - span * next_step) / (span + next_span)
        if slope * step <= 0:
            slope = 0.0
        elif step * next_step <= 0 and abs(slope) > 3 * abs(step):
            slope = 3 * step
        slopes[end] = slope
    return slopes


class Curve:
    """Monotone cubic through (x, y), extended linearly with its end slopes."""

    def __init__(self, x, y):
        self.x = np.asarray(x, dtype=float)
        self.y = np.asarray(y, dtype=float)
        if len(self.x) < 2 or np.any(np.diff(self.x) <= 0):
            raise ValueError("a curve needs two or more points in rising x")
        self.slopes = hermite_slopes(self.x, self.y)
        # plain floats, because the cold starts evaluate the curves a million times with scalars
        self.points = (self.x.tolist(), self.y.tolist(), self.slopes.tolist())

    def __call__(self, x):
        return self._evaluate(x)[0]

    def slope(self, x):
        return self._evaluate(x)[1]

    def _evaluate(self, x):
        xs, ys, slopes = self.points
        if x <= xs[0]:
            return ys[0] + slopes[0] * (x - xs[0]), slopes[0]
        if x >= xs[-1]:
            return ys[-1] + slopes[-1] * (x - xs[-1]), slopes[-1]
        k = bisect.bisect_left(xs, x) - 1
        h = xs[k + 1] - xs[k]
        t = (x - xs[k]) / h
        y0, y1, d0, d1 = ys[k], ys[k + 1], slopes[k] * h, slopes[k + 1] * h
        value = ((2 * t**3 - 3 * t**2 + 1) * y0 + (t**3 - 2 * t**2 + t) * d0
                 + (-2 * t**3 + 3 * t**2) * y1 + (t**3 - t**2) * d1)
        slope = ((6 * t**2 - 6 * t) * y0 + (3 * t**2 - 4 * t + 1) * d0
                 + (-6 * t**2 + 6 * t) * y1 + (3 * t**2 - 2 * t) * d1) / h
        return float(value), float(slope)


class LineDelay:
    """D(vctrl) of each band. Below a band's lowest swinging point the stages stall (infinite delay)."""

    def __init__(self, vctrl, delays):
        self.bands = []
        for row in np.asarray(delays, dtype=float):
            swinging = np.isfinite(row)
            floor = -math.inf if swinging.all() else float(np.asarray(vctrl)[swinging][0])
            self.bands.append((floor, Curve(np.asarray(vctrl)[swinging], row[swinging])))

    def __call__(self, band, vctrl):
        floor, curve = self.bands[band]
        if vctrl < floor:
            return math.inf
        return max(curve(vctrl), SHORTEST_DELAY_S)

    def gain(self, band, vctrl):
        """K_DL, the fall of delay with vctrl (s/V, positive)."""
        return -self.bands[band][1].slope(vctrl)

    def crossing(self, band, delay):
        """vctrl at which band's curve meets delay, or None when it does not inside the table."""
        floor, curve = self.bands[band]
        low, high = max(curve.x[0], floor), curve.x[-1]
        if not (curve(high) <= delay <= curve(low)):
            return None
        for _ in range(60):
            middle = (low + high) / 2
            if curve(middle) > delay:
                low = middle
            else:
                high = middle
        return (low + high) / 2


def between(x, y, value):
    """Linear interpolation inside x, as numpy's interp does it, for a scalar."""
    k = bisect.bisect_right(x, value) - 1
    if k < 0:
        return float(y[0])
    if k >= len(x) - 1:
        return float(y[-1])
    slope = (y[k + 1] - y[k]) / (x[k + 1] - x[k])
    return float(slope * (value - x[k]) + y[k])


class PumpCharge:
    """Net charge into vctrl over one cycle, linear in the error between points and across levels."""

    def __init__(self, levels, errors, charges):
        self.levels = np.asarray(levels, dtype=float)
        self.errors = np.asarray(errors, dtype=float)
        self.charges = np.asarray(charges, dtype=float)
        self.lists = (self.levels.tolist(), self.errors.tolist(), self.charges.tolist())

    def _row(self, row, error):
        e, q = self.lists[1], row
        if error <= e[0]:
            return q[0] + (q[1] - q[0]) / (e[1] - e[0]) * (error - e[0])
        if error >= e[-1]:
            return q[-1] + (q[-1] - q[-2]) / (e[-1] - e[-2]) * (error - e[-1])
        return between(e, q, error)

    def __call__(self, error, vctrl):
        levels, _, rows = self.lists
        if len(rows) == 1:
            return self._row(rows[0], error)

        # only the two rows around vctrl, held at the end rows outside the levels
        if vctrl <= levels[0]:
            return self._row(rows[0], error)
        if vctrl >= levels[-1]:
            return self._row(rows[-1], error)
        k = bisect.bisect_right(levels, vctrl) - 1
        return between(levels[k:k + 2], [self._row(rows[k], error), self._row(rows[k + 1], error)], vctrl)

    def slope(self, vctrl, span_s=20e-12):
        """Least-squares slope dQ/de (A) over |e| <= span_s at vctrl, the pump current I_cp."""
        inside = np.abs(self.errors) <= span_s + 1e-18
        if np.count_nonzero(inside) < 3:
            raise ValueError(f"under three pump points within {span_s * 1e12:g} ps of zero")
        charges = [self(error, vctrl) for error in self.errors[inside]]
        return float(np.polyfit(self.errors[inside], charges, 1)[0])

    def zero(self, vctrl):
        """Error at which the net charge crosses zero (the pump's static offset)."""
        values = np.array([self(error, vctrl) for error in self.errors])
        sign = np.nonzero((values[:-1] <= 0) & (values[1:] > 0))[0]
        if len(sign) != 1:
            raise ValueError("the net pump charge does not cross zero exactly once")
        k = sign[0]
        return float(self.errors[k] - values[k] * (self.errors[k + 1] - self.errors[k]) / (values[k + 1] - values[k]))

    def down_current(self, vctrl):
        """Current of the down side alone, from the charge slope on the negative side."""
        e = self.errors
        return float((self(e[1], vctrl) - self(e[0], vctrl)) / (e[1] - e[0]))
