#!/usr/bin/env python3
"""Figures of the interp bench from the sweep that benches/interp.sp writes at its lock point."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.interp_codes import CODES, PERIOD, adjacent, code_sequence, control_events  # noqa: E402
from benches.line_post import NUMBER, settled  # noqa: E402
from benches.waves import WaveError, crossings, need, read_wrdata  # noqa: E402

LSB = PERIOD / CODES
TAPS = [f"tap{k}" for k in range(8)]
COLUMNS = {"time": "time", "refclk": "v(xl.ref)", **{f"tap{k}": f"v(xl.ph{k})" for k in range(8)},
           "piout": "v(xl.piout)", "sump": "v(xl.xpi.sump)"}


def parse_log(text):
    """Reads, the lock point (band, vctrl) and any error that the deck printed."""
    reads = []
    lock = None
    errors = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "interperror":
            errors.append(" ".join(fields[1:]))
        elif fields[0] == "interpread":
            if len(fields) != 8 or not all(re.fullmatch(NUMBER, field) for field in fields[1:]):
                raise WaveError(f"unparsed read: {line.strip()}")
            values = [float(field) for field in fields[1:]]
            reads.append({"stage": int(values[0]), "band": int(values[1]), "vctrl_v": values[2],
                          "swings": values[3] == 1, "pairs_ps": [value * 1e12 for value in values[4:]]})
        elif fields[0] == "interplock":
            if len(fields) != 3 or not all(re.fullmatch(NUMBER, field) for field in fields[1:]):
                raise WaveError(f"unparsed lock line: {line.strip()}")
            lock = {"band": int(float(fields[1])), "vctrl_v": float(fields[2])}
    if errors:
        raise WaveError("; ".join(errors))
    if lock is None:
        raise WaveError("the deck printed no lock point")
    final = [read for read in reads if read["band"] == lock["band"] and abs(read["vctrl_v"] - lock["vctrl_v"]) < 1e-6]
    if not final:
        raise WaveError("no read at the lock point")
    lock["delay_ps"] = settled(*final[-1]["pairs_ps"])
    return reads, lock


def edge_delays(time, ph0, out, level, period=PERIOD):
    """Each rising edge of out and its delay after the last rising edge of ph0."""
    reference = crossings(time, ph0, level)
    edges = crossings(time, out, level)
    if len(reference) < 2 or len(edges) < 2:
        raise WaveError("too few edges on ph0 or out")
    edges = edges[edges > reference[0]]
    index = np.searchsorted(reference, edges, side="right") - 1
    return edges, (edges - reference[index]) % period


def held_delays(edges, delays, windows):
    """Index range of the out edges inside each code window, and the delay of its last edge."""
    result = []
    for start, stop, code in windows:
        inside = np.nonzero((edges >= start) & (edges < stop))[0]
        if len(inside) == 0:
            raise WaveError(f"no out edge while code {code} was held")
        result.append((code, inside, delays[inside[-1]]))
    return result


def wrapped(value, period=PERIOD):
    return (np.asarray(value) + period / 2) % period - period / 2


def unwrap(delays, period=PERIOD):
    delays = np.asarray(delays, dtype=float)
    steps = wrapped(np.diff(delays), period)
    return np.concatenate([[delays[0]], delays[0] + np.cumsum(steps)])


def linearity(delays, period=PERIOD):
    """INL and DNL in LSB of the delays of codes 0..N-1 against ideal period/N steps, mean removed."""
    delays = unwrap(delays, period)
    count = len(delays)
    if count < 2:
        raise WaveError("fewer than two codes")
    lsb = period / count
    error = delays - delays[0] - lsb * np.arange(count)
    error -= error.mean()
    steps = np.diff(np.concatenate([delays, [delays[0] + period]]))
    return float(np.max(np.abs(error)) / lsb), float(np.max(np.abs(steps / lsb - 1)))


def code_steps(edges, delays, held, period=PERIOD, lsb=LSB):
    """Settled step and largest edge-to-edge change of every step to an adjacent code, in LSB.

    A step runs from the last edge of one code through every edge of the next. A missing or extra
    edge there is a glitch and counts as half a period.
    """
    settled_steps, largest = [], []
    for (previous, before, previous_delay), (code, inside, delay) in zip(held, held[1:]):
        direction = adjacent(previous, code)
        if direction == 0:
            continue
        chain = np.concatenate([[before[-1]], inside])
        if np.any(np.abs(np.diff(edges[chain]) - period) > period / 4):
            largest.append(period / 2 / lsb)
        else:
            largest.append(float(np.max(np.abs(wrapped(np.diff(delays[chain]), period)))) / lsb)
        # signed in the direction of travel, so a step that goes back is negative
        settled_steps.append(float(wrapped(delay - previous_delay, period)) / lsb * direction)
    if not settled_steps:
        raise WaveError("no step between adjacent codes")
    return np.array(settled_steps), np.array(largest)


def summing_edge(time, value, start, stop):
    """10 to 90 % rise time of the first whole rising edge of a node within a window."""
    inside = (time >= start) & (time < stop)
    low, high = np.min(value[inside]), np.max(value[inside])
    if high - low < 1e-3:
        raise WaveError("summing node does not swing")
    t10 = crossings(time[inside], value[inside], low + 0.1 * (high - low))
    t90 = crossings(time[inside], value[inside], low + 0.9 * (high - low))
    for begin in t10:
        later = t90[t90 > begin]
        if len(later):
            return float(later[0] - begin)
    raise WaveError("no whole summing node edge")


def tap_positions(time, taps, level, start, period=PERIOD):
    """Median delay of each tap's rising edges after the last rising edge of the first tap."""
    reference = crossings(time, taps[0], level)
    if len(reference) < 2:
        raise WaveError("the first tap does not run")
    positions = []
    for wave in taps:
        edges = crossings(time, wave, level)
        edges = edges[(edges >= start) & (edges >= reference[0])]
        if len(edges) < 2:
            raise WaveError("a tap does not run")
        index = np.searchsorted(reference, edges, side="right") - 1
        positions.append(float(np.median((edges - reference[index]) % period)))
    return np.array(positions)


