#!/usr/bin/env python3
"""Model bench: block simulations at the corner, the fit of the phase-domain model, and 64 cold starts
of the RTL around it."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import line, pfdcp, rx  # noqa: E402
from benches.waves import WaveError, crossings, need, read_wrdata  # noqa: E402
from model import cosim  # noqa: E402
from model.fit import corner_params, line_table, loop_gain, pump_table, table_lock_point  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 200e-12
TAPS = 8
FREQUENCY_GHZ = 5.0
OFFSETS_PS = [-90, -40, -10, 0, 10, 40, 90]
CAPACITANCE_HZ = 1e9
FORCE_FIT = (0.8, 0.05)
EDGE = 15e-12
WINDOW_FROM = 0.6e-9
WINDOW_STOP = 1.4e-9
PARAMS_FILE = "model_params.json"
STARTS_FILE = "starts.json"
STARTS = 64
GENERATOR = "benches/model.py, from its own block simulations at the corner"

# single bands, so that the line parts fill three workers while the rx and dcc runs hold the fourth
LINE_PARTS = 8

FIGURES = {
    "bandwidth_mhz": "{:.2f}",
    "loop_gain_a": "{:.4f}",
    "kdl_ns_per_v": "{:.4f}",
    "icp_ua": "{:.2f}",
    "cf_ff": "{:.2f}",
    "lock_band": "{:d}",
    "lock_vctrl_v": "{:.4f}",
    "force_top_v": "{:.4f}",
    "force_mid_v": "{:.4f}",
    "force_tau_ns": "{:.3f}",
    "delta_ps": "{:.2f}",
    "dcc_tau_ns": "{:.1f}",
    "correct_starts": "{:d}",
    "lock_time_us": "{:.3f}",
}


class BenchError(Exception):
    pass


# netlist ports

def ports(netlist, cell):
    """Port names of a subcircuit in the netlist, so decks connect by name and follow port changes."""
    text = Path(netlist).read_text()
    found = re.search(rf"(?mi)^\.subckt\s+{cell}\s+((?:.*\n\+.*)*.*)$", text)
    if not found:
        raise BenchError(f"no subcircuit {cell} in {netlist}")
    return found[1].replace("\n+", " ").split()


def instance(name, cell, netlist, nets):
    names = ports(netlist, cell)
    missing = [port for port in names if port not in nets]
    if missing:
        raise BenchError(f"no net for port {', '.join(missing)} of {cell}")
    return f"{name} " + " ".join(nets[port] for port in names) + f" {cell}"


# runs

def run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    lowered = log.read_text(errors="replace").lower()

    # ngspice can abort a run and still exit 0
    bad = [sign for sign in ("timestep too small", "aborted", "simulation interrupted", "no such vector",
                             "cannot compute") if sign in lowered]
    bad += [entry for entry in lowered.splitlines() if entry.startswith("error")]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {name}: {bad[0] if bad else done.returncode}, see {log}")
    return log.read_text(errors="replace")


def own_folder(folder, name):
    """A subfolder for one job, so that jobs run at once never share a deck, log or wave file."""
    path = folder / name
    path.mkdir(exist_ok=True)
    line.spice_init(path)
    return path


def pump_charge(folder, header, netlist, vdd, level):
    name = f"pump{round(level * 1000)}"
    deck, ref_times, offsets = pfdcp.sweep_deck(header, netlist, vdd, level, OFFSETS_PS, f"{name}.dat")
    columns = pfdcp.finished(pfdcp.simulate(folder, name, deck, f"{name}.dat"), ref_times[-1] + 2 * PERIOD)
    return pfdcp.measure_sweep(columns, ref_times, offsets, OFFSETS_PS, vdd)[3]


def capacitance_deck(header, netlist, vdd, level):
    """vctrl as the product has it (filter, idle pump, bias input, route) driven by a small AC source."""
    nets = {"up": "0", "upb": "vdd", "dn": "0", "dnb": "vdd", "vbcp": "vbcp", "force_top": "0",
            "force_mid": "0", "vctrl": "vctrl", "vdd": "vdd", "vss": "0", "vbn": "vbn", "vbp": "vbp"}
    lines = ["* model bench: capacitance on vctrl", f".include {header}", f".include {netlist}",
             "vsupply vdd 0 {vdd}",
             f"vctrl vctrl 0 dc {level:.5f} ac 1",
             instance("xbias", "rbias", netlist, nets),
             instance("xcp", "cp", netlist, nets),
             instance("xfilter", "cfilt", netlist, nets),
             "croutevctrl vctrl 0 {1f*wire_scale}",
             ".control",
             f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
             "let admittance = -i(vctrl)",
             "print imag(admittance) real(admittance)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_capacitance(text):
    found = re.search(r"(?mi)^imag\(admittance\)\s*=\s*(\S+)\s*$", text)
    if not found:
        raise BenchError("no admittance printed by the capacitance run")
    try:
        susceptance = float(found[1])
    except ValueError:
        raise BenchError(f"unparsed admittance {found[1]!r}") from None
    capacitance = susceptance / (2 * math.pi * CAPACITANCE_HZ)
    if not capacitance > 0:
        raise BenchError(f"vctrl shows a capacitance of {capacitance:.3e} F")
    return capacitance


def force_time_constant(time, vctrl, start, final, high=FORCE_FIT[0], low=FORCE_FIT[1]):
    """Time constant of vctrl's approach to final after start, fitted where the distance left lies
    between low and high shares of the starting distance."""
    time, vctrl = np.asarray(time, dtype=float), np.asarray(vctrl, dtype=float)
    after = time >= start
    if np.count_nonzero(after) < 3:
        raise WaveError("no samples after the force rose")
    left = np.abs(final - vctrl[after])
    first = left[0]
    if first <= 0:
        raise WaveError("vctrl starts at its forced level")
    usable = (left <= high * first) & (left >= low * first)
    if np.count_nonzero(usable) < 3:
        raise WaveError("too few samples on the force's approach")
    slope = np.polyfit(time[after][usable], np.log(left[usable]), 1)[0]
    if not slope < 0:
        raise WaveError("vctrl does not approach its forced level")
    return -1 / slope


def force_level(folder, header, netlist, vdd, port):
    """Level that a force holds vctrl at, and the time constant of its approach from 0 V."""
    deck = pfdcp.force_deck(header, netlist, vdd, port=port)
    columns = pfdcp.finished(pfdcp.simulate(folder, port, deck, "force.dat"), pfdcp.FORCE_STOP)
    time, force, vctrl = need(columns, "time", f"v({port})", "v(vctrl)")
    rises = crossings(time, force, vdd / 2)
    if len(rises) != 1:
        raise BenchError(f"{port} must rise exactly once")
    final = float(vctrl[-1])
    return final, force_time_constant(time, vctrl, rises[0], final)


def clock(name, rise, vdd):
    """A clock rising at rise (modulo T) from a source with CMOS edges through 100 ohm and an inverter."""
    start = (rise - EDGE / 2) % PERIOD
    return [f"v{name} s{name} 0 pulse({vdd} 0 {start * 1e12:.3f}p {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p "
            f"{(PERIOD / 2 - EDGE) * 1e12:.3f}p {PERIOD * 1e12:.0f}p)",
            f"r{name} s{name} a{name} {{100*res_scale}}",
            f"n{name}p {name} a{name} vdd vdd pmos_lvt l=21n nfin=8",
            f"n{name}n {name} a{name} 0 0 nmos_lvt l=21n nfin=8"]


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


def window_deck(header, netlist, vdd, vctrl, band):
    """The detector cell on taps of a line at T/2, ph0 driving fb, its window delays biased and
    loaded as the line is at vctrl in band."""
    nets = {"ref": "ref", "fb": "ph0", "clk625": "clk625", "vdd": "vdd", "vss": "0", "vbn": "vbn", "vbp": "vbp",
            "vbcp": "vbcp", "vctrl": "vctrl", "lead": "lead", "win_early": "win_early", "win_late": "win_late"}
    nets.update({f"ph{k}": f"ph{k}" for k in range(TAPS)})
    nets.update({f"order{k}": f"order{k}" for k in range(TAPS)})
    nets.update({f"band{bit}": f"band{bit}" for bit in range(3)})
    detect = ROOT / "circuits" / "detect.spice"
    lines = ["* model bench: lock-window delay", f".include {header}", f".include {netlist}", f".include {detect}",
             "vsupply vdd 0 {vdd}", f"vctrl vctrl 0 {vctrl:.5f}", instance("xbias", "rbias", netlist, nets),
             "croutevbn vbn 0 {1f*wire_scale}", "croutevbp vbp 0 {1f*wire_scale}"]
    for bit in range(3):
        lines += [f"vband{bit} bandsource{bit} 0 {vdd if band >> bit & 1 else 0}",
                  f"rband{bit} bandsource{bit} band{bit} {{100*res_scale}}"]
    lines += clock("ref", 0.0, vdd)
    for k in range(TAPS):
        lines += clock(f"ph{k}", tap_rise(k, PERIOD / 2), vdd) + [f"croute{k} ph{k} 0 {{2f*wire_scale}}"]
    lines += [f"vclk625 clk625 0 pulse(0 {vdd} 1n {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p 785p 1600p)"]
    lines += [instance("xdet", "detect", detect, nets)]
    lines += [f"cout{k} order{k} 0 1f" for k in range(TAPS)]
    lines += ["coutlead lead 0 1f", "coutearly win_early 0 1f", "coutlate win_late 0 1f",
              ".options method=trap", f".tran 1p {WINDOW_STOP * 1e12:.0f}p 0 2p uic",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata window.dat v(ref) v(ph0) v(xdet.refdelayed) v(xdet.fbdelayed)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rising_delay(time, source, output, vdd, start):
    """Mean delay from each rising edge of source after start to the next rising edge of output."""
    begin = crossings(time, source, vdd / 2)
    begin = begin[begin >= start]
    end = crossings(time, output, vdd / 2)
    index = np.searchsorted(end, begin)
    keep = index < len(end)
    if np.count_nonzero(keep) < 2:
        raise WaveError("under two edges pass the window delay")
    found = end[index[keep]] - begin[keep]
    if np.any(found > PERIOD / 2):
        raise WaveError("the window delay lags by more than half a period")
    return float(np.mean(found))


def window_delta(folder, header, netlist, vdd, vctrl, band):
    """Delta: the rising delay of ref and of fb through their window delay cells, whichever is shorter."""
    run(folder, "window", window_deck(header, netlist, vdd, vctrl, band))
    columns = read_wrdata(folder / "window.dat")
    time, ref, fb, ref_delayed, fb_delayed = need(columns, "time", "v(ref)", "v(ph0)", "v(xdet.refdelayed)",
                                                  "v(xdet.fbdelayed)")
    return min(rising_delay(time, ref, ref_delayed, vdd, WINDOW_FROM),
               rising_delay(time, fb, fb_delayed, vdd, WINDOW_FROM))


def dcc_time_constant(folder, header, netlist, vdd):
    tau = rx.measure(folder, header, netlist, vdd)["dcc_tau_ns"] * 1e-9
    if not (math.isfinite(tau) and tau > 0):
        raise BenchError(f"the dcc's time constant is {tau} s")
    return tau


def pump_levels(vdd):
    return (0.2, vdd / 2, vdd - 0.2)


def block_jobs(folder, header, netlist, vdd):
    """The block runs that need no lock point, by name, each in its own folder, longest first."""
    jobs = {"dcc": (dcc_time_constant, own_folder(folder, "rx"), header, netlist, vdd)}

    # the 5 GHz half of the line bench's sweep, the product loading every tap
    jobs.update(line.sweep_jobs(folder, header, netlist, vdd, frequencies=(FREQUENCY_GHZ,), parts=LINE_PARTS))

    for level in pump_levels(vdd):
        name = f"pump{round(level * 1000)}"
        jobs[name] = (pump_charge, own_folder(folder, name), header, netlist, vdd, level)
    for port in ("force_top", "force_mid"):
        jobs[port] = (force_level, own_folder(folder, port), header, netlist, vdd, port)
    return jobs


def starts(folder, params_path):
    build = folder / "cosim"
    build.mkdir(exist_ok=True)
    out = folder / STARTS_FILE
    cosim.run("model.cold_starts", build, testcase="cold_starts",
              extra_env={"LULVANE_MODEL_PARAMS": str(params_path), "LULVANE_STARTS_OUT": str(out)})
    return read_starts(out)


def read_starts(path):
    try:
        results = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"no start results ({error})") from None
    if not isinstance(results, list) or len(results) != STARTS:
        raise BenchError(f"the cold starts must give {STARTS} results")
    try:
        correct = sum(1 for result in results if int(result["locked"]) and int(result["order_ok"]))
        worst = max(float(result["lock_time_us"]) for result in results)
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"garbled start result ({error})") from None
    if not math.isfinite(worst):
        raise BenchError("a lock time is not finite")
    return correct, worst


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise SystemExit(f"model: environment from signoff missing or garbled ({error})")

    try:
        line.spice_init(folder)
        results = line.run_together(block_jobs(folder, header, netlist, vdd))
        rows = line.collect(line.part_folders(folder, LINE_PARTS), vdd, frequencies=(FREQUENCY_GHZ,))
        top, top_tau = results["force_top"]
        mid, _ = results["force_mid"]
        charges = {round(level, 5): results[f"pump{round(level * 1000)}"] for level in pump_levels(vdd)}
        dcc_tau = results["dcc"]

        # the window delay and C_f at the lock point, which the line and pump tables give first
        band, lock_vctrl, _, _ = table_lock_point(*line_table(rows), *pump_table(charges), PERIOD, mid, top)
        delta = window_delta(folder, header, netlist, vdd, lock_vctrl, band)
        cf = read_capacitance(run(folder, "capacitance", capacitance_deck(header, netlist, vdd, lock_vctrl)))

        params = corner_params(corner, vdd, PERIOD, rows, charges, cf, top, mid, top_tau, delta, dcc_tau,
                               GENERATOR)
        params.save(folder / PARAMS_FILE)
        fit = loop_gain(params)
        correct, worst = starts(folder, folder / PARAMS_FILE)
    except (BenchError, WaveError, ValueError, pfdcp.BenchError, cosim.CosimError) as error:
        raise SystemExit(f"model: {error}")

    figures = {
        "bandwidth_mhz": fit.bandwidth_hz / 1e6,
        "loop_gain_a": fit.a,
        "kdl_ns_per_v": fit.kdl_s_per_v * 1e9,
        "icp_ua": fit.icp_a * 1e6,
        "cf_ff": fit.cf_f * 1e15,
        "lock_band": fit.band,
        "lock_vctrl_v": fit.vctrl_v,
        "force_top_v": top,
        "force_mid_v": mid,
        "force_tau_ns": top_tau * 1e9,
        "delta_ps": delta * 1e12,
        "dcc_tau_ns": dcc_tau * 1e9,
        "correct_starts": correct,
        "lock_time_us": worst,
    }
    for name, form in FIGURES.items():
        print(f"{name} = {form.format(figures[name])}")
    print(f"cpu_min = {line.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
