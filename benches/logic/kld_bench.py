import re
from pathlib import Path
from typing import NamedTuple

import cocotb
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]

# register map
CTRL, PRE, POST, MAIN, INTERVAL, TIMEOUT, PRBS, ERROR = range(8)
STATUS, FLAGS, TERM, RTERM_A, RTERM_B, DCC, DCC_A, DCC_B = range(8, 16)
COUNT_LO, COUNT_HI = 0x10, 0x11

STATES = {0: "idle", 1: "term", 2: "dcc", 3: "traffic"}
RESULTS = {0: "pending", 1: "converged", 2: "exhausted", 3: "timed out"}
TRAFFIC = 3


def top_outputs():
    """Output names and widths of kld_top, read from its source so that none is missed."""
    text = (ROOT / "rtl" / "kld_top.sv").read_text()
    header = text[text.index("module kld_top"):text.index(");")]
    widths = {}
    for line in header.splitlines():
        match = re.match(r"\s*output\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(.*)", line)
        if match:
            high, low, names = match.groups()
            for name in filter(None, (n.strip() for n in names.rstrip(",").split(","))):
                widths[name] = int(high) - int(low) + 1 if high else 1
    if len(widths) < 40:
        raise RuntimeError(f"found only {len(widths)} outputs in kld_top")
    return widths


def signed8(value):
    return value - 256 if value > 127 else value


class Slot(NamedTuple):
    """One decision as the comparator saw it: the code under test and the answer."""
    time: float
    sel: int
    swap: int
    code: int
    answer: int
    traffic: int


class Bench:
    """Drives kld_top in tb_kld: register port, word input and the comparator closed around a plant."""

    def __init__(self, dut, plant=None, stuck=1, record=False):
        self.dut = dut
        self.plant = plant
        self.stuck = stuck
        self.decisions = 0
        self.record = record
        self.slots = []
        self._comparator = None

    async def start(self, cycles=4):
        dut = self.dut
        dut.rst.value = 1
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_write.value = 0
        dut.word.value = 0
        dut.decision.value = 0
        self._comparator = cocotb.start_soon(self.comparator())
        await ClockCycles(dut.clk125, cycles)
        dut.rst.value = 0

    async def comparator(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.cmp_clk)
            sel, swap, rterm, dcc = (int(dut.det_sel.value), int(dut.det_swap.value), int(dut.rterm.value),
                                     int(dut.dcc.value))
            if self.plant is None:
                q = self.stuck
            else:
                q = self.plant.decision(sel, swap, rterm, dcc)
            dut.decision.value = q
            self.decisions += 1
            if self.record:
                self.slots.append(Slot(get_sim_time("ns"), sel, swap, rterm if sel == 0 else signed8(dcc), q,
                                       int(dut.traffic.value)))

    async def write(self, addr, data):
        dut = self.dut
        await RisingEdge(dut.clk125)
        dut.reg_addr.value = addr
        dut.reg_wdata.value = data
        dut.reg_write.value = 1
        await RisingEdge(dut.clk125)
        dut.reg_write.value = 0

    async def read(self, addr):
        dut = self.dut
        await RisingEdge(dut.clk125)
        dut.reg_addr.value = addr
        await ClockCycles(dut.clk125, 2)
        await ReadOnly()
        value = int(dut.reg_rdata.value)
        await RisingEdge(dut.clk125)
        return value

    async def read_count(self):
        """Reads COUNT_LO and then COUNT_HI in the next cycle, as one count."""
        dut = self.dut
        await RisingEdge(dut.clk125)
        dut.reg_addr.value = COUNT_LO
        await RisingEdge(dut.clk125)
        dut.reg_addr.value = COUNT_HI
        await ReadOnly()
        low = int(dut.reg_rdata.value)
        await RisingEdge(dut.clk125)
        await ReadOnly()
        high = int(dut.reg_rdata.value)
        await RisingEdge(dut.clk125)
        return high << 8 | low

    async def tap_error(self):
        return bool(await self.read(ERROR) & 1)

    async def write_taps(self, pre, post):
        """Writes the lowering tap first; a refusal restores the first write, so nothing changes."""
        old = {PRE: await self.read(PRE), POST: await self.read(POST)}
        new = {PRE: pre, POST: post}
        order = sorted((PRE, POST), key=lambda a: new[a] - old[a])
        await self.write(ERROR, 1)
        await self.write(order[0], new[order[0]])
        if await self.tap_error():
            await self.write(ERROR, 1)
            return False
        await self.write(order[1], new[order[1]])
        if await self.tap_error():
            await self.write(order[0], old[order[0]])
            await self.write(ERROR, 1)
            return False
        return True

    def state(self):
        status = int(self.dut.status.value)
        return status & 7, (status >> 4) & 3, (status >> 6) & 3

    async def bring_up(self, limit=6000, step=8):
        """Waits for traffic; returns the clk125 cycles taken."""
        for n in range(0, limit, step):
            if self.state()[0] == TRAFFIC:
                return n
            await ClockCycles(self.dut.clk125, step)
        raise AssertionError(f"no traffic after {limit} cycles, status {self.describe()}")

    def describe(self):
        state, term, dcc = self.state()
        return f"state {STATES[state]}, term {RESULTS[term]}, dcc {RESULTS[dcc]}"

    async def codes(self):
        """Reads every code with the loops held, so that the trackers and their mean agree."""
        ctrl = await self.read(CTRL)
        await self.write(CTRL, ctrl & 1)
        await ClockCycles(self.dut.clk125, 2 * max(await self.read(INTERVAL), 2))
        flags = await self.read(FLAGS)
        a, b = await self.read(RTERM_A), await self.read(RTERM_B)
        ca, cb = signed8(await self.read(DCC_A)), signed8(await self.read(DCC_B))
        state, term_result, dcc_result = self.state()
        codes = {
            "term": await self.read(TERM),
            "rterm_low": min(a, b), "rterm_high": max(a, b), "rterm_a": a, "rterm_b": b,
            "dcc": signed8(await self.read(DCC)),
            "dcc_low": min(ca, cb), "dcc_high": max(ca, cb), "dcc_a": ca, "dcc_b": cb,
            "pre": await self.read(PRE), "post": await self.read(POST), "main": await self.read(MAIN),
            "term_converged": bool(flags & 1), "term_exhausted": bool(flags & 2),
            "dcc_converged": bool(flags & 4), "dcc_exhausted": bool(flags & 8),
            "traffic": bool(flags & 16),
            "status": int(self.dut.status.value),
            "state": STATES[state], "term_result": RESULTS[term_result], "dcc_result": RESULTS[dcc_result],
        }
        await self.write(CTRL, ctrl)
        return codes

    async def train(self, trainer):
        while (write := trainer.propose()) is not None:
            trainer.accept(await self.write_taps(*write))
        return trainer
