#!/usr/bin/env python3
"""Lane bench: the whole lane with PRBS7 at 2 Gb/s through pads and channel."""

import argparse
import os
import pathlib
import resource
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from model import channel, ffe, measure  # noqa: E402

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
MAX_STEP = 5e-12
TERM_BIAS = 0.3            # volts below VDD at which a leg is measured
TAPS_28 = {"pre": 10, "post": 18, "main": 35}   # largest boost the registers accept

SELECTOR_INPUTS = [
    ("pre_a", True), ("pre_b", False), ("main_a", True),
    ("main_b", False), ("post_a", True), ("post_b", False),
]


# stack margins: Vds - Vdsat of tails, and Vsg - |Vtp| - Vsd of PMOS loads at the low level.
# sel_mcml and clk_last are drawn blocks whose devices extraction renumbers, so no probe reaches
# inside them; their device figures come from their own schematic runs.
TAIL_PROBES = {
    "driver_dac": "xtx.xdrv.xmain_fixed",
    "clk_dcc_tail": "xtx.xclk.xdcc.xmt",
    "predriver_tail": "xtx.xpd_main.xtail2",
}
LOAD_PROBES = {
    "predriver_load": "xtx.xpd_main.xpp2",
}
BIAS_NODES = ["xtx.vbp_data", "xtx.vbp_clock", "xtx.vbp_pre", "xtx.vbn"]


def device(path, kind):
    return f"@n.{path}.nsg13_lv_{kind}"


def probe_vectors():
    vectors = [f"{device(path, 'nmos')}[vsat]" for path in TAIL_PROBES.values()]
    for path in LOAD_PROBES.values():
        vectors += [f"{device(path, 'pmos')}[{name}]" for name in ("vgs", "vth", "vds")]
    return vectors + [f"v({node})" for node in BIAS_NODES]


