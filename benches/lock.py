#!/usr/bin/env python3
"""Lock bench: finds its presets on transistors, then runs the whole DLL with the logic cosimulated."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lockmeas  # noqa: E402
from benches.waves import WaveError, crossings, need, read_wrdata, supply  # noqa: E402

PERIOD = 200e-12
INPUT_CM = 0.375
INPUT_SWING = 0.1
# a linear ramp of 37.5 ps is 30 ps from 10 to 90 %
INPUT_RAMP = 37.5e-12
WINDOW_MARGIN = 0.2
PRESET_ERROR = 40e-12
ERROR_TOLERANCE = 5e-12
LOCK_TOLERANCE = 3e-12
HIGH_TOLERANCE = 0.3e-12
VCTRL_STEP = 0.05
TRIM_PROBE = 0.02
TRIM_LIMIT = 0.1
NEWTON_ROUNDS = 3

READ_CYCLES = 10
READ_FROM = 6
READ_STEP = "2p"

# the bus clock runs at 800 MHz, asynchronous to clk625
PCLK_PERIOD = 1.25e-9
PCLK_DELAY = 1e-9
CMOS_EDGE = 20e-12
RESET_RELEASE = 0.4e-9
LOCK_STEP = "2p"
PRESET_HOLD = 1e-9
LOCK_STOP = 47e-9

# The wrapper runs the writes, RESET and the first 12 cycles of START on this clock, which the
# logic needs about 36 cycles of, and then hands both logic clocks to pclk and the divider.
FAST_PERIOD = 100e-12
FAST_START = 0.5e-9
FAST_CYCLES = 60
FAST_EDGE = 10e-12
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
INCLUDES = ["dline.spice", "detect.spice", "dll_core.spice", "lulvane.spice"]
KIT_BUFFER = "BUFx2_ASAP7_75t_R"
TIE = {0: "TIELOx1_ASAP7_75t_R", 1: "TIEHIx1_ASAP7_75t_R"}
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
    "preset_error_ps": "{:.2f}",
    "preset_vctrl_v": "{:.4f}",
    "preset_trim_v": "{:.4f}",
    "preset_lock_vctrl_v": "{:.4f}",
    "preset_lock_error_ps": "{:.2f}",
    "preset_high_difference_ps": "{:.2f}",
    "preset_kdl_ns_per_v": "{:.3f}",
    "preset_reads": "{:.0f}",
}


class BenchError(Exception):
    pass


@dataclass
class Reading:
    band: int
    vctrl: float
    trim: float
    delay: float
    error: float
    high_difference: float

    @property
    def early(self):
        return self.delay < PERIOD / 2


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


def read_deck(header, netlist, vdd, duty, band, vctrl, trim, levels):
    nets = {"vdd": "vdd", "vss": "0"}
    lines = ["lulvane lock bench preset read", ""] + common(header, netlist, vdd, duty, nets)

    # logic controls from kit cells: detector held, no force, code 0, band from its straps
    ties = {port: 0 for port in CONTROL_PORTS}
    for bit in range(3):
        ties[f"band{bit}"] = band >> bit & 1
    lines.append("* controls from kit tie cells and buffers, as the logic would drive them")
    for port, level in ties.items():
        lines.append(f"xtie{port} 0 vddl {port}_tie {TIE[level]}")
        lines.append(f"xbuf{port} 0 vddl {port}_tie {port} {KIT_BUFFER}")
    for port in DETECTOR_PORTS:
        lines.append(f"xbufin{port} 0 vddl {port} {port}_l {KIT_BUFFER}")

    # vctrl and trim held by the bench, so the read shows the line and receiver at that point
    lines += ["", "* bias points held by the bench", f"vvctrl vctrl 0 {vctrl:.5f}",
              f"vtrim xdut.xcore.trim 0 {trim:.5f}"]
    lines += [""] + start_state(levels, vdd, vctrl, trim)
    stop = READ_CYCLES * PERIOD
    vectors = ["v(ref)"] + [f"v(xdut.ph{k})" for k in (0, 1, 2, 3, 4)]
    lines += [
        ".options klu",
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


def bias_deck(header, netlist, vdd, vctrl, trim, duty=0.5):
    cells = Path(netlist)
    nets = {"vss": "0", "force_top": "0", "force_mid": "0", "up": "0", "dn": "0", "upb": "vdd", "dnb": "vdd"}
    lines = ["lulvane lock bench bias levels", f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}", f"vinp inp 0 {input_means(duty)[0]:.6f}", f"vinn inn 0 {input_means(duty)[1]:.6f}",
             f"vtrim trim 0 {trim:.5f}", f"vvctrl vctrl 0 {vctrl:.5f}"]
    lines += instance("xrx", "rx", subckt_ports(cells, "rx"), nets)
    lines += instance("xbias", "rbias", subckt_ports(cells, "rbias"), nets)
    lines += instance("xcp", "cp", subckt_ports(cells, "cp"), nets)
    lines += [".op", ".control", "run", "set filetype=ascii", "write bias.raw", ".endc", ".end"]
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
BIAS_BLOCKS = {"xrx.": "xdut.xcore.xrx.", "xcp.": "xdut.xcore.xcp.", "xbias.": "xdut.xcore.xbias."}
BIAS_NETS = {"vbn": "xdut.xcore.vbn", "vbp": "xdut.xcore.vbp", "vbcp": "xdut.xcore.vbcp",
             "ck": "xdut.xcore.ck", "ckb": "xdut.xcore.ckb", "inp": "inp", "inn": "inn"}


def bias_levels(folder, header, netlist, vdd, vctrl, trim, duty=0.5):
    run_ngspice(folder, "bias", bias_deck(header, netlist, vdd, vctrl, trim, duty))
    levels = {}
    for name, value in read_raw(folder / "bias.raw").items():
        if "#" in name:
            continue
        for prefix, target in BIAS_BLOCKS.items():
            if name.startswith(prefix):
                levels[target + name[len(prefix):]] = value
        if name in BIAS_NETS:
            levels[BIAS_NETS[name]] = value
    missing = [net for net in BIAS_NETS.values() if net not in levels]
    if missing:
        raise BenchError("the bias solve has no level for " + ", ".join(missing))
    return levels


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
    state = {"vdd": vdd, "vddl": vdd, "vctrl": vctrl, "xdut.xcore.trim": trim}
    state.update(levels)
    # the dcc's averaging filters at their balance
    state["xdut.xcore.xdcc.low0"] = vdd / 2
    state["xdut.xcore.xdcc.low4"] = vdd / 2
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
    lines += [
        "* reset and bus clock through kit buffers",
        f"vreset resetsource 0 pwl(0 0 {RESET_RELEASE * 1e12:.0f}p 0 {RESET_RELEASE * 1e12 + edge:.0f}p {{vdd}})",
        "rreset resetsource resetin {100*res_scale}",
        f"xbufreset 0 vddl resetin rst_n_l {KIT_BUFFER}",
        f"vpclk pclksource 0 pulse(0 {{vdd}} {PCLK_DELAY * 1e12:.0f}p {edge:.0f}p {edge:.0f}p {width:.0f}p "
        f"{PCLK_PERIOD * 1e12:.0f}p)",
        "rpclk pclksource pclkin {100*res_scale}",
        f"xbufpclk 0 vddl pclkin pclk_l {KIT_BUFFER}",
        "",
        "* the bench's fast clock for the logic's start",
        f"vfastclk fast_clk_l 0 pwl({fast_clock()})",
        "",
        "* straps from kit tie cells",
    ]
    for name, level in straps(band).items():
        lines.append(f"xstrap{name} 0 vddl {name}_l {TIE[level]}")
    lines += ["", "* detector bits through kit buffers"]
    lines += [f"xbufin{port} 0 vddl {port} {port}_l {KIT_BUFFER}" for port in DETECTOR_PORTS]

    inputs = [f"{name}_l" for name in LOGIC_IN]
    outputs = [f"{name}_d" for name in LOGIC_OUT]
    count_in, count_out = len(LOGIC_IN), len(LOGIC_OUT)
    lines += [
        "",
        "* logic cosimulated in icarus",
        "* d_cosim hands the first node of a vector to the verilog msb, so both vectors run from the top bit down",
        ".options vntol=1e-5 abstol=1e-10 klu",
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
    saved = " ".join(f"v({name})" for name in SAVED)
    lines += [
        f".save {saved} v(locked_d) v(configured_d) v(xdut.xcore.trim) v(dcc_hold) i(vdd)",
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
              "let trim = v(xdut.xcore.trim)", "let hold = v(dcc_hold)",
              "wrdata lock.dat " + " ".join(lockmeas.COLUMNS[1:] + ["locked_pin", "configured", "trim", "hold"]),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def next_after(edges, times):
    index = np.searchsorted(edges, times, side="right")
    found = index < len(edges)
    result = np.full(np.shape(times), np.nan)
    result[found] = edges[index[found]]
    return result


def analyse_read(columns, vdd, period=PERIOD, first=READ_FROM * PERIOD):
    """Line delay, detector error and ph4 minus ph0 high time over the settled cycles of a read.

    The delay follows each falling edge of ref through the four stages to ph4's fall and takes
    ph0's nearest rise, so it holds up to two periods. The error is ph0's rise minus the ref rise
    that follows the fall, which is what the detector sees.
    """
    time, ref, ph0, ph4 = need(columns, "time", "v(ref)", "v(xdut.ph0)", "v(xdut.ph4)")
    level = vdd / 2
    falls = crossings(time, ref, level, rising=False)
    falls = falls[falls >= first]
    if len(falls) < 2:
        raise WaveError(f"ref has {len(falls)} falling edges in the settled part of the read")
    edge = falls
    for name in ("ph1", "ph2", "ph3", "ph4"):
        wave = need(columns, f"v(xdut.{name})")[0]
        edge = next_after(crossings(time, wave, level, rising=False), edge)
    ph0_rises = crossings(time, ph0, level)
    if len(ph0_rises) == 0:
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

    high = [high_time(time, wave, level, first) for wave in (ph4, ph0)]
    return float(np.mean(delay[keep])), float(np.mean(error[keep])), high[0] - high[1]


def high_time(time, value, level, start):
    rises = crossings(time, value, level)
    falls = crossings(time, value, level, rising=False)
    rises = rises[rises >= start]
    if len(rises) < 2:
        raise WaveError(f"{len(rises)} rising edges in the settled part of the read")
    widths = next_after(falls, rises[:-1]) - rises[:-1]
    return float(np.nanmean(widths))


def run_ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace").lower()
    # ngspice can abort a transient and still exit 0, and a singular matrix that gmin stepping cures is a warning
    bad = [sign for sign in ("timestep too small", "aborted", "simulation interrupted", "error:", "fatal",
                             "unable to open input file", "mismatched xspice/co-simulator") if sign in text]
    if result.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {name} ({bad[0] if bad else result.returncode}), see {log}")


class Search:
    def __init__(self, folder, header, netlist, vdd, duty):
        self.folder, self.header, self.netlist, self.vdd, self.duty = folder, header, netlist, vdd, duty
        self.readings = []
        self.delay_gain = math.nan

    def read(self, band, vctrl, trim):
        # a step outside the window is pulled back to its edge, where the blocks still have their bias
        low, high = WINDOW_MARGIN / 2, self.vdd - WINDOW_MARGIN / 2
        vctrl = min(max(vctrl, low), high)
        trim = min(max(trim, WINDOW_MARGIN), self.vdd - WINDOW_MARGIN)
        name = f"read{len(self.readings):02d}"
        levels = bias_levels(self.folder, self.header, self.netlist, self.vdd, vctrl, trim, self.duty)
        levels.update(band_state(self.netlist, self.vdd, band))
        deck = read_deck(self.header, self.netlist, self.vdd, self.duty, band, vctrl, trim, levels)
        run_ngspice(self.folder, name, deck)
        path = self.folder / "read.dat"
        delay, error, high = analyse_read(read_wrdata(path), self.vdd)
        path.rename(self.folder / f"{name}.dat")
        reading = Reading(band, vctrl, trim, delay, error, high)
        self.readings.append(reading)
        print(f"lock: {name} band {band} vctrl {vctrl:.4f} trim {trim:.4f}: delay {delay * 1e12:.2f} ps, "
              f"error {error * 1e12:+.2f} ps, ph4 - ph0 high {high * 1e12:+.2f} ps", file=sys.stderr)
        return reading

    def band(self):
        """The slowest band that reads early at mid-window, by three steps, else band 0 at the window top."""
        middle, top, trim = self.vdd / 2, self.vdd - WINDOW_MARGIN, self.vdd / 2
        band = 0
        for bit in (2, 1, 0):
            trial = band | 1 << bit
            if self.read(trial, middle, trim).early:
                band = trial
        if band:
            return band, False
        if self.read(0, middle, trim).early:
            return 0, False
        if self.read(0, top, trim).early:
            return 0, True
        raise BenchError("band 0 reads late at the window top, so the search ends in CAL_FAIL")

    def presets(self, band):
        """The lock point with trim at the dcc's balance, then vctrl for the preset error at that trim."""
        start = [reading for reading in self.readings if reading.band == band][-1]
        step = -VCTRL_STEP if start.error < 0 else VCTRL_STEP
        probe = self.read(band, start.vctrl + step, start.trim)
        slope = (probe.error - start.error) / step
        if slope >= 0:
            raise BenchError(f"the line is not slower at a lower vctrl in band {band}")
        guess = self.read(band, start.vctrl - start.error / slope, start.trim)

        # the trim is probed only near the lock point, because far from it the line distorts the duty
        slope = secant(probe, guess)
        points = [probe, guess, self.read(band, guess.vctrl - guess.error / slope, guess.trim + TRIM_PROBE)]
        for _ in range(NEWTON_ROUNDS):
            vctrl, trim = solve(points[-3:], 0.0)
            last = points[-1]
            vctrl = last.vctrl + float(np.clip(vctrl - last.vctrl, -VCTRL_STEP, VCTRL_STEP))
            trim = last.trim + float(np.clip(trim - last.trim, -TRIM_LIMIT, TRIM_LIMIT))
            points.append(self.read(band, vctrl, trim))
            if abs(points[-1].error) <= LOCK_TOLERANCE and abs(points[-1].high_difference) <= HIGH_TOLERANCE:
                break
        else:
            raise BenchError(f"no lock point with balanced high times in band {band} after {NEWTON_ROUNDS} rounds")
        lock = points[-1]

        # the trim stays at the lock point's balance, because the dcc holds it there once the loop has settled
        # steps toward the preset are limited, because the line slows steeply near the window bottom
        slope = plane(points[-3:], "error")[1]
        self.delay_gain = -slope
        preset = lock
        for _ in range(NEWTON_ROUNDS + 1):
            step = float(np.clip((PRESET_ERROR - preset.error) / slope, -VCTRL_STEP, VCTRL_STEP))
            previous, preset = preset, self.read(band, preset.vctrl + step, lock.trim)
            if abs(preset.error - PRESET_ERROR) <= ERROR_TOLERANCE:
                break
            slope = secant(previous, preset)
        else:
            raise BenchError(f"no vctrl gives the preset error in band {band}")
        return lock, preset


