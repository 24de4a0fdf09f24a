import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches.reset_x import STEPS, ResetError, unknown_bits

ROOT = Path(__file__).resolve().parent.parent
CLEAN = "0" * 39


def log(lines):
    return "\n".join(f"dout {name} {bits}" for name, bits in lines) + "\ndone\n"


def test_clean_outputs_count_zero():
    counts = unknown_bits(log((name, CLEAN) for name in STEPS))
    assert sum(counts.values()) == 0


def test_planted_unknowns_are_counted():
    planted = {"held_no_clock": "x" + "0" * 37 + "z", "released_inputs_low": "0" * 34 + "X1x10"}
    counts = unknown_bits(log((name, planted.get(name, CLEAN)) for name in STEPS))
    assert counts["held_no_clock"] == 2
    assert counts["released_inputs_low"] == 2
    assert sum(counts.values()) == 4


def test_missing_step_fails():
    with pytest.raises(ResetError, match="missing"):
        unknown_bits(log((name, CLEAN) for name in STEPS[:-1]))


def test_short_vector_fails():
    with pytest.raises(ResetError, match="bits"):
        unknown_bits(log((name, CLEAN[:-1]) for name in STEPS))


def test_garbled_line_fails():
    text = log((name, CLEAN) for name in STEPS) + "dout held_inputs_x 01?\n"
    with pytest.raises(ResetError, match="unparsed"):
        unknown_bits(text)


def test_unfinished_run_fails():
    text = log((name, CLEAN) for name in STEPS).replace("done", "")
    with pytest.raises(ResetError, match="finish"):
        unknown_bits(text)


def test_bench_reports_no_unknowns(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "reset_x.py")],
                            capture_output=True, text=True, timeout=300, cwd=ROOT,
                            env=environment)
    assert result.returncode == 0, result.stderr
    assert "unknown_outputs = 0" in result.stdout.splitlines()


def test_bench_fails_without_rtl(tmp_path, monkeypatch):
    import benches.reset_x as bench
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(ResetError, match="no RTL"):
        bench.run(tmp_path)
