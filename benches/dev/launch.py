#!/usr/bin/env python3
"""Selector launch window: the clock-to-selector chain at each corner."""

import argparse
import concurrent.futures
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from model import measure  # noqa: E402

UI = 500e-12
SETTLE = 8e-9
DECK = pathlib.Path(__file__).with_suffix(".sp")
CORNERS = {
    "tt": ("tt", None), "ss125": ("ss", 125), "ssm40": ("ss", -40),
    "ffm40": ("ff", -40), "ff125": ("ff", 125),
}
INPUTS = [
    ("pre_a", True), ("pre_b", False), ("main_a", True),
    ("main_b", False), ("post_a", True), ("post_b", False),
]


def simulate(name, out):
    process, temp = CORNERS[name]
    rundir = out / name
    rundir.mkdir(parents=True, exist_ok=True)
    text, corner = spice.header(process, temp)
    (rundir / "header.spice").write_text(text)
    (rundir / "stdcells.spice").write_text(f".include {spice.STDCELLS}\n")
    spice.run(DECK.read_text().replace("$ROOT", str(ROOT)), rundir, name="launch")
    return rundir / "launch.txt", corner["vdd"]


def delays(later, earlier):
    """Time from the last earlier edge to each later edge."""
    result = []
    for time in later:
        before = earlier[earlier <= time]
        if before.size:
            result.append(time - before[-1])
    if not result:
        raise measure.MeasurementError("no edge pairs to measure")
    return np.array(result)


def figures(path, vdd):
    columns = spice.read_columns(path)
    keep = columns["time"] >= SETTLE
    t = columns["time"][keep]
    wave = {name: values[keep] for name, values in columns.items()}
    clock = wave["v(ckp)"] - wave["v(ckn)"]
    clock_rise = measure.crossings(t, clock, 0.0, +1)
    clock_fall = measure.crossings(t, clock, 0.0, -1)
    ck1 = measure.crossings(t, wave["v(ck1)"], vdd / 2, +1)
    ck1b = measure.crossings(t, wave["v(ck1b)"], vdd / 2, +1)

    result = {
        "ck1_delay_ps": 1e12 * delays(ck1, clock_rise).mean(),
        "ck1b_delay_ps": 1e12 * delays(ck1b, clock_fall).mean(),
    }
    margins = {}
    for name, on_fall in INPUTS:
        launch_clock = ck1b if on_fall else ck1
        launch_edge = clock_fall if on_fall else clock_rise
        flop = measure.crossings(t, wave[f"v({name})"], vdd / 2)
        data = wave[f"v({name}p)"] - wave[f"v({name}n)"]
        pins = measure.crossings(t, data, 0.0)
        flop_delay = delays(flop, launch_clock)
        converter_delay = delays(pins, flop)
        launch_delay = delays(pins, launch_edge)
        _, edges = measure.edge_times(t, data)
        margins[name] = measure.launch_margin(t, clock, data, UI, on_fall)
        result[f"{name}_flop_ps"] = (1e12 * flop_delay.min(), 1e12 * flop_delay.max())
        result[f"{name}_cmos2cml_ps"] = (1e12 * converter_delay.min(), 1e12 * converter_delay.max())
        result[f"{name}_d_ps"] = (1e12 * launch_delay.min(), 1e12 * launch_delay.max())
        result[f"{name}_edge_ps"] = 1e12 * np.nanmax(edges)
        result[f"{name}_margin_ps"] = 1e12 * margins[name]
    worst_name, worst_margin = measure.worst(margins)
    result["worst_margin_ps"] = 1e12 * worst_margin
    result["supply_ma"] = -1e3 * wave["i(vsup)"].mean()
    result["vbn_v"] = wave["v(vbn)"].mean()
    result["vbp_data_v"] = wave["v(vbp_data)"].mean()
    result["vbp_clock_v"] = wave["v(vbp_clock)"].mean()
    return result, worst_name


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out).resolve()
    names = args.corners.split(",")

    # two ngspice runs at a time
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(names, pool.map(lambda name: simulate(name, out), names)))

    for name in names:
        result, worst_name = figures(*runs[name])
        print(f"corner = {name}")
        for key, value in result.items():
            if isinstance(value, tuple):
                print(f"{key}_min = {value[0]:.1f}")
                print(f"{key}_max = {value[1]:.1f}")
            else:
                print(f"{key} = {value:.3f}")
        print(f"worst_input = {worst_name}")


if __name__ == "__main__":
    main(sys.argv[1:])
