import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "tests" / "logic"), str(ROOT)]

from rig import ACQUIRE, CAL_FAIL, SEARCH, status_disagreements  # noqa: E402


def status_word(state, cal_fail):
    return state << 8 | cal_fail << 3


def test_agreeing_words_pass():
    words = [status_word(SEARCH, 0), status_word(ACQUIRE, 0), status_word(CAL_FAIL, 1)]
    assert status_disagreements(words) == []


def test_cal_fail_beside_old_state_is_caught():
    words = [status_word(ACQUIRE, 0), status_word(ACQUIRE, 1), status_word(CAL_FAIL, 1)]
    assert status_disagreements(words) == [status_word(ACQUIRE, 1)]


def test_cal_fail_state_without_its_bit_is_caught():
    words = [status_word(SEARCH, 0), status_word(CAL_FAIL, 0), status_word(CAL_FAIL, 1)]
    assert status_disagreements(words) == [status_word(CAL_FAIL, 0)]


def test_other_bits_do_not_count():
    words = [status_word(CAL_FAIL, 1) | 0x37, status_word(SEARCH, 0) | 0x37 | 0xF000]
    assert status_disagreements(words) == []
