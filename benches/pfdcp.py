#!/usr/bin/env python3
"""Phase detector, release retimer and charge pump at 5 GHz."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.waves import WaveError, crossings, need, read_wrdata, supply  # noqa: E402

PERIOD = 200e-12
EDGE = 15e-12
# small offsets come first, and a step towards fb leading never exceeds 140 ps, so no edge is lost
OFFSETS_PS = [0, 5, -5, 10, -10, 20, -20, -30, -40, -50, -60, -70, -80, -90, 30, 40, 50, 60, 70, 80, 90]
SLOPE_OFFSETS_PS = [0, 5, -5, -50, -90, 50, 90]
SETTLE_CYCLES = 2
# a measured cycle starts 70 ps before the midpoint of its two input edges, which keeps every pulse of
# an offset of 0.45 T inside it for a reset loop of up to 85 ps
CYCLE_SHIFT = 30e-12
MEASURE_CYCLES = 2
RELEASE_CASES = [(1, -60), (1, -20), (0, 20), (0, 60)]
RELEASE_PHASES_PS = [10, 60, 110, 160]
RELEASE_HIGH_CYCLES = 5
RELEASE_LOW_CYCLES = 3
FORCE_AT = 0.2e-9
FORCE_STOP = 6e-9
SOURCE_OHMS = 500
WINDOW_MARGIN = 0.2
CAPACITANCE_HZ = 100e6
HEADROOM = {"xcp.n15": ("xcp.atail", "0", "tail"), "xcp.n20": ("xcp.btail", "0", "tail"),
            "xcp.n1": ("xcp.dsrc", "0", "source"), "xcp.n4": ("vdd", "xcp.usrc", "source")}
ROOT = Path(__file__).resolve().parent.parent


class BenchError(Exception):
    pass


# stimulus

def clock_pwl(rises, vdd, stop):
    """Points of a clock source that rises at each of rises and stays high for half a period."""
    points = [(0.0, 0.0)]
    for rise, following in zip(rises, list(rises[1:]) + [np.inf]):
        # a step of the offset shortens the high phase before it, so the detector input is low for
        # at least a quarter period and no edge is lost at the step
        fall = min(rise + PERIOD / 2, following - PERIOD / 4)
        for start, level in ((rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                             (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)):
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


def head(title, header, netlist, detectors=False, shunt=True):
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    if detectors:
        lines.append(f'.include "{ROOT / "circuits" / "detect.spice"}"')
    if shunt:
        # clocked flops, and the pump's amplifiers with vctrl at 0 V, leave nodes with no DC path,
        # so every node gets 1 Gohm to ground for the operating point
        lines.append(".option rshunt=1e9")
    return lines + ["vsupply vdd 0 {vdd}"]


def clocks(ref, fb, vdd, stop):
    """ref and fb from like sources through the product's detector buffers, loaded as in the product."""
    lines = [f"vrefsrc refsrc 0 pwl({clock_pwl(ref, vdd, stop)})",
             f"vfbsrc fbsrc 0 pwl({clock_pwl(fb, vdd, stop)})",
             f"rrefsrc refsrc refin {SOURCE_OHMS}",
             f"rfbsrc fbsrc fbin {SOURCE_OHMS}",
             "xbufref refin ref vdd 0 detbuf",
             "xbuffb fbin fb vdd 0 detbuf",
             detectors()]
    return lines + [f"c{net} {net} 0 {{1f*wire_scale}}" for net in ("ref", "fb")]


