import subprocess
import sys

import numpy as np
import pytest

from benches import interp, line
from benches.interp import (CODES, LSB, PERIOD, code_controls, code_sequence, control_events, edge_delays,
                            grid_error, largest_step, linearity, lock_vctrl, measure, mux_skew, product_deck,
                            search_band, settled, summing_edge, tap_positions)
from benches.waves import WaveError


def square(time, rises, level=0.7, width=PERIOD / 2, edge=10e-12):
    """A clock that rises at each of the given times, with linear edges."""
    value = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge, 0, 1)
        down = np.clip((time - rise - width) / edge, 0, 1)
        value += level * (up - down)
    return value


def test_code_mapping():
    assert code_controls(0) == (0, 0, 0)
    assert code_controls(7) == (0, 0, 7)
    assert code_controls(8) == (1, 0, 8)
    assert code_controls(15) == (1, 0, 1)
    assert code_controls(16) == (1, 1, 0)
    assert code_controls(63) == (0, 3, 1)
    with pytest.raises(ValueError):
        code_controls(64)


def test_select_moves_only_at_zero_weight():
    events, _ = control_events(code_sequence())
    for before, after in zip(events, events[1:]):
        if after[1] != before[1]:
            assert after[3] == 8 and before[3] == 8
        if after[2] != before[2]:
            assert after[3] == 0 and before[3] == 0


def test_known_staircase():
    delays = np.arange(CODES) * LSB + 30e-12
    delays[5] += 1.5 * LSB
    inl, dnl, error = linearity(delays % PERIOD)
    assert inl == pytest.approx(1.5 * (1 - 1 / CODES), abs=1e-9)
    assert dnl == pytest.approx(1.5, abs=1e-9)
    assert np.argmax(np.abs(error)) == 5


def test_half_period_gain_error_is_caught():
    delays = np.arange(CODES) * LSB / 2
    inl, dnl, _ = linearity(delays)
    assert dnl == pytest.approx(CODES / 2 - 0.5, rel=1e-6)
    assert inl > 10


def test_swapped_sign_is_caught():
    delays = (40e-12 - np.arange(CODES) * LSB) % PERIOD
    inl, dnl, _ = linearity(delays)
    assert inl > 10
    assert dnl > 10


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_error_of_either_sign(sign):
    delays = np.arange(CODES) * LSB
    delays[10] += sign * 0.8 * LSB
    delays[40] -= sign * 1.2 * LSB
    inl, _, error = linearity(delays)
    assert np.argmax(np.abs(error)) == 40
    assert inl == pytest.approx(1.2 - 0.4 / CODES, abs=1e-9)


def test_edges_against_ph0():
    time = np.arange(0, 1e-9, 0.5e-12)
    ph0 = square(time, np.arange(5) * PERIOD + 20e-12)
    out = square(time, np.arange(5) * PERIOD + 20e-12 + 37e-12)
    edges, delays = edge_delays(time, ph0, out, 0.35)
    assert np.allclose(delays, 37e-12, atol=0.1e-12)
    _, early = edge_delays(time, out, ph0, 0.35)
    assert np.allclose(early, PERIOD - 37e-12, atol=0.1e-12)


@pytest.mark.parametrize("jumps", [(0.5, 2.5), (2.5, 0.5)])
def test_largest_step_in_either_order(jumps):
    delays = np.array([10e-12, 10e-12 + jumps[0] * LSB, 10e-12 + (jumps[0] + jumps[1]) * LSB])
    edges = np.arange(3) * PERIOD + delays
    assert largest_step(edges, delays) == pytest.approx(2.5)
    down = delays[::-1]
    assert largest_step(np.arange(3) * PERIOD + down, down) == pytest.approx(2.5)


def test_glitch_counts_as_half_a_period():
    edges = np.array([0.0, PERIOD, PERIOD + 30e-12, 2 * PERIOD])
    delays = np.array([0.0, 0.0, 30e-12, 0.0])
    assert largest_step(edges, delays) == pytest.approx(CODES / 2)


def test_settled_takes_the_last_edge_and_needs_one():
    edges = np.array([100e-12, 300e-12, 500e-12])
    delays = np.array([1e-12, 2e-12, 3e-12])
    assert settled(edges, delays, [(0.0, 400e-12, 7)]) == [(7, 2e-12)]
    with pytest.raises(WaveError):
        settled(edges, delays, [(600e-12, 800e-12, 8)])


