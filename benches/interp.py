#!/usr/bin/env python3
"""Interpolator linearity over 64 codes on the locked line, stepped up and down through every segment boundary."""

import argparse
import math
import os
import resource
import subprocess
import sys
from functools import partial
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import line  # noqa: E402
from benches.line_measure import line_delay, point_delay  # noqa: E402
from benches.waves import WaveError, crossings, need, read_wrdata  # noqa: E402

PERIOD = 200e-12
CODES = 64
LSB = PERIOD / CODES
HOLD = 2
SETTLE = 16
CONTROL_EDGE = 15e-12
CONTROL_PHASE = 60e-12
TAP_START = 112.5e-12
BANDS = 8
LOCK_TOLERANCE = 0.2e-12
LOCK_READS = 6
SETTLED_PERIODS = 16
SETTLED_READS = 3

# ASAP7 aborts with "timestep too small" at a 4 ps ceiling in the product deck, so the bench runs at 2 ps
# and runs a deck that still aborts once more at 1 ps
MAX_STEPS = ("2p", "1p")
PI_STEP = "1p"

# the logic takes every detector output into a kit buffer, as in the lock bench
DETECTOR_OUTPUTS = line.DETECTOR_OUTPUTS

TAPS = [f"tap{k}" for k in range(8)]
PRODUCT_PROBES = {**{f"tap{k}": f"v(xdut.ph{k})" for k in range(8)}, "piout": "v(xdut.piout)",
                  "sump": "v(xdut.xpi.sump)", "refclk": "v(ref)"}
PI_PROBES = {**{f"tap{k}": f"v(ph{k})" for k in range(8)}, "piout": "v(out)", "sump": "v(xdut.sump)",
             "ipi": "i(vddpi)"}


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


def control_events(sequence):
    """(time, sel_even, sel_odd, n) after each change, and the window of every code.

    A select moves only while its side carries no weight, half a period after the weight when
    stepping up and half a period before it when stepping down, both inside the new code's window.
    """
    start = SETTLE * PERIOD
    sel_even, sel_odd, units = code_controls(sequence[0])
    events = [(0.0, sel_even, sel_odd, units)]
    windows = [(0.0, start + CONTROL_PHASE, sequence[0])]
    for index, code in enumerate(sequence[1:]):
        change = start + index * HOLD * PERIOD + CONTROL_PHASE
        new_even, new_odd, new_units = code_controls(code)
        upward = (code - sequence[index]) % CODES == 1
        if (new_even, new_odd) != (sel_even, sel_odd):
            if upward:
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
    points = []
    level = value(events[0])
    points.append((0.0, level))
    for event in events[1:]:
        new = value(event)
        if new != level:
            points.append((event[0], level))
            points.append((event[0] + CONTROL_EDGE, new))
            level = new
    return " ".join(f"{time * 1e12:.3f}p {'{vdd}' if level else '0'}" for time, level in points)


def control_levels(events):
    """Level function of every select and weight bit, by the pi's port name."""
    levels = {"sel_even0": lambda e: e[1] & 1, "sel_even1": lambda e: e[1] >> 1,
              "sel_odd0": lambda e: e[2] & 1, "sel_odd1": lambda e: e[2] >> 1}
    for k in range(8):
        levels[f"w{k}"] = lambda e, k=k: int(k < e[3])
    return {name: pwl(events, value) for name, value in levels.items()}


def inverter_taps():
    lines = ["* taps with real edges through a source impedance"]
    for k in range(8):
        rise = (TAP_START + k * PERIOD / 8) % PERIOD
        if rise > PERIOD / 2:
            source = f"pulse(0 {{vdd}} {(rise - PERIOD / 2) * 1e12:.3f}p 15p 15p 85p 200p)"
        else:
            source = f"pulse({{vdd}} 0 {rise * 1e12:.3f}p 15p 15p 85p 200p)"
        lines.append(f"vtap{k} src{k} 0 {source}")
        lines.append(f"rtap{k} src{k} drv{k} {{300*res_scale}}")
        lines.append(f"Ntapn{k} ph{k} drv{k} 0 0 nmos_lvt l=21n nfin=3")
        lines.append(f"Ntapp{k} ph{k} drv{k} vdd vdd pmos_lvt l=21n nfin=4")
        lines.append(f"croute{k} ph{k} 0 {{4f*cap_scale}}")
    return lines


