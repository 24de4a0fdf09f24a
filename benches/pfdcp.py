#!/usr/bin/env python3
"""Phase detector, release retimer and charge pump at 5 GHz."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.waves import WaveError, crossings, need, read_wrdata  # noqa: E402

PERIOD = 200e-12
EDGE = 15e-12
OFFSETS_PS = [-90, -80, -70, -60, -50, -40, -30, -20, -10, -5, 0, 5, 10, 20, 30, 40, 50, 60, 70, 80, 90]
SLOPE_OFFSETS_PS = [-90, -50, -5, 0, 5, 50, 90]
SETTLE_CYCLES = 2
MEASURE_CYCLES = 2
RELEASE_CASES = [(1, -60), (1, -20), (0, 20), (0, 60)]
RELEASE_PHASES_PS = [10, 60, 110, 160]
RELEASE_HIGH_CYCLES = 5
RELEASE_LOW_CYCLES = 3
FORCE_AT = 0.2e-9
FORCE_STOP = 6e-9


class BenchError(Exception):
    pass


# stimulus

def clock_pwl(rises, vdd, stop):
    """Points of a clock source that falls where its inverter's output should rise."""
    points = [(0.0, vdd)]
    for rise in rises:
        for start, level in ((rise - EDGE / 2, vdd), (rise + EDGE / 2, 0.0),
                             (rise + PERIOD / 2 - EDGE / 2, 0.0), (rise + PERIOD / 2 + EDGE / 2, vdd)):
            if start > points[-1][0]:
                points.append((start, level))
    points.append((stop, points[-1][1]))
    return " ".join(f"{time * 1e12:.3f}p {level:.4f}" for time, level in points)


def step_pwl(steps, vdd, stop):
    """Points of a control that is high between each (rise, fall) pair, with 15 ps edges."""
    points = [(0.0, 0.0)]
    for rise, fall in steps:
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    points.append((stop, 0.0))
    return " ".join(f"{time * 1e12:.3f}p {level:.4f}" for time, level in points)


def inverter(name, output, source):
    return [f"R{name} {source} {name}_g 500",
            f"N{name}p {output} {name}_g vdd vdd pmos_rvt l=21n nfin=4",
            f"N{name}n {output} {name}_g 0 0 nmos_rvt l=21n nfin=4"]


def pump_bias():
    return ["ibias vdd vbcp 10u", "Nbias vbcp vbcp 0 0 nmos_rvt l=42n nfin=4"]


def head(title, header, netlist):
    return [title, f'.include "{header}"', f'.include "{netlist}"', "vsupply vdd 0 {vdd}"]


def run_control(wave, vectors, stop):
    return [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
            f"tran 0.5p {stop * 1e12:.1f}p 0 1p", f"wrdata {wave} {' '.join(vectors)}", ".endc", ".end"]


def sweep_deck(header, netlist, vdd, level, offset_list, wave):
    cycles = SETTLE_CYCLES + len(offset_list) * (SETTLE_CYCLES + MEASURE_CYCLES)
    start = 3 * PERIOD
    stop = start + (cycles + 1) * PERIOD
    ref = [start + n * PERIOD for n in range(cycles)]
    offsets = [0.0] * SETTLE_CYCLES + [o * 1e-12 for o in offset_list for _ in range(SETTLE_CYCLES + MEASURE_CYCLES)]
    fb = [r + o for r, o in zip(ref, offsets)]
    lines = head("pfdcp offset sweep", header, netlist)
    lines += [f"vrefsrc refsrc 0 pwl({clock_pwl(ref, vdd, stop)})",
              f"vfbsrc fbsrc 0 pwl({clock_pwl(fb, vdd, stop)})"]
    lines += inverter("ref", "ref", "refsrc") + inverter("fb", "fb", "fbsrc")
    lines += [f"vensrc ensrc 0 pwl({step_pwl([(PERIOD, stop)], vdd, stop + PERIOD)})"]
    lines += inverter("en", "enb", "ensrc") + inverter("enbuf", "en", "enb")
    lines += pump_bias()
    lines += ["xpfd ref fb en en up upb dn dnb vdd 0 pfd",
              "vforce force_top 0 0",
              "xcp up upb dn dnb vbcp force_top vctrl vdd 0 cp",
              f"vhold vctrl 0 {level:.4f}"]
    lines += run_control(wave, ["v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vhold)"], stop)
    return "\n".join(lines) + "\n", ref, offsets


