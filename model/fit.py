"""Fit of the model to the block benches: tables, lock point of the searched band, loop gain, bandwidth."""

import math
from dataclasses import dataclass

import numpy as np

from model.curves import LineDelay, PumpCharge
from model.params import BANDS, CornerParams


@dataclass(frozen=True)
class LoopFit:
    band: int
    vctrl_v: float
    kdl_s_per_v: float
    icp_a: float
    cf_f: float
    a: float
    bandwidth_hz: float


def line_table(rows, frequency_ghz=5.0):
    """vctrl grid and delay per band (s, NaN where the line did not swing) from the line bench's rows."""
    chosen = [row for row in rows if math.isclose(row["frequency_ghz"], frequency_ghz)]
    if not chosen:
        raise ValueError(f"no line rows at {frequency_ghz} GHz")
    grid = sorted({round(row["vctrl_v"], 6) for row in chosen})
    bands = sorted({int(row["band"]) for row in chosen})
    if bands != list(range(BANDS)):
        raise ValueError(f"line rows hold bands {bands}, not 0 to {BANDS - 1}")
    delays = np.full((BANDS, len(grid)), np.nan)
    seen = set()
    for row in chosen:
        key = (int(row["band"]), grid.index(round(row["vctrl_v"], 6)))
        if key in seen:
            raise ValueError(f"line rows repeat band {key[0]} at {row['vctrl_v']} V")
        seen.add(key)
        delays[key] = row["delay_ps"] * 1e-12
    if len(seen) != BANDS * len(grid):
        raise ValueError("line rows do not cover every band at every vctrl point")
    return np.array(grid), delays


def pump_table(charges_by_level):
    """Levels, error grid and charges from {vctrl: {error_ps: charge_c}} of the pump sweeps."""
    levels = sorted(charges_by_level)
    if not levels:
        raise ValueError("no pump sweeps")
    errors = sorted(charges_by_level[levels[0]])
    for level in levels:
        if sorted(charges_by_level[level]) != errors:
            raise ValueError(f"the pump sweep at {level} V has another error grid")
    charges = [[charges_by_level[level][error] for error in errors] for level in levels]
    return np.array(levels), np.array(errors, dtype=float) * 1e-12, np.array(charges, dtype=float)


def detector_reading(line, period, band, level, shift, lead_offset):
    """Error that the early/late flop reads at level in band with the dcc settled, against the flop's own
    zero; negative reads early. shift is the detector's offset plus the dcc's balance."""
    return line(band, level) - period / 2 + shift - lead_offset


def search_band(line, period, mid_v, top_v, shift=0.0, lead_offset=0.0):
    """The band the sequencer picks, the level it read there and the error read: the slowest band that
    reads early at mid-window, else band 0 when it reads early at the window top; None when calibration
    would fail."""
    for band in reversed(range(BANDS)):
        error = detector_reading(line, period, band, mid_v, shift, lead_offset)
        if error < 0:
            return band, mid_v, error
    error = detector_reading(line, period, 0, top_v, shift, lead_offset)
    if error < 0:
        return 0, top_v, error
    return None


def shift_of(params):
    return params.detector_offset_s + params.dcc_balance_s


def searched_band(params):
    """(band, level, error) by the sequencer's rule on the fitted model."""
    found = search_band(LineDelay(params.line_vctrl_v, params.line_delay_s), params.period_s, params.force_mid_v,
                        params.force_top_v, shift_of(params), params.lead_offset_s)
    if found is None:
        raise ValueError("no band reads early at the window top: calibration fails")
    return found


def lock_point(params, band=None):
    """Band, vctrl, K_DL and I_cp where the net pump charge is zero in the searched band."""
    if band is None:
        band = searched_band(params)[0]
    return table_lock_point(params.line_vctrl_v, params.line_delay_s, params.pump_vctrl_v, params.pump_error_s,
                            params.pump_charge_c, params.period_s, params.force_mid_v, params.force_top_v, band,
                            shift_of(params))


def table_lock_point(line_vctrl, line_delays, pump_levels, pump_errors, pump_charges, period, mid_v, top_v,
                     band=None, shift=0.0):
    line = LineDelay(line_vctrl, line_delays)
    pump = PumpCharge(pump_levels, pump_errors, pump_charges)
    if band is None:
        found = search_band(line, period, mid_v, top_v)
        if found is None:
            raise ValueError("no band reads early at the window top: calibration fails")
        band = found[0]
    vctrl = line.crossing(band, period / 2 - shift)
    if vctrl is None:
        raise ValueError(f"band {band} does not reach its lock point inside its table")

    # the pump's own offset moves the lock point a little further
    for _ in range(3):
        target = period / 2 - shift + pump.zero(vctrl)
        moved = line.crossing(band, target)
        if moved is None:
            break
        vctrl = moved
    return band, float(vctrl), float(line.gain(band, vctrl)), float(pump.slope(vctrl))


def loop_gain(params, band=None):
    band, vctrl, kdl, icp = lock_point(params, band)
    a = kdl * icp / params.cf_f
    return LoopFit(band=band, vctrl_v=vctrl, kdl_s_per_v=kdl, icp_a=icp, cf_f=params.cf_f, a=a,
                   bandwidth_hz=bandwidth(a, 1 / params.period_s))


def bandwidth(a, reference_hz):
    """-3 dB frequency of a z^-1 / (1 - (1 - a) z^-1).

    A loop whose response never falls 3 dB below its DC gain before the Nyquist frequency
    is given the Nyquist frequency, the most a per-cycle loop can show.
    """
    if not (math.isfinite(a) and a > 0):
        raise ValueError(f"loop gain a must be positive, not {a}")
    if a >= 2:
        raise ValueError(f"loop gain a = {a:.3f} makes the loop unstable")
    pole = 1 - a
    if pole == 0:
        return reference_hz / 2
    cosine = (1 + pole**2 - 2 * a**2) / (2 * pole)
    if abs(cosine) > 1:
        return reference_hz / 2
    return math.acos(cosine) / (2 * math.pi) * reference_hz


def magnitude(a, frequency_hz, reference_hz):
    """|a z^-1 / (1 - (1 - a) z^-1)| at a frequency, for checks of bandwidth()."""
    z = np.exp(2j * math.pi * frequency_hz / reference_hz)
    return float(abs(a / z / (1 - (1 - a) / z)))


def corner_params(corner, vdd, period, line_rows, pump_charges, cf, force_top, force_mid, force_tau,
                  delta, dcc_tau, generator):
    vctrl, delays = line_table(line_rows, 1e-9 / period)
    levels, errors, charges = pump_table(pump_charges)
    params = CornerParams(corner=corner, vdd_v=vdd, period_s=period, line_vctrl_v=vctrl,
                          line_delay_s=delays, pump_vctrl_v=levels, pump_error_s=errors,
                          pump_charge_c=charges, cf_f=cf, force_top_v=force_top, force_mid_v=force_mid,
                          force_tau_s=force_tau, window_delta_s=delta, dcc_tau_s=dcc_tau,
                          generator=generator)
    params.check()
    return params
