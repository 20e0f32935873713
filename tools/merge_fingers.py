#!/usr/bin/env python3
"""Merges the parallel fingers of an extracted netlist into one instance with m.

Magic writes every finger and every tail unit as a device of its own, and ngspice evaluates each
at every time step, which made the lane cost about a quarter more CPU on the drawn blocks. Fingers
with the same model, nets (drain and source in either order), width and length become one device
with m = their count and their mean junction values, which ngspice simulates as that many equal
devices in parallel. A device with all four terminals on one net carries no current and is
dropped. Every other line, the capacitors included, is kept as it is.
"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(RuntimeError):
    pass


def number(text):
    try:
        return spice.number(text)
    except ValueError as error:
        raise NetlistError(str(error)) from error


def device(line):
    """(name, nets, model, parameters) of a MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "xX" or words[5] not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unparsed parameter {word!r} in: {line}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    if "m" in parameters or "ng" in parameters and parameters["ng"] != "1":
        raise NetlistError(f"a device that is already multiplied: {line}")
    missing = [key for key in ("w", "l", *JUNCTION) if key not in parameters]
    if missing:
        raise NetlistError(f"no {', '.join(missing)} in: {line}")
    return words[0], words[1:5], words[5], parameters


def merge(text):
    """The netlist with parallel fingers merged; returns (text, devices before, devices after)."""
    out, groups, order, before, after = [], {}, [], 0, 0
    for line in text.splitlines():
        parsed = device(line)
        if parsed is None:
            if line.split()[:1] and line.split()[0].lower() == ".ends":
                out += [merged_line(groups[key]) for key in order]
                after += len(order)
                groups, order = {}, []
            out.append(line)
            continue
        before += 1
        name, (drain, gate, source, bulk), model, parameters = parsed
        if drain == gate == source == bulk:
            continue
        if drain > source:
            drain, source = source, drain
            parameters = {SWAPPED.get(key, key): value for key, value in parameters.items()}
        fixed = tuple(sorted((k, v) for k, v in parameters.items() if k not in JUNCTION))
        key = (model, drain, gate, source, bulk, fixed)
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                           "fixed": fixed, "junction": {k: 0.0 for k in JUNCTION}, "count": 0}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        for k in JUNCTION:
            group["junction"][k] += number(parameters[k])
    if order:
        raise NetlistError("a device after the last .ends")
    return "\n".join(out) + "\n", before, after


def merged_line(group):
    count = group["count"]
    words = [group["name"], *group["nets"], group["model"]]
    words += [f"{k}={v}" for k, v in group["fixed"]]
    words += [f"{k}={group['junction'][k] / count:.6g}" for k in JUNCTION]
    words.append(f"m={count}")
    return " ".join(words)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args(argv)
    text, before, after = merge(pathlib.Path(args.extracted).read_text())
    header = (f"* written by tools/merge_fingers.py from {args.extracted}: "
              f"{before} MOS devices merged into {after}\n")
    pathlib.Path(args.merged).write_text(header + text)
    print(f"{args.merged}: {before} MOS devices merged into {after}")


if __name__ == "__main__":
    main(sys.argv[1:])