def subckt_ports(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    found = re.search(rf"(?mis)^\.subckt\s+{cell}\s+(.*?)\n(?!\+)", text)
    if not found:
        raise BenchError(f"{path} holds no {cell} subcircuit")
    return found[1].replace("\n+", " ").split()


def instance(name, cell, netlist, nets):
    """An instance of cell with its ports taken by name from the netlist."""
    ports = subckt_ports(netlist, cell)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BenchError(f"no net for port {', '.join(missing)} of {cell}")
    return f"{name} " + " ".join(nets[port] for port in ports) + f" {cell}"


def detectors():
    """The product's detector cell on ref and fb, with its tap inputs, band bits and logic clock held low."""
    ports = subckt_ports(ROOT / "circuits" / "detect.spice", "detect")
    fixed = {"ref": "ref", "fb": "fb", "clk625": "0", "vbn": "vbn", "vbp": "vbp", "vdd": "vdd", "vss": "0"}
    nets = [fixed.get(port, "0" if re.fullmatch(r"ph\d|band\d", port) else f"det_{port}") for port in ports]
    return "xdetect " + " ".join(nets) + " detect"


def pump(force_top="0", force_mid="0"):
    """The pump with its reference from rbias at whatever level vctrl has."""
    return ["xbias vctrl vbn vbp vbcp vdd 0 rbias",
            f"xcp up upb dn dnb vbcp {force_top} {force_mid} vctrl vdd 0 cp",
            "cvctrl vctrl 0 {1f*wire_scale}", "cvbcp vbcp 0 {1f*wire_scale}"] + \
           [f"c{net} {net} 0 {{0.15f*wire_scale}}" for net in ("up", "upb", "dn", "dnb", "en_ref", "en_fb")]


def release(rises, vdd, stop, lead="0"):
    """The product's retimer enabling the detector, with rel as the logic drives it."""
    lines = [f"vrelsrc relsrc 0 pwl({step_pwl(rises, vdd, stop)})"]
    lines += inverter("rel", "relb", "relsrc") + inverter("relbuf", "rel", "relb")
    return lines + [f"xretime ref fb rel {lead} en_ref en_fb vdd 0 retime",
                    "xpfd ref fb en_ref en_fb up upb dn dnb vdd 0 pfd"]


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
    lines = head("pfdcp offset sweep", header, netlist, detectors=True)
    lines += clocks(ref, fb, vdd, stop)
    lines += release([(PERIOD, stop)], vdd, stop + PERIOD)
    lines += pump()
    lines += [f"vhold vctrl 0 {level:.4f}"]
    lines += run_control(wave, ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(upb)", "v(dnb)", "i(vhold)"], stop)
    return "\n".join(lines) + "\n", ref, offsets


def pump_deck(header, netlist, vdd):
    lines = head("pfdcp pump currents", header, netlist, shunt=False)
    lines += pump()
    lines += ["vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}", "ven_ref en_ref 0 0", "ven_fb en_fb 0 0",
              instance("xfilter", "cfilt", netlist, {"vctrl": "vctrl", "vdd": "vdd", "vss": "0"}),
              "vhold vctrl 0 dc {vdd/2} ac 1", ".control"]
    switches = {"up": [("vup", vdd), ("vupb", 0)], "dn": [("vdn", vdd), ("vdnb", 0)]}
    for level in window_levels(vdd):
        lines.append(f"alter vhold dc = {level:.4f}")
        for state, sides in (("up", ["up"]), ("dn", ["dn"]), ("both", ["up", "dn"]), ("idle", [])):
            on = [item for side in sides for item in switches[side]]
            lines += [f"alter {source} dc = {value}" for source, value in on]
            lines += ["op", f"echo pump {state} {level:.4f} $&i(vhold)"]
            if state in ("both", "idle"):
                for device, (drain, source, kind) in HEADROOM.items():
                    across = f"v({drain})" if source == "0" else f"v({drain}) - v({source})"
                    lines += [f"let vds = {across}",
                              f"echo head {device} {kind} {level:.4f} $&vds $&@n.{device}[vdssat]"]
            lines += [f"alter {source} dc = {vdd - value}" for source, value in on]
        lines += [f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
                  f"let cvctrl = imag(-i(vhold)) / (2 * pi * {CAPACITANCE_HZ:g})",
                  f"echo cap {level:.4f} $&cvctrl"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def force_deck(header, netlist, vdd, port="force_top"):
    if port not in ("force_top", "force_mid"):
        raise BenchError(f"no force input named {port}")
    lines = head("pfdcp forced level", header, netlist)
    lines += [f"vforcesrc forcesrc 0 pwl({step_pwl([(FORCE_AT, FORCE_STOP)], vdd, FORCE_STOP + PERIOD)})"]
    lines += inverter("force", "forceb", "forcesrc") + inverter("forcebuf", port, "forceb")
    idle = "force_mid" if port == "force_top" else "force_top"
    lines += pump(force_top="force_top", force_mid="force_mid")
    lines += [f"vidle {idle} 0 0", "ven en 0 0",
              "xpfd 0 0 en en up upb dn dnb vdd 0 pfd",
              instance("xfilter", "cfilt", netlist, {"vctrl": "vctrl", "vdd": "vdd", "vss": "0"}),
              ".ic v(vctrl)=0"]
    lines += run_control("force.dat", [f"v({port})", "v(vctrl)"], FORCE_STOP)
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
    lines = head("pfdcp release retimer", header, netlist, detectors=True)
    lines += clocks(ref, fb, vdd, stop)
    lines += [f"vleadsrc leadsrc 0 pwl({step_pwl(leads, vdd, stop)})"]
    lines += inverter("lead", "leadb", "leadsrc") + inverter("leadbuf", "leadq", "leadb")
    lines += release([(r[2] - EDGE, r[3]) for r in releases], vdd, stop, lead="leadq")
    lines += pump()
    lines += ["vhold vctrl 0 {vdd/2}"]
    lines += run_control("retime.dat", ["v(rel)", "v(leadq)", "v(up)", "v(dn)", "v(en_ref)", "v(en_fb)"], stop)
    return "\n".join(lines) + "\n", releases, stop


def window_levels(vdd):
    """Seven vctrl levels from the bottom to the top of the window."""
    return [float(level) for level in np.linspace(WINDOW_MARGIN, vdd - WINDOW_MARGIN, 7)]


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
            start = (r + f) / 2 - PERIOD / 2 + CYCLE_SHIFT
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


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise WaveError(f"unparsed {what}: {text!r}") from None
    if not np.isfinite(value):
        raise WaveError(f"{what} is not finite")
    return value


def read_pump_currents(text, count=7):
    """Currents into vctrl by state and level from the pump lines of the DC run."""
    currents = {}
    for line in re.findall(r"(?m)^pump .*$", text):
        fields = line.split()
        if len(fields) != 4 or fields[1] not in ("up", "dn", "both", "idle"):
            raise WaveError(f"garbled pump line: {line!r}")
        currents[(fields[1], number(fields[2], "level"))] = number(fields[3], "pump current")
    levels = sorted({level for _, level in currents})
    if len(levels) != count or any((state, level) not in currents for state in ("up", "dn", "both") for level in levels):
        raise WaveError(f"expected up, dn and both currents at {count} levels, found {len(currents)} currents")
    return currents, levels


def read_headroom(text, count=7):
    """Least Vds - Vdsat of each kind of device over the levels, in volts, from the head lines of the DC run."""
    least, seen = {}, {}
    for line in re.findall(r"(?m)^head .*$", text):
        fields = line.split()
        if len(fields) != 6:
            raise WaveError(f"garbled headroom line: {line!r}")
        _, device, kind, level, vds, vdsat = fields
        margin = abs(number(vds, "vds")) - abs(number(vdsat, "vdsat"))
        if number(vds, "vds") < 0:
            raise WaveError(f"{device} is reversed at {level} V")
        least[kind] = min(least.get(kind, margin), margin)
        seen.setdefault(kind, set()).add(number(level, "level"))
    if "tail" not in least or any(len(levels) != count for levels in seen.values()):
        raise WaveError(f"expected headroom at {count} levels for every device kind")
    return least


def read_capacitance(text, count=7):
    """Capacitance on vctrl by level, from the cap lines of the DC run."""
    found = {}
    for line in re.findall(r"(?m)^cap .*$", text):
        fields = line.split()
        if len(fields) != 3:
            raise WaveError(f"garbled capacitance line: {line!r}")
        value = number(fields[2], "capacitance")
        if not value > 0:
            raise WaveError(f"vctrl shows {value:.3e} F at {fields[1]} V")
        found[number(fields[1], "level")] = value
    if len(found) != count:
        raise WaveError(f"expected the capacitance at {count} levels, found {len(found)}")
    return found


def leakage_offset(currents, levels):
    """Largest phase offset that the idle current into vctrl asks of the pump, over the levels."""
    worst = 0.0
    for level in levels:
        if ("idle", level) not in currents:
            raise WaveError(f"no idle current at {level} V")
        up = currents[("up", level)]
        if up <= 0:
            raise WaveError(f"the up current is not positive at {level} V")
        worst = max(worst, abs(currents[("idle", level)]) * PERIOD / up)
    return worst


def static_mismatch(currents, levels):
    """Largest net current with both sides on, in percent of the mean of up and down, over the levels."""
    worst = 0.0
    for level in levels:
        up, down, both = currents[("up", level)], -currents[("dn", level)], currents[("both", level)]
        if up <= 0 or down <= 0:
            raise WaveError(f"a pump current has the wrong sign at {level} V")
        worst = max(worst, 200 * abs(both) / (up + down))
    return worst


def measure_force(columns, vdd, window=0.01, port="force_top"):
    """Final vctrl and the time after the force rises at which vctrl stays within window of it."""
    time, force, vctrl = need(columns, "time", f"v({port})", "v(vctrl)")
    rises = crossings(time, force, vdd / 2)
    if len(rises) != 1:
        raise WaveError(f"{port} must rise exactly once")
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
    if wave is not None:
        (folder / wave).unlink(missing_ok=True)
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
    except KeyError as missing:
        raise SystemExit(f"pfdcp: {missing} is not set")
    vdd = supply()

    # offset sweeps at the middle and both ends of the window
    figures, mismatches, every_edge, every_sign, zeros, window_overlaps = {}, [], [], [], {}, []
    for place, level in (("mid", vdd / 2), ("low", WINDOW_MARGIN), ("high", vdd - WINDOW_MARGIN)):
        offset_list = OFFSETS_PS if place == "mid" else SLOPE_OFFSETS_PS
        name = f"sweep{round(level * 1000)}"
        deck, ref_times, offsets = sweep_deck(header, netlist, vdd, level, offset_list, f"{name}.dat")
        columns = finished(simulate(folder, name, deck, f"{name}.dat"), ref_times[-1] + 2 * PERIOD)
        edges_ok, overlaps, loops, charges = measure_sweep(columns, ref_times, offsets, offset_list, vdd)
        up, down = pump_currents(charges)
        mismatches.append(mismatch_pct(up, down))
        every_edge.append(edges_ok)
        every_sign.append(charge_monotonic(charges))
        zeros[place] = zero_charge_offset(charges)
        window_overlaps += overlaps
        if place != "mid":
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
    for place, value in zeros.items():
        figures[f"zero_offset_{place}_ps"] = value
    figures["zero_offset_ps"] = max(zeros.values(), key=abs)

    # static currents and headroom over the window
    text = simulate(folder, "pump", pump_deck(header, netlist, vdd))
    currents, levels = read_pump_currents(text)
    figures["cp_mismatch_pct"] = static_mismatch(currents, levels)
    figures["cp_low_ua"] = currents[("up", levels[0])] * 1e6
    figures["cp_mid_ua"] = currents[("up", levels[len(levels) // 2])] * 1e6
    figures["cp_high_ua"] = currents[("up", levels[-1])] * 1e6
    figures["leak_offset_ps"] = leakage_offset(currents, levels) * 1e12
    capacitance = read_capacitance(text)
    figures["cf_min_ff"] = min(capacitance.values()) * 1e15
    figures["cf_max_ff"] = max(capacitance.values()) * 1e15
    figures["cf_mid_ff"] = capacitance[min(capacitance, key=lambda level: abs(level - vdd / 2))] * 1e15
    headroom = read_headroom(text)
    figures["tail_headroom_mv"] = headroom["tail"] * 1e3
    figures["source_headroom_mv"] = headroom["source"] * 1e3

    # forced levels
    for port, prefix, target in (("force_top", "force", vdd - WINDOW_MARGIN), ("force_mid", "force_mid", vdd / 2)):
        columns = finished(simulate(folder, port, force_deck(header, netlist, vdd, port=port), "force.dat"), FORCE_STOP)
        level, settle = measure_force(columns, vdd, port=port)
        figures[f"{port}_v"] = level
        figures[f"{prefix}_error_mv"] = (level - target) * 1e3
        figures[f"{prefix}_settle_ns"] = settle * 1e9

    # release to the leading side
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
