#!/usr/bin/env python3
"""Selector launch window and its data delay at the lane points."""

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
SETTLE = {"launch": 8e-9, "cmos2cml": 3e-9}
HERE = pathlib.Path(__file__).resolve().parent
POINTS = {
    "tt27": ("tt", 27), "tt-40": ("tt", -40), "tt125": ("tt", 125),
    "ss-40": ("ss", -40), "ss125": ("ss", 125), "ff-40": ("ff", -40), "ff125": ("ff", 125),
}


def simulate(deck, name, out, converter=None):
    process, temp = POINTS[name]
    rundir = out / name
    rundir.mkdir(parents=True, exist_ok=True)
    text, corner = spice.header(process, temp)
    (rundir / "header.spice").write_text(text)
    (rundir / "stdcells.spice").write_text(f".include {spice.STDCELLS}\n")
    body = (HERE / f"{deck}.sp").read_text().replace("$ROOT", str(ROOT))
    if converter:
        body = body.replace(str(ROOT / "analog" / "cmos2cml.sp"), str(pathlib.Path(converter).resolve()))
    spice.run(body, rundir, name=deck)
    return rundir / f"{deck}.txt", corner["vdd"]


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


def spread(values):
    return 1e12 * values.min(), 1e12 * values.max()


def converter_figures(path, vdd):
    columns = spice.read_columns(path)
    keep = columns["time"] >= SETTLE["cmos2cml"]
    t = columns["time"][keep]
    wave = {name: values[keep] for name, values in columns.items()}
    clock = wave["v(ckp)"] - wave["v(ckn)"]
    clock_in = wave["v(lastp)"] - wave["v(lastn)"]
    ck1 = measure.crossings(t, wave["v(ck1)"], vdd / 2, +1)
    flop = measure.crossings(t, wave["v(q)"] - wave["v(qn)"], 0.0)
    delayed = measure.crossings(t, wave["v(xdut.gin)"] - wave["v(xdut.ginb)"], 0.0)
    data = wave["v(outp)"] - wave["v(outn)"]
    pins = measure.crossings(t, data, 0.0)
    clock_rise = measure.crossings(t, clock, 0.0, +1)
    result = {
        "clk_last_ps": spread(delays(clock_rise, measure.crossings(t, clock_in, 0.0, +1))),
        "ck1_lag_ps": spread(-delays(clock_rise, ck1) + 1e-9),
        "flop_ps": spread(delays(flop, ck1)),
        "delay_ps": spread(delays(delayed, flop)),
        "pair_ps": spread(delays(pins, delayed)),
        "converter_ps": spread(delays(pins, flop)),
        "d_ps": spread(delays(pins, clock_rise)),
    }
    _, edges = measure.edge_times(t, data)
    result["edge_ps"] = 1e12 * np.nanmax(edges[1:-1])
    _, edges = measure.edge_times(t, wave["v(xdut.gin)"] - vdd / 2)
    result["gin_edge_ps"] = 1e12 * np.nanmax(edges[1:-1])
    result["margin_ps"] = 1e12 * measure.launch_margin(t, clock, data, UI, False)
    high = np.percentile(wave["v(outp)"], 98)
    low = np.percentile(wave["v(outp)"], 2)
    result["out_high_v"] = high
    result["out_low_v"] = low
    result["tail_min_v"] = wave["v(xdut.tail)"].min()
    result["current_ma"] = -1e3 * wave["i(vsupdut)"].mean()
    result["vbp_data_v"] = wave["v(vbp_data)"].mean()
    return result


INPUTS = [
    ("pre_a", True), ("pre_b", False), ("main_a", True),
    ("main_b", False), ("post_a", True), ("post_b", False),
]


def launch_figures(path, vdd):
    columns = spice.read_columns(path)
    keep = columns["time"] >= SETTLE["launch"]
    t = columns["time"][keep]
    wave = {name: values[keep] for name, values in columns.items()}
    clock = wave["v(ckp)"] - wave["v(ckn)"]
    clock_rise = measure.crossings(t, clock, 0.0, +1)
    clock_fall = measure.crossings(t, clock, 0.0, -1)
    ck1 = measure.crossings(t, wave["v(ck1)"], vdd / 2, +1)
    ck1b = measure.crossings(t, wave["v(ck1b)"], vdd / 2, +1)

    # ck1 lag behind the selector clock, negative where it leads
    result = {
        "ck1_lag_ps": 1e12 * (1e-9 - delays(clock_rise, ck1)).mean(),
        "ck1b_lag_ps": 1e12 * (1e-9 - delays(clock_fall, ck1b)).mean(),
    }
    margins = {}
    for name, on_fall in INPUTS:
        launch_clock = ck1b if on_fall else ck1
        launch_edge = clock_fall if on_fall else clock_rise
        flop = measure.crossings(t, wave[f"v({name})"], vdd / 2)
        data = wave[f"v({name}p)"] - wave[f"v({name}n)"]
        pins = measure.crossings(t, data, 0.0)
        _, edges = measure.edge_times(t, data)
        margins[name] = measure.launch_margin(t, clock, data, UI, on_fall)
        result[f"{name}_flop_ps"] = spread(delays(flop, launch_clock))
        result[f"{name}_cmos2cml_ps"] = spread(delays(pins, flop))
        result[f"{name}_d_ps"] = spread(delays(pins, launch_edge))
        result[f"{name}_edge_ps"] = 1e12 * np.nanmax(edges[1:-1])
        result[f"{name}_margin_ps"] = 1e12 * margins[name]
    worst_name, worst_margin = measure.worst(margins)
    result["worst_margin_ps"] = 1e12 * worst_margin
    result["supply_ma"] = -1e3 * wave["i(vsup)"].mean()
    result["vbp_data_v"] = wave["v(vbp_data)"].mean()
    return result


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default="launch", choices=("launch", "cmos2cml"))
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--points", default=",".join(POINTS))
    parser.add_argument("--converter", help="development: another cmos2cml netlist")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out).resolve()
    names = args.points.split(",")

    # two ngspice runs at a time
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(names, pool.map(lambda name: simulate(args.deck, name, out, args.converter), names)))

    for name in names:
        result = converter_figures(*runs[name]) if args.deck == "cmos2cml" else launch_figures(*runs[name])
        print(f"point = {name}")
        for key, value in result.items():
            if isinstance(value, tuple):
                print(f"{key} = {value[0]:.1f} .. {value[1]:.1f}")
            else:
                print(f"{key} = {value:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
