import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles, Edge, ReadOnly, RisingEdge
from cocotb.utils import get_sim_time

from kld_bench import (COUNT_HI, COUNT_LO, CTRL, DCC_B, ERROR, FLAGS, INTERVAL, MAIN, POST, PRBS, PRE, STATUS,
                       TERM, TIMEOUT, TRAFFIC, Bench, top_outputs)
from model import loops
from model.lane import LaneModel, LaneParams
from model.training import SignSignLms

OUT = Path(os.environ.get("KLD_OUT", "."))
TOLERANCE = 1.5      # codes between the trackers' mean and the plant's match
SPLIT_TOLERANCE = 2.5


def plant(scale=1.0, r_prec=loops.R_PREC, offset=0.0, at_code0=loops.DUTY_AT_CODE0, gain=loops.DUTY_GAIN):
    return loops.Plant(loops.Termination(loops.design_term_table(scale), r_prec),
                       loops.Duty(at_code0, gain), loops.Comparator(offset))


def record(name, values):
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{name}.json").write_text(json.dumps(values, indent=1, default=float))


def expected_split(sense, match, offset, low, high):
    """Codes between the two trackers that an offset opens: 2 * offset over the sense slope."""
    k = int(np.clip(np.floor(match), low, high - 1))
    return 2 * offset / (sense(k + 1, 0) - sense(k, 0))


def check_loops(bench, codes, offset=0.0):
    p = bench.plant
    term_match = p.termination.match_code()
    dcc_match = p.duty.match_code()
    problems = []
    if codes["term_result"] != "converged" or codes["dcc_result"] != "converged":
        problems.append(f"results term {codes['term_result']}, dcc {codes['dcc_result']}")
    if abs(codes["term"] - term_match) > TOLERANCE:
        problems.append(f"term {codes['term']} against {term_match:.2f}")
    if abs(codes["dcc"] - dcc_match) > TOLERANCE:
        problems.append(f"dcc {codes['dcc']} against {dcc_match:.2f}")

    split = codes["rterm_b"] - codes["rterm_a"]
    want = expected_split(p.termination.sense, term_match + loops.REPLICA_SHIFT, offset, 0, 127)
    if abs(split - want) > SPLIT_TOLERANCE:
        problems.append(f"term trackers {codes['rterm_a']}, {codes['rterm_b']}: split {split} against {want:.1f}")
    split = codes["dcc_b"] - codes["dcc_a"]
    want = expected_split(p.duty.sense, dcc_match, offset, -128, 127)
    if abs(split - want) > SPLIT_TOLERANCE:
        problems.append(f"dcc trackers {codes['dcc_a']}, {codes['dcc_b']}: split {split} against {want:.1f}")

    for flag in ("term_exhausted", "dcc_exhausted"):
        if codes[flag]:
            problems.append(f"{flag} raised")
    if not codes["traffic"]:
        problems.append("no traffic")
    return problems


async def calibrate(dut, p, offset=0.0, name=None):
    bench = Bench(dut, p)
    await bench.start()
    cycles = await bench.bring_up()
    codes = await bench.codes()
    dut._log.info("bring-up %d cycles, %d decisions: %s", cycles, bench.decisions, codes)
    if name:
        record(name, codes)
    problems = check_loops(bench, codes, offset)
    assert not problems, "; ".join(problems)
    return bench


# reset

@cocotb.test()
async def reset(dut):
    """Every output of kld_top is known during reset and just after it."""
    bench = Bench(dut, plant())
    names = top_outputs()
    unknown = set()

    async def sample():
        await ReadOnly()
        for name in names:
            text = str(getattr(dut.top, name).value).lower()
            bits = [i for i, c in enumerate(reversed(text)) if c in "xz"]
            unknown.update(f"{name}[{i}]" if names[name] > 1 else name for i in bits)

    await bench.start(cycles=4)
    await RisingEdge(dut.clk125)
    await sample()
    await RisingEdge(dut.clk125)
    await sample()
    record("reset", {"outputs": len(names), "bits": sum(names.values()), "unknown_bits": sorted(unknown)})
    assert not unknown, f"{len(unknown)} unknown output bits: {sorted(unknown)[:10]}"


# loops

