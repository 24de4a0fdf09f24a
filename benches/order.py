#!/usr/bin/env python3
"""Order samplers and lock-window detector on eight taps: writes its decks, runs ngspice and prints figures."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.waves import WaveError, crossings, finite, need, read_wrdata, supply  # noqa: E402

PERIOD = 200e-12
CMOS_EDGE = 15e-12
TAPS = 8
STEP = "2p"

# clk625 rises once to clear start-up events, then falls so that the hold shows what followed
SETTLE = 1.2e-9
CLEAR_RISE = 1.2e-9
CLEAR_FALL = 1.8e-9
STOP = 2.1e-9
READ_FROM = 1.4e-9
HOLD_FROM = 1.95e-9
OFFSET_TOLERANCE = 3e-12

# vctrl staircase that finds the lock point, band by band
DWELL = 600e-12
DWELL_SETTLE = 350e-12
FIRST_BAND = 1
SEARCH_LEVELS = 4
SEARCH_BOTTOM = 0.25
SEARCH_HEADROOM = 0.15
FULL_SWING = 0.9

# name, line delay (None: the delay line at its lock point), ph0 minus ref, order bits, win_early, win_late,
# lead; the line cannot swing at 1.5 T, so that case runs on taps made by the bench
CASES = [
    ("lock", None, 0.0, 0x00, 0, 0, None),
    ("long", 1.5 * PERIOD, 0.0, 0xFF, None, None, None),
    ("late10", None, 10e-12, 0x00, 0, 0, 0),
    ("early10", None, -10e-12, 0x00, 0, 0, 1),
    ("late20", None, 20e-12, 0x00, 0, 1, 0),
    ("early20", None, -20e-12, 0x00, 1, 0, 1),
]

FIGURES = {
    "detect_ok": "{:.0f}",
    "window_ok": "{:.0f}",
    "order_lock_bits": "{:.0f}",
    "order_long_bits": "{:.0f}",
    "delta_ps": "{:.2f}",
    "lock_offset_ps": "{:.2f}",
    "lock_delay_ps": "{:.2f}",
    "lock_vctrl_v": "{:.4f}",
    "lock_band": "{:.0f}",
}


def tap_rise(tap, delay):
    """Rising time of ph[tap] after ref rises, for a line of the given delay, within one period."""
    if not 0 <= tap < TAPS:
        raise WaveError(f"no tap {tap}")
    stage = delay / 4
    if 1 <= tap <= 4:
        time = tap * stage
    elif tap == 0:
        time = 4 * stage + PERIOD / 2
    else:
        time = (tap - 4) * stage + PERIOD / 2
    return time % PERIOD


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
    """level(), or None where a flop is left undecided, as the early/late flop is in lock."""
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


def offset(time, fb, ref, vdd, start, stop=math.inf):
    """Mean delay of fb's rising edges after the nearest rising edges of ref, between start and stop."""
    ref_edges = crossings(time, ref, vdd / 2)
    fb_edges = crossings(time, fb, vdd / 2)
    fb_edges = fb_edges[(fb_edges >= start) & (fb_edges <= stop)]
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise WaveError("ref or fb has no rising edge")
    nearest = ref_edges[np.argmin(np.abs(ref_edges[None, :] - fb_edges[:, None]), axis=1)]

    # an fb edge more than T/2 from every ref edge lies past the data's last ref edge
    keep = np.abs(fb_edges - nearest) < PERIOD / 2
    if not np.any(keep):
        raise WaveError("no fb edge has a ref edge within half a period")
    return float(np.mean(fb_edges[keep] - nearest[keep]))


