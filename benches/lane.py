#!/usr/bin/env python3
"""Lane bench: the whole lane with PRBS7 at 2 Gb/s through pads and channel."""

import argparse
import dataclasses
import json
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks, selector, spice  # noqa: E402
from benches.blocks import code_sources, enable_ports  # noqa: E402
from model import ami, channel, ffe, loops, measure  # noqa: E402
from model.lane import LaneModel, LaneParams  # noqa: E402

UI = 500e-12
BIT_RATE = 1 / UI
WORDS = 21                 # 8-bit words at 250 Mb/s, 84 ns of traffic
FIRST_WORD = 2e-9          # first rising edge of CK250
COMPARE_START = 12e-9      # receiver samples from here, 10 ns after the first word
COMPARE_BITS = 128         # one PRBS7 period and a bit more
MAX_LAG = 40
CK500_DELAY = 0.15e-9      # CK500 captures the CK250 stage mid-bit
CK1G_DELAY = 0.25e-9      # ck1 samples the CK500 stage mid-bit
STOP = COMPARE_START + COMPARE_BITS * UI + 2e-9
MAX_STEP = 15e-12          # checked against 5 ps runs at tt and at ss, -40 C
DETECTOR = ("dcc_sense", "term_sense", "det_mux", "strongarm")
BENCH_DUTY = 0.45          # the bench clock's duty, which the DCC loop corrects

SELECTOR_INPUTS = [
    ("pre_a", True), ("pre_b", False), ("main_a", True),
    ("main_b", False), ("post_a", True), ("post_b", False),
]


# stack margins: least Vds - Vdsat in traffic.
# sel_mcml and clk_last are drawn blocks whose devices extraction renumbers, so no probe reaches
# inside them; their device figures come from their own schematic runs.
TAIL_PROBES = {
    "driver_dac": "xtx.xdrv.xmain_fixed",
    "driver_switch_p": "xtx.xdrv.xmain_fixed_p",
    "driver_switch_n": "xtx.xdrv.xmain_fixed_n",
    "predriver_tail": "xtx.xpd_main.xtail2",
    "predriver_first_tail": "xtx.xpd_main.xtail1",
}
# every clock tail, read 400 ps after each crossing of its stage's input clock and over the crossings
CLOCK_TAILS = blocks.clock_tails("xtx.xclk")
BIAS_NODES = ["xtx.vbp_data", "xtx.vbp_clock", "xtx.vbn", "xtx.vgh"]

# supply groups for power by block; every instance of tx_lane on vdd must be in one
SUPPLY_GROUPS = {
    "bias": ("xbias", "xrep_data", "xrep_clock"),
    "serializer": ("xser",),
    "clock_path": ("xclk",),
    "selectors": ("xsel_pre", "xsel_main", "xsel_post"),
    "predrivers": ("xpd_pre", "xpd_main", "xpd_post"),
    "gate_ref": ("xgate_ref",),
    "driver": ("xdrv",),
    "terminations": ("xterm",),
    "detector": ("xterm_sense", "xdet_mux", "xcmp"),
    "pads": ("xpadp", "xpadn", "xpad_rprec"),
}


def device(path, kind):
    return f"@n.{path}.nsg13_lv_{kind}"


def probe_vectors():
    vectors = [f"{device(path, 'nmos')}[vsat]" for path in TAIL_PROBES.values()]
    for path, node_p, node_n in CLOCK_TAILS.values():
        vectors += [f"{device(path, 'nmos')}[vsat]", f"v({node_p})", f"v({node_n})"]
    return list(dict.fromkeys(vectors)) + [f"v({node})" for node in BIAS_NODES]


def detector_sources(term, vdd):
    lines = []
    replica = term + 32
    for index in range(7):
        level = vdd if (replica >> index) & 1 else 0
        lines += [f"vrterm{index}_src rterm{index}_src 0 {level}", f"rrterm{index} rterm{index}_src rterm{index} 1k"]
    for name in ("det_sel", "det_swap", "cmp_clk"):
        lines += [f"v{name}_src {name}_src 0 0", f"r{name} {name}_src {name} 1k"]
    return lines


