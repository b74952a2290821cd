"""pll_ctrl closed around the behavioural loop in a cocotb simulation.

The coroutines here run inside a cocotb test. `build` and `run_tests` start one from plain Python.
"""

import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time
from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

PERIOD_PS = 4000

# the logic's outputs, as `Loop.step` takes them
CONTROLS = ("en", "preset", "psel", "band", "icp", "rtrim", "bleed", "ratio", "start", "cal", "clear", "trim")
OUTPUTS = CONTROLS + ("locked", "cal_fail", "reg_rdata")
DRIVEN = ("fb", "state", "ref_ok", "fb_ok", "flag", "done")

# the lock window flip-flops settle about 100 ps after the edge pair, well before the detector
# samples them on the falling edge
WINDOW_DELAY_PS = 200

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("pll_ctrl.sv", "freq_count.sv", "rtrim_cal.sv", "monitor_cal.sv", "lock_detect.sv")

# register map of pll_ctrl
ADDRESS = {"control": 0x0, "status": 0x1, "fail": 0x2, "band": 0x3, "icp": 0x4, "rtrim": 0x5,
           "trim": 0x6, "ratio": 0x7, "count_low": 0x8, "count_high": 0x9, "sequence": 0xa}
STATUS_BITS = ("locked", "cal_fail", "calibrating", "selftest_done", "selftest_flag",
               "ratio_refused", "write_refused", "relocked")
FAIL_BITS = ("rtrim", "band", "pump", "monitor")


def picoseconds(seconds):
    """Rounded down, so that an edge just ahead of a reference edge stays ahead of it."""
    return math.floor(seconds * 1e12)


def period_events(cycle, skew_ps=0):
    """(delay in ps from the edge, input, value) for one period returned by `Loop.step`.

    The feedback clock reaches the logic `skew_ps` after the counter state that it belongs to,
    so its edges may fall in the next period.
    """
    events = [(picoseconds(t) + skew_ps, "fb", 1) for t in cycle["fb_rise"]]
    events += [(picoseconds(t) + skew_ps, "fb", 0) for t in cycle["fb_fall"]]
    events += [(picoseconds(t), "state", int(code)) for t, code in cycle["state"]]
    events += [(WINDOW_DELAY_PS, "ref_ok", int(cycle["ref_ok"])),
               (WINDOW_DELAY_PS, "fb_ok", int(cycle["fb_ok"])),
               (0, "flag", int(cycle["flag"]))]
    if cycle["done_rise"] is None:
        events.append((0, "done", int(cycle["done"])))
    else:
        events += [(0, "done", 0), (picoseconds(cycle["done_rise"]), "done", 1)]

    # nothing can be driven in the time step of the edge itself, where the outputs were read
    events = [(max(delay, 1), name, value) for delay, name, value in events]
    return sorted(events, key=lambda event: event[0])


def decode(value, names):
    return {name: bool(value >> bit & 1) for bit, name in enumerate(names)}


