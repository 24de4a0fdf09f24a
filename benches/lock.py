#!/usr/bin/env python3
"""Lock bench: finds its presets on transistors, then runs the whole DLL with the logic cosimulated."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lockmeas  # noqa: E402
from benches.cpu import children_minutes  # noqa: E402
from benches.waves import WaveError, crossings, need, read_wrdata, supply  # noqa: E402

PERIOD = 200e-12
INPUT_CM = 0.375
INPUT_SWING = 0.1
# a linear ramp of 37.5 ps is 30 ps from 10 to 90 %
INPUT_RAMP = 37.5e-12
WINDOW_MARGIN = 0.2
PRESET_ERROR = 40e-12
TRIM_PROBE = 0.03
MAX_READS = 6
# the dcc's filter inputs are swept this far either side of their common level to find its zero
DCC_SWEEP = 0.04
DCC_SWEEP_STEP = 0.25e-3
DCC_INPUTS = ["xdut.xcore.xfront.xdcc.ph0b", "xdut.xcore.xfront.xdcc.ph4b"]
DCC_COLUMNS = ["ph0b", "ph4b"]

# every level settles within 0.5 ps in six cycles once its bias nets start at the bias solve
FORCE_SETTLE = 7
READ_SETTLE = 6
STEP_SETTLE = 4
READ_MEASURE = 2
READ_STEP = "2p"
START_HOLD = 0.4e-9
STAIRCASE_STEP = 0.1
# The preset may sit below the pump's window, as the hold of a characterisation preset does. The bias
# floor keeps every band switching there, and band 0 at ss needs it for a 40 ps error.
PRESET_FLOOR = WINDOW_MARGIN / 2

# the bus clock runs at 800 MHz, asynchronous to clk625
PCLK_PERIOD = 1.25e-9
PCLK_DELAY = 1e-9
CMOS_EDGE = 20e-12
RESET_RELEASE = 0.1e-9
LOCK_STEP = "2p"
SOLVER = "vntol=1e-5 abstol=1e-10 klu"
PRESET_HOLD = 1e-9

# The bench clock runs the logic until the release (56 of its cycles when the early/late flop
# reads one side throughout), so the release is planned at 3.0 ns and the run stops a fixed
# count of reference cycles after that.
FAST_PERIOD = 50e-12
FAST_START = 0.2e-9
# Every corner of the fast clock is a breakpoint that cuts the time step, so the clock stops at 4.2 ns,
# just after the latest release that the bench accepts.
FAST_CYCLES = 80
FAST_EDGE = 10e-12
RELEASE_PLAN = 3.0e-9
RELEASE_LATEST = 4.0e-9
STOP_CYCLES = 150
LOGIC = ROOT / "build" / "rtl" / "lock_logic.vvp"
# ngspice lowercases the path in sim_args, so the image is copied into the run folder under this name
LOGIC_COPY = "lock_logic.vvp"

# lock_logic vectors, bit 0 first
LOGIC_IN = (["clk625", "pclk", "rst_n", "lead", "win_early", "win_late"] + [f"order{k}" for k in range(8)]
            + ["enable", "auto_band", "auto_restart", "start_preset", "band0", "band1", "band2"]
            + [f"code{k}" for k in range(6)] + ["fast_clk"])
LOGIC_OUT = (["force_top", "force_mid", "rel", "lead_q", "dcc_hold", "band0", "band1", "band2",
              "sel_even0", "sel_even1", "sel_odd0", "sel_odd1"] + [f"w{k}" for k in range(8)]
             + ["locked", "configured", "state0", "state1", "state2", "state3"])

SUBCKT = ROOT / "circuits" / "lulvane.spice"
INCLUDES = ["dline.spice", "clkin.spice", "front.spice", "detect.spice", "dll_core.spice", "lulvane.spice"]
KIT_BUFFER = "BUFx2_ASAP7_75t_R"
RAIL = {0: "0", 1: "vddl"}
OUTPUT_PORTS = [f"out{k}" for k in range(8)] + ["sclk", "sclkb"]
CONTROL_PORTS = (["force_top", "force_mid", "rel", "lead_q", "dcc_hold", "band0", "band1", "band2",
                  "sel_even0", "sel_even1", "sel_odd0", "sel_odd1"] + [f"w{k}" for k in range(8)])
DETECTOR_PORTS = ["clk625", "lead", "win_early", "win_late"] + [f"order{k}" for k in range(8)]

# the divider has no reset and its dynamic nodes no operating point, so it starts from all zeros
DIVIDER_START = ["q1", "q2", "q3", "x1", "x2", "x3", "y1", "y2", "y3"]

# channel node of each band capacitor, by bit
BAND_NODES = {"bandload": ["x0", "x1", "x2"], "wdelay": ["b0", "b1", "b2"]}

SAVED = (["ref"] + [f"xdut.ph{k}" for k in range(8)] + ["out0", "out2", "out4", "out6", "sclk", "vctrl",
         "rel"] + [f"order{k}" for k in range(8)])

FIGURES = {
    "preset_band": "{:.0f}",
    "preset_top": "{:.0f}",
    "search_level_v": "{:.4f}",
    "search_trim_v": "{:.4f}",
    "search_error_ps": "{:.2f}",
    "search_high_difference_ps": "{:.2f}",
    "preset_vctrl_v": "{:.4f}",
    "preset_trim_v": "{:.4f}",
    "preset_error_ps": "{:.2f}",
    "preset_lock_vctrl_v": "{:.4f}",
    "preset_kdl_ns_per_v": "{:.3f}",
    "preset_trim_gain_ps_per_v": "{:.1f}",
    "preset_dcc_zero_mv": "{:.2f}",
    "preset_high_difference_ps": "{:.2f}",
    "preset_reads": "{:.0f}",
}


class BenchError(Exception):
    pass


@dataclass
class Reading:
    band: int
    trim: float
    vctrl: float
    delay: float
    error: float
    high_difference: float
    lead: float
    order_wrong: bool = False
    dcc_input: float = math.nan
    dcc_common: float = math.nan

    @property
    def early(self):
        # the sequencer's rule: the early/late flop reads ph0 ahead and the order samplers are not all set
        return self.lead > 0.5 and not self.order_wrong


def subckt_ports(path, name):
    text = path.read_text()
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)\n(?!\+)", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"{path} holds no subckt {name}")
    return match.group(1).replace("\n+", " ").split()


def instance(name, cell, ports, nets):
    words = [nets.get(port, port) for port in ports]
    lines, line = [], f"{name}"
    for word in words + [cell]:
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def input_clock(duty):
    high = duty * PERIOD - INPUT_RAMP
    low, top = INPUT_CM - INPUT_SWING, INPUT_CM + INPUT_SWING
    shape = f"0 {INPUT_RAMP * 1e12:.2f}p {INPUT_RAMP * 1e12:.2f}p {high * 1e12:.3f}p {PERIOD * 1e12:.1f}p"
    return [
        "* forwarded clock, 200 mV peak differential with 30 ps edges from 50 ohm",
        f"vinp inpsource 0 pulse({low} {top} {shape})",
        f"vinn innsource 0 pulse({top} {low} {shape})",
        "rinp inpsource inp {50*res_scale}",
        "rinn innsource inn {50*res_scale}",
    ]


def common(header, netlist, vdd, duty, nets):
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'circuits' / name}" for name in INCLUDES]
    lines += ["", "* the ip alone on vdd, kit cells and bridges on vddl", "vdd vdd 0 {vdd}", "vddl vddl 0 {vdd}", ""]
    lines += input_clock(duty)
    lines += [""] + instance("xdut", "lulvane", subckt_ports(SUBCKT, "lulvane"), nets)
    lines += ["", "* output loads"]
    lines += [f"cload{port} {port} 0 {{10f*cap_scale}}" for port in OUTPUT_PORTS]
    return lines


def level_ends(count, force=""):
    """End times of the levels of a read: one level under a force, else one a vctrl step."""
    if force:
        return [(FORCE_SETTLE + READ_MEASURE) * PERIOD]
    first = (READ_SETTLE + READ_MEASURE) * PERIOD
    return [first + k * (STEP_SETTLE + READ_MEASURE) * PERIOD for k in range(count)]


def staircase(steps):
    """PWL points of vctrl held at each step for its level."""
    points, start = [], 0.0
    for vctrl, end in zip(steps, level_ends(len(steps))):
        points += [f"{start * 1e12 + (20 if start else 0):.0f}p {vctrl:.5f}", f"{end * 1e12:.0f}p {vctrl:.5f}"]
        start = end
    return " ".join(points)


def read_deck(header, netlist, vdd, duty, band, trim, levels, force="", steps=(), holds=()):
    """A read of the product with the detector held: vctrl forced by the pump, or held by the bench in steps."""
    # Static controls are tied to the rails: detector held, code 0, band and force. Kit tie cells and
    # buffers in their place moved the first read by under 0.01 ps and cost over a quarter of its CPU.
    ties = {port: 0 for port in CONTROL_PORTS}
    for bit in range(3):
        ties[f"band{bit}"] = band >> bit & 1
    if force:
        ties[f"force_{force}"] = 1
    nets = {"vdd": "vdd", "vss": "0"} | {port: RAIL[level] for port, level in ties.items()}
    lines = ["lulvane lock bench preset read", ""] + common(header, netlist, vdd, duty, nets)

    lines.append("* detector bits into the logic's input buffers")
    for port in DETECTOR_PORTS:
        lines.append(f"xbufin{port} 0 vddl {port} {port}_l {KIT_BUFFER}")

    if not (force or steps):
        raise BenchError("a read without a force needs at least one vctrl step")
    lines += ["", "* trim held by the bench, vctrl by the pump's force or by the bench"]
    lines.append(f"vtrim xdut.xcore.trim 0 {trim:.5f}")
    if steps and not force:
        lines.append(f"vvctrl vctrl 0 pwl({staircase(steps)})")

    # Under uic the first steps kick vctrl through the filter's MOS capacitor and pull vbn down by
    # about 40 mV, and after a vctrl step vbn follows with a time constant of about four cycles. Bench
    # switches therefore hold the bias nets, and under a force vctrl, at each level's bias solve for
    # START_HOLD from the level's start.
    held = HELD_BIAS + (["vctrl"] if force else [])
    holds = list(holds) or [levels]
    starts = [0.0] + level_ends(len(holds), force)[:-1]
    gate, values, previous = ["0 1"], {net: [] for net in held}, {}
    for start, solve in zip(starts, holds):
        first, last = start * 1e12, (start + START_HOLD) * 1e12
        if start:
            gate += [f"{first:.0f}p 0", f"{first + 20:.0f}p 1"]
        gate += [f"{last:.0f}p 1", f"{last + 20:.0f}p 0"]
        for net in held:
            value = solve[BIAS_NETS[BIAS_COPIES.get(net, net)]]
            if start:
                values[net] += [f"{first:.0f}p {previous[net]:.6f}", f"{first + 20:.0f}p {value:.6f}"]
            else:
                values[net].append(f"0 {value:.6f}")
            previous[net] = value
            values[net].append(f"{last + 20:.0f}p {value:.6f}")
    lines += [f"vstarthold starthold 0 pwl({' '.join(gate)})",
              ".model swstart sw vt=0.5 vh=0.1 ron=100 roff=1e12"]
    for net in held:
        lines += [f"vstart{net} start{net} 0 pwl({' '.join(values[net])})",
                  f"sstart{net} start{net} {BIAS_NETS[net]} starthold 0 swstart"]
    start = levels["vctrl"] if force else steps[0]
    lines += [""] + start_state(levels, vdd, start, trim)
    # one period more, so ph0 still rises in the run for a line up to two periods long
    stop = level_ends(len(steps), force)[-1] + PERIOD
    vectors = (["v(ref)"] + [f"v(xdut.ph{k})" for k in (0, 1, 2, 3, 4)] + ["v(vctrl)", "v(lead)"]
               + [f"v(order{k})" for k in range(8)] + [f"v({node})" for node in DCC_INPUTS]
               + [f"v({RECEIVER}{node})" for node in COUPLING_NODES])
    lines += [
        ".save " + " ".join(vectors),
        f".options {SOLVER}",
        f".tran 1p {stop * 1e12:.0f}p 0 {READ_STEP} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata read.dat " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def input_means(duty):
    """Mean levels of inp and inn for the input clock of this duty.

    The receiver's coupling capacitors settle to these in about 8 ns, far longer than a read, so the
    bias solve must start them there or a read at any duty but 50% sees the wrong crossing point.
    """
    low = INPUT_CM - INPUT_SWING
    mean = low + 2 * INPUT_SWING * duty
    return mean, 2 * INPUT_CM - mean


def bias_deck(header, netlist, vdd, vctrl, trim, duty=0.5, force=""):
    cells = Path(netlist)
    nets = {"vss": "0", "force_top": "0", "force_mid": "0", "up": "0", "dn": "0", "upb": "vdd", "dnb": "vdd"}
    if force:
        nets[f"force_{force}"] = "vdd"
    lines = ["lulvane lock bench bias levels", f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}", f"vinp inp 0 {input_means(duty)[0]:.6f}", f"vinn inn 0 {input_means(duty)[1]:.6f}",
             f"vtrim trim 0 {trim:.5f}"]
    # under a force the pump alone sets vctrl, so its level is the product's own
    if not force:
        lines.append(f"vvctrl vctrl 0 {vctrl:.5f}")
    lines += instance("xrx", "rx", subckt_ports(cells, "rx"), nets)
    lines += instance("xbias", "rbias", subckt_ports(cells, "rbias"), nets)
    lines += instance("xcp", "cp", subckt_ports(cells, "cp"), nets)
    # the receiver's keepers make a latch with no unique rest state, so the solve is started on one side
    lines += [".nodeset v(xrx.ya)=0 v(xrx.yb)={vdd}"]
    # Without the transient operating point a solve that has none fails in about 2 s, not 17, and is
    # retried nearby. Batch mode would run the .op once more after the control block, so it quits.
    lines += [".op", ".control", "optran 1 1 1 0 0 0", "run", "set filetype=ascii", "write bias.raw", "quit", ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Node voltages of an ascii raw file of one operating point."""
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
        names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in names]
        start = lines.index("Values:") + 1
        words = " ".join(lines[start:]).split()
        values = [float(word) for word in words[1:count + 1]]
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path}: unparsed operating point") from None
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise BenchError(f"{path}: operating point without a finite value for every node")
    return dict(zip(names, values))


