#!/usr/bin/env python3
"""Interpolator linearity over 64 codes, stepped up and down through every segment boundary."""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.waves import WaveError, crossings, need, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

PERIOD = 200e-12
CODES = 64
LSB = PERIOD / CODES
HOLD = 2
SETTLE = 16
CONTROL_EDGE = 15e-12
CONTROL_PHASE = 60e-12
TAP_START = 112.5e-12
CALIBRATION_PERIODS = 6
BANDS = (1, 0, 2, 3)


def code_controls(code):
    """sel_even, sel_odd and the number of units steered to the odd phase."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} out of range")
    segment, step = code >> 3, code & 7
    if segment % 2 == 0:
        return segment // 2, segment // 2, step
    odd = segment // 2
    return (odd + 1) % 4, odd, 8 - step


def code_sequence():
    """Every code upwards, round the wrap, then every code downwards back to 0."""
    up = list(range(CODES)) + [0]
    down = [(-k) % CODES for k in range(1, CODES + 1)]
    return up + down


def control_events(sequence):
    """(time, sel_even, sel_odd, n) after each change, and the window of every code.

    A select moves only while its side carries no weight, half a period after the weight when
    stepping up and half a period before it when stepping down, both inside the new code's window.
    """
    start = SETTLE * PERIOD
    sel_even, sel_odd, units = code_controls(sequence[0])
    events = [(0.0, sel_even, sel_odd, units)]
    windows = [(0.0, start + CONTROL_PHASE, sequence[0])]
    for index, code in enumerate(sequence[1:]):
        change = start + index * HOLD * PERIOD + CONTROL_PHASE
        new_even, new_odd, new_units = code_controls(code)
        upward = (code - sequence[index]) % CODES == 1
        if (new_even, new_odd) != (sel_even, sel_odd):
            if upward:
                events.append((change, sel_even, sel_odd, new_units))
            else:
                events.append((change, new_even, new_odd, units))
            events.append((change + PERIOD / 2, new_even, new_odd, new_units))
        else:
            events.append((change, new_even, new_odd, new_units))
        sel_even, sel_odd, units = new_even, new_odd, new_units
        windows.append((change, change + HOLD * PERIOD, code))
    return events, windows


def pwl(events, value):
    points = []
    level = value(events[0])
    points.append((0.0, level))
    for event in events[1:]:
        new = value(event)
        if new != level:
            points.append((event[0], level))
            points.append((event[0] + CONTROL_EDGE, new))
            level = new
    return " ".join(f"{time * 1e12:.3f}p {'{vdd}' if level else '0'}" for time, level in points)


def inverter_taps():
    lines = ["* taps with real edges through a source impedance"]
    for k in range(8):
        rise = (TAP_START + k * PERIOD / 8) % PERIOD
        if rise > PERIOD / 2:
            source = f"pulse(0 {{vdd}} {(rise - PERIOD / 2) * 1e12:.3f}p 15p 15p 85p 200p)"
        else:
            source = f"pulse({{vdd}} 0 {rise * 1e12:.3f}p 15p 15p 85p 200p)"
        lines.append(f"vtap{k} src{k} 0 {source}")
        lines.append(f"rtap{k} src{k} drv{k} {{300*res_scale}}")
        lines.append(f"Ntapn{k} ph{k} drv{k} 0 0 nmos_lvt l=21n nfin=3")
        lines.append(f"Ntapp{k} ph{k} drv{k} vdd vdd pmos_lvt l=21n nfin=4")
        lines.append(f"croute{k} ph{k} 0 {{4f*cap_scale}}")
    return lines


def line_taps(vctrl, band):
    lines = ["* locked line: clock pair through 100 ohm into 8+8 fin inverters",
             f".include {ROOT / 'circuits' / 'dline.spice'}",
             f"vdrivep drivep 0 pulse({{vdd}} 0 {TAP_START * 1e12:.3f}p 15p 15p 85p 200p)",
             f"vdriven driven 0 pulse(0 {{vdd}} {TAP_START * 1e12:.3f}p 15p 15p 85p 200p)",
             "rdrivep drivep gatep {100*res_scale}",
             "rdriven driven gaten {100*res_scale}",
             "Ndrivepn ckinp gatep 0 0 nmos_rvt l=21n nfin=8",
             "Ndrivepp ckinp gatep vdd vdd pmos_rvt l=21n nfin=8",
             "Ndrivenn ckinn gaten 0 0 nmos_rvt l=21n nfin=8",
             "Ndrivenp ckinn gaten vdd vdd pmos_rvt l=21n nfin=8",
             "croutep ckp 0 {1f*cap_scale}",
             "crouten ckn 0 {1f*cap_scale}",
             f"vctrl vctrl 0 {vctrl:.5f}"]
    lines += [f"vband{bit} bandsource{bit} 0 {{{'vdd' if band >> bit & 1 else 0}}}" for bit in range(3)]
    lines += [f"rband{bit} bandsource{bit} band{bit} {{100*res_scale}}" for bit in range(3)]
    lines += ["xbias vctrl vbn vbp vbcp vdd 0 rbias",
              "* conditioning stage, as in the product: the line sees starved edges from the first stage on",
              "xpre ckinp ckinn ckp ckn vbn vbp vdd 0 dstage",
              "xloadprep ckp band0 band1 band2 0 bandload",
              "xloadpren ckn band0 band1 band2 0 bandload",
              "xline ckp ckn vbn vbp band0 band1 band2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 dline",
              "* phase outputs, and the samplers and detector buffer as gate load"]
    for k in range(8):
        lines.append(f"xtapbuf{k} ph{k} tapout{k} vdd 0 obuf")
        lines.append(f"ctapout{k} tapout{k} 0 {{10f*cap_scale}}")
        lines.append(f"ctapgates{k} ph{k} 0 {{1f*cap_scale}}")
    return lines


def deck(header, netlist, stop, events, taps, control):
    lines = ["interpolator over 64 codes", f".include {header}", f".include {netlist}", ""]
    lines += ["vdd vdd 0 {vdd}", "vddpi vddpi 0 {vdd}", ""]
    lines += taps
    lines.append("")

    lines.append("* code controls")
    controls = {"sel_even0": lambda e: e[1] & 1, "sel_even1": lambda e: e[1] >> 1,
                "sel_odd0": lambda e: e[2] & 1, "sel_odd1": lambda e: e[2] >> 1}
    for k in range(8):
        controls[f"w{k}"] = lambda e, k=k: int(k < e[3])
    for name, value in controls.items():
        lines.append(f"v{name} {name} 0 pwl({pwl(events, value)})")
    lines.append("")

    tap_names = " ".join(f"ph{k}" for k in range(8))
    weights = " ".join(f"w{k}" for k in range(8))
    lines.append(f"xdut {tap_names} sel_even0 sel_even1 sel_odd0 sel_odd1 {weights} out outb vddpi 0 pi")
    lines.append("xbuf out sclk vdd 0 obuf")
    lines.append("xbufb outb sclkb vdd 0 obuf")
    lines.append("cload sclk 0 {10f*cap_scale}")
    lines.append("cloadb sclkb 0 {10f*cap_scale}")
    lines.append("")
    lines += control
    lines.append(".end")
    return "\n".join(lines) + "\n"


def sweep_control(stop, probes=""):
    return [f".tran 1p {stop * 1e12:.0f}p 0 1p", ".control", "run", "set wr_singlescale", "set wr_vecnames",
            f"wrdata waves.dat v(ph0) v(out) v(outb) v(xdut.sump) i(vddpi) {probes}", ".endc"]


def calibration_control(vctrls):
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, vctrl in enumerate(vctrls):
        lines += [f"alter vctrl dc={vctrl:.5f}", f"tran 2p {CALIBRATION_PERIODS * PERIOD * 1e12:.0f}p 0 2p",
                  f"wrdata calibration{index}.dat v(ckp) v(ph4)", "destroy all"]
    return lines + [".endc"]


def line_delay(time, ckp, ph4, level):
    """Delay from the last rising edge of ckp to the matching rising edge of ph4, paired by count."""
    starts = crossings(time, ckp, level)
    ends = crossings(time, ph4, level)
    count = min(len(starts), len(ends))
    if count < 2:
        raise WaveError("the line does not run")
    return ends[count - 1] - starts[count - 1]


def lock_point(vctrls, delays, target=PERIOD / 2):
    """vctrl at which the line's delay crosses the target, by linear interpolation."""
    for low, high, slow, fast in zip(vctrls, vctrls[1:], delays, delays[1:]):
        if slow >= target >= fast:
            return low + (high - low) * (slow - target) / (slow - fast)
    return None