def grid_error(positions, period=PERIOD):
    """Largest deviation of the taps from an even grid through their mean."""
    error = wrapped(positions - np.arange(len(positions)) * period / len(positions), period)
    return float(np.max(np.abs(error - error.mean())))


def measure(columns, vdd, sequence=None):
    sequence = code_sequence() if sequence is None else sequence
    _, windows = control_events(sequence)
    time, out, summing, reference, *taps = need(columns, "time", "piout", "sump", "refclk", *TAPS)
    if time[-1] < windows[-1][1] - PERIOD:
        raise WaveError("the sweep ends before its last code")
    edges, delays = edge_delays(time, taps[0], out, vdd / 2)
    held = held_delays(edges, delays, windows)

    # linearity of each sweep, code 0 of the upward one taken after the wrap
    sweeps = []
    for part in (held[1:CODES + 1], held[CODES + 1:2 * CODES + 1]):
        by_code = {code: delay for code, _, delay in part}
        if sorted(by_code) != list(range(CODES)) or len(part) != CODES:
            raise WaveError("a sweep does not hold every code once")
        sweeps.append(np.array([by_code[code] for code in range(CODES)]))
    inl, dnl = (max(values) for values in zip(*(linearity(sweep) for sweep in sweeps)))
    gaps = wrapped(sweeps[0] - sweeps[1])
    steps, largest = code_steps(edges, delays, held)

    steady = windows[1][0]
    positions = tap_positions(time, taps, vdd / 2, steady)
    settle_start = windows[0][1] - 2 * PERIOD
    return {
        "inl_lsb": inl,
        "dnl_lsb": dnl,
        "min_step_lsb": float(np.min(steps)),
        "max_step_lsb": float(max(np.max(np.abs(steps)), np.max(largest))),
        "max_held_step_lsb": float(np.max(np.abs(steps))),
        "sweep_gap_lsb": float(np.max(np.abs(gaps))) / LSB,
        "tap_grid_ps": grid_error(positions) * 1e12,
        "sum_edge_ps": summing_edge(time, summing, settle_start, settle_start + 2 * PERIOD) * 1e12,
        "line_delay_ps": tap_positions(time, [reference, taps[4]], vdd / 2, steady)[1] * 1e12,
    }


def columns_by_name(raw):
    return {name: raw[column] for name, column in COLUMNS.items() if column in raw}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise SystemExit(f"interp_post: environment not set ({error})")
    try:
        log = (folder / "run.log").read_text(errors="replace")
        reads, lock = parse_log(log)
        figures = {"line_band": lock["band"], "vctrl_v": lock["vctrl_v"], "lock_read_ps": lock["delay_ps"],
                   "reads": len(reads)}
        figures.update(measure(columns_by_name(read_wrdata(folder / "sweep.txt")), vdd))
    except (OSError, WaveError) as error:
        raise SystemExit(f"interp_post: {error}")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SystemExit(f"interp_post: {name} is not finite")
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
