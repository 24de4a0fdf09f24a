import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import order
from benches.order import EDGE_GUARD, PERIOD, TAPS
from benches.waves import WaveError

VDD = 0.7
EDGE = 10e-12
TIME = np.arange(0, 2e-9, 0.5e-12)


def clock(rise, time=TIME, high=PERIOD / 2):
    """A full-swing clock rising at rise modulo T, with linear edges of EDGE."""
    phase = (time - rise + EDGE / 2) % PERIOD
    up = np.clip(phase / EDGE, 0, 1)
    down = np.clip((phase - high) / EDGE, 0, 1)
    return VDD * (up - down)


def tap_rise(tap, delay, period=PERIOD):
    """Rising time of ph[tap] after ref rises, for a line of the given delay, within one period."""
    if not 0 <= tap < TAPS:
        raise ValueError(f"no tap {tap}")
    stage = delay / 4
    if 1 <= tap <= 4:
        time = tap * stage
    elif tap == 0:
        time = 4 * stage + period / 2
    else:
        time = (tap - 4) * stage + period / 2
    return time % period


def test_taps_in_lock_are_25_ps_apart():
    rises = [tap_rise(tap, PERIOD / 2) for tap in range(TAPS)]
    assert rises == pytest.approx([0, 25e-12, 50e-12, 75e-12, 100e-12, 125e-12, 150e-12, 175e-12], abs=1e-15)
    with pytest.raises(ValueError):
        tap_rise(8, PERIOD / 2)


def test_locked_taps_in_the_long_order_are_a_line_at_one_and_a_half_periods():
    assert sorted(order.LONG_TAPS) == list(range(TAPS))
    for tap in range(TAPS):
        assert tap_rise(tap, 1.5 * PERIOD) == pytest.approx(
            tap_rise(order.LONG_TAPS[tap], PERIOD / 2), abs=1e-15)
    assert tap_rise(1, 1.5 * PERIOD) != pytest.approx(tap_rise(1, PERIOD / 2))


def test_level_reads_static_values_and_rejects_a_glitch():
    flat = np.zeros_like(TIME)
    assert order.level(TIME, flat, 0, 1e-9, VDD) == 0
    assert order.level(TIME, flat + VDD, 0, 1e-9, VDD) == 1
    glitch = flat.copy()
    glitch[(TIME > 0.5e-9) & (TIME < 0.52e-9)] = 0.4
    with pytest.raises(WaveError):
        order.level(TIME, glitch, 0, 1e-9, VDD)
    with pytest.raises(WaveError):
        order.level(TIME, flat, 3e-9, 4e-9, VDD)
    assert order.level_or_none(TIME, glitch, 0, 1e-9, VDD) is None
    with pytest.raises(WaveError):
        order.level_or_none(TIME, glitch, 3e-9, 4e-9, VDD)


def test_word_puts_bit_k_at_weight_2_to_the_k():
    assert order.word([1, 0, 0, 0, 0, 0, 0, 0]) == 1
    assert order.word([0, 0, 0, 0, 0, 0, 0, 1]) == 128
    with pytest.raises(WaveError):
        order.word([0, None])


@pytest.mark.parametrize("shift", [10e-12, -10e-12, 20e-12])
def test_offset_has_the_sign_of_a_late_fb(shift):
    assert order.offset(TIME, clock(shift), clock(0.0), VDD, 0.3e-9) == pytest.approx(shift, abs=0.05e-12)
    refs, offsets = order.pairs(TIME, clock(0.0), clock(shift), VDD, 0.3e-9, 1.0e-9)
    assert len(refs) == 4 and offsets == pytest.approx([shift] * 4, abs=0.05e-12)


def test_delay_gives_rising_and_falling_edges_apart():
    source = clock(0.0)
    output = clock(12e-12, high=PERIOD / 2 - 4e-12)
    rising, falling = order.delay(TIME, source, output, VDD, 0.3e-9)
    assert rising == pytest.approx(12e-12, abs=0.05e-12)
    assert falling == pytest.approx(8e-12, abs=0.05e-12)
    with pytest.raises(WaveError):
        order.delay(TIME, source, np.zeros_like(TIME), VDD, 0.3e-9)


def test_line_delay_sums_the_four_stages():
    ref = clock(0.0)
    taps = [clock(tap_rise(tap, PERIOD / 2)) for tap in range(TAPS)]
    assert order.line_delay(TIME, ref, taps, VDD, 0.3e-9) == pytest.approx(PERIOD / 2, abs=0.1e-12)
    taps[3] = np.zeros_like(TIME)
    assert order.line_delay(TIME, ref, taps, VDD, 0.3e-9) == math.inf