def edge_delays(time, ph0, out, level, period=PERIOD):
    """Each rising edge of out and its delay after the last rising edge of ph0."""
    reference = crossings(time, ph0, level)
    edges = crossings(time, out, level)
    if len(reference) < 2 or len(edges) < 2:
        raise WaveError("too few edges on ph0 or out")
    edges = edges[edges > reference[0]]
    index = np.searchsorted(reference, edges, side="right") - 1
    return edges, (edges - reference[index]) % period


def settled(edges, delays, windows):
    """The delay of the last out edge inside each code window."""
    result = []
    for start, stop, code in windows:
        inside = np.nonzero((edges >= start) & (edges < stop))[0]
        if len(inside) == 0:
            raise WaveError(f"no out edge while code {code} was held")
        result.append((code, delays[inside[-1]]))
    return result


def unwrap(delays, period=PERIOD):
    delays = np.asarray(delays, dtype=float)
    steps = (np.diff(delays) + period / 2) % period - period / 2
    return np.concatenate([[delays[0]], delays[0] + np.cumsum(steps)])


def linearity(delays, period=PERIOD):
    """INL and DNL in LSB of the delays of codes 0..N-1 against ideal period/N steps."""
    delays = unwrap(delays, period)
    count = len(delays)
    if count < 2:
        raise WaveError("fewer than two codes")
    lsb = period / count
    error = delays - delays[0] - lsb * np.arange(count)
    error -= error.mean()
    steps = np.diff(np.concatenate([delays, [delays[0] + period]]))
    inl = np.max(np.abs(error)) / lsb
    dnl = np.max(np.abs(steps / lsb - 1))
    return inl, dnl, error / lsb


