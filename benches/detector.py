#!/usr/bin/env python3
"""Detector bench: the comparator's common-mode range against the common mode of the sense nodes."""

import argparse
import math
import pathlib
import re
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks, spice  # noqa: E402
from model import measure  # noqa: E402

CELLS = ["bias", "replica_bias", "clk_dcc", "clk_buf", "clk_sharp", "clk_last", "sel_mcml",
         "dcc_sense", "term_sense", "det_mux", "strongarm"]
# the comparator, which carries its own input and output wire, with its decision into a logic gate
COMPARATOR = [
    "xcmp inp inn cmp_clk q qb vdd 0 strongarm",
    "xlq q_load q vddb 0 sg13g2_inv_1",
]
HIGH = 4e-9                 # the logic reads the decision 4 ns after the comparator clock rises
SHORT = 4e-9                # low time at 125 MHz
LONG = 12e-9                # low time between the loops' decisions, two clk125 cycles a slot
INPUT_LEAD = 2e-9           # the inputs change this long before a clock rise
STEP = 1e-3                 # input difference of every decision
GRID = 0.05                 # common-mode step of the decision sweep
GRID_LOW = 0.6              # lowest common mode of the sweep
GRID_TOP = 0.02             # the sweep stops this far below vdd, so its top point bounds the range
# A 10 ps run at ff, 125 C, 1.14 V gave the same range, the gain within 0.1% and the times within
# 6 ps. A 100 ps step moved the gain by 9% at tt, -40 C, 1.26 V.
MAX_STEP = 50e-12
# The trackers reach all 128 replica codes. The replica's resistance falls with the code, so its
# ends bound the common mode, and the middle code checks that it rises between them.
REPLICA_CODES = [0, 64, 127]
CLOCK_SETTLE = 16e-9        # the clock path starts from its mean, and dcc_sense settles well inside this
CLOCK_WINDOW = 8e-9         # the sense nodes are read over the last clock periods
RELEASE_FRACTION = 0.25     # a latch output this far up to vdd has left its reset level
NOISE_CM_BELOW_VDD = 0.2    # the termination sense nodes sit about this far below vdd


class BenchError(RuntimeError):
    pass


def common(header, netlist, vdd, title):
    return [
        f"* kirlinedriver detector bench: {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {spice.STDCELLS}",
        f"vdd vdd 0 {vdd}",
        f"vddb vddb 0 {vdd}",
    ]


def check_cells(netlist):
    text = pathlib.Path(netlist).read_text()
    missing = [name for name in CELLS if not re.search(rf"(?im)^\.subckt\s+{name}\s", text)]
    if missing:
        raise BenchError(f"the cell netlist lacks {', '.join(missing)}")


# sense nodes


