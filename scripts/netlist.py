#!/usr/bin/env python3
"""Netlist xschem leaf cells and add the local wire load to every inner net."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WIRE_CAP = "0.15f"


def run_xschem(schematic, out_dir):
    name = schematic.stem
    raw = f"{name}.raw.spice"
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
               "-o", str(out_dir), "--netlist_filename", raw, str(schematic)]
    result = subprocess.run(command, capture_output=True, text=True)
    text = (out_dir / raw).read_text() if (out_dir / raw).exists() else ""
    (out_dir / raw).unlink(missing_ok=True)
    if result.returncode != 0 or "IS MISSING" in text or ".subckt" not in text:
        sys.stderr.write(result.stdout + result.stderr + text)
        raise SystemExit(f"netlist: xschem failed on {schematic}")
    return text


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def node_count(card):
    letter = card[0].lower()
    if letter in "rcl":
        return 2
    if letter == "n":
        return 4
    if letter in "vieb":
        return 2
    return None


def inner_nets(lines, ports):
    nets = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        if fields[0][0].lower() == "x":
            nodes = [f for f in fields[1:] if "=" not in f][:-1]
        else:
            count = node_count(fields[0])
            if count is None:
                raise SystemExit(f"netlist: no rule for the card {fields[0]}")
            nodes = fields[1:1 + count]
        for node in nodes:
            if node not in ports and node != "0" and node not in nets:
                nets.append(node)
    return nets


def add_wire_load(text, wire_scale):
    lines = join_continuations(text)
    head = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt"))
    tail = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    ports = [p for p in lines[head].split()[2:] if "=" not in p]
    if "vss" not in ports:
        raise SystemExit(f"netlist: {lines[head].split()[1]} has no vss port")
    body = lines[head + 1:tail]
    loads = [f"Cwire_{re.sub(r'[^A-Za-z0-9_]', '_', net)} {net} vss {{{WIRE_CAP}*wire_scale}}"
             for net in inner_nets(body, ports)]
    out = [f".param wire_scale={wire_scale}"] + lines[:tail]
    if loads:
        out += ["* local wire load"] + loads
    out += lines[tail:]
    return "\n".join(line for line in out if line.strip() != ".end") + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("schematics", nargs="*", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "netlists")
    parser.add_argument("--wire-scale", default=os.environ.get("WIRE_SCALE", "1"))
    args = parser.parse_args()
    schematics = args.schematics or sorted((ROOT / "xschem").glob("*.sch"))
    args.out.mkdir(parents=True, exist_ok=True)
    for schematic in schematics:
        text = add_wire_load(run_xschem(schematic.resolve(), args.out), args.wire_scale)
        handle, temporary = tempfile.mkstemp(dir=args.out, suffix=".tmp")
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, args.out / f"{schematic.stem}.spice")
        print(f"netlist: {schematic.stem}")


if __name__ == "__main__":
    main()
