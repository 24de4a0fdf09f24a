import functools
import math
import os
import random
from dataclasses import dataclass

import cocotb
from cocotb.handle import HierarchyObject
from cocotb.triggers import Timer

from checks import boundaries_crossed, decode_code, gray_to_binary, held_recently, step_faults
from model.fit import search_band as rule_band
from model.fit import shift_of
from model.loop import Loop
from rig import (ACQUIRE, AUTO_BAND, AUTO_RESTART, BAND, CAL_FAIL, COUNT, CTRL, ENABLE,
                 FALSE_LOCK, ID, LOCKED, ORDER, PI, RELEASE, RESET, RESTART, SEARCH, START,
                 START_PRESET, STATE_NAMES, STATUS, TIMING, Rig,
                 count_fields, load_params, now_ns, status_disagreements, status_fields, timing_word)

PERIOD_S = 200e-12
LOCK_LIMIT_US = 2.0
DCC_RESIDUAL_S = 0.3e-12
ID_VALUE = 0x4C56
COLD = ENABLE | AUTO_BAND | AUTO_RESTART


@dataclass
class Check:
    figure: str
    value: float
    passed: bool


def at_most(figure, value, limit):
    return Check(figure, value, value is not None and value <= limit)


def equal(figure, value, wanted):
    return Check(figure, value, value == wanted)


def report(name, checks):
    """One line for the bench: the first failed check decides, else the first check."""
    failed = [check for check in checks if not check.passed]
    decisive = failed[0] if failed else checks[0]
    value = decisive.value
    value = math.nan if value is None else float(value)
    status = "FAIL" if failed else "PASS"
    with open(os.environ["LOGIC_RESULTS"], "a") as results:
        results.write(f"{name}\t{status}\t{decisive.figure}\t{value:.6g}\n")
    for check in checks:
        cocotb.log.info("%s %s %s %s", name, "pass" if check.passed else "FAIL", check.figure, check.value)
    return not failed


def case(body):
    @cocotb.test()
    @functools.wraps(body)
    async def run(dut):
        Rig.active.clear()
        try:
            checks = await body(dut)
        except Exception as error:
            cocotb.log.exception("case %s stopped", body.__name__)
            checks = [Check(f"stopped_{type(error).__name__}", 1, False)]
        for number, rig in enumerate(Rig.active):
            save_trace(rig, body.__name__, number)
            checks.append(equal("unknown_outputs", rig.unknowns, 0))
        assert report(body.__name__, checks), f"{body.__name__} failed"
    return run


def save_trace(rig, name, number):
    folder = os.environ.get("LOGIC_TRACES")
    if not folder or not rig.samples:
        return
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}{'_' + str(number) if number else ''}.csv")
    fields = list(vars(rig.samples[0]))
    with open(path, "w") as trace:
        trace.write(",".join(fields) + "\n")
        for sample in rig.samples:
            trace.write(",".join(f"{value:.6g}" if isinstance(value, float) else str(value)
                                 for value in vars(sample).values()) + "\n")


# cycles and times

def elapsed_us(rig, sample):
    return None if sample is None else (sample.time_ns - rig.start_ns) / 1000


# what the tables say

def search_band(loop):
    """Band that the sequencer's rule picks on the model's own tables, or None for CAL_FAIL: the early/late
    flop's reading at the force_mid level, with the dcc at its balance, against the flop's own zero."""
    params = loop.params
    found = rule_band(loop.delay_at, loop.period, params.force_mid_v, params.force_top_v, shift_of(params),
                      params.lead_offset_s)
    return None if found is None else found[0]


def harmonic_preset(loop):
    """Band, vctrl and input period for a line 1.5 periods long.

    At 5 GHz when a band reaches 1.5 periods inside its table. Otherwise the input period is
    shortened until the longest delay in the table, taken 10 mV inside its end, is 1.5 periods.
    """
    for band in range(7, -1, -1):
        vctrl = loop.line.crossing(band, 1.5 * PERIOD_S)
        if vctrl is not None:
            return band, vctrl, PERIOD_S
    params = loop.params
    longest = None
    for band, row in enumerate(params.line_delay_s):
        swinging = [index for index, delay in enumerate(row) if math.isfinite(delay)]
        vctrl = params.line_vctrl_v[swinging[0]] + 0.01
        delay = loop.delay_at(band, vctrl)
        if longest is None or delay > longest[2]:
            longest = (band, vctrl, delay)
    band, vctrl, delay = longest
    return band, vctrl, delay / 1.5


