#!/usr/bin/env python3
"""The model bench's line sweep: delay of the product's line against vctrl in every band at 5 and 3 GHz."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.line_measure import figures, line_delay, write_table  # noqa: E402
from benches.waves import WaveError, need, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
BANDS = 8
WINDOW_MARGIN = 0.2
FAST_GHZ = 5.0
SLOW_GHZ = 3.0
FREQUENCIES_GHZ = (FAST_GHZ, SLOW_GHZ)
POINTS = {FAST_GHZ: 7, SLOW_GHZ: 2}
CYCLES = {FAST_GHZ: 3.75, SLOW_GHZ: 4.75}
SETTLE_CYCLES = {FAST_GHZ: 2.25, SLOW_GHZ: 3.25}
# ASAP7 aborts with "timestep too small" at 3 and 4 ps ceilings in this deck, and at a few points with 2 ps
MAX_STEP = "2p"
RETRY_STEP = "1p"
TABLE = "line_table.csv"

# the sweep runs as PARTS ngspice sessions of consecutive bands, at most WORKERS of them at once
PARTS = 4
WORKERS = 4

INPUT_CM = 0.375
INPUT_SWING = 0.1
INPUT_RAMP = 37.5e-12
INPUT_START = 20e-12
OUTPUT_LOAD = "10f"
PI_CODE = 4

# the divider, the detector and the pump hang on ck, refd and fbd, never on a tap
LEFT_OUT = ("xdiv", "xbufdiv", "xpfd", "xretime", "xcp", "xfilter")
TAP = "xdut.ph4"
BIAS = "xdut.xcore.xbias"
SAVED = ["v(ref)", f"v({TAP})", f"@n.{BIAS}.n2[ids]", f"@n.{BIAS}.n3[ids]", f"@n.{BIAS}.n5[ids]",
         f"@n.{BIAS}.n6[ids]"]

FORMATS = {
    "delay_min_ps": "{:.2f}",
    "delay_max_ps": "{:.2f}",
    "overlap_pct": "{:.1f}",
    "span_min_pct": "{:.1f}",
    "band0_top_ps": "{:.2f}",
    "bottom_max_ps": "{:.2f}",
    "search_band": "{:d}",
    "vctrl_search_v": "{:.4f}",
    "search_position": "{:.3f}",
    "kdl_search_ns_per_v": "{:.4f}",
    "lock_band": "{:d}",
    "vctrl_at_100ps_v": "{:.4f}",
    "kdl_ns_per_v": "{:.4f}",
    "ibias_ua": "{:.2f}",
    "icp_ref_ua": "{:.2f}",
}


LOGIC_INPUT = "BUFx2_ASAP7_75t_R"
DETECTOR_OUTPUTS = ["lead", "win_early", "win_late"] + [f"order{k}" for k in range(8)]

def window(vdd, frequency_ghz=FAST_GHZ, points=None):
    return np.linspace(WINDOW_MARGIN, vdd - WINDOW_MARGIN, points or POINTS[frequency_ghz])


def point_name(frequency, band, index):
    return f"f{frequency:g}_b{band}_v{index}.txt"


def joined(text):
    return re.sub(r"\n\+", " ", text)


def subckt_ports(path, name):
    """Port names of subckt name in a SPICE file."""
    for line in joined(Path(path).read_text()).splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [field for field in fields[2:] if "=" not in field]
    raise WaveError(f"{path}: no subckt {name}")


def core_without_loop(path):
    """dll_core with the blocks of LEFT_OUT removed, so that every tap keeps the product's cells."""
    kept = []
    removed = set()
    for line in joined(Path(path).read_text()).splitlines():
        name = line.split()[0].lower() if line.split() else ""
        if name in LEFT_OUT:
            removed.add(name)
            continue
        kept.append(line)
    if removed != set(LEFT_OUT):
        raise WaveError(f"{path}: no instance {', '.join(sorted(set(LEFT_OUT) - removed))}")
    return kept


