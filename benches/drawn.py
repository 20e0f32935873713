#!/usr/bin/env python3
"""Benches of the drawn blocks: the selector's clock-to-output delay and clk_last's edge.

Both run the clock path from a 1 GHz bench clock through clk_dcc, clk_buf, clk_sharp and
clk_last, the 45 fF route and three selectors, each loaded by its predriver. The bench clock
starts from its mean level, and the edge is read over the last four periods of a 34 ns run. The
drawn block comes from signoff's netlist (extracted), the others from their schematics in analog/.
"""

import argparse
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from benches.blocks import ALIGNER_CLOCK_PINS, clock_from_mean, clock_tails, predriver_params, register_sources  # noqa: E402
from model import measure  # noqa: E402

DRAWN = {"delay": "sel_mcml", "edge": "clk_last"}
CELLS = ["bias", "replica_bias", "clk_dcc", "clk_buf", "clk_sharp", "clk_last", "sel_mcml",
         "gate_ref", "predriver", "dcc_sense"]

PERIOD = 1e-9
CLOCK_EDGE = 100e-12        # bench clock, as in the lane
STOP = 34e-9
READ_FROM = 30e-9           # the last four periods
MAX_STEP = 2e-12
DATA_SOURCE_OHM = 680       # cmos2cml output, 0.4 V at 0.6 mA
DATA_SWING = 0.4

# the switch-gate load that each predriver drives in the driver
GATE_LOAD = {"pre": "100f", "main": "400f", "post": "200f"}
TAILS = clock_tails("xclk")


def tail_vectors():
    vectors = []
    for path, node_p, node_n in TAILS.values():
        vectors += [f"@n.{path}.nsg13_lv_nmos[vsat]", f"v({node_p})", f"v({node_n})"]
    return vectors


class BenchError(RuntimeError):
    pass


def cells(netlist, drawn):
    """signoff's netlist of the drawn block and the schematics of the blocks around it."""
    parts = [pathlib.Path(netlist).read_text()]
    for name in CELLS:
        if name != drawn:
            parts.append((spice.ANALOG / f"{name}.sp").read_text())
    return "\n".join(parts)


def deck(header, cell_file, vdd):
    lines = [
        "drawn block bench: clock path, route and three selectors",
        f".include {header}",
        f".include {cell_file}",
        f".include {spice.ANALOG / 'clock_path.sp'}",
        "",
        "* supplies and bias",
        f"vdd vdd 0 {vdd}",
        f"vddb vddb 0 {vdd}",
        "iiref vddb iref 100u",
        "rrefsrc vddb iref 1meg",
        "xbias iref vbn vdd 0 bias",
        "xrep_clock vbn vbp_clock vdd 0 replica_bias",
        "xrep_data vbn vbp_data vdd 0 replica_bias",
        "xgate_ref vbn vgp vgh vdd 0 gate_ref",
        "",
        "* 1 GHz CML bench clock from its mean level, 50 ohm a side",
        *clock_from_mean(vdd, 0.5, 0.25e-9, PERIOD, CLOCK_EDGE),
        "rck_p ck_src_p ckinp 50",
        "rck_n ck_src_n ckinn 50",
        *register_sources({"dcc": 0}, vdd),
        "xclk ckinp ckinn dcc7 dcc6 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 ckp ckn ck1 ck1b vbp_clock vbn vdd 0 clock_path",
        *ALIGNER_CLOCK_PINS,
        "",
        "* route to the selectors and the duty sense, as in tx_lane",
        "xcw_ckp ckp 0 cparasitic c=45f",
        "xcw_ckn ckn 0 cparasitic c=45f",
        "xdcc_sense ckp ckn dsp dsn 0 dcc_sense",
        "xcw_dsp dsp 0 cparasitic c=10f",
        "xcw_dsn dsn 0 cparasitic c=10f",
        "",
        "* data held with a high and b low, from cmos2cml's output resistance",
        f"vdhigh dhigh_src 0 {vdd}",
        f"vdlow dlow_src 0 {vdd - DATA_SWING}",
    ]
    predrivers = predriver_params()
    for tap, gate in GATE_LOAD.items():
        for port, source in (("ap", "dhigh"), ("an", "dlow"), ("bp", "dlow"), ("bn", "dhigh")):
            lines += [f"r{tap}_{port} {source}_src {tap}_{port} {DATA_SOURCE_OHM}",
                      f"xcw_{tap}_{port} {tap}_{port} 0 cparasitic c=15f"]
        lines += [
            f"xsel_{tap} ckp ckn {tap}_ap {tap}_an {tap}_bp {tap}_bn s{tap}_p s{tap}_n vbp_data vbn vdd 0 sel_mcml",
            f"xcw_s{tap}_p s{tap}_p 0 cparasitic c=6f",
            f"xcw_s{tap}_n s{tap}_n 0 cparasitic c=6f",
            f"xpd_{tap} s{tap}_p s{tap}_n g{tap}_p g{tap}_n vgp vgh vbn vdd 0 predriver {predrivers[tap]}",
            f"xcw_g{tap}_p g{tap}_p 0 cparasitic c={gate}",
            f"xcw_g{tap}_n g{tap}_n 0 cparasitic c={gate}",
        ]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(ckp) v(ckn) v(smain_p) v(smain_n) {' '.join(tail_vectors())}",
        f"tran 1p {STOP:g} 0 {MAX_STEP:g}",
        f"wrdata waves.txt v(ckp) v(ckn) v(smain_p) v(smain_n) {' '.join(tail_vectors())}",
        "rusage cputime",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def clock_to_output(t, clock, output):
    """Delay from each clock crossing to the next output crossing, falls and rises apart."""
    delays = {}
    for name, direction in (("fall", -1), ("rise", +1)):
        clock_edges = measure.crossings(t, clock, 0.0, direction)
        output_edges = measure.crossings(t, output, 0.0, direction)
        found = []
        for edge in clock_edges:
            later = output_edges[(output_edges > edge) & (output_edges < edge + PERIOD / 2)]
            if later.size:
                found.append(later[0] - edge)
        if not found or len(found) < clock_edges.size - 1:
            raise BenchError(f"the selector output misses clock {name}s")
        delays[name] = np.array(found)
    return delays


