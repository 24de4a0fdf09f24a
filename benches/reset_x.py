#!/usr/bin/env python3
"""Reset test of the logic in Icarus: counts dout bits that are x or z after reset."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.cpu import children_minutes  # noqa: E402

WIDTH = 39
STEPS = ("held_no_clock", "held_inputs_x", "held_bus_high", "held_inputs_low",
         "released_inputs_low")
LINE = re.compile(r"^dout (\w+) ([01xzXZ]+)$")


class ResetError(Exception):
    pass


def unknown_bits(text):
    """Total x and z bits over the dout lines of every expected step."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            name, bits = match.groups()
            if len(bits) != WIDTH:
                raise ResetError(f"step {name}: {len(bits)} bits, expected {WIDTH}")
            if name in found:
                raise ResetError(f"step {name} printed twice")
            found[name] = bits
        elif line.startswith("dout"):
            raise ResetError(f"unparsed line: {line!r}")
    missing = [name for name in STEPS if name not in found]
    if missing:
        raise ResetError(f"steps missing: {', '.join(missing)}")
    if "done" not in text.split():
        raise ResetError("the testbench did not finish")
    return {name: sum(bit in "xzXZ" for bit in found[name]) for name in STEPS}


def run(work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetError(f"{tool} not found")
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise ResetError("no RTL in rtl/")
    image = work / "reset_x.vvp"
    compile_command = ["iverilog", "-g2012", "-s", "reset_x", "-o", str(image),
                       *sources, str(ROOT / "benches" / "reset_x.sv")]
    result = subprocess.run(compile_command, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise ResetError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            timeout=120)
    (work / "reset_x.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetError(f"vvp failed:\n{result.stdout}{result.stderr}")
    return unknown_bits(result.stdout)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset_x"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        counts = run(work)
    except (ResetError, OSError, subprocess.TimeoutExpired) as error:
        print(f"reset_x: {error}", file=sys.stderr)
        return 1
    for name, count in counts.items():
        print(f"{name}: {count} unknown")
    print(f"unknown_outputs = {sum(counts.values())}")
    print(f"cpu_min = {children_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