def test_raw_reads_follow_each_clock_edge():
    wave = np.where((TIME > 0.45e-9) & (TIME < 0.65e-9), VDD, 0.0)
    assert order.raw_reads(TIME, wave, [0.2e-9, 0.4e-9, 0.6e-9], VDD) == [0, 1, 0]
    assert order.raw_reads(TIME, np.full_like(TIME, VDD / 2), [0.2e-9], VDD) == [None]


def test_window_edge_is_the_last_in_window_offset_below_the_first_out():
    offsets = [8e-12, 12e-12, 9e-12, 11e-12, 10e-12, 13e-12]
    reads = [0, 1, 0, 0, 0, 1]
    assert order.window_edge(offsets, reads) == pytest.approx(11e-12)
    assert order.window_edge([-o for o in offsets], reads) == pytest.approx(11e-12)

    # an out-of-window read below an in-window one ends the defended window there
    assert order.window_edge([8e-12, 9e-12, 10e-12, 11e-12], [0, None, 0, 1]) == pytest.approx(8e-12)


def test_window_edge_below_the_sweep_or_garbled_is_an_error():
    with pytest.raises(WaveError):
        order.window_edge([8e-12, 9e-12], [1, 1])
    assert order.window_edge([8e-12, 9e-12], [0, 0]) == pytest.approx(9e-12)
    with pytest.raises(WaveError):
        order.window_edge([8e-12, -9e-12], [0, 1])
    with pytest.raises(WaveError):
        order.window_edge([8e-12], [0, 1])


EDGES = [1e-9, 2.6e-9, 4.2e-9, 5.8e-9]


def test_hold_reports_each_event_in_its_own_period():
    events = [(1.5e-9, 1.7e-9), (4.5e-9, 4.7e-9)]
    assert order.hold_check(EDGES, events, [1, 0, 1]) == []
    assert len(order.hold_check(EDGES, events, [0, 1, 1])) == 2
    assert len(order.hold_check(EDGES, events, [1, 0, 0])) == 1


def test_hold_may_report_an_event_at_a_sample_edge_in_the_next_period():
    events = [(2.6e-9 - EDGE_GUARD / 2, 2.8e-9)]
    assert order.hold_check(EDGES, events, [0, 1, 0]) == []
    assert order.hold_check(EDGES, events, [1, 1, 0]) == []
    assert len(order.hold_check(EDGES, events, [0, 0, 0])) == 1
    early = [(2.6e-9 - 3 * EDGE_GUARD, 2.5e-9)]
    assert len(order.hold_check(EDGES, early, [0, 1, 0])) == 2


def test_hold_needs_one_read_a_period():
    with pytest.raises(WaveError):
        order.hold_check(EDGES, [], [0, 0])


def test_high_intervals_of_a_pulse_and_of_a_level_high_at_the_start():
    wave = np.where((TIME > 0.5e-9) & (TIME < 0.7e-9), VDD, 0.0)
    (rise, fall), = order.high_intervals(TIME, wave, VDD, 0.2e-9)
    assert rise == pytest.approx(0.5e-9, abs=1e-12) and fall == pytest.approx(0.7e-9, abs=1e-12)
    (rise, fall), = order.high_intervals(TIME, wave, VDD, 0.6e-9)
    assert rise == pytest.approx(0.6e-9) and fall == pytest.approx(0.7e-9, abs=1e-12)


def test_plan_places_each_target_on_the_cycle_before():
    periods = [("a", [0.0] * 8), ("b", [10e-12, -10e-12] * 4)]
    edges, highs, cycles = order.plan_main(periods, 1.0e-9, 60e-12, 2e-12)
    assert edges == pytest.approx([1.0e-9, 2.6e-9, 4.2e-9])

    # ref of input cycle n rises at 150 + 200 n + 60 ps; the first after 1 ns is cycle 4
    assert cycles[0][0] == 4 and cycles[1] == list(range(12, 20))
    assert highs[11] == pytest.approx(PERIOD / 2 + 10e-12 - 2e-12)
    assert highs[12] == pytest.approx(PERIOD / 2 - 10e-12 - 2e-12)
    with pytest.raises(WaveError):
        order.plan_main(periods, 1.0e-9, 250e-12, 0.0)
    with pytest.raises(WaveError):
        order.plan_main([("c", [0.0] * 7)], 1.0e-9, 60e-12, 0.0)


