import json
import math

import numpy as np
import pytest

from benches import model_blocks as blocks
from benches.waves import WaveError
from benches.model import (BenchError, below_window, current_at, fitted_table, lock_delay, read_starts, schedule,
                           window_edges)
from benches.model_blocks import (BlockError, bias_corner, cycle_reads, dcc_time_constant, decay_ratio, edge_between,
                                  instance, ports, pump_row, read_forces, read_levels, read_trim_capacitance, run,
                                  settled, sweep_charges)

VDD = 0.7
PERIOD = 200e-12
STEP = 0.25e-12


# netlist ports

NETLIST = """* cells
.subckt detect ref fb clk625
+ lead vbn vbp vdd vss
.ends
.subckt cfilt vctrl vss
.ends
"""


def test_ports_follow_continuation_lines(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert ports(path, "detect") == ["ref", "fb", "clk625", "lead", "vbn", "vbp", "vdd", "vss"]
    assert instance("xf", "cfilt", path, {"vctrl": "v", "vss": "0"}) == "xf v 0 cfilt"


def test_missing_cell_or_net_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    with pytest.raises(BlockError):
        ports(path, "cp")
    with pytest.raises(BlockError):
        instance("xd", "detect", path, {"ref": "ref"})


# settling of the line after a step

def approach(final, first, ratio, count):
    return [final + (first - final) * ratio ** n for n in range(count)]


@pytest.mark.parametrize("first", [90e-12, 110e-12])
def test_settled_value_of_a_geometric_approach(first):
    assert settled(approach(100e-12, first, 0.6, 3), 0.6) == pytest.approx(100e-12, abs=1e-18)


def test_settled_with_too_few_values_or_a_bad_ratio_fails():
    with pytest.raises(BlockError):
        settled([100e-12, math.nan], 0.6)
    with pytest.raises(BlockError):
        settled([1e-12, 2e-12], 1.0)


def test_decay_ratio_of_rising_and_falling_runs():
    runs = [approach(100e-12, 80e-12, 0.6, 3), approach(50e-12, 70e-12, 0.6, 3), [60e-12] * 3]
    assert decay_ratio(runs) == pytest.approx(0.6, rel=1e-9)
    assert decay_ratio(runs[::-1]) == pytest.approx(0.6, rel=1e-9)


def test_decay_ratio_without_steps_or_growing_fails():
    with pytest.raises(BlockError):
        decay_ratio([[60e-12] * 3, [60e-12] * 3])
    with pytest.raises(BlockError):
        decay_ratio([[0, 2e-12, 6e-12], [0, -2e-12, -6e-12]])


# per-cycle reads of the loaded line

def square(time, rises, high):
    wave = np.zeros_like(time)
    for rise in rises:
        wave = np.maximum(wave, np.clip((time - rise) / 5e-12 + 0.5, 0, 1) * np.clip((rise + high - time) / 5e-12 + 0.5, 0, 1))
    return VDD * wave


def line_columns(delay, error, path=0.0, cycles=6, ref_high=PERIOD / 2, tap_high=PERIOD / 2):
    """ref rising every period, ph4 delay after it, ph0 rising error after the next ref rise, and the
    detector buffers' outputs 20 ps later with fb path later still."""
    time = np.arange(0, (cycles + 2) * PERIOD, STEP)
    refs = [50e-12 + n * PERIOD for n in range(cycles + 1)]
    return {"time": time, "v(ref)": square(time, refs, ref_high),
            "v(xdut.ph4)": square(time, [rise + delay for rise in refs], tap_high),
            "v(xdut.ph0)": square(time, [rise + PERIOD + error for rise in refs], PERIOD - tap_high),
            "v(xdut.xcore.refd)": square(time, [rise + 20e-12 for rise in refs], PERIOD / 2),
            "v(xdut.xcore.fbd)": square(time, [rise + PERIOD + error + 20e-12 + path for rise in refs], PERIOD / 2)}


@pytest.mark.parametrize("error", [-7e-12, 9e-12])
def test_cycle_reads_of_known_delay_error_and_path(error):
    reads = cycle_reads(line_columns(97e-12, error, path=1.5e-12, tap_high=103e-12), VDD, PERIOD, 4)
    for read in reads:
        assert read["delay_s"] == pytest.approx(97e-12, abs=0.05e-12)
        assert read["error_s"] == pytest.approx(error, abs=0.05e-12)
        assert read["detector_error_s"] - read["error_s"] == pytest.approx(1.5e-12, abs=0.05e-12)
        assert read["refd_s"] == pytest.approx(read["ref_s"] + PERIOD + 20e-12, abs=0.05e-12)
        assert read["fbd_s"] - read["refd_s"] == pytest.approx(read["detector_error_s"], abs=1e-18)
        assert read["high4_s"] - read["high0_s"] == pytest.approx(6e-12, abs=0.05e-12)


def test_cycle_reads_of_a_short_wave_fail():
    columns = line_columns(97e-12, 0.0, cycles=2)
    with pytest.raises(BlockError):
        cycle_reads(columns, VDD, PERIOD, 6)
    with pytest.raises(Exception):
        cycle_reads({key: value for key, value in columns.items() if key != "v(xdut.ph0)"}, VDD, PERIOD, 2)


# flop edges

@pytest.mark.parametrize("asserted", [0, 1])
def test_edge_between_in_both_orders(asserted):
    errors = [-6e-12, -4e-12, -2e-12, 0.0, 2e-12]
    levels = [1 - asserted] * 3 + [asserted] * 2
    assert edge_between(errors, levels) == pytest.approx((-1e-12, asserted))
    assert edge_between(errors[::-1], levels[::-1]) == pytest.approx((-1e-12, asserted))


def test_edge_that_turns_twice_or_never_fails():
    with pytest.raises(BlockError):
        edge_between([0, 1, 2, 3], [0, 1, 0, 1])
    with pytest.raises(BlockError):
        edge_between([0, 1, 2], [1, 1, 1])


def sweep_columns(edges, errors, path=0.0):
    """Flop outputs across a duty sweep: early below edges[0], lead below edges[1], late above edges[2], each
    an offset of fbd from refd, which lies path after the error at the taps."""
    time = np.arange(0, (len(errors) + 3) * PERIOD, STEP)
    reads = [{"ref_s": 50e-12 + n * PERIOD, "error_s": error, "detector_error_s": error + path}
             for n, error in enumerate(errors)]
    columns = {"time": time}
    for name, edge, below in (("v(xdut.xcore.xdetect.early)", edges[0], True), ("v(lead)", edges[1], True),
                              ("v(xdut.xcore.xdetect.late)", edges[2], False)):
        wave = np.zeros_like(time)
        for read in reads:
            offset = read["detector_error_s"]
            asserted = offset < edge if below else offset > edge
            inside = (time >= read["ref_s"] + PERIOD) & (time < read["ref_s"] + 2 * PERIOD)
            wave[inside] = VDD * asserted
        columns[name] = wave
    return columns, reads


def test_window_edges_of_an_unequal_window_on_both_axes():
    errors = [shift * 1e-12 for shift in range(-26, 27, 2)]
    columns, reads = sweep_columns((-15.2e-12, 1.1e-12, 19.3e-12), errors, path=0.7e-12)
    taps, detector = window_edges(columns, reads, 0, VDD)
    assert detector == pytest.approx((-14.3e-12, 1.7e-12, 19.7e-12), abs=1e-15)
    assert taps == pytest.approx((-15e-12, 1e-12, 19e-12), abs=1e-15)


def test_window_edges_swapped_fail():
    errors = [shift * 1e-12 for shift in range(-26, 27, 2)]
    columns, reads = sweep_columns((-15.2e-12, 1.1e-12, 19.3e-12), errors)
    columns["v(xdut.xcore.xdetect.early)"], columns["v(xdut.xcore.xdetect.late)"] = \
        columns["v(xdut.xcore.xdetect.late)"], columns["v(xdut.xcore.xdetect.early)"]
    with pytest.raises(BenchError):
        window_edges(columns, reads, 0, VDD)


def test_window_edges_outside_the_sweep_fail():
    errors = [shift * 1e-12 for shift in range(-12, 13, 2)]
    columns, reads = sweep_columns((-15.2e-12, 1.1e-12, 9.3e-12), errors)
    with pytest.raises(BlockError):
        window_edges(columns, reads, 0, VDD)


# pump charge

def pump_columns(errors, current=40e-6, offset=0.0):
    """ref rising every period, fb error later; the pump drives current for as long as the error less offset
    lasts, with a 20 ps reset pulse of both sides that cancels."""
    time = np.arange(0, (len(errors) + 3) * PERIOD, STEP)
    flowing = np.zeros_like(time)
    reads = []
    for n, error in enumerate(errors):
        ref = 300e-12 + n * PERIOD
        fb = ref + error
        reads.append({"ref_s": ref - PERIOD, "error_s": error, "refd_s": ref + 20e-12, "fbd_s": fb + 20e-12,
                      "detector_error_s": error})
        start, stop = sorted((ref + 20e-12, ref + 20e-12 + error - offset))
        flowing[(time >= start) & (time < stop)] += current * np.sign(error - offset)
    return {"time": time, "i(vctrl)": flowing}, reads


def test_sweep_charges_of_a_pump_of_known_current():
    errors = [-20e-12, -6e-12, 0.0, 8e-12, 20e-12]
    columns, reads = pump_columns(errors)
    found, charges = sweep_charges(columns, reads, PERIOD)
    assert list(found) == errors
    assert charges == pytest.approx([40e-6 * error for error in errors], abs=40e-6 * 0.3e-12)


def test_sweep_charges_skip_cycles_without_edges_and_fail_off_the_wave():
    columns, reads = pump_columns([-10e-12, 10e-12, 12e-12])
    reads[1]["fbd_s"] = math.nan
    assert list(sweep_charges(columns, reads, PERIOD)[0]) == [-10e-12, 12e-12]
    reads[2]["refd_s"] = reads[2]["fbd_s"] = 6 * PERIOD
    with pytest.raises(BlockError):
        sweep_charges(columns, reads, PERIOD)
    with pytest.raises(Exception):
        sweep_charges({"time": columns["time"]}, reads, PERIOD)


@pytest.mark.parametrize("order", [1, -1])
def test_pump_row_on_knots_with_an_offset_in_both_orders(order):
    errors = np.arange(-26e-12, 27e-12, 2e-12)[::order]
    charges = 40e-6 * (errors - 1.5e-12) + np.where(np.arange(len(errors)) % 2, 1e-18, -1e-18)
    row = pump_row(errors, charges, [-20e-12, 0.0, 20e-12], 5e-12)
    assert row[0.0] == pytest.approx(-40e-6 * 1.5e-12, abs=2e-18)
    assert row[20e-12] - row[-20e-12] == pytest.approx(40e-6 * 40e-12, rel=1e-3)


def test_pump_row_short_or_falling_fails():
    errors = np.arange(-10e-12, 11e-12, 2e-12)
    with pytest.raises(BlockError):
        pump_row(errors, 40e-6 * errors, [-20e-12, 0.0], 5e-12)
    with pytest.raises(BlockError):
        pump_row(errors, -40e-6 * errors, [-5e-12, 5e-12], 5e-12)


# operating points

FORCES = """force top level 4.996e-01
force top admittance 2.0e-04 1.2566e-04
force mid level 3.548e-01
force mid admittance 1.0e-04 1.2566e-04
"""


def test_forces_from_level_and_admittance():
    found = read_forces(FORCES)
    assert found["top"][0] == pytest.approx(0.4996) and found["mid"][0] == pytest.approx(0.3548)
    capacitance = 1.2566e-04 / (2 * math.pi * 100e6)
    assert found["top"][1] == pytest.approx(capacitance / 2e-4, rel=1e-4)
    assert found["mid"][1] == pytest.approx(capacitance / 1e-4, rel=1e-4)


@pytest.mark.parametrize("text", ["", FORCES.replace("mid level", "mid lvl"), FORCES.replace("3.548e-01", "x"),
                                  FORCES.replace("1.0e-04 1.2566e-04", "-1.0e-04 1.2566e-04")])
def test_forces_missing_garbled_or_negative_fail(text):
    with pytest.raises(BlockError):
        read_forces(text)


def write_sweeps(folder, currents, levels=(0.30, 0.35, 0.40)):
    """Sweep files of the pump's idle, up and down states, each current given as a function of the level."""
    for state, current in currents.items():
        rows = "".join(f"{level:.6e} {current(level):.6e}\n" for level in levels)
        (folder / f"pump_{state}.dat").write_text(" v-sweep i(vhold)\n" + rows)


SWEEPS = {"idle": lambda level: -3e-9, "up": lambda level: 42e-6 + (level - 0.35) * 1e-4,
          "dn": lambda level: -40e-6 - (level - 0.35) * 2e-4}


def test_pump_currents_between_sweep_points_and_capacitance(tmp_path):
    write_sweeps(tmp_path, SWEEPS)
    rows, capacitance = read_levels(tmp_path, "cap 1.09e-13\n", [0.35, 0.375])
    assert rows[0.35]["up_a"] == pytest.approx(42.003e-6) and rows[0.35]["down_a"] == pytest.approx(39.997e-6)
    assert rows[0.375]["up_a"] == pytest.approx(44.503e-6) and rows[0.375]["down_a"] == pytest.approx(44.997e-6)
    assert capacitance == pytest.approx(109e-15)


@pytest.mark.parametrize("change", ["swapped", "missing", "short", "cap", "level"])
def test_pump_levels_missing_or_without_sign_fail(tmp_path, change):
    sweeps, log, levels = dict(SWEEPS), "cap 1.09e-13\n", [0.35]
    if change == "swapped":
        sweeps["up"], sweeps["dn"] = SWEEPS["dn"], SWEEPS["up"]
    write_sweeps(tmp_path, sweeps)
    if change == "missing":
        (tmp_path / "pump_dn.dat").unlink()
    if change == "short":
        (tmp_path / "pump_up.dat").write_text(" v-sweep\n0.3\n0.35\n")
    if change == "cap":
        log = "cap -1.09e-13\n"
    if change == "level":
        levels = [0.45]
    with pytest.raises((BlockError, WaveError)):
        read_levels(tmp_path, log, levels)


def test_trim_capacitance_read_or_missing():
    assert read_trim_capacitance("trim capacitance 4.7e-13\n") == pytest.approx(470e-15)
    with pytest.raises(BlockError):
        read_trim_capacitance("")


def test_bias_corner_of_a_single_pole(tmp_path):
    frequency = np.logspace(7, 11, 41)
    gain = 1 / np.sqrt(1 + (frequency / 400e6) ** 2)
    slower = 1 / np.sqrt(1 + (frequency / 300e6) ** 2)
    path = tmp_path / "bias.dat"
    path.write_text("frequency bn bp\n" + "".join(f"{f:.6e} {g:.6e} {s:.6e}\n" for f, g, s in zip(frequency, gain, slower)))
    assert bias_corner(path) == pytest.approx(300e6, rel=0.03)


def test_bias_that_never_falls_fails(tmp_path):
    path = tmp_path / "bias.dat"
    path.write_text("frequency bn bp\n1e7 1 1\n1e8 1 1\n1e9 0.9 0.9\n")
    with pytest.raises(BlockError):
        bias_corner(path)


def test_dcc_time_constant_of_known_gains():
    time = np.arange(0, 1.6e-9, STEP)
    refs = [n * PERIOD for n in range(9)]
    columns = {"time": time, "i(vtrimlong4)": np.full_like(time, -60e-9), "i(vtrimlong0)": np.full_like(time, 60e-9)}
    # ref's high time moves 4 ps and the difference of ph4 and ph0 12 ps over the 0.1 V between the trims
    for name, ref_high, difference in (("under", 98e-12, -6e-12), ("over", 102e-12, 6e-12)):
        columns[f"v(ref{name})"] = square(time, refs, ref_high)
        columns[f"v(ph4{name})"] = square(time, [rise + 50e-12 for rise in refs], PERIOD / 2 + difference / 2)
        columns[f"v(ph0{name})"] = square(time, [rise + 150e-12 for rise in refs], PERIOD / 2 - difference / 2)
    tau, capacitance, gain, duty_gain, ref_gain = dcc_time_constant(470e-15, columns, VDD, PERIOD)
    assert gain == pytest.approx(-30e-9 / 1e-12)
    assert duty_gain == pytest.approx(12e-12 / 0.1, rel=1e-3)
    assert ref_gain == pytest.approx(4e-12 / 0.1, rel=1e-3)
    assert tau == pytest.approx(470e-15 / (30e3 * 120e-12), rel=1e-3)
    columns["i(vtrimlong4)"], columns["i(vtrimlong0)"] = columns["i(vtrimlong0)"], columns["i(vtrimlong4)"]
    with pytest.raises(BlockError):
        dcc_time_constant(470e-15, columns, VDD, PERIOD)
    columns["i(vtrimlong4)"], columns["i(vtrimlong0)"] = columns["i(vtrimlong0)"], columns["i(vtrimlong4)"]
    for tap in ("ph4", "ph0"):
        columns[f"v({tap}over)"], columns[f"v({tap}under)"] = columns[f"v({tap}under)"], columns[f"v({tap}over)"]
    with pytest.raises(BlockError):
        dcc_time_constant(470e-15, columns, VDD, PERIOD)
    del columns["v(ph0over)"]
    with pytest.raises(Exception):
        dcc_time_constant(470e-15, columns, VDD, PERIOD)


# line fit

def test_fitted_table_reproduces_a_line_of_its_own_form():
    def delay(band, level):
        base = 200e-12 - 300e-12 * level
        return base + band / 7 * (0.5 * base + 10e-12)

    mid, grid = 0.35, [0.2, 0.27, 0.31, 0.35, 0.42, 0.5]
    points = {(band, mid): delay(band, mid) for band in range(8)}
    points.update({(0, level): delay(0, level) for level in (0.27, 0.31, 0.42, 0.5)})
    points.update({(7, level): delay(7, level) for level in (0.42, 0.5)})
    table = fitted_table(points, mid, grid)
    for band in range(8):
        for index, level in enumerate(grid):
            assert table[band, index] == pytest.approx(delay(band, level), abs=1e-15)


def test_fitted_table_with_too_few_points_fails():
    with pytest.raises(BenchError):
        fitted_table({(0, 0.35): 1e-10, (7, 0.35): 2e-10}, 0.35, [0.35])


def test_below_window_follows_the_inverse_of_the_current():
    currents = {0.05: 5e-6, 0.1: 10e-6, 0.15: 15e-6, 0.2: 20e-6, 0.3: 30e-6}
    grid = [0.2, 0.3]

    def delay(band, level):
        return 20e-12 + (1 + band) * 0.6e-15 / currents[level]

    table = np.array([[delay(band, level) for level in grid] for band in range(8)])
    levels, extended = below_window(table, grid, currents, (0.05, 0.1, 0.15), PERIOD)
    assert levels == [0.05, 0.1, 0.15, 0.2, 0.3]
    for band in range(8):
        for index, level in enumerate(levels):
            expected = delay(band, level)
            if expected > 2 * PERIOD:
                assert math.isnan(extended[band, index])
            else:
                assert extended[band, index] == pytest.approx(expected, rel=1e-9)
    assert math.isnan(extended[7, 0]) and not math.isnan(extended[0, 0])


def test_schedule_reads_the_last_cycles_of_each_segment():
    vctrl_steps, band_steps, spans, cycles = schedule([(3, 0.35, 3), (4, 0.35, 3), (4, 0.40, 4)], start_cycles=3)
    assert [list(span) for span in spans] == [[3, 4, 5], [6, 7, 8], [9, 10, 11, 12]] and cycles == 13
    assert [band for _, band in band_steps] == [3, 4, 4] and [level for _, level in vctrl_steps] == [0.35, 0.35, 0.40]
    assert vctrl_steps[0][0] == 0 and vctrl_steps[1][0] < vctrl_steps[2][0]


# cold starts

def starts(times, locked=None, order=None, restarts=None, bands=None):
    results = []
    for index, time in enumerate(times):
        results.append({"locked": 1 if locked is None else locked[index],
                        "order_ok": 1 if order is None else order[index], "lock_time_us": time,
                        "restarts": 0 if restarts is None else restarts[index],
                        "band": 3 if bands is None else bands[index]})
    return results


def test_starts_count_and_worst_in_both_orders(tmp_path):
    path = tmp_path / "starts.json"
    times = [0.5] * 62 + [1.7, 0.9]
    restarts = [0] * 60 + [1, 2, 0, 0]
    bands = [3] * 32 + [5] * 32
    path.write_text(json.dumps(starts(times, restarts=restarts, bands=bands)))
    assert read_starts(path)[:4] == (64, 1.7, 2, 2)
    path.write_text(json.dumps(starts(times[::-1], restarts=restarts[::-1], bands=bands[::-1])))
    assert read_starts(path)[:4] == (64, 1.7, 2, 2)


def test_starts_unlocked_or_wrong_order_do_not_count(tmp_path):
    path = tmp_path / "starts.json"
    locked = [1] * 64
    locked[3] = 0
    order = [1] * 64
    order[40] = 0
    path.write_text(json.dumps(starts([0.5] * 64, locked, order)))
    assert read_starts(path)[:2] == (62, 0.5)


@pytest.mark.parametrize("text", ["", "[", json.dumps(starts([0.5] * 63)), json.dumps({"locked": 1}),
                                  json.dumps([{"locked": 1}] * 64), json.dumps(starts(["soon"] * 64))])
def test_starts_missing_short_or_garbled_fail(tmp_path, text):
    path = tmp_path / "starts.json"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_starts(path)
    with pytest.raises(BenchError):
        read_starts(tmp_path / "none.json")


# simulation runs

def test_failed_ngspice_run_raises(tmp_path):
    with pytest.raises(BlockError):
        run(tmp_path, "bad", "* bad deck\nx1 a b nosuchcell\n.tran 1p 10p\n.end\n")


def test_a_run_that_aborts_is_run_again_and_the_last_failure_raised(tmp_path):
    good = "* good deck\nr1 a 0 1k\nv1 a 0 1\n.op\n.end\n"
    bad = "* bad deck\nx1 a b nosuchcell\n.tran 1p 10p\n.end\n"
    assert "bad" not in blocks.run_until_done(tmp_path, "deck", [("", bad), ("_again", good)])
    assert (tmp_path / "deck.log").is_file() and (tmp_path / "deck_again.log").is_file()
    with pytest.raises(BlockError, match="deck_twice"):
        blocks.run_until_done(tmp_path, "deck", [("", bad), ("_twice", bad)])


def test_clock_source_follows_its_corners_in_ngspice(tmp_path):
    points = blocks.forwarded_clock([90e-12, 110e-12], PERIOD)
    measures = ["meas tran rise when v(a)=0.375 rise=1", "meas tran fall when v(a)=0.375 fall=2",
                "meas tran late when v(a)=0.375 rise=2"]
    deck = "\n".join(["* clock source", blocks.clock_source("clock", "a", points), "r1 a 0 1k", ".control",
                      "tran 1p 600p 0 3p", *measures, "echo times $&rise $&fall $&late", ".endc", ".end"])
    log = blocks.run(tmp_path, "clock", deck + "\n")
    rise, fall, late = (float(value) for value in log.split("times")[-1].split()[:3])
    first = blocks.first_rise(PERIOD)
    assert rise == pytest.approx(first, abs=0.05e-12)
    assert fall == pytest.approx(first + 90e-12, abs=0.05e-12)
    assert late == pytest.approx(first + PERIOD, abs=0.05e-12)


def test_driven_clock_ascends_when_its_last_fall_passes_the_stop():
    points = blocks.clock_pwl([100e-12, 300e-12], [150e-12, 150e-12], VDD, 450e-12)
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert points[-1] == pytest.approx((300e-12 + 150e-12 + blocks.EDGE / 2, 0.0))


def test_clock_source_has_no_breakpoints():
    text = blocks.clock_source("inp", "inpsource", [(0.0, 0.3), (20e-12, 0.3), (40e-12, 0.5)])
    assert text == "binp inpsource 0 v = pwl(time, 0.000p, 0.30000, 20.000p, 0.30000, 40.000p, 0.50000)"


# decks on the product's cells

def deck_instances(text):
    return {line.split()[0].lower() for line in text.splitlines() if line[:1].lower() == "x"}


def test_line_deck_keeps_the_pump_only_when_released():
    arguments = ("header.spice", "cells.spice", VDD, PERIOD, [PERIOD / 2] * 4, [(0.0, 0.35)], [(0.0, 3)],
                 ["v(ref)"], "line.dat")
    held = blocks.line_deck(*arguments)
    released = blocks.line_deck(*arguments, release_at=500e-12)
    for name in ("xpfd", "xretime", "xcp"):
        assert name not in deck_instances(held) and name in deck_instances(released)
    for text in (held, released):
        assert {"xfront", "xdetect", "xdut"} <= deck_instances(text)
        assert "xdiv" not in deck_instances(text) and "xfilter" not in deck_instances(text)
    assert "vlead_q lead_qsource 0 0" in held and f"vlead_q lead_qsource 0 {VDD}" in released
    assert "vrel relsource 0 pwl(0.000p 0.00000)" in held
    for text in (held, released):
        assert "vinp inpsource 0 pwl(0.000p 0.37500 20.000p 0.37500" in text
        assert "rinp inpsource inp {50*res_scale}" in text and "cwireinp inp 0 {0.15f*wire_scale}" in text
    assert "500.000p 0.00000 510.000p 0.70000" in released


def test_static_decks_hold_the_product_front_without_its_receiver():
    front = blocks.front_without_receiver()
    names = {line.split()[0].lower() for line in front}
    assert {"xline", "xbias", "xdcc", "xdummy", "xbiasaux", "xpre", "xbufref", "xbuffb"} <= names
    assert not names & {"xclkin", "xrx"}
    for text in (blocks.force_deck("h", "n", VDD), blocks.levels_deck("h", "n", VDD, 0.05, 0.5, 0.35)):
        assert set(front) <= set(text.splitlines())
    dcc = blocks.dcc_deck("h", "n", VDD, PERIOD, 0.35)
    assert sum(line.split()[-1] == "front" for line in dcc.splitlines() if line[:1] == "x") == 2


def test_subcircuit_body_without_a_cell_or_instance_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    with pytest.raises(BlockError):
        blocks.subcircuit_body(path, "nocell")
    with pytest.raises(BlockError):
        blocks.subcircuit_body(blocks.FRONT, "front", ("xnone",))


def test_pump_row_is_scaled_by_the_current_between_operating_points():
    rows = {0.3: {"up_a": 30e-6, "down_a": 30e-6, "capacitance_f": 100e-15},
            0.4: {"up_a": 50e-6, "down_a": 50e-6, "capacitance_f": 120e-15}}
    assert current_at(rows, 0.35) == pytest.approx(40e-6)
    assert current_at(rows, 0.4) == pytest.approx(50e-6)


def test_lock_delay_takes_the_reads_near_lock():
    reads = [{"error_s": k * 1e-12, "delay_s": 100e-12 - 0.1e-12 * k} for k in range(-29, 30, 2)]
    assert lock_delay(reads) == pytest.approx(100e-12, abs=1e-18)
    assert lock_delay(reads[::-1]) == pytest.approx(100e-12, abs=1e-18)
    with pytest.raises(BenchError):
        lock_delay([read for read in reads if abs(read["error_s"]) > 7e-12])
    reads[14]["delay_s"] = math.nan
    assert math.isfinite(lock_delay(reads))


@pytest.mark.parametrize("failures, runs", [
    ({}, ["deck 3p klu"]),
    ({"deck": "op"}, ["deck 3p klu", "deck_3p_sparse 3p sparse"]),
    ({"deck": "abort"}, ["deck 3p klu", "deck_2p 2p klu"]),
    ({"deck": "op", "deck_3p_sparse": "abort"}, ["deck 3p klu", "deck_3p_sparse 3p sparse", "deck_2p_sparse 2p sparse"]),
])
def test_stepping_down_by_the_kind_of_failure(tmp_path, monkeypatch, failures, runs):
    seen = []

    def fake_run(folder, name, text):
        seen.append(f"{name} {text}")
        if name in failures:
            message = ("doAnalyses: TRAN: Timestep too small; initial timepoint" if failures[name] == "op"
                       else "doAnalyses: TRAN: Timestep too small; time = 1.3e-10")
            (tmp_path / f"{name}.err").write_text(message)
            raise BlockError(f"ngspice failed on {name}")
        return "done"

    monkeypatch.setattr(blocks, "run", fake_run)
    deck = lambda step, klu: f"{step} {'klu' if klu else 'sparse'}"  # noqa: E731
    assert blocks.run_stepping_down(tmp_path, "deck", deck) == "done"
    assert seen == runs


def test_stepping_down_past_the_last_step_raises(tmp_path, monkeypatch):
    def fake_run(folder, name, text):
        raise BlockError(f"ngspice failed on {name}")

    monkeypatch.setattr(blocks, "run", fake_run)
    with pytest.raises(BlockError, match="deck_1p"):
        blocks.run_stepping_down(tmp_path, "deck", lambda step, klu: step)