def word_sources(sent, vdd):
    """Gearbox outputs: PWL into kit buffers, launched on each CK250 rise."""
    lines = ["* gearbox outputs through kit buffers"]
    edge = 50e-12
    for lane_bit in range(8):
        points = [(0.0, vdd * sent[lane_bit])]
        for word in range(1, WORDS):
            t = FIRST_WORD + 4e-9 * word + 0.1e-9
            points.append((t, points[-1][1]))
            points.append((t + edge, vdd * sent[8 * word + lane_bit]))
        text = " ".join(f"{t:.4e} {v:.3f}" for t, v in points)
        lines.append(f"vd{lane_bit}_src d{lane_bit}_src 0 PWL({text})")
        lines.append(f"xbd{lane_bit} d{lane_bit} d{lane_bit}_src vddb 0 sg13g2_buf_2")
    return "\n".join(lines)


def clock_sources(vdd, duty=BENCH_DUTY):
    # the clock starts from its mean level, so no stage starts from a static clock
    return "\n".join([
        f"* 1 GHz CML clock at {100 * duty:g}% duty from its mean level, 50 ohm a side",
        *blocks.clock_from_mean(vdd, duty, CK1G_DELAY),
        "rck_p ck_src_p ckinp 50",
        "rck_n ck_src_n ckinn 50",
        "* CK250 and CK500 through kit buffers",
        f"vc250 c250_src 0 PULSE(0 {vdd} {FIRST_WORD} 50p 50p 1.95n 4n)",
        f"vc250b c250b_src 0 PULSE({vdd} 0 {FIRST_WORD} 50p 50p 1.95n 4n)",
        f"vc500 c500_src 0 PULSE(0 {vdd} {FIRST_WORD + CK500_DELAY} 50p 50p 0.95n 2n)",
        f"vc500b c500b_src 0 PULSE({vdd} 0 {FIRST_WORD + CK500_DELAY} 50p 50p 0.95n 2n)",
        "xb250 ck250 c250_src vddb 0 sg13g2_buf_8",
        "xb250b ck250b c250b_src vddb 0 sg13g2_buf_8",
        "xb500 ck500 c500_src vddb 0 sg13g2_buf_4",
        "xb500b ck500b c500b_src vddb 0 sg13g2_buf_4",
    ])


def selector_node(name, side):
    tap, port = name.split("_")
    return f"xtx.{tap}_{port}{side}"


def metered_lane(text):
    """tx_lane with a 0 V ammeter between vdd and the supply of every group of SUPPLY_GROUPS."""
    group_of = {name: group for group, names in SUPPLY_GROUPS.items() for name in names}
    statements = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1].append(line)
        else:
            statements.append([line])

    lines, used, inside = [], set(), False
    for statement in statements:
        words = statement[0].split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and words[1] == "tx_lane":
            inside = True
        elif head == ".ends" and inside:
            lines += [f"vmeter_{group} vdd vdd_{group} 0" for group in SUPPLY_GROUPS]
            inside = False
        elif inside and head.startswith("x") and any("vdd" in line.split() for line in statement):
            if head not in group_of:
                raise ValueError(f"tx_lane instance {head} is on vdd but in no supply group")
            used.add(head)
            node = f"vdd_{group_of[head]}"
            statement = [" ".join(node if word == "vdd" else word for word in line.split())
                         for line in statement]
        lines += statement
    if inside or not used:
        raise ValueError("no complete tx_lane subcircuit to meter")
    if used != set(group_of):
        raise ValueError(f"supply groups name instances that tx_lane lacks: {sorted(set(group_of) - used)}")
    return "\n".join(lines) + "\n"


def meter_vectors():
    return [f"i(v.xtx.vmeter_{group})" for group in SUPPLY_GROUPS]


def block_power(t, columns, vdd, start, stop):
    """Mean power of every supply group over start..stop, in W."""
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 2:
        raise ValueError("the power window holds fewer than two samples")
    span = t[window][-1] - t[window][0]
    power = {}
    for group, vector in zip(SUPPLY_GROUPS, meter_vectors()):
        if vector not in columns:
            raise ValueError(f"no supply current {vector}")
        power[group] = vdd * float(np.trapezoid(columns[vector][window], t[window]) / span)
    return power


# ngspice settings tried in turn while the lane finds no operating point. Which setting converges
# changes with small edits anywhere in the lane (at ss and -40 C four 1 fF wire loads decided it),
# so the bench takes the first that does. Each gives a true DC solution, and the last two add
# 10 pS across every junction (gmin 1e-11 against 1e-12).
OP_SETTINGS = ["", ".option klu", ".option gmin=1e-11", ".option klu gmin=1e-11"]
NO_OPERATING_POINT = ("Transient op failed", "operating point could not be simulated")


def lost_operating_point(log):
    return any(text in log for text in NO_OPERATING_POINT)


