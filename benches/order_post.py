#!/usr/bin/env python3
"""Figures of the order bench from the reads that benches/order.sp prints and its main run's waveforms."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.waves import WaveError, crossings, need, read_wrdata  # noqa: E402

PERIOD = 200e-12
FIRST_RISE = 150e-12
TAPS = 8
CYCLES_PER_SAMPLE = 8
EVENT = 20e-12
INSIDE = 10e-12
PLACEMENT = 1e-12
EDGE_GUARD = 50e-12
HOLD_READ = (100e-12, 300e-12)
SWEEP, FIRST_PERIOD = 1, 2
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

TAP_NETS = [f"v(xl.ph{k})" for k in range(TAPS)]
ORDER_NETS = [f"v(xl.order{k})" for k in range(TAPS)]
LONG_NETS = [f"v(long{k})" for k in range(TAPS)]


def numbers(fields, count, line):
    if len(fields) != count or not all(re.fullmatch(NUMBER, field) for field in fields):
        raise WaveError(f"unparsed line: {line.strip()}")
    return [float(field) for field in fields]


def parse_log(text):
    """Reads, placement reads, the plan of the main run and the lock point that the deck printed."""
    found = {"reads": [], "cal": [], "plan": {}, "lock": None, "clock": None, "force": None}
    errors = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        key, values = fields[0], fields[1:]
        if key == "ordererror":
            errors.append(" ".join(values))
        elif key == "orderread":
            stage, band, level, swings, lead, *offsets = numbers(values, 8, line)
            found["reads"].append({"stage": int(stage), "band": int(band), "vctrl_v": level,
                                   "swings": swings == 1, "lead_v": lead, "offsets": offsets})
        elif key == "orderforce":
            middle, top = numbers(values, 2, line)
            found["force"] = {"mid_v": middle, "top_v": top}
        elif key == "ordercal":
            level, offset, wdelay, *gains = numbers(values, 7, line)
            found["cal"].append({"vctrl_v": level, "offset": offset, "wdelay": wdelay, "gains": gains})
        elif key == "orderplan":
            cycle, target, role = numbers(values, 3, line)
            found["plan"][int(cycle)] = (target, int(role))
        elif key == "orderclock":
            found["clock"] = int(numbers(values, 1, line)[0])
        elif key == "orderlock":
            band, level, offset = numbers(values, 3, line)
            found["lock"] = {"band": int(band), "vctrl_v": level, "offset": offset}
    if errors:
        raise WaveError("; ".join(errors))
    for name in ("force", "lock", "clock"):
        if found[name] is None:
            raise WaveError(f"the deck printed no {name} line")
    if not found["plan"]:
        raise WaveError("the deck printed no plan of the main run")
    return found


def level(time, value, start, stop, vdd):
    """Logic level held by value between start and stop: 0 or 1, and an error when it is not static."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveError(f"no data between {start:.3e} and {stop:.3e} s")
    low, high = float(np.min(value[inside])), float(np.max(value[inside]))
    if high < 0.3 * vdd:
        return 0
    if low > 0.7 * vdd:
        return 1
    raise WaveError(f"level between {low:.3f} and {high:.3f} V is not a static logic level")


def level_or_none(time, value, start, stop, vdd):
    """level(), or None where a flop is left undecided."""
    try:
        return level(time, value, start, stop, vdd)
    except WaveError:
        if np.count_nonzero((time >= start) & (time <= stop)) < 2:
            raise
        return None


def word(bits):
    """Integer with bit k set when bits[k] is 1."""
    if any(bit not in (0, 1) for bit in bits):
        raise WaveError(f"bits must be 0 or 1, not {bits}")
    return sum(bit << k for k, bit in enumerate(bits))


def cycle_rises(time, wave, vdd, cycles):
    """Rise of wave in each input cycle n, between FIRST_RISE + n T and the next input rise."""
    rises = crossings(time, wave, vdd / 2)
    found = []
    for cycle in cycles:
        start = FIRST_RISE + cycle * PERIOD
        inside = rises[(rises >= start) & (rises < start + PERIOD)]
        if len(inside) != 1:
            raise WaveError(f"{len(inside)} rising edges in input cycle {cycle}")
        found.append(float(inside[0]))
    return np.array(found)


