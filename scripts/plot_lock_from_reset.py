#!/usr/bin/env python3
"""Plot a cold start of the RTL around the model: phase error, vctrl and band against time from reset."""

import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import cosim  # noqa: E402
from model.params import CornerParams  # noqa: E402


def run_start(params_path, folder):
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "trace.json"
    cosim.run("model.cold_starts", folder, testcase="trace_from_reset",
              extra_env={"LULVANE_MODEL_PARAMS": str(params_path.resolve()), "LULVANE_TRACE_OUT": str(out.resolve())})
    return json.loads(out.read_text())


def plot(found, corner, out):
    result, trace = found["result"], found["trace"]
    start = result["released_ns"]
    rows = [row for row in trace if row["time_ns"] >= start]
    if not rows:
        raise ValueError("the trace holds nothing after reset")
    time = [(row["time_ns"] - start) / 1e3 for row in rows]
    error = [row["error_s"] * 1e12 if math.isfinite(row["error_s"]) else math.nan for row in rows]

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.2), dpi=100)
    axes[0].plot(time, error, lw=0.8, color="C0")
    axes[0].set_ylabel("phase error (ps)")
    axes[1].plot(time, [row["vctrl_v"] for row in rows], lw=0.8, color="C1")
    axes[1].set_ylabel("vctrl (V)")
    axes[2].step(time, [row["band"] for row in rows], where="post", lw=0.8, color="C2")
    axes[2].set_ylabel("band")
    axes[2].set_xlabel("time from reset release (us)")
    if result["locked"]:
        for axis in axes:
            axis.axvline(result["lock_time_us"], ls="--", lw=0.8, color="0.3")
        axes[0].annotate("locked", (result["lock_time_us"], 1), xycoords=("data", "axes fraction"),
                         xytext=(3, -12), textcoords="offset points", fontsize=8)
    for axis in axes:
        axis.grid(True, lw=0.3)
    axes[0].set_title(f"cold start at {corner}, RTL around the model", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a cold start of the RTL around the model.")
    parser.add_argument("--params", type=Path, default=ROOT / "tests" / "cases" / "model" / "tt.json")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "lock_from_reset_tt.png")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "plot_lock_from_reset")
    args = parser.parse_args(argv)
    try:
        corner = CornerParams.load(args.params).corner
        plot(run_start(args.params, args.build), corner, args.out)
    except (ValueError, OSError, cosim.CosimError) as error:
        print(f"plot_lock_from_reset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