def test_main_periods_put_an_event_in_every_position_on_each_side():
    periods = order.main_periods()
    assert all(len(targets) == 8 for _, targets in periods)
    events = [targets for name, targets in periods if name.startswith("events")]
    assert len(events) == 8
    for side in (-order.EVENT, order.EVENT):
        positions = sorted(targets.index(side) for targets in events)
        assert positions == list(range(8))
    sweep = [value for name, targets in periods if name == "sweep" for value in targets]
    assert min(sweep) < -19e-12 and max(sweep) > 19e-12


def test_input_falls_from_its_common_mode_then_follows_the_high_times():
    text = order.input_pwl({1: 120e-12}, 3)
    values = [float(field.rstrip("p")) for field in text.split()]
    times, levels = values[0::2], values[1::2]
    assert levels[:3] == pytest.approx([order.INPUT_CM, order.INPUT_CM, order.INPUT_CM - order.INPUT_SWING])
    assert times[1] == pytest.approx(50)
    assert times[levels.index(order.INPUT_CM + order.INPUT_SWING)] == pytest.approx(168.75)
    assert all(abs(level - order.INPUT_CM) > 0 for level in levels[2:])
    falls = [times[index] for index in range(1, len(times))
             if levels[index - 1] > order.INPUT_CM > levels[index]]
    assert falls[1] - falls[0] == pytest.approx(220)
    inverted = [float(field.rstrip("p")) for field in order.input_pwl({1: 120e-12}, 3, invert=True).split()]
    assert inverted[5] == pytest.approx(order.INPUT_CM + order.INPUT_SWING)
    with pytest.raises(WaveError):
        order.input_pwl({0: 10e-12}, 2)


def reading(offset, full=True):
    return {"full": full, "offset": offset if full else math.nan}


def test_band_search_takes_the_slowest_early_band():
    def line(fast):
        tried = []

        def probe(band, vctrl):
            tried.append((band, vctrl))
            return reading((band - fast) * 10e-12 - 5e-12 + (0.35 - vctrl) * 100e-12)
        return probe, tried

    for fast in (0, 3, 7):
        probe, tried = line(fast)
        assert order.pick_band(probe, VDD) == (fast, pytest.approx(0.35))

    # band 0 late at mid-window, early at the top
    probe, tried = line(-0.8)
    assert order.pick_band(probe, VDD) == (0, pytest.approx(0.5))
    assert tried[-1] == (0, pytest.approx(0.5))


def test_band_search_fails_when_band_0_is_late_at_the_top_and_no_swing_counts_as_late():
    with pytest.raises(WaveError):
        order.pick_band(lambda band, vctrl: reading(30e-12), VDD)
    assert order.pick_band(lambda band, vctrl: reading(-5e-12, full=band < 3), VDD)[0] == 2


def test_solve_finds_the_zero_of_a_bent_offset_curve():
    def probe(band, vctrl):
        return reading(300e-12 * (0.33 - vctrl) + 200e-12 * (0.33 - vctrl) ** 2)

    vctrl, found = order.solve(probe, 0, 0.5)
    assert vctrl == pytest.approx(0.33, abs=2e-3)
    assert abs(found["offset"]) <= order.LOCK_TOLERANCE


def test_solve_does_not_stall_on_a_strongly_bent_curve():
    levels = []

    def probe(band, vctrl):
        levels.append(vctrl)
        return reading(100e-12 * (math.exp(8 * (0.34 - vctrl)) - 1))

    vctrl, _ = order.solve(probe, 0, 0.5)
    assert vctrl == pytest.approx(0.34, abs=1e-3) and len(levels) <= 8


def test_solve_needs_an_early_start_and_a_line_that_swings():
    with pytest.raises(WaveError):
        order.solve(lambda band, vctrl: reading(3e-12), 0, 0.5)
    with pytest.raises(WaveError):
        order.solve(lambda band, vctrl: reading(-3e-12, full=vctrl > 0.45), 0, 0.5)


def test_expected_reads_of_each_target():
    assert order.expected_reads(0.0) == (0, 0, None)
    assert order.expected_reads(10e-12) == (0, 0, 0)
    assert order.expected_reads(-10e-12) == (0, 0, 1)
    assert order.expected_reads(order.EVENT) == (0, 1, 0)
    assert order.expected_reads(-order.EVENT) == (1, 0, 1)