def pump_deck(header, netlist, vdd):
    lines = head("pfdcp pump currents", header, netlist)
    lines += pump_bias()
    lines += ["vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}", "vforce force_top 0 0",
              "vhold vctrl 0 {vdd/2}", "xcp up upb dn dnb vbcp force_top vctrl vdd 0 cp", ".control"]
    switches = {"up": [("vup", vdd), ("vupb", 0)], "dn": [("vdn", vdd), ("vdnb", 0)]}
    for level in (0.2, vdd / 2, vdd - 0.2):
        lines.append(f"alter vhold dc = {level:.4f}")
        for state, sides in (("up", ["up"]), ("dn", ["dn"]), ("both", ["up", "dn"])):
            on = [item for side in sides for item in switches[side]]
            lines += [f"alter {source} dc = {value}" for source, value in on]
            lines += ["op", f"echo pump {state} {level:.4f} $&i(vhold)"]
            lines += [f"alter {source} dc = {vdd - value}" for source, value in on]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def force_deck(header, netlist, vdd):
    lines = head("pfdcp forced start", header, netlist)
    lines += [f"vforcesrc forcesrc 0 pwl({step_pwl([(FORCE_AT, FORCE_STOP)], vdd, FORCE_STOP + PERIOD)})"]
    lines += inverter("force", "forceb", "forcesrc") + inverter("forcebuf", "force_top", "forceb")
    lines += pump_bias()
    lines += ["vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
              "xcp up upb dn dnb vbcp force_top vctrl vdd 0 cp",
              "xfilter vctrl 0 cfilt",
              ".ic v(vctrl)=0"]
    lines += run_control("force.dat", ["v(force_top)", "v(vctrl)"], FORCE_STOP)
    return "\n".join(lines) + "\n"


