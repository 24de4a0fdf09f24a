#!/usr/bin/env python3
"""Figures of the pfdcp deck from its log and the waveforms of its offset sweeps."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.waves import WaveError, crossings, need, read_wrdata  # noqa: E402

PERIOD = 200e-12
WINDOW_MARGIN = 0.2
LEVELS = 7
MEASURED = 2
# a measured cycle starts 70 ps before the midpoint of its two input edges, which keeps every pulse
# of an offset of 0.45 T inside it for a reset loop of up to 85 ps
CYCLE_SHIFT = 30e-12
RELEASE_FROM_PS = 20
PLACES = {0: "mid", 1: "low", 2: "high"}


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise WaveError(f"unparsed {what}: {text!r}") from None
    if not np.isfinite(value):
        raise WaveError(f"{what} is not finite")
    return value


def fields_of(text, tag, count):
    rows = []
    for line in re.findall(rf"(?m)^{tag} .*$", text):
        fields = line.split()[1:]
        if len(fields) != count:
            raise WaveError(f"garbled {tag} line: {line!r}")
        rows.append(fields)
    return rows


def read_supply(text):
    rows = fields_of(text, "supply", 1)
    if len(rows) != 1:
        raise WaveError("the log gives no supply")
    return number(rows[0][0], "supply")


def read_pump(text):
    """Currents into vctrl by (up, dn) switch state and level."""
    currents = {}
    for up, dn, level, current in fields_of(text, "pump", 4):
        state = {("1", "0"): "up", ("0", "1"): "dn", ("1", "1"): "both", ("0", "0"): "idle"}.get((up, dn))
        if state is None:
            raise WaveError(f"pump state {up} {dn} is not a switch state")
        currents[(state, round(number(level, "level"), 6))] = number(current, "pump current")
    levels = sorted({level for _, level in currents})
    if len(levels) != LEVELS or len(currents) != 4 * LEVELS:
        raise WaveError(f"expected four pump states at {LEVELS} levels, found {len(currents)} currents")
    return currents, levels


def read_headroom(text):
    """Least Vds - Vdsat of the tails and of the main sources over the levels, in volts."""
    least, count = {}, 0
    for _, *pairs in fields_of(text, "head", 9):
        count += 1
        for kind, (vds, vdsat) in zip(("tail", "tail", "source", "source"), zip(pairs[::2], pairs[1::2])):
            drain = number(vds, "vds")
            if drain < 0:
                raise WaveError(f"a {kind} device is reversed")
            margin = drain - abs(number(vdsat, "vdsat"))
            least[kind] = min(least.get(kind, margin), margin)
    if count != LEVELS:
        raise WaveError(f"expected headroom at {LEVELS} levels, found {count}")
    return least


def read_capacitance(text):
    found = {}
    for level, value in fields_of(text, "cap", 2):
        capacitance = number(value, "capacitance")
        if not capacitance > 0:
            raise WaveError(f"vctrl shows {capacitance:.3e} F at {level} V")
        found[number(level, "level")] = capacitance
    if len(found) != 3:
        raise WaveError(f"expected the capacitance at 3 levels, found {len(found)}")
    return found


def read_force(text):
    found = {}
    for port, level in fields_of(text, "force", 2):
        found[port] = number(level, f"{port} level")
    if set(found) != {"top", "mid"}:
        raise WaveError("the log gives no forced level for top and mid")
    return found


def read_sweeps(text):
    """The runs of the offset sweeps in the order they ran: place, held level, offset in ps and lead."""
    runs = []
    for place, level, offset, _, lead in fields_of(text, "sweep", 5):
        if int(number(place, "place")) not in PLACES:
            raise WaveError(f"sweep place {place} is unknown")
        runs.append((PLACES[int(place)], number(level, "level"), int(number(offset, "offset")),
                     int(number(lead, "lead"))))
    if not runs:
        raise WaveError("the log holds no sweep runs")
    return runs


def static_mismatch(currents, levels):
    """Largest net current with both sides on, in percent of the mean of up and down, over the levels."""
    worst = 0.0
    for level in levels:
        up, down, both = currents[("up", level)], -currents[("dn", level)], currents[("both", level)]
        if up <= 0 or down <= 0:
            raise WaveError(f"a pump current has the wrong sign at {level} V")
        worst = max(worst, 200 * abs(both) / (up + down))
    return worst


def leakage_offset(currents, levels):
    """Largest phase offset that the idle current into vctrl asks of the pump, over the levels."""
    worst = 0.0
    for level in levels:
        up = currents[("up", level)]
        if up <= 0:
            raise WaveError(f"the up current is not positive at {level} V")
        worst = max(worst, abs(currents[("idle", level)]) * PERIOD / up)
    return worst


def pulse_in(time, wave, level, start, stop):
    """The one pulse above level that starts and ends inside [start, stop), or None."""
    rises = [t for t in crossings(time, wave, level) if start <= t < stop]
    falls = [t for t in crossings(time, wave, level, rising=False) if start <= t < stop]
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        return None
    return rises[0], falls[0]


def charge(time, current, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    return float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2)


def measure_run(columns, vdd):
    """Net charge, pulse figures and the first pulse after release, from the last measured cycles of one run."""
    time, ref, fb, up, dn, rel, current = need(columns, "time", "v(ref)", "v(fb)", "v(up)", "v(dn)", "v(rel)",
                                               "i(vhold)")
    level = vdd / 2
    ref_rises, fb_rises = crossings(time, ref, level), crossings(time, fb, level)
    if len(ref_rises) < MEASURED + 2 or len(fb_rises) < MEASURED + 2:
        raise WaveError("the input clocks have too few edges")

    # each cycle is taken around a ref edge and the fb edge nearest it
    cycles = []
    for r in ref_rises:
        f = fb_rises[np.argmin(abs(fb_rises - r))]
        start = (r + f) / 2 - PERIOD / 2 + CYCLE_SHIFT
        if abs(f - r) < PERIOD / 2 and start + PERIOD <= time[-1]:
            cycles.append((r, f, start))
    if len(cycles) < MEASURED:
        raise WaveError("fewer complete cycles than are measured")

    edges_ok, overlaps, loops, charges, offsets = True, [], [], [], []
    for r, f, start in cycles[-MEASURED:]:
        stop = start + PERIOD
        up_pulse, dn_pulse = pulse_in(time, up, level, start, stop), pulse_in(time, dn, level, start, stop)
        charges.append(charge(time, current, start, stop))
        offsets.append(f - r)
        if up_pulse is None or dn_pulse is None:
            edges_ok = False
            continue
        overlaps.append(max(0.0, min(up_pulse[1], dn_pulse[1]) - max(up_pulse[0], dn_pulse[0])))
        loops.append(max(up_pulse[1], dn_pulse[1]) - max(r, f))

    # the first detector pulse after release, and none before it
    releases = crossings(time, rel, level)
    if len(releases) != 1:
        raise WaveError(f"rel rises {len(releases)} times")
    up_rises, dn_rises = crossings(time, up, level), crossings(time, dn, level)
    quiet = not np.any(np.concatenate((up_rises, dn_rises)) < releases[0])
    first_up = up_rises[up_rises > releases[0]]
    first_dn = dn_rises[dn_rises > releases[0]]
    if not len(first_up) or not len(first_dn):
        first = None
    else:
        first = "up" if first_up[0] < first_dn[0] else "dn"
    return {"edges_ok": edges_ok, "overlaps": overlaps, "loops": loops, "charge": float(np.mean(charges)),
            "offset": float(np.mean(offsets)), "quiet": quiet, "first": first}


def release_ok(run, lead):
    """1 when the detector was quiet before release and its first pulse came from the leading input."""
    return bool(run["quiet"] and run["first"] == ("dn" if lead else "up"))


def charge_monotonic(charges):
    """1 when the charge rises strictly with the offset and has the offset's sign."""
    offsets = sorted(charges)
    if len(offsets) < 3 or 0 not in charges:
        raise WaveError("a sweep needs zero and offsets on both sides")
    values = [charges[o] for o in offsets]
    rising = all(b > a for a, b in zip(values, values[1:]))
    signed = all(charges[o] > 0 for o in offsets if o > 0) and all(charges[o] < 0 for o in offsets if o < 0)
    return rising and signed


