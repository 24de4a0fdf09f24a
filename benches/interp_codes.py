#!/usr/bin/env python3
"""Writes benches/interp_codes.spice, the interpolator's code sources for benches/interp.sp."""

import sys
from pathlib import Path

PERIOD = 200e-12
CODES = 64
HOLD = 2
SETTLE = 16
CONTROL_EDGE = 15e-12
CONTROL_PHASE = 60e-12
OUTPUT = Path(__file__).resolve().parent / "interp_codes.spice"


def code_controls(code):
    """sel_even, sel_odd and the number of units steered to the odd phase."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} out of range")
    segment, step = code >> 3, code & 7
    if segment % 2 == 0:
        return segment // 2, segment // 2, step
    odd = segment // 2
    return (odd + 1) % 4, odd, 8 - step


def code_sequence():
    """Every code upwards, round the wrap, then every code downwards back to 0."""
    up = list(range(CODES)) + [0]
    down = [(-k) % CODES for k in range(1, CODES + 1)]
    return up + down


def adjacent(previous, code):
    """1 for a step up by one code, -1 for a step down by one, 0 for anything else."""
    difference = (code - previous) % CODES
    return 1 if difference == 1 else -1 if difference == CODES - 1 else 0


def control_events(sequence):
    """(time, sel_even, sel_odd, n) after each change, and the window (start, stop, code) of every code.

    A select moves only while its side carries no weight, half a period after the weight when
    stepping up and half a period before it otherwise, both inside the new code's window.
    """
    start = SETTLE * PERIOD
    sel_even, sel_odd, units = code_controls(sequence[0])
    events = [(0.0, sel_even, sel_odd, units)]
    windows = [(0.0, start + CONTROL_PHASE, sequence[0])]
    for index, code in enumerate(sequence[1:]):
        change = start + index * HOLD * PERIOD + CONTROL_PHASE
        new_even, new_odd, new_units = code_controls(code)
        if (new_even, new_odd) != (sel_even, sel_odd):
            if adjacent(sequence[index], code) == 1:
                events.append((change, sel_even, sel_odd, new_units))
            else:
                events.append((change, new_even, new_odd, units))
            events.append((change + PERIOD / 2, new_even, new_odd, new_units))
        else:
            events.append((change, new_even, new_odd, new_units))
        sel_even, sel_odd, units = new_even, new_odd, new_units
        windows.append((change, change + HOLD * PERIOD, code))
    return events, windows


def pwl(events, value):
    level = value(events[0])
    points = [(0.0, level)]
    for event in events[1:]:
        new = value(event)
        if new != level:
            points.append((event[0], level))
            points.append((event[0] + CONTROL_EDGE, new))
            level = new
    return " ".join(f"{time * 1e12:.3f}p {'{vdd}' if level else '0'}" for time, level in points)


def control_levels(events):
    """PWL text of every select and weight bit, by the pi's port name."""
    levels = {"sel_even0": lambda e: e[1] & 1, "sel_even1": lambda e: e[1] >> 1,
              "sel_odd0": lambda e: e[2] & 1, "sel_odd1": lambda e: e[2] >> 1}
    for k in range(8):
        levels[f"w{k}"] = lambda e, k=k: int(k < e[3])
    return {name: pwl(events, value) for name, value in levels.items()}


def stop_time(windows):
    return windows[-1][1]


def text():
    events, windows = control_events(code_sequence())
    lines = ["* interpolator code sources, written by benches/interp_codes.py",
             f"* code 0 for {SETTLE} periods, then {len(windows) - 1} codes of {HOLD} periods each",
             "* the sweep's length, for the deck's control block to read",
             f"vsweepstop sweepstop 0 {stop_time(windows) * 1e12:.3f}p"]
    for name, points in control_levels(events).items():
        lines.append(f"v{name} {name}s 0 pwl({points})")
        lines.append(f"r{name} {name}s {name} {{100*res_scale}}")
    return "\n".join(lines) + "\n"


def main():
    OUTPUT.write_text(text())
    print(f"wrote {OUTPUT}", file=sys.stderr)


if __name__ == "__main__":
    main()