def lane_deck(header, netlist, lane_netlist, codes, sent, vdd, standins, max_step=MAX_STEP,
              duty=BENCH_DUTY, solver="", extra=()):
    saved = ["rxp", "rxn", "padp", "padn", "xtx.ckp", "xtx.ckn", "xtx.gmain_p", "xtx.gmain_n",
             "xtx.ck1", "xtx.xser.even", "xtx.xser.odd", *extra]
    for name, _ in SELECTOR_INPUTS:
        saved += [selector_node(name, "p"), selector_node(name, "n")]
    vectors = " ".join(f"v({node})" for node in saved) + " i(vdd) " + " ".join(meter_vectors())
    if standins is None:
        vectors += " " + " ".join(probe_vectors())
    includes = [f".include {header}", f".include {netlist}"]
    if standins is not None:
        includes.append(f".include {standins}")
    includes += [
        f".include {spice.STDCELLS}",
        f".include {ROOT / 'analog' / 'serializer.sp'}",
        f".include {ROOT / 'analog' / 'clock_path.sp'}",
        f".include {lane_netlist}",
    ]
    return "\n".join([
        "* kirlinedriver lane bench",
        *includes,
        channel.ladder_subckt(),
        "* supplies: the lane's own and the bench cells'",
        f"vdd vdd 0 {vdd}",
        f"vddb vddb 0 {vdd}",
        "* 100 uA reference through 1 Mohm and 1 pF",
        "iiref vddb iref 100u",
        "rrefsrc vddb iref 1meg",
        "crefsrc iref 0 1p",
        code_sources(codes, vdd),
        clock_sources(vdd, duty),
        word_sources(sent, vdd),
        "xtx d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250b ck500 ck500b ckinp ckinn iref",
        "+ dcc7 dcc6 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0",
        f"+ {enable_ports()}",
        "+ term5 term4 term3 term2 term1 term0 rterm6 rterm5 rterm4 rterm3 rterm2 rterm1 rterm0",
        "+ det_sel det_swap cmp_clk decision rprec padp padn vdd 0 tx_lane",
        "* the detector idles in traffic: termination replica at the driver's code, comparator clock low",
        *detector_sources(codes["term"], vdd),
        "* precision resistor on the board, to the board supply",
        "rprec_board vddb rprec 400",
        "cdecision decision 0 5f",
        "* board channel and bench receiver",
        "xch padp padn rxp rxn 0 channel",
        "* The receiver is connected just after the operating point, so the channel starts with",
        "* no DC current, the mean of balanced traffic. Connected at the operating point, the",
        "* channel's slow skin branches would hold the static state of the first bit through the",
        "* compare window.",
        "rrx rxp rxs 100",
        "srx rxs rxn rxon 0 rxconnect",
        ".model rxconnect sw vt=0.6 vh=0.1 ron=1m roff=1e12",
        "vrxon rxon 0 pwl(0 0 10p 1.2)",
        "crxp rxp 0 200f",
        "crxn rxn 0 200f",
        solver,
        ".control",
        f"save {vectors}",
        f"tran 2p {STOP:.4e} 0 {max_step:.3g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata lane.txt {vectors}",
        "echo lane_done = 1",
        ".endc",
        ".end",
    ]) + "\n"