def lock_checks(rig, lock, band=None, limit_us=LOCK_LIMIT_US):
    checks = [at_most("lock_time_us", elapsed_us(rig, lock), limit_us)]
    if lock is not None:
        checks.append(equal("order_at_lock", lock.order, 0))
        checks.append(at_most("error_at_lock_ps", abs(lock.error_s) * 1e12,
                              rig.loop.params.window_delta_s * 1e12))
        if band is not None:
            checks.append(equal("band", lock.band, band))
    return checks


async def hold_checks(rig, count=300):
    """The lock holds for count cycles with the right order."""
    start = len(rig.samples)
    await rig.cycles(count)
    after = rig.samples[start:]
    dropped = sum(not sample.locked for sample in after)
    wrong = sum(sample.order != 0 for sample in after)
    return [equal("unlocked_cycles_after_lock", dropped, 0), equal("wrong_order_cycles", wrong, 0)]


def state_sequence_check(rig, expected):
    seen = rig.states_entered()
    names = [STATE_NAMES[state] if 0 <= state < len(STATE_NAMES) else str(state) for state in seen]
    cocotb.log.info("states: %s", " ".join(names))
    return equal("state_sequence_ok", int(seen[:len(expected)] == list(expected)), 1)


# cold start

async def cold_start(dut, corner):
    loop = Loop(load_params(corner), period_s=PERIOD_S)
    rig = Rig(dut, loop)
    band = search_band(loop)
    await rig.power_on([(CTRL, COLD)])
    lock = await rig.until(lambda sample: sample.locked, rig.cycles_in(4))
    checks = lock_checks(rig, lock, band)
    checks.append(state_sequence_check(rig, (RESET, SEARCH, START, RELEASE, ACQUIRE, LOCKED)))
    if lock is not None:
        checks += await hold_checks(rig)
    return checks


@case
async def cold_start_tt(dut):
    return await cold_start(dut, "tt")


@case
async def cold_start_ss(dut):
    return await cold_start(dut, "ss")


@case
async def cold_start_ff(dut):
    return await cold_start(dut, "ff")


# release on the leading side

def preset_point(loop, error_s):
    """Band and vctrl nearest to T/2 + error_s among the bands that also reach T/2.

    The search rule's band is preferred. A preset beyond a band's table is taken at the table's end,
    and the case reports the error that it really starts from.
    """
    half = loop.period / 2
    wanted = half + error_s
    first = search_band(loop)
    order = [first] + [band for band in range(7, -1, -1) if band != first]
    best = None
    for band in order:
        if band is None or loop.line.crossing(band, half) is None:
            continue
        vctrl = loop.line.crossing(band, wanted)
        if vctrl is None:
            floor, curve = loop.line.bands[band]
            ends = (max(curve.x[0], floor), curve.x[-1])
            vctrl = min(ends, key=lambda end: abs(loop.delay_at(band, end) - wanted))
        miss = abs(loop.delay_at(band, vctrl) - wanted)
        if best is None or miss < best[0] - 1e-15:
            best = (miss, band, vctrl)
    return (None, None) if best is None else best[1:]


