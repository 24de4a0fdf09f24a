"""Smooth curves through the fitted tables: line delay D(vctrl) and pump charge Q(error, vctrl)."""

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

    def __call__(self, x):
        return self._evaluate(x)[0]

    def slope(self, x):
        return self._evaluate(x)[1]

    def _evaluate(self, x):
        if x <= self.x[0]:
            return self.y[0] + self.slopes[0] * (x - self.x[0]), self.slopes[0]
        if x >= self.x[-1]:
            return self.y[-1] + self.slopes[-1] * (x - self.x[-1]), self.slopes[-1]
        k = int(np.searchsorted(self.x, x)) - 1
        h = self.x[k + 1] - self.x[k]
        t = (x - self.x[k]) / h
        y0, y1, d0, d1 = self.y[k], self.y[k + 1], self.slopes[k] * h, self.slopes[k + 1] * h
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


class PumpCharge:
    """Net charge into vctrl over one cycle, linear in the error between points and across levels."""

    def __init__(self, levels, errors, charges):
        self.levels = np.asarray(levels, dtype=float)
        self.errors = np.asarray(errors, dtype=float)
        self.charges = np.asarray(charges, dtype=float)

    def _row(self, row, error):
        e, q = self.errors, row
        if error <= e[0]:
            return q[0] + (q[1] - q[0]) / (e[1] - e[0]) * (error - e[0])
        if error >= e[-1]:
            return q[-1] + (q[-1] - q[-2]) / (e[-1] - e[-2]) * (error - e[-1])
        return float(np.interp(error, e, q))

    def __call__(self, error, vctrl):
        values = [self._row(row, error) for row in self.charges]
        if len(values) == 1:
            return values[0]
        return float(np.interp(vctrl, self.levels, values))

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
