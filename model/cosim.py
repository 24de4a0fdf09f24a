"""cocotb harness closing the RTL's lulvane_ctrl in Icarus around the phase-domain model."""

import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.loop import CYCLES_PER_CLK625, Controls

ROOT = Path(__file__).resolve().parent.parent
TOPLEVEL = "lulvane_ctrl"
PCLK_NS = 10
APB_WAIT_CYCLES = 16
CONTROL_PORTS = ("force_top", "force_mid", "rel", "lead_q", "dcc_hold", "band")


class CosimError(Exception):
    pass


def resolved(signal, name):
    value = signal.value
    if not value.is_resolvable:
        raise CosimError(f"{name} is {value} (unknown)")
    return int(value)


class Harness:
    """Drives clk625 from the model and the analog-side bits into the RTL, and the register bus.

    clk625 rises every eight reference periods. At each falling edge the controls that the RTL set at
    the rising edge are read, the model runs the eight reference cycles of that period with them, and
    its bits are driven for the RTL's synchronisers to take at the next rising edges.
    """

    def __init__(self, dut, loop, pclk_ns=PCLK_NS):
        self.dut = dut
        self.loop = loop
        self.pclk_ns = pclk_ns
        self.period_ps = round(loop.period * CYCLES_PER_CLK625 * 1e12)
        self.trace = []
        self.tasks = []
        self.tamper = None

    # clocks

    def start(self):
        dut = self.dut
        for name, value in (("psel", 0), ("penable", 0), ("pwrite", 0), ("paddr", 0), ("pwdata", 0),
                            ("clk625", 0), ("rst_n", 0)):
            getattr(dut, name).value = value
        self.drive(self.loop.last)
        self.tasks.append(cocotb.start_soon(Clock(dut.pclk, self.pclk_ns, unit="ns").start()))
        self.tasks.append(cocotb.start_soon(self.run_clk625()))

    def stop(self):
        for task in self.tasks:
            task.cancel()
        self.tasks = []

    def controls(self):
        dut = self.dut
        return Controls(**{name: resolved(getattr(dut, name), name) for name in CONTROL_PORTS})

    def drive(self, bits):
        dut = self.dut
        dut.lead.value = bits.lead
        dut.win_early.value = bits.win_early
        dut.win_late.value = bits.win_late
        dut.order.value = bits.order

    async def run_clk625(self):
        half = self.period_ps // 2
        while True:
            if self.loop.running:
                self.dut.clk625.value = 1
                await Timer(half, unit="ps")
                self.dut.clk625.value = 0
                controls = self.controls()
                bits = self.loop.clk625_cycle(controls)
                if self.tamper is not None:
                    bits = self.tamper(bits, self.loop.cycles // CYCLES_PER_CLK625)
                self.drive(bits)
                self.record(controls, bits)
                await Timer(self.period_ps - half, unit="ps")
            else:
                # a stopped forwarded clock stops clk625 low, while the pclk side still acts
                self.dut.clk625.value = 0
                controls = self.controls()
                bits = self.loop.idle(self.period_ps * 1e-12, controls)
                self.drive(bits)
                self.record(controls, bits)
                await Timer(self.period_ps, unit="ps")

    def stop_clock(self):
        """Forwarded clock stops: clk625 halts low at its next period, pclk runs on."""
        self.loop.stop_clock()

    def start_clock(self):
        self.loop.start_clock()

    def record(self, controls, bits):
        locked = self.dut.locked.value
        self.trace.append({"time_ns": get_sim_time(unit="ns"), "vctrl_v": bits.vctrl_v, "band": controls.band,
                           "error_s": bits.phase_error_s, "delay_s": bits.delay_s, "rel": controls.rel,
                           "locked": int(locked) if locked.is_resolvable else -1})

    # reset and register bus

    async def reset(self, pclk_cycles=4):
        self.dut.rst_n.value = 0
        for _ in range(pclk_cycles):
            await RisingEdge(self.dut.pclk)
        self.dut.rst_n.value = 1

    async def transfer(self, write, address, data=0):
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data if write else 0
        dut.penable.value = 0
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        for _ in range(APB_WAIT_CYCLES):
            await FallingEdge(dut.pclk)
            if resolved(dut.pready, "pready"):
                read = None if write else resolved(dut.prdata, "prdata")
                error = resolved(dut.pslverr, "pslverr")
                await RisingEdge(dut.pclk)
                dut.psel.value = 0
                dut.penable.value = 0
                return read, error
        raise CosimError(f"no pready within {APB_WAIT_CYCLES} pclk cycles at address {address}")

    async def write(self, address, data):
        """APB write; returns pslverr."""
        return (await self.transfer(True, address, data))[1]

    async def read(self, address):
        """APB read; returns (prdata, pslverr)."""
        return await self.transfer(False, address)


def sources():
    found = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.stem == TOPLEVEL for path in found):
        raise CosimError(f"rtl/{TOPLEVEL}.sv is missing")
    return found


def run(test_module, build_dir, testcase=None, extra_env=None):
    """Builds lulvane_ctrl in Icarus and runs the cocotb tests of test_module; raises when any fails."""
    from cocotb_tools.runner import get_results, get_runner

    build_dir = Path(build_dir).resolve()
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOPLEVEL, build_dir=build_dir, timescale=("1ps", "1ps"),
                 build_args=["-g2012"], always=True, log_file=build_dir / "build.log")
    # the runner hands its own sys.path to the simulator's Python
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    environment = dict(extra_env or {})
    results = runner.test(test_module=test_module, hdl_toplevel=TOPLEVEL, build_dir=build_dir,
                          test_dir=build_dir, testcase=testcase, extra_env=environment, seed=1,
                          timescale=("1ps", "1ps"), log_file=build_dir / "test.log")
    tests, failures = get_results(results)
    if tests == 0 or failures:
        raise CosimError(f"{failures} of {tests} cocotb tests failed, see {build_dir / 'test.log'}")
    return tests