@cocotb.test()
async def nominal(dut):
    bench = await calibrate(dut, plant(), name="nominal")

    # background tracking after a drift of both plants
    bench.plant = plant(scale=1.03, at_code0=0.51)
    await ClockCycles(dut.clk125, 600)
    codes = await bench.codes()
    problems = check_loops(bench, codes)
    assert not problems, "after drift: " + "; ".join(problems)


@cocotb.test()
async def corner_low(dut):
    await calibrate(dut, plant(scale=0.88, at_code0=0.45, gain=0.002))


@cocotb.test()
async def corner_high(dut):
    await calibrate(dut, plant(scale=1.12, at_code0=0.55, gain=0.00125))


@cocotb.test()
async def corner_low_slow_gain(dut):
    await calibrate(dut, plant(scale=0.88, at_code0=0.55, gain=0.00125))


@cocotb.test()
async def corner_high_fast_gain(dut):
    await calibrate(dut, plant(scale=1.12, at_code0=0.45, gain=0.002))


@cocotb.test()
async def offset_plus(dut):
    await calibrate(dut, plant(offset=7.5e-3), offset=7.5e-3)


@cocotb.test()
async def offset_minus(dut):
    await calibrate(dut, plant(offset=-7.5e-3), offset=-7.5e-3)


@cocotb.test()
async def corner_low_offset(dut):
    await calibrate(dut, plant(scale=0.88, at_code0=0.45, gain=0.00125, offset=7.5e-3), offset=7.5e-3)


@cocotb.test()
async def corner_high_offset(dut):
    await calibrate(dut, plant(scale=1.12, at_code0=0.55, gain=0.00125, offset=-7.5e-3), offset=-7.5e-3)


async def unmatched(dut, r_prec, end):
    """No replica code matches the precision resistor: only the exhausted flag may change."""
    bench = Bench(dut, plant(r_prec=r_prec))
    await bench.start()
    await bench.bring_up()
    codes = await bench.codes()
    dut._log.info("%s", codes)
    problems = []
    if codes["term_result"] != "exhausted" or not codes["term_exhausted"]:
        problems.append(f"term result {codes['term_result']}, exhausted flag {codes['term_exhausted']}")
    if codes["term"] != end:
        problems.append(f"term {codes['term']}, not {end}")
    if codes["dcc_result"] != "converged" or abs(codes["dcc"] - bench.plant.duty.match_code()) > TOLERANCE:
        problems.append(f"dcc {codes['dcc']} {codes['dcc_result']}")
    if not codes["traffic"] or codes["dcc_exhausted"]:
        problems.append("traffic or dcc lost")
    if not await bench.write_taps(4, 12) or await bench.read(MAIN) != 47:
        problems.append("tap write lost")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def unmatched_high(dut):
    await unmatched(dut, 600.0, 0)


@cocotb.test()
async def unmatched_low(dut):
    await unmatched(dut, 280.0, 63)


@cocotb.test()
async def never_converges(dut):
    """A comparator stuck at 1 walks the trackers apart: neither loop converges and traffic still starts."""
    bench = Bench(dut, None, stuck=1)
    await bench.start()
    await bench.write(TIMEOUT, 4)
    states = []
    for _ in range(400):
        await RisingEdge(dut.clk125)
        await ReadOnly()
        states.append(bench.state()[0])
        if states[-1] == TRAFFIC:
            break
    await RisingEdge(dut.clk125)
    codes = await bench.codes()
    dut._log.info("%s", codes)
    problems = []
    # B's search around A cannot lift the termination's mean off the end, so it is exhausted once acquired
    if codes["term_result"] != "exhausted" or codes["dcc_result"] != "timed out":
        problems.append(f"results {codes['term_result']}, {codes['dcc_result']}")
    if codes["term_converged"] or codes["dcc_converged"]:
        problems.append("a converged flag is raised")
    if not codes["traffic"]:
        problems.append("no traffic")
    # 12 termination decisions, then 32 DCC decisions, 2 cycles each
    for state, low, high in ((1, 22, 30), (2, 62, 70)):
        cycles = states.count(state)
        if not low <= cycles <= high:
            problems.append(f"{cycles} cycles in state {state}")
    if codes["rterm_a"] != 0 or codes["rterm_b"] < 15:
        problems.append(f"term trackers {codes['rterm_a']}, {codes['rterm_b']}")
    if codes["dcc_a"] != -128 or codes["dcc_b"] < -128 + 15 + 8:
        problems.append(f"dcc trackers {codes['dcc_a']}, {codes['dcc_b']}")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def comparator_timing(dut):
    """A decision every interval; the comparator clock rises half a cycle before the slot's last edge."""
    bench = Bench(dut, plant())
    await bench.start()
    await bench.bring_up()
    problems = []
    for interval in (2, 5):
        await bench.write(INTERVAL, interval)
        await ClockCycles(dut.clk125, 4 * interval)
        swaps, rises = [], []
        for _ in range(6):
            await Edge(dut.det_swap)
            swaps.append(get_sim_time("ns"))
            await RisingEdge(dut.cmp_clk)
            rises.append(get_sim_time("ns"))
        settle = {round(r - s, 3) for s, r in zip(swaps, rises)}
        period = {round(b - a, 3) for a, b in zip(swaps, swaps[1:])}
        if settle != {8 * interval - 4} or period != {8 * interval}:
            problems.append(f"interval {interval}: settle {settle} ns, period {period} ns")
    assert not problems, "; ".join(problems)


