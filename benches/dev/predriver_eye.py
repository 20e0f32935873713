#!/usr/bin/env python3
"""Three predrivers from selector-like PRBS7 sources into the driver, pads, channel and receiver."""

import argparse
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from benches.blocks import code_sources, enable_ports  # noqa: E402
from model import channel, measure  # noqa: E402

UI = 500e-12
BITS = 200
START = 20e-9              # the channel's slow branches settle first
COMPARE = 127
SOURCE_OHM = 400           # selector output
RAMP = 30e-12
BLOCKS = ["bias", "replica_bias", "driver", "term", "pad_esd"]
STAGES = ("tail1", "tail2")

# header gate held low (the slow-corner case) or at a fixed level for a lower vgh
GATE_REF = """
.subckt gate_ref vbn vgp vgh vdd vss
vgp_src vgp_level vss {vgp}
rgp vgp_level vgp 10k
.ends gate_ref
"""


def stream(bits, vdd, invert):
    """PWL of a selector output, VDD high and 0.4 V swing, 30 ps edges."""
    levels = [vdd - 0.4 * (1 - b) if not invert else vdd - 0.4 * b for b in bits]
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        t = k * UI
        points += [(t, levels[k - 1]), (t + RAMP, levels[k])]
    return " ".join(f"{t:.4e} {v:.3f}" for t, v in points)


