"""Return loss and pad capacitance of the output stage (driver, terminations, pads) with a chosen
termination netlist, through the blocks bench's own fixture, at the termination's 50 ohm code."""

import argparse
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks, spice  # noqa: E402
from benches.dev.term_points import POINTS  # noqa: E402
from model import loops  # noqa: E402

TRAINED = {"pre": 1, "post": 19, "main": 43}


def main(argv):
    ap = argparse.ArgumentParser(description="output stage return loss with a chosen termination")
    ap.add_argument("--term", default=str(ROOT / "analog" / "term.sp"))
    ap.add_argument("--out", required=True)
    ap.add_argument("--points", nargs="*")
    args = ap.parse_args(argv)
    out = pathlib.Path(args.out).resolve()
    started = time.process_time()
    blocks_text = [spice.leaf_netlist([name for name in spice.LEAVES if name != "term"]),
                   pathlib.Path(args.term).read_text()]
    for label, corner, temp, vdd, passives in POINTS:
        if args.points and label not in args.points:
            continue
        rundir = out / label
        rundir.mkdir(parents=True, exist_ok=True)
        text, _ = spice.header(corner, temp, vdd, passives)
        header = rundir / "header.spice"
        header.write_text(text)
        netlist = rundir / "cells.spice"
        netlist.write_text("\n".join(blocks_text))
        legs = blocks.term_sweep(header, netlist, vdd, rundir / "term")
        code = min(max(int(round(loops.Termination(legs).match_code())), 0), 63)
        figures, _ = blocks.return_loss_all(header, netlist, code, TRAINED, vdd, rundir)
        print(f"{label:16s} code {code:2d} " + " ".join(
            f"{name} {value:.2f}" for name, value in figures.items()), flush=True)
    print(f"cpu_s = {spice.cpu_seconds(started):.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
