"""Block decks of the model bench: the loaded line, the detector and pump, the forces and the dcc."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from benches.waves import crossings, need, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
TAPS = 8
BANDS = 8

INPUT_CM = 0.375
INPUT_SWING = 0.1
INPUT_RAMP = 37.5e-12
INPUT_START = 20e-12
OUTPUT_LOAD = "10f"
PI_CODE = 4
EDGE = 15e-12
LOGIC_INPUT = "BUFx2_ASAP7_75t_R"
DETECTOR_OUTPUTS = ["lead", "win_early", "win_late"] + [f"order{k}" for k in range(TAPS)]

# the divider, the detector and the pump hang on ck, refd and fbd, never on a tap
LOOP_BLOCKS = ("xdiv", "xpfd", "xretime", "xcp", "xfilter")

# the window run keeps the detector and pump, and vctrl is held, so only the divider and filter go
PUMP_RUN_LEFT_OUT = ("xdiv", "xfilter")

LEAST_CURRENT = 1e-9
FAILURE_SIGNS = ("timestep too small", "aborted", "simulation interrupted", "no such vector", "cannot compute",
                 "op failed")


class BlockError(Exception):
    pass


# netlist text

def joined(text):
    return re.sub(r"\n\+", " ", text)


def ports(path, cell):
    """Port names of a subcircuit, so that decks connect by name and follow port changes."""
    for line in joined(Path(path).read_text()).splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1].lower() == cell.lower():
            return [field for field in fields[2:] if "=" not in field]
    raise BlockError(f"{path}: no subcircuit {cell}")


def instance(name, cell, path, nets):
    names = ports(path, cell)
    missing = [port for port in names if port not in nets]
    if missing:
        raise BlockError(f"no net for port {', '.join(missing)} of {cell}")
    return f"{name} " + " ".join(nets[port] for port in names) + f" {cell}"


def core_without_loop(path, left_out=LOOP_BLOCKS):
    """dll_core with the instances of left_out removed, so that every tap keeps the product's cells."""
    kept, removed = [], set()
    for line in joined(Path(path).read_text()).splitlines():
        name = line.split()[0].lower() if line.split() else ""
        if name in left_out:
            removed.add(name)
            continue
        kept.append(line)
    if removed != set(left_out):
        raise BlockError(f"{path}: no instance {', '.join(sorted(set(left_out) - removed))}")
    return kept