async def preset_start(dut, error_s, toggle=False):
    probe = Loop(load_params("tt"), period_s=PERIOD_S)
    band, vctrl = preset_point(probe, error_s)
    if band is None:
        return [Check("preset_found", 0, False)]
    start_error = probe.delay_at(band, vctrl) - PERIOD_S / 2
    cocotb.log.info("preset: band %d at %.3f V, error %.1f ps", band, vctrl, start_error * 1e12)
    loop = Loop(load_params("tt"), period_s=PERIOD_S, band0=band)
    rig = Rig(dut, loop)
    if toggle:
        rig.tamper = toggling_lead(rig)
    await rig.power_on([(BAND, band), (CTRL, ENABLE | AUTO_RESTART | START_PRESET)], preset_vctrl=vctrl)
    lock = await rig.until(lambda sample: sample.locked, rig.cycles_in(4))

    released = rig.first(lambda sample: sample.rel)
    wanted = 1 if error_s < 0 else 0
    checks = [equal("lead_q_at_release", None if released is None else released.lead_q, wanted),
              Check("preset_error_ps", start_error * 1e12, abs(start_error - error_s) <= 5e-12)]
    checks += lock_checks(rig, lock, band)
    checks.append(equal("restarts", sum(sample.state == RESTART for sample in rig.samples), 0))
    longest = max(sample.delay_s for sample in rig.samples if sample.state != RESET)
    checks.append(Check("longest_delay_ps", longest * 1e12, longest < PERIOD_S))
    return checks


@case
async def preset_long(dut):
    return await preset_start(dut, 40e-12)


@case
async def preset_short(dut):
    return await preset_start(dut, -40e-12)


def toggling_lead(rig):
    """The early/late bit toggles from reset into RELEASE, then reads ph0 first three times, then settles."""
    entered = []

    def tamper(bits, cycle):
        if not entered and rig.samples and rig.samples[-1].state == RELEASE:
            entered.append(cycle)
        offset = cycle - entered[0] if entered else -1
        if offset >= 8:
            return bits
        if offset >= 5:
            bits.lead = 1
        elif offset == 4:
            bits.lead = 0
        else:
            bits.lead = cycle % 2
        return bits

    return tamper


@case
async def lead_toggling(dut):
    return await preset_start(dut, 40e-12, toggle=True)


# search at the ends of the range

def lowest_swinging(loop, band):
    floor, curve = loop.line.bands[band]
    return max(loop.window_levels()[0], floor, curve.x[0])


def brackets(loop, band, half):
    """True when band reaches T/2 between the window bottom and the window top."""
    top = loop.params.force_top_v
    return loop.delay_at(band, top) <= half <= loop.delay_at(band, lowest_swinging(loop, band))


async def search_edge(dut, corner, band, ratio):
    probe = Loop(load_params(corner), period_s=PERIOD_S)
    params = probe.params
    # the early/late flop compares T/2 with D plus the detector's shift, against its own zero
    reach = shift_of(params) - params.lead_offset_s
    if band == 0:
        period = 2 * ratio * (probe.delay_at(0, params.force_top_v) + reach)
    else:
        period = 2 * ratio * (probe.delay_at(band, lowest_swinging(probe, band)) + reach)
    loop = Loop(params, period_s=period)
    wanted = search_band(loop)
    cocotb.log.info("%s: period %.1f ps, rule picks band %s", corner, period * 1e12, wanted)
    rig = Rig(dut, loop)
    await rig.power_on([(CTRL, COLD)])
    lock = await rig.until(lambda sample: sample.locked or sample.state == CAL_FAIL, rig.cycles_in(4))
    cal_fail = int(any(sample.state == CAL_FAIL for sample in rig.samples))
    checks = [equal("cal_fail", cal_fail, 0),
              equal("edge_band_brackets", int(brackets(loop, band, period / 2)), 1)]
    if lock is not None and lock.locked:
        checks += lock_checks(rig, lock, wanted)
        checks.append(equal("lock_band_brackets", int(brackets(loop, lock.band, period / 2)), 1))
    else:
        checks.append(Check("locked", 0, False))
    if band == 0:
        fallback = any(sample.state == SEARCH and sample.force_top and sample.band == 0
                       for sample in rig.samples)
        checks.append(equal("fallback_read", int(fallback), 1))
    return checks


@case
async def search_band0_top(dut):
    return await search_edge(dut, "ss", 0, 1.04)


@case
async def search_band7_bottom(dut):
    return await search_edge(dut, "ff", 7, 0.96)


# drift in lock