def zero_charge_offset(charges):
    """Offset at which the net charge crosses zero, by linear interpolation."""
    offsets = sorted(charges)
    values = np.array([charges[o] for o in offsets])
    found = crossings(np.array(offsets, dtype=float), values, 0.0)
    if len(found) != 1:
        raise WaveError("the net charge does not cross zero exactly once")
    return float(found[0])


def pump_currents(charges):
    """Up and down currents from the slopes of the net charge between 50 and 90 ps of offset."""
    for offset in (-90, -50, 50, 90):
        if offset not in charges:
            raise WaveError(f"no charge at {offset} ps")
    up = (charges[90] - charges[50]) / 40e-12
    down = (charges[-50] - charges[-90]) / 40e-12
    if up <= 0 or down <= 0:
        raise WaveError("a pump current has the wrong sign")
    return up, down


def sweep_figures(runs, measured):
    """Figures of the three sweeps from each run's (place, level, offset, lead) and its measurement."""
    places = {}
    releases = []
    for (place, _, offset, lead), result in zip(runs, measured):
        if offset in places.setdefault(place, {}):
            raise WaveError(f"offset {offset} ps is run twice at the {place} level")
        places[place][offset] = result
        if abs(offset) >= RELEASE_FROM_PS:
            if lead != int(offset < 0):
                raise WaveError(f"the run at {offset} ps was released with lead {lead}")
            releases.append(release_ok(result, lead))
    if set(places) != set(PLACES.values()):
        raise WaveError("a sweep is missing")
    if not releases:
        raise WaveError("no run has a leading side to release to")

    figures, edges, signs, slopes, every_overlap = {}, [], [], [], []
    for place, results in places.items():
        charges = {offset: result["charge"] for offset, result in results.items()}
        edges.append(all(result["edges_ok"] for result in results.values()))
        signs.append(charge_monotonic(charges))
        up, down = pump_currents(charges)
        slopes.append(200 * abs(up - down) / (up + down))
        figures[f"zero_offset_{place}_ps"] = zero_charge_offset(charges)
        overlaps = [value for result in results.values() for value in result["overlaps"]]
        every_overlap += overlaps
        if place == "mid":
            if not overlaps or not results[0]["loops"]:
                raise WaveError("no complete up and down pulses to measure")
            figures["overlap_min_ps"] = min(overlaps) * 1e12
            figures["overlap_max_ps"] = max(overlaps) * 1e12
            figures["reset_loop_ps"] = max(results[0]["loops"]) * 1e12
            figures["cp_up_ua"] = up * 1e6
            figures["cp_dn_ua"] = down * 1e6
    figures["edges_ok"] = int(all(edges))
    figures["monotonic"] = int(all(signs))
    figures["overlap_window_min_ps"] = min(every_overlap) * 1e12
    figures["overlap_window_max_ps"] = max(every_overlap) * 1e12
    figures["cp_slope_mismatch_pct"] = max(slopes)
    figures["zero_offset_ps"] = max((figures[f"zero_offset_{place}_ps"] for place in PLACES.values()), key=abs)
    figures["retime_ok"] = int(all(releases))
    figures["retime_cases"] = len(releases)
    return figures