# the receiver's coupling nodes, the pump's filter nodes and the bias take tens of nanoseconds
# to settle from zero, so every run starts them from an operating point of those blocks alone
# The stages off the line take a second rbias on the same vctrl, so it starts from the same solve.
BIAS_BLOCKS = {"xrx.": ("xdut.xcore.xfront.xclkin.xrx.",), "xcp.": ("xdut.xcore.xcp.",),
               "xbias.": ("xdut.xcore.xfront.xbias.", "xdut.xcore.xfront.xclkin.xbiasaux.")}
BIAS_NETS = {"vbn": "xdut.xcore.vbn", "vbp": "xdut.xcore.vbp", "vbcp": "xdut.xcore.vbcp",
             "ck": "xdut.xcore.ck", "ckb": "xdut.xcore.ckb", "inp": "inp", "inn": "inn", "vctrl": "vctrl",
             "vbnaux": "xdut.xcore.vbnaux", "vbpaux": "xdut.xcore.vbpaux", "vbcpaux": "xdut.xcore.xfront.xclkin.vbcpaux"}
RECEIVER = BIAS_BLOCKS["xrx."][0]
# each net of the second rbias and the net of the solve that it copies
BIAS_COPIES = {"vbnaux": "vbn", "vbpaux": "vbp", "vbcpaux": "vbcp"}
# nets that the bench switches hold at a level's solve
HELD_BIAS = ["vbn", "vbp", "vbnaux", "vbpaux"]


