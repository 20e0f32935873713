#!/usr/bin/env python3
"""Drift bench: block parameters over temperature and supply, then a long PRBS31 run on the model
with both calibration loops tracking in the logic."""

import argparse
import dataclasses
import json
import os
import pathlib
import re
import sys
import time

import numpy as np
from scipy.signal import fftconvolve
from scipy.special import log_ndtr, logsumexp

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import cocotb  # noqa: E402
from cocotb.triggers import ReadOnly, RisingEdge, Timer  # noqa: E402

from benches import blocks, selector, spice  # noqa: E402
from benches.lane import BENCH_DUTY, lane_params, print_figures  # noqa: E402
from model import ffe, loops  # noqa: E402
from model.lane import LIMITS, SAMPLES_PER_UI, LaneModel, LaneParams  # noqa: E402

TEMP_RANGE = (-40.0, 125.0)
SUPPLY_STEP = 0.05
TOTAL_BITS = 10_000_000
BITS_PER_CYCLE = 16           # one 16-bit word a clk125 cycle
CLK125_NS = 8
DWELL_SEGMENTS = 12           # at each temperature end, one whole supply pattern
RAMP_SEGMENTS = 96
SUPPLY_PATTERN = (-1, 0, 1, 0)
SUPPLY_HOLD = 3               # segments at each supply step
KERNEL_UI = 2048              # each later cursor is about 1e-5 of the main one
LOOP_INTERVAL = 8             # clk125 cycles a decision during the long run
LOOP_CYCLES = 1024            # clk125 cycles of logic a segment, 64 decisions for each loop
NOISE_SEED = 31
JITTER_SEED = 32


class DriftError(RuntimeError):
    pass


# headers at other conditions