def measure_lane(columns, sent, vdd, probes=True):
    t = columns["time"]
    far = columns["v(rxp)"] - columns["v(rxn)"]
    result = measure.eye(t, far, UI, COMPARE_START, COMPARE_BITS, sent, MAX_LAG)
    figures = {
        "errors": result["errors"],
        "bits": result["bits"],
        "eye_height_mvppd": 1e3 * result["height"],
        "eye_width_ui": result["width"],
    }

    start = COMPARE_START
    stop = start + COMPARE_BITS * UI
    energy = measure.energy_per_bit(t, columns["i(vdd)"], vdd, BIT_RATE, start, stop)
    figures["energy_pj_per_bit"] = 1e12 * energy
    power = block_power(t, columns, vdd, start, stop)
    for group, watts in power.items():
        figures[f"power_{group}_mw"] = 1e3 * watts
    figures["power_blocks_mw"] = 1e3 * sum(power.values())

    clock = columns["v(xtx.ckp)"] - columns["v(xtx.ckn)"]
    window = (t >= start) & (t <= stop)
    figures["selector_duty_pct"] = 100 * measure.duty_cycle(t[window], clock[window])
    figures["duty_error_residual_pct"] = abs(figures["selector_duty_pct"] - 50)
    margins = {}
    for name, on_fall in SELECTOR_INPUTS:
        data = columns[f"v({selector_node(name, 'p')})"] - columns[f"v({selector_node(name, 'n')})"]
        margins[name] = measure.launch_margin(t, clock, data, UI, on_fall, t_from=start)
    worst_name, worst_margin = measure.worst(margins)
    figures["window_margin_ps"] = 1e12 * worst_margin
    for name, value in margins.items():
        figures[f"window_margin_{name}_ps"] = 1e12 * value

    keep = t >= start
    ck1 = measure.crossings(t[keep], columns["v(xtx.ck1)"][keep], vdd / 2, +1)
    streams = np.sort(np.concatenate([
        measure.crossings(t[keep], columns[f"v(xtx.xser.{name})"][keep], vdd / 2)
        for name in ("even", "odd")]))
    figures["aligner_sample_margin_ps"] = 1e12 * measure.sampling_margin(ck1, streams)
    gate = columns["v(xtx.gmain_p)"] - columns["v(xtx.gmain_n)"]
    figures["clock_edge_ps"] = 1e12 * measure.slowest_edge(t[keep], clock[keep])
    figures["switch_edge_ps"] = 1e12 * measure.slowest_edge(t[keep], gate[keep])
    for name, path in TAIL_PROBES.items() if probes else ():
        figures[f"{name}_vds_margin_v"] = float(columns[f"{device(path, 'nmos')}[vsat]"][keep].min())
    for name, (path, node_p, node_n) in CLOCK_TAILS.items() if probes else ():
        settled, crossing = measure.tail_margins(
            t[keep], columns[f"{device(path, 'nmos')}[vsat]"][keep],
            columns[f"v({node_p})"][keep] - columns[f"v({node_n})"][keep])
        figures[f"{name}_settled_vds_margin_v"] = settled
        figures[f"{name}_crossing_vds_margin_v"] = crossing
    for node in BIAS_NODES if probes else ():
        figures[f"{node.split('.')[-1]}_v"] = float(np.mean(columns[f"v({node})"][keep]))
    pads = columns["v(padp)"] - columns["v(padn)"]
    figures["pad_swing_mvppd"] = 1e3 * float(np.percentile(pads[window], 99.5) - np.percentile(pads[window], 0.5))
    figures["pad_mean_mv"] = 1e3 * float(np.trapezoid(pads[window], t[window]) / (t[window][-1] - t[window][0]))
    figures["far_mean_mv"] = 1e3 * float(np.trapezoid(far[window], t[window]) / (t[window][-1] - t[window][0]))
    return figures, result


# the lane's clock pins, saved by the development option --clock-pins
CLOCK_PINS = ("ck250", "ck500", "ckinp", "ckinn")


def clock_pin_phase(columns, vdd):
    """Phase of the three clocks at the lane's pins over the compared bits: CK500's rising
    crossing (VDD/2) after CK250's, and the nearest rising crossing of ckinp - ckinn after CK500's."""
    t = columns["time"]
    keep = t >= COMPARE_START
    ck250 = measure.crossings(t[keep], columns["v(ck250)"][keep], vdd / 2, +1)
    ck500 = measure.crossings(t[keep], columns["v(ck500)"][keep], vdd / 2, +1)
    ck1g = measure.crossings(t[keep], columns["v(ckinp)"][keep] - columns["v(ckinn)"][keep], 0.0, +1)
    ck500_after = measure.nearest_offsets(ck500, ck250)
    ck1g_after = measure.nearest_offsets(ck1g, ck500)
    return {
        "pin_ck500_after_ck250_min_ps": 1e12 * float(ck500_after.min()),
        "pin_ck500_after_ck250_max_ps": 1e12 * float(ck500_after.max()),
        "pin_ck1g_after_ck500_min_ps": 1e12 * float(ck1g_after.min()),
        "pin_ck1g_after_ck500_max_ps": 1e12 * float(ck1g_after.max()),
    }