def pi_controls(code):
    """Select and weight levels of the interpolator at one code, by net name."""
    segment, step = code >> 3, code & 7
    even, odd = (segment // 2, segment // 2) if segment % 2 == 0 else ((segment // 2 + 1) % 4, segment // 2)
    units = step if segment % 2 == 0 else 8 - step
    levels = {"sel_even0": even & 1, "sel_even1": even >> 1, "sel_odd0": odd & 1, "sel_odd1": odd >> 1}
    levels.update({f"w{k}": int(k < units) for k in range(8)})
    return levels


def pwl(points):
    return " ".join(f"{time * 1e12:.3f}p {value:.5f}" for time, value in points)


def clock_source(name, node, points):
    """A behavioural source that follows points. A pwl voltage source sets a breakpoint at every corner,
    and each one cuts the time step to a tenth and restarts it with backward Euler."""
    return f"b{name} {node} 0 v = pwl(time, " + ", ".join(pwl(points).split()) + ")"


def held(steps, ramp=10e-12):
    """PWL points of a level that steps to each (time, value) in turn with a short ramp."""
    points = [(0.0, steps[0][1])]
    for time, value in steps[1:]:
        points += [(time, points[-1][1]), (time + ramp, value)]
    return points


# the loaded line

def forwarded_clock(high_times, period, invert=False):
    """Differential half of the forwarded clock: cycle n is high for high_times[n], from a low start."""
    sign = -1 if invert else 1
    high, low = INPUT_CM + sign * INPUT_SWING, INPUT_CM - sign * INPUT_SWING
    points = [(0.0, INPUT_CM), (INPUT_START, INPUT_CM), (INPUT_START + INPUT_RAMP / 2, low)]
    for n, width in enumerate(high_times):
        rise = INPUT_START + (n + 0.5) * period
        points += [(rise - INPUT_RAMP / 2, low), (rise + INPUT_RAMP / 2, high),
                   (rise + width - INPUT_RAMP / 2, high), (rise + width + INPUT_RAMP / 2, low)]
    return points


def first_rise(period):
    """Time at which the forwarded clock first rises."""
    return INPUT_START + 0.5 * period


def line_deck(header, netlist, vdd, period, high_times, vctrl_steps, band_steps, saved, out, max_step="2p",
              klu=False, release_at=None):
    """The product without its divider and filter, vctrl held by the bench and trim held at its centre.

    vctrl_steps and band_steps are (time, value) lists; the first entry of each holds from time 0.
    Without release_at the detector and pump are left out too. With it they stay, and rel rises at
    release_at with lead_q high, so the pump's charge flows into the source that holds vctrl.
    """
    lulvane = CIRCUITS / "lulvane.spice"
    left_out = LOOP_BLOCKS if release_at is None else PUMP_RUN_LEFT_OUT
    lines = ["* model bench: loaded line", f".include {header}", f".include {netlist}"]
    lines += [f".include {CIRCUITS / name}" for name in ("dline.spice", "clkin.spice", "front.spice", "detect.spice")]
    lines += core_without_loop(CIRCUITS / "dll_core.spice", left_out)
    lines += [f".include {lulvane}", ""]
    lines += ["vdd vdd 0 {vdd}", f"vctrl vctrl 0 pwl({pwl(held(vctrl_steps))})", ""]

    # forwarded clock through 50 ohm
    # a behavioural source would save the breakpoints at the input's corners, but the receiver then needs
    # more Newton iterations at each step, and the run took 13% more CPU
    lines += [f"vinp inpsource 0 pwl({pwl(forwarded_clock(high_times, period))})",
              f"vinn innsource 0 pwl({pwl(forwarded_clock(high_times, period, invert=True))})",
              "rinp inpsource inp {50*res_scale}", "rinn innsource inn {50*res_scale}",
              "cwireinp inp 0 {0.15f*wire_scale}", "cwireinn inn 0 {0.15f*wire_scale}", ""]

    # band bits and static controls through about 100 ohm
    static = {"force_top": 0, "force_mid": 0, "lead_q": int(release_at is not None), "dcc_hold": 1}
    static.update(pi_controls(PI_CODE))
    for bit in range(3):
        levels = [(time, vdd if band >> bit & 1 else 0.0) for time, band in band_steps]
        lines += [f"vband{bit} band{bit}source 0 pwl({pwl(held(levels))})",
                  f"rband{bit} band{bit}source band{bit} {{100*res_scale}}"]
    release = [(0.0, 0.0)] if release_at is None else [(0.0, 0.0), (release_at, vdd)]
    lines += [f"vrel relsource 0 pwl({pwl(held(release))})", "rrel relsource rel {100*res_scale}"]
    for net, level in static.items():
        lines += [f"v{net} {net}source 0 {vdd if level else 0}", f"r{net} {net}source {net} {{100*res_scale}}"]

    names = ports(lulvane, "lulvane")
    outputs = [f"out{k}" for k in range(TAPS)] + ["sclk", "sclkb"]
    known = set(static) | set(outputs) | set(DETECTOR_OUTPUTS) | {f"band{bit}" for bit in range(3)} | {"rel"}
    known |= {"inp", "inn", "vctrl", "ref", "clk625", "vdd"}
    unknown = [port for port in names if port not in known and port != "vss"]
    if unknown:
        raise BlockError(f"lulvane port {', '.join(unknown)} has no net in the line deck")
    lines += ["xdut " + " ".join("0" if port == "vss" else port for port in names) + " lulvane", ""]
    lines += [f"cload{name} {name} 0 {{{OUTPUT_LOAD}*cap_scale}}" for name in outputs]
    lines.append("cwireclk625 clk625 0 {0.15f*wire_scale}")

    # an unloaded sampler output floats and the clock kicks it past the rails
    for net in DETECTOR_OUTPUTS:
        lines += [f"xlogic{net} 0 vdd {net} {net}logic {LOGIC_INPUT}",
                  f"cwire{net}logic {net}logic 0 {{0.15f*wire_scale}}"]

    high = " ".join(f"v(xdut.ph{k})={vdd}" for k in range(1, 5))
    low = " ".join(f"v(xdut.ph{k})=0" for k in (5, 6, 7, 0))
    lines.append(f".nodeset v(ref)={vdd} {high} {low}")
    lines.append(".nodeset " + " ".join(f"v({net})=0" for net in DETECTOR_OUTPUTS))

    # the receiver and the line find no operating point together unless the receiver's outputs are held
    lines.append(".ic v(xdut.xcore.ck)={vdd} v(xdut.xcore.ckb)=0")
    lines += [".options method=trap rshunt=1e9 itl4=100" + (" klu" if klu else ""), ""]

    stop = first_rise(period) + len(high_times) * period
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saved), f"tran {max_step} {stop * 1e12:.1f}p 0 {max_step}",
              f"wrdata {out} " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# running

