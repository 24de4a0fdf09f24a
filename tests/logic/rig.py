import math
from dataclasses import dataclass
from pathlib import Path

from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model.cosim import CONTROL_PORTS, PCLK_NS, Harness
from model.loop import Controls
from model.params import CornerParams

ROOT = Path(__file__).resolve().parents[2]
TABLES = ROOT / "tests" / "cases" / "model"

# registers
CTRL, BAND, PI, STATUS, COUNT, ORDER, TIMING, ID = range(8)
ENABLE, AUTO_BAND, AUTO_RESTART, START_PRESET = 1, 2, 4, 8

# sequencer states
RESET, SEARCH, START, RELEASE, ACQUIRE, LOCKED, RESTART, FALSE_LOCK, CAL_FAIL = range(9)
STATE_NAMES = ("RESET", "SEARCH", "START", "RELEASE", "ACQUIRE", "LOCKED", "RESTART",
               "FALSE_LOCK", "CAL_FAIL")


def load_params(corner):
    return CornerParams.load(TABLES / f"{corner}.json")


def timing_word(dwell=64, lock_count=128, timeout=512, dcc_settle=192):
    return (dwell // 16) | (lock_count // 16) << 4 | (timeout // 64) << 8 | (dcc_settle // 32) << 12


def status_fields(word):
    return {"locked": word & 1, "lol": word >> 1 & 1, "false_lock": word >> 2 & 1,
            "cal_fail": word >> 3 & 1, "no_clock": word >> 4 & 1, "busy": word >> 5 & 1,
            "state": word >> 8 & 0xF}


def status_disagreements(words):
    """STATUS words whose cal_fail bit and state field disagree."""
    wrong = []
    for word in words:
        fields = status_fields(word)
        if fields["cal_fail"] != int(fields["state"] == CAL_FAIL):
            wrong.append(word)
    return wrong


def count_fields(word):
    return {"restarts": word & 0x1F, "timeouts": word >> 5 & 0x1F, "lol_events": word >> 10 & 0x1F}


@dataclass
class Sample:
    time_ns: float
    state: int
    force_top: int
    force_mid: int
    rel: int
    lead_q: int
    dcc_hold: int
    band: int
    sel_even: int
    sel_odd: int
    weight: int
    locked: int
    lead: int
    win_early: int
    win_late: int
    order: int
    vctrl_v: float
    delay_s: float
    error_s: float
    dcc_error_s: float
    running: int


class Rig(Harness):
    """The model's harness with the bench's record, clock gaps, presets and register views."""

    active = []

    def __init__(self, dut, loop):
        super().__init__(dut, loop)
        Rig.active.append(self)
        self.samples = []
        self.unknowns = 0
        self.checking = False
        self.preset = None
        self.start_ns = None

    # bring-up

    async def power_on(self, writes=(), preset_vctrl=None):
        """Reset with clk625 stopped, write the registers, then start the clock.

        CTRL goes first with enable low and last as given, so the transfer that enables the
        sequencer carries the whole set. A preset vctrl is loaded when the sequencer leaves RESET,
        as a deck's initial condition would stand, because RESET itself forces the top of the window.
        """
        control = [data for address, data in writes if address == CTRL]
        if control:
            writes = [(CTRL, control[-1] & ~ENABLE)] + [write for write in writes if write[0] != CTRL] \
                + [(CTRL, control[-1])]
        self.preset = preset_vctrl
        self.loop.stop_clock()
        self.start()
        await Timer(1, unit="ns")
        self.checking = True
        await self.reset()
        await Timer(2 * PCLK_NS, unit="ns")
        for address, data in writes:
            if await self.write(address, data):
                raise ValueError(f"write of 0x{data:04x} to register {address} refused")
        await Timer(self.period_ps, unit="ps")
        self.samples.clear()
        self.start_ns = now_ns()
        self.start_clock()

    # the harness's hooks

    def output(self, name):
        """An output as an int; an unknown counts as a fault and reads as 0."""
        handle = self.dut
        for part in name.split("."):
            handle = getattr(handle, part)
        value = handle.value
        if not value.is_resolvable:
            self.unknowns += self.checking
            return 0
        return int(value)

    def controls(self):
        if self.preset is not None and self.loop.running and self.output("sequencer.state") != RESET:
            self.loop.vctrl = self.preset
            self.preset = None
        return Controls(**{name: self.output(name) for name in CONTROL_PORTS})

    def record(self, controls, bits):
        self.samples.append(Sample(
            time_ns=now_ns(), state=self.output("sequencer.state"),
            sel_even=self.output("sel_even"), sel_odd=self.output("sel_odd"),
            weight=self.output("weight"), locked=self.output("locked"), lead=bits.lead,
            win_early=bits.win_early, win_late=bits.win_late, order=bits.order,
            vctrl_v=bits.vctrl_v, delay_s=bits.delay_s, error_s=bits.phase_error_s,
            dcc_error_s=bits.dcc_error_s, running=int(self.loop.running), **vars(controls)))

    # time

    def cycles_in(self, microseconds):
        return math.ceil(microseconds * 1e6 / self.period_ps)

    async def cycles(self, count):
        await Timer(count * self.period_ps, unit="ps")

    async def until(self, condition, limit_cycles):
        """Run until condition(sample) holds; the sample, or None after limit_cycles periods."""
        start = len(self.samples)
        for _ in range(limit_cycles):
            await Timer(self.period_ps, unit="ps")
            for sample in self.samples[start:]:
                if condition(sample):
                    return sample
            start = len(self.samples)
        return None

    async def gap(self, seconds):
        """Forwarded clock absent: clk625 stops low, and the model idles under the logic's controls."""
        self.stop_clock()
        await Timer(round(seconds * 1e12), unit="ps")
        self.start_clock()

    # bus

    async def status(self):
        data, _ = await self.read(STATUS)
        return status_fields(data)

    async def read_every_cycle(self, address, words, running):
        """Back-to-back reads of one register, prdata taken at every falling pclk edge.

        The setup cycles are sampled as well, because the read mux follows psel and pwrite alone.
        """
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        dut.penable.value = 0
        access = 0
        while running():
            await FallingEdge(dut.pclk)
            words.append((now_ns(), self.output("prdata")))
            await RisingEdge(dut.pclk)
            access ^= 1
            dut.penable.value = access
        dut.psel.value = 0
        dut.penable.value = 0

    async def counts(self):
        data, _ = await self.read(COUNT)
        return count_fields(data)

    # views of the record

    def first(self, condition, start=0):
        for sample in self.samples[start:]:
            if condition(sample):
                return sample
        return None

    def states_entered(self, start=0):
        states = []
        for sample in self.samples[start:]:
            if not states or states[-1] != sample.state:
                states.append(sample.state)
        return states


def now_ns():
    return get_sim_time(unit="ns")