def nearest_rises(time, wave, vdd, edges):
    """The rise of wave nearest each edge, which must lie within half a period of it."""
    rises = crossings(time, wave, vdd / 2)
    if len(rises) == 0:
        raise WaveError("no rising edge")
    nearest = rises[np.argmin(np.abs(rises[None, :] - np.asarray(edges)[:, None]), axis=1)]
    if np.any(np.abs(nearest - edges) >= PERIOD / 2):
        raise WaveError("an edge has no partner within half a period")
    return nearest


def reads_after(time, wave, edges, vdd):
    """A flop's output half a period after each of its clock edges, None where undecided."""
    return [level_or_none(time, wave, edge + PERIOD / 2 - 5e-12, edge + PERIOD / 2 + 5e-12, vdd)
            for edge in edges]


def volts_after(time, wave, edges):
    """A flop's output in volts half a period after each of its clock edges."""
    return [float(np.interp(edge + PERIOD / 2, time, wave)) for edge in edges]


def delay(time, source, output, vdd, start, stop, inverting=False):
    """Rising and falling delays from source to output, as the mean of each over the edges in a span."""
    delays = []
    for rising in (True, False):
        begin = crossings(time, source, vdd / 2, rising)
        begin = begin[(begin >= start) & (begin < stop)]
        end = crossings(time, output, vdd / 2, rising != inverting)
        index = np.searchsorted(end, begin)
        keep = index < len(end)
        if not np.any(keep):
            raise WaveError("output never follows its input")
        found = end[index[keep]] - begin[keep]
        if np.any(found > PERIOD / 2):
            raise WaveError("output lags its input by more than half a period")
        delays.append(float(np.mean(found)))
    return tuple(delays)


def line_delay(time, ref, taps, vdd, start):
    """Delay D of the line: the four stage delays from the first ref rise after start to ph4."""
    edge = crossings(time, ref, vdd / 2)
    edge = edge[edge >= start]
    if len(edge) == 0:
        raise WaveError(f"ref does not rise after {start:.3e} s")
    total, previous = 0.0, edge[0]
    for tap in (1, 2, 3, 4):
        rises = crossings(time, taps[tap], vdd / 2)
        rises = rises[rises > previous]
        if len(rises) == 0:
            raise WaveError(f"ph{tap} does not follow ref")
        total += rises[0] - previous
        previous = rises[0]
    return total


def window_edge(offsets, levels, vdd):
    """Offset magnitude at which a window flop's output, half a period after its clock, crosses vdd/2.

    offsets carry one sign and levels are the flop's output in volts. Ordered by magnitude, the output
    must cross vdd/2 exactly once, upwards, inside the sweep; the edge is interpolated between the two
    cycles on either side of it.
    """
    if len(offsets) != len(levels) or len(offsets) < 2:
        raise WaveError("sweep offsets and levels differ in length or hold under two cycles")
    offsets = np.asarray(offsets, dtype=float)
    if np.any(np.sign(offsets) != np.sign(offsets[0])):
        raise WaveError("a window sweep must stay on one side of ref")
    order = np.argsort(np.abs(offsets))
    magnitudes = np.abs(offsets)[order]
    values = np.asarray(levels, dtype=float)[order]
    if not np.all(np.isfinite(values)):
        raise WaveError("a sweep level is not a number")
    out = values >= vdd / 2
    if out[0]:
        raise WaveError(f"the sweep reads out of window at its smallest offset, {magnitudes[0] * 1e12:.2f} ps")
    if not out[-1]:
        raise WaveError(f"the sweep reads in window at its largest offset, {magnitudes[-1] * 1e12:.2f} ps")
    changes = np.flatnonzero(out[1:] != out[:-1])
    if len(changes) != 1:
        raise WaveError(f"the flop's reading changes {len(changes)} times over the sweep, not once")
    below = changes[0]
    low, high = values[below], values[below + 1]
    return float(magnitudes[below] + (vdd / 2 - low) * (magnitudes[below + 1] - magnitudes[below]) / (high - low))