def secant(first, second):
    if first.vctrl == second.vctrl:
        raise BenchError("two readings at one vctrl give no slope")
    slope = (second.error - first.error) / (second.vctrl - first.vctrl)
    if slope >= 0:
        raise BenchError("the line is not slower at a lower vctrl")
    return slope


def plane(points, name):
    rows = np.array([[1.0, point.vctrl, point.trim] for point in points])
    if abs(np.linalg.det(rows)) < 1e-9:
        raise BenchError("three readings lie on one line, so no plane fits them")
    return np.linalg.solve(rows, [getattr(point, name) for point in points])


def solve(points, target):
    """vctrl and trim where planes through three readings give the target error and equal high times."""
    error, high = plane(points, "error"), plane(points, "high_difference")
    matrix = np.array([[error[1], error[2]], [high[1], high[2]]])
    try:
        vctrl, trim = np.linalg.solve(matrix, [target - error[0], -high[0]])
    except np.linalg.LinAlgError:
        raise BenchError("error and high time do not depend on vctrl and trim independently") from None
    return float(vctrl), float(trim)


def spice_init(folder):
    for parent in folder.parents:
        candidate = parent / "spice" / ".spiceinit"
        if candidate.is_file():
            shutil.copy(candidate, folder / ".spiceinit")
            return
    raise BenchError("no .spiceinit from signoff above the run folder")


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock bench.")
    parser.add_argument("--duty", type=float, default=50.0, help="input clock duty in percent")
    parser.add_argument("--presets-only", action="store_true", help="stop after the preset search")
    parser.add_argument("--stop", type=float, default=LOCK_STOP * 1e9, help="length of the lock run in ns")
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
        band, top = search.band()
        lock, preset = search.presets(band)
    except (BenchError, WaveError) as error:
        print(f"lock: {error}", file=sys.stderr)
        return 1

    if not args.presets_only:
        try:
            if not LOGIC.is_file():
                raise BenchError(f"{LOGIC} is missing; make rtl builds it")
            shutil.copy(LOGIC, folder / LOGIC_COPY)
            levels = bias_levels(folder, header, netlist, vdd, preset.vctrl, preset.trim, args.duty / 100)
            levels.update(band_state(netlist, vdd, band))
            deck = lock_deck(header, netlist, vdd, args.duty / 100, band, preset.vctrl, preset.trim, levels,
                             args.stop * 1e-9)
            run_ngspice(folder, "lock", deck)
            figures = lockmeas.measure(read_wrdata(folder / "lock.dat"), vdd, PERIOD)
        except (BenchError, WaveError) as error:
            print(f"lock: {error}", file=sys.stderr)
            return 1
        for name, form in lockmeas.FIGURES.items():
            print(f"{name} = {form.format(figures[name])}")

    figures = {
        "preset_band": band,
        "preset_top": int(top),
        "preset_error_ps": preset.error * 1e12,
        "preset_vctrl_v": preset.vctrl,
        "preset_trim_v": preset.trim,
        "preset_lock_vctrl_v": lock.vctrl,
        "preset_lock_error_ps": lock.error * 1e12,
        "preset_high_difference_ps": lock.high_difference * 1e12,
        "preset_kdl_ns_per_v": search.delay_gain * 1e9,
        "preset_reads": len(search.readings),
    }
    for name, form in FIGURES.items():
        print(f"{name} = {form.format(figures[name])}")
    print(f"cpu_min = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