# the traffic rule

def traffic_steps(bench, since=0.0):
    """Steps larger than one code of either tracker of either loop between its slots in traffic."""
    last, problems = {}, []
    for slot in bench.slots:
        if slot.time < since:
            continue
        key = (slot.sel, slot.swap)
        if slot.traffic and key in last and abs(slot.code - last[key]) > 1:
            problems.append(f"{'dcc' if slot.sel else 'rterm'} {'AB'[slot.swap]} {last[key]} to {slot.code}"
                            f" at {slot.time:.0f} ns")
        last[key] = slot.code
    return problems


async def watch_term(dut, jumps):
    """Records every change of the driver's termination code by more than one step in traffic."""
    await ReadOnly()
    last = int(dut.term.value)
    while True:
        await RisingEdge(dut.clk125)
        await ReadOnly()
        now = int(dut.term.value)
        if int(dut.traffic.value) and abs(now - last) > 1:
            jumps.append(f"term {last} to {now} at {get_sim_time('ns'):.0f} ns")
        last = now


async def restart(bench, ctrl=7):
    await bench.write(CTRL, 0)
    await bench.write(CTRL, ctrl)


@cocotb.test()
async def enabled_in_traffic(dut):
    """The DCC loop, skipped at bring-up and enabled in traffic, walks to its match one code at a time."""
    bench = Bench(dut, plant(at_code0=0.47), record=True)
    await bench.start()
    jumps = []
    cocotb.start_soon(watch_term(dut, jumps))
    await restart(bench, ctrl=3)
    await bench.bring_up()
    await ClockCycles(dut.clk125, 40)
    await bench.write(CTRL, 7)
    await ClockCycles(dut.clk125, 800)
    codes = await bench.codes()
    dut._log.info("%s", codes)
    problems = traffic_steps(bench)[:4] + jumps[:4]
    if abs(codes["dcc"] - bench.plant.duty.match_code()) > TOLERANCE or not codes["dcc_converged"]:
        problems.append(f"dcc {codes['dcc']} against {bench.plant.duty.match_code():.1f}, "
                        f"converged {codes['dcc_converged']}")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def timeout_short(dut):
    """TIMEOUT 0 and 1 still leave room for both acquisitions, so no search runs in traffic."""
    bench = Bench(dut, plant(scale=0.88, at_code0=0.47), record=True)
    await bench.start()
    jumps = []
    cocotb.start_soon(watch_term(dut, jumps))
    problems = []
    for timeout in (0, 1):
        await bench.write(TIMEOUT, timeout)
        held = await bench.read(TIMEOUT)
        since = get_sim_time("ns")
        await restart(bench)
        await bench.bring_up()
        await ClockCycles(dut.clk125, 600)
        codes = await bench.codes()
        dut._log.info("TIMEOUT %d (reads %d): %s", timeout, held, codes)
        problems += [f"TIMEOUT {timeout}: {text}" for text in traffic_steps(bench, since)[:4]]
        for name, match in (("term", bench.plant.termination.match_code()), ("dcc", bench.plant.duty.match_code())):
            if abs(codes[name] - match) > TOLERANCE:
                problems.append(f"TIMEOUT {timeout}: {name} {codes[name]} against {match:.1f}")
    problems += jumps[:4]
    assert not problems, "; ".join(problems)


