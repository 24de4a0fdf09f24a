import subprocess
import sys

import numpy as np
import pytest

from benches import interp_codes
from benches.interp_codes import (CODES, PERIOD, adjacent, code_controls, code_sequence, control_events)
from benches.interp_post import (LSB, code_steps, edge_delays, grid_error, held_delays, linearity, measure,
                                 parse_log, summing_edge, tap_positions)
from benches.waves import WaveError

VDD = 0.7
STEP = 0.5e-12


def square(time, rises, level=VDD, width=PERIOD / 2, edge=10e-12):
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


def test_sequence_crosses_every_boundary_both_ways():
    sequence = code_sequence()
    pairs = list(zip(sequence, sequence[1:]))
    up = {code for previous, code in pairs if adjacent(previous, code) == 1 and code % 8 == 0}
    down = {previous for previous, code in pairs if adjacent(previous, code) == -1 and previous % 8 == 0}
    assert up == down == set(range(0, CODES, 8))
    assert sorted(set(sequence[:CODES])) == list(range(CODES))


def test_adjacent_codes():
    assert adjacent(5, 6) == 1
    assert adjacent(63, 0) == 1
    assert adjacent(0, 63) == -1
    assert adjacent(56, 55) == -1
    assert adjacent(63, 56) == 0


def test_select_moves_only_at_zero_weight():
    events, _ = control_events(code_sequence())
    for before, after in zip(events, events[1:]):
        if after[1] != before[1]:
            assert after[3] == 8 and before[3] == 8
        if after[2] != before[2]:
            assert after[3] == 0 and before[3] == 0


def test_generated_sources_are_current():
    assert interp_codes.OUTPUT.read_text() == interp_codes.text()


def test_known_staircase():
    delays = np.arange(CODES) * LSB + 30e-12
    delays[5] += 1.5 * LSB
    inl, dnl = linearity(delays % PERIOD)
    assert inl == pytest.approx(1.5 * (1 - 1 / CODES), abs=1e-9)
    assert dnl == pytest.approx(1.5, abs=1e-9)


def test_half_period_gain_error_is_caught():
    inl, dnl = linearity(np.arange(CODES) * LSB / 2)
    assert dnl == pytest.approx(CODES / 2 - 0.5, rel=1e-6)
    assert inl > 10


def test_swapped_sign_is_caught():
    inl, dnl = linearity((40e-12 - np.arange(CODES) * LSB) % PERIOD)
    assert inl > 10
    assert dnl > 10


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_error_of_either_sign(sign):
    delays = np.arange(CODES) * LSB
    delays[10] += sign * 0.8 * LSB
    delays[40] -= sign * 1.2 * LSB
    inl, _ = linearity(delays)
    assert inl == pytest.approx(1.2 - 0.4 / CODES, abs=1e-9)


def sweep(sequence, code_delay, glitch=None, extra=None):
    """Taps 25 ps apart, and out rising code_delay(code) after ph0 in every code window.

    extra(index) adds to the delay in the window of that index.
    """
    _, windows = control_events(sequence)
    stop = windows[-1][1] + PERIOD
    time = np.arange(0, stop, STEP)
    first = 30e-12
    ph0 = first + np.arange(int(stop / PERIOD) + 1) * PERIOD
    columns = {"time": time, "refclk": square(time, ph0)}
    for k in range(8):
        columns[f"tap{k}"] = square(time, ph0 + k * PERIOD / 8)
    rises = []
    for index, (start, end, code) in enumerate(windows):
        delay = code_delay(code) + (extra(index) if extra else 0.0)
        for edge in ph0[(ph0 >= start - delay) & (ph0 < end - delay)]:
            rises.append(edge + delay)
    if glitch is not None:
        rises.append(glitch)
    columns["piout"] = square(time, sorted(rises), width=PERIOD / 4)
    columns["sump"] = 0.3 + 0.1 * np.sin(2 * np.pi * time / PERIOD)
    return columns


def short_sequence():
    return [0, 1, 2, 3, 2]


def test_steps_of_a_known_sweep():
    delays = {0: 10e-12, 1: 10e-12 + 0.6 * LSB, 2: 10e-12 + 2.0 * LSB, 3: 10e-12 + 3.0 * LSB}
    columns = sweep(short_sequence(), delays.get)
    _, windows = control_events(short_sequence())
    edges, values = edge_delays(columns["time"], columns["tap0"], columns["piout"], VDD / 2)
    held = held_delays(edges, values, windows)
    steps, largest = code_steps(edges, values, held)
    assert steps == pytest.approx([0.6, 1.4, 1.0, 1.0], abs=0.01)
    assert max(largest) == pytest.approx(1.4, abs=0.01)


