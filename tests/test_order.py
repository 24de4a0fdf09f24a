import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import order
from benches.order import PERIOD, TAPS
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


def test_taps_in_lock_are_25_ps_apart():
    rises = [order.tap_rise(tap, PERIOD / 2) for tap in range(TAPS)]
    assert rises == pytest.approx([0, 25e-12, 50e-12, 75e-12, 100e-12, 125e-12, 150e-12, 175e-12], abs=1e-15)


def test_taps_of_a_line_at_one_and_a_half_periods():
    assert order.tap_rise(1, 1.5 * PERIOD) == pytest.approx(75e-12)
    assert order.tap_rise(5, 1.5 * PERIOD) == pytest.approx(175e-12)
    assert order.tap_rise(0, 1.5 * PERIOD) == pytest.approx(0, abs=1e-15)
    with pytest.raises(WaveError):
        order.tap_rise(8, PERIOD / 2)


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


def test_word_puts_bit_k_at_weight_2_to_the_k():
    assert order.word([1, 0, 0, 0, 0, 0, 0, 0]) == 1
    assert order.word([0, 0, 0, 0, 0, 0, 0, 1]) == 128
    assert order.word([1] * 8) == 255
    with pytest.raises(WaveError):
        order.word([0, 2])


@pytest.mark.parametrize("shift", [10e-12, -10e-12, 20e-12])
def test_offset_has_the_sign_of_a_late_fb(shift):
    ref = clock(0.0)
    fb = clock(shift)
    assert order.offset(TIME, fb, ref, VDD, 0.3e-9) == pytest.approx(shift, abs=0.05e-12)


def test_delay_of_a_known_shift_and_of_an_output_that_never_moves():
    source = clock(0.0)
    assert order.delay(TIME, source, clock(12e-12), VDD, 0.3e-9) == pytest.approx(12e-12, abs=0.05e-12)
    with pytest.raises(WaveError):
        order.delay(TIME, source, np.zeros_like(TIME), VDD, 0.3e-9)


def test_line_delay_sums_the_four_stages():
    ckp = clock(0.0)
    for line in (PERIOD / 2, 1.5 * PERIOD):
        taps = [clock(order.tap_rise(tap, line)) for tap in range(TAPS)]
        assert order.line_delay(TIME, ckp, taps, VDD, 0.3e-9) == pytest.approx(line, abs=0.1e-12)


def reading(order_bits=0, early=0, late=0, offset=0.0, lead=None):
    return {"order": order_bits, "win_early": early, "win_late": late, "raw_early": early, "raw_late": late,
            "offset": offset, "delta": 11e-12, "line_delay": 100e-12, "lead": lead}


def good_readings():
    return {case[0]: reading(case[3], case[4] or 0, case[5] or 0, case[2], case[6]) for case in order.CASES}


def test_figures_pass_only_when_every_case_reads_right():
    figures = order.figures_of(good_readings(), (3, 0.45))
    assert figures["detect_ok"] == 1 and figures["window_ok"] == 1
    assert figures["order_long_bits"] == 255 and figures["order_lock_bits"] == 0
    assert figures["delta_ps"] == pytest.approx(11)


def test_early_and_late_swapped_fail():
    readings = good_readings()
    readings["late20"] = reading(0, 1, 0, 20e-12, 0)
    readings["early20"] = reading(0, 0, 1, -20e-12, 1)
    figures = order.figures_of(readings, (3, 0.45))
    assert figures["detect_ok"] == 0 and figures["window_ok"] == 0


def test_a_lead_bit_of_the_wrong_sign_or_undecided_fails():
    for value in (0, None):
        readings = good_readings()
        readings["early10"]["lead"] = value
        assert order.figures_of(readings, (3, 0.45))["detect_ok"] == 0


def test_undecided_level_is_none_but_missing_data_is_an_error():
    middle = np.full_like(TIME, VDD / 2)
    assert order.level_or_none(TIME, middle, 0, 1e-9, VDD) is None
    with pytest.raises(WaveError):
        order.level_or_none(TIME, middle, 3e-9, 4e-9, VDD)


