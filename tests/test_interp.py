import subprocess
import sys

import numpy as np
import pytest

from benches.interp import (CODES, LSB, PERIOD, code_controls, code_sequence, control_events, edge_delays,
                            largest_step, line_delay, linearity, lock_point, measure, settled, summing_edge)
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
    path.write_text("time v(ph0) v(out)\n0 0 0\n1e-12 0.7 0\n2e-12 0.7 0.7\n")
    _, windows = control_events(code_sequence())
    with pytest.raises(WaveError):
        measure(path, windows, 0.7)


def test_bench_without_environment_fails(tmp_path):
    result = subprocess.run([sys.executable, "benches/interp.py"], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0


def test_line_delay_pairs_by_count():
    time = np.arange(0, 1.2e-9, 0.5e-12)
    ckp = square(time, np.arange(6) * PERIOD + 10e-12)
    ph4 = square(time, np.arange(5) * PERIOD + 10e-12 + 230e-12)
    assert line_delay(time, ckp, ph4, 0.35) == pytest.approx(230e-12, abs=0.1e-12)


def test_stopped_line_fails():
    time = np.arange(0, 1e-9, 0.5e-12)
    with pytest.raises(WaveError):
        line_delay(time, square(time, [10e-12, 210e-12]), np.zeros_like(time), 0.35)


def test_lock_point_interpolates_on_a_falling_curve():
    vctrls = [0.2, 0.3, 0.4, 0.5]
    delays = [160e-12, 120e-12, 90e-12, 70e-12]
    assert lock_point(vctrls, delays) == pytest.approx(0.3 + 0.1 * 20 / 30)
    assert lock_point(vctrls, [d + 100e-12 for d in delays]) is None
    assert lock_point(vctrls, delays[::-1]) is None