def pi_controls(code):
    """Select and weight levels of the interpolator at one code, by net name."""
    segment, step = code >> 3, code & 7
    even, odd = (segment // 2, segment // 2) if segment % 2 == 0 else ((segment // 2 + 1) % 4, segment // 2)
    units = step if segment % 2 == 0 else 8 - step
    levels = {"sel_even0": even & 1, "sel_even1": even >> 1, "sel_odd0": odd & 1, "sel_odd1": odd >> 1}
    levels.update({f"w{k}": int(k < units) for k in range(8)})
    return levels


def input_pwl(cycles, invert=False):
    """Forwarded clock in units of {period}, from its common mode to its low level first."""
    sign = 1 if invert else -1
    ramp = INPUT_RAMP * 1e12
    start = INPUT_START * 1e12
    points = [("0", INPUT_CM), (f"{start:g}p", INPUT_CM)]
    for k in range(int(math.ceil(2 * cycles)) + 1):
        level = INPUT_CM + sign * INPUT_SWING * (1 if k % 2 == 0 else -1)
        edge = f"{start:g}p+{k}*period/2"
        if k:
            points.append((f"{{{edge}-{ramp / 2:g}p}}", 2 * INPUT_CM - level))
        points.append((f"{{{edge}+{ramp / 2:g}p}}", level))
    return " ".join(f"{time} {value:.4f}" for time, value in points)


def circuit(vdd, band, vctrl, frequency_ghz, cycles):
    """The product with vctrl held by the bench, fed by the forwarded clock at one frequency."""
    lines = [f".param period={1e3 / frequency_ghz:.4f}p"]
    lines += [f".include {CIRCUITS / name}" for name in ("dline.spice", "detect.spice")]
    lines += core_without_loop(CIRCUITS / "dll_core.spice")
    lines += [f".include {CIRCUITS / 'lulvane.spice'}", ""]
    lines += ["vdd vdd 0 {vdd}", f"vctrl vctrl 0 {vctrl:.5f}", ""]

    lines += ["* forwarded clock, 200 mV peak differential through 50 ohm",
              f"vinp inpsource 0 pwl({input_pwl(cycles)})",
              f"vinn innsource 0 pwl({input_pwl(cycles, invert=True)})",
              "rinp inpsource inp 50", "rinn innsource inn 50", ""]

    # band bits and static controls, each from a driver of about 100 ohm
    ports = subckt_ports(CIRCUITS / "lulvane.spice", "lulvane")
    static = {f"band{bit}": band >> bit & 1 for bit in range(3)}
    static.update({"force_top": 0, "force_mid": 0, "rel": 0, "lead_q": 0, "dcc_hold": 1})
    static.update(pi_controls(PI_CODE))
    missing = [net for net in static if net not in ports]
    if missing:
        raise WaveError(f"lulvane has no port {', '.join(missing)}")
    lines.append("* band bits, controls and interpolator code")
    for net, level in static.items():
        lines.append(f"v{net} {net}source 0 {vdd if level else 0}")
        lines.append(f"r{net} {net}source {net} {{100*res_scale}}")
    lines.append("")

    outputs = [f"out{k}" for k in range(8)] + ["sclk", "sclkb"]
    known = set(static) | set(outputs) | {"inp", "inn", "vctrl", "ref", "clk625", "vdd"}
    known |= {f"order{k}" for k in range(8)} | {"lead", "win_early", "win_late"}
    nodes = []
    for port in ports:
        if port == "vss":
            nodes.append("0")
        elif port in known:
            nodes.append(port)
        else:
            raise WaveError(f"lulvane port {port} has no net in the line bench")
    lines += ["xdut " + " ".join(nodes) + " lulvane", ""]
    lines += [f"cload{name} {name} 0 {{{OUTPUT_LOAD}*cap_scale}}" for name in outputs]
    lines.append("cwireclk625 clk625 0 {0.15f*wire_scale}")
    lines.append("")

    # An unloaded sampler output is a floating node of a few tenths of a femtofarad that the clock
    # kicks past the rails, and at ff ngspice then aborts on a time step too small.
    lines.append("* detector outputs into the logic's inputs")
    for net in DETECTOR_OUTPUTS:
        lines.append(f"xlogic{net} 0 vdd {net} {net}logic {LOGIC_INPUT}")
        lines.append(f"cwire{net}logic {net}logic 0 {{0.15f*wire_scale}}")
    lines.append("")

    # every tap at the level it holds while ref is high
    high = " ".join(f"v(xdut.ph{k})={vdd}" for k in range(1, 5))
    low = " ".join(f"v(xdut.ph{k})=0" for k in (5, 6, 7, 0))
    lines.append(f".nodeset v(ref)={vdd} {high} {low}")

    # the samplers' outputs have no dc level of their own, and with the logic's inputs on them the
    # operating point at ff fails unless they are guessed low
    lines.append(".nodeset " + " ".join(f"v({net})=0" for net in DETECTOR_OUTPUTS))

    # The receiver and the line find no operating point together unless the receiver's outputs are held.
    # They are held high and the input falls first, so a receiver that settles low only makes that fall early.
    lines.append(".ic v(xdut.xcore.ck)={vdd} v(xdut.xcore.ckb)=0")

    # the samplers' clocked nodes float at dc, so every node gets 1 Gohm to ground (under 1 nA)
    lines.append(".options method=trap rshunt=1e9")

    # an operating point at ff failed with the default iteration limit
    lines += [".options itl4=100", ""]
    return lines


def stop_time(frequency_ghz):
    return INPUT_START + CYCLES[frequency_ghz] / (frequency_ghz * 1e9)


def settle_time(frequency_ghz):
    return INPUT_START + SETTLE_CYCLES[frequency_ghz] / (frequency_ghz * 1e9)


def transient(frequency_ghz, max_step):
    return f"tran {max_step} {stop_time(frequency_ghz) * 1e12:.3f}p 0 {max_step}"


def point_deck(header, netlist, vdd, band, vctrl, frequency_ghz, max_step=MAX_STEP, out="point.txt"):
    """One transient of the line at one band, vctrl and frequency (5 or 3 GHz), written to out."""
    if frequency_ghz not in CYCLES:
        raise WaveError(f"the line bench runs at {FAST_GHZ:g} and {SLOW_GHZ:g} GHz, not {frequency_ghz}")
    lines = ["* line bench point", f".include {header}", f".include {netlist}"]
    lines += circuit(vdd, band, vctrl, frequency_ghz, CYCLES[frequency_ghz])
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(SAVED), transient(frequency_ghz, max_step),
              f"wrdata {out} " + " ".join(SAVED), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_deck(header, netlist, vdd, max_step=MAX_STEP, frequencies=FREQUENCIES_GHZ, points=None,
               bands=range(BANDS)):
    """Every vctrl point of the given bands at each frequency in one ngspice session."""
    lines = ["* line bench: every band across the window", f".include {header}", f".include {netlist}"]
    lines += circuit(vdd, 0, vdd / 2, frequencies[0], max(CYCLES.values()))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(SAVED)]
    for frequency in frequencies:
        lines += [f"alterparam period={1e3 / frequency:.4f}p", "reset"]
        for band in bands:
            for bit in range(3):
                lines.append(f"alter vband{bit} dc={vdd if band >> bit & 1 else 0}")
            for index, vctrl in enumerate(window(vdd, frequency, points)):
                lines += [f"alter vctrl dc={vctrl:.5f}", transient(frequency, max_step),
                          f"wrdata {point_name(frequency, band, index)} " + " ".join(SAVED),
                          "destroy all"]
    lines += ["rusage totcputime", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mean_over(time, value, start):
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise WaveError("too few samples to average")
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def point_row(path, frequency, band, vctrl, vdd):
    settle = settle_time(frequency)
    columns = read_wrdata(path)
    names = [name.lower() for name in SAVED]
    time, ref, tap, *currents = need(columns, "time", *names)
    delay = line_delay(time, ref, tap, vdd, settle=settle)
    supply = sum(-mean_over(time, current, settle) for current in currents[:3])
    return {
        "frequency_ghz": frequency,
        "band": band,
        "vctrl_v": round(float(vctrl), 5),
        "delay_ps": math.nan if delay is None else delay * 1e12,
        "ibias_ua": supply * 1e6,
        "icp_ref_ua": mean_over(time, currents[3], settle) * 1e6,
    }


def collect(folders, vdd, frequencies=FREQUENCIES_GHZ, points=None):
    """Rows of every point, each band read from its own folder in folders (band to folder)."""
    rows = []
    for frequency in frequencies:
        for band in range(BANDS):
            for index, vctrl in enumerate(window(vdd, frequency, points)):
                path = folders[band] / point_name(frequency, band, index)
                rows.append(point_row(path, frequency, band, vctrl, vdd))
    return rows


def spice_init(folder):
    for parent in folder.parents:
        candidate = parent / "spice" / ".spiceinit"
        if candidate.is_file():
            shutil.copy(candidate, folder / ".spiceinit")
            return
    raise SystemExit("line: no .spiceinit from signoff above the run folder")


def failed(returncode, log):
    # ngspice can abort a transient and still exit 0
    text = log.lower()
    return returncode != 0 or any(sign in text for sign in ("timestep too small", "aborted", "op failed"))


def incomplete(path, frequency_ghz):
    """True when a point's waveform is missing or stops short of its run, as after an aborted transient."""
    try:
        columns = read_wrdata(path)
    except WaveError:
        return True
    return columns["time"][-1] < stop_time(frequency_ghz) - 1e-12


def finish(folder, header, netlist, vdd, frequencies=FREQUENCIES_GHZ, points=None, bands=range(BANDS)):
    """Reruns every aborted point of the given bands alone at RETRY_STEP, and returns the names of the points rerun."""
    rerun = []
    for frequency in frequencies:
        for band in bands:
            for index, vctrl in enumerate(window(vdd, frequency, points)):
                name = point_name(frequency, band, index)
                if not incomplete(folder / name, frequency):
                    continue
                (folder / name).unlink(missing_ok=True)
                deck = f"retry_{Path(name).stem}.sp"
                (folder / deck).write_text(point_deck(header, netlist, vdd, band, vctrl, frequency, RETRY_STEP, name))
                with open(folder / f"{deck}.log", "w") as log:
                    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
                text = (folder / f"{deck}.log").read_text(errors="replace")
                if failed(result.returncode, text) or incomplete(folder / name, frequency):
                    raise SystemExit(f"line: {deck} failed at a {RETRY_STEP} ceiling, see {folder / deck}.log")
                rerun.append(name)
    return rerun


def band_parts(count=PARTS):
    """The bands in count runs of consecutive bands, in order."""
    size = -(-BANDS // count)
    return [tuple(range(first, min(first + size, BANDS))) for first in range(0, BANDS, size)]


def part_folder(folder, number):
    return folder / f"part{number}"


def part_folders(folder, count=PARTS):
    """Folder of each band's part of the sweep, by band."""
    return {band: part_folder(folder, number) for number, bands in enumerate(band_parts(count)) for band in bands}


def sweep_part(folder, header, netlist, vdd, bands, frequencies=FREQUENCIES_GHZ, points=None):
    """Runs one part of the sweep in folder, reruns its aborted points and returns their names."""
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    (folder / "line.sp").write_text(sweep_deck(header, netlist, vdd, frequencies=frequencies, points=points,
                                               bands=bands))
    with open(folder / "line.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "line.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"line: ngspice failed, see {folder / 'line.log'}")

    # a point whose transient aborted in the sweep is run again alone with a finer ceiling
    return finish(folder, header, netlist, vdd, frequencies, points, bands)


def sweep_jobs(folder, header, netlist, vdd, frequencies=FREQUENCIES_GHZ, points=None, parts=PARTS):
    """The parts of the sweep as jobs for run_together, by name."""
    return {f"line{number}": (sweep_part, part_folder(folder, number), header, netlist, vdd, bands, frequencies,
                              points)
            for number, bands in enumerate(band_parts(parts))}


def run_together(jobs, workers=WORKERS):
    """Runs jobs (name to a function and its arguments) on workers threads, and returns their results by name.

    A failed job cancels the jobs not yet started, and its error is raised once the running ones end.
    """
    with ThreadPoolExecutor(workers) as pool:
        futures = {name: pool.submit(function, *arguments) for name, (function, *arguments) in jobs.items()}
        done, pending = wait(futures.values(), return_when=FIRST_EXCEPTION)
        for future in pending:
            future.cancel()
        for future in futures.values():
            if future in done and future.exception() is not None:
                raise future.exception()
        return {name: future.result() for name, future in futures.items()}


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    reruns = run_together(sweep_jobs(folder, header, netlist, vdd))
    rows = collect(part_folders(folder), vdd)
    write_table(folder / TABLE, rows)
    print(f"rerun_points = {sum(len(names) for names in reruns.values())}")
    for name, value in figures(rows, vdd).items():
        print(f"{name} = {FORMATS[name].format(value)}")
    print(f"cpu_min = {cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
