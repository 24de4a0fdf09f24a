import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))

from checks import (boundaries_crossed, code_distance, decode_code, gray_to_binary,  # noqa: E402
                    held_recently, step_faults)


def setting(code):
    pair, step = divmod(code, 8)
    if pair % 2 == 0:
        even, odd, units = pair // 2, pair // 2, step
    else:
        odd = pair // 2
        even, units = (odd + 1) % 4, 8 - step
    return even, odd, (1 << units) - 1


def walk(codes):
    """Glitch-free settings through a list of adjacent codes, with the boundary's extra cycle."""
    samples = [setting(codes[0])]
    for code in codes[1:]:
        target = setting(code)
        previous = samples[-1]
        if target[2] != previous[2] and target[:2] != previous[:2]:
            options = [(*previous[:2], target[2]), (*target[:2], previous[2])]
            ends = (decode_code(*previous), code)
            samples.append(next(option for option in options if decode_code(*option) in ends))
        samples.append(target)
    return samples


@pytest.mark.parametrize("code", [0, 1, 7, 8, 9, 15, 16, 31, 32, 40, 55, 56, 63])
def test_decode_known_codes(code):
    assert decode_code(*setting(code)) == code


def test_decode_rejects_broken_thermometer_and_far_pair():
    assert decode_code(0, 0, 0b0101) is None
    assert decode_code(0, 2, 0b0011) is None


def test_code_distance_sign_and_wrap():
    assert code_distance(7, 8) == 1
    assert code_distance(8, 7) == -1
    assert code_distance(63, 0) == 1
    assert code_distance(0, 63) == -1
    assert code_distance(0, 20) == 20
    assert code_distance(20, 0) == -20


def test_gray_codes():
    assert [gray_to_binary(value) for value in (0, 1, 3, 2, 6, 0b010000, 0b100000)] == [0, 1, 2, 3, 4, 31, 63]


def test_clean_walk_both_ways_has_no_fault():
    upward = walk(list(range(0, 64)) + [0])
    downward = walk([0] + list(range(63, -1, -1)))
    assert step_faults(upward) == []
    assert step_faults(downward) == []
    assert boundaries_crossed(upward) == ({8, 16, 24, 32, 40, 48, 56, 64}, set())
    assert boundaries_crossed(downward) == (set(), {8, 16, 24, 32, 40, 48, 56, 64})


def test_select_with_weight_is_caught_at_7_to_8():
    samples = [setting(7), setting(8)]
    reasons = [reason for _, reason in step_faults(samples)]
    assert "select and weight together" in reasons


def test_select_under_current_is_caught_both_sides():
    even_loaded = [(0, 0, 0b0011), (1, 0, 0b0011)]
    odd_loaded = [(1, 0, 0b0011), (1, 1, 0b0011)]
    assert "even select moved under current" in [reason for _, reason in step_faults(even_loaded)]
    assert "odd select moved under current" in [reason for _, reason in step_faults(odd_loaded)]


def test_two_units_at_once_is_caught():
    reasons = [reason for _, reason in step_faults([setting(2), setting(4)])]
    assert "more than one unit" in reasons


def test_held_recently_keeps_old_and_new():
    history = [(0, 5), (100, 6), (200, 7), (300, 8)]
    assert held_recently(history, 250, 100) == {6, 7}
    assert held_recently(history, 150, 10) == {6}
    assert 48 not in held_recently(history, 305, 120)
