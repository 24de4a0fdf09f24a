#!/usr/bin/env python3
"""Model bench: block simulations at the corner, the fit of the phase-domain model, and 64 cold starts
of the RTL around it."""

import json
import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import model_blocks as blocks  # noqa: E402
from benches.cpu import children_minutes  # noqa: E402
from benches.waves import WaveError, read_wrdata  # noqa: E402
from model import cosim  # noqa: E402
from model.curves import Curve, PumpCharge  # noqa: E402
from model.fit import loop_gain, pump_table, searched_band  # noqa: E402
from model.params import BANDS, CornerParams  # noqa: E402

PERIOD = 200e-12
MARGIN = 0.2
PUMP_KNOTS = [knot * 1e-12 for knot in (-20, -10, 0, 10, 20)]
PUMP_REACH = 5e-12
START_CYCLES = 2
BAND_CYCLES = 3
LEVEL_CYCLES = 4
BELOW_MID = 0.08
LOW_LEVELS = (0.05, 0.1, 0.15)
# over the corners the window edges lie at -13.5 to -17.5 ps of input duty on the early side and +18.5 to
# +25 ps on the late side, where ph0 moves about 1.4 and 0.75 ps a picosecond, so the steps there are 0.6 and
# 1.1 ps. The coarse steps between them serve the lead flop's edge and the pump's knots.
SWEEP_PS = (list(np.arange(-19.0, -12.1, 0.6)) + [-10.5, -8.5, -5.5, -2.5, 0.0, 3.0, 6.0, 9.0, 12.0]
            + list(np.arange(15.0, 27.2, 1.1)))
SWEEP_SETTLE = 1
LOCK_READS = 6e-12
PARAMS_FILE = "model_params.json"
STARTS_FILE = "starts.json"
STARTS = 64
GENERATOR = "benches/model.py, from its own block simulations at the corner"
LINE_SAVED = ["v(ref)", "v(xdut.ph4)", "v(xdut.ph0)", "v(xdut.xcore.refd)", "v(xdut.xcore.fbd)", "v(lead)",
              "v(xdut.xcore.xdetect.early)", "v(xdut.xcore.xdetect.late)"]
FLOPS = ["v(xdut.xcore.xdetect.early)", "v(lead)", "v(xdut.xcore.xdetect.late)"]

FIGURES = {
    "bandwidth_mhz": "{:.2f}",
    "loop_gain_a": "{:.4f}",
    "kdl_ns_per_v": "{:.4f}",
    "icp_ua": "{:.2f}",
    "cf_ff": "{:.2f}",
    "band": "{:d}",
    "band_level_v": "{:.4f}",
    "band_error_ps": "{:.2f}",
    "window_band": "{:d}",
    "lock_vctrl_v": "{:.4f}",
    "force_top_v": "{:.4f}",
    "force_mid_v": "{:.4f}",
    "force_tau_ns": "{:.3f}",
    "window_early_ps": "{:.2f}",
    "window_late_ps": "{:.2f}",
    "window_early_tap_ps": "{:.2f}",
    "window_late_tap_ps": "{:.2f}",
    "lead_offset_ps": "{:.2f}",
    "detector_offset_ps": "{:.2f}",
    "pump_offset_ps": "{:.2f}",
    "dcc_balance_ps": "{:.2f}",
    "dcc_tau_ns": "{:.1f}",
    "dcc_trim_ff": "{:.0f}",
    "dcc_gain_na_per_ps": "{:.2f}",
    "dcc_duty_gain_ps_per_v": "{:.1f}",
    "ref_duty_gain_ps_per_v": "{:.1f}",
    "bias_pole_mhz": "{:.0f}",
    "correct_starts": "{:d}",
    "restarted_starts": "{:d}",
    "search_bands": "{:d}",
    "lock_time_us": "{:.3f}",
}


class BenchError(Exception):
    pass


def spice_init(folder):
    for parent in folder.parents:
        candidate = parent / "spice" / ".spiceinit"
        if candidate.is_file():
            shutil.copy(candidate, folder / ".spiceinit")
            return
    raise BenchError("no .spiceinit from signoff above the run folder")


def own_folder(folder, name):
    path = folder / name
    path.mkdir(exist_ok=True)
    shutil.copy(folder / ".spiceinit", path / ".spiceinit")
    return path


# operating points and the duty loop

