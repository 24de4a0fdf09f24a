import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} not found")


def run(command):
    return subprocess.run(command, capture_output=True, text=True, timeout=300, cwd=ROOT)


def test_sources_present():
    names = {Path(path).name for path in SOURCES}
    assert {"lulvane_logic.sv", "lulvane_ctrl.sv", "lulvane_seq.sv", "lulvane_regs.sv",
            "lulvane_sync.sv"} <= names


def test_cosimulation_image_builds(tmp_path):
    need("iverilog")
    result = run(["iverilog", "-g2012", "-s", "lulvane_logic", "-o",
                  str(tmp_path / "lulvane_logic.vvp"), *SOURCES])
    assert result.returncode == 0, result.stderr
    assert result.stderr.strip() == ""


def run_testbench(tmp_path, top, *extra):
    need("iverilog")
    need("vvp")
    image = tmp_path / f"{top}.vvp"
    result = run(["iverilog", "-g2012", "-s", top, "-o", str(image), *SOURCES, *extra,
                  str(ROOT / "tests" / "rtl" / f"{top}.sv")])
    assert result.returncode == 0, result.stderr
    result = run(["vvp", "-n", str(image)])
    counts = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert counts == ["0"], result.stdout
    assert result.returncode == 0, result.stdout


def test_logic_testbench(tmp_path):
    run_testbench(tmp_path, "tb_lulvane_logic")


def test_lock_wrapper(tmp_path):
    run_testbench(tmp_path, "tb_lock_logic", str(ROOT / "benches" / "lock_logic.sv"))


def test_verilator_lint():
    need("verilator")
    result = run(["verilator", "--lint-only", "-Wall", "--top-module", "lulvane_logic",
                  *SOURCES])
    assert result.returncode == 0, result.stderr
