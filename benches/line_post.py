#!/usr/bin/env python3
"""Figures of the line bench from the reads that benches/line.sp prints and its lock-point waveform."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.line_measure import overlap_pct, span_pct  # noqa: E402
from benches.waves import WaveError, crossings, need, read_wrdata  # noqa: E402

BANDS = 8
WINDOW_MARGIN = 0.2
TARGET_PS = 100.0
FAST_GHZ = 5.0
SLOW_GHZ = 3.0
# a read whose last two cycles differ by more than this and that does not settle geometrically fails
SETTLED_PS = 0.1
LARGEST_RATIO = 0.85
LOCK_PERIODS = 2
HARMONICS = (1, 2)
SAMPLES_PER_PERIOD = 4000

STAGES = [("ref", "refb", "ph1", "ph5"), ("ph1", "ph5", "ph2", "ph6"), ("ph2", "ph6", "ph3", "ph7"),
          ("ph3", "ph7", "ph4", "ph0")]
TAPS = [f"ph{k}" for k in range(8)]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def settled(first, second, third):
    """Settled value of three successive cycle reads, extrapolated as a geometric series.

    Returns the third read when the series has stopped moving, and raises when it neither has
    stopped nor shrinks by a steady ratio.
    """
    change = third - second
    before = second - first
    if abs(before) > 0.01:
        ratio = change / before
        if 0 < ratio < LARGEST_RATIO:
            return third + change * ratio / (1 - ratio)
    if abs(change) <= SETTLED_PS:
        return third
    raise WaveError(f"reads {first:.3f}, {second:.3f}, {third:.3f} ps do not settle")


def parse_log(text):
    """Reads (dicts), the lock line and any error that the deck printed."""
    reads = []
    lock = None
    errors = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "lineerror":
            errors.append(" ".join(fields[1:]))
        elif fields[0] == "lineread":
            if len(fields) != 9 or not all(re.fullmatch(NUMBER, field) for field in fields[1:]):
                raise WaveError(f"unparsed read: {line.strip()}")
            values = [float(field) for field in fields[1:]]
            pairs = [value * 1e12 for value in values[5:]]
            reads.append({"stage": int(values[0]), "frequency_ghz": values[1], "band": int(values[2]),
                          "vctrl_v": values[3], "swings": values[4] == 1, "pairs_ps": pairs})
        elif fields[0] == "linelock":
            if len(fields) != 4 or not all(re.fullmatch(NUMBER, field) for field in fields[1:]):
                raise WaveError(f"unparsed lock line: {line.strip()}")
            band, vctrl, slope = (float(field) for field in fields[1:])
            lock = {"band": int(band), "vctrl_v": vctrl, "kdl_ns_per_v": -slope * 1e9}
    if errors:
        raise WaveError("; ".join(errors))
    if not reads:
        raise WaveError("the deck printed no read")
    if lock is None:
        raise WaveError("the deck printed no lock point")
    return reads, lock


def read_delay(read):
    if not read["swings"]:
        return math.nan
    return settled(*read["pairs_ps"])


def pick(reads, frequency_ghz, band, vctrl, stage=None):
    """Settled delay of the read at one frequency, band and vctrl (the last one, if repeated)."""
    found = [read for read in reads
             if math.isclose(read["frequency_ghz"], frequency_ghz, rel_tol=1e-3) and read["band"] == band
             and abs(read["vctrl_v"] - vctrl) < 1e-4 and (stage is None or read["stage"] == stage)]
    if not found:
        raise WaveError(f"no read of band {band} at {vctrl:.4f} V, {frequency_ghz:g} GHz")
    return read_delay(found[-1])


def line_figures(reads, lock, vdd):
    """Row figures: range, band spans and overlap at 3 GHz, band 0 at the top and the search at 5 GHz."""
    bottom, top = WINDOW_MARGIN, vdd - WINDOW_MARGIN
    spans = []
    for band in range(BANDS):
        high = pick(reads, SLOW_GHZ, band, bottom)
        low = pick(reads, SLOW_GHZ, band, top)
        if not (math.isfinite(low) and math.isfinite(high)):
            raise WaveError(f"band {band} does not swing at a window end at {SLOW_GHZ:g} GHz")
        if high <= low:
            raise WaveError(f"band {band}: delay does not fall as vctrl rises")
        spans.append((low, high))
    fastest = pick(reads, FAST_GHZ, 0, top, stage=1)
    if not math.isfinite(fastest):
        raise WaveError("band 0 does not swing at the window top")
    final = [read for read in reads if read["stage"] == 5]
    if len(final) != 1:
        raise WaveError("no single read at the lock point")
    lock_delay = read_delay(final[0])
    if abs(lock_delay - TARGET_PS) > 0.5:
        raise WaveError(f"the lock point reads {lock_delay:.2f} ps")
    return {
        "delay_min_ps": fastest,
        "delay_max_ps": spans[-1][1],
        "overlap_pct": overlap_pct(spans),
        "span_min_pct": span_pct(spans),
        "band0_top_ps": fastest,
        "bottom_max_ps": max(high for _, high in spans),
        "search_band": lock["band"],
        "vctrl_search_v": lock["vctrl_v"],
        "search_position": (lock["vctrl_v"] - bottom) / (top - bottom),
        "kdl_search_ns_per_v": lock["kdl_ns_per_v"],
        "lock_delay_ps": lock_delay,
    }


def edges(time, wave, level, start, stop, rising):
    found = crossings(time, wave, level, rising)
    return found[(found >= start) & (found < stop)]


def one_edge(time, wave, level, start, stop, rising, name):
    found = edges(time, wave, level, start, stop, rising)
    if len(found) != 1:
        raise WaveError(f"{name}: {len(found)} {'rising' if rising else 'falling'} edges in the last period")
    return float(found[0])


def wrapped(value, period):
    return (value + period / 2) % period - period / 2


def amplitudes(time, wave, period, periods, harmonics):
    """Peak amplitude of each harmonic of 1/period over the last whole periods of a waveform.

    The waveform is resampled evenly by linear interpolation, and each amplitude is the Fourier sum
    over exactly that many periods, so no leakage reaches one harmonic from another.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise WaveError("time and value differ in length or hold under two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise WaveError("a waveform value is not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveError("time does not rise")
    start = time[-1] - periods * period
    if start < time[0]:
        raise WaveError(f"the waveform holds under {periods} periods")
    count = periods * SAMPLES_PER_PERIOD
    grid = start + np.arange(count) * (periods * period / count)
    samples = np.interp(grid, time, wave)
    phase = 2 * np.pi * np.arange(count) / count
    return [float(2 * abs(np.sum(samples * np.exp(-1j * periods * harmonic * phase))) / count)
            for harmonic in harmonics]


def tap_figures(columns, vdd, period):
    """Tap gaps, stage rise and fall delays, pair skews and bias ripple over the last whole period."""
    names = ["ref", "refb"] + TAPS
    time, *waves = need(columns, "time", *[f"v(xl.{name})" for name in names], "v(xl.vbn)", "v(xl.vbp)")
    wave = dict(zip(names + ["vbn", "vbp"], waves))
    level = vdd / 2
    stop = time[-1]
    ref_rises = edges(time, wave["ref"], level, time[0], stop, True)
    if len(ref_rises) < 3:
        raise WaveError("ref has under three rising edges")
    start = ref_rises[-2]
    window = (start, start + period)
    if window[1] > stop:
        raise WaveError("the waveform ends inside the last period")

    # each node's rising and falling edge in the period, a node that lags ref wraps past its end
    rise, fall = {}, {}
    for name in names:
        late = (start, stop)
        rises = edges(time, wave[name], level, *late, True)
        falls = edges(time, wave[name], level, *late, False)
        if len(rises) == 0 or len(falls) == 0:
            raise WaveError(f"{name} does not swing in the last period")
        rise[name], fall[name] = float(rises[0]), float(falls[0])

    figures = {}
    for k in range(8):
        gap = (rise[TAPS[(k + 1) % 8]] - rise[TAPS[k]]) % period
        figures[f"tap_gap{k}_ps"] = gap * 1e12
    positions = np.array([(rise[tap] - rise["ph0"]) % period for tap in TAPS])
    error = wrapped(positions - np.arange(8) * period / 8, period)
    figures["tap_grid_ps"] = float(np.max(np.abs(error - error.mean()))) * 1e12

    for number, (inp, inn, outp, outn) in enumerate(STAGES, 1):
        rising = [(rise[outp] - rise[inp]) % period, (rise[outn] - rise[inn]) % period]
        falling = [(fall[outp] - fall[inp]) % period, (fall[outn] - fall[inn]) % period]
        figures[f"stage{number}_rise_ps"] = float(np.mean(rising)) * 1e12
        figures[f"stage{number}_fall_ps"] = float(np.mean(falling)) * 1e12
    for k in range(4):
        skew = wrapped(fall[TAPS[k + 4]] - rise[TAPS[k]], period)
        figures[f"pair{k}_skew_ps"] = skew * 1e12

    inside = (time >= window[0]) & (time <= window[1])
    for name in ("vbn", "vbp"):
        figures[f"{name}_ripple_mv"] = float(np.ptp(wave[name][inside])) * 1e3
        fundamental, second = amplitudes(time, wave[name], period, LOCK_PERIODS, HARMONICS)
        figures[f"{name}_ripple_5ghz_mv"] = fundamental * 1e3
        figures[f"{name}_ripple_10ghz_mv"] = second * 1e3
    return figures


FORMATS = {"search_band": "{:d}"}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise SystemExit(f"line_post: environment not set ({error})")
    try:
        log = (folder / "run.log").read_text(errors="replace")
        reads, lock = parse_log(log)
        figures = line_figures(reads, lock, vdd)
        figures.update(tap_figures(read_wrdata(folder / "lock_point.txt"), vdd, 1 / (FAST_GHZ * 1e9)))
        figures["reads"] = len(reads)
    except (OSError, WaveError) as error:
        raise SystemExit(f"line_post: {error}")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SystemExit(f"line_post: {name} is not finite")
        print(f"{name} = {FORMATS.get(name, '{:.4g}').format(value)}")


if __name__ == "__main__":
    main()
