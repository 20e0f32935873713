"""Runs a development deck over mismatch samples with fixed seeds, one run after the other.

The deck sees `mismatch_only` set and prints its mismatch figures as "name = number";
this prints the mean and sigma of each.
"""

import argparse
import pathlib
import re
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import spice  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def figures(log):
    found = {name: float(value) for name, value in FIGURE.findall(log)}
    if not found:
        raise RuntimeError("the deck printed no figures")
    return found


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    ap.add_argument("--temp", type=float)
    ap.add_argument("--vdd", type=float)
    ap.add_argument("--samples", type=int, default=20)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--out", required=True)
    args = ap.parse_args(argv)

    deck = pathlib.Path(args.deck).resolve()
    body = deck.read_text().replace("$ROOT", str(spice.ROOT))
    if ".control\n" not in body:
        raise ValueError(f"{deck} has no control section")
    body = body.replace(".control\n", ".control\nset mismatch_only\n", 1)
    samples = []
    for index in range(args.samples):
        seed = args.seed + index
        rundir = pathlib.Path(args.out) / f"seed{seed}"
        rundir.mkdir(parents=True, exist_ok=True)
        header, _ = spice.mismatch_header(args.corner, seed, args.temp, args.vdd)
        (rundir / "header.spice").write_text(header)
        (rundir / "cells.spice").write_text(spice.leaf_netlist())
        (rundir / "stdcells.spice").write_text(f".include {spice.STDCELLS}\n")
        text = spice.run(body, rundir, name=deck.stem)
        found = figures(text)
        samples.append(found)
        print(f"seed {seed}: " + " ".join(f"{k}={v:.4g}" for k, v in found.items()), flush=True)

    names = set(samples[0])
    if any(set(s) != names for s in samples):
        raise RuntimeError("samples printed different figures")
    for name in sorted(names):
        values = [s[name] for s in samples]
        print(f"{name}_mean = {statistics.fmean(values):.4g}")
        print(f"{name}_sigma = {statistics.stdev(values):.4g}")
    print(f"samples = {len(samples)}")


if __name__ == "__main__":
    main(sys.argv[1:])