def hold_check(edges, events, held):
    """Failures of the window hold: every flop event must be reported, and periods without one must read 0.

    edges are the rising clk625 edges that bound the judged periods, events the (rise, fall) times of
    one window flop's output, held[j] the hold output read after edges[j + 1], which reports the period
    from edges[j] to edges[j + 1]. An event that rises within EDGE_GUARD of a sample edge may be
    reported in either period around it.
    """
    if len(held) != len(edges) - 1:
        raise WaveError("one held read is needed for each clk625 period")
    failures = []
    for rise, fall in events:
        after = int(np.searchsorted(edges, rise))
        if after == 0 or after > len(held):
            continue
        allowed = [after - 1]
        if edges[after] - rise < EDGE_GUARD and after < len(held):
            allowed.append(after)
        if not any(held[index] == 1 for index in allowed):
            failures.append(f"event at {rise * 1e9:.3f} ns not held")
    for index in range(len(held)):
        start, stop = edges[index], edges[index + 1]
        touched = any(rise < stop + EDGE_GUARD and fall > start - EDGE_GUARD for rise, fall in events)
        if not touched and held[index] != 0:
            failures.append(f"period from {start * 1e9:.3f} ns reads {held[index]} with no event")
    return failures


def high_intervals(time, wave, vdd, start, stop):
    """(rise, fall) times of a logic output's high pulses that rise between start and stop."""
    rises = crossings(time, wave, vdd / 2, True)
    falls = crossings(time, wave, vdd / 2, False)
    if wave[np.searchsorted(time, start)] > vdd / 2:
        rises = np.concatenate([[start], rises[rises > start]])
    rises = rises[(rises >= start) & (rises < stop)]
    intervals = []
    for rise in rises:
        later = falls[falls > rise]
        intervals.append((float(rise), float(later[0]) if len(later) else float(time[-1])))
    return intervals


def expected_reads(target):
    """Expected early flop, late flop and lead reads of one judged cycle; None where a read is not judged."""
    lead = None if abs(target) < INSIDE else int(target < 0)
    return int(target <= -EVENT), int(target >= EVENT), lead


def clear_width(time, clk625, ckb, ckd, vdd, edges):
    """Mean time from ckb falling to ckd rising after each rising clk625 edge: the hold's clear."""
    falls = crossings(time, ckb, vdd / 2, False)
    rises = crossings(time, ckd, vdd / 2, True)
    widths = []
    for edge in edges:
        after_fall, after_rise = falls[falls >= edge], rises[rises >= edge]
        if len(after_fall) and len(after_rise) and after_rise[0] - edge < CYCLES_PER_SAMPLE * PERIOD / 2:
            widths.append(after_rise[0] - after_fall[0])
    if not widths:
        raise WaveError("the hold's clear pulse is not seen after any clk625 edge")
    return float(np.mean(widths))