def largest_step(edges, delays, period=PERIOD, lsb=LSB):
    """Largest change of delay between successive out edges, in LSB.

    A missing or extra edge in any period is a glitch and counts as half a period.
    """
    gaps = np.diff(edges)
    if np.any(np.abs(gaps - period) > period / 4):
        return period / 2 / lsb
    steps = (np.diff(delays) + period / 2) % period - period / 2
    return np.max(np.abs(steps)) / lsb


def summing_edge(time, value, start, stop):
    """10 to 90 % rise time of the first whole rising edge of a node within a window."""
    inside = (time >= start) & (time < stop)
    low, high = np.min(value[inside]), np.max(value[inside])
    if high - low < 1e-3:
        raise WaveError("summing node does not swing")
    t10 = crossings(time[inside], value[inside], low + 0.1 * (high - low))
    t90 = crossings(time[inside], value[inside], low + 0.9 * (high - low))
    for begin in t10:
        later = t90[t90 > begin]
        if len(later):
            return later[0] - begin
    raise WaveError("no whole summing node edge")


def measure(path, windows, vdd):
    columns = read_wrdata(path)
    time, ph0, out, summing, current = need(columns, "time", "v(ph0)", "v(out)", "v(xdut.sump)", "i(vddpi)")
    edges, delays = edge_delays(time, ph0, out, vdd / 2)
    held = settled(edges, delays, windows)
    sweeps = (held[1:CODES + 1], held[CODES + 1:2 * CODES + 1])
    worst = {"inl": 0.0, "dnl": 0.0}
    for sweep in sweeps:
        by_code = dict(sweep)
        if sorted(by_code) != list(range(CODES)) or len(sweep) != CODES:
            raise WaveError("a sweep does not hold every code once")
        delays_by_code = [by_code[code] for code in range(CODES)]
        inl, dnl, _ = linearity(delays_by_code)
        worst["inl"] = max(worst["inl"], inl)
        worst["dnl"] = max(worst["dnl"], dnl)
    upward = unwrap([dict(sweeps[0])[code] for code in range(CODES)])
    skews = [abs(upward[8 * p] - upward[8 * (p - 1)] - PERIOD / 8) for p in range(1, 8)]
    measured = edges > windows[1][0] - PERIOD
    step = largest_step(edges[measured], delays[measured])
    settle_start = windows[0][1] - 2 * PERIOD
    edge = summing_edge(time, summing, settle_start, settle_start + 2 * PERIOD)
    steady = time >= windows[1][0]
    power = -np.trapezoid(current[steady], time[steady]) / (time[steady][-1] - time[steady][0]) * vdd
    return {"inl_lsb": worst["inl"], "dnl_lsb": worst["dnl"], "max_step_lsb": step, "mux_skew_ps": max(skews) * 1e12,
            "sum_edge_ps": edge * 1e12, "pi_power_mw": power * 1e3}