def main_reading():
    """Readings of a main run where every cycle reads as expected."""
    periods = order.main_periods()
    edges = [1e-9 + index * 1.6e-9 for index in range(len(periods) + 1)]
    entries, events = [], {"early": [], "late": []}
    for index, (name, targets) in enumerate(periods):
        entry = {"name": name, "targets": targets, "offsets": np.array(targets) + 0.3e-12,
                 "held_early": 0, "held_late": 0, "early": [], "late": [], "lead": []}
        for cycle, target in enumerate(targets):
            early, late, lead = order.expected_reads(target)
            if name == "sweep":
                early, late = int(target <= -13.5e-12), int(target >= 14.5e-12)
            entry["early"].append(early)
            entry["late"].append(late)
            entry["lead"].append(lead)
            rise = edges[index] + (cycle + 0.2) * PERIOD
            for side, value in (("early", early), ("late", late)):
                if value and name != "sweep":
                    events[side].append((rise, rise + PERIOD))
                    entry[f"held_{side}"] = 1
        entries.append(entry)
    return {"edges": np.array(edges), "periods": entries, "order": 0, "events_early": events["early"],
            "events_late": events["late"], "wdelay": 7e-12, "flop_clkb": 5e-12, "hold_clear": 50e-12, "path_ref": 9e-12, "path_fb": 11e-12,
            "lock_delay": 100e-12, "lock_offset": 0.3e-12}


LONG = {"order": 0xFF, "delay": 300e-12, "period": PERIOD, "swing": 0.7}


def test_figures_of_a_main_run_that_reads_right():
    figures, failures = order.figures_of((2, 0.36), main_reading(), LONG)
    assert failures == []
    assert figures["detect_ok"] == 1 and figures["window_ok"] == 1 and figures["hold_ok"] == 1
    assert figures["window_late_ps"] == pytest.approx(14.0 + 0.3, abs=0.01)
    assert figures["window_early_ps"] == pytest.approx(12.8 - 0.3, abs=0.01)
    assert figures["delta_ps"] == pytest.approx(12.5, abs=0.01)
    assert figures["long_ratio"] == pytest.approx(1.5)


def test_swapped_early_and_late_flops_fail():
    reading_main = main_reading()
    for entry in reading_main["periods"]:
        if entry["name"] != "sweep":
            entry["early"], entry["late"] = entry["late"], entry["early"]
    figures, failures = order.figures_of((2, 0.36), reading_main, LONG)
    assert figures["window_ok"] == 0 and figures["hold_ok"] == 1 and figures["detect_ok"] == 1
    assert len(failures) == 32


def test_a_lost_event_or_a_false_hold_fails_the_hold_alone():
    reading_main = main_reading()
    reading_main["periods"][5]["held_late"] = 0
    figures, _ = order.figures_of((2, 0.36), reading_main, LONG)
    assert figures["hold_ok"] == 0 and figures["window_ok"] == 1 and figures["detect_ok"] == 1
    reading_main = main_reading()
    reading_main["periods"][1]["held_early"] = 1
    assert order.figures_of((2, 0.36), reading_main, LONG)[0]["hold_ok"] == 0


def test_wrong_order_words_fail_either_way():
    reading_main = main_reading()
    reading_main["order"] = 0x80
    figures = order.figures_of((2, 0.36), reading_main, LONG)[0]
    assert figures["detect_ok"] == 0 and figures["window_ok"] == 1
    for long in ({**LONG, "order": 0x7F}, {**LONG, "order": -1}, {**LONG, "delay": 180e-12},
                 {**LONG, "swing": 0.2}):
        assert order.figures_of((2, 0.36), main_reading(), long)[0]["detect_ok"] == 0


def test_a_period_off_its_target_or_short_of_cycles_is_an_error():
    reading_main = main_reading()
    reading_main["periods"][1]["offsets"] = reading_main["periods"][1]["offsets"] + 6e-12
    with pytest.raises(WaveError):
        order.figures_of((2, 0.36), reading_main, LONG)
    reading_main = main_reading()
    reading_main["periods"][0]["offsets"] = reading_main["periods"][0]["offsets"][:7]
    with pytest.raises(WaveError):
        order.figures_of((2, 0.36), reading_main, LONG)