def approximation_problems(slots, width):
    """Tracker A's first decisions after a start must run a clean successive approximation from mid-code."""
    a = [slot for slot in slots if slot.swap == 0][:width]
    if len(a) < width:
        return [f"only {len(a)} decisions of tracker A"]
    expected, bit = 1 << (width - 1), 1 << (width - 1)
    for k, slot in enumerate(a):
        if slot.code != expected:
            return [f"decision {k} of A at code {slot.code}, not {expected}"]
        expected += (-bit if slot.answer else 0) + bit // 2
        bit //= 2
    return []


@cocotb.test()
async def restart_in_acquisition(dut):
    """A restart in the middle of the termination's acquisition starts it again from mid-code."""
    bench = Bench(dut, plant(), record=True)
    await bench.start()
    # slots of four cycles outlast the restart's two, and four phases put it at every point of a slot
    await bench.write(INTERVAL, 4)
    await restart(bench)
    problems = []
    for phase in range(4):
        bench.slots = []
        while sum(slot.sel == 0 for slot in bench.slots) < 5:
            await RisingEdge(dut.clk125)
        await ClockCycles(dut.clk125, phase)
        await restart(bench)
        since = get_sim_time("ns")
        await bench.bring_up()
        after = [slot for slot in bench.slots if slot.time > since and slot.sel == 0]
        problems += [f"restart {phase}: {text}" for text in approximation_problems(after, 7)]
        await restart(bench)
    await bench.bring_up()
    codes = await bench.codes()
    problems += check_loops(bench, codes)
    assert not problems, "; ".join(problems)


# register port

def decoded(dut):
    top = dut.top
    main = sum(int(getattr(top, f"main_b{i}").value) << i for i in range(2))
    main += 4 * sum(int(getattr(top, f"main_u{k}").value) for k in range(1, 16))
    pre = sum(int(getattr(top, f"pre_b{i}").value) << i for i in range(2))
    pre += 4 * sum(int(getattr(top, f"pre_u{k}").value) for k in range(1, 4))
    post = sum(int(getattr(top, f"post_b{i}").value) << i for i in range(2))
    post += 4 * sum(int(getattr(top, f"post_u{k}").value) for k in range(1, 8))
    units = [int(getattr(top, f"main_u{k}").value) for k in range(1, 16)]
    thermometer = units == sorted(units, reverse=True)
    return (pre, post, main), thermometer


@cocotb.test()
async def tap_write(dut):
    bench = Bench(dut, plant())
    await bench.start()
    problems = []

    async def expect(pre, post, error):
        await ClockCycles(dut.clk125, 2)
        seen = (await bench.read(PRE), await bench.read(POST), await bench.read(MAIN))
        want = (pre, post, 63 - pre - post)
        if seen != want:
            problems.append(f"registers {seen}, not {want}")
        dac, thermometer = decoded(dut)
        if dac != want or not thermometer:
            problems.append(f"driver enables give {dac}, not {want}")
        if await bench.tap_error() != error:
            problems.append(f"error flag {not error} after {want}")

    await expect(0, 0, False)
    await bench.write(PRE, 10)
    await bench.write(POST, 18)
    await expect(10, 18, False)       # sum 28
    await bench.write(POST, 19)
    await expect(10, 18, True)        # sum 29
    await bench.write(PRE, 11)
    await expect(10, 18, True)
    await bench.write(POST, 12)
    await expect(10, 12, True)        # sticky through an accepted write
    await bench.write(ERROR, 1)
    await expect(10, 12, False)
    await bench.write(PRE, 16)
    await expect(10, 12, True)        # above the pre range
    await bench.write(ERROR, 1)
    await bench.write(POST, 0)
    await bench.write(PRE, 15)
    await bench.write(POST, 13)
    await expect(15, 13, False)
    await bench.write(POST, 14)
    await expect(15, 13, True)
    assert not problems, "; ".join(problems)


