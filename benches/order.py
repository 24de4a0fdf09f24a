#!/usr/bin/env python3
"""Order bench: the order samplers, the early/late flop and the lock-window flops on the loaded line."""

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.waves import WaveError, crossings, finite, need, read_wrdata, supply  # noqa: E402

PERIOD = 200e-12
TAPS = 8
CYCLES_PER_SAMPLE = 8
CIRCUITS = ROOT / "circuits"
HIERARCHY = tuple(CIRCUITS / name for name in ("dline.spice", "clkin.spice", "front.spice", "detect.spice"))
HIERARCHY += (ROOT / "benches" / "loaded_line.spice",)

# forwarded clock
INPUT_CM = 0.375
INPUT_SWING = 0.1
INPUT_RAMP = 37.5e-12
FIRST_RISE = 150e-12
PI_CONTROLS = {"sel_even0": 0, "sel_even1": 0, "sel_odd0": 0, "sel_odd1": 0,
               "w0": 1, "w1": 1, "w2": 1, "w3": 1, "w4": 0, "w5": 0, "w6": 0, "w7": 0}

# ASAP7 aborts on "timestep too small" with a 4 ps ceiling on the line
MAX_STEP = "2p"

# operating point search, in the pump's compliance window
WINDOW_MARGIN = 0.2
FULL_SWING = 0.9
PROBE_STOP = 2.05e-9
PROBE_FROM = 1.65e-9
FIRST_STEP = 0.03
LARGEST_STEP = 0.1
LOCK_TOLERANCE = 1e-12
LOCK_PROBES = 10

# the starved rails settle over the first few cycles from the operating point
SETTLE = 1.65e-9
DIVIDER_START = 0.5e-9
TARGET_TOLERANCE = 5e-12
EVENT = 20e-12
SWEEP_FROM = 8e-12
SWEEP_STEP = 1.2e-12
SWEEP_CYCLES = 12
EDGE_GUARD = 50e-12
HOLD_READ = (100e-12, 700e-12)

# all-low divider start, one of the states its own bench reaches
DIVIDER_STATE = ("q1", "q2", "q3", "x1", "x2", "x3", "y1", "y2", "y3")

# a line at 1.5 T puts ph[k] where the locked line puts ph[3k mod 8], so a second detector
# wired in that order to the locked taps sees a line at 1.5 T with full swing
LONG_TAPS = [3 * k % TAPS for k in range(TAPS)]
LONG_STOP = 2.05e-9
LONG_FROM = 1.65e-9

FIGURES = {
    "detect_ok": "{:.0f}",
    "window_ok": "{:.0f}",
    "hold_ok": "{:.0f}",
    "order_lock_bits": "{:.0f}",
    "order_long_bits": "{:.0f}",
    "long_ratio": "{:.3f}",
    "delta_ps": "{:.2f}",
    "window_early_ps": "{:.2f}",
    "window_late_ps": "{:.2f}",
    "wdelay_ps": "{:.2f}",
    "flop_clkb_ps": "{:.2f}",
    "hold_clear_ps": "{:.2f}",
    "path_ref_ps": "{:.2f}",
    "path_fb_ps": "{:.2f}",
    "lock_offset_ps": "{:.2f}",
    "lock_delay_ps": "{:.2f}",
    "lock_vctrl_v": "{:.4f}",
    "lock_band": "{:.0f}",
}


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


def pairs(time, ref, fb, vdd, start, stop=math.inf):
    """Each rising ref edge between start and stop with the offset of the nearest fb rise (fb minus ref)."""
    ref_edges = crossings(time, ref, vdd / 2)
    fb_edges = crossings(time, fb, vdd / 2)
    ref_edges = ref_edges[(ref_edges >= start) & (ref_edges <= stop)]
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise WaveError("ref or fb has no rising edge")
    nearest = fb_edges[np.argmin(np.abs(fb_edges[None, :] - ref_edges[:, None]), axis=1)]
    offsets = nearest - ref_edges

    # a ref edge with no fb edge within half a period lies beyond the data's last fb edge
    keep = np.abs(offsets) < PERIOD / 2
    if not np.any(keep):
        raise WaveError("no ref edge has an fb edge within half a period")
    return ref_edges[keep], offsets[keep]