CPU_SECONDS = {}


def run(folder, name, text):
    """Runs one deck in folder and returns what it printed; raises on an abort that ngspice reports with
    exit 0. Warnings go to a file of their own so that they never split a printed result."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    log, warnings = folder / f"{name}.log", folder / f"{name}.err"
    with open(log, "w") as stream, open(warnings, "w") as errors:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=errors)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[name] = CPU_SECONDS.get(name, 0.0) + usage.ru_utime + usage.ru_stime
    content = log.read_text(errors="replace")
    lowered = (content + warnings.read_text(errors="replace")).lower()
    bad = [sign for sign in FAILURE_SIGNS if sign in lowered]
    bad += [entry for entry in lowered.splitlines() if entry.startswith("error")]
    if process.returncode != 0 or bad:
        raise BlockError(f"ngspice failed on {name}: {bad[0] if bad else process.returncode}, see {log} and {warnings}")
    return content


def run_until_done(folder, name, decks):
    """Runs each (suffix, deck) in turn until one ends without an abort; raises the last failure."""
    failure = None
    for suffix, text in decks:
        try:
            return run(folder, name + suffix, text)
        except BlockError as error:
            failure = error
    raise failure


def lost_operating_point(folder, name):
    """True when the run's log shows that no operating point was found, as against a later abort."""
    folder = Path(folder)
    text = "".join((folder / f"{name}{end}").read_text(errors="replace") for end in (".log", ".err")
                   if (folder / f"{name}{end}").is_file()).lower()
    return "initial timepoint" in text or "operating point could not be simulated" in text


def run_stepping_down(folder, name, deck, steps=("3p", "2p", "1p")):
    """Runs deck(step, klu) from the first step with KLU until a run ends without an abort.

    An operating point that KLU does not find is sought again with Sparse at the same step, and a
    transient that aborts is run again at the next step with the same solver. The last failure is raised.
    """
    index, klu, suffix = 0, True, ""
    while True:
        try:
            return run(folder, name + suffix, deck(steps[index], klu))
        except BlockError as error:
            failure = error
        if klu and lost_operating_point(folder, name + suffix):
            klu = False
        else:
            index += 1
            if index == len(steps):
                raise failure
        suffix = f"_{steps[index]}" + ("" if klu else "_sparse")


# settled delay of a run of cycles after a step

def settled(values, ratio):
    """Final value of a first-order approach from its last two samples and the decay ratio a cycle."""
    values = [value for value in values if math.isfinite(value)]
    if len(values) < 2:
        raise BlockError("under two cycles to settle from")
    if not 0 <= ratio < 1:
        raise BlockError(f"decay ratio {ratio} outside [0, 1)")
    last, before = values[-1], values[-2]
    return last + (last - before) * ratio / (1 - ratio)


def decay_ratio(runs, least_step=1e-12):
    """Median ratio of successive steps in the runs of per-cycle values that follow a step of vctrl."""
    ratios = []
    for values in runs:
        for first, second, third in zip(values, values[1:], values[2:]):
            step, next_step = second - first, third - second
            if abs(step) >= least_step and step * next_step > 0:
                ratios.append(next_step / step)
    if len(ratios) < 2:
        raise BlockError("too few settling steps to fit the bias's response")
    ratio = float(np.median(ratios))
    if not 0 < ratio < 1:
        raise BlockError(f"the line settles with a ratio of {ratio:.3f} a cycle")
    return ratio


# per-cycle reads of the loaded line

def rising(columns, name, vdd):
    time, value = need(columns, "time", name)
    return crossings(time, value, vdd / 2)


def high_time(columns, name, vdd, start):
    """High time of the first whole pulse of name that rises after start."""
    time, value = need(columns, "time", name)
    rises = crossings(time, value, vdd / 2)
    falls = crossings(time, value, vdd / 2, rising=False)
    rises = rises[rises >= start]
    if not len(rises):
        return math.nan
    falls = falls[falls > rises[0]]
    return float(falls[0] - rises[0]) if len(falls) else math.nan