def retime_deck(header, netlist, vdd):
    block = (RELEASE_HIGH_CYCLES + RELEASE_LOW_CYCLES) * PERIOD
    start = 3 * PERIOD
    releases = []
    for case, (lead, offset) in enumerate(RELEASE_CASES):
        for index, phase in enumerate(RELEASE_PHASES_PS):
            rise = start + (case * len(RELEASE_PHASES_PS) + index) * block + RELEASE_LOW_CYCLES * PERIOD + phase * 1e-12
            releases.append((lead, offset * 1e-12, rise, rise + RELEASE_HIGH_CYCLES * PERIOD - phase * 1e-12))
    stop = start + len(releases) * block + PERIOD
    cycles = int(round((stop - start) / PERIOD))
    ref = [start + n * PERIOD for n in range(cycles)]
    case_length = len(RELEASE_PHASES_PS) * block
    fb = []
    for r in ref:
        case = min(int((r - start) // case_length), len(RELEASE_CASES) - 1)
        fb.append(r + RELEASE_CASES[case][1] * 1e-12)
    leads = [(start + case * case_length + PERIOD, start + (case + 1) * case_length + PERIOD)
             for case, (lead, _) in enumerate(RELEASE_CASES) if lead]
    lines = head("pfdcp release retimer", header, netlist)
    lines += [f"vrefsrc refsrc 0 pwl({clock_pwl(ref, vdd, stop)})",
              f"vfbsrc fbsrc 0 pwl({clock_pwl(fb, vdd, stop)})",
              f"vrelsrc relsrc 0 pwl({step_pwl([(r[2] - EDGE, r[3]) for r in releases], vdd, stop)})",
              f"vleadsrc leadsrc 0 pwl({step_pwl(leads, vdd, stop)})"]
    lines += inverter("ref", "ref", "refsrc") + inverter("fb", "fb", "fbsrc")
    lines += inverter("rel", "relb", "relsrc") + inverter("relbuf", "rel", "relb")
    lines += inverter("lead", "leadb", "leadsrc") + inverter("leadbuf", "lead", "leadb")
    lines += pump_bias()
    lines += ["xretime ref fb rel lead en_ref en_fb vdd 0 retime",
              "xpfd ref fb en_ref en_fb up upb dn dnb vdd 0 pfd",
              "vforce force_top 0 0",
              "xcp up upb dn dnb vbcp force_top vctrl vdd 0 cp",
              "vhold vctrl 0 {vdd/2}"]
    lines += run_control("retime.dat", ["v(rel)", "v(lead)", "v(up)", "v(dn)", "v(en_ref)", "v(en_fb)"], stop)
    return "\n".join(lines) + "\n", releases, stop


# measurement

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
    return float(np.trapezoid(i, t)) if hasattr(np, "trapezoid") else float(np.trapz(i, t))


def measure_sweep(columns, ref_times, offsets, offset_list, vdd):
    """Per-offset net charge into vctrl and per-cycle pulse figures of the offset sweep."""
    time, ref, fb, up, dn, current = need(columns, "time", "v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vhold)")
    level = vdd / 2
    ref_rises = crossings(time, ref, level)
    fb_rises = crossings(time, fb, level)
    if len(ref_rises) < len(ref_times) or len(fb_rises) < len(ref_times):
        raise WaveError("the input clocks have missing edges")
    edges_ok, overlaps, loops, charges = True, [], [], {}
    block = SETTLE_CYCLES + MEASURE_CYCLES
    for group, offset_ps in enumerate(offset_list):
        first = SETTLE_CYCLES + group * block + SETTLE_CYCLES
        cycle_charges = []
        for n in range(first, first + MEASURE_CYCLES):
            r = ref_rises[np.argmin(abs(ref_rises - ref_times[n]))]
            f = fb_rises[np.argmin(abs(fb_rises - ref_times[n] - offsets[n]))]
            if abs(r - ref_times[n]) > PERIOD / 4 or abs(f - ref_times[n] - offsets[n]) > PERIOD / 4:
                raise WaveError(f"no input edge near cycle {n}")
            start = (r + f) / 2 - PERIOD / 2 + 10e-12
            stop = start + PERIOD
            up_pulse = pulse_in(time, up, level, start, stop)
            dn_pulse = pulse_in(time, dn, level, start, stop)
            cycle_charges.append(charge(time, current, start, stop))
            if up_pulse is None or dn_pulse is None:
                edges_ok = False
                continue
            overlaps.append(max(0.0, min(up_pulse[1], dn_pulse[1]) - max(up_pulse[0], dn_pulse[0])))
            if offset_ps == 0:
                loops.append(max(up_pulse[1], dn_pulse[1]) - max(r, f))
        charges[offset_ps] = float(np.mean(cycle_charges))
    return edges_ok, overlaps, loops, charges


def charge_monotonic(charges):
    """1 when the charge rises strictly with the offset and has the offset's sign."""
    offsets = sorted(charges)
    if len(offsets) < 3 or 0 not in charges:
        raise WaveError("the sweep needs zero and offsets on both sides")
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


def mismatch_pct(up, down):
    return 200 * abs(up - down) / (up + down)


def read_pump_currents(text):
    """Currents into vctrl by state and level from the echo lines of the pump deck."""
    currents = {}
    for state, level, value in re.findall(r"(?m)^pump (up|dn|both) (\S+) (\S+)\s*$", text):
        currents[(state, float(level))] = float(value)
    levels = sorted({level for _, level in currents})
    if len(levels) != 3 or len(currents) != 9:
        raise WaveError(f"expected 9 pump currents at 3 levels, found {len(currents)}")
    return currents, levels


def static_mismatch(currents, levels):
    """Largest net current with both sides on, in percent of the mean of up and down."""
    worst = 0.0
    for level in levels:
        up, down, both = currents[("up", level)], -currents[("dn", level)], currents[("both", level)]
        if up <= 0 or down <= 0:
            raise WaveError(f"a pump current has the wrong sign at {level} V")
        worst = max(worst, 200 * abs(both) / (up + down))
    return worst


def measure_force(columns, vdd, window=0.01):
    """Final vctrl and the time after force_top rises at which vctrl stays within window of it."""
    time, force, vctrl = need(columns, "time", "v(force_top)", "v(vctrl)")
    rises = crossings(time, force, vdd / 2)
    if len(rises) != 1:
        raise WaveError("force_top must rise exactly once")
    final = float(vctrl[-1])
    outside = np.nonzero(abs(vctrl - final) > window)[0]
    if len(outside) == 0 or time[outside[-1]] < rises[0]:
        raise WaveError("vctrl was already at its final value before force_top rose")
    return final, float(time[outside[-1] + 1] - rises[0])


def measure_release(columns, releases, vdd, settle=100e-12):
    """Per release, 1 when the detector stayed quiet while disabled and its first pulse came from the leading input."""
    time, up, dn, rel = need(columns, "time", "v(up)", "v(dn)", "v(rel)")
    level = vdd / 2
    up_rises = crossings(time, up, level)
    dn_rises = crossings(time, dn, level)
    rel_rises = crossings(time, rel, level)
    rel_falls = crossings(time, rel, level, rising=False)
    if len(rel_rises) != len(releases):
        raise WaveError(f"expected {len(releases)} releases, found {len(rel_rises)}")
    results = []
    for index, ((lead, _, _, fall), start) in enumerate(zip(releases, rel_rises)):
        quiet_from = rel_falls[index - 1] + settle if index else time[0]
        quiet = not any(quiet_from < t < start for t in np.concatenate((up_rises, dn_rises)))
        first_up = next((t for t in up_rises if start < t < fall), None)
        first_dn = next((t for t in dn_rises if start < t < fall), None)
        if first_up is None or first_dn is None or not quiet:
            results.append(False)
            continue
        results.append((first_dn < first_up) if lead else (first_up < first_dn))
    return results


# runs

def simulate(folder, name, deck, wave=None):
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", log.name], cwd=folder)
    text = log.read_text() if log.exists() else ""
    bad = re.search(r"(?mi)^\s*(error|fatal)\b(?!\s*=)|aborted|timestep too small|interrupted", text)
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {name}: {bad[0] if bad else done.returncode}")
    if wave is None:
        return text
    return read_wrdata(folder / wave)


def finished(columns, stop):
    if columns["time"][-1] < stop * 0.999:
        raise BenchError(f"the run stopped at {columns['time'][-1]:.3e} s of {stop:.3e} s")
    return columns


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SystemExit(f"pfdcp: {missing} is not set")

    figures, mismatches, every_edge, every_sign, zeros, window_overlaps = {}, [], [], [], [], []
    for level in (vdd / 2, 0.2, vdd - 0.2):
        offset_list = OFFSETS_PS if level == vdd / 2 else SLOPE_OFFSETS_PS
        name = f"sweep{round(level * 1000)}"
        deck, ref_times, offsets = sweep_deck(header, netlist, vdd, level, offset_list, f"{name}.dat")
        columns = finished(simulate(folder, name, deck, f"{name}.dat"), ref_times[-1] + 2 * PERIOD)
        edges_ok, overlaps, loops, charges = measure_sweep(columns, ref_times, offsets, offset_list, vdd)
        up, down = pump_currents(charges)
        mismatches.append(mismatch_pct(up, down))
        every_edge.append(edges_ok)
        every_sign.append(charge_monotonic(charges))
        zeros.append(zero_charge_offset(charges))
        window_overlaps += overlaps
        if level != vdd / 2:
            continue
        if not overlaps or not loops:
            raise BenchError("no complete up and down pulses to measure")
        figures["overlap_min_ps"] = min(overlaps) * 1e12
        figures["overlap_max_ps"] = max(overlaps) * 1e12
        figures["reset_loop_ps"] = max(loops) * 1e12
        figures["cp_up_ua"] = up * 1e6
        figures["cp_dn_ua"] = down * 1e6
    figures["edges_ok"] = int(all(every_edge))
    figures["monotonic"] = int(all(every_sign))
    figures["overlap_window_min_ps"] = min(window_overlaps) * 1e12
    figures["overlap_window_max_ps"] = max(window_overlaps) * 1e12
    figures["cp_slope_mismatch_pct"] = max(mismatches)
    figures["zero_charge_offset_ps"] = max(zeros, key=abs)

    currents, levels = read_pump_currents(simulate(folder, "pump", pump_deck(header, netlist, vdd)))
    figures["cp_mismatch_pct"] = static_mismatch(currents, levels)
    figures["cp_static_ua"] = currents[("up", levels[1])] * 1e6

    columns = finished(simulate(folder, "force", force_deck(header, netlist, vdd), "force.dat"), FORCE_STOP)
    figures["force_top_v"], settle = measure_force(columns, vdd)
    figures["force_error_mv"] = (figures["force_top_v"] - (vdd - 0.2)) * 1e3
    figures["force_settle_ns"] = settle * 1e9

    deck, releases, stop = retime_deck(header, netlist, vdd)
    columns = finished(simulate(folder, "retime", deck, "retime.dat"), stop)
    results = measure_release(columns, releases, vdd)
    figures["retime_ok"] = int(all(results))
    figures["retime_cases"] = len(results)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveError) as error:
        raise SystemExit(f"pfdcp: {error}")