def bits_of(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def code_sources(codes, vdd):
    """Static register bits and the decoded tap enables, each from a logic output of about 1 kohm."""
    lines = ["* register bits"]
    for name, width in (("dcc", 8), ("term", 6)):
        value = codes[name] & ((1 << width) - 1)
        for index, bit in zip(reversed(range(width)), bits_of(value, width)):
            lines.append(f"v{name}{index}_src {name}{index}_src 0 {vdd if bit else 0}")
            lines.append(f"r{name}{index} {name}{index}_src {name}{index} 1k")
    for name, bit in ffe.driver_enables(codes["main"], codes["pre"], codes["post"]).items():
        lines.append(f"v{name}_src {name}_src 0 {vdd if bit else 0}")
        lines.append(f"r{name} {name}_src {name} 1k")
    return "\n".join(lines)


def enable_ports():
    return " ".join(ffe.driver_enables(0, 0, 0))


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


def clock_sources(vdd):
    low = vdd - 0.4
    edge = 100e-12
    high_time = 0.5e-9 - edge
    return "\n".join([
        "* 1 GHz CML clock, 50 ohm a side",
        f"vck_p ck_src_p 0 PULSE({low} {vdd} {CK1G_DELAY} {edge} {edge} {high_time} 1n)",
        f"vck_n ck_src_n 0 PULSE({vdd} {low} {CK1G_DELAY} {edge} {edge} {high_time} 1n)",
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


def lane_deck(header, netlist, codes, sent, vdd, standins, max_step=MAX_STEP):
    saved = ["rxp", "rxn", "padp", "padn", "xtx.ckp", "xtx.ckn", "xtx.gmain_p", "xtx.gmain_n",
             "xtx.ck1", "xtx.xser.even", "xtx.xser.odd"]
    for name, _ in SELECTOR_INPUTS:
        saved += [selector_node(name, "p"), selector_node(name, "n")]
    vectors = " ".join(f"v({node})" for node in saved) + " i(vdd)"
    if standins is None:
        vectors += " " + " ".join(probe_vectors())
    includes = [f".include {header}", f".include {netlist}"]
    if standins is not None:
        includes.append(f".include {standins}")
    includes += [
        f".include {spice.STDCELLS}",
        f".include {ROOT / 'analog' / 'serializer.sp'}",
        f".include {ROOT / 'analog' / 'clock_path.sp'}",
        f".include {ROOT / 'analog' / 'tx_lane.sp'}",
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
        clock_sources(vdd),
        word_sources(sent, vdd),
        "xtx d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250b ck500 ck500b ckinp ckinn iref",
        "+ dcc7 dcc6 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0",
        f"+ {enable_ports()}",
        "+ term5 term4 term3 term2 term1 term0 padp padn vdd 0 tx_lane",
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


def term_deck(header, netlist, vdd):
    """DC sweep of one termination leg over every code."""
    lines = [
        "* termination code sweep",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        f"vpad padp 0 {vdd - TERM_BIAS}",
        f"vpadn padn 0 {vdd - TERM_BIAS}",
    ]
    for index in range(6):
        lines.append(f"vt{index} term{index} 0 0")
    lines.append("xterm term5 term4 term3 term2 term1 term0 padp padn vdd 0 term")
    lines.append(".control")
    for code in range(64):
        for index in range(6):
            lines.append(f"alter vt{index} dc={vdd if (code >> index) & 1 else 0}")
        lines.append("op")
        lines.append(f"print {TERM_BIAS}/i(vpad)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def term_code(header, netlist, vdd, rundir):
    log = spice.run(term_deck(header, netlist, vdd), rundir, name="term")
    values = [float(line.split("=")[1]) for line in log.splitlines()
              if line.strip().startswith(f"{TERM_BIAS}/i(vpad)")]
    if len(values) != 64:
        raise RuntimeError(f"termination sweep gave {len(values)} of 64 values")
    resistance = np.abs(values)
    code = int(np.argmin(np.abs(resistance - 50.0)))
    return code, float(resistance[code])


def code_alters(codes, vdd):
    return [f"alter v{name}_src dc={vdd if bit else 0}"
            for name, bit in ffe.driver_enables(codes["main"], codes["pre"], codes["post"]).items()]


def taps_off_deck(header, netlist, term, taps, vdd):
    """Driver, terminations and pads at DC on the channel's DC load, switch gates held.

    The DAC current at taps off is compared with the current at the bench's taps and at
    the largest boost, which the constant-total-current code keeps equal.
    """
    lines = [
        "* taps-off drive at dc",
        f".include {header}",
        f".include {netlist}",
        channel.ladder_subckt(),
        f"vdd vdd 0 {vdd}",
        f"vddb vddb 0 {vdd}",
        "iiref vddb iref 100u",
        "rrefsrc vddb iref 1meg",
        "xbias iref vbn vdd 0 bias",
        "* predriver outputs held, 400 ohm each",
    ]
    for tap in ("main", "pre", "post"):
        lines += [f"vg{tap}p g{tap}p_src 0 {vdd}", f"rg{tap}p g{tap}p_src g{tap}p 400",
                  f"vg{tap}n g{tap}n_src 0 {vdd - 0.4}", f"rg{tap}n g{tap}n_src g{tap}n 400"]
    lines.append(code_sources({"dcc": 0, "term": term, "pre": 0, "post": 0, "main": 63}, vdd))
    lines += [
        "xdrv gmainp gmainn gprep gpren gpostp gpostn",
        f"+ {enable_ports()}",
        "+ padp padn vbn vdd drvss driver",
        "vdrv drvss 0 0",
        "xterm term5 term4 term3 term2 term1 term0 padp padn vdd 0 term",
        "xpadp padp vdd 0 pad_esd",
        "xpadn padn vdd 0 pad_esd",
        "vchp padp chp 0",
        "xch chp padn rxp rxn 0 channel",
        "rrx rxp rxn 100",
        ".control",
        "op",
        "let taps_off_current = i(vdrv)",
        "let taps_off_diff = v(padp)-v(padn)",
        "let taps_off_low = v(padn)",
        "let channel_load = (v(padp)-v(padn))/i(vchp)",
        "print taps_off_current taps_off_diff taps_off_low channel_load",
        *code_alters(taps, vdd),
        "op",
        "let taps_on_current = i(vdrv)",
        "print taps_on_current",
        *code_alters(TAPS_28, vdd),
        "op",
        "let taps_28_current = i(vdrv)",
        "print taps_28_current",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def taps_off(header, netlist, term, taps, vdd, rundir):
    log = spice.run(taps_off_deck(header, netlist, term, taps, vdd), rundir, name="taps_off")
    values = {}
    for line in log.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in TAPS_OFF_VALUES:
            values[words[0].strip()] = float(words[1])
    if len(values) != len(TAPS_OFF_VALUES):
        raise RuntimeError(f"taps-off run gave {sorted(values)}")
    off, boosted = abs(values["taps_off_current"]), abs(values["taps_28_current"])
    return {
        "taps_off_units": 64 * values["taps_off_current"] / values["taps_on_current"],
        "taps_off_swing_mvppd": 2e3 * abs(values["taps_off_diff"]),
        "taps_off_pad_low_below_vdd_v": vdd - values["taps_off_low"],
        "tail_total_ma": 1e3 * off,
        "tail_total_taps28_ma": 1e3 * boosted,
        "tail_taps28_change_pct": 100 * (boosted - off) / off,
        "dc_load_ohm": values["channel_load"],
    }


TAPS_OFF_VALUES = ("taps_off_current", "taps_off_diff", "taps_off_low", "channel_load",
                   "taps_on_current", "taps_28_current")


def read_columns(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise RuntimeError(f"{path} does not hold the saved vectors")
    return {name: data[:, index] for index, name in enumerate(names)}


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

    clock = columns["v(xtx.ckp)"] - columns["v(xtx.ckn)"]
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
    for name, path in LOAD_PROBES.items() if probes else ():
        prefix = device(path, "pmos")
        margin = (np.abs(columns[f"{prefix}[vgs]"]) - np.abs(columns[f"{prefix}[vth]"])
                  - np.abs(columns[f"{prefix}[vds]"]))
        figures[f"{name}_triode_margin_v"] = float(margin[keep].min())
    for node in BIAS_NODES if probes else ():
        figures[f"{node.split('.')[-1]}_v"] = float(np.mean(columns[f"v({node})"][keep]))
    pads = columns["v(padp)"] - columns["v(padn)"]
    window = keep & (t <= stop)
    figures["pad_swing_mvppd"] = 1e3 * float(np.percentile(pads[window], 99.5) - np.percentile(pads[window], 0.5))
    figures["pad_mean_mv"] = 1e3 * float(np.trapezoid(pads[window], t[window]) / (t[window][-1] - t[window][0]))
    figures["far_mean_mv"] = 1e3 * float(np.trapezoid(far[window], t[window]) / (t[window][-1] - t[window][0]))
    return figures, result


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="development run outside signoff (tt, ss, ff)")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--out", help="run folder for a development run")
    parser.add_argument("--max-step", type=float, default=MAX_STEP,
                        help="development: largest transient step (s)")
    parser.add_argument("--standins", metavar="REAL",
                        help="development: behavioural stand-ins for every block but these "
                             "(comma-separated; 'none' for stand-ins only)")
    args = parser.parse_args(argv)
    sys.stdout.reconfigure(line_buffering=True)
    started = time.process_time()

    if args.corner:
        rundir = pathlib.Path(args.out or f"build/lane/{args.corner}").resolve()
        rundir.mkdir(parents=True, exist_ok=True)
        text, corner = spice.header(args.corner, args.temp)
        header = rundir / "header.spice"
        header.write_text(text)
        netlist = rundir / "cells.spice"
        real = spice.LEAVES if args.standins is None else [
            name for name in args.standins.split(",") if name in spice.LEAVES]
        netlist.write_text(spice.leaf_netlist(real) if real else "* no transistor blocks\n")
        vdd = corner["vdd"]
    else:
        rundir = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        if args.standins:
            raise SystemExit("stand-ins are for development runs only")

    # codes: termination at 50 ohm, dcc at zero, taps from a zero-forcing fit
    if args.standins is None or "term" in args.standins.split(","):
        term, term_ohm = term_code(header, netlist, vdd, rundir / "term")
    else:
        term, term_ohm = 32, float("nan")
    samples_per_ui = 32
    _, pulse = channel.pulse_response(UI, samples_per_ui)
    taps = ffe.fit(*ffe.cursors(pulse, samples_per_ui))
    codes = {"dcc": 0, "term": term, "pre": taps.pre, "post": taps.post, "main": taps.main}
    print(f"term_code = {term}")
    print(f"term_ohm = {term_ohm:.3f}")
    for name in ("pre", "main", "post"):
        print(f"tap_{name} = {codes[name]}")

    if args.standins is None:
        for name, value in taps_off(header, netlist, term, codes, vdd, rundir / "taps_off").items():
            print(f"{name} = {value:.4f}")

    sent = measure.prbs7(8 * WORDS)
    standins = None
    if args.standins is not None:
        standins = rundir / "standins.spice"
        standins.write_text(spice.standins(exclude=real))
    deck = lane_deck(header, netlist, codes, sent, vdd, standins, args.max_step)
    spice.run(deck, rundir, name="lane")
    columns = read_columns(rundir / "lane.txt")
    figures, result = measure_lane(columns, sent, vdd, probes=args.standins is None)
    np.savez_compressed(rundir / "eye.npz", time=columns["time"],
                        far=columns["v(rxp)"] - columns["v(rxn)"], centre=result["centre"],
                        openings=result["openings"], height=result["height"], width=result["width"])

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = time.process_time() - started + children.ru_utime + children.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
