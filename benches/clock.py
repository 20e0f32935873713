#!/usr/bin/env python3
"""Clock bench: the DCC loop closed on the transistor clock path with the logic in d_cosim."""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks, spice  # noqa: E402
from model import measure  # noqa: E402

PERIOD = 1e-9
CLK125_EDGE = 2e-9          # first clk125 rising edge; clk250 rises with it
RESET_END = 12e-9           # two clk125 edges in reset
SLOT = 16e-9                # two clk125 cycles a decision, the register's reset value
ACQUISITION = 13            # eight successive-approximation decisions for A, then B's 5-bit search around A
TRACKING = 4                # single-step updates after acquisition, two for each tracker
FIRST_SLOT = 26e-9          # IDLE at 18 ns, the first DCC slot at the next edge
UPDATE_DELAY = 8e-9         # a tracker takes its decision one clk125 cycle after the decision is read
STOP = FIRST_SLOT + (ACQUISITION + TRACKING) * SLOT + UPDATE_DELAY + 6e-9
MAX_STEP = 20e-12          # a 5 ps run at ff, -40 C took the same decisions and read the duty within 0.011%
RELTOL = 2e-3               # against 1e-3 on one frozen netlist at ff, -40 C, 55%, seed 1: the same decisions, slot duties within 0.011%, a fifth fewer iterations (clock bench note)
FULL_SCALE = 128            # tracker code as a share of full scale
LOGIC_DELAY = 100e-12       # clock to output of the logic
EDGE = 50e-12               # logic output edges
LOGIC_OHM = 1000            # logic output impedance
CELLS = ["bias", "replica_bias", "clk_dcc", "clk_buf", "clk_sharp", "clk_last", "sel_mcml",
         "dcc_sense", "det_mux", "strongarm"]
RTL = ["kld_seq.sv", "kld_det.sv", "kld_cal_loop.sv"]
WRAPPER = ROOT / "benches" / "clock" / "dcc_loop.sv"
LOGIC_OUTPUTS = ["dcc7", "dcc6", "dcc5", "dcc4", "dcc3", "dcc2", "dcc1", "dcc0",
                 "det_sel", "det_swap", "cmp_clk"]


class BenchError(RuntimeError):
    pass


