"""The logic in Icarus with the plant around it, and the checks each case records."""
import heapq
import json
import os
from collections import deque

from cocotb import start_soon
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.plant import Controls, Plant, PlantParameters, channel_frequency

PERIOD_PS = 12500

# register map
CTRL, CHANNEL, DTC_GAIN, LMS_STEP, BAND, ICP, STATUS, COUNT = range(8)
ENABLE, START, WARM, LMS, BAND_HOLD, GAIN_HOLD = (1 << bit for bit in range(6))
OVERRIDE = 1 << 7
LOCK, LOSS, SEARCH_FAILED, GAIN_LIMIT, OFFSET_LIMIT, VTUNE_LOW, VTUNE_HIGH, REFUSED = (1 << bit for bit in range(8))
IDLE, SETTLE, SEARCH, ACQUIRE, TRACK, FAILED = range(6)
GAIN_CAP = 3315


def state_of(status):
    return (status >> 8) & 7


class Harness:
    """One case: a reset logic, its plant, and the checks it has made."""

    def __init__(self, dut, name, channel=40, parameters=None):
        self.dut = dut
        self.name = name
        self.channel = channel
        self.parameters = parameters or PlantParameters()
        self.plant = Plant(self.parameters, channel)
        self.checks = []
        self.figures = {}
        self.events = []
        self.cycles = 0
        self.codes = deque(maxlen=256)

    # checks
    def check(self, label, passed, detail=""):
        passed = bool(passed)
        self.checks.append((label, passed, str(detail)))
        self.dut._log.info("%s %s: %s %s", self.name, label, "pass" if passed else "FAIL", detail)
        return passed

    def figure(self, name, value):
        """A number the case measured, which the runner prints beside the checks."""
        self.figures[name] = float(value)
        self.dut._log.info("%s %s = %.6g", self.name, name, value)

    def finish(self):
        path = os.environ.get("LOGIC_BENCH_RESULTS")
        if path:
            with open(path, "a") as results:
                results.write(json.dumps({"case": self.name, "cycles": self.cycles, "checks": self.checks,
                                          "figures": self.figures}) + "\n")
        failed = [label for label, passed, _ in self.checks if not passed]
        assert not failed, f"{self.name}: {', '.join(failed)}"

    # reset and clock
    async def reset(self, ctrl=0, band=8, gain=None, bleed=16):
        dut = self.dut
        if gain is None:
            gain = round(256 * self.parameters.true_gain(channel_frequency(self.channel)))
        dut.rst_n.value = 0
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.band_preset.value = band
        dut.gain_preset.value = gain
        dut.bleed_preset.value = bleed
        dut.ctrl_preset.value = ctrl
        dut.sign.value = 0
        dut.div.value = 0
        dut.vtune_low.value = 0
        dut.vtune_high.value = 0
        start_soon(Clock(dut.clk, PERIOD_PS, unit="ps").start(start_high=False))
        await ClockCycles(dut.clk, 3, rising=False)
        await RisingEdge(dut.clk)
        dut.rst_n.value = 1
        start_soon(self.loop())

    # plant between falling edges
    def controls(self):
        dut = self.dut
        return Controls(en=int(dut.en.value), pre=int(dut.pre.value), band=int(dut.band.value),
                        p=int(dut.p.value), s=int(dut.s.value), code=int(dut.code.value),
                        trim=int(dut.trim.value), bleed=int(dut.bleed.value))

    async def loop(self):
        dut = self.dut
        pins = {"div": dut.div, "sign": dut.sign, "vtune_low": dut.vtune_low, "vtune_high": dut.vtune_high}
        trace_folder = os.environ.get("LOGIC_BENCH_TRACE")
        trace = open(os.path.join(trace_folder, f"{self.name}.txt"), "w") if trace_folder else None
        while True:
            await FallingEdge(dut.clk)
            await ReadOnly()
            now = get_sim_time("ps")
            controls = self.controls()
            self.codes.append(controls.code)
            for time, pin, value in self.plant.window(now * 1e-12, controls):
                heapq.heappush(self.events, (round(time * 1e12), pin, value))
            self.cycles += 1
            if trace:
                record = self.plant.records[-1]
                skew = "-" if record.skew is None else f"{record.skew * 1e12:.2f}"
                trace.write(f"{now} {controls.en}{controls.pre} b{controls.band} {4 * controls.p + controls.s} "
                            f"c{controls.code} o{controls.bleed} v{record.vtune:.4f} "
                            f"f{record.frequency / 1e6:.4f} e{skew} s{record.sign} n{record.edges} "
                            f"st{self.status():#06x}\n")
            await Timer(1, "ps")
            end = now + PERIOD_PS - 1
            now += 1
            while self.events and self.events[0][0] < end:
                time, pin, value = heapq.heappop(self.events)
                if time > now:
                    await Timer(time - now, "ps")
                    now = time
                pins[pin].value = value

    # register port, driven from the rising edge
    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.clk)
        dut.we.value = 1
        dut.addr.value = address
        dut.wdata.value = data
        await RisingEdge(dut.clk)
        dut.we.value = 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.clk)
        dut.addr.value = address
        await RisingEdge(dut.clk)
        await ReadOnly()
        value = int(dut.rdata.value)
        await Timer(1, "ps")
        return value

    # waiting
    def status(self):
        return int(self.dut.status.value)

    async def run(self, cycles):
        await ClockCycles(self.dut.clk, cycles)

    async def wait_for(self, condition, limit, step=64):
        """Cycles until condition(status) holds, or None after limit cycles."""
        waited = 0
        while waited < limit:
            if condition(self.status()):
                return waited
            await ClockCycles(self.dut.clk, step)
            waited += step
        return waited if condition(self.status()) else None

    async def hold(self, condition, cycles, step=64):
        """True if condition(status) holds at every step for the given cycles."""
        for _ in range(0, cycles, step):
            if not condition(self.status()):
                return False
            await ClockCycles(self.dut.clk, step)
        return bool(condition(self.status()))
