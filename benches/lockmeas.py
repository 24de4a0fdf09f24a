#!/usr/bin/env python3
"""Figures of the lock run, read from the lock bench's wrdata file."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.waves import WaveError, crossings, finite, need, read_wrdata  # noqa: E402

PHASES = [f"ph{k}" for k in range(8)]
OUTPUTS = ["out0", "out2", "out4", "out6"]
ORDER_BITS = [f"order{k}" for k in range(8)]
COLUMNS = ["time", "ref", *PHASES, *OUTPUTS, "sclk", "vctrl", "ivdd", "rel", *ORDER_BITS, "trim"]

LAST_CYCLES = 50
POWER_CYCLES = 48
MIN_CYCLES = 60
ERROR_LIMIT = 5e-12
VCTRL_LIMIT = 1e-3
PERIOD_TOLERANCE = 0.01

FIGURES = {
    "locked": "{:.0f}",
    "lock_time_ns": "{:.3f}",
    "static_error_ps": "{:.3f}",
    "dj_pp_ps": "{:.3f}",
    "power_mw": "{:.4f}",
    "order_ok": "{:.0f}",
    "vctrl_v": "{:.4f}",
    "tap_error_ps": "{:.3f}",
    "cycles": "{:.0f}",
    "release_ns": "{:.3f}",
    "high_difference_ps": "{:.3f}",
    "trim_drift_mv": "{:.3f}",
}

START_CYCLES = 3


def supply(vdd=None):
    if vdd is None:
        text = os.environ.get("SIGNOFF_VDD", "").strip()
        if not text:
            raise WaveError("no supply given: use --vdd or set SIGNOFF_VDD")
        try:
            vdd = float(text)
        except ValueError:
            raise WaveError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise WaveError(f"supply must be a positive voltage, not {vdd}")
    return vdd


def integral(time, value, at):
    """Running integral of the piecewise-linear wave from its first sample to each time in at."""
    steps = np.diff(time) * (value[1:] + value[:-1]) / 2
    total = np.concatenate(([0.0], np.cumsum(steps)))
    at = np.asarray(at, dtype=float)
    index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
    level = np.interp(at, time, value)
    return total[index] + (at - time[index]) * (value[index] + level) / 2


def mean_over(time, value, start, stop):
    start = np.asarray(start, dtype=float)
    stop = np.asarray(stop, dtype=float)
    return (integral(time, value, stop) - integral(time, value, start)) / (stop - start)


def nearest(times, candidates):
    """The candidate nearest each time, or nan when there is no candidate."""
    times = np.asarray(times, dtype=float)
    if len(candidates) == 0:
        return np.full(times.shape, np.nan)
    index = np.searchsorted(candidates, times)
    before = candidates[np.clip(index - 1, 0, len(candidates) - 1)]
    after = candidates[np.clip(index, 0, len(candidates) - 1)]
    return np.where(np.abs(times - before) <= np.abs(after - times), before, after)


def release_time(time, rel, threshold):
    # the last release counts, because a restart drops rel and releases again, and the
    # logic buffers can pass a start-up glitch on rel before the first real release
    rises = crossings(time, rel, threshold)
    if len(rises) == 0:
        raise WaveError("rel never rises through vdd/2, so the release is unknown")
    if rel[-1] < threshold:
        raise WaveError("rel is low at the end of the run, so the detector is held")
    return rises[-1]


def lock_trace(columns, vdd, period):
    """Release time, cycle starts and stops, and the per-cycle phase error in seconds.

    A cycle runs from one rising edge of ref to the next. Its error is ph0's nearest rising
    edge minus the cycle's first ref edge (positive when the line is too long), or nan when
    no ph0 edge lies within T/2.
    """
    time, ref, ph0, rel = need(columns, "time", "ref", "ph0", "rel")
    threshold = vdd / 2
    release = release_time(time, rel, threshold)
    ref_edges = crossings(time, ref, threshold)
    starts, stops = ref_edges[:-1], ref_edges[1:]
    errors = nearest(starts, crossings(time, ph0, threshold)) - starts
    errors[np.abs(errors) > period / 2] = np.nan
    return release, starts, stops, errors


def settle_index(errors, limit=ERROR_LIMIT):
    """First cycle from which every error stays within the limit, or None."""
    inside = np.abs(errors) <= limit
    if len(inside) == 0 or not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    return int(outside[-1]) + 1 if len(outside) else 0


def window_edges(time, value, threshold, start, stop):
    edges = crossings(time, value, threshold)
    return edges[(edges >= start) & (edges < stop)]


def grid_error_pp(edges, period, name):
    """Peak-to-peak error of rising edges against an exact grid of the period, offset removed."""
    if len(edges) < LAST_CYCLES - 1:
        raise WaveError(f"{name} has {len(edges)} rising edges in the last {LAST_CYCLES} cycles")
    count = np.round((edges - edges[0]) / period)
    if np.any(np.diff(count) != 1):
        raise WaveError(f"{name} misses or adds a rising edge in the last {LAST_CYCLES} cycles")
    error = edges - count * period
    error = error - error.mean()
    return error.max() - error.min()


def tap_error(time, columns, threshold, ref_edges, start, stop, period):
    """Largest deviation of the quadrature outputs from a T/4 grid fitted through their mean."""
    delays = []
    for k, name in enumerate(OUTPUTS):
        edges = window_edges(time, columns[name], threshold, start, stop)
        if len(edges) < LAST_CYCLES - 1:
            raise WaveError(f"{name} has {len(edges)} rising edges in the last {LAST_CYCLES} cycles")
        shifted = edges - k * period / 4
        delay = shifted - nearest(shifted, ref_edges)
        delay -= period * np.round((delay - delay[0]) / period)
        delays.append(delay.mean())

    # an output near T/2 from ref may land a whole period away from the others
    delays = np.array(delays)
    delays -= period * np.round((delays - delays[0]) / period)
    return np.max(np.abs(delays - delays.mean()))


def high_difference(time, columns, threshold, start, stop):
    """Mean high time of ph4 minus that of ph0 over the rising edges in the span."""
    highs = []
    for name in ("ph4", "ph0"):
        rises = window_edges(time, columns[name], threshold, start, stop)
        falls = crossings(time, columns[name], threshold, rising=False)
        index = np.searchsorted(falls, rises, side="right")
        keep = index < len(falls)
        if np.count_nonzero(keep) < LAST_CYCLES - 2:
            raise WaveError(f"{name} has {np.count_nonzero(keep)} complete high pulses in the last {LAST_CYCLES} cycles")
        highs.append(np.mean(falls[index[keep]] - rises[keep]))
    return highs[0] - highs[1]


def measure(columns, vdd, period=200e-12):
    """The lock run's figures in their units, plus the signed mean error (mean_error_ps) and the
    mean error of the last cycles before the release (start_error_ps)."""
    if not (math.isfinite(period) and period > 0):
        raise WaveError(f"period must be positive, not {period}")
    need(columns, *COLUMNS)
    time, ref, vctrl, ivdd = need(columns, "time", "ref", "vctrl", "ivdd")
    threshold = vdd / 2

    release, starts, stops, errors = lock_trace(columns, vdd, period)
    after = starts >= release
    before = errors[~after][-START_CYCLES:]
    if len(before) < START_CYCLES or np.any(np.isnan(before)):
        raise WaveError(f"ph0 is not within T/2 of ref in each of the {START_CYCLES} cycles before the release")
    if np.count_nonzero(after) < MIN_CYCLES:
        raise WaveError(f"{np.count_nonzero(after)} reference cycles after the release, "
                        f"at least {MIN_CYCLES} are needed")
    starts, stops, errors = starts[after], stops[after], errors[after]
    last = slice(-LAST_CYCLES, None)
    first, end = starts[last][0], stops[-1]

    measured = (end - first) / LAST_CYCLES
    if abs(measured / period - 1) > PERIOD_TOLERANCE:
        raise WaveError(f"ref's period is {measured * 1e12:.2f} ps, not the {period * 1e12:.2f} ps given")

    tail = errors[last]
    if np.any(np.isnan(tail)):
        raise WaveError(f"ph0 has no rising edge within T/2 of ref in {np.count_nonzero(np.isnan(tail))} "
                        f"of the last {LAST_CYCLES} cycles")

    # per-cycle means of vctrl, so the pump's ripple inside each cycle is not counted as movement
    vctrl_means = mean_over(time, vctrl, starts[last], stops[last])
    vctrl_moves = vctrl_means.max() - vctrl_means.min()
    locked = bool(np.all(np.abs(tail) <= ERROR_LIMIT)) and vctrl_moves < VCTRL_LIMIT

    settled = settle_index(errors)
    lock_time = time[-1] - release if settled is None else starts[settled] - release

    dj = max(grid_error_pp(window_edges(time, columns[name], threshold, first, end), period, name)
                 for name in [*PHASES, "sclk"])

    current = float(mean_over(time, ivdd, starts[-POWER_CYCLES], end))
    if current <= 0:
        raise WaveError(f"mean ivdd is {current:.3e} A; the supply current must be positive when drawn")

    order_ok = all(mean_over(time, columns[name], starts[-1], end) < threshold for name in ORDER_BITS)

    # trim's movement over the last cycles, from its first to its last cycle mean
    trim_means = mean_over(time, columns["trim"], starts[last][[0, -1]], stops[last][[0, -1]])

    ref_edges = crossings(time, ref, threshold)
    figures = {
        "locked": float(locked),
        "lock_time_ns": lock_time * 1e9,
        "static_error_ps": abs(tail.mean()) * 1e12,
        "dj_pp_ps": dj * 1e12,
        "power_mw": vdd * current * 1e3,
        "order_ok": float(order_ok),
        "vctrl_v": float(mean_over(time, vctrl, first, end)),
        "tap_error_ps": tap_error(time, columns, threshold, ref_edges, first, end, period) * 1e12,
        "cycles": float(len(ref_edges) - 1),
        "mean_error_ps": tail.mean() * 1e12,
        "release_ns": release * 1e9,
        "start_error_ps": before.mean() * 1e12,
        "high_difference_ps": high_difference(time, columns, threshold, first, end) * 1e12,
        "trim_drift_mv": (trim_means[1] - trim_means[0]) * 1e3,
    }
    return {name: finite(float(value), name) for name, value in figures.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the lock run.")
    parser.add_argument("--data", type=Path, help="wrdata file (default $SIGNOFF_DIR/lock.dat)")
    parser.add_argument("--period", type=float, default=200e-12, help="input clock period in s")
    parser.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    try:
        data = args.data
        if data is None:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise WaveError("no data file: use --data or set SIGNOFF_DIR")
            data = Path(folder) / "lock.dat"
        figures = measure(read_wrdata(data), supply(args.vdd), args.period)
    except WaveError as error:
        print(f"lockmeas: {error}", file=sys.stderr)
        return 1

    for name, form in FIGURES.items():
        print(f"{name} = {form.format(figures[name])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
