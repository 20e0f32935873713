#!/usr/bin/env python3
"""Whole transistor lane at fixed codes with a candidate predriver file and its own instance lines."""

import argparse
import pathlib
import re
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from benches import lane, spice  # noqa: E402
from model import measure  # noqa: E402

# header gate held low, the slow-corner case of gate_ref, while no gate_ref exists
GATE_REF_HELD = """
.subckt gate_ref vbn vgp vgh vdd vss
rgp vgp vss 10k
.ends gate_ref
"""

# last stage of each predriver and its first stage where it has one
TAILS = {f"{tap}_{stage}": f"xtx.xpd_{tap}.x{stage}" for tap in ("pre", "main", "post")
         for stage in ("tail1", "tail2")}


def instance_lines(text, params):
    """tx_lane with the predriver instances' parameters replaced."""
    for tap, words in params.items():
        pattern = re.compile(rf"^(xpd_{tap}\s.*?\spredriver)\b.*$", re.MULTILINE)
        text, count = pattern.subn(rf"\1 {words}", text)
        if count != 1:
            raise SystemExit(f"no single xpd_{tap} line in tx_lane")
    return text


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--out", required=True)
    parser.add_argument("--predriver", default=str(ROOT / "analog" / "predriver.sp"))
    parser.add_argument("--pre", help="instance parameters, for example 'units=1 stages=1'")
    parser.add_argument("--main")
    parser.add_argument("--post")
    parser.add_argument("--codes", default="1,20,54,31", help="pre,post,term,dcc")
    parser.add_argument("--train", action="store_true",
                        help="the bench's block part and the logic's codes instead of --codes")
    parser.add_argument("--held", action="store_true", help="header gate held low instead of gate_ref")
    parser.add_argument("--tails", default=",".join(TAILS), help="stage tails to probe")
    args = parser.parse_args(argv)
    sys.stdout.reconfigure(line_buffering=True)
    started = time.process_time()

    rundir = pathlib.Path(args.out).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    text, corner = spice.header(args.corner, args.temp)
    header = rundir / "header.spice"
    header.write_text(text)
    blocks = [name for name in spice.LEAVES if name != "predriver"
              and not (args.held and name == "gate_ref")]
    cells = spice.leaf_netlist(blocks) + "\n" + pathlib.Path(args.predriver).read_text()
    if args.held or not (ROOT / "analog" / "gate_ref.sp").exists():
        cells += GATE_REF_HELD
    netlist = rundir / "cells.spice"
    netlist.write_text(cells)
    vdd = corner["vdd"]

    if args.train:
        figures, codes, _ = lane.block_part(header, netlist, vdd, rundir, False)
        lane.print_figures(figures)
    else:
        pre, post, term, dcc = (int(word) for word in args.codes.split(","))
        codes = {"pre": pre, "post": post, "main": 63 - pre - post, "term": term, "dcc": dcc}
    params = {tap: getattr(args, tap) for tap in ("pre", "main", "post") if getattr(args, tap)}
    text = instance_lines((ROOT / "analog" / "tx_lane.sp").read_text(), params)
    metered = rundir / "tx_lane_metered.spice"
    metered.write_text(lane.metered_lane(text))

    # probes of this candidate's stages replace the bench's own
    lane.TAIL_PROBES = {f"predriver_{name}": TAILS[name] for name in args.tails.split(",") if name}
    lane.LOAD_PROBES = {}
    lane.BIAS_NODES = ["xtx.vbn", "xtx.vgh", "xtx.vgp"]
    sent = measure.prbs7(8 * lane.WORDS)
    deck = lane.lane_deck(header, netlist, metered, codes, sent, vdd, None)
    spice.run(deck, rundir, name="lane")
    columns = spice.read_columns(rundir / "lane.txt")
    figures, _ = lane.measure_lane(columns, sent, vdd)
    figures["cpu_s"] = spice.cpu_seconds(started)
    lane.print_figures(figures)


if __name__ == "__main__":
    main(sys.argv[1:])