def test_summing_edge_of_a_known_ramp():
    time = np.arange(0, 400e-12, 0.5e-12)
    value = square(time, [50e-12], edge=40e-12)
    assert summing_edge(time, value, 0, 400e-12) == pytest.approx(32e-12, abs=0.2e-12)


def test_flat_summing_node_fails():
    time = np.arange(0, 400e-12, 0.5e-12)
    with pytest.raises(WaveError):
        summing_edge(time, np.full_like(time, 0.6), 0, 400e-12)


def test_missing_wave_file_fails(tmp_path):
    _, windows = control_events(code_sequence())
    with pytest.raises(WaveError):
        measure(tmp_path / "waves.dat", windows, 0.7)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "waves.dat"
    path.write_text("time tap0 piout\n0 0 0\n1e-12 0.7 0\n2e-12 0.7 0.7\n")
    _, windows = control_events(code_sequence())
    with pytest.raises(WaveError):
        measure(path, windows, 0.7)


def test_bench_without_environment_fails(tmp_path):
    result = subprocess.run([sys.executable, "benches/interp.py"], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0


def fake_line(delays):
    """A line whose delay at (band, vctrl) comes from a table, recording each read."""
    reads = []

    def delay(band, vctrl):
        reads.append((band, vctrl))
        return delays(band, vctrl)
    return delay, reads


def test_search_takes_the_slowest_early_band():
    delay, reads = fake_line(lambda band, vctrl: (80 + 5 * band) * 1e-12)
    assert search_band(delay, 0.35, 0.5, 100e-12) == 3
    assert len(reads) == 3


def test_search_falls_back_to_band_0_at_the_top():
    delay, reads = fake_line(lambda band, vctrl: (110 + 5 * band - (40 if vctrl > 0.4 else 0)) * 1e-12)
    assert search_band(delay, 0.35, 0.5, 100e-12) == 0
    assert reads[-1] == (0, 0.5)


def test_search_counts_a_stopped_line_as_late():
    delay, _ = fake_line(lambda band, vctrl: None if band >= 2 else (90 + 5 * band) * 1e-12)
    assert search_band(delay, 0.35, 0.5, 100e-12) == 1


def test_search_fails_when_band_0_is_late_at_the_top():
    delay, _ = fake_line(lambda band, vctrl: 120e-12)
    with pytest.raises(WaveError):
        search_band(delay, 0.35, 0.5, 100e-12)


@pytest.mark.parametrize("start", [0.3, 0.45])
def test_lock_vctrl_finds_a_curved_crossing(start):
    delay, reads = fake_line(lambda band, vctrl: (60 + 16 / (vctrl + 0.1)) * 1e-12)
    vctrl = lock_vctrl(delay, 2, 100e-12, 0.2, 0.5, start)
    assert vctrl == pytest.approx(0.3, abs=0.005)
    assert all(band == 2 for band, _ in reads)
    assert len(reads) <= 8


def test_lock_vctrl_fails_without_a_crossing():
    delay, _ = fake_line(lambda band, vctrl: (130 - 20 * vctrl) * 1e-12)
    with pytest.raises(WaveError):
        lock_vctrl(delay, 0, 100e-12, 0.2, 0.5, 0.35)


def test_lock_vctrl_fails_on_a_stopped_line():
    delay, _ = fake_line(lambda band, vctrl: None)
    with pytest.raises(WaveError):
        lock_vctrl(delay, 0, 100e-12, 0.2, 0.5, 0.35)


@pytest.mark.parametrize("sign", [1, -1])
def test_mux_skew_sign(sign):
    positions = np.arange(8) * PERIOD / 8
    latency = np.where(np.arange(8) % 2, 40e-12 + sign * 2e-12, 40e-12)
    delays = np.zeros(CODES)
    delays[::8] = (positions + latency) % PERIOD
    assert mux_skew(delays, positions) == pytest.approx(sign * 2e-12, abs=1e-15)


def test_grid_error_of_one_late_tap():
    positions = np.arange(8) * PERIOD / 8 + 7e-12
    positions[3] += 4e-12
    assert grid_error(positions) == pytest.approx(3.5e-12, abs=1e-15)
    assert grid_error(positions * 2) > 20e-12


def test_tap_positions_of_known_taps():
    time = np.arange(0, 1.2e-9, 0.5e-12)
    offsets = [0, 25e-12, 52e-12, 75e-12]
    taps = [square(time, np.arange(6) * PERIOD + 10e-12 + offset) for offset in offsets]
    assert np.allclose(tap_positions(time, taps, 0.35, 200e-12), offsets, atol=0.1e-12)
    with pytest.raises(WaveError):
        tap_positions(time, [taps[0], np.zeros_like(time)], 0.35, 200e-12)


def test_product_deck_drives_every_control():
    events, windows = control_events(code_sequence())
    text = product_deck("header.spice", "cells.spice", 0.7, 1, 0.35, events, windows[-1][1])
    names = ["sel_even0", "sel_even1", "sel_odd0", "sel_odd1"] + [f"w{k}" for k in range(8)]
    for name in names:
        assert f"v{name} {name}source 0 pwl(" in text
    assert "set num_threads=1" in text


def test_product_deck_fails_without_a_control_source(monkeypatch):
    events, windows = control_events(code_sequence())
    monkeypatch.setattr(line, "circuit", lambda *args: ["vdd vdd 0 {vdd}"])
    with pytest.raises(WaveError):
        product_deck("header.spice", "cells.spice", 0.7, 1, 0.35, events, windows[-1][1])


def test_every_deck_loads_the_detector_outputs():
    events, windows = control_events(code_sequence())
    decks = [product_deck("header.spice", "cells.spice", 0.7, 1, 0.35, events, windows[-1][1]),
             interp.read_deck("header.spice", "cells.spice", 0.7, 1, 0.35, "2p", "read0.txt")]
    for text in decks:
        for net in ["lead", "win_early", "win_late"] + [f"order{k}" for k in range(8)]:
            assert f"xlogic{net} 0 vdd {net} {net}logic BUFx2_ASAP7_75t_R" in text
        assert "tran 2p" in text


def test_a_line_deck_without_a_detector_output_fails(monkeypatch):
    body = ["vdd vdd 0 {vdd}", "xdut inp inn lead win_early order0 vdd 0 lulvane"]
    monkeypatch.setattr(line, "circuit", lambda *args: list(body))
    with pytest.raises(WaveError):
        interp.read_deck("header.spice", "cells.spice", 0.7, 1, 0.35, "2p", "read0.txt")


def test_local_slope_of_the_nearest_readings():
    points = [(0.2, 150e-12), (0.35, 99e-12), (0.34, 102e-12), (0.5, None)]
    assert interp.local_slope(points, 0.346) == pytest.approx(-300e-12, rel=1e-6)
    with pytest.raises(WaveError):
        interp.local_slope([(0.3, 100e-12)], 0.3)
    with pytest.raises(WaveError):
        interp.local_slope([(0.3, 100e-12), (0.4, 120e-12)], 0.35)


def test_refine_converges_with_a_wrong_slope():
    delay, reads = fake_line(lambda band, vctrl: (203 - 300 * vctrl) * 1e-12)
    vctrl = interp.refine(delay, 3, 100e-12, 0.3461, -250e-12)
    assert 203 - 300 * vctrl == pytest.approx(100, abs=0.2)
    assert len(reads) <= 3


def test_refine_fails_when_it_cannot_settle():
    delay, _ = fake_line(lambda band, vctrl: (203 - 300 * vctrl) * 1e-12)
    with pytest.raises(WaveError):
        interp.refine(delay, 3, 100e-12, 0.2, -30e-12)


def test_a_deck_aborted_at_every_ceiling_fails(monkeypatch, tmp_path):
    tried = []

    def aborted(folder, name, text):
        tried.append(text)
        raise interp.Aborted("timestep too small")
    monkeypatch.setattr(interp, "run_ngspice", aborted)
    with pytest.raises(SystemExit):
        interp.run_steps(tmp_path, "deck.sp", lambda step: f"tran {step}")
    assert tried == ["tran 2p", "tran 1p"]


def test_a_deck_aborted_once_runs_at_the_finer_ceiling(monkeypatch, tmp_path):
    def first_aborts(folder, name, text):
        if "2p" in text:
            raise interp.Aborted("timestep too small")
    monkeypatch.setattr(interp, "run_ngspice", first_aborts)
    assert interp.run_steps(tmp_path, "deck.sp", lambda step: f"tran {step}") == "1p"


def test_lock_vctrl_steps_back_from_a_stopped_window_end():
    delay, reads = fake_line(lambda band, vctrl: None if vctrl < 0.25 else (203 - 300 * vctrl) * 1e-12)
    vctrl = lock_vctrl(delay, 4, 100e-12, 0.2, 0.5, 0.4)
    assert 203 - 300 * vctrl == pytest.approx(100, abs=0.2)
    assert (4, 0.2) in reads