def figures_of(text, folder):
    vdd = read_supply(text)
    figures = {}

    currents, levels = read_pump(text)
    figures["cp_mismatch_pct"] = static_mismatch(currents, levels)
    figures["cp_low_ua"] = currents[("up", levels[0])] * 1e6
    figures["cp_mid_ua"] = currents[("up", levels[LEVELS // 2])] * 1e6
    figures["cp_high_ua"] = currents[("up", levels[-1])] * 1e6
    figures["leak_offset_ps"] = leakage_offset(currents, levels) * 1e12
    headroom = read_headroom(text)
    figures["tail_headroom_mv"] = headroom["tail"] * 1e3
    figures["source_headroom_mv"] = headroom["source"] * 1e3
    capacitance = read_capacitance(text)
    figures["cf_min_ff"] = min(capacitance.values()) * 1e15
    figures["cf_mid_ff"] = capacitance[min(capacitance, key=lambda level: abs(level - vdd / 2))] * 1e15
    figures["cf_max_ff"] = max(capacitance.values()) * 1e15

    forced = read_force(text)
    figures["force_top_v"] = forced["top"]
    figures["force_error_mv"] = (forced["top"] - (vdd - WINDOW_MARGIN)) * 1e3
    figures["force_mid_v"] = forced["mid"]
    figures["force_mid_error_mv"] = (forced["mid"] - vdd / 2) * 1e3

    runs = read_sweeps(text)
    index = {name: key for key, name in PLACES.items()}
    measured = [measure_run(read_wrdata(Path(folder) / f"sweep_{index[place]}_{offset}.dat"), vdd)
                for place, _, offset, _ in runs]
    figures.update(sweep_figures(runs, measured))
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise WaveError("SIGNOFF_DIR is not set")
        log = Path(folder) / "run.log"
        if not log.is_file():
            raise WaveError(f"{log}: no such file")
        figures = figures_of(log.read_text(errors="replace"), folder)
    except WaveError as error:
        print(f"pfdcp: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
