#!/usr/bin/env python3
"""CPU minutes of the simulators: the ngspice process that runs a deck, or a bench's child processes."""

import os
import resource
import sys
from pathlib import Path

LEVELS = 4


class CpuError(Exception):
    pass


def parse_stat(text):
    """Command name and CPU seconds (own and waited-for children) from one /proc/PID/stat line."""
    try:
        name = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        parent = int(fields[1])
        ticks = sum(int(value) for value in fields[11:15])
    except (ValueError, IndexError):
        raise CpuError(f"unparsed stat line: {text[:60]!r}") from None
    return name, parent, ticks / os.sysconf("SC_CLK_TCK")


def read_stat(pid):
    try:
        return Path(f"/proc/{pid}/stat").read_text()
    except OSError as error:
        raise CpuError(f"cannot read the stat of process {pid}: {error}") from None


def ngspice_minutes(start, reader=read_stat):
    """CPU minutes of the nearest ngspice among start and its parents."""
    pid = start
    for _ in range(LEVELS):
        name, parent, seconds = parse_stat(reader(pid))
        if name == "ngspice":
            return seconds / 60
        pid = parent
    raise CpuError(f"no ngspice among the {LEVELS} processes above {start}")


def children_minutes():
    """CPU minutes of the waited-for child processes of this one (ngspice, iverilog, vvp)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main():
    try:
        minutes = ngspice_minutes(os.getppid())
    except CpuError as error:
        print(f"cpu: {error}", file=sys.stderr)
        return 1
    print(f"cpu_min = {minutes:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