def block_part(header, netlist, vdd, rundir, full):
    """The block figures at this corner, the logic's codes on the model, and the model's parameters.

    full adds the row that only the blocks bench holds (boost).
    """
    from benches.train import find_codes, loop_inputs, loop_params

    figures = {}
    legs = blocks.term_sweep(header, netlist, vdd, rundir / "term")
    inputs = loop_inputs(header, netlist, vdd, legs, rundir)
    figures.update({"replica_ratio": inputs["replica_ratio"],
                    "comparator_noise_uv_rms": 1e6 * inputs["comparator_noise_v"]})
    sel = selector.measure(header, netlist, vdd, rundir / "selector")
    for name in ("transistor_ps", "schematic_ps", "predicted_ps", "sel_delay_error_pct", "tau_o_ps",
                 "tau_a_ps", "tail_vds_margin_v", "clock_off_share_pct"):
        figures[f"sel_{name}" if not name.startswith("sel_") else name] = sel[name]
    clock = blocks.clock_duty(header, netlist, vdd, rundir / "clock")
    figures.update(clock)
    pre = blocks.predriver(header, netlist, vdd, rundir / "predriver")
    figures.update(pre)

    termination = loops.Termination(legs, replica_ratio=inputs["replica_ratio"])
    expected = min(max(int(round(termination.match_code())), 0), 63)
    drive = blocks.drive(header, netlist, expected, vdd, rundir / "drive")
    pad = blocks.return_loss(header, netlist, expected, {"pre": 0, "post": 0, "main": 63}, vdd,
                             rundir / "pad")
    params = loop_params(legs, inputs["replica_ratio"], clock[f"duty_code0_{round(100 * BENCH_DUTY)}_pct"] / 100,
                         clock["dcc_gain_pct_per_code"] / 100, clock["clock_swing_v"], inputs["comparator_noise_v"])
    params["lane"] = lane_params(drive, legs[expected], sel, pre, pad).to_dict()
    codes = find_codes(params, rundir / "logic")
    for flag in ("term_converged", "dcc_converged"):
        if not codes[flag]:
            raise RuntimeError(f"the logic left {flag} low: {codes['status']}")
    figures.update({"term_code": codes["term"], "term_code_spare_low": codes["term"],
                    "term_code_spare_high": 63 - codes["term"], "term_ohm": float(legs[codes["term"]]),
                    "dcc_code": codes["dcc"], "tap_pre": codes["pre"], "tap_post": codes["post"],
                    "tap_main": codes["main"]})
    if codes["term"] != expected:
        drive = blocks.drive(header, netlist, codes["term"], vdd, rundir / "drive_found")
    figures.update(drive)
    figures["pad_capacitance_ff"] = pad["pad_capacitance_ff"]
    model_params = lane_params(drive, legs[codes["term"]], sel, pre, pad)

    return_loss, _ = blocks.return_loss_all(header, netlist, codes["term"], codes, vdd, rundir / "return_loss")
    figures.update(return_loss)
    if full:
        figures.update(blocks.boost(header, netlist, codes["term"], vdd, rundir / "boost"))
    return figures, codes, model_params


