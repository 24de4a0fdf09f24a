"""Delay-line figures from the per-point waveforms of the line bench."""

import csv
import math
from pathlib import Path

import numpy as np

from benches.waves import WaveError, crossings, need, read_wrdata

FIELDS = ["frequency_ghz", "band", "vctrl_v", "delay_ps", "ibias_ua", "icp_ref_ua"]


def line_delay(time, ref, tap, vdd, swing=0.1, settle=0.0):
    """Delay of tap's rising edges behind ref's, paired by count from a start where both are at one level.

    Returns the delay of the last pair, or None when a node does not swing to
    within swing * vdd of both rails after settle.
    """
    time = np.asarray(time, dtype=float)
    ref = np.asarray(ref, dtype=float)
    tap = np.asarray(tap, dtype=float)
    if (ref[0] > vdd / 2) != (tap[0] > vdd / 2):
        raise WaveError("ref and tap must start at one level")
    late = time >= settle
    if not np.any(late):
        raise WaveError("no samples after the settling time")
    for wave in (ref, tap):
        if wave[late].max() < (1 - swing) * vdd or wave[late].min() > swing * vdd:
            return None
    ref_edges = crossings(time, ref, vdd / 2)
    tap_edges = crossings(time, tap, vdd / 2)
    pairs = min(len(ref_edges), len(tap_edges))
    if pairs == 0:
        return None
    delays = tap_edges[:pairs] - ref_edges[:pairs]
    if np.any(delays <= 0):
        raise WaveError("a tap edge comes before its reference edge")
    usable = ref_edges[:pairs] >= settle
    if not np.any(usable):
        return None
    return float(delays[usable][-1])


def point_delay(path, vdd, settle):
    columns = read_wrdata(path)
    time, ref, tap = need(columns, "time", "v(ref)", "v(xdut.ph4)")
    return line_delay(time, ref, tap, vdd, settle=settle)


def write_table(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: ("nan" if row[key] is None else row[key]) for key in FIELDS})


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != FIELDS:
            raise WaveError(f"{path}: columns are not {', '.join(FIELDS)}")
        rows = []
        for row in reader:
            try:
                parsed = {key: float(row[key]) for key in FIELDS}
            except (TypeError, ValueError):
                raise WaveError(f"{path}: unparsed row {row}") from None
            parsed["band"] = int(parsed["band"])
            rows.append(parsed)
    if not rows:
        raise WaveError(f"{path}: no rows")
    return rows


def curve(rows, frequency_ghz, band):
    """(vctrl, delay) of one band at one frequency, sorted by vctrl."""
    points = sorted((row["vctrl_v"], row["delay_ps"]) for row in rows
                    if row["band"] == band and math.isclose(row["frequency_ghz"], frequency_ghz))
    if len(points) < 2:
        raise WaveError(f"band {band} at {frequency_ghz} GHz has under two points")
    return np.array(points)


def band_span(points):
    """Delay at the window top and bottom of one band's curve."""
    low, high = points[-1][1], points[0][1]
    if not (math.isfinite(low) and math.isfinite(high)):
        raise WaveError("a band end did not swing")
    if high <= low:
        raise WaveError("delay does not fall as vctrl rises")
    return low, high


def overlap_pct(spans):
    """Smallest overlap of adjacent bands as a share of the narrower span."""
    if len(spans) < 2:
        raise WaveError("overlap needs two bands")
    worst = math.inf
    for (low_a, high_a), (low_b, high_b) in zip(spans, spans[1:]):
        shared = min(high_a, high_b) - max(low_a, low_b)
        narrower = min(high_a - low_a, high_b - low_b)
        worst = min(worst, 100 * shared / narrower)
    return worst


def span_pct(spans):
    """Smallest half-span of a band as a share of its centre."""
    return min(100 * (high - low) / (high + low) for low, high in spans)


def crossing_point(points, target):
    """vctrl where a falling delay curve meets target, and the slope there (ps/V, positive)."""
    vctrl, delay = points[:, 0], points[:, 1]
    good = np.isfinite(delay)
    vctrl, delay = vctrl[good], delay[good]
    for i in range(len(vctrl) - 1):
        if delay[i] >= target >= delay[i + 1] and delay[i] > delay[i + 1]:
            share = (delay[i] - target) / (delay[i] - delay[i + 1])
            at = vctrl[i] + share * (vctrl[i + 1] - vctrl[i])
            near = np.argsort(np.abs(vctrl - at))[:3]
            if len(near) < 3:
                slope = (delay[i] - delay[i + 1]) / (vctrl[i + 1] - vctrl[i])
            else:
                fit = np.polyfit(vctrl[near], delay[near], 2)
                slope = -np.polyval(np.polyder(fit), at)
            return float(at), float(slope)
    return None