def test_subckt_ports_join_continuation_lines(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(".subckt top a b\n+ c vdd vss w=1\nx1 a b c vdd vss cell\n.ends\n")
    assert order.subckt_ports(path, "top") == ["a", "b", "c", "vdd", "vss"]
    with pytest.raises(WaveError):
        order.subckt_ports(path, "other")


def test_bench_without_its_environment_fails():
    root = Path(__file__).resolve().parent.parent
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(root / "benches" / "order.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "detect_ok" not in result.stdout


def test_clear_width_from_ckb_fall_to_ckd_rise():
    clk625 = np.where((TIME % 1.6e-9) < 0.8e-9, VDD, 0.0)
    ckb = np.where(((TIME - 8e-12) % 1.6e-9) < 0.8e-9, 0.0, VDD)
    ckd = np.where(((TIME - 56e-12) % 1.6e-9) < 0.8e-9, VDD, 0.0)
    width = order.clear_width(TIME, clk625, ckb, ckd, VDD, [0.1e-9, 1.6e-9])
    assert width == pytest.approx(48e-12, abs=1e-12)
    with pytest.raises(WaveError):
        order.clear_width(TIME, clk625, ckb, np.zeros_like(TIME), VDD, [1.6e-9])


def test_readers_reject_runs_with_missing_columns():
    columns = {"time": TIME, "xl.ref": clock(0.0), "xl.refd": clock(0.0)}
    with pytest.raises(WaveError):
        order.read_probe(columns, VDD, 0.5e-9)
    with pytest.raises(WaveError):
        order.read_long(columns, VDD)


def test_probe_of_a_locked_line_reads_its_delay_and_offset():
    columns = {"time": TIME, "xl.ref": clock(0.0), "xl.refd": clock(10e-12), "xl.fbd": clock(13e-12),
               "clk625": clock(0.0), "xl.vbn": np.full_like(TIME, 0.3), "xl.vbp": np.full_like(TIME, 0.35)}
    columns.update({f"xl.ph{tap}": clock(tap_rise(tap, 96e-12)) for tap in range(TAPS)})
    reading = order.read_probe(columns, VDD, 0.5e-9)
    assert reading["full"] and reading["delay"] == pytest.approx(96e-12, abs=0.1e-12)
    assert reading["offset"] == pytest.approx(3e-12, abs=0.05e-12)
    columns["xl.ph2"] = 0.5 * columns["xl.ph2"]
    assert not order.read_probe(columns, VDD, 0.5e-9)["full"]


def test_cpu_minutes_count_the_children():
    before = order.cpu_minutes()
    subprocess.run([sys.executable, "-c", "sum(range(5_000_000))"], check=True)
    assert order.cpu_minutes() > before


def test_deck_loads_the_line_and_clocks_the_detector_from_the_divider():
    text = order.deck("header.spice", "cells.spice", "probe0", 5, 0.345, 1e-9, order.PROBE_NETS)
    lines = text.splitlines()
    assert lines[0] == "* order bench: probe0"
    assert any(line.endswith("loaded_line.spice") for line in lines if line.startswith(".include"))
    assert not any("lulvane" in line or " pfd" in line or " cp" in line for line in lines)
    assert "xdiv xl.ck clk625 vdd 0 div8" in lines
    instance = next(line for line in lines if line.startswith("xl "))
    assert instance.split()[-1] == "loaded_line" and " clk625 " in instance
    assert "vband0 band0source 0 {vdd}" in lines and "vband1 band1source 0 0" in lines
    assert "vband2 band2source 0 {vdd}" in lines
    assert "vctrl vctrl 0 0.34500" in lines
    for line in lines:
        if line[:1] == "r":
            assert "res_scale" in line, line
        if line[:1] == "c":
            assert "cap_scale" in line or "wire_scale" in line, line
    assert " uic" not in text and ".ic v(xl.ck)={vdd} v(xl.ckb)=0" in text
    assert "tran 2p 1000p 0 2p" in lines


def test_long_detector_sits_on_the_taps_in_the_order_of_a_line_at_one_and_a_half_periods():
    extra = order.long_detector()
    fields = extra[0].split()
    assert fields[1:3] == ["xl.refd", "xl.fbd"]
    assert fields[3:11] == [f"xl.ph{tap}" for tap in (0, 3, 6, 1, 4, 7, 2, 5)]
    text = order.deck("header.spice", "cells.spice", "long", 2, 0.35, 1e-9, ["xl.ref"], extra=extra)
    assert "cwirelong0_logic long0_logic 0 {0.15f*wire_scale}" in text.splitlines()


def test_deck_fails_when_the_loaded_line_lacks_a_port(monkeypatch):
    ports = order.subckt_ports(order.ROOT / "benches" / "loaded_line.spice", "loaded_line")
    monkeypatch.setattr(order, "subckt_ports", lambda path, name: [port for port in ports if port != "w3"])
    with pytest.raises(WaveError):
        order.deck("header.spice", "cells.spice", "probe0", 0, 0.35, 1e-9, order.PROBE_NETS)
    monkeypatch.setattr(order, "subckt_ports", lambda path, name: ports + ["spare"])
    with pytest.raises(WaveError):
        order.deck("header.spice", "cells.spice", "probe0", 0, 0.35, 1e-9, order.PROBE_NETS)