def test_one_wrong_order_bit_fails_either_way():
    for case, bits in (("lock", 0x80), ("long", 0x7F)):
        readings = good_readings()
        readings[case]["order"] = bits
        assert order.figures_of(readings, (3, 0.45))["detect_ok"] == 0


def test_held_bit_that_disagrees_with_the_cycle_reads_fails():
    readings = good_readings()
    readings["lock"]["win_late"] = 1
    readings["lock"]["raw_late"] = 0
    assert order.figures_of(readings, (3, 0.45))["detect_ok"] == 0
    readings = good_readings()
    readings["late10"]["raw_early"] = None
    assert order.figures_of(readings, (3, 0.45))["detect_ok"] == 0


def test_a_case_run_at_the_wrong_offset_or_missing_is_an_error():
    readings = good_readings()
    readings["late10"]["offset"] = 5e-12
    with pytest.raises(WaveError):
        order.figures_of(readings, (3, 0.45))
    readings = good_readings()
    del readings["early20"]
    with pytest.raises(WaveError):
        order.figures_of(readings, (3, 0.45))


def test_cases_are_placed_from_the_offset_of_the_first_run():
    placed = {}

    def simulate(case, ref_rise):
        placed[case[0]] = ref_rise
        return {"offset": 7e-12 - ref_rise}

    readings = order.run_cases(simulate, 0.0)
    for case in order.CASES:
        if case[4] is not None:
            assert readings[case[0]]["offset"] == pytest.approx(case[2], abs=1e-15)
    assert placed["late20"] == pytest.approx(-13e-12)


def step(vctrl, delay, full=True, offset=0.0):
    return {"vctrl": vctrl, "delay": delay if full else math.inf, "offset": offset, "full": full,
            "vbn": vctrl, "vbp": 0.7 - vctrl}


def test_lock_point_interpolates_between_full_swing_steps():
    steps = [step(0.25, 0, False), step(0.3, 120e-12, offset=10e-12), step(0.4, 80e-12, offset=-10e-12)]
    vctrl, offset, (vbn, vbp) = order.lock_point(steps)
    assert vctrl == pytest.approx(0.35)
    assert offset == pytest.approx(0.0, abs=1e-15)
    assert (vbn, vbp) == pytest.approx((0.35, 0.35))
    rising = [step(0.3, 80e-12), step(0.4, 120e-12)]
    assert order.lock_point(rising)[0] == pytest.approx(0.35)
    assert order.lock_point([step(0.3, 0, False), step(0.4, 0, False)]) is None


def test_search_moves_towards_the_band_that_reaches_half_a_period():
    def line(fast_band):
        tried = []

        def measure(band, levels):
            tried.append(band)
            centre = 100e-12 + 15e-12 * (band - fast_band)
            return [step(levels[0], centre + 10e-12), step(levels[-1], centre - 10e-12)]
        return measure, tried

    for fast_band, path in ((0, [1, 0]), (3, [1, 2, 3])):
        measure, tried = line(fast_band)
        assert order.find_lock(measure, VDD)[0] == fast_band and tried == path


def test_search_fails_when_no_band_reaches_or_nothing_swings():
    with pytest.raises(WaveError):
        order.find_lock(lambda band, levels: [step(0.3, 130e-12), step(0.5, 110e-12)], VDD)
    with pytest.raises(WaveError):
        order.find_lock(lambda band, levels: [step(0.3, 0, False), step(0.5, 0, False)], VDD)


def test_staircase_and_case_readers_reject_missing_columns():
    with pytest.raises(WaveError):
        order.read_staircase({"time": TIME, "ckp": clock(0.0)}, [0.3], VDD)
    with pytest.raises(WaveError):
        order.read_case({"time": TIME, "ref": clock(0.0), "fb": clock(0.0)}, VDD, False)


def test_bench_without_its_environment_fails():
    root = Path(__file__).resolve().parent.parent
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(root / "benches" / "order.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "detect_ok" not in result.stdout