@case
async def drift_in_lock(dut):
    loop = Loop(load_params("tt"), period_s=PERIOD_S)
    params = loop.params
    rig = Rig(dut, loop)
    await rig.power_on([(CTRL, COLD)])
    lock = await rig.until(lambda sample: sample.locked, rig.cycles_in(4))
    if lock is None:
        return [Check("locked", 0, False)]
    await rig.cycles(200)
    settled = rig.samples[-1].vctrl_v
    bottom, _, top = loop.window_levels()
    position = (settled - bottom) / (top - bottom)

    start = len(rig.samples)
    for scale_from, scale_to, ramp in ((1.0, 1.03, 625), (1.03, 1.03, 300), (1.03, 0.97, 1250), (0.97, 0.97, 300)):
        for step in range(ramp):
            loop.delay_scale = scale_from + (scale_to - scale_from) * (step + 1) / ramp
            await rig.cycles(1)
    during = rig.samples[start:]
    dropped = sum(not sample.locked for sample in during)
    margin = min(min(sample.vctrl_v - bottom, top - sample.vctrl_v) for sample in during)
    swing = max(sample.vctrl_v for sample in during) - min(sample.vctrl_v for sample in during)
    return [equal("unlocked_cycles_in_drift", dropped, 0),
            Check("lock_position", position, 0.25 <= position <= 0.75),
            Check("drift_margin_v", margin, margin > 0),
            Check("drift_swing_window_share", swing / (top - bottom), swing < (top - bottom) / 2)]


# jitter repeating at 625 MHz

@case
async def jitter_at_625(dut):
    jitter = (1e-12,) * 4 + (-1e-12,) * 4
    loop = Loop(load_params("tt"), period_s=PERIOD_S, offset_s=5e-12, jitter_s=jitter)
    rig = Rig(dut, loop)
    await rig.power_on([(CTRL, COLD)])
    lock = await rig.until(lambda sample: sample.locked, rig.cycles_in(4))
    checks = [at_most("lock_time_us", elapsed_us(rig, lock), LOCK_LIMIT_US)]
    if lock is not None:
        checks += await hold_checks(rig)
    return checks


# forwarded clock stopped

async def clock_gaps(dut, gap_s, count=9):
    loop = Loop(load_params("tt"), period_s=PERIOD_S)
    rig = Rig(dut, loop)
    await rig.power_on([(CTRL, COLD)])
    lock = await rig.until(lambda sample: sample.locked, rig.cycles_in(4))
    if lock is None:
        return [Check("locked", 0, False)]
    await rig.cycles(100)

    relocks, flags, reported = [], [], []
    for _ in range(count):
        gap = cocotb.start_soon(rig.gap(gap_s))
        await rig.cycles(rig.cycles_in(gap_s * 1e6 * 0.8))
        during = await rig.status()
        reported.append(during["no_clock"] and not during["locked"])
        await gap
        back = now_ns()
        relock = await rig.until(lambda sample: sample.locked and sample.time_ns > back, rig.cycles_in(4))
        relocks.append(None if relock is None else (relock.time_ns - back) / 1000)
        await rig.cycles(50)
        status = await rig.status()
        flags.append(status["false_lock"] or status["cal_fail"])
    counts = await rig.counts()
    worst = None if None in relocks else max(relocks)
    cocotb.log.info("relock times (us): %s", relocks)
    return [at_most("worst_relock_us", worst, LOCK_LIMIT_US),
            equal("false_lock_or_cal_fail_seen", sum(flags), 0),
            equal("gaps_reported", sum(reported), count),
            equal("restarts", counts["restarts"], 0)]


@case
async def clock_gaps_1us(dut):
    return await clock_gaps(dut, 1e-6)


@case
async def clock_gaps_10us(dut):
    return await clock_gaps(dut, 10e-6)


@case
async def clock_gap_in_search(dut):
    loop = Loop(load_params("ss"), period_s=PERIOD_S)
    band = search_band(loop)
    rig = Rig(dut, loop)
    await rig.power_on([(CTRL, COLD)])
    searching = await rig.until(lambda sample: sample.state == SEARCH, rig.cycles_in(1))
    if searching is None:
        return [Check("search_entered", 0, False)]
    await rig.cycles(20)
    await rig.gap(1e-6)
    back = now_ns()
    mark = len(rig.samples)
    relock = await rig.until(lambda sample: sample.locked, rig.cycles_in(4))

    states = rig.states_entered(mark)
    started = rig.first(lambda sample: sample.state == START, mark)
    searched_first = SEARCH in states and (START not in states or states.index(SEARCH) < states.index(START))
    return [at_most("relock_us", None if relock is None else (relock.time_ns - back) / 1000, LOCK_LIMIT_US),
            equal("searched_again", int(searched_first), 1),
            equal("band_at_start", None if started is None else started.band, band),
            equal("cal_fail", int(CAL_FAIL in states), 0)]