def condition_header(text, temp, vdd):
    """The signoff header with its .temp and .param vdd lines replaced, corners kept."""
    lines = text.splitlines()
    patterns = {"temp": re.compile(r"^\s*\.temp\s+\S+\s*$", re.I),
                "vdd": re.compile(r"^\s*\.param\s+vdd\s*=\s*\S+\s*$", re.I)}
    for name, pattern in patterns.items():
        found = [i for i, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise DriftError(f"the header holds {len(found)} {name} lines, not one")
    out = []
    for line in lines:
        if patterns["temp"].match(line):
            line = f".temp {temp:g}"
        elif patterns["vdd"].match(line):
            line = f".param vdd={vdd:.4g}"
        out.append(line)
    return "\n".join(out) + "\n"


def conditions(temp, vdd):
    """The four extremes and the corner's own condition, as (name, temp, vdd, own)."""
    points = []
    for t in TEMP_RANGE:
        for sign in (-1, 1):
            points.append((f"t{t:g}_v{sign * 5:+d}pct".replace("-", "m").replace("+", "p"),
                           t, round(vdd * (1 + sign * SUPPLY_STEP), 4), False))
    points.append(("own", float(temp), float(vdd), True))
    return points


# block figures

def clock_case(header, netlist, vdd, rundir, duty, code):
    """Duty and single-ended swing (V) at the selector pins for one bench clock and DCC code."""
    try:
        return blocks.clock_case(header, netlist, vdd, rundir, duty, code)
    except blocks.BlockError as error:
        raise DriftError(str(error)) from None


def measure_condition(header, netlist, vdd, rundir, own, gain=None):
    """Block figures at one condition.

    The DCC gain is measured at the corner's own condition only and passed in for the
    extremes, because it moves by a few percent and the loop takes it out.
    """
    from benches.train import loop_inputs

    legs = blocks.term_sweep(header, netlist, vdd, rundir / "term")
    inputs = loop_inputs(header, netlist, vdd, legs, rundir)
    code = int(np.clip(round(loops.Termination(legs, replica_ratio=inputs["replica_ratio"]).match_code()), 0, 63))
    drive = blocks.drive(header, netlist, code, vdd, rundir / "drive")
    sel = selector.measure(header, netlist, vdd, rundir / "selector")
    pre = blocks.predriver(header, netlist, vdd, rundir / "predriver")
    pad = blocks.return_loss(header, netlist, code, {"pre": 0, "post": 0, "main": 63}, vdd, rundir / "pad")
    figures = {"term_code": code, "swing_mvppd": drive["swing_mvppd"]}
    if own:
        clock = blocks.clock_duty(header, netlist, vdd, rundir / "clock")
        figures.update(clock)
        at_code0 = clock[f"duty_code0_{round(100 * BENCH_DUTY)}_pct"] / 100
        gain = clock["dcc_gain_pct_per_code"] / 100
        swing = clock["clock_swing_v"]
    else:
        if gain is None:
            raise DriftError("the extremes need the DCC gain of the corner's own condition")
        at_code0, swing = clock_case(header, netlist, vdd, rundir / "clock", BENCH_DUTY, 0)
        figures[f"duty_code0_{round(100 * BENCH_DUTY)}_pct"] = 100 * at_code0
        figures["clock_swing_v"] = swing
    params = lane_params(drive, legs[code], sel, pre, pad)
    values = {"i_tail": params.i_tail, "term_ohm": np.asarray(legs, dtype=float), "c_pad": params.c_pad,
              "tau_o": params.tau_o, "tau_a": params.tau_a, "tau_pre": params.tau_pre,
              "duty_at_code0": float(at_code0), "duty_gain": float(gain), "clock_swing_v": float(swing),
              "replica_ratio": inputs["replica_ratio"], "comparator_noise_v": inputs["comparator_noise_v"]}
    figures.update({"tail_ma": 1e3 * params.i_tail, "pad_capacitance_ff": 1e15 * params.c_pad,
                    "tau_o_ps": 1e12 * params.tau_o, "tau_a_ps": 1e12 * params.tau_a,
                    "predriver_tau_ps": 1e12 * params.tau_pre, "term_ohm": float(legs[code]),
                    "replica_ratio": inputs["replica_ratio"],
                    "comparator_noise_uv_rms": 1e6 * inputs["comparator_noise_v"]})
    return values, figures


def lane_at(values, term_code, base=LaneParams()):
    return dataclasses.replace(base, i_tail=values["i_tail"], r_term=float(values["term_ohm"][term_code]),
                               c_pad=values["c_pad"], tau_o=values["tau_o"], tau_a=values["tau_a"],
                               tau_pre=values["tau_pre"])


# interpolation between conditions

def hat(x, low, middle, high):
    """1 at middle, 0 at both ends, linear between."""
    if middle <= low:
        return (high - x) / (high - low)
    if middle >= high:
        return (x - low) / (high - low)
    return (x - low) / (middle - low) if x <= middle else (high - x) / (high - middle)


def interpolate(points, temp, vdd):
    """Parameters at (temp, vdd) from the four extremes and an optional inner point.

    Bilinear over the extremes, plus the inner point's residual spread as a pyramid
    that is zero on the rectangle's edges, so every measured point is met exactly.
    """
    if not isinstance(points, dict) or len(points) not in (4, 5):
        raise DriftError("interpolation needs four extremes and at most one inner point")
    temps = sorted({t for t, _ in points})
    supplies = sorted({v for _, v in points})
    t_low, t_high, v_low, v_high = temps[0], temps[-1], supplies[0], supplies[-1]
    corners = [(t_low, v_low), (t_low, v_high), (t_high, v_low), (t_high, v_high)]
    if t_high <= t_low or v_high <= v_low or any(c not in points for c in corners):
        raise DriftError(f"the conditions {sorted(points)} do not span a rectangle")
    if not (t_low - 1e-9 <= temp <= t_high + 1e-9 and v_low - 1e-9 <= vdd <= v_high + 1e-9):
        raise DriftError(f"({temp}, {vdd}) lies outside the measured conditions")
    inner = [p for p in points if p not in corners]

    def bilinear(t, v):
        u = (t - t_low) / (t_high - t_low)
        w = (v - v_low) / (v_high - v_low)
        weights = [(1 - u) * (1 - w), (1 - u) * w, u * (1 - w), u * w]
        return {name: sum(k * np.asarray(points[c][name], dtype=float) for k, c in zip(weights, corners))
                for name in points[corners[0]]}

    result = bilinear(temp, vdd)
    if inner:
        t0, v0 = inner[0]
        base = bilinear(t0, v0)
        spread = hat(temp, t_low, t0, t_high) * hat(vdd, v_low, v0, v_high)
        for name in result:
            result[name] = result[name] + spread * (np.asarray(points[inner[0]][name], dtype=float) - base[name])
    for name, value in result.items():
        if not np.all(np.isfinite(value)):
            raise DriftError(f"{name} is not finite at ({temp}, {vdd})")
        result[name] = float(value) if np.ndim(value) == 0 else value
    return result


def plant_params(values, seed=1):
    from benches.train import loop_params

    return loop_params(values["term_ohm"], values["replica_ratio"], values["duty_at_code0"], values["duty_gain"],
                       values["clock_swing_v"], values["comparator_noise_v"], seed)


# PRBS31

def prbs(n, order=31, tap=28, seed=None):
    """Fibonacci PRBS (x^order + x^tap + 1), first bit first, as the logic's generator.

    b[k] = b[k - order] ^ b[k - tap], with the seed's bits as the history before bit 0.
    Squaring the polynomial gives the same rule at 2^m times both lags, so the
    sequence is filled in blocks that double in length.
    """
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n <= 0:
        raise DriftError(f"prbs needs a positive length, got {n!r}")
    if not 0 < tap < order:
        raise DriftError("prbs needs 0 < tap < order")
    state = (1 << order) - 1 if seed is None else seed & ((1 << order) - 1)
    if state == 0:
        raise DriftError("prbs seed must not be zero")
    bits = np.empty(order + n, dtype=np.int8)
    bits[:order] = [(state >> (order - 1 - i)) & 1 for i in range(order)]
    filled = order
    while filled < bits.size:
        scale = 1
        while 2 * scale * order <= filled:
            scale *= 2
        count = min(scale * tap, bits.size - filled)
        bits[filled:filled + count] = (bits[filled - scale * order:filled - scale * order + count]
                                       ^ bits[filled - scale * tap:filled - scale * tap + count])
        filled += count
    return bits[order:]


def prbs31(n):
    return prbs(n, 31, 28)


# sweep

def sweep(temp, vdd):
    """Temperature and supply of every segment: from the corner's own temperature up to 125 C,
    a dwell, down to -40 C, a dwell, and back; the supply steps by 5% throughout."""
    low, high = TEMP_RANGE
    temp = float(temp)
    path = [(temp, high), (high, low), (low, temp)]
    span = sum(abs(b - a) for a, b in path)
    temps = []
    for index, (a, b) in enumerate(path):
        count = int(round(RAMP_SEGMENTS * abs(b - a) / span))
        temps += list(a + (b - a) * (np.arange(count) + 0.5) / count) if count else []
        if index < 2:
            temps += [b] * DWELL_SEGMENTS
    steps = [SUPPLY_PATTERN[(k // SUPPLY_HOLD) % len(SUPPLY_PATTERN)] for k in range(len(temps))]
    supplies = [round(vdd * (1 + SUPPLY_STEP * s), 6) for s in steps]
    return np.array(temps), np.array(supplies)


# segment samples

def kernels(model, phase, duty_error, length=KERNEL_UI):
    """Far-end response per ampere of a bit launched on each clock phase, at one sample a UI.

    A bit k spans start[k] to start[k+1], where odd bits start late by 2 * duty_error UI.
    Returns the responses of even and odd bits and their time derivatives.
    """
    ui, dt = model.params.ui, model.dt
    shift = 2 * duty_error * ui
    step = model.step
    slope = np.gradient(step, dt)
    grid = np.arange(length) * ui + phase

    def at(curve, t):
        return np.interp(t, model.time, curve, left=0.0)

    even = at(step, grid) - at(step, grid - ui - shift)
    odd = at(step, grid - shift) - at(step, grid - ui)
    even_slope = at(slope, grid) - at(slope, grid - ui - shift)
    odd_slope = at(slope, grid - shift) - at(slope, grid - ui)
    return even, odd, even_slope, odd_slope


def sampling_point(model, pre, post, length=KERNEL_UI):
    """Phase (s) and cursor (UI) of the highest worst-case eye of the trained pulse."""
    _, pulse = model.pulse(length)
    rows = pulse.reshape(length, SAMPLES_PER_UI).T
    main = ffe.UNITS - pre - post
    padded = np.pad(rows, ((0, 0), (1, 1)))
    symbol = main * rows - pre * padded[:, 2:] - post * padded[:, :-2]
    cursor = np.argmax(symbol, axis=1)
    peak = symbol[np.arange(SAMPLES_PER_UI), cursor]
    height = 2 * peak - np.abs(symbol).sum(axis=1)
    best = int(np.argmax(height))
    return best * model.dt, int(cursor[best])


def far_samples(model, bits, first, count, pre, post, phase, cursor, duty_error, length=KERNEL_UI):
    """Noise-free far-end samples and slopes of bits first..first+count-1 of a stream.

    The stream must hold length bits of history before first and cursor + 1 bits after the last.
    """
    if first < length + 1 or first + count + cursor + 1 > bits.size:
        raise DriftError("the stream is too short for the segment and its history")
    start, stop = first - length, first + count + cursor
    current = model.pad_current(bits[start - 1:stop + 1], pre, post)[1:-1]
    odd = (np.arange(start, stop) % 2).astype(bool)
    even_k, odd_k, even_s, odd_s = kernels(model, phase, duty_error, length)
    values = (fftconvolve(np.where(odd, 0.0, current), even_k)[:stop - start]
              + fftconvolve(np.where(odd, current, 0.0), odd_k)[:stop - start])
    slopes = (fftconvolve(np.where(odd, 0.0, current), even_s)[:stop - start]
              + fftconvolve(np.where(odd, current, 0.0), odd_s)[:stop - start])
    keep = slice(length + cursor, length + cursor + count)
    return values[keep], slopes[keep]


def segment_eye(values, labels):
    """Lowest labelled one less highest labelled zero."""
    values, labels = np.asarray(values, dtype=float), np.asarray(labels)
    if values.shape != labels.shape or values.ndim != 1 or not np.all(np.isfinite(values)):
        raise DriftError("samples and labels must be finite vectors of one length")
    if not np.all((labels == 0) | (labels == 1)):
        raise DriftError("labels must be 0 or 1")
    ones, zeros = values[labels == 1], values[labels == 0]
    if ones.size == 0 or zeros.size == 0:
        raise DriftError("the segment needs both ones and zeros")
    return float(ones.min() - zeros.max())


def count_errors(values, labels, noise, jitter):
    """Decisions on the samples with their noise added, against the sent bits."""
    segment_eye(values, labels)
    decided = (np.asarray(values) + np.asarray(noise) + np.asarray(jitter)) > 0
    return int(np.count_nonzero(decided != (np.asarray(labels) == 1)))


def log10_rate(values, labels, slopes, noise_rms, jitter_rms):
    """Gaussian tails at every sample, receiver noise and random jitter through the slope."""
    sigma = np.hypot(noise_rms, np.asarray(slopes) * jitter_rms)
    if np.any(sigma <= 0):
        raise DriftError("the estimate needs receiver noise or jitter")
    margin = np.asarray(values) * (2.0 * np.asarray(labels) - 1)
    return float((logsumexp(log_ndtr(-margin / sigma)) - np.log(margin.size)) / np.log(10))


# loops in the logic

@cocotb.test()
async def track(dut):
    """Brings the logic up at the corner's own condition, then steps the plant along the sweep."""
    from kld_bench import INTERVAL, Bench, signed8

    job = json.loads(pathlib.Path(os.environ["KLD_DRIFT"]).read_text())
    bench = Bench(dut, loops.Plant.from_params(job["start"]))
    await bench.start()
    await bench.bring_up()
    await bench.write(INTERVAL, job["interval"])
    record = []
    for plant in job["segments"]:
        bench.plant = loops.Plant.from_params(plant)
        # one timer a segment: ClockCycles would wake Python on every clock edge
        await Timer(CLK125_NS * job["cycles"] - CLK125_NS // 2, unit="ns")
        await RisingEdge(dut.clk125)
        await ReadOnly()
        record.append({"term": int(dut.term.value),
                       "dcc_a": signed8(int(dut.top.dcc_a.value) ^ 0x80),
                       "dcc_b": signed8(int(dut.top.dcc_b.value) ^ 0x80)})
    pathlib.Path(os.environ["KLD_OUT"]).write_text(json.dumps(
        {"segments": record, "decisions": bench.decisions, "status": int(dut.status.value)}))


def run_loops(start, segments, cycles, rundir):
    """Codes of both loops at the end of every segment, from the logic in Icarus."""
    from benches.logic import results, run_tests

    rundir = pathlib.Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    job, out = rundir / "drift_job.json", rundir / "drift_codes.json"
    job.write_text(json.dumps({"start": start, "segments": segments, "cycles": int(cycles),
                               "interval": LOOP_INTERVAL}))
    out.unlink(missing_ok=True)
    build, log = rundir / "logic_sim", rundir / "logic_sim.log"
    try:
        xml_file = run_tests("benches.drift", build, log, rundir / "drift_results.xml",
                             {"KLD_DRIFT": str(job), "KLD_OUT": str(out)}, testcase="track")
    except SystemExit as err:
        raise DriftError(f"logic simulation failed ({err}), see {log}") from None
    if results(xml_file).get("track") != "pass" or not out.exists():
        raise DriftError(f"the tracking run did not finish, see {log}")
    codes = json.loads(out.read_text())
    if len(codes.get("segments", [])) != len(segments):
        raise DriftError("the tracking run left out segments")
    return codes


# the long run

def duty_error(values, dcc_a, dcc_b):
    """The worse of the two trackers' duty errors, held inside the model's range."""
    duty = loops.Duty(values["duty_at_code0"], values["duty_gain"])
    error = max((duty.duty(code) - 0.5 for code in (dcc_a, dcc_b)), key=abs)
    return float(np.clip(error, *LIMITS["duty_error"]))


def long_run(base, points, codes, temps, supplies, bits_per_segment, pre, post):
    """PRBS31 through the model, each segment at its own parameters and loop codes."""
    count = len(temps)
    stream = prbs31(KERNEL_UI + 2 + count * bits_per_segment + 64)
    noise_rng, jitter_rng = np.random.default_rng(NOISE_SEED), np.random.default_rng(JITTER_SEED)
    noise_rms, jitter_rms = base.noise_rms, base.jitter_rms
    rows = []
    at_own = LaneModel(base)
    own_phase, own_cursor = sampling_point(at_own, pre, post)
    for k in range(count):
        values = interpolate(points, temps[k], supplies[k])
        code = codes[k]
        error = duty_error(values, code["dcc_a"], code["dcc_b"])
        params = dataclasses.replace(lane_at(values, code["term"], base), duty_error=error)
        model = LaneModel(params)
        phase, cursor = sampling_point(model, pre, post)
        first = KERNEL_UI + 1 + k * bits_per_segment
        v, slope = far_samples(model, stream, first, bits_per_segment, pre, post, phase, cursor, error)
        labels = stream[first:first + bits_per_segment]
        noise = noise_rms * noise_rng.standard_normal(v.size)
        jitter = slope * jitter_rms * jitter_rng.standard_normal(v.size)
        # the same bits at the trained condition, to tell drift from pattern
        still, _ = far_samples(at_own, stream, first, bits_per_segment, pre, post, own_phase, own_cursor, 0.0)
        rows.append({"temp": temps[k], "vdd": supplies[k], "term": code["term"], "dcc_a": code["dcc_a"],
                     "dcc_b": code["dcc_b"], "duty_error": error, "r_term": params.r_term,
                     "i_tail": params.i_tail, "height": segment_eye(v, labels),
                     "height_trained": segment_eye(still, labels),
                     "errors": count_errors(v, labels, noise, jitter),
                     "log10_rate": log10_rate(v, labels, slope, noise_rms, jitter_rms)})
    return rows


def measure_points(header, netlist, temp, vdd, rundir):
    """Block parameters at every condition, the corner's own first for the DCC gain."""
    source = pathlib.Path(header).read_text()
    points, figures, gain = {}, {}, None
    for name, t, v, own in sorted(conditions(temp, vdd), key=lambda c: not c[3]):
        folder = rundir / f"cond_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "header.spice"
        path.write_text(condition_header(source, t, v))
        values, found = measure_condition(path, netlist, v, folder, own, gain)
        points[(t, v)] = values
        if own:
            gain = values["duty_gain"]
        figures.update({f"{name}_{key}": value for key, value in found.items()})
    print_figures(figures)
    return points


def main(argv):
    from benches.train import find_codes

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="development run outside signoff (tt, ss, ff)")
    parser.add_argument("--out", help="run folder for a development run")
    parser.add_argument("--points", help="development: block parameters saved by an earlier run")
    args = parser.parse_args(argv)
    sys.stdout.reconfigure(line_buffering=True)
    started = time.process_time()

    if args.corner:
        rundir = pathlib.Path(args.out or f"build/drift/{args.corner}").resolve()
        rundir.mkdir(parents=True, exist_ok=True)
        text, corner = spice.header(args.corner)
        header = rundir / "header.spice"
        header.write_text(text)
        netlist = rundir / "cells.spice"
        netlist.write_text(spice.leaf_netlist())
        vdd, temp = corner["vdd"], corner["temp"]
    else:
        rundir, header, netlist, vdd = spice.signoff_inputs()
        temp = float(os.environ["SIGNOFF_TEMP"])
    if args.points:
        saved = json.loads(pathlib.Path(args.points).read_text())
        points = {(p["temp"], p["vdd"]): {k: np.asarray(v) if k == "term_ohm" else v
                                          for k, v in p["values"].items()} for p in saved}
    else:
        points = measure_points(header, netlist, temp, vdd, rundir)
        (rundir / "points.json").write_text(json.dumps(
            [{"temp": t, "vdd": v, "values": {k: np.asarray(x).tolist() for k, x in values.items()}}
             for (t, v), values in points.items()], indent=1))
    own = points[(float(temp), float(vdd))]
    print(f"blocks_cpu_s = {spice.cpu_seconds(started):.1f}")

    # training at the corner's own condition, as the lane bench does
    code = int(np.clip(round(loops.Termination(own["term_ohm"], replica_ratio=own["replica_ratio"]).match_code()),
                       0, 63))
    params = plant_params(own)
    params["lane"] = lane_at(own, code).to_dict()
    codes = find_codes(params, rundir / "logic")
    trained = lane_at(own, codes["term"])
    trained_height = LaneModel(trained).eye(codes["pre"], codes["post"])["height"]
    figures = {"train_term_code": codes["term"], "train_dcc_code": codes["dcc"],
               "train_term_converged": codes["term_converged"], "train_dcc_converged": codes["dcc_converged"],
               "tap_pre": codes["pre"], "tap_post": codes["post"], "tap_main": codes["main"],
               "trained_eye_mvppd": 1e3 * trained_height}

    # loops along the sweep
    temps, supplies = sweep(temp, vdd)
    bits_per_segment = BITS_PER_CYCLE * int(np.ceil(TOTAL_BITS / (BITS_PER_CYCLE * len(temps))))
    # each segment's comparator draws its own noise
    segments = [plant_params(interpolate(points, t, v), seed=2 + k) for k, (t, v) in enumerate(zip(temps, supplies))]
    # Icarus takes about 90 us a clk125 cycle, so the logic runs LOOP_CYCLES a segment rather than the
    # segment's whole traffic time; the plant moves by a code or two a segment
    tracked = run_loops(params, segments, LOOP_CYCLES, rundir / "tracking")
    figures["loop_decisions"] = tracked["decisions"]

    rows = long_run(trained, points, tracked["segments"], temps, supplies, bits_per_segment,
                    codes["pre"], codes["post"])
    (rundir / "segments.json").write_text(json.dumps(rows, indent=1, default=float))
    heights = np.array([row["height"] for row in rows])
    terms = [row["term"] for row in rows]
    dccs = [row[key] for row in rows for key in ("dcc_a", "dcc_b")]
    figures.update({
        "segments": len(rows),
        "eye_ratio_pct": 100 * heights.min() / trained_height if trained_height > 0 else 0.0,
        "lowest_eye_mvppd": 1e3 * heights.min(),
        "lowest_eye_trained_mvppd": 1e3 * rows[int(np.argmin(heights))]["height_trained"],
        "drift_ratio_pct": 100 * min(row["height"] / row["height_trained"] for row in rows),
        "lowest_eye_temp_c": rows[int(np.argmin(heights))]["temp"],
        "lowest_eye_vdd_v": rows[int(np.argmin(heights))]["vdd"],
        "errors": sum(row["errors"] for row in rows),
        "bits": len(rows) * bits_per_segment,
        "log10_error_rate": max(row["log10_rate"] for row in rows),
        "noise_mv_rms": 1e3 * trained.noise_rms,
        "jitter_ps_rms": 1e12 * trained.jitter_rms,
        "term_code_low": min(terms), "term_code_high": max(terms),
        "dcc_code_low": min(dccs), "dcc_code_high": max(dccs),
        "duty_error_worst_pct": 100 * max((row["duty_error"] for row in rows), key=abs),
    })
    figures["cpu_s"] = spice.cpu_seconds(started)
    print_figures(figures)


if __name__ == "__main__":
    main(sys.argv[1:])