def recording(probes, stop, step, saved=True):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    if saved:
        lines.append("save " + " ".join(probes.values()))
    lines.append(f"tran {step} {stop * 1e12:.0f}p 0 {step}")
    lines += [f"let {name} = {vector}" for name, vector in probes.items()]
    lines += ["wrdata waves.dat " + " ".join(probes), "rusage totcputime", ".endc", ".end"]
    return lines


def pi_deck(header, netlist, events, stop, step=PI_STEP):
    """The pi alone on eight inverter-driven taps, for comparing the interpolator with the line's taps."""
    lines = ["* interpolator on inverter taps", f".include {header}", f".include {netlist}", ""]
    lines += ["vdd vdd 0 {vdd}", "vddpi vddpi 0 {vdd}", ""]
    lines += inverter_taps()
    lines += ["", "* code controls"]
    lines += [f"v{name} {name} 0 pwl({text})" for name, text in control_levels(events).items()]
    taps = " ".join(f"ph{k}" for k in range(8))
    weights = " ".join(f"w{k}" for k in range(8))
    lines += ["", f"xdut {taps} sel_even0 sel_even1 sel_odd0 sel_odd1 {weights} out outb vddpi 0 pi",
              "xbuf out sclk vdd 0 obuf", "xbufb outb sclkb vdd 0 obuf",
              "croute out 0 {1f*wire_scale}", "crouteb outb 0 {1f*wire_scale}",
              "cload sclk 0 {10f*cap_scale}", "cloadb sclkb 0 {10f*cap_scale}", ""]
    return "\n".join(lines + recording(PI_PROBES, stop, step, saved=False)) + "\n"


def product_circuit(vdd, band, vctrl, cycles):
    """The line bench's product deck, whose detector outputs must reach the logic's inputs."""
    body = line.circuit(vdd, band, vctrl, line.FAST_GHZ, cycles)
    instance = next((text_line.split() for text_line in body if text_line.startswith("xdut ")), [])
    missing = [net for net in DETECTOR_OUTPUTS if net not in instance]
    if missing:
        raise WaveError(f"the line deck does not bring out {', '.join(missing)}")
    unloaded = [net for net in DETECTOR_OUTPUTS
                if not any(text_line.startswith(f"xlogic{net} ") for text_line in body)]
    if unloaded:
        raise WaveError(f"the line deck leaves {', '.join(unloaded)} without the logic's input")
    return body


def read_deck(header, netlist, vdd, band, vctrl, step, out):
    """One short transient of the product deck, written to out with the line bench's vectors."""
    lines = ["* interpolator bench line read", f".include {header}", f".include {netlist}"]
    lines += product_circuit(vdd, band, vctrl, line.CYCLES[line.FAST_GHZ])
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(line.SAVED), line.transient(line.FAST_GHZ, step),
              f"wrdata {out} " + " ".join(line.SAVED), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def product_deck(header, netlist, vdd, band, vctrl, events, stop, step=MAX_STEPS[0]):
    """The product deck at one band and vctrl, with the pi's code driven through its own sources."""
    lines = ["* interpolator on the locked line", f".include {header}", f".include {netlist}"]
    body = product_circuit(vdd, band, vctrl, stop / PERIOD)
    for name, text in control_levels(events).items():
        prefix = f"v{name} {name}source 0 "
        found = [index for index, text_line in enumerate(body) if text_line.startswith(prefix)]
        if len(found) != 1:
            raise WaveError(f"the line deck has no single source for {name}")
        body[found[0]] = prefix + f"pwl({text})"
    lines += body
    return "\n".join(lines + recording(PRODUCT_PROBES, stop, step)) + "\n"


def early(delay, target):
    """A band reads early when its taps swing and the line is shorter than target."""
    return delay is not None and delay < target


def search_band(delay, middle, top, target, bands=BANDS):
    """The sequencer's choice: the slowest band early at middle, else band 0 if early at top.

    delay(band, vctrl) returns the line delay in seconds, or None when the taps do not swing.
    """
    band = 0
    step = bands // 2
    while step:
        if early(delay(band + step, middle), target):
            band += step
        step //= 2
    if band == 0 and not early(delay(0, middle), target):
        if not early(delay(0, top), target):
            raise WaveError("band 0 reads late at the window top")
    return band