def deck(header, cells, vdd, codes, params, vgp, sent, tails):
    taps = {"pre": np.roll(sent, -1), "main": sent, "post": np.roll(sent, 1)}
    lines = ["* predrivers into the output stage and channel", f".include {header}", f".include {cells}",
             channel.ladder_subckt(), GATE_REF.replace("{vgp}", f"{vgp:g}"),
             f"vdd vdd 0 {vdd}", f"vddb vddb 0 {vdd}", "vpd vdd vdd_pd 0",
             "iiref vddb iref 100u", "rrefsrc vddb iref 1meg",
             "xgate_ref vbn vgp vgh vdd 0 gate_ref"]
    for tap in ("pre", "main", "post"):
        ac = " ac 1" if tap == "main" else ""
        acn = " ac 1 180" if tap == "main" else ""
        lines += [f"vs{tap}p s{tap}p_src 0{ac} pwl({stream(taps[tap], vdd, False)})",
                  f"vs{tap}n s{tap}n_src 0{acn} pwl({stream(taps[tap], vdd, True)})",
                  f"rs{tap}p s{tap}p_src s{tap}p {SOURCE_OHM}", f"rs{tap}n s{tap}n_src s{tap}n {SOURCE_OHM}",
                  f"xcw_s{tap}p s{tap}p 0 cparasitic c=6f", f"xcw_s{tap}n s{tap}n 0 cparasitic c=6f",
                  f"xpd_{tap} s{tap}p s{tap}n g{tap}p g{tap}n vgp vgh vbn vdd_pd 0 predriver {params[tap]}"]
    lines += [code_sources(codes, vdd),
              "xdrv gmainp gmainn gprep gpren gpostp gpostn", f"+ {enable_ports()}",
              "+ drvp drvn vgh vbn vdd 0 driver", "vdrvp padp drvp 0", "vdrvn padn drvn 0",
              "xterm term5 term4 term3 term2 term1 term0 padp padn vdd 0 term",
              "xpadp padp vdd 0 pad_esd", "xpadn padn vdd 0 pad_esd",
              "xch padp padn rxp rxn 0 channel", "rrx rxp rxs 100", "srx rxs rxn rxon 0 rxconnect",
              ".model rxconnect sw vt=0.6 vh=0.1 ron=1m roff=1e12", "vrxon rxon 0 pwl(0 0 10p 1.2)",
              "crxp rxp 0 200f", "crxn rxn 0 200f"]
    probes = [f"@n.xpd_{name.replace('_', '.x', 1)}.nsg13_lv_nmos[vsat]" for name in tails]
    vectors = "v(rxp) v(rxn) v(padp) v(padn) v(gmainp) v(gmainn) v(gpostp) v(gpostn) v(vgh) i(vpd) " + " ".join(probes)
    lines += [".control", "op", "print v(vgh) v(vgp) i(vpd)",
              "ac lin 1 1g 1g",
              "let cin = imag((v(smainp_src) - v(smainp))/400/v(smainp))/(2*pi*1e9)",
              "let main_input_ff = 1e15*cin - 6", "print main_input_ff",
              f"save {vectors}", f"tran 2p {(BITS + 1) * UI:.4e} 0 5p",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"wrdata eye.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def static_deck(header, cells, vdd, codes, params, vgp):
    """Taps off, main inputs static: the off switch's share and the pad level on the DC load."""
    lines = ["* predrivers static, taps off", f".include {header}", f".include {cells}",
             GATE_REF.replace("{vgp}", f"{vgp:g}"),
             f"vdd vdd 0 {vdd}", f"vddb vddb 0 {vdd}", "vpd vdd vdd_pd 0",
             "iiref vddb iref 100u", "rrefsrc vddb iref 1meg",
             "xgate_ref vbn vgp vgh vdd 0 gate_ref"]
    for tap in ("pre", "main", "post"):
        lines += [f"vs{tap}p s{tap}p 0 {vdd}", f"vs{tap}n s{tap}n 0 {vdd - 0.4}",
                  f"xpd_{tap} s{tap}p s{tap}n g{tap}p g{tap}n vgp vgh vbn vdd_pd 0 predriver {params[tap]}"]
    lines += [code_sources(dict(codes, pre=0, post=0, main=63), vdd),
              "xdrv gmainp gmainn gprep gpren gpostp gpostn", f"+ {enable_ports()}",
              "+ drvp drvn vgh vbn vdd 0 driver", "vdrvp padp drvp 0", "vdrvn padn drvn 0",
              "xterm term5 term4 term3 term2 term1 term0 padp padn vdd 0 term",
              "xpadp padp vdd 0 pad_esd", "xpadn padn vdd 0 pad_esd",
              f"rload padp padn {channel.dc_load_ohm():g}",
              ".control", "op",
              "let off_share_pct = 100*min(i(vdrvp), i(vdrvn))/(i(vdrvp) + i(vdrvn))",
              "let pad_mvppd = 2000*abs(v(padp) - v(padn))",
              "let gate_high = max(v(gmainp), v(gmainn))", "let gate_low = min(v(gmainp), v(gmainn))",
              "let vgh_v = v(vgh)",
              "let static_ma = 1000*i(vpd)",
              "print off_share_pct pad_mvppd gate_high gate_low vgh_v static_ma",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--out", required=True)
    parser.add_argument("--predriver", default=str(ROOT / "analog" / "predriver.sp"))
    parser.add_argument("--pre", default="units=1")
    parser.add_argument("--main", default="units=4")
    parser.add_argument("--post", default="units=2")
    parser.add_argument("--codes", default="1,20,54,31", help="pre,post,term,dcc")
    parser.add_argument("--vgp", type=float, default=0.0, help="header gate level")
    parser.add_argument("--tails", default="main_tail1,main_tail2,post_tail1,post_tail2,pre_tail1,pre_tail2")
    parser.add_argument("--static-only", action="store_true")
    args = parser.parse_args(argv)
    started = time.process_time()

    rundir = pathlib.Path(args.out).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    text, corner = spice.header(args.corner, args.temp)
    header = rundir / "header.spice"
    header.write_text(text)
    cells = rundir / "cells.spice"
    cells.write_text(spice.leaf_netlist(BLOCKS) + "\n" + pathlib.Path(args.predriver).read_text())
    vdd = corner["vdd"]
    pre, post, term, dcc = (int(word) for word in args.codes.split(","))
    codes = {"pre": pre, "post": post, "main": 63 - pre - post, "term": term, "dcc": dcc}
    params = {"pre": args.pre, "main": args.main, "post": args.post}

    log = spice.run(static_deck(header, cells, vdd, codes, params, args.vgp), rundir / "static", name="static")
    for line in log.splitlines():
        if " = " in line and line.split()[0] in ("off_share_pct", "pad_mvppd", "gate_high", "gate_low",
                                                 "vgh_v", "static_ma"):
            print(line.strip())
    if args.static_only:
        return

    sent = measure.prbs7(BITS + 2)
    tails = [name for name in args.tails.split(",") if name]
    log = spice.run(deck(header, cells, vdd, codes, params, args.vgp, sent, tails), rundir, name="eye")
    for line in log.splitlines():
        if line.split()[:1] == ["main_input_ff"]:
            print(line.strip())
    columns = spice.read_columns(rundir / "eye.txt")
    t = columns["time"]
    far = columns["v(rxp)"] - columns["v(rxn)"]
    result = measure.eye(t, far, UI, START, COMPARE, sent, 40)
    keep = t >= START
    gate = columns["v(gmainp)"] - columns["v(gmainn)"]
    post = columns["v(gpostp)"] - columns["v(gpostn)"]
    figures = {
        "eye_height_mvppd": 1e3 * result["height"], "eye_width_ui": result["width"], "errors": result["errors"],
        "switch_edge_ps": 1e12 * measure.slowest_edge(t[keep], gate[keep]),
        "post_edge_ps": 1e12 * measure.slowest_edge(t[keep], post[keep]),
        "gate_mvppd": 1e3 * (np.percentile(gate[keep], 99.5) - np.percentile(gate[keep], 0.5)),
        "predriver_ma": 1e3 * float(np.mean(columns["i(vpd)"][keep])),
        "vgh_min_v": float(columns["v(vgh)"][keep].min()),
    }
    for name, probe in zip(tails, [f"@n.xpd_{n.replace('_', '.x', 1)}.nsg13_lv_nmos[vsat]" for n in tails]):
        figures[f"{name}_margin_v"] = float(columns[probe][keep].min())
    figures["cpu_s"] = spice.cpu_seconds(started)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
