"""Band figures of the line bench and the delay table of the tuning plot."""

import csv
import math
from pathlib import Path

from benches.waves import WaveError

FIELDS = ["frequency_ghz", "band", "vctrl_v", "delay_ps", "ibias_ua", "icp_ref_ua"]


def write_table(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: ("nan" if row[key] is None else row[key]) for key in FIELDS})


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != FIELDS:
            raise WaveError(f"{path}: columns are not {', '.join(FIELDS)}")
        rows = []
        for row in reader:
            try:
                parsed = {key: float(row[key]) for key in FIELDS}
            except (TypeError, ValueError):
                raise WaveError(f"{path}: unparsed row {row}") from None
            parsed["band"] = int(parsed["band"])
            rows.append(parsed)
    if not rows:
        raise WaveError(f"{path}: no rows")
    return rows


def overlap_pct(spans):
    """Smallest overlap of adjacent bands as a share of the narrower span."""
    if len(spans) < 2:
        raise WaveError("overlap needs two bands")
    worst = math.inf
    for (low_a, high_a), (low_b, high_b) in zip(spans, spans[1:]):
        shared = min(high_a, high_b) - max(low_a, low_b)
        narrower = min(high_a - low_a, high_b - low_b)
        worst = min(worst, 100 * shared / narrower)
    return worst


def span_pct(spans):
    """Smallest half-span of a band as a share of its centre."""
    return min(100 * (high - low) / (high + low) for low, high in spans)