async def harmonic_start(dut):
    probe = Loop(load_params("tt"), period_s=PERIOD_S)
    band, vctrl, period = harmonic_preset(probe)
    loop = Loop(load_params("tt"), period_s=period, band0=band)
    cocotb.log.info("harmonic preset: band %d at %.3f V, delay %.1f ps, period %.1f ps",
                    band, vctrl, loop.delay_at(band, vctrl) * 1e12, period * 1e12)
    rig = Rig(dut, loop)
    await rig.power_on([(BAND, band), (CTRL, ENABLE | START_PRESET)], preset_vctrl=vctrl)
    return rig


@case
async def clock_gap_in_false_lock(dut):
    rig = await harmonic_start(dut)
    stuck = await rig.until(lambda sample: sample.state == FALSE_LOCK, rig.cycles_in(3))
    if stuck is None:
        return [Check("false_lock_entered", 0, False)]
    await rig.cycles(20)
    mark = len(rig.samples)
    await rig.gap(1e-6)
    await rig.cycles(rig.cycles_in(1))
    after = rig.samples[mark:]
    status = await rig.status()
    left = sum(sample.state != FALSE_LOCK for sample in after)
    return [equal("cycles_out_of_false_lock", left, 0),
            equal("status_false_lock", status["false_lock"], 1),
            equal("status_locked", status["locked"], 0),
            equal("status_state", status["state"], FALSE_LOCK)]


# interpolator stepping

def pi_samples(rig, start=0):
    return [(sample.sel_even, sample.sel_odd, sample.weight) for sample in rig.samples[start:]]


async def locked_rig(dut):
    loop = Loop(load_params("tt"), period_s=PERIOD_S)
    rig = Rig(dut, loop)
    await rig.power_on([(CTRL, COLD)])
    lock = await rig.until(lambda sample: sample.locked, rig.cycles_in(4))
    return rig, lock


async def step_to(rig, target, limit=400, reads=20):
    """Write a target, wait for the outputs to reach it, then poll PI until it reads back."""
    await rig.write(PI, target)
    arrived = await rig.until(
        lambda sample: decode_code(sample.sel_even, sample.sel_odd, sample.weight) == target, limit)
    for _ in range(reads):
        data, _ = await rig.read(PI)
        if gray_to_binary(data & 0x3F) == target:
            return arrived is not None, True
    return arrived is not None, False


@case
async def code_boundaries(dut):
    rig, lock = await locked_rig(dut)
    mark = len(rig.samples)
    missed = 0
    for target in (20, 40, 60, 16, 60, 40, 20, 0, 44):
        arrived, read_back = await step_to(rig, target)
        missed += (not arrived) + (not read_back)
    samples = pi_samples(rig, mark)
    faults = step_faults(samples)
    for index, reason in faults[:10]:
        cocotb.log.info("step fault at %d: %s %s -> %s", index, reason, samples[index - 1], samples[index])
    upward, downward = boundaries_crossed(samples)
    return [equal("step_faults", len(faults), 0),
            equal("targets_missed", missed, 0),
            equal("boundaries_crossed", len(upward) + len(downward), 16),
            equal("locked_before", int(lock is not None), 1)]


@case
async def code_jumps(dut):
    rig, _ = await locked_rig(dut)
    generator = random.Random(1101)
    mark = len(rig.samples)
    target = 0
    for _ in range(40):
        target = generator.randrange(64)
        await rig.write(PI, target)
        await rig.cycles(generator.randrange(0, 120))
    arrived, read_back = await step_to(rig, target)
    samples = pi_samples(rig, mark)
    faults = step_faults(samples)
    for index, reason in faults[:10]:
        cocotb.log.info("step fault at %d: %s %s -> %s", index, reason, samples[index - 1], samples[index])
    return [equal("step_faults", len(faults), 0),
            equal("final_code_reached", int(arrived and read_back), 1)]