def static_runs(folder, header, netlist, vdd, levels, mid):
    log = blocks.run(folder, "levels", blocks.levels_deck(header, netlist, vdd, min(levels), max(levels), mid))
    rows, capacitance = blocks.read_levels(folder, log, levels)
    corner = blocks.bias_corner(folder / "bias.dat")
    trim = blocks.read_trim_capacitance(blocks.run(folder, "trim", blocks.trim_deck(header, netlist, vdd)))
    return rows, capacitance, corner, trim


def dcc_run(folder, header, netlist, vdd, level, trim_capacitance):
    blocks.run_until_done(folder, "dcc", [(suffix, blocks.dcc_deck(header, netlist, vdd, PERIOD, level, max_step=step))
                                          for suffix, step in (("", "3p"), ("_2p", "2p"), ("_1p", "1p"))])
    return blocks.dcc_time_constant(trim_capacitance, read_wrdata(folder / "dcc.dat"), vdd, PERIOD)


def current_at(level_rows, level):
    """Mean of the pump's up and down currents at a level, between the levels of the operating points."""
    levels = sorted(level_rows)
    return float(np.interp(level, levels, [(level_rows[key]["up_a"] + level_rows[key]["down_a"]) / 2
                                           for key in levels]))


def ideal_charges(level_rows, level):
    """Charge row of a pump without offset at the operating points' current, to place the window run."""
    current = current_at(level_rows, level)
    return {knot: current * knot for knot in PUMP_KNOTS}


def lead_guess(columns, reads, spans, values, vdd):
    """The lead flop's zero between the errors of the bands that it read early and late at mid-window."""
    moments = [reads[span[-1]]["ref_s"] + 1.5 * PERIOD for span in spans]
    levels = blocks.flop_level(columns, "v(lead)", vdd, moments)
    early = [value["last_error_s"] for value, level in zip(values, levels) if level]
    late = [value["last_error_s"] for value, level in zip(values, levels) if not level]
    if not early or not late:
        raise BenchError("the lead flop reads every band alike at mid-window")
    return (max(early) + min(late)) / 2


# the loaded line

def schedule(segments, start_cycles=START_CYCLES):
    """Steps of vctrl and band and the cycles read for each (band, vctrl, cycles) segment.

    A step comes just after the ref rise that opens its segment, once the previous cycle's falling
    edge has left the line, so that no read of the previous segment sees it.
    """
    first = blocks.first_rise(PERIOD)
    vctrl_steps, band_steps, spans, cycle = [], [], [], 0
    for index, (band, level, cycles) in enumerate(segments):
        moment = 0.0 if index == 0 else first + (cycle + 0.45) * PERIOD
        vctrl_steps.append((moment, level))
        band_steps.append((moment, band))
        length = cycles + (start_cycles if index == 0 else 0)
        spans.append(range(cycle + length - cycles, cycle + length))
        cycle += length
    return vctrl_steps, band_steps, spans, cycle


def line_run(folder, header, netlist, vdd, segments, name, sweep=()):
    """Reads of each segment, then of each cycle of a duty sweep held at the last segment's setting.

    With a sweep the detector and pump run too. They are released during the settling cycle, which takes
    the sweep's first shift, so the retimer's first clock is an early fb edge and pairs it with its own ref.
    """
    vctrl_steps, band_steps, spans, cycles = schedule(segments)
    highs = [PERIOD / 2] * cycles
    release_at, saved = None, LINE_SAVED
    if len(sweep):
        if sweep[0] >= 0:
            raise BenchError("a duty sweep must start with ph0 early")
        highs += [PERIOD / 2 + sweep[0]] * SWEEP_SETTLE + [PERIOD / 2 + shift for shift in sweep] + [PERIOD / 2]
        release_at = blocks.first_rise(PERIOD) + (cycles + 0.45) * PERIOD
        saved = LINE_SAVED + ["i(vctrl)"]
    else:
        highs += [PERIOD / 2]
    # a 3 ps ceiling reads the line within 0.2 ps of a 2 ps one for about a fifth less CPU, but at ff the
    # receiver's input aborts at 3 ps; KLU saves a tenth more than Sparse but finds no operating point
    # for the line run at ss
    blocks.run_stepping_down(folder, name, lambda step, klu: blocks.line_deck(
        header, netlist, vdd, PERIOD, highs, vctrl_steps, band_steps, saved, f"{name}.dat", max_step=step, klu=klu,
        release_at=release_at))
    columns = read_wrdata(folder / f"{name}.dat")
    reads = blocks.cycle_reads(columns, vdd, PERIOD, len(highs) - 1, blocks.first_rise(PERIOD))
    return columns, reads, spans, cycles