def lock_vctrl(delay, band, target, bottom, top, start, tolerance=LOCK_TOLERANCE, reads=LOCK_READS):
    """vctrl inside [bottom, top] where the band's delay meets target, by regula falsi from start."""
    def error(vctrl):
        value = delay(band, vctrl)
        if value is None:
            raise WaveError(f"band {band} does not swing at {vctrl:.4f} V")
        return value - target

    def end(limit):
        # a heavily starved line can stop at the window bottom, so the end moves halfway back towards start
        for _ in range(3):
            value = delay(band, limit)
            if value is not None:
                return limit, value - target
            limit = (limit + start) / 2
        raise WaveError(f"band {band} does not swing between {start:.4f} V and {limit:.4f} V")

    first = error(start)
    if abs(first) <= tolerance:
        return start
    if first > 0:
        low, error_low = start, first
        high, error_high = end(top)
    else:
        low, error_low = end(bottom)
        high, error_high = start, first
    if not error_low > 0 > error_high:
        raise WaveError(f"band {band} does not cross {target * 1e12:.1f} ps inside the window")

    # Illinois rule: halve the error of an end that stays put twice, so the bracket closes from both sides
    kept = 0
    for _ in range(reads):
        vctrl = low + error_low * (high - low) / (error_low - error_high)
        value = error(vctrl)
        if abs(value) <= tolerance:
            return vctrl
        if value > 0:
            low, error_low = vctrl, value
            error_high = error_high / 2 if kept == 1 else error_high
            kept = 1
        else:
            high, error_high = vctrl, value
            error_low = error_low / 2 if kept == -1 else error_low
            kept = -1
    raise WaveError(f"band {band} did not reach {target * 1e12:.1f} ps within {reads} reads")


def local_slope(points, vctrl):
    """Slope of delay against vctrl (s/V) through the two readings nearest vctrl."""
    usable = sorted((abs(point - vctrl), point, value) for point, value in points if value is not None)
    if len(usable) < 2 or usable[0][1] == usable[1][1]:
        raise WaveError("under two readings to take a slope from")
    (_, first, first_value), (_, second, second_value) = usable[:2]
    slope = (second_value - first_value) / (second - first)
    if slope >= 0:
        raise WaveError("the line's delay does not fall as vctrl rises")
    return slope


def refine(delay, band, target, start, slope, tolerance=LOCK_TOLERANCE, reads=SETTLED_READS):
    """Newton steps at a fixed slope from start, for reads too costly to bracket."""
    vctrl = start
    for _ in range(reads):
        value = delay(band, vctrl)
        if value is None:
            raise WaveError(f"band {band} does not swing at {vctrl:.4f} V")
        if abs(value - target) <= tolerance:
            return vctrl
        vctrl -= (value - target) / slope
    raise WaveError(f"band {band} did not settle at {target * 1e12:.1f} ps within {reads} reads")