def run_ngspice(folder, name, text):
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / name).with_suffix(".log").write_text(log)
    failed = [line for line in log.splitlines() if line.lstrip().lower().startswith(("error", "fatal"))
              or "aborted" in line or "too small" in line]
    if result.returncode != 0 or failed:
        raise SystemExit(f"interp: ngspice failed on {name}: " + (failed[0] if failed else ""))


def find_lock(folder, header, netlist, vdd):
    vctrls = list(np.linspace(0.2, vdd - 0.2, 7))
    idle = [(0.0, 0, 0, 0)]
    for band in BANDS:
        taps = line_taps(vctrls[0], band)
        stop = CALIBRATION_PERIODS * PERIOD
        run_ngspice(folder, f"calibration{band}.sp", deck(header, netlist, stop, idle, taps, calibration_control(vctrls)))
        delays = []
        for index in range(len(vctrls)):
            columns = read_wrdata(folder / f"calibration{index}.dat")
            time, ckp, ph4 = need(columns, "time", "v(ckp)", "v(ph4)")
            delays.append(line_delay(time, ckp, ph4, vdd / 2))
        vctrl = lock_point(vctrls, delays)
        if vctrl is not None:
            return band, vctrl
    raise SystemExit("interp: no band of the line reaches half a period inside the window")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--taps", choices=["line", "inverters"], default="line")
    args = parser.parse_args()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise SystemExit(f"interp: environment not set ({error})")

    figures = {}
    if args.taps == "line":
        band, vctrl = find_lock(folder, header, netlist, vdd)
        taps = line_taps(vctrl, band)
        figures.update({"line_band": band, "vctrl_v": vctrl})
    else:
        taps = inverter_taps()

    events, windows = control_events(code_sequence())
    stop = windows[-1][1]
    (folder / "waves.dat").unlink(missing_ok=True)
    probes = "v(ckp) v(ph4)" if args.taps == "line" else ""
    run_ngspice(folder, "interp.sp", deck(header, netlist, stop, events, taps, sweep_control(stop, probes)))
    figures.update(measure(folder / "waves.dat", windows, vdd))
    if args.taps == "line":
        columns = read_wrdata(folder / "waves.dat")
        time, ckp, ph4 = need(columns, "time", "v(ckp)", "v(ph4)")
        figures["line_delay_ps"] = line_delay(time, ckp, ph4, vdd / 2) * 1e12
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SystemExit(f"interp: {name} is not finite")
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