@cocotb.test()
async def read_only_write(dut):
    """A write to a register that cannot be written sets the error flag and changes nothing."""
    bench = Bench(dut, None)
    await bench.start()
    await bench.write(CTRL, 0)
    problems = []
    for addr in (MAIN, STATUS, FLAGS, TERM, DCC_B, COUNT_HI, 0x1F):
        before = await bench.read(addr)
        await bench.write(ERROR, 1)
        await bench.write(addr, 0x5A)
        if not await bench.tap_error():
            problems.append(f"no error after a write to 0x{addr:02x}")
        if await bench.read(addr) != before:
            problems.append(f"0x{addr:02x} changed")
        if await bench.read(MAIN) != 63:
            problems.append(f"main changed by a write to 0x{addr:02x}")
    await bench.write(ERROR, 1)
    for addr, value in ((INTERVAL, 2), (TIMEOUT, 32), (PRBS, 0), (CTRL, 0), (COUNT_LO, 0)):
        await bench.write(addr, value)
    if await bench.tap_error():
        problems.append("a write to a writable register set the error flag")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def training(dut):
    """Sign-sign LMS on the lane model, written through the register port."""
    bench = Bench(dut, plant())
    await bench.start()
    trainer = SignSignLms(LaneModel(LaneParams()))
    await bench.train(trainer)
    codes = await bench.codes()
    record("training", {"taps": trainer.taps, "trace": trainer.trace})
    problems = []
    if (codes["pre"], codes["post"]) != trainer.taps:
        problems.append(f"registers hold {codes['pre']}, {codes['post']}, trainer {trainer.taps}")
    if codes["main"] != 63 - sum(trainer.taps):
        problems.append(f"main {codes['main']}")
    dac, _ = decoded(dut)
    if dac != (codes["pre"], codes["post"], codes["main"]):
        problems.append(f"driver enables give {dac}")
    for entry in trainer.trace:
        pre, post = entry["proposed"]
        legal = 0 <= pre <= 15 and 0 <= post <= 31 and pre + post <= 28
        if entry["accepted"] != legal:
            problems.append(f"write {pre}, {post} answered {entry['accepted']}")
    if len(trainer.trace) < 10 or sum(trainer.taps) == 0:
        problems.append(f"training stopped at {trainer.taps} after {len(trainer.trace)} writes")
    assert not problems, "; ".join(problems)


# data path

def prbs_bits(order, count, seed=None):
    taps = {7: (7, 6), 31: (31, 28)}[order]
    bits = list(seed or [1] * order)
    while len(bits) < count + order:
        bits.append(bits[-taps[0]] ^ bits[-taps[1]])
    return bits[order:order + count]


def prbs_violations(bits, order):
    a, b = {7: (7, 6), 31: (31, 28)}[order]
    return sum(bits[n] != bits[n - a] ^ bits[n - b] for n in range(a, len(bits)))


async def capture(dut, count):
    out = []
    for _ in range(count):
        await RisingEdge(dut.clk250)
        await ReadOnly()
        out.append(int(dut.d.value))
    return out


async def traffic_only(bench):
    """Loops off, so the sequencer goes straight to traffic."""
    await bench.start()
    await bench.write(CTRL, 0)
    await bench.write(CTRL, 1)
    await bench.bring_up(limit=64, step=1)


async def checker(dut, order):
    bench = Bench(dut, None)
    await traffic_only(bench)
    await bench.write(PRBS, (1 if order == 7 else 2) << 2)
    bits = prbs_bits(order, 16 * 600)
    words = [sum(b << i for i, b in enumerate(bits[16 * n:16 * n + 16])) for n in range(600)]
    # (word index, flipped bits): singles, two in one word, the last bit, neighbours across a word
    injected = {120: 0x0001, 140: 0x8000, 160: 0x0410, 200: 0x8000, 201: 0x0001, 260: 0x0100}
    expected = sum(bin(m).count("1") for m in injected.values())

    async def drive():
        for n, w in enumerate(words):
            await RisingEdge(dut.clk125)
            dut.word.value = w ^ injected.get(n, 0)

    # the stream keeps running while the counter is cleared and read
    stream = cocotb.start_soon(drive())
    await ClockCycles(dut.clk125, 90)
    await bench.write(COUNT_LO, 0)
    await ClockCycles(dut.clk125, 300)
    locked = int(dut.prbs_locked.value)
    count = await bench.read(COUNT_LO) | await bench.read(COUNT_HI) << 8
    stream.cancel()
    dut._log.info("PRBS%d: locked %d, %d errors counted, %d injected", order, locked, count, expected)
    assert locked and count == expected, f"locked {locked}, counted {count}, injected {expected}"

    # the generator's own stream through the gearbox
    await bench.write(PRBS, 1 if order == 7 else 2)
    await ClockCycles(dut.clk125, 4)
    stream = [(byte >> i) & 1 for byte in await capture(dut, 80) for i in range(8)]
    bad = prbs_violations(stream, order)
    assert bad == 0 and any(stream), f"generator stream breaks PRBS{order} {bad} times"