def figures(bench, waves):
    t = waves["time"]
    if t[-1] < 0.99 * STOP:
        raise BenchError("the run stopped early")
    keep = t >= READ_FROM
    t = t[keep]
    clock = waves["v(ckp)"][keep] - waves["v(ckn)"][keep]
    if bench == "edge":
        results = {"edge_ps": 1e12 * measure.slowest_edge(t, clock),
                   "clock_swing_mv": 1e3 * (clock.max() - clock.min()) / 2}
        for name, (path, node_p, node_n) in TAILS.items():
            margin = waves.get(f"@n.{path}.nsg13_lv_nmos[vsat]")
            if margin is None:
                raise BenchError(f"the run wrote no Vds - Vdsat for {name} ({path})")
            settled, crossing = measure.tail_margins(
                t, margin[keep], waves[f"v({node_p})"][keep] - waves[f"v({node_n})"][keep])
            results[f"{name}_settled_vds_margin_v"] = settled
            results[f"{name}_crossing_vds_margin_v"] = crossing
        return results
    output = waves["v(smain_p)"][keep] - waves["v(smain_n)"][keep]
    delays = clock_to_output(t, clock, output)
    return {
        "clock_to_output_ps": 1e12 * max(delays["fall"].max(), delays["rise"].max()),
        "clock_to_output_fall_ps": 1e12 * delays["fall"].mean(),
        "clock_to_output_rise_ps": 1e12 * delays["rise"].mean(),
        "clock_edge_ps": 1e12 * measure.slowest_edge(t, clock),
    }


def run(bench, header, netlist, vdd, rundir):
    rundir = pathlib.Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    cell_file = rundir / "drawn_cells.spice"
    cell_file.write_text(cells(netlist, DRAWN[bench]))
    (rundir / "waves.txt").unlink(missing_ok=True)
    spice.run(deck(pathlib.Path(header).resolve(), cell_file.resolve(), vdd), rundir, name=bench)
    if not (rundir / "waves.txt").exists():
        raise BenchError(f"the run in {rundir} wrote no waves.txt")
    return figures(bench, spice.read_columns(rundir / "waves.txt"))


def main(argv):
    parser = argparse.ArgumentParser(description="bench of a drawn block")
    parser.add_argument("bench", choices=sorted(DRAWN))
    parser.add_argument("--corner", choices=sorted(spice.CORNERS), help="development run outside signoff")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--passives", choices=("typ", "wcs", "bcs"), help="development: crossed corners")
    parser.add_argument("--out", help="development: run folder")
    args = parser.parse_args(argv)
    started = time.process_time()

    if args.corner:
        rundir = pathlib.Path(args.out or f"build/drawn/{args.bench}_{args.corner}").resolve()
        rundir.mkdir(parents=True, exist_ok=True)
        text, corner = spice.header(args.corner, args.temp, args.vdd, args.passives)
        header = rundir / "header.spice"
        header.write_text(text)
        netlist = rundir / "drawn.spice"
        netlist.write_text(spice.leaf_netlist([DRAWN[args.bench]]))
        vdd = corner["vdd"]
    else:
        rundir, header, netlist, vdd = spice.signoff_inputs()

    results = run(args.bench, header, netlist, vdd, rundir)
    results["cpu_s"] = spice.cpu_seconds(started)
    for name, value in results.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
