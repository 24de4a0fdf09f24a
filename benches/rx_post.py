#!/usr/bin/env python3
"""Figures of the rx bench from the waveforms and placement lines that benches/rx.sp writes."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.waves import WaveError, crossings, finite, need, read_wrdata, supply  # noqa: E402

PERIOD = 200e-12
START = 40e-12
TRIM_MARGIN = 0.2
GAIN_STEP = 0.05
DCC_SKEW = 8e-12
LOOP_STEP = 0.005
RX_SETTLE = 3
DCC_CYCLES = 150
DCC_SETTLE = 110
RELEASE_CYCLES = 80
HOLD_SETTLE = 3
RELEASE_CYCLE = 10
RELEASE_WINDOW = 1e-9
STIMULUS_TOLERANCE = 0.05e-12

# the deck places the dcc cases from its own meas; the same figures from the saved waves must agree
BALANCE_TOLERANCE = 0.1e-3
GAIN_TOLERANCE = 0.05
STATE_TOLERANCE = 0.05e-3
ABORTS = ("timestep too small", "simulation interrupted", "aborted")

RX_CASES = ["low", "under", "mid", "over", "high", "cm030", "cm045"]
GAIN_CASES = ["low", "under", "mid", "over", "high"]

# name, trim held at the balance plus this offset (None leaves trim free), hold
DCC_CASES = [
    ("long4", 0.0, 0),
    ("long0", 0.0, 0),
    ("loop_lo", -LOOP_STEP, 0),
    ("loop_hi", LOOP_STEP, 0),
    ("free", None, 0),
    ("stopped", None, 0),
    ("release", None, 1),
]
# the release case runs fewer cycles than the others, in a part of its own
LONG_CASES = {"release"}
# filter probes: a long ph4 and a long ph0, each with its filters started at two levels
PROBES = {"p4": DCC_SKEW, "p0": -DCC_SKEW}
PROBE_SHIFTS = {"a": 0.0, "b": -0.01}
PROBE_SETTLE = 8

FIGURES = {
    "duty_pct": "{:.3f}",
    "duty_span_pct": "{:.3f}",
    "duty_cm030_pct": "{:.3f}",
    "duty_cm045_pct": "{:.3f}",
    "edge_ps": "{:.3f}",
    "skew_ps": "{:.3f}",
    "rx_delay_ps": "{:.3f}",
    "rx_power_mw": "{:.4f}",
    "duty_ref_pct": "{:.3f}",
    "ref_balance_v": "{:.4f}",
    "duty_gain_pct_per_v": "{:.3f}",
    "dcc_sign_ok": "{:.0f}",
    "dcc_long4_na": "{:.3f}",
    "dcc_long0_na": "{:.3f}",
    "dcc_gain_na_per_ps": "{:.3f}",
    "dcc_cap_ff": "{:.1f}",
    "dcc_tau_ns": "{:.2f}",
    "dcc_bw_mhz": "{:.3f}",
    "dcc_balance_v": "{:.4f}",
    "dcc_residual_ps": "{:.3f}",
    "dcc_duty_error_pct": "{:.4f}",
    "dcc_hold_error_mv": "{:.3f}",
    "dcc_release_step_mv": "{:.3f}",
    "dcc_release_slope_pct": "{:.1f}",
    "dcc_stopped_rate_pct": "{:.2f}",
    "obuf_delay_ps": "{:.3f}",
    "obuf_edge_ps": "{:.3f}",
    "obuf_power_uw": "{:.3f}",
    "detbuf_delay_ps": "{:.3f}",
}


def high_fraction(time, value, level, start=0.0):
    """Share of each whole cycle after start that value spends above level."""
    rises = crossings(time, value, level)
    falls = crossings(time, value, level, rising=False)
    rises = rises[rises >= start]
    if len(rises) < 3:
        raise WaveError(f"{len(rises)} rising edges after {start:.3e} s, at least 3 are needed")
    periods = np.diff(rises)
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.1):
        raise WaveError("the period varies by more than 10%, so the wave has a glitch or a missing edge")
    high = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if len(inside) != 1:
            raise WaveError(f"{len(inside)} falling edges in the cycle from {first:.4e} s")
        high.append(inside[0] - first)
    return float(np.sum(high) / (rises[-1] - rises[0]))


def transitions(time, value, low, high, start=0.0):
    """20-80% style rise and fall times: each edge from the last crossing of one level to the other."""
    result = {}
    for rising, begin, end in ((True, low, high), (False, high, low)):
        starts = crossings(time, value, begin, rising)
        ends = crossings(time, value, end, rising)
        ends = ends[ends >= start]
        times = []
        for stop in ends:
            before = starts[starts < stop]
            if len(before):
                times.append(stop - before[-1])
        if not times:
            raise WaveError(f"no {'rising' if rising else 'falling'} edge between {low} and {high} V")
        result["rise" if rising else "fall"] = np.array(times)
    return result["rise"], result["fall"]


def worst_edge(time, values, vdd, start=0.0):
    """Slowest 20-80% edge over several waves."""
    return max(max(np.max(rise), np.max(fall))
               for rise, fall in (transitions(time, value, 0.2 * vdd, 0.8 * vdd, start) for value in values))


def nearest_after(edges, before):
    """For each time in before, the first edge after it (nan when none)."""
    index = np.searchsorted(edges, before, side="right")
    found = np.full(len(before), np.nan)
    inside = index < len(edges)
    found[inside] = edges[index[inside]]
    return found


def delay(time, source, output, source_level, output_level, start=0.0, inverting=False):
    """Mean of the rising and falling delays from source to output."""
    delays = []
    for rising in (True, False):
        begin = crossings(time, source, source_level, rising)
        begin = begin[begin >= start]
        end = crossings(time, output, output_level, rising != inverting)
        found = nearest_after(end, begin)
        found = found[np.isfinite(found)] - begin[np.isfinite(found)]
        if len(found) == 0:
            raise WaveError("output never follows its input")
        delays.append(np.mean(found))
    return float(np.mean(delays))


def skew(time, true, complement, level, start=0.0):
    """Signed ck-to-ckb crossing offset of largest size, true edge against the opposite complement edge."""
    worst = None
    for rising in (True, False):
        edges = crossings(time, true, level, rising)
        edges = edges[edges >= start]
        other = crossings(time, complement, level, not rising)
        if len(edges) == 0 or len(other) == 0:
            raise WaveError("ck or ckb has no edge to compare")
        index = np.clip(np.searchsorted(other, edges), 1, len(other) - 1)
        nearest = np.where(np.abs(other[index - 1] - edges) <= np.abs(other[index] - edges),
                           other[index - 1], other[index])
        offset = nearest - edges
        largest = offset[np.argmax(np.abs(offset))]
        if worst is None or abs(largest) > abs(worst):
            worst = largest
    return float(worst)


def mean_over(time, value, start, stop):
    """Time average of a piecewise-linear wave between start and stop."""
    if not (time[0] <= start < stop <= time[-1]):
        raise WaveError(f"window {start:.3e} to {stop:.3e} s is outside the data")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, value)
    return float(np.trapezoid(levels, points) / (stop - start))


def sign_ok(long4, long0):
    """1 when trim is pulled down for a long ph4 and up for a long ph0."""
    return 1.0 if long4 < 0 < long0 else 0.0


def zero_crossing(low_v, low_i, high_v, high_i):
    """Trim voltage at which the line through two (voltage, current) points meets zero current."""
    if high_v == low_v or high_i == low_i:
        raise WaveError("balance points coincide, so no zero can be found")
    return low_v - low_i * (high_v - low_v) / (high_i - low_i)




def supply_devices(netlist, cell="rx"):
    """Devices of cell that connect to its vdd pin, as (name, sign) with the supply current sign * ids.

    The receiver shares the clock input cell's supply, so its own draw is taken from the channel
    currents of these devices.
    """
    text = Path(netlist).read_text() if Path(netlist).is_file() else ""
    match = re.search(rf"(?ims)^\.subckt {cell} (.*?)$(.*?)^\.ends", text)
    if not match:
        raise WaveError(f"{netlist} holds no subcircuit {cell}")
    ports = match.group(1).lower().split()
    if "vdd" not in ports:
        raise WaveError(f"{cell} has no vdd pin")
    devices = []
    for line in match.group(2).lower().splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*.+":
            continue
        kind = fields[0][0]
        if kind == "c":
            continue
        if kind != "n":
            if "vdd" in fields[1:3]:
                raise WaveError(f"{fields[0]} of {cell} connects to vdd and is not a transistor")
            continue
        drain, source, model = fields[1], fields[3], fields[5]
        if "vdd" not in (drain, source):
            continue
        if drain == source:
            raise WaveError(f"{fields[0]} of {cell} has both ends on vdd")
        devices.append((fields[0], 1 if drain == "vdd" else -1))
        if not model.startswith(("nmos", "pmos")):
            raise WaveError(f"{fields[0]} of {cell} has an unknown model {model}")
    if not devices:
        raise WaveError(f"no device of {cell} connects to vdd")
    return devices


def filter_levels(vdd, difference, states=None, joined=False):
    """Starting levels of the dcc's filters (low4, low0) for a ph4 minus ph0 high time of difference.

    Each filter settles at its inverter's mean output, vdd times the inverter input's low time plus
    an offset from the inverter's own edges, and ripples about it. states gives, for the probes'
    differences, the offsets (low0, low4) of the settled means and of the ripple at the run's start,
    and is interpolated in difference. A filter pair joined by a switch starts at the mean of the two.
    """
    high4 = PERIOD / 2 + difference / 2
    ideal4, ideal0 = vdd * (1 - high4 / PERIOD), vdd * high4 / PERIOD
    if states is None:
        return ideal4, ideal0
    (first, low), (second, high) = sorted(states.items())
    share = (difference - first) / (second - first)
    offset0, offset4, ripple0, ripple4 = (a + share * (b - a) for a, b in zip(low, high))
    if joined:
        level = (ideal4 + offset4 + ideal0 + offset0) / 2
        return level, level
    return ideal4 + offset4 + ripple4, ideal0 + offset0 + ripple0





def dcc_cases(balance, slope, names=None):
    """ph4 minus ph0 high time and held trim of each dcc case.

    slope is the receiver's high-time difference per volt of trim, so the loop cases see what the
    receiver would give at their trim.
    """
    cases = {}
    for name, offset, hold in DCC_CASES:
        if names is not None and name not in names:
            continue
        if name == "long0":
            difference = -DCC_SKEW
        elif name == "long4" or offset is None:
            difference = DCC_SKEW
        else:
            difference = slope * offset
        trim = None if offset is None else balance + offset
        cases[name] = (difference, trim, hold)
    return cases



def crossing_level(levels, values, target):
    """First level at which a piecewise-linear curve through (levels, values) meets target, and its slope there."""
    levels, values = np.asarray(levels, float), np.asarray(values, float)
    if len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise WaveError("levels must rise")
    for k in range(len(levels) - 1):
        low, high = values[k] - target, values[k + 1] - target
        if low == 0 or low * high < 0:
            slope = (values[k + 1] - values[k]) / (levels[k + 1] - levels[k])
            return levels[k] - low / slope, float(slope)
    raise WaveError(f"the curve never reaches {target}")


def rx_figures(columns, vdd, supply_list):
    time = need(columns, "time")[0]
    level = vdd / 2
    start = START + RX_SETTLE * PERIOD
    duty, duty_ref = {}, {}
    for name in RX_CASES:
        duty[name] = 100 * high_fraction(time, need(columns, f"ck_{name}")[0], level, start)
    for name in GAIN_CASES:
        duty_ref[name] = 100 * high_fraction(time, need(columns, f"ref_{name}")[0], level, start)

    ck, ckb, inp, inn = need(columns, "ck_mid", "ckb_mid", "inp_mid", "inn_mid")
    waves = need(columns, *[f"{side}_{name}" for name in RX_CASES for side in ("ck", "ckb")])
    channels = need(columns, *[f"@n.xclk_mid.xrx.{device}[ids]" for device, _ in supply_list])
    current = sum(sign * channel for (_, sign), channel in zip(supply_list, channels))
    rx_power = vdd * mean_over(time, current, start, start + 4 * PERIOD)
    if rx_power <= 0:
        raise WaveError("the receiver draws no supply current")

    a, y, obuf_current = need(columns, "a_obuf", "y_obuf", "i(vdd_obuf)")
    obuf_power = -vdd * mean_over(time, obuf_current, start, start + 4 * PERIOD)
    if obuf_power <= 0:
        raise WaveError("the output buffer draws no supply current")
    a_det, y_det = need(columns, "a_detbuf", "y_detbuf")

    # ref's duty against trim, for the dcc's operating point and loop gain
    trims = [TRIM_MARGIN, vdd / 2 - GAIN_STEP, vdd / 2, vdd / 2 + GAIN_STEP, vdd - TRIM_MARGIN]
    balance, gain = crossing_level(trims, [duty_ref[name] for name in GAIN_CASES], 50.0)

    return {
        "duty_pct": duty["mid"],
        "duty_span_pct": duty["high"] - duty["low"],
        "duty_cm030_pct": duty["cm030"],
        "duty_cm045_pct": duty["cm045"],
        "duty_ref_pct": duty_ref["mid"],
        "ref_balance_v": balance,
        "duty_gain_pct_per_v": gain,
        "edge_ps": worst_edge(time, waves, vdd, start) * 1e12,
        "skew_ps": skew(time, ck, ckb, level, start) * 1e12,
        "rx_delay_ps": delay(time, inp - inn, ck, 0.0, level, start) * 1e12,
        "rx_power_mw": rx_power * 1e3,
        "obuf_delay_ps": delay(time, a, y, level, level, start) * 1e12,
        "obuf_edge_ps": worst_edge(time, [y], vdd, start) * 1e12,
        "obuf_power_uw": obuf_power * 1e6,
        "detbuf_delay_ps": delay(time, a_det, y_det, level, level, start) * 1e12,
    }



def filter_states(columns, vdd):
    """Offsets of the dcc filters' settled means and of their ripple at the run's start, by probe difference.

    An inverter's mean output sags towards its filter's level through its own resistance, so the two
    copies of each probe, whose filters start apart, give that dependence and the level at which filter
    and inverter agree. The ripple offset is the filter's level at each rise of ph4 less its mean,
    because a run's stimulus rests until its first rise and the filters hardly move before it.
    """
    time = need(columns, "time")[0]
    states = {}
    for probe, difference in PROBES.items():
        ph4 = need(columns, f"ph4_{probe}")[0]
        rises = crossings(time, ph4, vdd / 2)
        rises = rises[rises >= START + PROBE_SETTLE * PERIOD]
        if len(rises) < 3:
            raise WaveError(f"probe {probe} has fewer than three rising edges of ph4 to average between")
        first, last = rises[0], rises[-1]
        ideal4, ideal0 = filter_levels(vdd, difference)
        result = {}
        for side, ideal in (("0", ideal0), ("4", ideal4)):
            points = []
            for suffix in PROBE_SHIFTS:
                output, level = need(columns, f"x{probe}{suffix}.ph{side}b", f"x{probe}{suffix}.low{side}")
                points.append((mean_over(time, level, first, last), mean_over(time, output, first, last),
                               float(np.mean(np.interp(rises, time, level)))))
            (level_a, output_a, start_a), (level_b, output_b, start_b) = points
            if level_a == level_b:
                raise WaveError("the probes' filters sit at one level, so the inverter's sag cannot be found")
            sag = (output_a - output_b) / (level_a - level_b)
            if not 0 <= sag < 0.5:
                raise WaveError(f"the inverter's mean output moves by {sag:.2f} of its filter's level")
            settled = (output_a - sag * level_a) / (1 - sag)
            result[side] = (settled - ideal, (start_a - level_a + start_b - level_b) / 2)
        states[difference] = (result["0"][0], result["4"][0], result["0"][1], result["4"][1])
    return states


def difference_per_volt(gain_pct_per_v):
    """ph4 minus ph0 high time per volt of trim, for a duty gain of ref in % per volt.

    The line passes ref's high time on to ph4, and ph0 is its complement, so the difference moves by
    twice the change in ref's high time.
    """
    return 2 * PERIOD * gain_pct_per_v / 100


def check_stimulus(columns, cases, vdd, start):
    """The driven high times, so a garbled stimulus cannot pass as a sign test."""
    time = need(columns, "time")[0]
    for name, (difference, _, _) in cases.items():
        ph4, ph0 = need(columns, f"ph4_{name}", f"ph0_{name}")
        measured = (high_fraction(time, ph4, vdd / 2, start) - high_fraction(time, ph0, vdd / 2, start)) * PERIOD
        if abs(measured - difference) > STIMULUS_TOLERANCE:
            raise WaveError(f"ph4 of case {name} is high {measured * 1e12:+.2f} ps longer than ph0, "
                            f"not {difference * 1e12:+.2f} ps")


def window_slope(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise WaveError(f"fewer than three points between {start:.3e} and {stop:.3e} s")
    return float(np.polyfit(time[inside], value[inside], 1)[0])


def dcc_figures(columns, release_columns, vdd, balance, gain_pct_per_v):
    time = need(columns, "time")[0]
    start = START + DCC_SETTLE * PERIOD
    stop = START + (DCC_CYCLES - 1) * PERIOD
    slope = difference_per_volt(gain_pct_per_v)
    if slope <= 0:
        raise WaveError("the receiver's duty falls with trim, so the duty loop has no negative feedback")
    cases = dcc_cases(balance, slope)
    check_stimulus(columns, {name: case for name, case in cases.items() if name not in LONG_CASES}, vdd, start)

    current = {}
    for name, (_, trim, _) in cases.items():
        if trim is not None:
            current[name] = mean_over(time, need(columns, f"i(vtrim_{name})")[0], start, stop)

    # ngspice gives a source's current flowing into its positive node, which is the dcc's output
    long4, long0 = current["long4"], current["long0"]
    gain = (long0 - long4) / (2 * DCC_SKEW)

    # the free case's slope at the same difference as long4 gives the integrating capacitance
    free_slope = window_slope(time, need(columns, "trim_free")[0], start, stop)
    capacitance = long4 / free_slope if free_slope else -1.0
    if capacitance <= 0:
        raise WaveError("the free trim moves against the current of the held case")

    # the two loop cases see the receiver's own difference at their trim, so the current's slope
    # against trim is the loop's conductance and its zero is where the loop settles
    low_trim, high_trim = cases["loop_lo"][1], cases["loop_hi"][1]
    conductance = -(current["loop_hi"] - current["loop_lo"]) / (high_trim - low_trim)
    if conductance <= 0:
        raise WaveError("the dcc's current rises with trim, so the duty loop has no negative feedback")
    tau = capacitance / conductance
    settled = zero_crossing(low_trim, current["loop_lo"], high_trim, current["loop_hi"])
    residual = slope * (settled - balance)

    # trim's drift with run low and the same long ph4 as the free case
    stopped_slope = window_slope(time, need(columns, "trim_stopped")[0], start, stop)

    # trim while held against a long ph4, then any step at release beyond the integration
    time = need(release_columns, "time")[0]
    release_stop = START + (RELEASE_CYCLES - 1) * PERIOD
    check_stimulus(release_columns, {name: cases[name] for name in LONG_CASES}, vdd, START + HOLD_SETTLE * PERIOD)
    released = need(release_columns, "trim_release")[0]
    edge = START + RELEASE_CYCLE * PERIOD
    hold_error = mean_over(time, released, START + HOLD_SETTLE * PERIOD, edge - PERIOD) - vdd / 2
    before = float(np.interp(edge, time, released))
    after = float(np.interp(edge + RELEASE_WINDOW, time, released))
    step = after - before - free_slope * RELEASE_WINDOW
    release_slope = window_slope(time, released, edge + 5 * RELEASE_WINDOW, release_stop)

    return {
        "dcc_sign_ok": sign_ok(long4, long0),
        "dcc_long4_na": long4 * 1e9,
        "dcc_long0_na": long0 * 1e9,
        "dcc_gain_na_per_ps": gain * 1e-3,
        "dcc_cap_ff": capacitance * 1e15,
        "dcc_tau_ns": tau * 1e9,
        "dcc_bw_mhz": 1 / (2 * math.pi * tau) * 1e-6,
        "dcc_balance_v": settled,
        "dcc_residual_ps": residual * 1e12,
        "dcc_duty_error_pct": residual / (2 * PERIOD) * 100,
        "dcc_hold_error_mv": hold_error * 1e3,
        "dcc_release_step_mv": step * 1e3,
        "dcc_release_slope_pct": release_slope / free_slope * 100,
        "dcc_stopped_rate_pct": abs(stopped_slope / free_slope) * 100,
    }


def parse_log(text):
    """Placement that the deck printed: ref's balance and gain, the probes' filter states and the dcc case starts."""
    errors, place, states, starts = [], None, {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue

        # ngspice can abort a transient and still go on with the control block
        lowered = line.strip().lower()
        if lowered.startswith("error") or any(sign in lowered for sign in ABORTS):
            errors.append(line.strip())
            continue
        if fields[0] == "rxerror":
            errors.append(" ".join(fields[1:]))
            continue
        if fields[0] not in ("rxplace", "rxstate", "rxcases"):
            continue
        try:
            if fields[0] == "rxstate":
                if len(fields) != 6 or fields[1] not in PROBES:
                    raise ValueError
                states[PROBES[fields[1]]] = tuple(float(value) for value in fields[2:])
                continue
            values = [float(value) for value in fields[1:]]
        except ValueError:
            raise WaveError(f"unparsed placement line: {line.strip()}") from None
        if fields[0] == "rxplace" and len(values) == 2:
            place = tuple(values)
        elif fields[0] == "rxcases" and len(values) == 11:
            starts = values
        else:
            raise WaveError(f"unparsed placement line: {line.strip()}")
    if errors:
        raise WaveError("; ".join(errors))
    if place is None:
        raise WaveError("the deck printed no balance")
    if set(states) != set(PROBES.values()):
        raise WaveError("the deck printed no filter state for every probe")
    if starts is None:
        raise WaveError("the deck printed no dcc case starts")
    return {"balance": place[0], "gain": place[1], "states": states, "cases": starts}


def check_placement(placement, figures, states, vdd):
    """The deck's placement against the same figures taken from its saved waves."""
    balance, gain = placement["balance"], placement["gain"]
    if abs(balance - figures["ref_balance_v"]) > BALANCE_TOLERANCE:
        raise WaveError(f"the deck placed the dcc at {balance:.5f} V, the waves give {figures['ref_balance_v']:.5f} V")
    if abs(gain - figures["duty_gain_pct_per_v"]) > GAIN_TOLERANCE:
        raise WaveError(f"the deck took a duty gain of {gain:.3f} %/V, the waves give "
                        f"{figures['duty_gain_pct_per_v']:.3f} %/V")
    for difference, state in states.items():
        if any(abs(a - b) > STATE_TOLERANCE for a, b in zip(placement["states"][difference], state)):
            raise WaveError(f"the deck's filter state at {difference * 1e12:+.0f} ps differs from its probes' waves")

    # case starts as the deck wrote them: balance, slope, then low0 and low4 of long4, long0, loop_lo, loop_hi, joined
    written = placement["cases"]
    slope = difference_per_volt(gain)
    if abs(written[0] - balance) > 1e-6 or abs(written[1] - slope) > 1e-3 * abs(slope):
        raise WaveError("the deck's dcc cases are not placed at its own balance and gain")
    cases = dcc_cases(balance, slope)
    expected = []
    for name in ("long4", "long0", "loop_lo", "loop_hi"):
        low4, low0 = filter_levels(vdd, cases[name][0], placement["states"])
        expected += [low0, low4]
    expected.append(filter_levels(vdd, DCC_SKEW, placement["states"], joined=True)[0])
    if any(abs(a - b) > STATE_TOLERANCE for a, b in zip(written[2:], expected)):
        raise WaveError("the deck started the dcc filters away from its probes' levels")