BIAS_RETRIES = (0.0, 5e-3, -5e-3, 10e-3, -10e-3)


def bias_solve(folder, header, netlist, vdd, vctrl, trim, duty=0.5, force=""):
    """Operating point of the receiver, bias and pump, and the trim that it was solved at."""
    # The solve fails in narrow ranges of trim (0.379 to 0.381 V at tt), so a failed one is repeated
    # a few millivolts away, and where it also converges as far the other way the two are averaged.
    # The coupling node gp follows trim by about 0.4 V/V, so a single solve 5 mV away would start a
    # read's duty about 0.9 ps off.
    for offset in BIAS_RETRIES:
        try:
            run_ngspice(folder, "bias", bias_deck(header, netlist, vdd, vctrl, trim + offset, duty, force))
            break
        except BenchError:
            if offset == BIAS_RETRIES[-1]:
                raise
    solve = read_raw(folder / "bias.raw")
    if offset == 0:
        return solve, trim
    try:
        run_ngspice(folder, "bias", bias_deck(header, netlist, vdd, vctrl, trim - offset, duty, force))
    except BenchError:
        return solve, trim + offset
    mirror = read_raw(folder / "bias.raw")
    if mirror.keys() != solve.keys():
        return solve, trim + offset
    return {name: (value + mirror[name]) / 2 for name, value in solve.items()}, trim


def bias_levels(folder, header, netlist, vdd, vctrl, trim, duty=0.5, force="", shift=None):
    levels = {}
    for name, value in bias_solve(folder, header, netlist, vdd, vctrl, trim, duty, force)[0].items():
        if "#" in name:
            continue
        for prefix, targets in BIAS_BLOCKS.items():
            if name.startswith(prefix):
                for target in targets:
                    levels[target + name[len(prefix):]] = value
        if name in BIAS_NETS:
            levels[BIAS_NETS[name]] = value
        for copy, source in BIAS_COPIES.items():
            if name == source:
                levels[BIAS_NETS[copy]] = value
    missing = [net for net in BIAS_NETS.values() if net not in levels]
    if missing:
        raise BenchError("the bias solve has no level for " + ", ".join(missing))
    for node, change in (shift or {}).items():
        levels[RECEIVER + node] += change
    return levels


# the receiver's coupling nodes, whose mean under the switching input differs from their DC solve
COUPLING_NODES = ["gp", "gn"]
RECEIVER_RUN = 40e-9
RECEIVER_MEASURE = 25
RECEIVER_STEP = "2p"
# gp and gn move apart by about 0.2 mV over 23 mV of trim, so the shift is solved again only past 20 mV
RECEIVER_RESOLVE = 0.02
# Under uic the product's first edges lift gp and gn by 13 to 15 mV, and they fall back over about 6 ns,
# longer than a read. The first read measures that kick over its first two cycles, and every later run
# starts the coupling nodes that much lower.
KICK_START = 0.25 * PERIOD
KICK_END = 2.25 * PERIOD