def segment_values(reads, spans, ratio=None):
    """Settled figures of each segment. The first read of a segment is in flight at its step, and a
    segment with one read left after it is taken as settled, as a step of the band alone is."""
    if ratio is None:
        ratio = blocks.decay_ratio([[reads[n]["delay_s"] for n in span[1:]] for span in spans if len(span) > 3])
    found = []
    for span in spans:
        kept = span[1:]
        row = {}
        for key in ("delay_s", "error_s", "detector_error_s"):
            values = [reads[n][key] for n in kept]
            row[key] = blocks.settled(values, ratio) if len(values) > 1 else values[0]
        # ph0's pulse ends after the next step in a segment's last read
        high = reads[span[-2]] if len(span) > 2 else reads[span[-1]]
        row["high_difference_s"] = high["high4_s"] - high["high0_s"]
        row["last_error_s"] = reads[span[-1]]["error_s"]
        found.append(row)
    return found, ratio


def fitted_table(points, mid, grid):
    """D(band, vctrl) on grid from band 0's curve A, band 7's excess over it taken as k (A - d0), and each
    band's place between them at mid; measured points replace the fit where they lie on the grid."""
    zero = sorted((level, delay) for (band, level), delay in points.items() if band == 0)
    top_band = [(level, delay) for (band, level), delay in points.items() if band == BANDS - 1]
    if len(zero) < 3 or len(top_band) < 2:
        raise BenchError("too few line points in bands 0 and 7 for the fit")
    curve = Curve([level for level, _ in zero], [delay for _, delay in zero])
    base = np.array([curve(level) for level, _ in top_band])
    excess = np.array([delay for _, delay in top_band]) - base
    k, intercept = np.polyfit(base, excess, 1)
    at_mid = curve(mid)
    span_mid = k * at_mid + intercept
    table = np.zeros((BANDS, len(grid)))
    for band in range(BANDS):
        place = (points[(band, mid)] - at_mid) / span_mid
        for index, level in enumerate(grid):
            table[band, index] = curve(level) + place * (k * curve(level) + intercept)
    for (band, level), delay in points.items():
        matches = [index for index, value in enumerate(grid) if abs(value - level) < 1e-6]
        if matches:
            table[band, matches[0]] = delay
    return table


def below_window(table, grid, currents, low_levels, period):
    """The table continued below the window, where the stages' current falls away: each band's delay is
    taken as a + b / I through its two lowest points, with I the pump's current, which mirrors the bias.
    A band is marked as not swinging where its delay would pass two periods."""
    levels = sorted(currents)

    def current(level):
        return float(np.interp(level, levels, [currents[key] for key in levels]))

    first, second = grid[0], grid[1]
    rows = np.full((BANDS, len(low_levels)), np.nan)
    for band in range(BANDS):
        inverse = (1 / current(first), 1 / current(second))
        slope = (table[band, 0] - table[band, 1]) / (inverse[0] - inverse[1])
        offset = table[band, 0] - slope * inverse[0]
        previous = table[band, 0]
        for index in reversed(range(len(low_levels))):
            level_current = current(low_levels[index])
            if level_current <= 0 or slope <= 0:
                break
            delay = offset + slope / level_current
            if not previous < delay <= 2 * period:
                break
            rows[band, index] = previous = delay
    return list(low_levels) + list(grid), np.hstack([rows, table])


def lock_delay(reads, span=LOCK_READS):
    """D at the lock point: the median over the sweep's reads with ph0 within span of ref.

    The sweep moves ref's fall and not its rise, but D still falls by about 6 ps from lock to the late
    end (tt), so only the reads near lock are taken.
    """
    delays = [read["delay_s"] for read in reads if abs(read["error_s"]) <= span and math.isfinite(read["delay_s"])]
    if len(delays) < 2:
        raise BenchError(f"under two reads of the sweep lie within {span * 1e12:g} ps of lock")
    return float(np.median(delays))