# reads across the clock domains

def wrong_order_in_first_acquire(rig, count=6):
    """Order bits all wrong for count cycles of the first ACQUIRE, which forces one restart."""
    seen = []

    def tamper(bits, cycle):
        if rig.samples and rig.samples[-1].state == ACQUIRE and len(seen) < count:
            seen.append(cycle)
            bits.order = 0xFF
        return bits

    return tamper


@case
async def random_sync_reads(dut):
    loop = Loop(load_params("tt"), period_s=PERIOD_S)
    rig = Rig(dut, loop)
    rig.tamper = wrong_order_in_first_acquire(rig)
    await rig.power_on([(CTRL, COLD)])
    window_ns = 200.0
    reads = {"state": [], "restarts": [], "code": []}

    async def poll_status(count):
        for _ in range(count):
            data, _ = await rig.read(STATUS)
            reads["state"].append((now_ns(), status_fields(data)["state"]))
            data, _ = await rig.read(COUNT)
            reads["restarts"].append((now_ns(), count_fields(data)["restarts"]))

    await poll_status(150)
    lock = await rig.until(lambda sample: sample.locked, rig.cycles_in(4))

    for target in (20, 40, 60, 16, 60, 40, 20, 0, 44, 31, 33, 63, 1):
        await rig.write(PI, target)
        for _ in range(60):
            data, _ = await rig.read(PI)
            reads["code"].append((now_ns(), gray_to_binary(data & 0x3F)))
    await poll_status(20)

    state_history, code_history = [], []
    for sample in rig.samples:
        code = decode_code(sample.sel_even, sample.sel_odd, sample.weight)
        if not state_history or state_history[-1][1] != sample.state:
            state_history.append((sample.time_ns - rig.period_ps / 2000, sample.state))
        if not code_history or code_history[-1][1] != code:
            code_history.append((sample.time_ns - rig.period_ps / 2000, code))

    bad_states = [(time, state) for time, state in reads["state"]
                  if state not in held_recently(state_history, time, window_ns)]
    bad_codes = [(time, code) for time, code in reads["code"]
                 if code not in held_recently(code_history, time, window_ns)]
    restarts = [value for _, value in reads["restarts"]]
    backwards = sum(later < earlier for earlier, later in zip(restarts, restarts[1:]))
    for time, value in (bad_states + bad_codes)[:10]:
        cocotb.log.info("read at %.1f ns gave %d, never held then", time, value)
    misses = read_misses(dut)
    cocotb.log.info("%d state reads, %d code reads, %d restart reads, %d late bits",
                    len(reads["state"]), len(reads["code"]), len(reads["restarts"]), misses)
    return [equal("reads_never_held", len(bad_states) + len(bad_codes), 0),
            equal("counter_steps_backwards", backwards, 0),
            equal("restarts_read", restarts[-1] if restarts else None, 1),
            equal("locked_after_restart", int(lock is not None), 1),
            Check("late_bits", misses, misses > 0)]


def read_misses(dut):
    """Changes that the bench's synchronisers took one cycle late, over every instance."""
    total, scopes = 0, [dut]
    while scopes:
        scope = scopes.pop()
        for child in scope:
            if child._name == "misses":
                total += int(child.value)
            elif isinstance(child, HierarchyObject):
                scopes.append(child)
    return total


async def status_into_cal_fail(dut, period_s):
    """STATUS words (time, word) from every pclk cycle of a cold start that ends in CAL_FAIL."""
    loop = Loop(load_params("tt"), period_s=period_s)
    rig = Rig(dut, loop)
    await rig.power_on([(CTRL, COLD)])
    words, watching = [], [True]
    reader = cocotb.start_soon(rig.read_every_cycle(STATUS, words, lambda: watching[0]))
    end = await rig.until(lambda sample: sample.state == CAL_FAIL, rig.cycles_in(30))
    await Timer(50 * rig.pclk_ns, unit="ns")
    watching[0] = False
    await reader
    rig.stop()
    return rig, end, words