def cycle_reads(columns, vdd, period, cycles, start=0.0, tap="v(xdut.ph4)", fb="v(xdut.ph0)", ref="v(ref)",
                ref_buffered="v(xdut.xcore.refd)", fb_buffered="v(xdut.xcore.fbd)"):
    """For each input cycle from start: line delay D, the error of ph0 against the next ref rise at the
    taps and at the detector buffers' outputs (with the times of that refd and fbd rise), and the high
    times of ph4 and ph0 that follow."""
    ref_rises = rising(columns, ref, vdd)
    ref_rises = ref_rises[ref_rises >= start]
    tap_rises = rising(columns, tap, vdd)
    fb_rises = rising(columns, fb, vdd)
    ref_out = rising(columns, ref_buffered, vdd)
    fb_out = rising(columns, fb_buffered, vdd)
    if len(ref_rises) < cycles:
        raise BlockError(f"ref rises {len(ref_rises)} times in {cycles} cycles")
    reads = []
    for n, start in enumerate(ref_rises[:cycles]):
        read = {"ref_s": float(start)}
        later = tap_rises[tap_rises > start]
        read["delay_s"] = float(later[0] - start) if len(later) and later[0] - start < period else math.nan

        # ph0 rises about T/2 + D after ref, near the next ref rise
        after = fb_rises[fb_rises > start + period / 2]
        following = ref_rises[ref_rises > start + period / 2]
        if len(after) and len(following):
            read["error_s"] = float(after[0] - following[0])
            buffered_ref = ref_out[ref_out > following[0] - period / 2]
            buffered_fb = fb_out[fb_out > after[0] - period / 4]
            if len(buffered_ref) and len(buffered_fb):
                read["refd_s"], read["fbd_s"] = float(buffered_ref[0]), float(buffered_fb[0])
                read["detector_error_s"] = read["fbd_s"] - read["refd_s"]
            else:
                read["refd_s"] = read["fbd_s"] = read["detector_error_s"] = math.nan
        else:
            read["error_s"] = read["refd_s"] = read["fbd_s"] = read["detector_error_s"] = math.nan
        read["high4_s"] = high_time(columns, tap, vdd, start)
        read["high0_s"] = high_time(columns, fb, vdd, start + period / 2)
        reads.append(read)
    return reads


def flop_level(columns, name, vdd, times):
    """Logic level of a flop output at each time."""
    time, value = need(columns, "time", name)
    return [int(np.interp(moment, time, value) > vdd / 2) for moment in times]


def edge_between(errors, levels):
    """Error midway between the two reads of a sweep across which a flop's output changes, and
    the level it takes on the side of larger errors."""
    pairs = sorted(zip(errors, levels))
    edges = [((first[0] + second[0]) / 2, second[1]) for first, second in zip(pairs, pairs[1:])
             if first[1] != second[1]]
    if len(edges) != 1:
        raise BlockError(f"the flop changes {len(edges)} times over the sweep, not once")
    return edges[0]


# clocks from a source through a real impedance