def sense_deck(header, netlist, vdd):
    """term_sense over every replica code and swap, dcc_sense on the selector clock."""
    lines = common(header, netlist, vdd, "sense nodes") + [
        f".include {spice.ANALOG / 'clock_path.sp'}",
        "* 100 uA reference through 1 Mohm and 1 pF",
        "iiref vddb iref 100u",
        "rrefsrc vddb iref 1meg",
        "crefsrc iref 0 1p",
        "xbias iref vbn vdd 0 bias",
        "xrep_clock vbn vbp_clock vdd 0 replica_bias",
        "* replica code and swap from logic outputs of about 1 kohm",
    ]
    for index in range(7):
        lines += [f"vrterm{index}_src rterm{index}_src 0 0",
                  f"rrterm{index} rterm{index}_src rterm{index} 1k"]
    for name in ("det_sel", "det_swap", "cmp_clk"):
        lines += [f"v{name}_src {name}_src 0 0", f"r{name} {name}_src {name} 1k"]
    lines += [
        "* precision resistor on the board, bond wire and route to the block",
        "rprec_board vddb prec_lead 400",
        "rbond prec_lead rprec 2.2",
        "xterm rterm6 rterm5 rterm4 rterm3 rterm2 rterm1 rterm0 det_swap rprec tsp tsn vbn vdd 0 term_sense",
        "* the clock path at a 50% bench clock and DCC code 0, as in the blocks bench",
        "xrep_data vbn vbp_data vdd 0 replica_bias",
        *blocks.selector_clock(vdd, 0.5, 0),
        "xdcc ckp ckn dsp dsn 0 dcc_sense",
        "xmux det_sel det_swap dsp dsn tsp tsn inp inn vdd 0 det_mux",
        *COMPARATOR,
        ".control",
    ]
    for swap in (0, 1):
        lines.append(f"alter vdet_swap_src dc = {swap * vdd}")
        for code in REPLICA_CODES:
            lines += [f"alter vrterm{index}_src dc = {vdd * ((code >> index) & 1)}" for index in range(7)]
            lines += ["op", f"let term_cm_{swap}_{code} = (v(tsp) + v(tsn))/2",
                      f"echo \"term_cm_{swap}_{code} = $&term_cm_{swap}_{code}\"", "destroy"]
    lines += [
        "alter vdet_swap_src dc = 0",
        f"tran 5p {CLOCK_SETTLE:.4g} 0 25p",
        "let dcc_cm = (v(dsp) + v(dsn))/2",
        f"meas tran dcc_cm_high max dcc_cm from={CLOCK_SETTLE - CLOCK_WINDOW:.4g} to={CLOCK_SETTLE:.4g}",
        f"meas tran clock_low min v(ckp) from={CLOCK_SETTLE - CLOCK_WINDOW:.4g} to={CLOCK_SETTLE:.4g}",
        f"meas tran clock_high max v(ckp) from={CLOCK_SETTLE - CLOCK_WINDOW:.4g} to={CLOCK_SETTLE:.4g}",
        "let clock_swing = clock_high - clock_low",
        "echo \"dcc_cm = $&dcc_cm_high\"",
        "echo \"clock_swing = $&clock_swing\"",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def term_names():
    return [f"term_cm_{swap}_{code}" for swap in (0, 1) for code in REPLICA_CODES]


def sense_figures(log, vdd):
    try:
        found = blocks.read_values(log, term_names() + ["dcc_cm", "clock_swing"])
    except blocks.BlockError as error:
        raise BenchError(str(error)) from None
    for name in term_names() + ["dcc_cm"]:
        if not 0 < found[name] < vdd:
            raise BenchError(f"{name} = {found[name]} V lies outside the supply")
    for swap in (0, 1):
        levels = [found[f"term_cm_{swap}_{code}"] for code in REPLICA_CODES]
        if any(b <= a for a, b in zip(levels, levels[1:])):
            raise BenchError(f"the termination sense common mode does not rise with the code: {levels}")
    term = [found[name] for name in term_names()]
    found["term_cm_high"], found["term_cm_low"] = max(term), min(term)
    found["sense_cm_high"] = max(found["term_cm_high"], found["dcc_cm"])
    return found


# decisions

def grid(vdd):
    count = int(math.floor((vdd - GRID_TOP - GRID_LOW) / GRID + 1e-9)) + 1
    return [round(GRID_LOW + GRID * k, 4) for k in range(count)]


def decision_plan(levels, probe_cm):
    """(common mode, sign, low time before) of every decision in order.

    A settling decision comes first. Each level then takes +, +, -, - at alternate clock rates,
    long first at one level and short first at the next, so each sign comes after the same and
    after the opposite answer at both rates across two levels. The release-gain pair at the probe
    level comes last, both after a long low time.
    """
    plan = [(levels[0], -1, LONG)]
    for index, level in enumerate(levels):
        first, second = (LONG, SHORT) if index % 2 == 0 else (SHORT, LONG)
        plan += [(level, 1, first), (level, 1, second), (level, -1, first), (level, -1, second)]
    plan += [(probe_cm, 1, LONG), (probe_cm, -1, LONG)]
    return plan


def rise_times(plan):
    rises, t = [], 0.0
    for _, _, low in plan:
        t += low
        rises.append(t)
        t += HIGH
    return rises


def input_sources(plan):
    """PWL levels of the two inputs, each changed INPUT_LEAD before its clock rise."""
    points = {"p": [], "n": []}
    for rise, (level, sign, _) in zip(rise_times(plan), plan):
        change = rise - INPUT_LEAD
        for side, scale in (("p", 0.5), ("n", -0.5)):
            value = level + scale * sign * STEP
            if points[side]:
                points[side].append((change, points[side][-1][1]))
                points[side].append((change + 100e-12, value))
            else:
                points[side].append((0.0, value))
    return {side: " ".join(f"{t:.6e} {v:.6f}" for t, v in pts) for side, pts in points.items()}


def clock_source(plan, vdd, edge=50e-12):
    """The logic's comparator clock before its buffer, high for HIGH from each rise."""
    points = [(0.0, 0.0)]
    for rise in rise_times(plan):
        start = rise - 60e-12
        points += [(start, 0.0), (start + edge, vdd), (start + HIGH, vdd), (start + HIGH + edge, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def decision_deck(header, netlist, vdd, plan, max_step=MAX_STEP):
    sources = input_sources(plan)
    stop = rise_times(plan)[-1] + HIGH + 0.5e-9
    lines = common(header, netlist, vdd, "decisions") + [
        "* term_sense's output impedance: the replica legs, the tap and their wiring",
    ]
    for side in ("p", "n"):
        lines += [
            f"vt{side}_src t{side}_src 0 pwl({sources[side]})",
            f"rt{side}_legs t{side}_src t{side}_node 400",
            f"xcw_t{side}_node t{side}_node 0 cparasitic c=100f",
            f"xrt{side}_tap t{side}_node ts{side} 0 rppd w=1u l=3.6u",
            f"xcw_ts{side} ts{side} 0 cparasitic c=4f",
        ]
    lines += [
        "* dcc_sense on a stopped clock",
        f"vck ck_src 0 {vdd - 0.25}",
        "rckp ck_src ckp 231",
        "rckn ck_src ckn 231",
        "xdcc ckp ckn dsp dsn 0 dcc_sense",
        "* mux on term_sense, no swap, controls from logic outputs of about 1 kohm",
        "vdet_sel_src det_sel_src 0 0",
        "rdet_sel det_sel_src det_sel 1k",
        "vdet_swap_src det_swap_src 0 0",
        "rdet_swap det_swap_src det_swap 1k",
        "xmux det_sel det_swap dsp dsn tsp tsn inp inn vdd 0 det_mux",
        "* comparator clock from the logic through a kit buffer, decision into a logic gate",
        f"vclk_src clk_src 0 {clock_source(plan, vdd)}",
        "xbclk cmp_clk clk_src vddb 0 sg13g2_buf_2",
        "xcw_cmp_clk cmp_clk 0 cparasitic c=5f",
        *COMPARATOR,
        ".control",
        "save v(q) v(cmp_clk) v(xcmp.da) v(xcmp.db) v(xcmp.outa) v(xcmp.outb)",
        f"tran 5p {stop:.6e} 0 {max_step:.3g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "wrdata decisions.txt v(q) v(cmp_clk) v(xcmp.da) v(xcmp.db) v(xcmp.outa) v(xcmp.outb)",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def decisions_taken(t, q, vdd, rises):
    """q just before each clock fall, where the logic reads it, as +1 (high) or -1 (low)."""
    if t[-1] < rises[-1] + HIGH:
        raise BenchError(f"the run stopped at {t[-1]:.4e} s, before its last decision")
    answers = []
    for k, rise in enumerate(rises):
        level = np.interp(rise + HIGH - 0.1e-9, t, q)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise BenchError(f"decision {k} left q at {level:.3f} V, between the logic levels")
        answers.append(1 if level > vdd / 2 else -1)
    return answers


def rights_by_level(plan, answers):
    """Whether every decision at a common mode was right, by common mode; the first
    decision only settles the latch."""
    if len(plan) != len(answers):
        raise BenchError(f"{len(answers)} decisions for a plan of {len(plan)}")
    right = {}
    for (level, sign, _), answer in zip(plan[1:], answers[1:]):
        right[level] = right.get(level, True) and answer == sign
    return right


def common_mode_range(right):
    """Lowest and highest common mode of the longest unbroken run of right levels
    (the higher run where two are as long)."""
    levels = sorted(right)
    best, start = None, None
    for k, level in enumerate(levels + [None]):
        if level is not None and right[level]:
            if start is None:
                start = k
            continue
        if start is not None:
            run = (k - start, levels[start])
            if best is None or run >= best[0]:
                best = (run, (levels[start], levels[k - 1]))
            start = None
    if best is None:
        raise BenchError("no common mode gave right decisions")
    return best[1]


def first_crossing(t, signal, level, after, before):
    """Time at which signal first crosses level between after and before, linearly interpolated."""
    keep = (t >= after) & (t <= before)
    found = measure.crossings(t[keep], signal[keep], level)
    return found[0] if found.size else None


def clock_rise(t, clock, vdd, edge):
    start = first_crossing(t, clock, vdd / 2, edge - 0.5e-9, edge + HIGH)
    if start is None:
        raise BenchError(f"the comparator clock did not rise near {edge:.4e} s")
    return start


def release_gain(t, clock, da, db, outa, outb, vdd, edges, step=STEP):
    """The first stage's gain when the latch leaves its reset level.

    edges are the clock rises of a decision at +step and one at -step. In each, the release is
    where the higher latch output first reaches RELEASE_FRACTION of vdd; the gain is the change
    of db - da between the two decisions, each read at the mean release delay, over 2 step.
    """
    delays, rising = [], []
    top = np.maximum(outa, outb)
    for edge in edges:
        start = clock_rise(t, clock, vdd, edge)
        release = first_crossing(t, top, RELEASE_FRACTION * vdd, start, edge + HIGH)
        if release is None:
            raise BenchError(f"the latch never left its reset level after {edge:.4e} s")
        delays.append(release - start)
        rising.append(start)
    delay = float(np.mean(delays))
    difference = [np.interp(start + delay, t, db - da) for start in rising]
    return (difference[0] - difference[1]) / (2 * step), delay


def crossing_delay(t, clock, signal, vdd, edge):
    """From the clock's half level to the signal's first crossing of the half level after it."""
    start = clock_rise(t, clock, vdd, edge)
    crossing = first_crossing(t, signal, vdd / 2, start, edge + HIGH)
    if crossing is None:
        raise BenchError(f"no crossing after the clock edge at {edge:.4e} s")
    return crossing - start


# noise

def noise_deck(header, netlist, vdd, cm):
    """The first stage held in its integrating state: clock high, drains held 0.3 V below vdd,
    near where the latch starts, and the input on the pair gates so the latch state plays no part."""
    hold = vdd - 0.3
    return "\n".join(common(header, netlist, vdd, "noise") + [
        f"vcm cm 0 {cm}",
        "vin xcmp.ga cm dc 0 ac 1",
        "einn xcmp.gb cm xcmp.ga cm -1",
        f"vclk cmp_clk 0 {vdd}",
        "xcmp cm cm cmp_clk q qb vdd 0 strongarm",
        "* noiseless ammeters hold the drains, and the output is their difference",
        f"vhold_a xcmp.da 0 {hold}",
        f"vhold_b xcmp.db 0 {hold}",
        "hout_a out mid vhold_a 1k",
        "hout_b mid 0 vhold_b -1k",
        ".control",
        "noise v(out) vin dec 20 1e3 1e11",
        "setplot noise1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "wrdata noise.txt inoise_spectrum",
        ".endc",
        ".end",
    ]) + "\n"


def integrated_noise(f, density, window):
    """rms of the input noise seen by an integration over window: the one-sided input
    density (V/sqrt(Hz)) weighted by the window's sinc squared."""
    weight = np.sinc(f * window) ** 2
    return math.sqrt(np.trapezoid(density ** 2 * weight, f))


def comparator_noise(header, netlist, vdd, rundir, window=None):
    """Input-referred rms noise of the comparator (V), from a .noise run of its first stage.

    ngspice devices are silent in transient, so the first stage is held at its integrating
    operating point with its inputs 0.2 V below vdd, and its input-referred density from 1 kHz
    to 100 GHz is weighted by the sinc squared of the integration window, the delay from the
    clock to the latch's release. Noise after the release is divided by the first stage's gain
    and left out. window is that delay; without it two decisions at the sense level find it.
    """
    rundir = pathlib.Path(rundir)
    cm = vdd - NOISE_CM_BELOW_VDD
    if window is None:
        plan = [(cm, 1, LONG), (cm, -1, LONG)]
        spice.run(decision_deck(header, netlist, vdd, plan), rundir / "window", name="window")
        columns = spice.read_columns(rundir / "window" / "decisions.txt")
        _, window = release_gain(columns["time"], columns["v(cmp_clk)"], columns["v(xcmp.da)"],
                                 columns["v(xcmp.db)"], columns["v(xcmp.outa)"],
                                 columns["v(xcmp.outb)"], vdd,
                                 rise_times(plan))
    spice.run(noise_deck(header, netlist, vdd, cm), rundir, name="noise")
    columns = spice.read_columns(rundir / "noise.txt")
    f = columns.get("frequency", columns.get("time"))
    density = columns["inoise_spectrum"]
    if len(f) < 10 or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise BenchError("the noise run gave no input noise spectrum")
    return integrated_noise(f, density, window)


# bench

def run_bench(header, netlist, vdd, rundir, max_step=MAX_STEP):
    check_cells(netlist)
    rundir = pathlib.Path(rundir)
    log = spice.run(sense_deck(header, netlist, vdd), rundir / "sense", name="sense")
    sense = sense_figures(log, vdd)

    levels = grid(vdd)
    probe = round(sense["sense_cm_high"], 4)
    plan = decision_plan(levels, probe)
    spice.run(decision_deck(header, netlist, vdd, plan, max_step), rundir / "decisions",
              name="decisions")
    columns = spice.read_columns(rundir / "decisions" / "decisions.txt")
    t = columns["time"]
    rises = rise_times(plan)
    answers = decisions_taken(t, columns["v(q)"], vdd, rises)
    right = rights_by_level(plan[:-2], answers[:-2])
    low, high = common_mode_range(right)
    probe_edges = rises[-2:]
    probe_right = answers[-2:] == [1, -1]
    args = (t, columns["v(cmp_clk)"], columns["v(xcmp.da)"], columns["v(xcmp.db)"],
            columns["v(xcmp.outa)"], columns["v(xcmp.outb)"], vdd)
    gain, window = release_gain(*args, probe_edges)
    latch = np.maximum(columns["v(xcmp.outa)"], columns["v(xcmp.outb)"])
    clock_to_latch = max(crossing_delay(t, columns["v(cmp_clk)"], latch, vdd, edge)
                         for edge in probe_edges)
    clock_to_q = max(crossing_delay(t, columns["v(cmp_clk)"], columns["v(q)"], vdd, edge)
                     for edge in probe_edges)

    noise = comparator_noise(header, netlist, vdd, rundir / "noise", window)
    return {
        "comparator_cm_margin_mv": 1e3 * (high - sense["sense_cm_high"]),
        "comparator_cm_high_v": high,
        "comparator_cm_low_v": low,
        "sense_cm_high_v": sense["sense_cm_high"],
        "term_sense_cm_high_v": sense["term_cm_high"],
        "dcc_sense_cm_v": sense["dcc_cm"],
        "clock_swing_v": sense["clock_swing"],
        "release_gain": gain,
        "release_delay_ps": 1e12 * window,
        "decision_ps": 1e12 * clock_to_latch,
        "clock_to_q_ps": 1e12 * clock_to_q,
        "right_at_sense_cm": int(probe_right),
        "comparator_noise_uv_rms": 1e6 * noise,
    }


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spice.CORNERS), help="development run outside signoff")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--passives", choices=("typ", "wcs", "bcs"))
    parser.add_argument("--out", help="development: run folder")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="largest transient step (s)")
    args = parser.parse_args(argv)
    started = time.process_time()

    if args.corner:
        rundir = pathlib.Path(args.out or f"build/detector/{args.corner}").resolve()
        rundir.mkdir(parents=True, exist_ok=True)
        text, corner = spice.header(args.corner, args.temp, args.vdd, args.passives)
        header = rundir / "header.spice"
        header.write_text(text)
        netlist = rundir / "cells.spice"
        netlist.write_text(spice.leaf_netlist(CELLS))
        vdd = corner["vdd"]
    else:
        rundir, header, netlist, vdd = spice.signoff_inputs()

    try:
        figures = run_bench(header, netlist, vdd, rundir, args.max_step)
    except (BenchError, RuntimeError) as error:
        raise SystemExit(f"detector bench failed: {error}")
    figures["cpu_s"] = spice.cpu_seconds(started)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