def status_run_checks(rig, end, words, label):
    states = [status_fields(word)["state"] for _, word in words]
    entered = [index for index in range(1, len(states))
               if states[index] == CAL_FAIL and states[index - 1] != CAL_FAIL]
    gaps = [later - earlier for (earlier, _), (later, _) in zip(words, words[1:])]
    wrong = status_disagreements([word for _, word in words])
    for time, word in [(time, word) for time, word in words if word in wrong][:5]:
        fields = status_fields(word)
        cocotb.log.info("read at %.1f ns: cal_fail %d beside state %d", time, fields["cal_fail"], fields["state"])
    before = STATE_NAMES[states[entered[0] - 1]] if entered else None
    cocotb.log.info("%s: %d reads, CAL_FAIL at %s us, first read of CAL_FAIL after %s, %d disagree",
                    label, len(words), elapsed_us(rig, end), before, len(wrong))
    return [equal(f"{label}_disagreeing_reads", len(wrong), 0),
            Check(f"{label}_cal_fail_us", elapsed_us(rig, end), end is not None),
            equal(f"{label}_cal_fail_entered_in_reads", len(entered), 1),
            Check(f"{label}_longest_read_gap_ns", max(gaps, default=None),
                  bool(gaps) and abs(max(gaps) - rig.pclk_ns) < 1e-3)]


@case
async def status_cal_fail_reads(dut):
    checks = []
    misses_before = read_misses(dut)
    for label, period_s in (("restart_limit", 1 / 2.5e9), ("search", above_range_period())):
        checks += status_run_checks(*await status_into_cal_fail(dut, period_s), label)
    misses = read_misses(dut) - misses_before
    cocotb.log.info("%d late bits", misses)
    return checks + [Check("late_bits", misses, misses > 0)]


# control writes with the clock stopped

@case
async def writes_clock_stopped(dut):
    rig, lock = await locked_rig(dut)
    if lock is None:
        return [Check("locked", 0, False)]
    rig.stop_clock()
    await rig.cycles(rig.cycles_in(0.5))
    first = await rig.write(PI, 40)
    second = await rig.write(CTRL, AUTO_BAND | AUTO_RESTART)
    await rig.cycles(20)
    stopped = await rig.status()
    await rig.cycles(rig.cycles_in(0.5))
    mark = len(rig.samples)
    rig.start_clock()
    await rig.cycles(400)
    after = rig.samples[mark:]
    status = await rig.status()
    code_taken = any(decode_code(sample.sel_even, sample.sel_odd, sample.weight) == 40 for sample in after)
    disable_taken = any(sample.state == RESET for sample in after)
    return [equal("writes_taken", int(code_taken) + int(disable_taken), 2),
            equal("bus_errors", first + second, 0),
            equal("busy_while_stopped", stopped["busy"], 1),
            equal("busy_after", status["busy"], 0)]


# duty correction and lock

async def dcc_start(dut, duty, timeout_forced, dcc_units=None):
    loop = Loop(load_params("tt"), period_s=PERIOD_S, duty=duty)
    rig = Rig(dut, loop)
    writes = [(CTRL, COLD)]
    if dcc_units is not None:
        writes.insert(0, (TIMING, timing_word(dcc_settle=32 * dcc_units)))
    if timeout_forced:
        rig.tamper = out_of_window_until_restart(rig)
    await rig.power_on(writes)
    lock = await rig.until(lambda sample: sample.locked, rig.cycles_in(4))
    checks = lock_checks(rig, lock)
    if lock is not None:
        # the dcc settles where ph4 and ph0 are high alike, which leaves ref's duty error at its balance
        residual = lock.dcc_error_s - loop.params.dcc_balance_s
        checks.append(at_most("dcc_error_at_lock_ps", abs(residual) * 1e12, DCC_RESIDUAL_S * 1e12))
    counts = await rig.counts()
    checks.append(equal("timeouts", counts["timeouts"], int(timeout_forced)))
    return checks


def out_of_window_until_restart(rig):
    done = []

    def tamper(bits, cycle):
        if rig.samples and rig.samples[-1].state == RESTART:
            done.append(cycle)
        if not done and rig.samples and rig.samples[-1].state == ACQUIRE:
            bits.win_late = 1
        return bits

    return tamper