def offset(time, fb, ref, vdd, start, stop=math.inf):
    """Mean offset of fb's rising edges from the nearest rising edges of ref, between start and stop."""
    return float(np.mean(pairs(time, ref, fb, vdd, start, stop)[1]))


def delay(time, source, output, vdd, start, inverting=False):
    """Rising and falling delays from source to output, as the mean of each over the edges after start."""
    delays = []
    for rising in (True, False):
        begin = crossings(time, source, vdd / 2, rising)
        begin = begin[begin >= start]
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
            return math.inf
        total += rises[0] - previous
        previous = rises[0]
    return total


def swing(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveError(f"no data between {start:.3e} and {stop:.3e} s")
    return float(np.max(value[inside]) - np.min(value[inside]))


def raw_reads(time, wave, edges, vdd):
    """A flop's output half a period after each of its clock edges, None where undecided."""
    return [level_or_none(time, wave, edge + PERIOD / 2 - 5e-12, edge + PERIOD / 2 + 5e-12, vdd)
            for edge in edges]


def window_edge(offsets, reads):
    """Largest offset magnitude below which every cycle of a one-sided sweep reads in window.

    offsets carry one sign, reads are 0 (in window), 1 or None (undecided); the first cycle that is
    not 0, in order of magnitude, ends the defended window. A sweep that reads in window throughout
    defends its largest offset, which is then a lower bound of the edge.
    """
    if len(offsets) != len(reads) or not len(offsets):
        raise WaveError("sweep offsets and reads differ in length or are empty")
    magnitudes = np.abs(np.asarray(offsets, dtype=float))
    if np.any(np.sign(offsets) != np.sign(offsets[0])):
        raise WaveError("a window sweep must stay on one side of ref")
    order = np.argsort(magnitudes)
    defended = None
    for index in order:
        if reads[index] != 0:
            break
        defended = magnitudes[index]
    if defended is None:
        raise WaveError(f"no cycle of the sweep reads in window, down to {magnitudes.min() * 1e12:.1f} ps")
    return float(defended)


def hold_check(edges, events, held, judged=None):
    """Failures of the window hold: every flop event must be reported, and periods without one must read 0.

    edges are the rising clk625 edges, events the (rise, fall) times of one window flop's output,
    held[j] the hold output read after edges[j + 1], which reports the period from edges[j] to edges[j + 1].
    An event that rises within EDGE_GUARD of a sample edge may be reported in either period around it.
    Only the first judged periods (all by default) must read 0 without an event; a later held read
    serves only as the next period of an event at the last judged edge.
    """
    if len(held) != len(edges) - 1:
        raise WaveError("one held read is needed for each clk625 period")
    judged = len(held) if judged is None else judged
    failures = []
    for rise, fall in events:
        after = int(np.searchsorted(edges, rise))
        if after == 0 or after > judged:
            continue
        allowed = [after - 1]
        if edges[after] - rise < EDGE_GUARD and after < len(held):
            allowed.append(after)
        if not any(held[index] == 1 for index in allowed):
            failures.append(f"event at {rise * 1e9:.3f} ns not held")
    for index in range(judged):
        start, stop = edges[index], edges[index + 1]
        touched = any(rise < stop + EDGE_GUARD and fall > start - EDGE_GUARD for rise, fall in events)
        if not touched and held[index] != 0:
            failures.append(f"period from {start * 1e9:.3f} ns reads {held[index]} with no event")
    return failures


def high_intervals(time, wave, vdd, start):
    """(rise, fall) times of a logic output's high pulses after start; a pulse still high at the end falls there."""
    rises = crossings(time, wave, vdd / 2, True)
    falls = crossings(time, wave, vdd / 2, False)
    if wave[np.searchsorted(time, start)] > vdd / 2:
        rises = np.concatenate([[start], rises[rises > start]])
    rises = rises[rises >= start]
    intervals = []
    for rise in rises:
        later = falls[falls > rise]
        intervals.append((float(rise), float(later[0]) if len(later) else float(time[-1])))
    return intervals


def plan_main(periods, clear, latency, lock_offset):
    """Input high times that place ph0 at each period's target offsets, and the ref cycles of each period.

    clear is the first rising clk625 edge used, latency the delay from an input rise to the ref rise.
    ph0's rise in ref cycle n follows the fall of input cycle n - 1 by the line delay, so the high time
    of cycle n - 1 sets its offset. Returns the clk625 edges, the high times by input cycle, and the
    input cycle numbers of each period.
    """
    if not 0 <= latency < PERIOD:
        raise WaveError(f"input to ref latency of {latency * 1e12:.1f} ps is outside one period")
    edges = clear + np.arange(len(periods) + 1) * CYCLES_PER_SAMPLE * PERIOD
    first = int(math.floor((clear - FIRST_RISE - latency) / PERIOD)) + 1
    highs, period_cycles = {}, []
    for index, (_, targets) in enumerate(periods):
        if len(targets) != CYCLES_PER_SAMPLE:
            raise WaveError("a period holds 8 ref cycles")
        cycles = [first + index * CYCLES_PER_SAMPLE + k for k in range(CYCLES_PER_SAMPLE)]
        period_cycles.append(cycles)
        for cycle, target in zip(cycles, targets):
            highs[cycle - 1] = PERIOD / 2 + target - lock_offset
    return edges, highs, period_cycles


def judge_offsets(measured, targets, tolerance=TARGET_TOLERANCE):
    """Largest miss of the measured offsets against their targets."""
    if len(measured) != len(targets) or not len(measured):
        raise WaveError("offsets and targets differ in length or are empty")
    return float(np.max(np.abs(np.asarray(measured) - np.asarray(targets))))


def subckt_ports(path, name):
    text = Path(path).read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [field for field in fields[2:] if "=" not in field]
    raise WaveError(f"{path}: no subckt {name}")


def input_pwl(highs, cycles, invert=False):
    """Forwarded clock about its common mode: it falls from the common mode half a period before cycle 0,
    and cycle n rises at FIRST_RISE + n T and falls highs[n] later."""
    sign = -1 if invert else 1
    high, low = INPUT_CM + sign * INPUT_SWING, INPUT_CM - sign * INPUT_SWING
    ramp = INPUT_RAMP / 2
    first_fall = FIRST_RISE - PERIOD / 2
    points = [(0.0, INPUT_CM), (first_fall, INPUT_CM), (first_fall + ramp, low)]
    for cycle in range(cycles):
        rise = FIRST_RISE + cycle * PERIOD
        fall = rise + highs.get(cycle, PERIOD / 2)
        points += [(rise - ramp, low), (rise + ramp, high), (fall - ramp, high), (fall + ramp, low)]
    times = [point[0] for point in points]
    if times[1] <= 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise WaveError("input edges overlap")
    return " ".join(f"{time * 1e12:.3f}p {value:.4f}" for time, value in points)


def deck(header, netlist, name, band, vctrl, stop, vectors, highs=None, extra=()):
    """The loaded line and the product's divider, with vctrl and the band held and the forwarded clock from highs."""
    vdd = "{vdd}"
    cycles = int(math.ceil((stop - FIRST_RISE) / PERIOD)) + 1
    lines = [f"* order bench: {name}", f".include {header}", f".include {netlist}"]
    lines += [f".include {part}" for part in HIERARCHY]
    lines += [f"vdd vdd 0 {vdd}", f"vctrl vctrl 0 {vctrl:.5f}"]

    # forwarded clock, 200 mV peak differential through 50 ohm
    lines += [f"vinp inpsource 0 pwl({input_pwl(highs or {}, cycles)})",
              f"vinn innsource 0 pwl({input_pwl(highs or {}, cycles, invert=True)})",
              "rinp inpsource inp {50*res_scale}", "rinn innsource inn {50*res_scale}"]

    # band and interpolator code from drivers of about 100 ohm
    static = {f"band{bit}": band >> bit & 1 for bit in range(3)}
    static.update(PI_CONTROLS)
    ports = subckt_ports(ROOT / "benches" / "loaded_line.spice", "loaded_line")
    for net, high in static.items():
        lines += [f"v{net} {net}source 0 {vdd if high else 0}", f"r{net} {net}source {net} {{100*res_scale}}"]
    missing = [net for net in static if net not in ports]
    if missing:
        raise WaveError(f"loaded_line has no port {', '.join(missing)}")
    known = set(static) | {"inp", "inn", "vctrl", "clk625", "sclk", "sclkb", "vdd"}
    nodes = []
    for port in ports:
        if port == "vss":
            nodes.append("0")
        elif port in known:
            nodes.append(port)
        else:
            raise WaveError(f"loaded_line port {port} has no net in the order bench")
    lines.append("xl " + " ".join(nodes) + " loaded_line")

    # the product's divider on the receiver's clock, with the logic's input buffer on clk625
    lines += ["xdiv xl.ck clk625 vdd 0 div8", "xlogicclk625 0 vdd clk625 clk625_logic BUFx2_ASAP7_75t_R",
              "csclk sclk 0 {10f*cap_scale}", "csclkb sclkb 0 {10f*cap_scale}"]
    lines += list(extra)
    wired = ["inp", "inn", "clk625", "clk625_logic"] + list(static)
    wired += [line.split()[4] for line in extra if line.startswith("xlogic")]
    lines += [f"cwire{net} {net} 0 {{0.15f*wire_scale}}" for net in wired]

    # the receiver and the line find no operating point unless the receiver's outputs are held, so they
    # are held high with the input at its common mode, and the taps, detector and divider start from there
    lines.append(".ic v(xl.ck)={vdd} v(xl.ckb)=0 " + " ".join(f"v(xdiv.{net})=0" for net in DIVIDER_STATE))
    taps = {"xl.ref": vdd, **{f"xl.ph{k}": vdd for k in range(1, 5)}, **{f"xl.ph{k}": 0 for k in (5, 6, 7, 0)}}
    taps.update({f"xl.{net}": 0 for net in [f"order{k}" for k in range(TAPS)] + ["lead", "win_early", "win_late"]})
    lines.append(".nodeset " + " ".join(f"v({net})={value}" for net, value in taps.items()))

    # the samplers' clocked nodes float at dc
    lines += [".options method=trap rshunt=1e9 itl4=100", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "save " + " ".join(vectors),
              f"tran {MAX_STEP} {stop * 1e12:.0f}p 0 {MAX_STEP}",
              f"wrdata {name}.dat " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text().lower()

    # ngspice can abort a transient and still exit 0, so the log and the data file decide
    if result.returncode != 0 or "simulation interrupted" in text:
        raise WaveError(f"ngspice failed on {path}, see {log}")
    for sign in ("timestep too small", "run simulation(s) aborted", "transient op failed", "error"):
        if sign in text:
            raise WaveError(f"ngspice reports '{sign}' on {path}, see {log}")
    return read_wrdata(data)


TAP_NETS = [f"xl.ph{k}" for k in range(TAPS)]
PROBE_NETS = ["xl.ref", "xl.refd", "xl.fbd", "clk625"] + TAP_NETS + ["xl.vbn", "xl.vbp"]
DETECT_NETS = ["xl.xdetect.early", "xl.xdetect.late", "xl.xdetect.refdelayed",
               "xl.win_early", "xl.win_late", "xl.lead"]
INNER_NETS = ["xl.xdetect.xearly.clkb", "xl.xdetect.xholdearly.ckb", "xl.xdetect.xholdearly.ckd"]
ORDER_NETS = [f"xl.order{k}" for k in range(TAPS)]
MAIN_NETS = PROBE_NETS + DETECT_NETS + INNER_NETS + ORDER_NETS


def columns_of(columns, names):
    return need(columns, *[name.lower() for name in names])


def read_probe(columns, vdd, start):
    """Line delay, ph0 offset at the detector, least tap swing and clk625 rises of one probe."""
    time, ref, refd, fbd, clk625, *taps = columns_of(columns, ["time"] + PROBE_NETS[:-2])
    vbn, vbp = columns_of(columns, PROBE_NETS[-2:])
    least = min(swing(time, tap, start, time[-1]) for tap in taps)
    full = least >= FULL_SWING * vdd
    reading = {"full": full, "swing": least,
               "delay": line_delay(time, ref, taps, vdd, start) if full else math.inf,
               "offset": offset(time, fbd, refd, vdd, start) if full else math.nan,
               "clk625": crossings(time, clk625, vdd / 2),
               "ref_edges": crossings(time, ref, vdd / 2),
               "bias": {"vbn": float(np.mean(vbn[time >= start])), "vbp": float(np.mean(vbp[time >= start]))}}
    return reading


def early(reading):
    """The search's reading: ph0 leads ref at full swing; no swing or a wrong order counts as late."""
    return bool(reading["full"] and reading["offset"] < 0)


def pick_band(probe, vdd):
    """The band that the sequencer's search chooses: the slowest band that reads early at mid-window.

    Three binary steps as in the logic; when band 0 reads late at mid-window it is read once more at
    the window top. Returns the band and the vctrl level at which it read early.
    """
    middle, top = vdd / 2, vdd - WINDOW_MARGIN
    band = 0
    for step in (4, 2, 1):
        if early(probe(band + step, middle)):
            band += step
    if band > 0 or early(probe(0, middle)):
        return band, middle
    if early(probe(0, top)):
        return 0, top
    raise WaveError("band 0 reads late at the window top")


def solve(probe, band, start, target=0.0, tolerance=LOCK_TOLERANCE, limit=LOCK_PROBES):
    """vctrl at which ph0 sits at target from ref in one band, by a bracketed secant on the offset.

    start is a level at which ph0 reads early (offset below target); a lower vctrl slows the line.
    Until the target is bracketed, each step goes down by the secant's estimate, between FIRST_STEP
    and LARGEST_STEP.
    """
    def measure(vctrl):
        reading = probe(band, vctrl)
        if not reading["full"]:
            raise WaveError(f"band {band} does not swing fully at vctrl {vctrl:.3f} V")
        return vctrl, reading["offset"] - target, reading

    high = measure(start)
    if high[1] >= 0:
        raise WaveError(f"ph0 does not lead at the start level {start:.3f} V")
    low = measure(start - FIRST_STEP)
    count = 2
    while low[1] < 0:
        slope = (low[1] - high[1]) / (low[0] - high[0])
        step = 1.2 * low[1] / slope if slope < 0 else LARGEST_STEP
        level = low[0] - min(max(step, FIRST_STEP), LARGEST_STEP)
        if level < WINDOW_MARGIN / 4 or count >= limit:
            raise WaveError(f"band {band} does not bring ph0 to {target * 1e12:.1f} ps from ref")
        high, low = low, measure(level)
        count += 1

    # regula falsi, with the Illinois halving so that one end cannot stall the search
    weight_high, weight_low, kept = high[1], low[1], 0
    while count < limit:
        level = high[0] + weight_high / (weight_high - weight_low) * (low[0] - high[0])
        point = measure(level)
        count += 1
        if abs(point[1]) <= tolerance:
            return point[0], point[2]
        if point[1] < 0:
            high, weight_high = point, point[1]
            weight_low = weight_low / 2 if kept == -1 else weight_low
            kept = -1
        else:
            low, weight_low = point, point[1]
            weight_high = weight_high / 2 if kept == 1 else weight_high
            kept = 1
    raise WaveError(f"no vctrl within {tolerance * 1e12:.1f} ps of the target after {limit} probes")


def main_periods():
    """Target offsets of ph0 for the 8 ref cycles of each clk625 period of the main run, by period name."""
    periods = [("lock", [0.0] * 8), ("pm10", [10e-12, -10e-12] * 4)]
    for position in range(CYCLES_PER_SAMPLE):
        targets = [0.0] * 8
        targets[position] = -EVENT
        targets[(position + 4) % 8] = EVENT
        periods.append((f"events{position}", targets))
    steps = [SWEEP_FROM + SWEEP_STEP * k for k in range(SWEEP_CYCLES)]
    sweep = [sign * step for step in steps for sign in (1, -1)]
    for start in range(0, len(sweep), CYCLES_PER_SAMPLE):
        periods.append(("sweep", sweep[start:start + CYCLES_PER_SAMPLE]))
    return periods


def read_main(columns, vdd, periods, period_cycles, edges, ref_cycle_of):
    """Per-cycle offsets and flop reads, held reads per period, events and delays of the main run."""
    time = columns["time"]
    ref, refd, fbd, clk625, *taps = columns_of(columns, PROBE_NETS[:-2])
    early_flop, late_flop, refdelayed, win_early, win_late, lead = columns_of(columns, DETECT_NETS)
    orders = columns_of(columns, ORDER_NETS)
    rises = crossings(time, clk625, vdd / 2)
    rises = rises[rises >= edges[0] - EDGE_GUARD][:len(edges)]
    if len(rises) < len(edges) or np.max(np.abs(rises - edges)) > EDGE_GUARD:
        raise WaveError("clk625 does not rise where the first probe placed its edges")
    edges = rises

    refs, offsets = pairs(time, refd, fbd, vdd, edges[0], edges[-1])
    reads = {"early": raw_reads(time, early_flop, refs, vdd),
             "late": raw_reads(time, late_flop, refs + offsets, vdd),
             "lead": raw_reads(time, lead, refs, vdd)}
    ref_rises = crossings(time, ref, vdd / 2)

    reading = {"edges": edges, "periods": []}
    for index, ((name, targets), cycles) in enumerate(zip(periods, period_cycles)):
        start, stop = edges[index], edges[index + 1]
        inside = (refs > start) & (refs <= stop)
        mine = [rise for rise in ref_rises if ref_cycle_of(rise) in cycles]
        if len(mine) != CYCLES_PER_SAMPLE or not all(start < rise <= stop for rise in mine):
            raise WaveError(f"period {name}: its ref cycles do not fall between its clk625 edges")
        entry = {"name": name, "targets": targets, "offsets": offsets[inside]}
        entry.update({side: [read for read, keep in zip(reads[side], inside) if keep] for side in reads})
        for side, wave in (("held_early", win_early), ("held_late", win_late)):
            window = (stop + HOLD_READ[0], stop + HOLD_READ[1])
            entry[side] = level_or_none(time, wave, *window, vdd) if window[1] <= time[-1] else None
        reading["periods"].append(entry)

    reading["order"] = word([level(time, q, edges[0], edges[-1], vdd) for q in orders])
    reading["events_early"] = high_intervals(time, early_flop, vdd, edges[0])
    reading["events_late"] = high_intervals(time, late_flop, vdd, edges[0])
    reading["wdelay"] = float(np.mean(delay(time, refd, refdelayed, vdd, edges[0])))
    reading["path_ref"] = delay(time, ref, refd, vdd, edges[0])[0]
    reading["path_fb"] = delay(time, taps[0], fbd, vdd, edges[0])[0]
    reading["lock_delay"] = line_delay(time, ref, taps, vdd, edges[0])
    reading["lock_offset"] = float(np.mean(offsets[(refs > edges[0]) & (refs <= edges[1])]))

    # flop clock inverter and hold clear, as the sizing of osamp and whold assumes them
    clkb, ckb, ckd = columns_of(columns, INNER_NETS)
    reading["flop_clkb"] = float(np.mean(delay(time, refd, clkb, vdd, edges[0], inverting=True)))
    reading["hold_clear"] = clear_width(time, clk625, ckb, ckd, vdd, edges)
    return reading


def clear_width(time, clk625, ckb, ckd, vdd, edges):
    """Mean time from ckb falling to ckd rising after each rising clk625 edge: the hold's clear."""
    widths = []
    for edge in edges:
        falls = crossings(time, ckb, vdd / 2, False)
        rises = crossings(time, ckd, vdd / 2, True)
        falls, rises = falls[falls >= edge], rises[rises >= edge]
        if len(falls) and len(rises) and rises[0] - edge < CYCLES_PER_SAMPLE * PERIOD / 2:
            widths.append(rises[0] - falls[0])
    if not widths:
        raise WaveError("the hold's clear pulse is not seen after any clk625 edge")
    return float(np.mean(widths))


def expected_reads(target):
    """Expected early flop, late flop and lead reads of one cycle; None where a read is not judged."""
    lead = None if abs(target) < 10e-12 else int(target < 0)
    return int(target <= -EVENT), int(target >= EVENT), lead


def judge_main(reading):
    """What failed in the main run, split into window and hold failures, and the defended window edges."""
    window_failures, hold_failures = [], []
    sweep = ([], [], [], [])
    held = []
    for entry in reading["periods"]:
        name, targets = entry["name"], entry["targets"]
        if len(entry["offsets"]) != len(targets):
            raise WaveError(f"period {name}: {len(entry['offsets'])} ref cycles read, 8 expected")
        cycles = list(zip(entry["offsets"], targets, entry["early"], entry["late"], entry["lead"]))
        if name == "sweep":
            for measured, target, early_read, late_read, _ in cycles:
                side = 0 if target > 0 else 2
                sweep[side].append(measured)
                sweep[side + 1].append(late_read if target > 0 else early_read)
            continue
        held.append(entry)
        miss = judge_offsets(entry["offsets"], targets)
        if miss > TARGET_TOLERANCE:
            raise WaveError(f"period {name}: ph0 misses its target offset by {miss * 1e12:.2f} ps")
        for measured, target, *found in cycles:
            for label, read, expected in zip(("early", "late", "lead"), found, expected_reads(target)):
                if expected is not None and read != expected:
                    window_failures.append(f"{name}: {label} reads {read} at {measured * 1e12:+.1f} ps")
        if name in ("lock", "pm10"):
            for side in ("held_early", "held_late"):
                if entry[side] != 0:
                    hold_failures.append(f"{name}: {side} reads {entry[side]} in window")

    # the first sweep period's sample takes an event that rises at the last judged sample edge
    following = reading["periods"][len(held)] if len(reading["periods"]) > len(held) else None
    edges = reading["edges"][:len(held) + 1 + (following is not None)]
    for side in ("early", "late"):
        events = [event for event in reading[f"events_{side}"] if event[0] < edges[len(held)]]
        reads = [entry[f"held_{side}"] for entry in held] + ([following[f"held_{side}"]] if following else [])
        hold_failures += [f"win_{side}: {text}" for text in hold_check(edges, events, reads, len(held))]
    deltas = {"late": window_edge(sweep[0], sweep[1]), "early": window_edge(sweep[2], sweep[3])}
    return window_failures, hold_failures, deltas


def figures_of(lock, main, long):
    """Bench figures from the lock point (band, vctrl), the main run's readings and the long run.

    detect_ok covers the order samplers alone; the window and hold results have figures of their own.
    """
    window_failures, hold_failures, deltas = judge_main(main)
    ratio = long["delay"] / long["period"]
    order_failures = []
    if main["order"] != 0x00:
        order_failures.append(f"order reads {main['order']:#04x} at D = T/2")
    if long["order"] != 0xFF:
        order_failures.append(f"order reads {long['order']} at D = {ratio:.2f} T")
    if not 1 < ratio < 2:
        order_failures.append(f"the long run stands for a line at {ratio:.2f} T, not between T and 2T")
    if long["swing"] < FULL_SWING * 0.7:
        order_failures.append(f"the taps swing {long['swing']:.3f} V in the long run")
    return {"detect_ok": float(not order_failures),
            "window_ok": float(not window_failures),
            "hold_ok": float(not hold_failures),
            "order_lock_bits": float(main["order"]),
            "order_long_bits": float(long["order"]),
            "long_ratio": ratio,
            "delta_ps": min(deltas.values()) * 1e12,
            "window_early_ps": deltas["early"] * 1e12,
            "window_late_ps": deltas["late"] * 1e12,
            "wdelay_ps": main["wdelay"] * 1e12,
            "flop_clkb_ps": main["flop_clkb"] * 1e12,
            "hold_clear_ps": main["hold_clear"] * 1e12,
            "path_ref_ps": main["path_ref"] * 1e12,
            "path_fb_ps": main["path_fb"] * 1e12,
            "lock_offset_ps": main["lock_offset"] * 1e12,
            "lock_delay_ps": main["lock_delay"] * 1e12,
            "lock_vctrl_v": lock[1],
            "lock_band": float(lock[0])}, order_failures + window_failures + hold_failures


def long_detector():
    """A second detector on the locked taps in the order of a line at 1.5 T, its outputs on logic inputs."""
    outputs = [f"long{k}" for k in range(TAPS)] + ["longlead", "longearly", "longlate"]
    lines = ["xlong xl.refd xl.fbd " + " ".join(f"xl.ph{tap}" for tap in LONG_TAPS)
             + " clk625 " + " ".join(outputs) + " xl.vbn xl.vbp band0 band1 band2 vdd 0 detect"]
    lines += [f"xlogic{net} 0 vdd {net} {net}_logic BUFx2_ASAP7_75t_R" for net in outputs]
    return lines


def read_long(columns, vdd):
    """Order word of the second detector (-1 when a sampler is undecided) and the line delay it stands for."""
    time, ref = columns_of(columns, ["time", "xl.ref"])
    taps = columns_of(columns, TAP_NETS)
    orders = columns_of(columns, [f"long{k}" for k in range(TAPS)])
    bits = [level_or_none(time, q, LONG_FROM, time[-1], vdd) for q in orders]
    return {"order": -1 if None in bits else word(bits),
            "delay": 3 * line_delay(time, ref, taps, vdd, LONG_FROM), "period": PERIOD,
            "swing": min(swing(time, tap, LONG_FROM, time[-1]) for tap in taps)}


def cpu_minutes():
    """CPU minutes of the ngspice runs, which are this script's children."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main():
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", ""))
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not (header and netlist and folder.is_dir()):
            raise WaveError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        vdd = supply()
        probes = []
        known = {}

        def probe(band, vctrl):
            if (band, round(vctrl, 5)) in known:
                return known[band, round(vctrl, 5)]
            name = f"probe{len(probes)}"
            text = deck(header, netlist, name, band, vctrl, PROBE_STOP, PROBE_NETS)
            reading = read_probe(run_deck(folder, name, text), vdd, PROBE_FROM)
            probes.append(reading)
            known[band, round(vctrl, 5)] = reading
            print(f"order: band {band}, vctrl {vctrl:.4f} V: ph0 {reading['offset'] * 1e12:+.2f} ps from ref, "
                  f"D {reading['delay'] * 1e12:.2f} ps, least swing {reading['swing']:.3f} V", file=sys.stderr)
            return reading

        band, start = pick_band(probe, vdd)
        vctrl, at_lock = solve(probe, band, start)

        # the first probe's clk625 and ref edges place the main run's periods; the main run checks them
        rises = probes[0]["clk625"]
        rises = rises[rises >= DIVIDER_START]
        ref_edges = probes[0]["ref_edges"]
        ref_edges = ref_edges[ref_edges > PROBE_FROM]
        if len(rises) == 0 or len(ref_edges) < 2:
            raise WaveError("clk625 or ref does not run in the first probe")
        sample = CYCLES_PER_SAMPLE * PERIOD
        clear = rises[0] + math.ceil((SETTLE - rises[0]) / sample) * sample
        latency = float(np.median((ref_edges - FIRST_RISE) % PERIOD))
        periods = main_periods()
        edges, highs, period_cycles = plan_main(periods, float(clear), latency, at_lock["offset"])

        def ref_cycle_of(edge):
            return int(round((edge - latency - FIRST_RISE) / PERIOD))

        text = deck(header, netlist, "main", band, vctrl, edges[-1] + PERIOD, MAIN_NETS, highs)
        main_reading = read_main(run_deck(folder, "main", text), vdd, periods, period_cycles, edges, ref_cycle_of)

        # the line beyond one period
        text = deck(header, netlist, "long", band, vctrl, LONG_STOP,
                    ["xl.ref"] + TAP_NETS + [f"long{k}" for k in range(TAPS)], extra=long_detector())
        long_reading = read_long(run_deck(folder, "long", text), vdd)

        figures, failures = figures_of((band, vctrl), main_reading, long_reading)
        for text in failures:
            print(f"order: {text}", file=sys.stderr)
    except WaveError as error:
        print(f"order: {error}", file=sys.stderr)
        return 1

    for name, form in FIGURES.items():
        print(f"{name} = {form.format(finite(float(figures[name]), name))}")
    print(f"cpu_min = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