def lock_point(rows, frequency_ghz, target_ps, middle_v):
    """Band holding target_ps with its vctrl nearest middle_v: band, vctrl and K_DL."""
    bands = sorted({row["band"] for row in rows})
    best = None
    for band in bands:
        found = crossing_point(curve(rows, frequency_ghz, band), target_ps)
        if found is None:
            continue
        at, slope = found
        if best is None or abs(at - middle_v) < abs(best[1] - middle_v):
            best = (band, at, slope)
    if best is None:
        raise WaveError(f"no band holds {target_ps} ps at {frequency_ghz} GHz")
    return best


def delay_at(points, vctrl):
    """Delay of a curve at one of its own vctrl points; nan where the taps did not swing."""
    index = int(np.argmin(np.abs(points[:, 0] - vctrl)))
    if abs(points[index, 0] - vctrl) > 1e-3:
        raise WaveError(f"no point at {vctrl:.4f} V")
    return points[index, 1]


def search_point(rows, frequency_ghz, target_ps, middle_v, top_v):
    """Band, vctrl and K_DL of the band search's choice.

    The search takes the slowest band that reads early (delay under target_ps) at middle_v. A band
    that did not swing there reads late. When band 0 reads late at middle_v, band 0 is taken if it
    reads early at top_v, as the sequencer's second read does.
    """
    bands = sorted({row["band"] for row in rows})
    early = [band for band in bands if delay_at(curve(rows, frequency_ghz, band), middle_v) < target_ps]
    if early:
        band = max(early)
    elif delay_at(curve(rows, frequency_ghz, bands[0]), top_v) < target_ps:
        band = bands[0]
    else:
        raise WaveError(f"band {bands[0]} reads late at the window top")
    found = crossing_point(curve(rows, frequency_ghz, band), target_ps)
    if found is None:
        raise WaveError(f"band {band} does not reach {target_ps} ps inside the window")
    return (band, *found)


def interpolate_at(rows, frequency_ghz, band, key, vctrl):
    points = sorted((row["vctrl_v"], row[key]) for row in rows
                    if row["band"] == band and math.isclose(row["frequency_ghz"], frequency_ghz))
    x = np.array([p[0] for p in points])
    y = np.array([p[1] for p in points])
    if not (x[0] <= vctrl <= x[-1]) or not np.all(np.isfinite(y)):
        raise WaveError(f"{key} cannot be interpolated at {vctrl} V")
    return float(np.interp(vctrl, x, y))


def figures(rows, vdd, bands=8, fast_ghz=5.0, slow_ghz=3.0, margin=0.2):
    """The bench's printed figures from the D(vctrl, band, frequency) table."""
    present = sorted({row["band"] for row in rows})
    if present != list(range(bands)):
        raise WaveError(f"bands {present} instead of 0..{bands - 1}")
    bottom, top = margin, vdd - margin
    delay_min = delay_at(curve(rows, fast_ghz, 0), top)
    delay_max = delay_at(curve(rows, slow_ghz, bands - 1), bottom)
    if not (math.isfinite(delay_min) and math.isfinite(delay_max)):
        raise WaveError("the fastest or slowest corner of the range did not swing")
    spans = [band_span(curve(rows, slow_ghz, band)) for band in range(bands)]
    target = 1e3 / fast_ghz / 2
    band, vctrl, slope = lock_point(rows, fast_ghz, target, vdd / 2)
    searched, searched_vctrl, searched_slope = search_point(rows, fast_ghz, target, vdd / 2, top)
    return {
        "delay_min_ps": delay_min,
        "delay_max_ps": delay_max,
        "overlap_pct": overlap_pct(spans),
        "span_min_pct": span_pct(spans),
        "band0_top_ps": delay_min,
        "bottom_max_ps": max(high for _, high in spans),
        "search_band": searched,
        "vctrl_search_v": searched_vctrl,
        "search_position": (searched_vctrl - bottom) / (top - bottom),
        "kdl_search_ns_per_v": searched_slope / 1e3,
        "lock_band": band,
        "vctrl_at_100ps_v": vctrl,
        "kdl_ns_per_v": slope / 1e3,
        "ibias_ua": interpolate_at(rows, fast_ghz, searched, "ibias_ua", searched_vctrl),
        "icp_ref_ua": interpolate_at(rows, fast_ghz, searched, "icp_ref_ua", searched_vctrl),
    }