class LineReadings:
    """Short transients of the product deck at one band and vctrl, each run once."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = folder, header, netlist, vdd
        self.delays = {}

    def __call__(self, band, vctrl):
        key = (band, round(vctrl, 5))
        if key not in self.delays:
            name = f"read{len(self.delays)}"
            run_steps(self.folder, f"{name}.sp", lambda step: read_deck(
                self.header, self.netlist, self.vdd, band, vctrl, step, f"{name}.txt"))
            value = point_delay(self.folder / f"{name}.txt", self.vdd, line.settle_time(line.FAST_GHZ))
            self.delays[key] = value
            shown = "no swing" if value is None else f"{value * 1e12:.2f} ps"
            print(f"interp: band {band} at {vctrl:.4f} V: {shown}", file=sys.stderr)
        return self.delays[key]

    def points(self, band):
        return [(vctrl, value) for (read_band, vctrl), value in self.delays.items() if read_band == band]


class SettledReadings(LineReadings):
    """Reads of the same deck after SETTLED_PERIODS, by which the receiver's coupling has settled.

    The short reads land about 3 ps short of the delay that the line keeps for the rest of a long run.
    """

    def __call__(self, band, vctrl):
        key = (band, round(vctrl, 5))
        if key not in self.delays:
            name = f"settled{len(self.delays)}"
            lines = ["* line settled read", f".include {self.header}", f".include {self.netlist}"]
            lines += product_circuit(self.vdd, band, vctrl, SETTLED_PERIODS + 1)
            stop = line.INPUT_START + SETTLED_PERIODS * PERIOD
            probes = {"refclk": "v(ref)", "tap4": "v(xdut.ph4)"}
            run_steps(self.folder, f"{name}.sp", lambda step: "\n".join(
                lines + recording(probes, stop, step)).replace("waves.dat", f"{name}.dat") + "\n")
            time, reference, tap = need(read_wrdata(self.folder / f"{name}.dat"), "time", "refclk", "tap4")
            value = line_delay(time, reference, tap, self.vdd, settle=stop - 2 * PERIOD)
            self.delays[key] = value
            shown = "no swing" if value is None else f"{value * 1e12:.2f} ps"
            print(f"interp: band {band} at {vctrl:.4f} V after {SETTLED_PERIODS} periods: {shown}", file=sys.stderr)
        return self.delays[key]


def edge_delays(time, ph0, out, level, period=PERIOD):
    """Each rising edge of out and its delay after the last rising edge of ph0."""
    reference = crossings(time, ph0, level)
    edges = crossings(time, out, level)
    if len(reference) < 2 or len(edges) < 2:
        raise WaveError("too few edges on ph0 or out")
    edges = edges[edges > reference[0]]
    index = np.searchsorted(reference, edges, side="right") - 1
    return edges, (edges - reference[index]) % period


def settled(edges, delays, windows):
    """The delay of the last out edge inside each code window."""
    result = []
    for start, stop, code in windows:
        inside = np.nonzero((edges >= start) & (edges < stop))[0]
        if len(inside) == 0:
            raise WaveError(f"no out edge while code {code} was held")
        result.append((code, delays[inside[-1]]))
    return result


def unwrap(delays, period=PERIOD):
    delays = np.asarray(delays, dtype=float)
    steps = (np.diff(delays) + period / 2) % period - period / 2
    return np.concatenate([[delays[0]], delays[0] + np.cumsum(steps)])


def linearity(delays, period=PERIOD):
    """INL and DNL in LSB of the delays of codes 0..N-1 against ideal period/N steps."""
    delays = unwrap(delays, period)
    count = len(delays)
    if count < 2:
        raise WaveError("fewer than two codes")
    lsb = period / count
    error = delays - delays[0] - lsb * np.arange(count)
    error -= error.mean()
    steps = np.diff(np.concatenate([delays, [delays[0] + period]]))
    inl = np.max(np.abs(error)) / lsb
    dnl = np.max(np.abs(steps / lsb - 1))
    return inl, dnl, error / lsb


def largest_step(edges, delays, period=PERIOD, lsb=LSB):
    """Largest change of delay between successive out edges, in LSB.

    A missing or extra edge in any period is a glitch and counts as half a period.
    """
    gaps = np.diff(edges)
    if np.any(np.abs(gaps - period) > period / 4):
        return period / 2 / lsb
    steps = (np.diff(delays) + period / 2) % period - period / 2
    return np.max(np.abs(steps)) / lsb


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
            return later[0] - begin
    raise WaveError("no whole summing node edge")


def wrapped(value, period=PERIOD):
    return (np.asarray(value) + period / 2) % period - period / 2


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


def mux_skew(code_delays, positions, period=PERIOD):
    """Mean latency of the odd taps' paths minus the even taps', from the eight codes that take one tap alone."""
    latency = wrapped(np.asarray(code_delays)[::CODES // 8] - positions, period)
    return float(np.mean(latency[1::2]) - np.mean(latency[0::2]))


def grid_error(positions, period=PERIOD):
    """Largest deviation of the taps from an even grid through their mean."""
    error = wrapped(positions - np.arange(len(positions)) * period / len(positions), period)
    return float(np.max(np.abs(error - error.mean())))


def measure(path, windows, vdd):
    columns = read_wrdata(path)
    time, out, summing, *taps = need(columns, "time", "piout", "sump", *TAPS)
    edges, delays = edge_delays(time, taps[0], out, vdd / 2)
    held = settled(edges, delays, windows)

    # linearity of each sweep
    sweeps = (held[1:CODES + 1], held[CODES + 1:2 * CODES + 1])
    by_sweep = []
    worst = {"inl": 0.0, "dnl": 0.0}
    for sweep in sweeps:
        by_code = dict(sweep)
        if sorted(by_code) != list(range(CODES)) or len(sweep) != CODES:
            raise WaveError("a sweep does not hold every code once")
        ordered = np.array([by_code[code] for code in range(CODES)])
        inl, dnl, _ = linearity(ordered)
        worst["inl"] = max(worst["inl"], inl)
        worst["dnl"] = max(worst["dnl"], dnl)
        by_sweep.append(ordered)
    gap = wrapped(by_sweep[0] - by_sweep[1])
    middle = by_sweep[1] + gap / 2

    # taps and the pi's own paths
    steady = windows[1][0]
    positions = tap_positions(time, taps, vdd / 2, steady)

    measured = edges > steady - PERIOD
    step = largest_step(edges[measured], delays[measured])
    settle_start = windows[0][1] - 2 * PERIOD
    edge = summing_edge(time, summing, settle_start, settle_start + 2 * PERIOD)
    figures = {"inl_lsb": worst["inl"], "dnl_lsb": worst["dnl"], "max_step_lsb": step,
               "sweep_gap_lsb": float(np.max(np.abs(gap))) / LSB,
               "mux_skew_ps": abs(mux_skew(middle, positions)) * 1e12,
               "tap_grid_ps": grid_error(positions) * 1e12, "sum_edge_ps": edge * 1e12}

    if "ipi" in columns:
        current = columns["ipi"]
        late = time >= steady
        power = -np.trapezoid(current[late], time[late]) / (time[late][-1] - time[late][0]) * vdd
        figures["pi_power_mw"] = power * 1e3
    if "refclk" in columns:
        figures["line_delay_ps"] = tap_positions(time, [columns["refclk"], taps[4]], vdd / 2, steady)[1] * 1e12
    return figures


class Aborted(Exception):
    pass


def run_ngspice(folder, name, text):
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / name).with_suffix(".log").write_text(log)
    if "timestep too small" in log.lower():
        raise Aborted(f"interp: ngspice aborted {name} on a time step too small")
    failed = [text_line for text_line in log.splitlines()
              if text_line.lstrip().lower().startswith(("error", "fatal"))]
    if line.failed(result.returncode, log) or failed:
        raise SystemExit(f"interp: ngspice failed on {name}" + (f": {failed[0]}" if failed else ""))


def run_steps(folder, name, deck, steps=MAX_STEPS):
    """Run deck(step) at each ceiling in turn until one is not aborted."""
    for step in steps:
        try:
            run_ngspice(folder, name, deck(step))
            return step
        except Aborted as error:
            print(f"{error}, ceiling {step}", file=sys.stderr)
    raise SystemExit(f"interp: ngspice aborted {name} at every ceiling ({', '.join(steps)})")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--taps", choices=["line", "inverters"], default="line")
    args = parser.parse_args()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise SystemExit(f"interp: environment not set ({error})")

    events, windows = control_events(code_sequence())
    stop = windows[-1][1]
    figures = {}
    try:
        line.spice_init(folder)
        if args.taps == "line":
            readings = LineReadings(folder, header, netlist, vdd)
            bottom, top = line.WINDOW_MARGIN, vdd - line.WINDOW_MARGIN
            band = search_band(readings, vdd / 2, top, PERIOD / 2)
            vctrl = lock_vctrl(readings, band, PERIOD / 2, bottom, top, vdd / 2)
            slope = local_slope(readings.points(band), vctrl)
            vctrl = refine(SettledReadings(folder, header, netlist, vdd), band, PERIOD / 2, vctrl, slope)
            if not bottom <= vctrl <= top:
                raise WaveError(f"the settled lock point {vctrl:.4f} V lies outside the window")
            figures.update({"line_band": band, "vctrl_v": vctrl})
            deck = partial(product_deck, header, netlist, vdd, band, vctrl, events, stop)
        else:
            deck = partial(pi_deck, header, netlist, events, stop)
        (folder / "waves.dat").unlink(missing_ok=True)
        run_steps(folder, "interp.sp", deck, MAX_STEPS if args.taps == "line" else (PI_STEP,))
        figures.update(measure(folder / "waves.dat", windows, vdd))
    except WaveError as error:
        raise SystemExit(f"interp: {error}")

    minutes = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60
    print(f"interp: ngspice used {minutes:.1f} CPU minutes", file=sys.stderr)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SystemExit(f"interp: {name} is not finite")
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