def receiver_deck(header, netlist, vdd, trim, duty, solve):
    """The receiver alone on the bench's input clock, from its DC solve, long enough for its coupling to settle."""
    cells = Path(netlist)
    lines = ["lulvane lock bench receiver settling", f".include {header}", f".include {netlist}", "vdd vdd 0 {vdd}"]
    lines += input_clock(duty)
    lines += [f"vtrim trim 0 {trim:.5f}"]
    lines += instance("xrx", "rx", subckt_ports(cells, "rx"), {"vss": "0"})
    state = {name: value for name, value in solve.items() if name.startswith("xrx.") and "#" not in name}
    state.update({"inp": input_means(duty)[0], "inn": input_means(duty)[1], "vdd": vdd})
    words = [f"v({node})={value:.6g}" for node, value in state.items()]
    lines += [".ic " + " ".join(words[k:k + 6]) for k in range(0, len(words), 6)]
    vectors = " ".join(f"v(xrx.{node})" for node in COUPLING_NODES)
    lines += [f".save {vectors}", f".options {SOLVER}",
              f".tran 1p {RECEIVER_RUN * 1e12:.0f}p 0 {RECEIVER_STEP} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata receiver.dat {vectors}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def receiver_shift(folder, header, netlist, vdd, trim, duty=0.5):
    """Mean of each coupling node over the receiver's last cycles, less its DC solve at the same trim."""
    solve, solved_trim = bias_solve(folder, header, netlist, vdd, vdd / 2, trim, duty)
    run_ngspice(folder, "receiver", receiver_deck(header, netlist, vdd, solved_trim, duty, solve))
    try:
        columns = read_wrdata(folder / "receiver.dat")
        time = need(columns, "time")[0]
        start = time[-1] - RECEIVER_MEASURE * PERIOD
        return {node: float(lockmeas.mean_over(time, need(columns, f"v(xrx.{node})")[0], start, time[-1]))
                - solve[f"xrx.{node}"] for node in COUPLING_NODES}
    except (WaveError, KeyError) as error:
        raise BenchError(f"receiver settling: {error}") from None


def dcc_deck(header, netlist, vdd, trim, common, duty=0.5):
    """The dcc running with its filter inputs at DC, ph0b swept about ph4b, and the receiver on trim."""
    cells = Path(netlist)
    nets = {"vss": "0", "ph0": "0", "ph4": "0", "hold": "0", "rel": "vdd", "search": "0"}
    means = input_means(duty)
    lines = ["lulvane lock bench dcc zero", f".include {header}", f".include {netlist}", "vdd vdd 0 {vdd}",
             f"vinp inp 0 {means[0]:.6f}", f"vinn inn 0 {means[1]:.6f}", f"vtrim trim 0 {trim:.5f}"]
    lines += instance("xrx", "rx", subckt_ports(cells, "rx"), nets)
    lines += instance("xdcc", "dcc", subckt_ports(cells, "dcc"), nets)
    # the sources override the dcc's input inverters, whose inputs are tied low
    lines += [f"vph4b xdcc.ph4b 0 {common:.6f}", f"vph0b xdcc.ph0b 0 {common:.6f}",
              ".nodeset v(xrx.ya)=0 v(xrx.yb)={vdd}",
              f".dc vph0b {common - DCC_SWEEP:.6f} {common + DCC_SWEEP:.6f} {DCC_SWEEP_STEP:.6g}",
              ".control", "optran 1 1 1 0 0 0", "set wr_singlescale", "set wr_vecnames", "run", "wrdata dcc.dat i(vtrim)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dcc_zero(folder, header, netlist, vdd, trim, common, duty=0.5):
    """Difference of the dcc's filter inputs (ph0b minus ph4b) at which its output current is zero."""
    # the receiver on trim fails to solve near some trims, as in the bias solve, so a failed sweep is
    # repeated a few millivolts away, which moves the zero by at most 0.05 mV at tt
    for offset in BIAS_RETRIES:
        try:
            run_ngspice(folder, "dcc", dcc_deck(header, netlist, vdd, trim + offset, common, duty))
            break
        except BenchError:
            if offset == BIAS_RETRIES[-1]:
                raise
    try:
        columns = read_wrdata(folder / "dcc.dat")
        sweep, current = next(iter(columns.values())), need(columns, "i(vtrim)")[0]
    except WaveError as error:
        raise BenchError(f"dcc sweep: {error}") from None
    change = np.nonzero(np.diff(np.sign(current)))[0]
    if len(change) != 1:
        raise BenchError(f"the dcc's output current changes sign {len(change)} times within "
                         f"+/-{DCC_SWEEP * 1e3:.0f} mV of its inputs' common level")
    k = change[0]
    zero = sweep[k] - current[k] * (sweep[k + 1] - sweep[k]) / (current[k + 1] - current[k])
    return float(zero - common)


def definitions(texts):
    cells = {}
    for text in texts:
        for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
            body = match.group(0).replace("\n+", " ")
            cells[match.group(1).lower()] = [line.split() for line in body.splitlines()[1:]
                                             if line[:1].lower() == "x" and len(line.split()) > 1]
    return cells


def instances(cells, top, prefix, wanted):
    """Paths of every instance of the wanted cells below top."""
    found = []
    for words in cells.get(top, []):
        cell, path = words[-1].lower(), f"{prefix}.{words[0].lower()}"
        if cell in wanted:
            found.append((path, cell))
        found += instances(cells, cell, path, wanted)
    return found


def band_state(netlist, vdd, band):
    """Channel nodes of the band capacitors: on at 0 V, off at a tap's mean level of vdd/2."""
    texts = [Path(netlist).read_text()] + [(ROOT / "circuits" / name).read_text() for name in INCLUDES]
    state = {}
    for path, cell in instances(definitions(texts), "lulvane", "xdut", BAND_NODES):
        for bit, node in enumerate(BAND_NODES[cell]):
            state[f"{path}.{node}"] = 0.0 if band >> bit & 1 else vdd / 2
    if not state:
        raise BenchError("no band load found below lulvane")
    return state


def start_state(levels, vdd, vctrl, trim):
    """Initial conditions: supplies, the bias solve, the presets, and the documented start states."""
    state = dict(levels)
    state.update({"vdd": vdd, "vddl": vdd, "vctrl": vctrl, "xdut.xcore.trim": trim})
    # the dcc's averaging filters at their balance
    state["xdut.xcore.xfront.xdcc.low0"] = vdd / 2
    state["xdut.xcore.xfront.xdcc.low4"] = vdd / 2
    for node in DIVIDER_START:
        state[f"xdut.xcore.xdiv.{node}"] = 0.0
    words = [f"v({node})={value:.6g}" for node, value in state.items()]
    return [".ic " + " ".join(words[k:k + 6]) for k in range(0, len(words), 6)]


def straps(band):
    levels = {"enable": 1, "auto_band": 0, "auto_restart": 1, "start_preset": 1}
    levels.update({f"band{bit}": band >> bit & 1 for bit in range(3)})
    levels.update({f"code{bit}": 0 for bit in range(6)})
    return levels


def fast_clock():
    """PWL points of FAST_CYCLES cycles of the fast clock from FAST_START, low before and after."""
    edge, half = FAST_EDGE * 1e12, FAST_PERIOD * 1e12 / 2
    points = ["0 0"]
    for cycle in range(FAST_CYCLES):
        rise = FAST_START * 1e12 + cycle * 2 * half
        points += [f"{rise:.1f}p 0", f"{rise + edge:.1f}p {{vdd}}", f"{rise + half:.1f}p {{vdd}}",
                   f"{rise + half + edge:.1f}p 0"]
    return " ".join(points)


def lock_deck(header, netlist, vdd, duty, band, vctrl, trim, levels, stop):
    nets = {"vdd": "vdd", "vss": "0"}
    lines = ["lulvane lock run from the presets found by the bench", ""] + common(header, netlist, vdd, duty, nets)

    edge = CMOS_EDGE * 1e12
    width = PCLK_PERIOD * 1e12 / 2 - edge
    # reset, bus clock and straps reach only the logic's bridges, so they need no kit cells
    lines += [
        "* reset and bus clock",
        f"vreset rst_n_l 0 pwl(0 0 {RESET_RELEASE * 1e12:.0f}p 0 {RESET_RELEASE * 1e12 + edge:.0f}p {{vdd}})",
        f"vpclk pclk_l 0 pulse(0 {{vdd}} {PCLK_DELAY * 1e12:.0f}p {edge:.0f}p {edge:.0f}p {width:.0f}p "
        f"{PCLK_PERIOD * 1e12:.0f}p)",
        "",
        "* the bench's fast clock for the logic's start",
        f"vfastclk fast_clk_l 0 pwl({fast_clock()})",
        "",
        "* detector bits through kit buffers",
    ]
    lines += [f"xbufin{port} 0 vddl {port} {port}_l {KIT_BUFFER}" for port in DETECTOR_PORTS]

    rails = {name: RAIL[level] for name, level in straps(band).items()}
    inputs = [rails.get(name, f"{name}_l") for name in LOGIC_IN]
    outputs = [f"{name}_d" for name in LOGIC_OUT]
    count_in, count_out = len(LOGIC_IN), len(LOGIC_OUT)
    lines += [
        "",
        "* logic cosimulated in icarus",
        "* d_cosim hands the first node of a vector to the verilog msb, so both vectors run from the top bit down",
        f".options {SOLVER}",
        ".model adc_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        ".model dac_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)",
        f'.model lock_cosim d_cosim simulation="ivlng" sim_args=["{LOGIC_COPY}"] delay=5p',
        f"aadc [{' '.join(inputs)}] [{' '.join(f'din{k}' for k in range(count_in))}] adc_logic",
        f"acosim [{' '.join(f'din{k}' for k in reversed(range(count_in)))}] "
        f"[{' '.join(f'dout{k}' for k in reversed(range(count_out)))}] lock_cosim",
        f"adac [{' '.join(f'dout{k}' for k in range(count_out))}] [{' '.join(outputs)}] dac_logic",
        "",
        "* logic outputs through kit buffers",
    ]
    lines += [f"xbufout{port} 0 vddl {port}_d {port} {KIT_BUFFER}" for port in CONTROL_PORTS]

    lines += [""] + start_state(levels, vdd, vctrl, trim)

    # Under uic the filter's and the dcc's MOS capacitors start with their inner nodes at 0 V and
    # kick vctrl by about 0.18 V in the first step, so bench switches hold both presets for PRESET_HOLD.
    hold = PRESET_HOLD * 1e12
    lines += [
        "* preset fixture",
        f"vpresetvctrl presetvctrl 0 {vctrl:.6f}",
        f"vpresettrim presettrim 0 {trim:.6f}",
        f"vpresethold presethold 0 pwl(0 1 {hold:.0f}p 1 {hold + 20:.0f}p 0)",
        "spresetvctrl presetvctrl vctrl presethold 0 swpreset",
        "spresettrim presettrim xdut.xcore.trim presethold 0 swpreset",
        ".model swpreset sw vt=0.5 vh=0.1 ron=100 roff=1e12",
    ]
    # the bias nets as in a read, so the line has settled at its preset well before the release
    start = START_HOLD * 1e12
    lines.append(f"vstarthold starthold 0 pwl(0 1 {start:.0f}p 1 {start + 20:.0f}p 0)")
    for net in HELD_BIAS:
        lines += [f"vstart{net} start{net} 0 {levels[BIAS_NETS[BIAS_COPIES.get(net, net)]]:.6f}",
                  f"sstart{net} start{net} {BIAS_NETS[net]} starthold 0 swpreset"]
    saved = " ".join(f"v({name})" for name in SAVED)
    lines += [
        f".save {saved} v(locked_d) v(configured_d) v(xdut.xcore.trim) v(dcc_hold) i(vdd) "
        + " ".join(f"v({node})" for node in DCC_INPUTS),
        f".tran 1p {stop * 1e12:.0f}p 0 {LOCK_STEP} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "rusage totcputime",
    ]
    names = ["ref"] + [f"ph{k}" for k in range(8)] + ["out0", "out2", "out4", "out6", "sclk", "vctrl", "rel"]
    names += [f"order{k}" for k in range(8)]
    for name, vector in zip(names, SAVED):
        lines.append(f"let {name} = v({vector})")
    lines += ["let ivdd = -i(vdd)", "let locked_pin = v(locked_d)", "let configured = v(configured_d)",
              "let trim = v(xdut.xcore.trim)", "let hold = v(dcc_hold)"]
    lines += [f"let {name} = v({node})" for name, node in zip(DCC_COLUMNS, DCC_INPUTS)]
    lines += ["wrdata lock.dat " + " ".join(lockmeas.COLUMNS[1:] + ["locked_pin", "configured", "hold"] + DCC_COLUMNS),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def next_after(edges, times):
    index = np.searchsorted(edges, times, side="right")
    found = index < len(edges)
    result = np.full(np.shape(times), np.nan)
    result[found] = edges[index[found]]
    return result


def analyse_read(columns, vdd, start, end, period=PERIOD):
    """Line delay, detector error, ph4 minus ph0 high time, vctrl, early/late flop and order bits of one level.

    The ref falls of the level's last READ_MEASURE cycles before end - T are read. The delay follows
    each fall through the four stages to ph4's fall and takes ph0's nearest rise, so it holds up to
    two periods. The error is ph0's rise minus the ref rise that follows the fall, which is the pair
    that the early/late flop decides on at that rise, so its output is sampled at the next ref fall.
    """
    time, ref, ph0, ph4, vctrl, lead = need(columns, "time", "v(ref)", "v(xdut.ph0)", "v(xdut.ph4)", "v(vctrl)",
                                            "v(lead)")
    order = need(columns, *[f"v(order{k})" for k in range(8)])
    level = vdd / 2
    first, last = end - (READ_MEASURE + 1) * period, end - period
    if first < start:
        raise WaveError("the level is shorter than its measured cycles")
    every_fall = crossings(time, ref, level, rising=False)
    falls = every_fall[(every_fall >= first) & (every_fall < last)]
    if len(falls) < 2:
        raise WaveError(f"ref has {len(falls)} falling edges in the measured part of the level")
    edge = falls
    for name in ("ph1", "ph2", "ph3", "ph4"):
        wave = need(columns, f"v(xdut.{name})")[0]
        edge = next_after(crossings(time, wave, level, rising=False), edge)
    ph0_rises = crossings(time, ph0, level)
    if len(ph0_rises) < 2:
        raise WaveError("ph0 never rises")
    index = np.clip(np.searchsorted(ph0_rises, edge), 1, len(ph0_rises) - 1)
    before, after = ph0_rises[index - 1], ph0_rises[index]
    rise = np.where(np.abs(edge - before) <= np.abs(after - edge), before, after)
    # ph0 is ph4's complement, so its rise lies within a few picoseconds of ph4's fall
    rise[np.isnan(edge) | (np.abs(rise - edge) > period / 8)] = np.nan
    delay = rise - falls
    error = rise - next_after(crossings(time, ref, level), falls)
    keep = np.isfinite(delay) & np.isfinite(error)
    if np.count_nonzero(keep) < 2:
        raise WaveError("ph0 follows fewer than two falling edges of ref through the line")

    high = [high_time(time, wave, level, first, end) for wave in (ph4, ph0)]
    samples = next_after(every_fall, falls)
    samples = samples[np.isfinite(samples) & (samples <= end)]
    if len(samples) == 0:
        raise WaveError("no ref fall to sample the early/late flop at")
    lead_share = float(np.mean(np.interp(samples, time, lead) > level))
    wrong = all(np.mean(np.interp(samples, time, bit)) > level for bit in order)

    # the dcc compares the means of its own inverters' outputs, which its filters settle to
    inverted = [float(lockmeas.mean_over(time, wave, first, last))
                for wave in need(columns, *[f"v({node})" for node in DCC_INPUTS])]
    return {"vctrl": float(np.mean(np.interp(np.linspace(first, last, 64), time, vctrl))),
            "delay": float(np.mean(delay[keep])), "error": float(np.mean(error[keep])),
            "high_difference": high[0] - high[1], "lead": lead_share, "order_wrong": bool(wrong),
            "dcc_input": inverted[0] - inverted[1], "dcc_common": inverted[1]}


def high_time(time, value, level, start, end):
    rises = crossings(time, value, level)
    falls = crossings(time, value, level, rising=False)
    rises = rises[(rises >= start) & (rises < end)]
    if len(rises) < 2:
        raise WaveError(f"{len(rises)} rising edges in the measured part of the level")
    widths = next_after(falls, rises[:-1]) - rises[:-1]
    return float(np.nanmean(widths))


def start_kick(columns, levels):
    """Mean of each coupling node over a run's first cycles less the level that it started from."""
    time = need(columns, "time")[0]
    kick = {}
    for node in COUPLING_NODES:
        wave = need(columns, f"v({RECEIVER}{node})")[0]
        if time[-1] < KICK_END:
            raise WaveError("the run is shorter than the cycles that show the coupling nodes' kick")
        kick[node] = float(lockmeas.mean_over(time, wave, KICK_START, KICK_END)) - levels[RECEIVER + node]
    return kick


def final_dcc_input(columns, vdd):
    """Mean of ph0b minus that of ph4b over the lock run's last cycles."""
    _, starts, stops, _ = lockmeas.lock_trace(columns, vdd, PERIOD)
    if len(starts) < lockmeas.LAST_CYCLES:
        raise WaveError(f"the lock run has {len(starts)} reference cycles")
    time, inverted0, inverted4 = need(columns, "time", *DCC_COLUMNS)
    first, end = starts[-lockmeas.LAST_CYCLES], stops[-1]
    return float(lockmeas.mean_over(time, inverted0, first, end) - lockmeas.mean_over(time, inverted4, first, end))


def run_ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    before = children_minutes()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    print(f"lock: {name} took {(children_minutes() - before) * 60:.1f} s of CPU", file=sys.stderr)
    text = log.read_text(errors="replace").lower()
    # ngspice can abort a transient and still exit 0, and a singular matrix that gmin stepping cures is a warning
    bad = [sign for sign in ("timestep too small", "aborted", "simulation interrupted", "error:", "fatal",
                             "unable to open input file", "mismatched xspice/co-simulator") if sign in text]
    if result.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {name} ({bad[0] if bad else result.returncode}), see {log}")


class Search:
    """Presets by the sequencer's band rule, in at most MAX_READS reads of the product.

    The first read takes the force_mid level from the pump itself, and the other band reads hold vctrl
    there. The dcc runs through the search and settles each trial band, so every band is read at the
    trim where the dcc holds, predicted from the read before. Band 4 is read twice, 0.03 V apart in
    trim, which gives the trim's effect on the dcc's inputs, on the high times and on the error.
    """

    def __init__(self, folder, header, netlist, vdd, duty):
        self.folder, self.header, self.netlist, self.vdd, self.duty = folder, header, netlist, vdd, duty
        self.reads = 0
        self.readings = []
        self.level = math.nan
        self.trim_gain = math.nan
        self.error_gain = math.nan
        self.delay_gain = math.nan
        self.dcc_gain = math.nan
        self.zero = math.nan
        self.lock_high_difference = math.nan
        self.shift, self.shift_trim = {}, math.nan
        self.kick = {}

    def read(self, band, trim, force="", steps=()):
        if self.reads == MAX_READS:
            raise BenchError(f"the presets need more than {MAX_READS} reads")
        trim = min(max(trim, WINDOW_MARGIN), self.vdd - WINDOW_MARGIN)
        name = f"read{self.reads:02d}"
        self.reads += 1
        start = steps[0] if steps else self.vdd / 2
        self.settle_receiver(trim)
        holds = [bias_levels(self.folder, self.header, self.netlist, self.vdd, vctrl, trim, self.duty, force,
                             self.start_shift()) for vctrl in (steps or [start])]
        levels = dict(holds[0])
        levels.update(band_state(self.netlist, self.vdd, band))
        deck = read_deck(self.header, self.netlist, self.vdd, self.duty, band, trim, levels, force, steps, holds)
        run_ngspice(self.folder, name, deck)
        path = self.folder / "read.dat"
        columns = read_wrdata(path)
        path.rename(self.folder / f"{name}.dat")
        if not self.kick:
            self.kick = start_kick(columns, levels)
            print("lock: the first edges lift the coupling nodes by "
                  + ", ".join(f"{node} {change * 1e3:+.2f} mV" for node, change in self.kick.items())
                  + ", so later runs start them that much lower", file=sys.stderr)

        readings = []
        ends = level_ends(len(steps), force)
        for start, end in zip([0.0] + ends[:-1], ends):
            try:
                figures = analyse_read(columns, self.vdd, start, end)
            except WaveError as error:
                # a step low in the window can stop the line, and the steps after it are lost too
                if force or not readings:
                    raise
                print(f"lock: {name} band {band} ends at {start * 1e9:.2f} ns: {error}", file=sys.stderr)
                break
            reading = Reading(band, trim, **figures)
            readings.append(reading)
            print(f"lock: {name} band {band} {force or 'bench'} vctrl {reading.vctrl:.4f} trim {trim:.4f}: "
                  f"delay {reading.delay * 1e12:.2f} ps, error {reading.error * 1e12:+.2f} ps, "
                  f"ph4 - ph0 high {reading.high_difference * 1e12:+.2f} ps, "
                  f"dcc input {reading.dcc_input * 1e3:+.2f} mV, early {reading.lead:.2f}"
                  f"{', order wrong' if reading.order_wrong else ''}", file=sys.stderr)
        self.readings += readings
        return readings

    def settle_receiver(self, trim):
        """Coupling nodes' shift from their DC solve, solved again when trim has moved far."""
        if not abs(trim - self.shift_trim) <= RECEIVER_RESOLVE:
            self.shift = receiver_shift(self.folder, self.header, self.netlist, self.vdd, trim, self.duty)
            self.shift_trim = trim
            print(f"lock: receiver coupling at trim {trim:.4f}: "
                  + ", ".join(f"{node} {change * 1e3:+.2f} mV" for node, change in self.shift.items()), file=sys.stderr)

    def start_shift(self):
        """Coupling nodes' start levels from their DC solve: the settled shift less the first edges' kick."""
        return {node: change - self.kick.get(node, 0.0) for node, change in self.shift.items()}

    def dcc_zero(self, trim, common):
        return dcc_zero(self.folder, self.header, self.netlist, self.vdd, trim, common, self.duty)

    def balance(self, reading):
        """Trim at which the dcc holds, from the reading's filter inputs and their measured gain."""
        return reading.trim + (self.zero - reading.dcc_input) / self.dcc_gain

    def first_band(self):
        """Band 4 under the force at vdd/2, where hold leaves trim, and again 0.03 V toward the dcc's zero."""
        first = self.read(4, self.vdd / 2, "mid")[0]
        self.level = first.vctrl
        self.zero = self.dcc_zero(first.trim, first.dcc_common)
        step = -TRIM_PROBE if first.dcc_input > self.zero else TRIM_PROBE
        second = self.read(4, first.trim + step, "", [self.level])[0]
        change = second.trim - first.trim
        self.dcc_gain = (second.dcc_input - first.dcc_input) / change
        self.trim_gain = (second.high_difference - first.high_difference) / change
        self.error_gain = (second.error - first.error) / change
        if not self.dcc_gain > 0:
            raise BenchError("the dcc's input difference does not rise with trim, so the dcc has no balance")
        # the read nearer the zero stands for the dcc's settled trim
        return min((first, second), key=lambda reading: abs(reading.dcc_input - self.zero))

    def band(self):
        """The slowest band that reads early at the force_mid level by three steps, else band 0 at the top."""
        result, chosen = 0, None
        for bit in (2, 1, 0):
            trial = result | 1 << bit
            if bit == 2:
                reading = self.first_band()
            else:
                reading = self.read(trial, trim, "", [self.level])[0]
            trim = self.balance(reading)
            if reading.early:
                result, chosen = trial, reading
        if chosen:
            return result, False, chosen

        # the dcc stops in the fallback read, so trim stays where the last trial left it
        top = self.read(0, trim, "top")[0]
        if top.early:
            return 0, True, top
        raise BenchError("band 0 reads late at the window top, so the search ends in CAL_FAIL")

    def presets(self, band, chosen):
        """Lock point, trim at its balance, and vctrl for the preset error, from one read in steps of vctrl."""
        trim = self.balance(chosen)
        span = chosen.vctrl - PRESET_FLOOR
        if chosen.vctrl <= WINDOW_MARGIN:
            raise BenchError(f"band {band} was read at {chosen.vctrl:.3f} V, below the window")
        count = math.ceil(span / STAIRCASE_STEP - 1e-9)
        steps = [chosen.vctrl - span * k / count for k in range(1, count + 1)]
        readings = self.read(band, trim, "", steps)

        # the search read, moved to this trim, is the first point
        shift = trim - chosen.trim
        points = [(chosen.vctrl, chosen.error + self.error_gain * shift, chosen.dcc_input + self.dcc_gain * shift,
                   chosen.dcc_common, chosen.high_difference + self.trim_gain * shift)]
        points += [(reading.vctrl, reading.error, reading.dcc_input, reading.dcc_common, reading.high_difference)
                   for reading in readings]
        vctrl, error, inputs, common, high = (np.array(column) for column in zip(*points))
        if np.any(np.diff(error) <= 0):
            raise BenchError(f"the error does not rise at every lower vctrl step in band {band}")

        # The dcc's zero at the lock point, solved again at the trim found, since its output devices
        # see trim on their drains. Then every point is moved to that trim.
        at_lock = float(np.interp(0.0, error, inputs))
        common_at_lock = float(np.interp(0.0, error, common))
        lock_trim = trim
        for _ in range(2):
            self.zero = self.dcc_zero(lock_trim, common_at_lock)
            lock_trim = trim + (self.zero - at_lock) / self.dcc_gain
        self.lock_high_difference = float(np.interp(0.0, error, high)) + self.trim_gain * (lock_trim - trim)
        error = error + self.error_gain * (lock_trim - trim)
        lock_vctrl = crossing(vctrl, error, 0.0)
        self.delay_gain = -1 / float(np.polyval(np.polyder(near(vctrl, error, 0.0)), 0.0))

        # a line that cannot be made 40 ps long above the floor starts at the floor
        if error[-1] < PRESET_ERROR:
            print(f"lock: the line reaches {error[-1] * 1e12:+.1f} ps at {vctrl[-1]:.3f} V, the preset's floor, "
                  f"so the preset stays there", file=sys.stderr)
            return {"lock_vctrl": lock_vctrl, "trim": lock_trim, "vctrl": float(vctrl[-1])}
        return {"lock_vctrl": lock_vctrl, "trim": lock_trim, "vctrl": crossing(vctrl, error, PRESET_ERROR)}


def near(vctrl, error, target):
    """vctrl as a polynomial in the error through the two points around the target and the one above them.

    The third point is taken at the higher vctrl where there is one, because the line stops slowing
    near the window's bottom and a point there would bend the fit.
    """
    index = int(np.clip(np.searchsorted(error, target), 1, len(error) - 1))
    chosen = [index - 1, index] + ([index - 2] if index >= 2 else [index + 1] if index + 1 < len(error) else [])
    return np.polyfit(error[chosen], vctrl[chosen], len(chosen) - 1)


def crossing(vctrl, error, target):
    """vctrl at which the error, rising at every lower step, reaches the target."""
    if not error[0] <= target <= error[-1]:
        raise BenchError(f"the reads span {error[0] * 1e12:+.1f} to {error[-1] * 1e12:+.1f} ps, "
                         f"not {target * 1e12:+.1f} ps")
    return float(np.polyval(near(vctrl, error, target), target))


def spice_init(folder):
    for parent in folder.parents:
        candidate = parent / "spice" / ".spiceinit"
        if candidate.is_file():
            shutil.copy(candidate, folder / ".spiceinit")
            return
    raise BenchError("no .spiceinit from signoff above the run folder")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock bench.")
    parser.add_argument("--duty", type=float, default=50.0, help="input clock duty in percent")
    parser.add_argument("--presets-only", action="store_true", help="stop after the preset search")
    parser.add_argument("--cycles", type=int, default=STOP_CYCLES, help="reference cycles after the planned release")
    args = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"lock: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        vdd = supply()
        spice_init(folder)
        search = Search(folder, header, netlist, vdd, args.duty / 100)
        band, top, chosen = search.band()
        preset = search.presets(band, chosen)
    except (BenchError, WaveError) as error:
        print(f"lock: {error}", file=sys.stderr)
        return 1

    figures = {
        "preset_band": band,
        "preset_top": int(top),
        "search_level_v": chosen.vctrl,
        "search_trim_v": chosen.trim,
        "search_error_ps": chosen.error * 1e12,
        "search_high_difference_ps": chosen.high_difference * 1e12,
        "preset_vctrl_v": preset["vctrl"],
        "preset_trim_v": preset["trim"],
        "preset_error_ps": math.nan,
        "preset_lock_vctrl_v": preset["lock_vctrl"],
        "preset_kdl_ns_per_v": search.delay_gain * 1e9,
        "preset_trim_gain_ps_per_v": search.trim_gain * 1e12,
        "preset_dcc_zero_mv": search.zero * 1e3,
        "preset_high_difference_ps": search.lock_high_difference * 1e12,
        "preset_reads": search.reads,
    }
    if not args.presets_only:
        try:
            if not LOGIC.is_file():
                raise BenchError(f"{LOGIC} is missing; make rtl builds it")
            shutil.copy(LOGIC, folder / LOGIC_COPY)
            search.settle_receiver(preset["trim"])
            levels = bias_levels(folder, header, netlist, vdd, preset["vctrl"], preset["trim"], args.duty / 100,
                                 shift=search.start_shift())
            levels.update(band_state(netlist, vdd, band))
            stop = RELEASE_PLAN + args.cycles * PERIOD
            deck = lock_deck(header, netlist, vdd, args.duty / 100, band, preset["vctrl"], preset["trim"], levels,
                             stop)
            run_ngspice(folder, "lock", deck)
            columns = read_wrdata(folder / "lock.dat")
            measured = lockmeas.measure(columns, vdd, PERIOD)
            if measured["release_ns"] > RELEASE_LATEST * 1e9:
                raise BenchError(f"the release came at {measured['release_ns']:.2f} ns, after "
                                 f"{RELEASE_LATEST * 1e9:.1f} ns, so the early/late flop did not read one side")
        except (BenchError, WaveError) as error:
            print(f"lock: {error}", file=sys.stderr)
            return 1
        figures["preset_error_ps"] = measured["start_error_ps"]
        try:
            settled = final_dcc_input(columns, vdd)
        except WaveError as error:
            print(f"lock: {error}", file=sys.stderr)
            return 1
        print(f"lock: dcc input over the last {lockmeas.LAST_CYCLES} cycles {settled * 1e3:+.2f} mV against its zero of "
              f"{search.zero * 1e3:+.2f} mV, so the dcc holds {(search.zero - settled) / search.dcc_gain * 1e3:+.2f} mV "
              f"of trim away", file=sys.stderr)
        for name, form in lockmeas.FIGURES.items():
            print(f"{name} = {form.format(measured[name])}")

    for name, form in FIGURES.items():
        if not (args.presets_only and name == "preset_error_ps"):
            print(f"{name} = {form.format(figures[name])}")
    print(f"cpu_min = {children_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