def delay(time, source, output, vdd, start):
    """Mean of the rising and falling delays from source to a non-inverting output."""
    delays = []
    for rising in (True, False):
        begin = crossings(time, source, vdd / 2, rising)
        begin = begin[begin >= start]
        end = crossings(time, output, vdd / 2, rising)
        index = np.searchsorted(end, begin)
        keep = index < len(end)
        if not np.any(keep):
            raise WaveError("output never follows its input")
        found = end[index[keep]] - begin[keep]
        if np.any(found > PERIOD / 2):
            raise WaveError("output lags its input by more than half a period")
        delays.append(np.mean(found))
    return float(np.mean(delays))


def judge(case, reading):
    """1 when a case reads as expected; a bit left as None in the case is not judged."""
    _, _, _, order_bits, early, late, lead = case
    if reading["order"] != order_bits:
        return 0
    for name, expected in (("win_early", early), ("win_late", late), ("lead", lead)):
        if expected is not None and reading[name] != expected:
            return 0
    return 1


def deck(header, netlist, name, ref_rise, taps, vectors, stop):
    """The detector on eight taps made by taps(), with ref moved by ref_rise and clk625 clearing once."""
    lines = [f"* order bench: {name}", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'circuits' / 'dline.spice'}",
             f".include {ROOT / 'circuits' / 'detect.spice'}",
             ".subckt drive a y vdd vss",
             "np y a vdd vdd pmos_lvt l=21n nfin=8",
             "nn y a vss vss nmos_lvt l=21n nfin=8",
             ".ends",
             ".subckt logicin a vdd vss",
             "np y a vdd vdd pmos_rvt l=21n nfin=1",
             "nn y a vss vss nmos_rvt l=21n nfin=1",
             "cy y vss 0.3f",
             ".ends",
             "vdd vdd 0 {vdd}"]
    lines += clock("refin", ref_rise) + taps()

    # matched detector buffers on ref and ph0, dummies on the other taps
    lines += ["xbufref refin ref vdd 0 detbuf", "xbuffb ph0 fb vdd 0 detbuf", "cref ref 0 2f", "cfb fb 0 2f"]
    for tap in range(1, TAPS):
        lines += [f"xbuf{tap} ph{tap} dummy{tap} vdd 0 detbuf", f"cdummy{tap} dummy{tap} 0 2f"]

    # interpolator and output buffer inputs
    lines += [f"cinputs{tap} ph{tap} 0 1f" for tap in range(TAPS)]

    clear = CLEAR_RISE - CMOS_EDGE / 2
    lines += [f"vclk s625 0 pulse({{vdd}} 0 {clear * 1e12:.0f}p {CMOS_EDGE * 1e12:.0f}p {CMOS_EDGE * 1e12:.0f}p "
              f"{(CLEAR_FALL - CLEAR_RISE - CMOS_EDGE) * 1e12:.0f}p {8 * PERIOD * 1e12:.0f}p)",
              "r625 s625 a625 100", "x625 a625 clk625 vdd 0 drive"]

    outputs = [f"order{k}" for k in range(TAPS)] + ["lead", "win_early", "win_late"]
    lines.append("xdet ref fb " + " ".join(f"ph{k}" for k in range(TAPS)) + " clk625 "
                 + " ".join(outputs) + " vdd 0 detect")
    for net in outputs:
        lines += [f"c{net} {net} 0 1f", f"xin{net} {net} vdd 0 logicin"]

    lines += [".options method=trap",
              f".tran {STEP} {stop * 1e12:.0f}p uic",
              ".control",
              "run",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {name}.dat " + " ".join(vectors),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def clock(label, rise, start_high=False):
    """A CMOS clock rising at rise (modulo T) from a pulse source through 100 ohm and an inverter.

    The clock is low at time zero, or high with start_high, until its first edge.
    """
    high = PERIOD / 2 - CMOS_EDGE
    if start_high:
        start = (rise + PERIOD / 2 - CMOS_EDGE / 2) % PERIOD
        levels = "0 {vdd}"
    else:
        start = (rise - CMOS_EDGE / 2) % PERIOD
        levels = "{vdd} 0"
    return [f"v{label} s{label} 0 pulse({levels} {start * 1e12:.3f}p {CMOS_EDGE * 1e12:.0f}p "
            f"{CMOS_EDGE * 1e12:.0f}p {high * 1e12:.3f}p {PERIOD * 1e12:.0f}p)",
            f"r{label} s{label} a{label} 100",
            f"x{label} a{label} {label} vdd 0 drive"]


def made_taps(line_delay):
    """Taps of an ideal line of the given delay, each from its own source and inverter."""
    def taps():
        lines = []
        for tap in range(TAPS):
            lines += clock(f"ph{tap}", tap_rise(tap, line_delay)) + [f"croute{tap} ph{tap} 0 2f"]
        return lines
    return taps


def line_taps(band, vctrl, vdd, bias=None):
    """Taps of the delay line, driven from a CMOS clock pair, its bias from a bench vctrl source.

    bias (vbn, vbp) sets the starting bias; without it both start at vdd/2.
    """
    vbn, vbp = bias if bias is not None else (vdd / 2, vdd / 2)

    def taps():
        lines = clock("ckinp", 0.0) + clock("ckinn", PERIOD / 2, start_high=True)
        # conditioning stage, as in the product
        lines += ["xpre ckinp ckinn ckp ckn vbn vbp vdd 0 dstage",
                  "xloadprep ckp band0 band1 band2 0 bandload", "xloadpren ckn band0 band1 band2 0 bandload"]
        lines += [f"vctrl vctrl 0 {vctrl}", "croutevctrl vctrl 0 1f",
                  "xbias vctrl vbn vbp vbcp vdd 0 rbias", "cbcp vbcp 0 1f"]
        lines += [f"vband{bit} bandsource{bit} 0 {{{'vdd' if band >> bit & 1 else 0}}}" for bit in range(3)]
        lines += [f"rband{bit} bandsource{bit} band{bit} {{100*res_scale}}" for bit in range(3)]
        lines.append("xline ckp ckn vbn vbp band0 band1 band2 " + " ".join(f"ph{k}" for k in range(TAPS))
                     + " vdd 0 dline")

        # the operating point fails on the band loads, so runs start from these levels and a near bias
        lines.append(f".ic v(vbn)={vbn:.4f} v(vbp)={vbp:.4f} v(ckp)=0 v(ckn)={vdd} " + " ".join(
            f"v(ph{k})={vdd}" if k in (0, 5, 6, 7) else f"v(ph{k})=0" for k in range(TAPS)))
        return lines
    return taps


def staircase(levels):
    """PWL text of vctrl held at each level for DWELL, with 20 ps ramps between levels."""
    points = []
    for index, value in enumerate(levels):
        points += [f"{index * DWELL * 1e12 + (20 if index else 0):.0f}p {value:.4f}",
                   f"{(index + 1) * DWELL * 1e12:.0f}p {value:.4f}"]
    return f"pwl({' '.join(points)})"


def line_delay(time, ckp, taps, vdd, start):
    """Delay D of the line: the four stage delays from the first ckp rise after start to ph4."""
    edge = crossings(time, ckp, vdd / 2)
    edge = edge[edge >= start]
    if len(edge) == 0:
        raise WaveError(f"ckp does not rise after {start:.3e} s")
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


def read_staircase(columns, levels, vdd):
    """Line delay, ph0 offset from ref and least tap swing at each vctrl level of a staircase."""
    time, ckp, ref, fb, vbn, vbp = need(columns, "time", "ckp", "ref", "fb", "vbn", "vbp")
    taps = need(columns, *[f"ph{k}" for k in range(TAPS)])
    steps = []
    for index, value in enumerate(levels):
        start, stop = index * DWELL + DWELL_SETTLE, (index + 1) * DWELL
        least = min(swing(time, tap, start, stop) for tap in taps)
        full = least >= FULL_SWING * vdd
        steps.append({"vctrl": value,
                      "delay": line_delay(time, ckp, taps, vdd, start) if full else math.inf,
                      "offset": offset(time, fb, ref, vdd, start, stop) if full else math.nan,
                      "full": full,
                      "vbn": float(np.mean(vbn[(time >= start) & (time <= stop)])),
                      "vbp": float(np.mean(vbp[(time >= start) & (time <= stop)]))})
    return steps


def lock_point(steps, target=PERIOD / 2):
    """vctrl, ph0 offset and bias (vbn, vbp) where the delay crosses target, between neighbouring full-swing steps."""
    for low, high in zip(steps[:-1], steps[1:]):
        if not (low["full"] and high["full"]):
            continue
        if (low["delay"] - target) * (high["delay"] - target) <= 0 and low["delay"] != high["delay"]:
            share = (low["delay"] - target) / (low["delay"] - high["delay"])

            def between(key):
                return low[key] + share * (high[key] - low[key])
            return between("vctrl"), between("offset"), (between("vbn"), between("vbp"))
    return None


def read_case(columns, vdd, line):
    """Order word, held window bits, the flops' raw reads in every cycle, ph0 offset and delta."""
    time, ref, fb = need(columns, "time", "ref", "fb")
    orders = need(columns, *[f"order{k}" for k in range(TAPS)])
    early, late, win_early, win_late, refdelayed, lead = need(
        columns, "xdet.early", "xdet.late", "win_early", "win_late", "xdet.refdelayed", "lead")
    reading = {"order": word([level(time, q, READ_FROM, STOP, vdd) for q in orders]),
               "lead": level_or_none(time, lead, READ_FROM, STOP, vdd),
               "win_early": level(time, win_early, HOLD_FROM, STOP, vdd),
               "win_late": level(time, win_late, HOLD_FROM, STOP, vdd),
               "offset": offset(time, fb, ref, vdd, SETTLE),
               "delta": delay(time, ref, refdelayed, vdd, SETTLE)}
    if line:
        ckp, = need(columns, "ckp")
        reading["line_delay"] = line_delay(time, ckp, need(columns, *[f"ph{k}" for k in range(TAPS)]), vdd, READ_FROM)

    # each cycle's raw flop output, read half a period after its ref edge
    edges = crossings(time, ref, vdd / 2)
    edges = edges[(edges > CLEAR_RISE) & (edges + PERIOD / 2 < STOP)]
    if len(edges) < 2:
        raise WaveError("fewer than two ref edges in the hold window")
    for name, wave in (("raw_early", early), ("raw_late", late)):
        reads = {level_or_none(time, wave, edge + PERIOD / 2 - 5e-12, edge + PERIOD / 2 + 5e-12, vdd)
                 for edge in edges}
        reading[name] = reads.pop() if len(reads) == 1 else None
    return reading


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text().lower()

    # ngspice can abort a transient and still exit 0, so the log and the data file decide
    if result.returncode != 0 or "simulation interrupted" in text:
        raise WaveError(f"ngspice failed on {deck}, see {log}")
    if "timestep too small" in text or "run simulation(s) aborted" in text:
        raise WaveError(f"ngspice aborted the transient of {deck}, see {log}")
    return read_wrdata(data)


def figures_of(readings, lock):
    """Bench figures from the readings of every case and the lock point (band, vctrl)."""
    names = [case[0] for case in CASES]
    if sorted(readings) != sorted(names):
        raise WaveError(f"cases read: {sorted(readings)}, expected {sorted(names)}")
    passed = {}
    for case in CASES:
        reading = readings[case[0]]
        judged = case[4] is not None
        if judged and abs(reading["offset"] - case[2]) > OFFSET_TOLERANCE:
            raise WaveError(f"{case[0]}: ph0 sits {reading['offset'] * 1e12:.2f} ps from ref, "
                            f"not {case[2] * 1e12:.0f} ps")
        ok = judge(case, reading)

        # the raw flop reads must agree with the held bits in every cycle
        for raw, held in (("raw_early", "win_early"), ("raw_late", "win_late")):
            if judged and reading[raw] != reading[held]:
                ok = 0
        passed[case[0]] = ok
    window = all(passed[case[0]] for case in CASES if case[4] is not None)
    return {"detect_ok": float(all(passed.values())),
            "window_ok": float(window),
            "order_lock_bits": float(readings["lock"]["order"]),
            "order_long_bits": float(readings["long"]["order"]),
            "delta_ps": readings["lock"]["delta"] * 1e12,
            "lock_offset_ps": readings["lock"]["offset"] * 1e12,
            "lock_delay_ps": readings["lock"]["line_delay"] * 1e12,
            "lock_vctrl_v": lock[1],
            "lock_band": float(lock[0])}


def find_lock(measure, vdd):
    """Band, vctrl and ph0 offset at D = T/2, from a vctrl staircase in one band after another.

    The search starts in FIRST_BAND and moves to a faster band while every full-swing step is
    slower than T/2, and to a slower band while every one is faster.
    """
    # the staircase steps down so that the line starts strongly biased and at full swing
    levels = list(np.linspace(vdd - SEARCH_HEADROOM, SEARCH_BOTTOM, SEARCH_LEVELS))
    band, tried = FIRST_BAND, set()
    while 0 <= band < 8 and band not in tried:
        tried.add(band)
        steps = measure(band, levels)
        point = lock_point(steps)
        if point is not None:
            return (band,) + point
        delays = [step["delay"] for step in steps if step["full"]]
        if not delays:
            raise WaveError(f"the line does not swing fully at any vctrl step in band {band}")
        band += -1 if min(delays) > PERIOD / 2 else 1
    raise WaveError("no band reaches T/2 with full swing inside the vctrl staircase")


def run_cases(simulate, first_ref):
    """Readings of every case, with ref moved so that ph0 sits at each case's offset from it.

    The lock case runs first with ref at first_ref, and again only when ph0 is off by more than the
    tolerance; ph0's offset with ref unmoved then places ref for the other cases.
    """
    lock = CASES[0]
    first = simulate(lock, first_ref)
    error = first["offset"] + first_ref
    readings = {lock[0]: first if abs(first["offset"] - lock[2]) <= OFFSET_TOLERANCE
                else simulate(lock, error - lock[2])}
    for case in CASES[1:]:
        readings[case[0]] = simulate(case, error - case[2])
    return readings


def main():
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", ""))
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not (header and netlist and folder.is_dir()):
            raise WaveError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        vdd = supply()
        tap_names = [f"ph{k}" for k in range(TAPS)]

        def measure(band, levels):
            name = f"search{band}"
            text = deck(header, netlist, name, 0.0, line_taps(band, staircase(levels), vdd),
                        ["ckp", "ref", "fb", "vbn", "vbp"] + tap_names, len(levels) * DWELL)
            return read_staircase(run_deck(folder, name, text), levels, vdd)

        lock = find_lock(measure, vdd)
        outputs = ["ref", "fb", "clk625", "xdet.refdelayed", "xdet.early", "xdet.late", "win_early", "win_late", "lead"]
        outputs += [f"order{k}" for k in range(TAPS)]

        def simulate(case, ref_rise):
            on_line = case[1] is None
            taps = line_taps(lock[0], f"{lock[1]:.5f}", vdd, lock[3]) if on_line else made_taps(case[1])
            vectors = outputs + (["ckp"] + tap_names if on_line else [])
            text = deck(header, netlist, case[0], ref_rise, taps, vectors, STOP)
            return read_case(run_deck(folder, case[0], text), vdd, on_line)

        figures = figures_of(run_cases(simulate, lock[2]), lock)
    except WaveError as error:
        print(f"order: {error}", file=sys.stderr)
        return 1

    for name, form in FIGURES.items():
        print(f"{name} = {form.format(finite(float(figures[name]), name))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