def test_a_step_back_is_negative():
    delays = {0: 10e-12, 1: 10e-12 - 0.5 * LSB, 2: 10e-12 + 1.0 * LSB, 3: 10e-12 + 2.0 * LSB}
    columns = sweep(short_sequence(), delays.get)
    _, windows = control_events(short_sequence())
    edges, values = edge_delays(columns["time"], columns["tap0"], columns["piout"], VDD / 2)
    steps, _ = code_steps(edges, values, held_delays(edges, values, windows))
    assert steps[0] == pytest.approx(-0.5, abs=0.01)
    assert min(steps) < 0


def test_glitch_counts_as_half_a_period():
    delays = {code: 10e-12 + code * LSB for code in range(4)}
    _, windows = control_events(short_sequence())
    columns = sweep(short_sequence(), delays.get, glitch=windows[2][0] + 100e-12)
    edges, values = edge_delays(columns["time"], columns["tap0"], columns["piout"], VDD / 2)
    _, largest = code_steps(edges, values, held_delays(edges, values, windows))
    assert max(largest) == pytest.approx(PERIOD / 2 / LSB)


def test_missing_code_window_fails():
    _, windows = control_events(short_sequence())
    edges = np.array([windows[0][0] + 10e-12, windows[1][0] + 10e-12])
    with pytest.raises(WaveError):
        held_delays(edges, np.zeros(2), windows)


def test_measure_of_a_full_sweep():
    def delay(code):
        # a bow of 1.5 LSB at code 16 and a segment 20% wide
        return 10e-12 + code * LSB + 1.5 * LSB * np.sin(np.pi * code / CODES) ** 2 * (code < 32)

    figures = measure(sweep(code_sequence(), delay), VDD)
    ideal = np.array([delay(code) - code * LSB for code in range(CODES)])
    expected = np.max(np.abs(ideal - ideal.mean())) / LSB
    assert figures["inl_lsb"] == pytest.approx(expected, abs=0.02)
    assert figures["max_step_lsb"] > 1.05
    assert figures["min_step_lsb"] < 0.95
    assert figures["line_delay_ps"] == pytest.approx(100, abs=0.5)
    assert figures["tap_grid_ps"] == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_inl_is_the_worse_sweep(order):
    def delay(code):
        return 10e-12 + code * LSB

    up_window = 1 + 20
    down_window = CODES + 1 + (CODES - 1 - 40)
    larger, smaller = (up_window, down_window) if order == 1 else (down_window, up_window)
    bumps = {larger: 1.0 * LSB, smaller: 0.5 * LSB}
    figures = measure(sweep(code_sequence(), delay, extra=lambda index: bumps.get(index, 0.0)), VDD)
    assert figures["inl_lsb"] == pytest.approx(1.0 * (1 - 1 / CODES), abs=0.01)
    assert figures["sweep_gap_lsb"] == pytest.approx(1.0, abs=0.01)


def test_summing_edge_of_a_known_ramp():
    time = np.arange(0, 400e-12, 0.1e-12)
    value = np.clip((time - 100e-12) / 50e-12, 0, 1) * 0.25 + 0.3
    assert summing_edge(time, value, 0, 400e-12) == pytest.approx(40e-12, abs=0.2e-12)


def test_flat_summing_node_fails():
    time = np.arange(0, 400e-12, 1e-12)
    with pytest.raises(WaveError):
        summing_edge(time, np.full_like(time, 0.3), 0, 400e-12)


def test_tap_positions_and_grid_of_one_late_tap():
    time = np.arange(0, 2e-9, STEP)
    shifts = [k * PERIOD / 8 + (3e-12 if k == 5 else 0) for k in range(8)]
    taps = [square(time, 30e-12 + s + np.arange(10) * PERIOD) for s in shifts]
    positions = tap_positions(time, taps, VDD / 2, 400e-12)
    assert positions == pytest.approx(shifts, abs=0.1e-12)
    assert grid_error(positions) == pytest.approx(3e-12 * 7 / 8, abs=0.1e-12)


LOG = """interpread 2 4 0.35 1 9.8E-11 9.9E-11 9.95E-11
interpread 4 3 0.34 1 9.96E-11 9.98E-11 9.99E-11
interplock 3 0.34
cpu_min = 2.000
"""


def test_parse_log():
    reads, lock = parse_log(LOG)
    assert len(reads) == 2
    assert lock["band"] == 3 and lock["vctrl_v"] == pytest.approx(0.34)
    assert lock["delay_ps"] == pytest.approx(100.0, abs=0.01)


@pytest.mark.parametrize("text", [
    LOG.replace("9.96E-11", "nan?"),
    LOG.replace("interplock 3 0.34\n", ""),
    LOG + "interperror band 3 does not swing at 0.2 V\n",
    LOG.replace("interplock 3 0.34", "interplock 3 0.30"),
])
def test_garbled_or_failed_log_fails(text):
    with pytest.raises(WaveError):
        parse_log(text)


def test_post_without_sweep_fails(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    result = subprocess.run([sys.executable, "benches/interp_post.py"], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7", "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "sweep.txt" in result.stderr


def test_post_without_environment_fails(tmp_path):
    result = subprocess.run([sys.executable, "benches/interp_post.py"], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
