import struct
import subprocess
import sys
from pathlib import Path

import numpy as np

from tests.test_lockmeas import EDGES, RELEASE_EDGE, synthetic, write_data

ROOT = Path(__file__).resolve().parent.parent


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_plot_of_a_settling_run(tmp_path):
    after = np.arange(EDGES) - RELEASE_EDGE
    columns = synthetic(error=np.where(after < 0, 40e-12, 40e-12 * np.exp(-np.maximum(after, 0) / 10)))
    data = write_data(tmp_path / "lock.dat", columns)
    out = tmp_path / "lock.png"
    result = subprocess.run([sys.executable, "scripts/plot_lock.py", str(data), str(out)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert png_size(out) == (800, 500)
    assert out.stat().st_size < 100_000


def test_missing_file_fails(tmp_path):
    out = tmp_path / "lock.png"
    result = subprocess.run([sys.executable, "scripts/plot_lock.py", str(tmp_path / "none.dat"), str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert not out.exists()