def read_main(columns, plan, vdd):
    """Offsets and flop reads of every planned cycle, the judged periods' holds and the static words."""
    time = columns["time"]
    ref, refd, fbd, clk625 = need(columns, "v(xl.ref)", "v(xl.refd)", "v(xl.fbd)", "v(clk625)")
    taps = need(columns, *TAP_NETS)
    early, late, refdelayed, win_early, win_late, lead = need(
        columns, "v(xl.xdetect.early)", "v(xl.xdetect.late)", "v(xl.xdetect.refdelayed)", "v(xl.win_early)",
        "v(xl.win_late)", "v(xl.lead)")

    cycles = sorted(plan)
    refs = cycle_rises(time, refd, vdd, cycles)
    fbs = nearest_rises(time, fbd, vdd, refs)
    offsets = fbs - refs
    reads = {"early": reads_after(time, early, refs, vdd), "late": reads_after(time, late, fbs, vdd),
             "lead": reads_after(time, lead, refs, vdd)}
    volts = {"early": volts_after(time, early, refs), "late": volts_after(time, late, fbs)}
    rows = [{"cycle": cycle, "target": plan[cycle][0], "role": plan[cycle][1], "offset": float(offset),
             "early": reads["early"][index], "late": reads["late"][index], "lead": reads["lead"][index],
             "early_v": volts["early"][index], "late_v": volts["late"][index], "ref": float(refs[index])}
            for index, (cycle, offset) in enumerate(zip(cycles, offsets))]

    # judged periods, each between two rising clk625 edges
    roles = sorted({row["role"] for row in rows if row["role"] >= FIRST_PERIOD})
    if not roles:
        raise WaveError("the plan holds no judged period")
    clock_rises = crossings(time, clk625, vdd / 2)
    periods, edges = [], []
    for role in roles:
        mine = [row for row in rows if row["role"] == role]
        if len(mine) != CYCLES_PER_SAMPLE:
            raise WaveError(f"period {role - FIRST_PERIOD} holds {len(mine)} ref cycles")
        before = clock_rises[clock_rises < mine[0]["ref"]]
        after = clock_rises[clock_rises > mine[-1]["ref"]]
        if not len(before) or not len(after) or after[0] - before[-1] > CYCLES_PER_SAMPLE * PERIOD * 1.05:
            raise WaveError(f"period {role - FIRST_PERIOD}: its ref cycles do not fall between two clk625 edges")
        if edges and abs(edges[-1] - before[-1]) > EDGE_GUARD:
            raise WaveError("the judged periods do not follow one another")
        if not edges:
            edges.append(float(before[-1]))
        edges.append(float(after[0]))
        periods.append(mine)

    held = {}
    for side, wave in (("early", win_early), ("late", win_late)):
        held[side] = [level_or_none(time, wave, edge + HOLD_READ[0], edge + HOLD_READ[1], vdd)
                      for edge in edges[1:]]
    events = {side: high_intervals(time, wave, vdd, edges[0], edges[-1])
              for side, wave in (("early", early), ("late", late))}

    span = (edges[0], edges[-1])
    orders = [level_or_none(time, wave, *span, vdd) for wave in need(columns, *ORDER_NETS)]
    longs = [level_or_none(time, wave, *span, vdd) for wave in need(columns, *LONG_NETS)]
    swing = min(float(np.ptp(tap[(time >= span[0]) & (time <= span[1])])) for tap in taps)

    # delays in the last judged period
    last = (edges[-2], edges[-1])
    clkb, ckb, ckd = need(columns, "v(xl.xdetect.xearly.clkb)", "v(xl.xdetect.xholdearly.ckb)",
                          "v(xl.xdetect.xholdearly.ckd)")
    path_ref = delay(time, ref, refd, vdd, *last)[0]
    path_fb = delay(time, taps[0], fbd, vdd, *last)[0]
    return {"rows": rows, "periods": periods, "edges": edges, "held": held, "events": events,
            "orders": orders, "longs": longs, "swing": swing,
            "wdelay": float(np.mean(delay(time, refd, refdelayed, vdd, *last))),
            "path_ref": path_ref, "path_fb": path_fb,
            "flop_clkb": float(np.mean(delay(time, refd, clkb, vdd, *last, inverting=True))),
            "hold_clear": clear_width(time, clk625, ckb, ckd, vdd, edges),
            "lock_delay": line_delay(time, ref, taps, vdd, last[0])}


