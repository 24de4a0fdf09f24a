#!/usr/bin/env python3
"""Receiver, duty-correction and buffer bench."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.cpu import children_minutes  # noqa: E402
from benches.waves import WaveError, crossings, finite, need, read_wrdata, supply  # noqa: E402

PERIOD = 200e-12
START = 40e-12
INPUT_SWING = 0.1
INPUT_EDGE = 30e-12
INPUT_CM = 0.375
CMOS_EDGE = 15e-12
TRIM_MARGIN = 0.2
GAIN_STEP = 0.05
DCC_SKEW = 8e-12
LOOP_STEP = 0.005
BAND = 0
CLKIN = Path(__file__).resolve().parent.parent / "circuits" / "clkin.spice"

RX_CYCLES = 8
RX_SETTLE = 3
RX_STEP = "2p"
DCC_CYCLES = 150
DCC_SETTLE = 110
# a 5 ps ceiling moved the held currents by 15 to 30 nA, 0.3 to 0.5 ps of residual
DCC_STEP = "2p"
RELEASE_CYCLES = 80
HOLD_SETTLE = 3
RELEASE_CYCLE = 10
RELEASE_WINDOW = 1e-9
STIMULUS_TOLERANCE = 0.05e-12

RX_CASES = [
    ("low", "trim_low", INPUT_CM),
    ("under", "trim_under", INPUT_CM),
    ("mid", "trim_mid", INPUT_CM),
    ("over", "trim_over", INPUT_CM),
    ("high", "trim_high", INPUT_CM),
    ("cm030", "trim_mid", 0.30),
    ("cm045", "trim_mid", 0.45),
]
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
# the release case needs a longer run than the others, so it has a deck of its own
LONG_CASES = {"release"}
# filter probes: a long ph4 and a long ph0, each with its filters started at two levels
PROBES = {"p4": DCC_SKEW, "p0": -DCC_SKEW}
PROBE_SHIFTS = {"a": 0.0, "b": -0.01}
PROBE_CYCLES = 20
PROBE_SETTLE = 8
# cases run with rel and search low, as in START and RELEASE
STOPPED = {"stopped"}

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


def square(cm, amplitude, edge, cycles, start, high=None, invert=False):
    """PWL points of a clock that rests at its mean until its first rising crossing at start.

    Edges are linear with edge as the 10-90% time. The clock is high for high (T/2 by default)
    in every period; invert mirrors it about cm, which gives the complement with the same edges.
    """
    high = PERIOD / 2 if high is None else high
    ramp = edge / 0.8
    sign = -1 if invert else 1
    points = [(0.0, cm), (start, cm)]
    cross = start
    for k in range(2 * cycles):
        level = 1 if k % 2 == 0 else -1
        if k:
            points.append((cross - ramp / 2, cm - level * amplitude))
        points.append((cross + ramp / 2, cm + level * amplitude))
        cross += high if level > 0 else PERIOD - high
    return " ".join(f"{t * 1e12:.3f}p {cm + sign * (v - cm):.5f}" for t, v in points)


def cmos_clock(vdd, cycles, start, high=None, invert=False):
    """A full-swing clock as a PWL about vdd/2."""
    return square(vdd / 2, vdd / 2, CMOS_EDGE, cycles, start, high, invert)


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


def dcc_stimulus(name, difference, vdd, cycles, start=START):
    """ph4 and its complement ph0 through 500 ohm, with ph4 minus ph0 high time equal to difference."""
    high4 = PERIOD / 2 + difference / 2
    return [
        f"vph4_{name} s4_{name} 0 pwl({cmos_clock(vdd, cycles, start, high4)})",
        f"vph0_{name} s0_{name} 0 pwl({cmos_clock(vdd, cycles, start, high4, invert=True)})",
        f"r4_{name} s4_{name} ph4_{name} {{500*res_scale}}",
        f"r0_{name} s0_{name} ph0_{name} {{500*res_scale}}",
    ]


def rx_deck(header, netlist, vdd, supply_list, band=BAND):
    lines = ["* rx bench: receivers with the product's next stages, and the buffers", f".include {header}",
             f".include {netlist}", f".include {CLKIN}",
             f".param trim_low={TRIM_MARGIN} trim_mid={{vdd/2}} trim_high={{vdd-{TRIM_MARGIN}}}",
             f".param trim_under={{vdd/2-{GAIN_STEP}}} trim_over={{vdd/2+{GAIN_STEP}}}",
             "vdd vdd 0 {vdd}", "vctrl vctrl 0 {vdd/2}"]
    start = START

    # band bits from a driver of about 100 ohm
    for bit in range(3):
        lines += [f"vband{bit} bandsource{bit} 0 {vdd if band >> bit & 1 else 0}",
                  f"rband{bit} bandsource{bit} band{bit} {{100*res_scale}}"]

    initial, guesses = [], []
    for name, trim, cm in RX_CASES:
        lines += [
            f"vtrim_{name} trim_{name} 0 {{{trim}}}",
            f"vp_{name} sp_{name} 0 pwl({square(cm, INPUT_SWING, INPUT_EDGE, RX_CYCLES, start)})",
            f"vn_{name} sn_{name} 0 pwl({square(cm, INPUT_SWING, INPUT_EDGE, RX_CYCLES, start, invert=True)})",
            f"rp_{name} sp_{name} inp_{name} {{50*res_scale}}",
            f"rn_{name} sn_{name} inn_{name} {{50*res_scale}}",
            f"xclk_{name} inp_{name} inn_{name} trim_{name} vctrl band0 band1 band2 ck_{name} ckb_{name} "
            f"ref_{name} refb_{name} refd_{name} vbnaux_{name} vbpaux_{name} vdd 0 clkin",
            f"xdiv_{name} ck_{name} clk625_{name} vdd 0 div8",
            f"cwireclk625_{name} clk625_{name} 0 {{0.15f*wire_scale}}",
        ]

        # the divider's dynamic nodes and the receiver's latch leave the operating point unsolved
        # unless they start from a state
        initial += [f"v(xdiv_{name}.{node}{stage})=0" for stage in (1, 2, 3) for node in "qxy"]
        initial += [f"v(xclk_{name}.xrx.ya)=0", f"v(xclk_{name}.xrx.yb)={vdd}"]
        guesses.append(f"v(ref_{name})=0")

    # taps through 500 ohm with 15 ps edges
    for block, load in (("obuf", ["cout_obuf y_obuf 0 {10f*cap_scale}"]),
                        ("detbuf", ["nfan_n fan_detbuf y_detbuf 0 0 nmos_rvt l=21n nfin=6",
                                    "nfan_p fan_detbuf y_detbuf vdd vdd pmos_rvt l=21n nfin=6",
                                    "croute_detbuf y_detbuf 0 {1f*wire_scale}",
                                    "cfan_detbuf fan_detbuf 0 {1f*wire_scale}"])):
        lines += [
            f"vdd_{block} vdd_{block} 0 {{vdd}}",
            f"vtap_{block} s_{block} 0 pwl({cmos_clock(vdd, RX_CYCLES, start)})",
            f"rtap_{block} s_{block} a_{block} {{500*res_scale}}",
            f"ctap_{block} a_{block} 0 {{2f*wire_scale}}",
            f"x{block} a_{block} y_{block} vdd_{block} 0 {block}",
            *load,
        ]

    stop = start + RX_CYCLES * PERIOD
    vectors = []
    for name, _, _ in RX_CASES:
        vectors += [f"ck_{name}", f"ckb_{name}", f"ref_{name}"]
    vectors += ["inp_mid", "inn_mid", "a_obuf", "y_obuf", "i(vdd_obuf)", "a_detbuf", "y_detbuf"]
    vectors += [f"@n.xclk_mid.xrx.{device}[ids]" for device, _ in supply_list]
    saved = ["vdd_obuf#branch" if vector == "i(vdd_obuf)" else vector for vector in vectors]
    lines += [
        ".ic " + " ".join(initial),
        ".nodeset " + " ".join(guesses),

        # the samplers on ref and refb have floating nodes while their clocks rest
        ".options method=trap klu rshunt=1e9",
        ".save " + " ".join(saved),
        f".tran 1p {stop * 1e12:.0f}p 0 {RX_STEP}",
    ] + control("rx.dat", vectors)
    return "\n".join(lines) + "\n"


def control(data, vectors):
    """Control block of a deck: one thread, run, and the vectors written to data."""
    return [".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {data} " + " ".join(vectors), ".endc", ".end"]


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


def dcc_deck(header, netlist, vdd, balance, slope, filters, names, cycles, output="dcc"):
    """The dcc cases in names, each with its filters started where the probes found them to settle."""
    lines = ["* rx bench: duty-correction loop", f".include {header}", f".include {netlist}", "vdd vdd 0 {vdd}"]
    start = START
    initial = []
    cases = dcc_cases(balance, slope, names)
    for name, (difference, trim, hold) in cases.items():
        lines += dcc_stimulus(name, difference, vdd, cycles, start)
        lines += [
            f"xdcc_{name} ph0_{name} ph4_{name} hold_{name} rel_{name} search_{name} trim_{name} vdd 0 dcc",
            f"vrel_{name} rel_{name} 0 {0 if name in STOPPED else vdd}",
            f"vsearch_{name} search_{name} 0 0",
            f"croute_{name} trim_{name} 0 {{1f*wire_scale}}",
        ]
        if name == "release":
            edge = (start + RELEASE_CYCLE * PERIOD) * 1e12
            lines.append(f"vhold_{name} hold_{name} 0 pwl(0 {vdd} {edge:.1f}p {vdd} {edge + 15:.1f}p 0)")
        else:
            lines.append(f"vhold_{name} hold_{name} 0 {vdd * hold}")

        if trim is None:
            # a free trim carries the receiver's follower gate, its load in the core
            lines += [f"vrx_{name} rxin_{name} 0 {INPUT_CM}",
                      f"xrx_{name} rxin_{name} rxin_{name} trim_{name} rxck_{name} rxckb_{name} vdd 0 rx"]
            initial += [f"v(xrx_{name}.ya)=0", f"v(xrx_{name}.yb)={vdd}",
                        f"v(trim_{name})={vdd / 2 if hold else balance:.5f}"]
        else:
            lines.append(f"vtrim_{name} trim_{name} 0 {trim:.5f}")

        # filters start where they settle, or at their common level where a switch joins them
        low4, low0 = filter_levels(vdd, difference, filters, joined=bool(hold) or name in STOPPED)
        initial += [f"v(xdcc_{name}.low0)={low0:.6f}", f"v(xdcc_{name}.low4)={low4:.6f}"]

    stop = start + cycles * PERIOD
    vectors = []
    for name, (_, trim, _) in cases.items():
        vectors += [f"ph0_{name}", f"ph4_{name}"]
        vectors.append(f"trim_{name}" if trim is None else f"i(vtrim_{name})")
    lines += [
        ".ic " + " ".join(initial),
        ".options method=trap klu",
        f".tran 2p {stop * 1e12:.0f}p 0 {DCC_STEP}",
    ] + control(f"{output}.dat", vectors)
    return "\n".join(lines) + "\n"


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
    for name, _, _ in RX_CASES:
        duty[name] = 100 * high_fraction(time, need(columns, f"ck_{name}")[0], level, start)
    for name in GAIN_CASES:
        duty_ref[name] = 100 * high_fraction(time, need(columns, f"ref_{name}")[0], level, start)

    ck, ckb, inp, inn = need(columns, "ck_mid", "ckb_mid", "inp_mid", "inn_mid")
    waves = need(columns, *[f"{side}_{name}" for name, _, _ in RX_CASES for side in ("ck", "ckb")])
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


def probe_deck(header, netlist, vdd):
    lines = ["* rx bench: dcc filter probes", f".include {header}", f".include {netlist}", "vdd vdd 0 {vdd}",
             "vtrim trim 0 {vdd/2}"]
    initial, vectors = [], []
    for probe, difference in PROBES.items():
        lines += dcc_stimulus(probe, difference, vdd, PROBE_CYCLES)
        low4, low0 = filter_levels(vdd, difference)
        vectors.append(f"ph4_{probe}")
        for suffix, shift in PROBE_SHIFTS.items():
            name = f"x{probe}{suffix}"
            lines.append(f"{name} ph0_{probe} ph4_{probe} 0 vdd 0 trim vdd 0 dcc")
            initial += [f"v({name}.low0)={low0 + shift:.6f}", f"v({name}.low4)={low4 + shift:.6f}"]
            vectors += [f"{name}.{node}" for node in ("ph0b", "ph4b", "low0", "low4")]
    lines += [
        ".ic " + " ".join(initial),
        ".options method=trap klu",
        f".tran 2p {(START + PROBE_CYCLES * PERIOD) * 1e12:.0f}p 0 {DCC_STEP}",
    ] + control("probe.dat", vectors)
    return "\n".join(lines) + "\n"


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


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)
    text = log.read_text()

    # ngspice can abort a transient and still exit 0, so the log decides too
    lowered = text.lower()
    failed = [line for line in lowered.splitlines() if line.startswith("error")]
    for sign in ("simulation interrupted", "timestep too small", "aborted"):
        if sign in lowered:
            failed.append(sign)
    if result.returncode != 0 or failed:
        raise WaveError(f"ngspice failed on {deck} ({failed[0] if failed else 'exit code'}), see {log}")
    return read_wrdata(data)


def measure(folder, header, netlist, vdd, band=BAND):
    """Every figure of the bench, from its three decks run in folder."""
    folder = Path(folder)
    supply_list = supply_devices(netlist)
    columns = run_deck(folder, "rx", rx_deck(header, netlist, vdd, supply_list, band))
    figures = rx_figures(columns, vdd, supply_list)
    filters = filter_states(run_deck(folder, "probe", probe_deck(header, netlist, vdd)), vdd)
    balance, gain = figures["ref_balance_v"], figures["duty_gain_pct_per_v"]
    slope = difference_per_volt(gain)
    short = [name for name, _, _ in DCC_CASES if name not in LONG_CASES]
    main = run_deck(folder, "dcc", dcc_deck(header, netlist, vdd, balance, slope, filters, short, DCC_CYCLES))
    release = run_deck(folder, "release", dcc_deck(header, netlist, vdd, balance, slope, filters, LONG_CASES,
                                                   RELEASE_CYCLES, "release"))
    figures.update(dcc_figures(main, release, vdd, balance, gain))
    return figures


def main():
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", ""))
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not (header and netlist and folder.is_dir()):
            raise WaveError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        figures = measure(folder, header, netlist, supply())
    except WaveError as error:
        print(f"rx: {error}", file=sys.stderr)
        return 1

    for name, form in FIGURES.items():
        print(f"{name} = {form.format(finite(float(figures[name]), name))}")
    print(f"cpu_min = {children_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
