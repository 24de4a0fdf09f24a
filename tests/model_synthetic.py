"""Synthetic corner parameters with a known answer, shared by the model tests."""

import numpy as np

from model.params import BANDS, CornerParams

PERIOD = 200e-12
VDD = 0.7
KDL = 0.3e-9
ICP = 40e-6
CF = 100e-15


def synthetic(kdl=KDL, icp=ICP, cf=CF, band_step=20e-12, pump_offset=0.0, **changes):
    """Straight delay lines K_DL apart in slope-free steps of band_step, band 1 at T/2 at 0.35 V,
    and a pump whose charge is I_cp times the error, at one level."""
    vctrl = np.linspace(0.2, VDD - 0.2, 7)
    delays = np.array([[PERIOD / 2 + (band - 1) * band_step - kdl * (v - 0.35) for v in vctrl]
                       for band in range(BANDS)])
    errors = np.array([-90, -50, -20, -10, -5, 0, 5, 10, 20, 50, 90]) * 1e-12
    charges = np.array([[icp * (e - pump_offset) for e in errors]])
    fields = dict(corner="tt", vdd_v=VDD, period_s=PERIOD, line_vctrl_v=vctrl, line_delay_s=delays,
                  pump_vctrl_v=np.array([0.35]), pump_error_s=errors, pump_charge_c=charges, cf_f=cf,
                  force_top_v=VDD - 0.2, force_mid_v=VDD / 2, force_tau_s=0.3e-9, window_delta_s=12e-12,
                  dcc_tau_s=50e-9, generator="tests/model_synthetic.py")
    fields.update(changes)
    return CornerParams(**fields)