def window_edges(columns, reads, first, vdd):
    """Where the early, lead and late flops change over the duty sweep: as errors at the taps, and as
    fbd's offset from the nearest refd rise."""
    sweep = reads[first:]
    moments = [read["ref_s"] + 1.5 * PERIOD for read in sweep]
    levels = [blocks.flop_level(columns, name, vdd, moments) for name in FLOPS]
    found = []
    for axis in ("error_s", "detector_error_s"):
        values = [read[axis] for read in sweep]
        (early, early_side), (lead, lead_side), (late, late_side) = [blocks.edge_between(values, level)
                                                                     for level in levels]
        if (early_side, lead_side, late_side) != (0, 0, 1) or not early < lead < late:
            raise BenchError(f"window flops out of order: early {early * 1e12:.1f} ps, lead {lead * 1e12:.1f} ps, "
                             f"late {late * 1e12:.1f} ps")
        found.append((early, lead, late))
    return found


def make_params(corner, vdd, grid, table, level_rows, capacitance, pump_level, charges, forces, early, late, lead,
                offset, balance, dcc_tau, bias_tau):
    """Parameters of the corner. The charge row, taken at pump_level, is scaled to each operating point by
    the pump's current there."""
    levels = sorted(level_rows)
    base = current_at(level_rows, pump_level)
    rows = {}
    for level in levels:
        scale = current_at(level_rows, level) / base
        rows[level] = {round(error * 1e12, 3): charge * scale for error, charge in charges.items()}
    pump_levels, errors, pump_charges = pump_table(rows)
    params = CornerParams(corner=corner, vdd_v=vdd, period_s=PERIOD, line_vctrl_v=np.array(grid),
                          line_delay_s=table, pump_vctrl_v=pump_levels, pump_error_s=errors,
                          pump_charge_c=pump_charges, cf_f=capacitance, force_top_v=forces["top"][0],
                          force_mid_v=forces["mid"][0], force_tau_s=forces["top"][1],
                          window_delta_s=min(-early, late), dcc_tau_s=dcc_tau, generator=GENERATOR,
                          window_early_s=-early, window_late_s=late, lead_offset_s=lead,
                          detector_offset_s=offset, dcc_balance_s=balance, bias_tau_s=bias_tau)
    params.check()
    return params


