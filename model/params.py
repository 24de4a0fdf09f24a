"""Fitted parameters of one corner, as the model bench writes them."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BANDS = 8


@dataclass(frozen=True)
class CornerParams:
    corner: str
    vdd_v: float
    period_s: float
    line_vctrl_v: np.ndarray
    line_delay_s: np.ndarray
    pump_vctrl_v: np.ndarray
    pump_error_s: np.ndarray
    pump_charge_c: np.ndarray
    cf_f: float
    force_top_v: float
    force_mid_v: float
    force_tau_s: float
    window_delta_s: float
    dcc_tau_s: float
    generator: str = ""
    window_early_s: float = None
    window_late_s: float = None
    lead_offset_s: float = 0.0
    detector_offset_s: float = 0.0
    dcc_balance_s: float = 0.0
    bias_tau_s: float = 0.0

    def __post_init__(self):
        # a file of an older fit holds one Delta for both edges
        if self.window_early_s is None:
            object.__setattr__(self, "window_early_s", self.window_delta_s)
        if self.window_late_s is None:
            object.__setattr__(self, "window_late_s", self.window_delta_s)

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except FileNotFoundError:
            raise ValueError(f"{path}: no such file") from None
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise ValueError(f"{path}: not a JSON parameter file ({error})") from None
        try:
            return cls.from_dict(data)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ValueError("the parameter file must hold one object")
        try:
            line, pump, force = data["line"], data["pump"], data["force"]
            params = cls(
                corner=str(data["corner"]),
                vdd_v=positive(data["vdd_v"], "vdd_v"),
                period_s=positive(data["period_s"], "period_s"),
                line_vctrl_v=grid(line["vctrl_v"], "line.vctrl_v"),
                line_delay_s=table(line["delay_s"], "line.delay_s", allow_missing=True),
                pump_vctrl_v=grid(pump["vctrl_v"], "pump.vctrl_v", least=1),
                pump_error_s=grid(pump["error_s"], "pump.error_s"),
                pump_charge_c=table(pump["charge_c"], "pump.charge_c"),
                cf_f=positive(data["cf_f"], "cf_f"),
                force_top_v=positive(force["top_v"], "force.top_v"),
                force_mid_v=positive(force["mid_v"], "force.mid_v"),
                force_tau_s=positive(force["tau_s"], "force.tau_s"),
                window_delta_s=positive(data["window_delta_s"], "window_delta_s"),
                dcc_tau_s=positive(data["dcc_tau_s"], "dcc_tau_s"),
                generator=str(data.get("generator", "")),
                window_early_s=optional(data, "window", "early_s", positive),
                window_late_s=optional(data, "window", "late_s", positive),
                lead_offset_s=optional(data, "detector", "lead_offset_s", signed, 0.0),
                detector_offset_s=optional(data, "detector", "offset_s", signed, 0.0),
                dcc_balance_s=optional(data, "detector", "dcc_balance_s", signed, 0.0),
                bias_tau_s=optional(data, "bias", "tau_s", not_negative, 0.0),
            )
        except KeyError as missing:
            raise ValueError(f"missing field {missing}") from None
        except TypeError as error:
            raise ValueError(f"garbled field ({error})") from None
        params.check()
        return params

    def check(self):
        if self.line_delay_s.shape != (BANDS, len(self.line_vctrl_v)):
            raise ValueError(f"line.delay_s must hold {BANDS} bands of {len(self.line_vctrl_v)} points")
        if self.pump_charge_c.shape != (len(self.pump_vctrl_v), len(self.pump_error_s)):
            raise ValueError("pump.charge_c must hold one row of charges for each pump.vctrl_v level")
        for band, row in enumerate(self.line_delay_s):
            swinging = row[np.isfinite(row)]
            if len(swinging) < 2:
                raise ValueError(f"band {band} swings at under two points")
            if np.any(swinging <= 0) or np.any(np.diff(swinging) >= 0):
                raise ValueError(f"band {band}: delay must be positive and fall as vctrl rises")
        if not (self.pump_error_s[0] < 0 < self.pump_error_s[-1]):
            raise ValueError("pump.error_s must span both signs")
        if not (0 < self.force_mid_v < self.force_top_v < self.vdd_v):
            raise ValueError("force levels must lie in 0 < mid < top < vdd")

    def to_dict(self):
        return {
            "generator": self.generator,
            "corner": self.corner,
            "vdd_v": self.vdd_v,
            "period_s": self.period_s,
            "line": {"vctrl_v": self.line_vctrl_v.tolist(),
                     "delay_s": [[None if not math.isfinite(d) else d for d in row] for row in self.line_delay_s]},
            "pump": {"vctrl_v": self.pump_vctrl_v.tolist(), "error_s": self.pump_error_s.tolist(),
                     "charge_c": self.pump_charge_c.tolist()},
            "cf_f": self.cf_f,
            "force": {"top_v": self.force_top_v, "mid_v": self.force_mid_v, "tau_s": self.force_tau_s},
            "window_delta_s": self.window_delta_s,
            "window": {"early_s": self.window_early_s, "late_s": self.window_late_s},
            "detector": {"lead_offset_s": self.lead_offset_s, "offset_s": self.detector_offset_s,
                         "dcc_balance_s": self.dcc_balance_s},
            "bias": {"tau_s": self.bias_tau_s},
            "dcc_tau_s": self.dcc_tau_s,
        }

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")


def positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number")
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, not {value}")
    return float(value)


def signed(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value}")
    return float(value)


def not_negative(value, name):
    value = signed(value, name)
    if value < 0:
        raise ValueError(f"{name} must not be negative, not {value}")
    return value


def optional(data, group, key, kind, default=None):
    """A field of a group that a file of an older fit lacks; a group present must be whole."""
    if group not in data:
        return default
    section = data[group]
    if not isinstance(section, dict) or key not in section:
        raise KeyError(f"{group}.{key}")
    return kind(section[key], f"{group}.{key}")


def grid(values, name, least=2):
    array = numbers(values, name)
    if array.ndim != 1 or len(array) < least:
        raise ValueError(f"{name} must be a list of at least {least} numbers")
    if not np.all(np.isfinite(array)) or np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must rise strictly")
    return array


def table(rows, name, allow_missing=False):
    if not isinstance(rows, list) or not all(isinstance(row, list) for row in rows):
        raise ValueError(f"{name} must be a list of rows")
    if len({len(row) for row in rows}) > 1:
        raise ValueError(f"{name} has rows of unequal length")
    if not allow_missing and any(value is None for row in rows for value in row):
        raise ValueError(f"{name} has a missing value")
    array = numbers([[math.nan if value is None else value for value in row] for row in rows], name)
    if array.ndim != 2:
        raise ValueError(f"{name} must be a table")
    if not allow_missing and not np.all(np.isfinite(array)):
        raise ValueError(f"{name} has a value that is not finite")
    return array


def numbers(values, name):
    try:
        flat = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} holds a value that is not a number") from None
    if isinstance(values, list) and any(isinstance(v, (bool, str)) for v in np.ravel(np.asarray(values, dtype=object))):
        raise ValueError(f"{name} holds a value that is not a number")
    return flat