def measure(folder, vdd):
    """Every figure of the bench from a run folder of benches/rx.sp."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise WaveError(f"{log}: no such file")
    placement = parse_log(log.read_text())
    supply_list = supply_devices(folder / "cells.spice")
    columns = read_wrdata(folder / "rx.txt")
    saved = {name[len("@n.xclk_mid.xrx."):-len("[ids]")] for name in columns if name.startswith("@n.xclk_mid.xrx.")}
    if saved != {device for device, _ in supply_list}:
        raise WaveError("the deck saves the channel currents of " + ", ".join(sorted(saved)) +
                        ", the receiver's devices on vdd are " + ", ".join(sorted(d for d, _ in supply_list)))
    figures = rx_figures(columns, vdd, supply_list)
    states = filter_states(read_wrdata(folder / "probe.txt"), vdd)
    check_placement(placement, figures, states, vdd)
    figures.update(dcc_figures(read_wrdata(folder / "dcc.txt"), read_wrdata(folder / "release.txt"), vdd,
                               placement["balance"], placement["gain"]))
    return figures


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR", "")
        if not folder or not Path(folder).is_dir():
            raise WaveError("SIGNOFF_DIR must name the run folder")
        figures = measure(folder, supply())
    except WaveError as error:
        print(f"rx: {error}", file=sys.stderr)
        return 1

    for name, form in FIGURES.items():
        print(f"{name} = {form.format(finite(float(figures[name]), name))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