# cold starts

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
        restarted = sum(1 for result in results if int(result["restarts"]) > 0)
        bands = len({int(result["band"]) for result in results if int(result["locked"])})
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"garbled start result ({error})") from None
    if not math.isfinite(worst):
        raise BenchError("a lock time is not finite")
    return correct, worst, restarted, bands, results


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise SystemExit(f"model: environment from signoff missing or garbled ({error})")

    try:
        spice_init(folder)
        probe = [float(level) for level in np.linspace(MARGIN, vdd - MARGIN, 5)]
        forces = blocks.read_forces(blocks.run(folder, "force", blocks.force_deck(header, netlist, vdd)))
        mid, top = forces["mid"][0], forces["top"][0]
        levels = sorted(set(probe) | {mid} | set(LOW_LEVELS))
        level_rows, capacitance, corner_hz, trim = static_runs(own_folder(folder, "static"), header, netlist, vdd,
                                                               levels, mid)
        dcc_tau, trim, dcc_gain, dcc_duty_gain, ref_duty_gain = dcc_run(own_folder(folder, "dcc"), header, netlist,
                                                                        vdd, mid, trim)

        # the line's points at the search level, then the curve of bands 0 and 7 over the window
        half = mid + (top - mid) / 2
        segments = [(band, mid, BAND_CYCLES) for band in reversed(range(BANDS))]
        segments += [(0, level, LEVEL_CYCLES) for level in (mid - BELOW_MID, half, top)]
        segments += [(BANDS - 1, top, LEVEL_CYCLES)]
        columns, reads, spans, _ = line_run(own_folder(folder, "line"), header, netlist, vdd, segments, "line")
        values, _ = segment_values(reads, spans)
        points = {(band, level): value["delay_s"] for (band, level, _), value in zip(segments, values)}
        at_mid = values[:BANDS]
        offset = float(np.median([value["error_s"] - value["delay_s"] + PERIOD / 2 for value in at_mid]))
        balance = -float(np.median([value["high_difference_s"] for value in at_mid])) / 2
        bias_tau = 1 / (2 * math.pi * corner_hz)
        currents = {level: (row["up_a"] + row["down_a"]) / 2 for level, row in level_rows.items()}

        # a first fit with a pump without offset picks the band and its lock point for the window run
        grid = sorted({MARGIN, mid - BELOW_MID, mid, half, top})
        full_grid, table = below_window(fitted_table(points, mid, grid), grid, currents, LOW_LEVELS, PERIOD)
        guess = make_params(corner, vdd, full_grid, table, level_rows, capacitance, mid, ideal_charges(level_rows, mid),
                            forces, -12e-12, 12e-12, lead_guess(columns, reads, spans, values, vdd), offset, balance,
                            dcc_tau, bias_tau)
        window_band = searched_band(guess)[0]
        lock = loop_gain(guess, window_band).vctrl_v

        # a sweep of the input's duty in the chosen band at its lock point, with the pump released
        columns, reads, _, cycles = line_run(own_folder(folder, "window"), header, netlist, vdd,
                                             [(window_band, lock, 0)], "window", [shift * 1e-12 for shift in SWEEP_PS])
        first = cycles + SWEEP_SETTLE
        delay = lock_delay(reads[first:])
        (early, lead, late), (detector_early, _, detector_late) = window_edges(columns, reads, first, vdd)
        # the release can cut the first read's pump pulse (no charge at ss), and the last read's pulse lies
        # past the end of the run
        charges = blocks.pump_row(*blocks.sweep_charges(columns, reads[first + 1:-1], PERIOD), PUMP_KNOTS,
                                  PUMP_REACH)

        points[(window_band, lock)] = delay
        grid = sorted(set(grid) | {lock})
        full_grid, table = below_window(fitted_table(points, mid, grid), grid, currents, LOW_LEVELS, PERIOD)
        params = make_params(corner, vdd, full_grid, table, level_rows, capacitance, lock, charges, forces, early, late,
                             lead, offset, balance, dcc_tau, bias_tau)
        band, level, error = searched_band(params)
        params.save(folder / PARAMS_FILE)
        fit = loop_gain(params, band)
        pump_offset = PumpCharge(params.pump_vctrl_v, params.pump_error_s, params.pump_charge_c).zero(fit.vctrl_v)
        correct, worst, restarted, bands, results = starts(folder, folder / PARAMS_FILE)
    except (BenchError, blocks.BlockError, WaveError, ValueError, cosim.CosimError) as error:
        raise SystemExit(f"model: {error}")

    for number, result in enumerate(results):
        print(f"start {number}: {result['frequency_ghz']:.3f} GHz, scale {result['scale']:.2f}, "
              f"preset {result['preset_v']}, band {result['band']}, restarts {result['restarts']}, "
              f"lock {result['lock_time_us']:.3f} us")
    figures = {
        "bandwidth_mhz": fit.bandwidth_hz / 1e6,
        "loop_gain_a": fit.a,
        "kdl_ns_per_v": fit.kdl_s_per_v * 1e9,
        "icp_ua": fit.icp_a * 1e6,
        "cf_ff": fit.cf_f * 1e15,
        "band": band,
        "band_level_v": level,
        "band_error_ps": error * 1e12,
        "window_band": window_band,
        "lock_vctrl_v": fit.vctrl_v,
        "force_top_v": params.force_top_v,
        "force_mid_v": params.force_mid_v,
        "force_tau_ns": params.force_tau_s * 1e9,
        "window_early_ps": -detector_early * 1e12,
        "window_late_ps": detector_late * 1e12,
        "window_early_tap_ps": params.window_early_s * 1e12,
        "window_late_tap_ps": params.window_late_s * 1e12,
        "lead_offset_ps": params.lead_offset_s * 1e12,
        "detector_offset_ps": params.detector_offset_s * 1e12,
        "pump_offset_ps": pump_offset * 1e12,
        "dcc_balance_ps": params.dcc_balance_s * 1e12,
        "dcc_tau_ns": params.dcc_tau_s * 1e9,
        "dcc_trim_ff": trim * 1e15,
        "dcc_gain_na_per_ps": dcc_gain * 1e9 * 1e-12,
        "dcc_duty_gain_ps_per_v": dcc_duty_gain * 1e12,
        "ref_duty_gain_ps_per_v": ref_duty_gain * 1e12,
        "bias_pole_mhz": 1e-6 / (2 * math.pi * params.bias_tau_s),
        "correct_starts": correct,
        "restarted_starts": restarted,
        "search_bands": bands,
        "lock_time_us": worst,
    }
    for name, form in FIGURES.items():
        print(f"{name} = {form.format(figures[name])}")
    for name, seconds in sorted(blocks.CPU_SECONDS.items()):
        print(f"cpu_{name}_min = {seconds / 60:.2f}")
    print(f"cpu_min = {children_minutes():.2f}")


if __name__ == "__main__":
    main()
