import os
import subprocess
import sys

import pytest

from benches import cpu

TICK = os.sysconf("SC_CLK_TCK")


def stat(pid, name, parent, user, system, child_user=0, child_system=0):
    fields = ["S", parent, 1, 1, 0, -1, 0, 10, 0, 0, 0, user, system, child_user, child_system, 20, 0, 1, 0]
    return f"{pid} ({name}) " + " ".join(str(value) for value in fields) + "\n"


def test_seconds_of_a_known_stat():
    name, parent, seconds = cpu.parse_stat(stat(7, "ngspice", 3, 30 * TICK, 6 * TICK, TICK, 2 * TICK))
    assert (name, parent) == ("ngspice", 3)
    assert seconds == pytest.approx(39)


def test_name_with_spaces_and_parentheses():
    name, parent, seconds = cpu.parse_stat(stat(7, "a (b) c", 5, TICK, 0))
    assert (name, parent, seconds) == ("a (b) c", 5, pytest.approx(1))


def test_walks_up_to_ngspice():
    table = {10: stat(10, "sh", 9, 0, 0), 9: stat(9, "ngspice", 2, 120 * TICK, 0), 2: stat(2, "signoff", 1, 0, 0)}
    assert cpu.ngspice_minutes(10, table.__getitem__) == pytest.approx(2.0)
    assert cpu.ngspice_minutes(9, table.__getitem__) == pytest.approx(2.0)


def test_no_ngspice_above_fails():
    table = {k: stat(k, "sh", k - 1, 0, 0) for k in range(2, 20)}
    with pytest.raises(cpu.CpuError):
        cpu.ngspice_minutes(19, table.__getitem__)


@pytest.mark.parametrize("text", ["", "12 ngspice S 1 2", "12 (ngspice) S x 1 1 0 -1 0 10 0 0 0 1 2 3 4"])
def test_garbled_stat_fails(text):
    with pytest.raises(cpu.CpuError):
        cpu.parse_stat(text)


def test_missing_process_fails():
    with pytest.raises(cpu.CpuError):
        cpu.read_stat(2 ** 30)


def test_main_outside_ngspice_fails(capsys):
    assert cpu.main() != 0
    assert "no ngspice" in capsys.readouterr().err


def test_children_minutes_count_a_busy_child():
    before = cpu.children_minutes()
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    assert cpu.children_minutes() > before