def lane_params(drive, leg_ohm, sel, pre, pad):
    return LaneParams(i_tail=drive["tail_total_ma"] * 1e-3, r_term=float(leg_ohm),
                      c_pad=pad["pad_capacitance_ff"] * 1e-15, tau_o=sel["tau_o_ps"] * 1e-12,
                      tau_a=sel["tau_a_ps"] * 1e-12, tau_pre=pre["predriver_tau_ps"] * 1e-12)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", nargs="?", default="lane", choices=("lane", "blocks"),
                        help="blocks: the block rows and the model; lane: the codes, then the whole lane")
    parser.add_argument("--corner", help="development run outside signoff (tt, ss, ff)")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float, help="development: supply other than the corner's")
    parser.add_argument("--passives", choices=("typ", "wcs", "bcs"),
                        help="development: resistor and capacitor corner other than the corner's")
    parser.add_argument("--out", help="run folder for a development run")
    parser.add_argument("--max-step", type=float, default=MAX_STEP,
                        help="development: largest transient step (s)")
    parser.add_argument("--codes", help="development: pre,post,term,dcc instead of the logic's codes")
    parser.add_argument("--duty", type=float, default=BENCH_DUTY, help="development: bench clock duty")
    parser.add_argument("--standins", metavar="REAL",
                        help="development: behavioural stand-ins for every block but these "
                             "(comma-separated; 'none' for stand-ins only), with fixed codes")
    parser.add_argument("--clock-pins", action="store_true",
                        help="development: save the clock pins and print their phase")
    args = parser.parse_args(argv)
    sys.stdout.reconfigure(line_buffering=True)
    started = time.process_time()

    if args.corner:
        rundir = pathlib.Path(args.out or f"build/lane/{args.corner}").resolve()
        rundir.mkdir(parents=True, exist_ok=True)
        text, corner = spice.header(args.corner, args.temp, args.vdd, args.passives)
        header = rundir / "header.spice"
        header.write_text(text)
        netlist = rundir / "cells.spice"
        # the detector has no stand-ins and idles in the lane, so it stays on transistors
        real = spice.LEAVES if args.standins is None else [
            name for name in spice.LEAVES if name in args.standins.split(",") or name in DETECTOR]
        netlist.write_text(spice.leaf_netlist(real) if real else "* no transistor blocks\n")
        vdd = corner["vdd"]
    else:
        rundir, header, netlist, vdd = spice.signoff_inputs()
        if args.standins or args.codes or args.clock_pins:
            raise SystemExit("stand-ins, fixed codes and clock pins are for development runs only")

    figures = {}
    if args.standins is None and args.codes is None:
        block_figures, codes, params = block_part(header, netlist, vdd, rundir, args.bench == "blocks")
        figures.update(block_figures)
        model = LaneModel(params)
    else:
        pre, post, term, dcc = (int(word) for word in (args.codes or "1,18,32,0").split(","))
        codes = {"pre": pre, "post": post, "main": 63 - pre - post, "term": term, "dcc": dcc}
        model = None
    print_figures(figures)
    figures = {}
    block_cpu = spice.cpu_seconds(started)
    print(f"block_cpu_s = {block_cpu:.1f}")

    if args.bench == "lane":
        sent = measure.prbs7(8 * WORDS)
        standins = None
        if args.standins is not None:
            standins = rundir / "standins.spice"
            standins.write_text(spice.standins(exclude=real))
        metered = rundir / "tx_lane_metered.spice"
        metered.write_text(metered_lane((ROOT / "analog" / "tx_lane.sp").read_text()))
        for attempt, solver in enumerate(OP_SETTINGS, 1):
            deck = lane_deck(header, netlist, metered, codes, sent, vdd, standins, args.max_step,
                             args.duty, solver, CLOCK_PINS if args.clock_pins else ())
            try:
                spice.run(deck, rundir, name="lane")
                break
            except RuntimeError:
                log = (rundir / "lane.log").read_text(errors="replace")
                if attempt == len(OP_SETTINGS) or not lost_operating_point(log):
                    raise
                print(f"lane: no operating point with '{solver}', trying '{OP_SETTINGS[attempt]}'",
                      file=sys.stderr)
        columns = spice.read_columns(rundir / "lane.txt")
        figures, result = measure_lane(columns, sent, vdd, probes=args.standins is None)
        figures["lane_op_attempts"] = attempt
        if args.clock_pins:
            figures.update(clock_pin_phase(columns, vdd))
        np.savez_compressed(rundir / "eye.npz", time=columns["time"],
                            far=columns["v(rxp)"] - columns["v(rxn)"], centre=result["centre"],
                            openings=result["openings"], height=result["height"], width=result["width"])
        if model is not None:
            duty_error = figures["selector_duty_pct"] / 100 - 0.5
            model = LaneModel(dataclasses.replace(model.params, duty_error=duty_error))
            eye = model.eye(codes["pre"], codes["post"])
            figures["model_eye_height_mvppd"] = 1e3 * eye["height"]
            figures["model_eye_width_ui"] = eye["width"]
            figures["model_eye_error_pct"] = 100 * abs(eye["height"] - result["height"]) / result["height"]
            rate = model.error_rate(codes["pre"], codes["post"])
            figures["model_log10_error_rate"] = rate["log10_ber"]

            # the AMI model at the transistors' own taps-off pad swing, on the model's channel
            tx = ami.eye(model, pre=codes["pre"], post=codes["post"], swing=block_figures["swing_mvppd"])
            if tx["main"] != codes["main"]:
                raise RuntimeError(f"the AMI model set main {tx['main']}, the logic {codes['main']}")
            figures["ami_swing_mvppd"] = tx["swing"]
            figures["ami_eye_height_mvppd"] = 1e3 * tx["height"]
            figures["ami_eye_width_ui"] = tx["width"]
            figures["ami_eye_error_pct"] = 100 * abs(tx["height"] - result["height"]) / result["height"]
            (rundir / "model.json").write_text(json.dumps(
                {"params": model.params.to_dict(), "pre": codes["pre"], "post": codes["post"]}, indent=1))
        figures["lane_cpu_s"] = spice.cpu_seconds(started) - block_cpu

    figures["cpu_s"] = spice.cpu_seconds(started)
    print_figures(figures)


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, (bool, np.bool_)):
            value = int(value)
        if isinstance(value, np.ndarray):
            continue
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