def compile_logic(rundir):
    """Icarus image of the DCC loop, built in the run folder."""
    image = rundir / "dcc_loop.vvp"
    sources = [str(WRAPPER)] + [str(ROOT / "rtl" / name) for name in RTL]
    done = subprocess.run(["iverilog", "-g2012", "-s", "dcc_loop", "-o", str(image), *sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()}")
    return image


def clock_sources(vdd, duty):
    low, high_time = vdd - 0.4, duty * PERIOD - 100e-12
    return [
        f"* 1 GHz CML clock at {100 * duty:g}% duty, 50 ohm a side",
        f"vck_p ck_src_p 0 pulse({low} {vdd} 0.25n 100p 100p {high_time:.4e} 1n)",
        f"vck_n ck_src_n 0 pulse({vdd} {low} 0.25n 100p 100p {high_time:.4e} 1n)",
        "rck_p ck_src_p ckinp 50",
        "rck_n ck_src_n ckinn 50",
    ]


def logic_part(image, vdd):
    half = vdd / 2
    outputs = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
    pins = " ".join(f"{name}_src" for name in LOGIC_OUTPUTS)
    lines = [
        "* logic clocks and reset",
        f"vclk125 clk125 0 pulse(0 {vdd} {CLK125_EDGE - 25e-12:.4e} 50p 50p 3.95n 8n)",
        f"vclk250 clk250 0 pulse(0 {vdd} {CLK125_EDGE - 25e-12:.4e} 50p 50p 1.95n 4n)",
        f"vrst rst 0 pwl(0 {vdd} {RESET_END:.4e} {vdd} {RESET_END + 50e-12:.4e} 0)",
        "* the logic, with its inputs through bridges at mid-supply",
        "alogic_in [clk125 clk250 rst q] [d_clk125 d_clk250 d_rst d_decision] logic_in",
        f".model logic_in adc_bridge(in_low={half} in_high={half} rise_delay=10p fall_delay=10p)",
        f"alogic [d_clk125 d_clk250 d_rst d_decision] [{outputs}] dcc_logic",
        f'.model dcc_logic d_cosim simulation="ivlng" sim_args=["{image}"] delay={LOGIC_DELAY:g}',
        f"alogic_out [{outputs}] [{pins}] logic_out",
        f".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={half} input_load=1e-15"
        f" t_rise={EDGE:g} t_fall={EDGE:g})",
        "* logic outputs, about 1 kohm each",
    ]
    lines += [f"r{name} {name}_src {name} {LOGIC_OHM}" for name in LOGIC_OUTPUTS]
    return lines


def clock_deck(header, netlist, image, vdd, duty, max_step=MAX_STEP):
    lines = [
        "* kirlinedriver clock bench",
        f".include {header}",
        f".include {netlist}",
        f".include {spice.STDCELLS}",
        f".include {spice.ANALOG / 'clock_path.sp'}",
        f"vdd vdd 0 {vdd}",
        f"vddb vddb 0 {vdd}",
        "* 100 uA reference through 1 Mohm and 1 pF",
        "iiref vddb iref 100u",
        "rrefsrc vddb iref 1meg",
        "crefsrc iref 0 1p",
        "xbias iref vbn vdd 0 bias",
        "xrep_clock vbn vbp_clock vdd 0 replica_bias",
        "xrep_data vbn vbp_data vdd 0 replica_bias",
        *clock_sources(vdd, duty),
        "xclk ckinp ckinn dcc7 dcc6 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 ckp ckn ck1 ck1b vbp_clock vbn vdd 0 clock_path",
        *blocks.clock_path_loads(vdd),
    ]
    lines += [
        "* detector: dcc_sense on the selector clock, the mux and the comparator",
        "xsense ckp ckn sp sn 0 dcc_sense",
        f"vtsp tsp 0 {vdd - 0.2}",
        f"vtsn tsn 0 {vdd - 0.2}",
        "xmux det_sel det_swap sp sn tsp tsn inp inn vdd 0 det_mux",
        "xcmp inp inn cmp_clk q qb vdd 0 strongarm",
        "* wire loads as in the lane (the comparator carries its own), and the logic's input gate",
        "xcw_sp sp 0 cparasitic c=10f",
        "xcw_sn sn 0 cparasitic c=10f",
        "xcw_tsp tsp 0 cparasitic c=10f",
        "xcw_tsn tsn 0 cparasitic c=10f",
        "xlq q_load q vddb 0 sg13g2_inv_1",
        *logic_part(image, vdd),
        f".option reltol={RELTOL:g}",
        ".control",
        "save v(ckp) v(ckn) v(sp) v(sn) v(inp) v(inn) v(q) v(cmp_clk)",
        f"tran 2p {STOP:.4e} 0 {max_step:.3g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "let clock = v(ckp) - v(ckn)",
        "wrdata clock.txt clock v(sp) v(sn) v(inp) v(inn) v(q) v(cmp_clk)",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# the logic's record

LINE = {
    "slot": (float, int, int),
    "decision": (float, int, int),
    "state": (float, int, int, int, int, int),
}


def read_loop(text):
    """Slot starts (time, tracker), decisions (time, tracker, answer) and the trackers between edges."""
    found = {name: [] for name in LINE}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        kinds = LINE.get(words[0])
        if kinds is None or len(words) != len(kinds) + 1:
            raise BenchError(f"line {number} of the logic's record is garbled: {line!r}")
        try:
            values = tuple(kind(word) for kind, word in zip(kinds, words[1:]))
        except ValueError:
            raise BenchError(f"line {number} of the logic's record is garbled: {line!r}") from None
        found[words[0]].append(values)
    if not found["decision"] or not found["state"]:
        raise BenchError("the logic recorded no decision")
    slots = [(1e-9 * t, swap) for t, selected, swap in found["slot"] if selected == 1]
    decisions = [(1e-9 * t, swap, answer) for t, swap, answer in found["decision"]]
    states = [(1e-9 * t, *rest) for t, *rest in found["state"]]
    return slots, decisions, states


def decided_slots(slots, decisions):
    """(start, end, tracker) of every slot whose decision was taken, in order."""
    done = []
    for start, swap in slots:
        ends = [t for t, tracker, _ in decisions if tracker == swap and start < t <= start + SLOT * 1.01]
        if ends:
            done.append((start, ends[0], swap))
    return done


def duty_figures(t, clock, slots, count=TRACKING):
    """Duty error over the last count slots, which alternate between the trackers.

    Each slot's duty is the mean over its whole periods. The two trackers' slots are weighted
    equally, because the clock path applies their codes in turn for equal times.
    """
    if count < 2 or count % 2:
        raise BenchError("the duty is averaged over whole pairs of slots")
    if len(slots) < count:
        raise BenchError(f"{len(slots)} decided slots, {count} needed")
    last = slots[-count:]
    trackers = [swap for _, _, swap in last]
    if trackers.count(0) != trackers.count(1):
        raise BenchError(f"the last slots do not alternate between the trackers: {trackers}")
    duties = {0: [], 1: []}
    for start, end, swap in last:
        keep = (t >= start) & (t <= end)
        duties[swap].append(measure.duty_cycle(t[keep], clock[keep]))
    duty_a, duty_b = np.mean(duties[0]), np.mean(duties[1])
    mean = (duty_a + duty_b) / 2
    worst = max(abs(duty_a - 0.5), abs(duty_b - 0.5))
    return {
        "duty_pct": 100 * mean,
        "duty_error_pct": 100 * abs(mean - 0.5),
        "duty_a_pct": 100 * duty_a,
        "duty_b_pct": 100 * duty_b,
        "duty_error_worst_tracker_pct": 100 * worst,
    }


def loop_figures(slots, decisions, states):
    acquired = [t for t, _, _, done, _, _ in states if done]
    tracking = [d for d in decisions if acquired and d[0] > acquired[0]]
    t_last, code_a, code_b, done, converged, exhausted = states[-1]
    if t_last < decisions[-1][0] + UPDATE_DELAY:
        raise BenchError("the logic's record ends before its last decision took effect")
    return {
        "decisions": len(decisions),
        "tracking_updates": len(tracking),
        "acquired": done,
        "converged": converged,
        "exhausted": exhausted,
        "tracker_a_code": code_a - 128,
        "tracker_b_code": code_b - 128,
        "tracker_a_share_pct": 100 * (code_a - 128) / FULL_SCALE,
        "tracker_b_share_pct": 100 * (code_b - 128) / FULL_SCALE,
    }


def run_bench(header, netlist, vdd, duty, rundir, max_step=MAX_STEP):
    text = pathlib.Path(netlist).read_text()
    missing = [name for name in CELLS
               if not re.search(rf"(?im)^\.subckt\s+{name}\s", text)]
    if missing:
        raise BenchError(f"the cell netlist lacks {', '.join(missing)}")
    image = compile_logic(rundir)
    spice.run(clock_deck(header, netlist, image, vdd, duty, max_step), rundir, name="clock")
    columns = spice.read_columns(rundir / "clock.txt")
    t = columns["time"]
    if t[-1] < 0.99 * STOP:
        raise BenchError(f"the run in {rundir} stopped at {t[-1]:.3e} s")
    slots, decisions, states = read_loop((rundir / "loop.txt").read_text())
    figures = loop_figures(slots, decisions, states)
    if figures["decisions"] < ACQUISITION + TRACKING:
        raise BenchError(f"the logic took {figures['decisions']} decisions, "
                         f"{ACQUISITION + TRACKING} expected")
    figures.update(duty_figures(t, columns["clock"], decided_slots(slots, decisions)))
    figures["converged"] = int(figures["converged"] and figures["acquired"] and not figures["exhausted"])
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spice.CORNERS), help="development run outside signoff")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--duty", type=float, help="development: bench clock duty (0.45 or 0.55)")
    parser.add_argument("--seed", type=int, help="development: one mismatch sample with this seed")
    parser.add_argument("--out", help="development: run folder")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="largest transient step (s)")
    args = parser.parse_args(argv)
    started = time.process_time()

    if args.corner:
        rundir = pathlib.Path(args.out or f"build/clock/{args.corner}").resolve()
        rundir.mkdir(parents=True, exist_ok=True)
        if args.seed is None:
            text, corner = spice.header(args.corner, args.temp, args.vdd)
        else:
            text, corner = spice.mismatch_header(args.corner, args.seed, args.temp, args.vdd)
        header = rundir / "header.spice"
        header.write_text(text)
        netlist = rundir / "cells.spice"
        netlist.write_text(spice.leaf_netlist(spice.LEAVES + [n for n in CELLS if n not in spice.LEAVES]))
        vdd = corner["vdd"]
        duty = args.duty if args.duty is not None else 0.45
    else:
        if args.duty is not None or args.seed is not None:
            raise SystemExit("--duty and --seed are for development runs; signoff sets the duty and seed")
        rundir, header, netlist, vdd = spice.signoff_inputs()
        duty = float(os.environ["SIGNOFF_DUTY"])
        if os.environ.get("SIGNOFF_SEED") and "_mismatch" not in header.read_text():
            raise SystemExit("signoff asked for a mismatch sample, and the header has no mismatch models")
    if not 0.3 < duty < 0.7:
        raise SystemExit(f"bench duty {duty} is outside 0.3 to 0.7")

    figures = run_bench(header, netlist, vdd, duty, rundir, args.max_step)
    figures["bench_duty_pct"] = 100 * duty
    figures["cpu_s"] = spice.cpu_seconds(started)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
