#!/usr/bin/env python3
"""Plot the line's tuning curves, delay against vctrl in every band, from the line bench's table."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.line_measure import read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def plot(rows, out, title):
    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    bands = sorted({row["band"] for row in rows})
    for band in bands:
        for frequency, style in ((5.0, "-"), (3.0, "--")):
            points = sorted((row["vctrl_v"], row["delay_ps"]) for row in rows
                            if row["band"] == band and row["frequency_ghz"] == frequency)
            if not points:
                continue
            vctrl, delay = np.array(points).T
            axis.plot(vctrl, delay, style, marker=".", ms=4, lw=0.9, color=f"C{band}",
                      label=f"band {band}" if frequency == 5.0 else None)
    for delay in (100.0, 166.7):
        axis.axhline(delay, color="0.5", lw=0.6, ls=":")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("line delay D (ps)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", type=Path, help="line_table.csv from a line bench run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "tuning_tt.png")
    parser.add_argument("--title", default="line delay at tt, solid 5 GHz, dashed 3 GHz (transistors)")
    args = parser.parse_args()
    rows = read_table(args.table)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    plot(rows, args.out, args.title)
    print(f"plot_tuning: {args.out}")


if __name__ == "__main__":
    main()