def clock_pwl(rises, highs, vdd, stop):
    points = [(0.0, 0.0)]
    for rise, high in zip(rises, highs):
        for moment, level in ((rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (rise + high - EDGE / 2, vdd),
                              (rise + high + EDGE / 2, 0.0)):
            if moment > points[-1][0]:
                points.append((moment, level))
    if stop > points[-1][0]:
        points.append((stop, points[-1][1]))
    return points


def driven(name, node, rises, highs, vdd, stop, ohms=500):
    return [clock_source(name, f"{name}source", clock_pwl(rises, highs, vdd, stop)),
            f"r{name} {name}source {node} {{{ohms}*res_scale}}", f"cwire{node} {node} 0 {{0.15f*wire_scale}}"]


# pump charge from the window run

def sweep_charges(columns, reads, period, current="i(vctrl)", guard=30e-12):
    """Error at the taps and net charge into vctrl (C) of each read whose detector edges were found.

    A cycle's window is one period long, centred a guard after the middle of its refd and fbd rises, so
    that it holds the whole up and down pulse of that pair and no other.
    """
    time, flowing = need(columns, "time", current)
    errors, charges = [], []
    for read in reads:
        if not all(math.isfinite(read[key]) for key in ("error_s", "refd_s", "fbd_s")):
            continue
        begin = (read["refd_s"] + read["fbd_s"]) / 2 - period / 2 + guard
        if begin < time[0] or begin + period > time[-1]:
            raise BlockError(f"the cycle at {read['ref_s'] * 1e12:.0f} ps lies outside the wave")
        inside = (time > begin) & (time < begin + period)
        moments = np.concatenate(([begin], time[inside], [begin + period]))
        # ngspice gives the current into the source's positive node, which is the pump's output
        charges.append(float(np.trapezoid(np.interp(moments, time, flowing), moments)))
        errors.append(read["error_s"])
    return np.array(errors), np.array(charges)


def pump_row(errors, charges, knots, reach, least=3):
    """Charge at each knot from a straight line through the points within reach of it."""
    row = {}
    for knot in knots:
        near = np.abs(errors - knot) <= reach
        if np.count_nonzero(near) < least:
            raise BlockError(f"under {least} pump points within {reach * 1e12:g} ps of {knot * 1e12:+g} ps")
        slope, offset = np.polyfit(errors[near] - knot, charges[near], 1)
        row[knot] = float(offset)
    values = [row[knot] for knot in sorted(row)]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise BlockError("the pump's charge does not rise with the error")
    return row


# operating points: forces, pump currents, vctrl capacitance, bias response

FRONT = CIRCUITS / "front.spice"


def front_includes():
    return [f".include {CIRCUITS / name}" for name in ("dline.spice", "clkin.spice", "front.spice")]


def front_instance(name, suffix="", **nets):
    """The product's front, each port on a net of its own name plus suffix unless given in nets."""
    names = {port: f"{port}{suffix}" for port in ports(FRONT, "front")}
    names.update(vdd="vdd", vss="0")
    names.update(nets)
    return instance(name, "front", FRONT, names)


def front_nodesets(vdd, suffix=""):
    """Starting levels of a front whose clock input is high, so that its operating point is found."""
    high = " ".join(f"v(ph{k}{suffix})={vdd}" for k in range(1, 5))
    low = " ".join(f"v(ph{k}{suffix})=0" for k in (5, 6, 7, 0))
    return [f".nodeset v(ck{suffix})={vdd} v(ckb{suffix})=0 v(ref{suffix})={vdd} v(refb{suffix})=0 {high} {low}"]


def subcircuit_body(path, cell, left_out=()):
    """Element lines of a subcircuit, without the instances named in left_out."""
    body, inside, removed = [], False, set()
    for line in joined(Path(path).read_text()).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1].lower() == cell
            continue
        if fields[0].lower().startswith(".ends"):
            inside = False
            continue
        if inside and fields[0].lower() in left_out:
            removed.add(fields[0].lower())
        elif inside:
            body.append(line)
    if not body or removed != set(left_out):
        raise BlockError(f"{path}: no subcircuit {cell} or no instance {', '.join(sorted(set(left_out) - removed))}")
    return body


def front_without_receiver():
    """The lines of front and of clkin inside it, at the top level and without the receiver, whose input is
    coupled through capacitors so that no operating point settles it; ck and ckb are the bench's."""
    clkin = ports(CIRCUITS / "clkin.spice", "clkin")
    instance_line = [line for line in subcircuit_body(FRONT, "front") if line.split()[0].lower() == "xclkin"]
    if instance_line[0].split()[1:-1] != clkin:
        raise BlockError("front no longer connects clkin by its port names")
    lines = subcircuit_body(FRONT, "front", ("xclkin",)) + subcircuit_body(CIRCUITS / "clkin.spice", "clkin", ("xrx",))
    names = [line.split()[0].lower() for line in lines]
    if len(set(names)) != len(names):
        raise BlockError("front and clkin share an element name")
    return lines


def static_front(vdd):
    """The front without its receiver, ck held high, band 0 and the dcc held."""
    return ["vss vss 0 0", "vck ck 0 {vdd}", "vckb ckb 0 0", "vband0 band0 0 0", "vband1 band1 0 0",
            "vband2 band2 0 0", "vdcchold dcc_hold 0 {vdd}", "vrel rel 0 0"] + front_without_receiver()


def pump_nets(vdd):
    """The pump and filter on vctrl with the product's front, so that vctrl and the bias carry the
    product's load; the dcc's search input shares force_mid with the pump, as in the core."""
    return static_front(vdd) + ["xcp up upb dn dnb vbcp force_top force_mid vctrl vdd 0 cp",
                                "xfilter vctrl vdd 0 cfilt", "croutevctrl vctrl 0 {1f*wire_scale}"] \
        + front_nodesets(vdd)


