"""Per-cycle phase-domain model of the loop: line, detector and pump, filter, force, dcc and flop bits."""

import math
from dataclasses import dataclass

from model.curves import LineDelay, PumpCharge

CYCLES_PER_CLK625 = 8
TAPS = 8


@dataclass
class Controls:
    force_top: int = 1
    force_mid: int = 0
    rel: int = 0
    lead_q: int = 0
    dcc_hold: int = 1
    band: int = 0


@dataclass
class Bits:
    lead: int
    win_early: int
    win_late: int
    order: int
    phase_error_s: float
    delay_s: float
    vctrl_v: float
    dcc_error_s: float


def control(controls, name):
    value = controls[name] if isinstance(controls, dict) else getattr(controls, name)
    return int(value)


def wrapped(error, period):
    """Error folded into [-T/2, T/2), as a flop clocked by ref sees ph0."""
    return (error + period / 2) % period - period / 2


def order_word(delay, period):
    """Sampler k reads 0 exactly when 2 delta mod T lies in (0, T/2), with delta = D/4."""
    if not math.isfinite(delay):
        return (1 << TAPS) - 1
    phase = (delay / 2) % period
    return 0 if 0 < phase < period / 2 else (1 << TAPS) - 1


class Loop:
    def __init__(self, params, period_s=200e-12, duty=0.5, vctrl0=None, band0=0, dcc_error0=0.0, offset_s=0.0,
                 jitter_s=None, delay_scale=1.0):
        self.params = params
        self.offset_s = offset_s
        self.jitter_s = list(jitter_s) if jitter_s is not None else [0.0] * CYCLES_PER_CLK625
        self.delay_scale = delay_scale
        self.period = period_s
        self.line = LineDelay(params.line_vctrl_v, params.line_delay_s)
        self.pump = PumpCharge(params.pump_vctrl_v, params.pump_error_s, params.pump_charge_c)
        self.input_duty_error = (duty - 0.5) * period_s
        self.trim = dcc_error0
        self.vctrl = params.force_top_v if vctrl0 is None else vctrl0
        self.bias = self.vctrl
        self.preset = None
        self.band = band0
        self.paired = None
        self.running = True
        self.cycles = 0
        self.last = self.bits(self.band)

    # present state

    def delay(self, band=None):
        """Line delay at the level that the bias has reached, which lags vctrl by its own pole."""
        level = self.bias if self.params.bias_tau_s > 0 else self.vctrl
        return self.delay_at(self.band if band is None else band, level)

    def delay_at(self, band, vctrl):
        return self.line(band, vctrl) * self.delay_scale

    def window_levels(self):
        """Bottom, mid-window and top levels of vctrl: the line table's first point and the two forces."""
        return float(self.params.line_vctrl_v[0]), self.params.force_mid_v, self.params.force_top_v

    def duty_error(self):
        return self.input_duty_error + self.trim

    def error(self, band=None):
        """e = D - T/2 plus the high-time error of ref: ph0 against the next ref rise, with this
        cycle's share of a jitter pattern that repeats every clk625 period."""
        jitter = self.jitter_s[self.cycles % CYCLES_PER_CLK625]
        return self.delay(band) - self.period / 2 + self.duty_error() + self.params.detector_offset_s - jitter

    def bits(self, band):
        delay = self.delay(band)
        error = self.error(band) if math.isfinite(delay) else math.inf
        folded = wrapped(error, self.period) if math.isfinite(error) else math.inf
        params = self.params
        return Bits(lead=int(folded < params.lead_offset_s), win_early=int(folded < -params.window_early_s),
                    win_late=int(folded > params.window_late_s),
                    order=order_word(delay, self.period), phase_error_s=error, delay_s=delay,
                    vctrl_v=self.vctrl, dcc_error_s=self.duty_error())

    # one reference cycle

    def reference_cycle(self, controls):
        band = control(controls, "band")
        self.band = band
        bits = self.bits(band)

        forced = control(controls, "force_top") or control(controls, "force_mid")
        if self.preset is not None and not forced and not control(controls, "rel"):
            self.vctrl = self.bias = self.preset
            self.preset = None

        if control(controls, "force_top") or control(controls, "force_mid"):
            target = self.params.force_top_v if control(controls, "force_top") else self.params.force_mid_v
            self.vctrl += (target - self.vctrl) * (1 - math.exp(-self.period / self.params.force_tau_s))
            self.paired = None
        elif control(controls, "rel"):
            # a static offset moves the pump's zero, so the loop settles offset_s late
            paired = self.paired_error(bits, control(controls, "lead_q"))
            self.vctrl += self.pump(paired - self.offset_s, self.vctrl) / self.params.cf_f
        else:
            self.paired = None
        self.vctrl = min(max(self.vctrl, 0.0), self.params.vdd_v)
        self.follow_bias(self.period)

        running = control(controls, "rel") or control(controls, "force_mid")
        self.settle_dcc(self.period, control(controls, "dcc_hold"), running)
        self.cycles += 1
        return bits

    def paired_error(self, bits, lead_q):
        """Error as the released detector pairs the edges, within (-T, T).

        The first edge after release is ph0's when lead_q is 1, so a late ph0 is then paired with the
        next ref edge and reads almost a period early. The pairing follows the error from then on.
        """
        period = self.period
        error = bits.phase_error_s
        if not math.isfinite(error):
            self.paired = None
            return self.params.pump_error_s[-1]
        if self.paired is None:
            folded = wrapped(error, period)
            if lead_q:
                paired = folded if folded < 0 else folded - period
            else:
                paired = folded if folded >= 0 else folded + period
        else:
            paired = self.paired[0] + (error - self.paired[1])
            if paired >= period:
                paired -= period
            elif paired <= -period:
                paired += period
        self.paired = (paired, error)
        return paired

    def follow_bias(self, seconds):
        tau = self.params.bias_tau_s
        if tau <= 0:
            self.bias = self.vctrl
        else:
            self.bias += (self.vctrl - self.bias) * (1 - math.exp(-seconds / tau))

    def settle_dcc(self, seconds, hold, running=1):
        if hold:
            self.trim = 0.0
            return
        # the dcc integrates only in the search at mid-window and while the detector runs
        if not running:
            return
        balance = self.params.dcc_balance_s
        residual = (self.duty_error() - balance) * math.exp(-seconds / self.params.dcc_tau_s)
        self.trim = balance + residual - self.input_duty_error

    # the logic's clock

    def clk625_cycle(self, controls):
        """Eight reference cycles with the same controls; window events are held over the period."""
        if not self.running:
            return self.last
        early = late = 0
        for _ in range(CYCLES_PER_CLK625):
            bits = self.reference_cycle(controls)
            early |= bits.win_early
            late |= bits.win_late
        bits = self.bits(self.band)
        bits.win_early, bits.win_late = early, late
        self.last = bits
        return bits

    def stop_clock(self):
        self.running = False

    def start_clock(self):
        self.running = True
        self.paired = None

    def idle(self, seconds, controls):
        """Time without reference edges: the force still pulls vctrl, and a released pump holds DN on."""
        if self.running:
            raise RuntimeError("idle() is for a stopped clock")
        if control(controls, "force_top") or control(controls, "force_mid"):
            target = self.params.force_top_v if control(controls, "force_top") else self.params.force_mid_v
            self.vctrl += (target - self.vctrl) * (1 - math.exp(-seconds / self.params.force_tau_s))
        elif control(controls, "rel"):
            # a clock stopped low leaves the detector's DN output on
            self.vctrl -= self.pump.down_current(self.vctrl) * seconds / self.params.cf_f
        self.vctrl = min(max(self.vctrl, 0.0), self.params.vdd_v)
        self.follow_bias(seconds)
        self.paired = None

        # with no edges the dcc's inputs are static, so its trim is frozen unless held at the centre
        if control(controls, "dcc_hold"):
            self.trim = 0.0
        self.last = self.bits(self.band)
        return self.last