class Plant:
    """The loop model wired to the ports of pll_ctrl.

    At every rising reference edge the logic's settled outputs go to `loop.step`, and the
    feedback clock, counter state, lock window, monitor flag and rc_cal output that it returns
    are driven at their times in the coming period. `skew` delays the feedback clock into the
    logic against the counter state, as the routed clock tree does.

    Setting `window` to 0 or 1 holds both lock window outputs there in place of the model's,
    as a stuck lock window would. Bus access (`write`, `read`) must come from one coroutine at a time.
    """

    def __init__(self, dut, loop, skew=0.0):
        self.dut = dut
        self.loop = loop
        self.skew_ps = picoseconds(skew)
        self.trace = []
        self.clear_edges = []
        self.cal_edges = []
        self.wrap_reads = 0
        self.window = None
        self.reset_release = None
        self.reset_times = []
        self._clock_start = None
        self._fb_rises = []

    def now(self):
        return int(get_sim_time("ps"))

    async def start(self):
        """Drive every input to a known level, hold reset and start the reference."""
        dut = self.dut
        for name in DRIVEN + ("reg_addr", "reg_wdata", "reg_write", "rst_n"):
            getattr(dut, name).value = 0
        self._clock_start = self.now()
        Clock(dut.ref_clk, PERIOD_PS, unit="ps").start(start_high=False)
        cocotb.start_soon(self._close_loop())
        cocotb.start_soon(self._watch(dut.clear, self.clear_edges))
        cocotb.start_soon(self._watch(dut.cal, self.cal_edges))

    async def _watch(self, signal, edges):
        while True:
            await signal.value_change
            edges.append((self.now(), int(signal.value)))

    def falling_edge_time(self, time_ps):
        """True when time_ps is a falling reference edge; the clock starts low."""
        return (time_ps - self._clock_start) % PERIOD_PS == 0

    async def _close_loop(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.ref_clk)
            edge = self.now()
            await ReadOnly()
            outputs = {name: int(getattr(dut, name).value) for name in OUTPUTS}
            controls = {name: outputs[name] for name in CONTROLS}
            cycle = self.loop.step(controls)
            if self.window is not None:
                cycle = dict(cycle, ref_ok=self.window, fb_ok=self.window)

            # a read on the wrap: the state has crossed into a new feedback period and the
            # delayed feedback edge has not reached the counter yet
            self._fb_rises = [t for t in self._fb_rises if t + self.skew_ps >= edge]
            if any(t < edge for t in self._fb_rises):
                self.wrap_reads += 1
            self._fb_rises += [edge + max(picoseconds(t), 1) for t in cycle["fb_rise"]]

            self.trace.append({"time": edge, "rst_n": int(dut.rst_n.value), **outputs,
                               "error": cycle["error"], "vctrl": cycle["vctrl"],
                               "f_out": cycle["f_out"], "flag": cycle["flag"], "done": cycle["done"]})
            cocotb.start_soon(self._drive(edge, period_events(cycle, self.skew_ps)))

    async def _drive(self, edge, events):
        for delay, name, value in events:
            wait = edge + delay - self.now()
            if wait > 0:
                await Timer(wait, unit="ps")
            getattr(self.dut, name).value = value

    async def cycles(self, count):
        """Wait for `count` rising reference edges."""
        await ClockCycles(self.dut.ref_clk, count)

    async def _falling(self):
        await FallingEdge(self.dut.ref_clk)

    async def reset(self, cycles=4):
        """Hold rst_n low for `cycles` periods and release it on a falling edge."""
        await self._falling()
        self.dut.rst_n.value = 0
        self.reset_times.append(self.now())
        await self.cycles(cycles)
        await self._falling()
        self.dut.rst_n.value = 1
        self.reset_release = self.now()

    async def write(self, address, value):
        """One bus write, strobed on a single rising edge."""
        dut = self.dut
        await self._falling()
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_write.value = 1
        await self._falling()
        dut.reg_write.value = 0

    async def read(self, address):
        """One bus read; the data is registered on the rising edge after the address."""
        dut = self.dut
        await self._falling()
        dut.reg_addr.value = address
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        return int(dut.reg_rdata.value)

    async def status(self):
        return decode(await self.read(ADDRESS["status"]), STATUS_BITS)

    async def count(self):
        """The last frequency count, low byte first so that the pair is coherent."""
        low = await self.read(ADDRESS["count_low"])
        return low | await self.read(ADDRESS["count_high"]) << 8

    async def wait_for(self, condition, limit):
        """Cycles until condition(dut) holds at a rising edge, or None after `limit` cycles."""
        for cycle in range(1, limit + 1):
            await RisingEdge(self.dut.ref_clk)
            await ReadOnly()
            if condition(self.dut):
                return cycle
        return None

    async def settle_lock(self, limit):
        """Wait for the lock flag or a calibration failure; the time in seconds from now, or None."""
        begin = self.now()
        found = await self.wait_for(lambda dut: dut.locked.value == 1 or dut.cal_fail.value == 1, limit)
        if found is None or self.dut.cal_fail.value == 1:
            return None
        return (self.now() - begin) * 1e-12

    async def cold_start(self, ratio, limit=2000):
        """Reset, set the ratio code during the reset sequence and wait for lock.

        Returns the lock time in seconds from the release of rst_n (None when the logic did not
        lock within `limit` cycles), the codes the logic picked and its failure flags.
        """
        await self.reset()
        await self.cycles(2)
        await self.write(ADDRESS["ratio"], ratio)
        await self.wait_for(lambda dut: dut.locked.value == 1 or dut.cal_fail.value == 1, limit)
        dut = self.dut
        locked = int(dut.locked.value) == 1
        result = {"ratio": int(dut.ratio.value), "locked": locked,
                  "lock_time": (self.now() - self.reset_release) * 1e-12 if locked else None,
                  "cal_fail": int(dut.cal_fail.value) == 1}
        result.update({name: int(getattr(dut, name).value) for name in ("band", "icp", "rtrim", "trim")})
        result["fail"] = decode(await self.read(ADDRESS["fail"]), FAIL_BITS)
        return result

    def locked_span(self):
        """Trace records since the lock flag last rose."""
        begin = len(self.trace)
        while begin > 0 and self.trace[begin - 1]["locked"]:
            begin -= 1
        return self.trace[begin:]


def phase_error_ps(record):
    error = record["error"]
    return None if error is None or math.isnan(error) else error * 1e12


def build(folder):
    """Compile pll_ctrl for Icarus in `folder`; returns the runner."""
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / name for name in SOURCES], hdl_toplevel="pll_ctrl",
                 build_args=["-g2012"], build_dir=Path(folder), timescale=("1ps", "1ps"), always=True)
    return runner


def run_tests(folder, module, tests=None, environment=None, python_path=()):
    """Run the cocotb test module against pll_ctrl; returns (tests, failures).

    The runner hands the simulator this process's environment and sys.path, which take precedence
    over its own extra variables, so `environment` and `python_path` are set here.
    """
    folder = Path(folder)
    runner = build(folder)
    os.environ.update(environment or {})
    sys.path[:0] = [str(path) for path in python_path if str(path) not in sys.path]
    results = runner.test(test_module=module, hdl_toplevel="pll_ctrl", testcase=tests,
                          build_dir=folder, test_dir=folder, results_xml=str(folder / "results.xml"))
    return get_results(Path(results))