def force_deck(header, netlist, vdd, force_hz=100e6):
    """Each force alone on a free vctrl: the level it holds and the admittance it shows there."""
    lines = ["* model bench: forces", f".include {header}", f".include {netlist}", *front_includes(),
             ".options rshunt=1e9", "vsupply vdd 0 {vdd}",
             "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
             "vtop force_top 0 0", "vmid force_mid 0 0", "iprobe 0 vctrl dc 0 ac 1"] + pump_nets(vdd)
    lines += [".control", "set num_threads=1"]
    for port, source in (("top", "vtop"), ("mid", "vmid")):
        lines += [f"alter {source} dc={vdd}", "op", f"echo force {port} level $&v(vctrl)",
                  f"ac lin 1 {force_hz:g} {force_hz:g}",
                  "let conductance = real(1 / v(vctrl))", "let susceptance = imag(1 / v(vctrl))",
                  f"echo force {port} admittance $&conductance $&susceptance",
                  f"alter {source} dc=0", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


PUMP_STATES = ("idle", "up", "dn")


def levels_deck(header, netlist, vdd, low, high, bias_level, step=0.005, capacitance_hz=1e9):
    """The pump's idle, up and down currents over vctrl from low to high in one sweep each, and at
    bias_level the capacitance on vctrl and the bias's response to vctrl over frequency."""
    lines = ["* model bench: pump currents, vctrl capacitance, bias response", f".include {header}",
             f".include {netlist}", *front_includes(), ".options rshunt=1e9",
             "vsupply vdd 0 {vdd}", "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
             "vtop force_top 0 0", "vmid force_mid 0 0", f"vhold vctrl 0 dc {bias_level:.5f} ac 1"] \
        + pump_nets(vdd)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    switches = {"idle": [], "up": [("vup", vdd), ("vupb", 0)], "dn": [("vdn", vdd), ("vdnb", 0)]}
    for state in PUMP_STATES:
        lines += [f"alter {source} dc={level}" for source, level in switches[state]]
        lines += [f"dc vhold {low:.5f} {high + step / 2:.5f} {step:.5f}", f"wrdata pump_{state}.dat i(vhold)",
                  "destroy all"]
        lines += [f"alter {source} dc={vdd - level}" for source, level in switches[state]]
    lines += [f"alter vhold dc={bias_level:.5f}", f"ac lin 1 {capacitance_hz:g} {capacitance_hz:g}",
              f"let capacitance = imag(-i(vhold)) / (2 * pi * {capacitance_hz:g})",
              "echo cap $&capacitance", "destroy all",
              "ac dec 10 1e7 1e11", "let bn = mag(v(vbn))", "let bp = mag(v(vbp))", "wrdata bias.dat bn bp",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BlockError(f"unparsed {what} {text!r}") from None
    if not math.isfinite(value):
        raise BlockError(f"{what} is not finite")
    return value


def read_forces(log, force_hz=100e6):
    """Level (V) and time constant (s) of each force from the force deck's log."""
    found = {}
    for port in ("top", "mid"):
        level = re.search(rf"(?m)^force {port} level\s+(\S+)\s*$", log)
        admittance = re.search(rf"(?m)^force {port} admittance\s+(\S+)\s+(\S+)\s*$", log)
        if not level or not admittance:
            raise BlockError(f"the force run printed no {port} level or admittance")
        conductance = number(admittance[1], "conductance")
        capacitance = number(admittance[2], "susceptance") / (2 * math.pi * force_hz)
        if conductance <= 0 or capacitance <= 0:
            raise BlockError(f"the {port} force shows G = {conductance:.3e} S and C = {capacitance:.3e} F")
        found[port] = (number(level[1], "force level"), capacitance / conductance)
    return found


def trim_deck(header, netlist, vdd, trim_hz=1e6):
    """Capacitance on trim: the dcc running with its trim held, the receiver's trim input and the route,
    which is all that front hangs on trim."""
    lines = ["* model bench: capacitance on trim", f".include {header}", f".include {netlist}",
             ".options rshunt=1e9", "vsupply vdd 0 {vdd}", "vhigh high 0 {vdd}", "vlow low 0 0",
             "vph0 ph0 0 0", "vph4 ph4 0 {vdd}", f"vrxin rxin 0 {INPUT_CM}",
             "xdcc ph0 ph4 low high low trim vdd 0 dcc", "vtrim trim 0 dc {vdd/2} ac 1",
             "xrx rxin rxin trim rxck rxckb vdd 0 rx", "croutetrim trim 0 {1f*wire_scale}",
             ".nodeset v(xrx.ya)=0 v(xrx.yb)={vdd}",
             ".control", "set num_threads=1", f"ac lin 1 {trim_hz:g} {trim_hz:g}",
             f"let capacitance = imag(-i(vtrim)) / (2 * pi * {trim_hz:g})",
             "echo trim capacitance $&capacitance", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_trim_capacitance(log):
    found = re.search(r"(?m)^trim capacitance\s+(\S+)\s*$", log)
    if not found:
        raise BlockError("the trim run printed no capacitance")
    return number(found[1], "trim capacitance")


def read_levels(folder, log, levels):
    """Up and down currents (A, into vctrl and out of it) at each level, from the sweeps in folder, and
    the capacitance on vctrl (F) from the log."""
    sweeps = {}
    for state in PUMP_STATES:
        columns = read_wrdata(Path(folder) / f"pump_{state}.dat")
        names = list(columns)
        if len(names) != 2:
            raise BlockError(f"pump_{state}.dat holds {len(names)} columns, not a level and a current")
        sweeps[state] = (columns[names[0]], columns[names[1]])
    rows = {}
    for level in levels:
        row = {}
        for state, (swept, current) in sweeps.items():
            if not swept[0] - 1e-6 <= level <= swept[-1] + 1e-6:
                raise BlockError(f"the {state} sweep does not reach {level:.5f} V")
            # the source's current flows into its positive node, which is the pump's output
            row[state] = float(np.interp(level, swept, current))
        row["up_a"] = row["up"] - row["idle"]
        row["down_a"] = row["idle"] - row["dn"]
        if min(row["up_a"], row["down_a"]) < -LEAST_CURRENT:
            raise BlockError(f"pump without sign at {level:.5f} V: {row}")

        # below the window the bias and so the pump turn off
        row["up_a"], row["down_a"] = max(row["up_a"], 0.0), max(row["down_a"], 0.0)
        rows[level] = row
    found = re.search(r"(?m)^cap\s+(\S+)\s*$", log)
    if not found:
        raise BlockError("the operating-point run printed no capacitance")
    capacitance = number(found[1], "capacitance")
    if capacitance <= 0:
        raise BlockError(f"the capacitance on vctrl reads {capacitance:.3e} F")
    return rows, capacitance


def bias_corner(path):
    """-3 dB frequency (Hz) of the slower of vbn and vbp against vctrl, from an ac sweep."""
    columns = read_wrdata(path)
    frequency = columns.get("frequency")
    if frequency is None:
        raise BlockError(f"{path}: no frequency column")
    corners = []
    for name in ("bn", "bp"):
        if name not in columns:
            raise BlockError(f"{path}: no column {name}")
        gain = columns[name] / columns[name][0]
        below = np.nonzero(gain < 1 / math.sqrt(2))[0]
        if not len(below) or below[0] == 0:
            raise BlockError(f"{path}: {name} does not fall 3 dB inside the sweep")
        k = below[0]
        share = (gain[k - 1] - 1 / math.sqrt(2)) / (gain[k - 1] - gain[k])
        corners.append(float(10 ** (math.log10(frequency[k - 1]) + share * math.log10(frequency[k] / frequency[k - 1]))))
    return min(corners)


# duty correction

def dcc_deck(header, netlist, vdd, period, mid_v, skew=2e-12, trim_step=0.05, cycles=6, max_step="3p"):
    """The dcc's output current against the high-time difference of ph4 and ph0, and that difference
    against trim in the product's front, the trim held by a source in each."""
    start = 2 * period
    rises = [start + n * period for n in range(cycles)]
    stop = rises[-1] + period
    lines = ["* model bench: duty correction", f".include {header}", f".include {netlist}", *front_includes(),
             ".options rshunt=1e9", "vsupply vdd 0 {vdd}", "vhigh high 0 {vdd}", "vlow low 0 0",
             f"vmidlevel vctrl 0 {mid_v:.5f}", "vband band 0 0"]
    initial = []

    # the dcc against a long ph4 and a long ph0, trim held at the centre
    for name, difference in (("long4", skew), ("long0", -skew)):
        high4 = period / 2 + difference / 2
        lines += driven(f"ph4{name}", f"ph4{name}", rises, [high4] * cycles, vdd, stop)
        lines += driven(f"ph0{name}", f"ph0{name}", [rise + high4 for rise in rises],
                        [period - high4] * cycles, vdd, stop)
        lines += [f"xdcc{name} ph0{name} ph4{name} low high low trim{name} vdd 0 dcc",
                  f"vtrim{name} trim{name} 0 {{vdd/2}}"]
        initial += [f"v(xdcc{name}.low0)={vdd * (1 - (period - high4) / period):.5f}",
                    f"v(xdcc{name}.low4)={vdd * (1 - high4 / period):.5f}"]

    # the front at two trims, its dcc held
    nodesets = []
    for name, trim in (("under", -trim_step), ("over", trim_step)):
        highs = [period / 2] * (cycles + 2)
        lines += [clock_source(f"inp{name}", f"inpsource{name}", forwarded_clock(highs, period)),
                  clock_source(f"inn{name}", f"innsource{name}", forwarded_clock(highs, period, True)),
                  f"rinp{name} inpsource{name} inp{name} {{50*res_scale}}",
                  f"rinn{name} innsource{name} inn{name} {{50*res_scale}}",
                  f"cwireinp{name} inp{name} 0 {{0.15f*wire_scale}}",
                  f"cwireinn{name} inn{name} 0 {{0.15f*wire_scale}}",
                  f"vtrim{name} trim{name} 0 {{vdd/2{trim:+.4f}}}",
                  front_instance(f"xfront{name}", name, vctrl="vctrl", band0="band", band1="band", band2="band",
                                 dcc_hold="high", rel="low", force_mid="low")]
        initial += [f"v(ck{name})={{vdd}}", f"v(ckb{name})=0"]
        nodesets += front_nodesets(vdd, name)
    lines += [".ic " + " ".join(initial)] + nodesets
    saved = ["i(vtrimlong4)", "i(vtrimlong0)"] + [f"v({tap}{name})" for name in ("under", "over")
                                                  for tap in ("ref", "ph4", "ph0")]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saved), f"tran {max_step} {stop * 1e12:.1f}p 0 {max_step}",
              "wrdata dcc.dat " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mean_high_time(time, value, vdd, begin, name):
    rises = crossings(time, value, vdd / 2)
    falls = crossings(time, value, vdd / 2, rising=False)
    widths = [falls[falls > rise][0] - rise for rise in rises[rises >= begin] if np.any(falls > rise)]
    if len(widths) < 2:
        raise BlockError(f"{name} has under two whole pulses")
    return float(np.mean(widths))


def dcc_time_constant(capacitance, columns, vdd, period, skew=2e-12, trim_step=0.05, measure_cycles=3):
    """Time constant (s) of the duty loop: trim capacitance over the dcc's gain times the change of the
    high-time difference of ph4 and ph0 with trim. Also returns the capacitance, both gains and the
    change of ref's high time with trim."""
    time = need(columns, "time")[0]
    begin = time[-1] - measure_cycles * period
    inside = time >= begin

    def mean(name):
        value = need(columns, name)[0]
        return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    # the source's current flows into its positive node, which is the dcc's output
    gain = (mean("i(vtrimlong4)") - mean("i(vtrimlong0)")) / (2 * skew)
    differences, ref_highs = {}, {}
    for name in ("under", "over"):
        highs = {tap: mean_high_time(time, need(columns, f"v({tap}{name})")[0], vdd, begin - period, f"{tap}{name}")
                 for tap in ("ref", "ph4", "ph0")}
        differences[name] = highs["ph4"] - highs["ph0"]
        ref_highs[name] = highs["ref"]
    duty_gain = (differences["over"] - differences["under"]) / (2 * trim_step)
    ref_gain = (ref_highs["over"] - ref_highs["under"]) / (2 * trim_step)
    if capacitance <= 0 or gain >= 0 or duty_gain <= 0:
        raise BlockError(f"the duty loop has no negative feedback: C {capacitance:.3e} F, dcc {gain:.3e} A/s, "
                         f"front {duty_gain:.3e} s/V")
    return capacitance / (-gain * duty_gain), capacitance, gain, duty_gain, ref_gain