def judge(main, vdd):
    """Failures of the window, the hold and the order samplers, and the window edges of the sweep."""
    window_failures, hold_failures, order_failures = [], [], []
    judged = [row for period in main["periods"] for row in period]
    misses = [abs(row["offset"] - row["target"]) for row in judged]
    placement = max(misses)
    for row, miss in zip(judged, misses):
        if miss > PLACEMENT:
            window_failures.append(f"cycle {row['cycle']}: ph0 at {row['offset'] * 1e12:+.2f} ps, "
                                   f"{miss * 1e12:.2f} ps off its target")
        for label, expected in zip(("early", "late", "lead"), expected_reads(row["target"])):
            if expected is not None and row[label] != expected:
                window_failures.append(f"cycle {row['cycle']}: {label} reads {row[label]} "
                                       f"at {row['offset'] * 1e12:+.2f} ps")
    for side in ("early", "late"):
        hold_failures += [f"win_{side}: {text}"
                          for text in hold_check(main["edges"], main["events"][side], main["held"][side])]

    sweep = [row for row in main["rows"] if row["role"] == SWEEP]
    late = [row for row in sweep if row["target"] > 0]
    early = [row for row in sweep if row["target"] < 0]
    edges = {"late": window_edge([row["offset"] for row in late], [row["late_v"] for row in late], vdd),
             "early": window_edge([row["offset"] for row in early], [row["early_v"] for row in early], vdd)}

    if None in main["orders"] or word(main["orders"]) != 0x00:
        order_failures.append(f"order samplers read {main['orders']} at D = T/2")
    if None in main["longs"] or word(main["longs"]) != 0xFF:
        order_failures.append(f"samplers of the line beyond one period read {main['longs']}")
    ratio = 3 * main["lock_delay"] / PERIOD
    if not 1 < ratio < 2:
        order_failures.append(f"the outputs stand for a line at {ratio:.2f} T, not between T and 2T")
    if main["swing"] < 0.9 * vdd:
        order_failures.append(f"the taps swing {main['swing']:.3f} V")
    return window_failures, hold_failures, order_failures, edges, placement, ratio


def figures_of(found, main, vdd):
    window_failures, hold_failures, order_failures, edges, placement, ratio = judge(main, vdd)
    zeros = [row["offset"] for period in main["periods"] for row in period if row["target"] == 0]
    figures = {
        "detect_ok": float(not order_failures),
        "window_ok": float(not window_failures),
        "hold_ok": float(not hold_failures),
        "order_lock_bits": float(word([bit or 0 for bit in main["orders"]])),
        "order_long_bits": float(word([bit or 0 for bit in main["longs"]])),
        "long_ratio": ratio,
        "delta_ps": min(edges.values()) * 1e12,
        "window_early_ps": edges["early"] * 1e12,
        "window_late_ps": edges["late"] * 1e12,
        "placement_error_ps": placement * 1e12,
        "wdelay_ps": main["wdelay"] * 1e12,
        "flop_clkb_ps": main["flop_clkb"] * 1e12,
        "hold_clear_ps": main["hold_clear"] * 1e12,
        "path_ref_ps": main["path_ref"] * 1e12,
        "path_fb_ps": main["path_fb"] * 1e12,
        "ref_lead_ps": (main["path_fb"] - main["path_ref"]) * 1e12,
        "lock_offset_ps": float(np.mean(zeros)) * 1e12,
        "lock_delay_ps": main["lock_delay"] * 1e12,
        "lock_vctrl_v": found["lock"]["vctrl_v"],
        "lock_band": float(found["lock"]["band"]),
    }
    return figures, order_failures + window_failures + hold_failures


FORMATS = {"detect_ok": "{:.0f}", "window_ok": "{:.0f}", "hold_ok": "{:.0f}", "order_lock_bits": "{:.0f}",
           "order_long_bits": "{:.0f}", "lock_band": "{:.0f}", "lock_vctrl_v": "{:.4f}", "long_ratio": "{:.3f}"}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise SystemExit(f"order_post: environment not set ({error})")
    try:
        found = parse_log((folder / "run.log").read_text(errors="replace"))
        main_run = read_main(read_wrdata(folder / "main.txt"), found["plan"], vdd)
        figures, failures = figures_of(found, main_run, vdd)
    except (OSError, WaveError) as error:
        raise SystemExit(f"order_post: {error}")
    for text in failures:
        print(f"order_post: {text}", file=sys.stderr)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SystemExit(f"order_post: {name} is not finite")
        print(f"{name} = {FORMATS.get(name, '{:.2f}').format(value)}")


if __name__ == "__main__":
    main()