@cocotb.test()
async def prbs7(dut):
    await checker(dut, 7)


@cocotb.test()
async def prbs31(dut):
    await checker(dut, 31)


async def error_stream(dut, order=7, flips=0x0001, first=80, count=None, words=400):
    """PRBS words with the flips applied from word first on, for count words or to the end."""
    bits = prbs_bits(order, 16 * words)
    words = [sum(b << i for i, b in enumerate(bits[16 * n:16 * n + 16])) for n in range(words)]
    for n, w in enumerate(words):
        await RisingEdge(dut.clk125)
        hit = n >= first and (count is None or n < first + count)
        dut.word.value = w ^ (flips if hit else 0)


@cocotb.test()
async def count_across_ff(dut):
    """A read of both count bytes while the count passes 0x00FF gives one count, not a torn one."""
    bench = Bench(dut, None)
    await traffic_only(bench)
    await bench.write(PRBS, 1 << 2)
    stream = cocotb.start_soon(error_stream(dut, words=5000))
    problems = []
    # one error a word, so one of these starts reads the low byte at exactly 0xFF
    for target in range(0xF6, 0x100):
        await bench.write(COUNT_LO, 0)
        await ClockCycles(dut.clk125, 2)
        while int(dut.top.errors.value) < target:
            await RisingEdge(dut.clk125)
        low_from = int(dut.top.errors.value)
        value = await bench.read_count()
        high_to = int(dut.top.errors.value)
        if not low_from <= value <= high_to:
            problems.append(f"read {value} between {low_from} and {high_to}")
    stream.cancel()
    assert not problems, "; ".join(problems)


@cocotb.test()
async def clear_during_errors(dut):
    """A clear while errors arrive keeps the errors of the cycle in which it takes effect."""
    bench = Bench(dut, None)
    await traffic_only(bench)
    await bench.write(PRBS, 1 << 2)
    cocotb.start_soon(error_stream(dut, flips=0x0101, first=80, count=60))
    prbs = dut.top.prbs
    expected, counting = [0], [False]

    async def reference():
        while True:
            await RisingEdge(dut.clk125)
            await ReadOnly()
            added = int(prbs.mismatches.value) if int(prbs.locked.value) else 0
            if int(prbs.count_clear.value):
                counting[0] = True
                expected[0] = 0
            # the sum that the next edge stores
            if counting[0]:
                expected[0] += added

    await ClockCycles(dut.clk125, 60)
    cocotb.start_soon(reference())
    await ClockCycles(dut.clk125, 50)
    await bench.write(COUNT_LO, 0)
    await ClockCycles(dut.clk125, 80)
    count = await bench.read_count()
    dut._log.info("counted %d after the clear, %d arrived from its cycle on", count, expected[0])
    assert count == expected[0] and count > 0, f"counted {count}, {expected[0]} arrived from the clear's cycle on"


@cocotb.test()
async def gearbox_order(dut):
    """Words 0x0100, 0x0302, ... must leave as bytes 0, 1, 2, 3, ...: low byte first."""
    bench = Bench(dut, None)
    await traffic_only(bench)

    async def drive():
        for n in range(1, 41):
            await RisingEdge(dut.clk125)
            dut.word.value = ((2 * n + 1) << 8) | (2 * n)

    cocotb.start_soon(drive())
    out = await capture(dut, 90)
    first = next(i for i, b in enumerate(out) if b)
    run = out[first:first + 78]
    dut._log.info("gearbox bytes %s", out[first:first + 12])
    assert run[0] == 2 and run == list(range(2, 80)), f"bytes {out[first:first + 16]}"