@case
async def dcc_duty_timeout(dut):
    return await dcc_start(dut, 0.52, timeout_forced=True)


@case
async def dcc_large_start(dut):
    params = load_params("tt")
    settle_s = params.dcc_tau_s * math.log(abs(0.045 * PERIOD_S - params.dcc_balance_s) / DCC_RESIDUAL_S)
    needed = math.ceil(settle_s / (8 * PERIOD_S) / 32)
    units = min(15, needed)
    cocotb.log.info("dcc settling field %d (%d needed) for tau %.1f ns", units, needed, params.dcc_tau_s * 1e9)
    return await dcc_start(dut, 0.545, timeout_forced=False, dcc_units=units)


# calibration that cannot succeed

async def out_of_range(dut, period_s):
    loop = Loop(load_params("tt"), period_s=period_s)
    cocotb.log.info("input period %.1f ps", period_s * 1e12)
    rig = Rig(dut, loop)
    await rig.power_on([(CTRL, COLD)])
    end = await rig.until(lambda sample: sample.state == CAL_FAIL, rig.cycles_in(30))
    await rig.cycles(100)
    status = await rig.status()
    locked = sum(sample.locked for sample in rig.samples)
    lock = rig.first(lambda sample: sample.locked)
    if lock is not None:
        cocotb.log.info("locked at %.2f us in band %d at %.3f V, error %.1f ps, order 0x%02x",
                        elapsed_us(rig, lock), lock.band, lock.vctrl_v, lock.error_s * 1e12, lock.order)
    return [equal("cal_fail", status["cal_fail"], 1),
            equal("locked_cycles", locked, 0),
            equal("state", status["state"], CAL_FAIL),
            Check("cal_fail_us", elapsed_us(rig, end), end is not None)]


def above_range_period():
    """Twice 0.9 times the shortest delay of any band at the window top."""
    probe = Loop(load_params("tt"), period_s=PERIOD_S)
    fastest = min(probe.delay_at(band, probe.params.force_top_v) for band in range(8))
    return 2 * 0.9 * fastest


@case
async def input_2g5(dut):
    return await out_of_range(dut, 1 / 2.5e9)


@case
async def input_6g(dut):
    return await out_of_range(dut, 1 / 6e9)


@case
async def input_above_range(dut):
    return await out_of_range(dut, above_range_period())


# false lock at 1.5 periods

@case
async def false_lock_reported(dut):
    rig = await harmonic_start(dut)
    await rig.cycles(rig.cycles_in(3))
    status = await rig.status()
    locked = sum(sample.locked for sample in rig.samples)
    return [equal("false_lock", status["false_lock"], 1),
            equal("state", status["state"], FALSE_LOCK),
            equal("locked_cycles", locked, 0)]


# refused writes

@case
async def bad_writes(dut):
    rig, _ = await locked_rig(dut)

    async def fields():
        values = {}
        for address, mask in ((CTRL, 0xF), (BAND, 0x70), (PI, 0x3F00), (TIMING, 0xFFFF)):
            data, _ = await rig.read(address)
            values[address] = data & mask
        return values

    refused = [(COUNT, 1), (ORDER, 1), (ID, 0), (STATUS, 1 << 0), (STATUS, 1 << 3), (STATUS, 1 << 8),
               (CTRL, COLD | 1 << 4), (BAND, 1 << 3), (PI, 1 << 6), (TIMING, timing_word() & ~0x000F),
               (TIMING, timing_word() & ~0x00F0), (TIMING, timing_word() & ~0x0F00)]
    before = await fields()
    taken, changed = 0, 0
    for address, data in refused:
        error = await rig.write(address, data)
        taken += not error
        after = await fields()
        changed += after != before
        if not error or after != before:
            cocotb.log.info("write 0x%04x to %d: pslverr %d, fields %s", data, address, error, after)
    legal = await rig.write(TIMING, timing_word())
    legal += await rig.write(STATUS, 0x6)
    identity, _ = await rig.read(ID)
    return [equal("bad_writes_taken", taken, 0),
            equal("fields_changed", changed, 0),
            equal("legal_writes_refused", legal, 0),
            equal("id", identity, ID_VALUE)]
