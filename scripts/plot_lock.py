#!/usr/bin/env python3
"""Plot the lock run: per-cycle phase error and vctrl against time."""

import argparse
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.lockmeas import ERROR_LIMIT, LAST_CYCLES, lock_trace, supply  # noqa: E402
from benches.waves import WaveError, need, read_wrdata  # noqa: E402


def plot(columns, vdd, period, out):
    time, vctrl = need(columns, "time", "vctrl")
    release, starts, _, errors = lock_trace(columns, vdd, period)

    figure, (error_axis, vctrl_axis) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    limit = ERROR_LIMIT * 1e12
    error_axis.axhspan(-limit, limit, color="0.9", lw=0)
    error_axis.plot(starts * 1e9, errors * 1e12, ".-", ms=3, lw=0.8, color="C0")
    error_axis.set_ylabel("phase error (ps)")
    vctrl_axis.plot(time * 1e9, vctrl, lw=0.8, color="C1")
    vctrl_axis.set_ylabel("vctrl (V)")
    vctrl_axis.set_xlabel("time (ns)")

    # the cycles that the locked figure is judged on
    window = starts[-LAST_CYCLES:] if len(starts) >= LAST_CYCLES else starts
    for axis in (error_axis, vctrl_axis):
        axis.axvline(release * 1e9, ls="--", lw=0.8, color="0.3")
        if len(window):
            axis.axvspan(window[0] * 1e9, time[-1] * 1e9, color="C2", alpha=0.1, lw=0)
        axis.grid(True, lw=0.3)
    error_axis.annotate("release", (release * 1e9, 1), xycoords=("data", "axes fraction"),
                        xytext=(3, -12), textcoords="offset points", fontsize=8)

    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the lock run's phase error and vctrl.")
    parser.add_argument("data", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--period", type=float, default=200e-12)
    parser.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD, else ref's peak)")
    args = parser.parse_args(argv)

    try:
        columns = read_wrdata(args.data)
        vdd = args.vdd
        if vdd is None and not os.environ.get("SIGNOFF_VDD"):
            # ref swings rail to rail, so its peak stands in for the supply
            vdd = float(need(columns, "ref")[0].max())
        plot(columns, supply(vdd), args.period, args.out)
    except WaveError as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
