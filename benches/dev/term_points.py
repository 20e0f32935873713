"""Termination and replica at every development point: code range, steps, pad capacitance,
current density and the replica's tracking of the driver leg (schematic, ngspice)."""

import argparse
import json
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks, spice  # noqa: E402
from model import loops  # noqa: E402

POINTS = [
    ("tt27", "tt", 27, 1.2, "typ"),
    ("tt-40", "tt", -40, 1.2, "typ"),
    ("tt125", "tt", 125, 1.2, "typ"),
    ("ss-40", "ss", -40, 1.14, "wcs"),
    ("ss125", "ss", 125, 1.14, "wcs"),
    ("ff-40", "ff", -40, 1.26, "bcs"),
    ("ff125", "ff", 125, 1.26, "bcs"),
    ("ff125_1v14_bcs", "ff", 125, 1.14, "bcs"),
    ("ss125_1v14_bcs", "ss", 125, 1.14, "bcs"),
    ("ff-40_1v26_wcs", "ff", -40, 1.26, "wcs"),
]
CAP_POINTS = ("tt27", "ff125", "ff-40", "ss125")
USED = range(10, 56)
PAD_LOW = (0.45, 0.54)
SENSE_CURRENT = 500e-6
TRACK_DROP = 0.2


def bits(code, width):
    return [(code >> index) & 1 for index in range(width)]


def leg_widths(term):
    """Resistor width of each padp leg (fixed, p0..p5): a segment's width times its copies."""
    widths = {}
    for line in pathlib.Path(term).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("xrp_") and "rppd" in words:
            name = words[0][4:].split("_")[0]
            size = {word.split("=")[0]: spice.number(word.split("=")[1]) for word in words if "=" in word}
            widths[name] = max(widths.get(name, 0.0), size["w"] * size.get("m", 1))
    return widths


def extra_deck(header, term, sense, vdd):
    lines = [
        "* termination capacitance, current density and replica tracking",
        f".include {header}",
        f".include {term}",
        f".include {sense}",
        f"vsup vdd 0 {vdd}",
        f"vpadp padp 0 dc {vdd - blocks.TERM_BIAS} ac 1",
        f"vpadn padn 0 dc {vdd - blocks.TERM_BIAS}",
    ]
    lines += [f"vt{index} term{index} 0 0" for index in range(6)]
    lines.append("xterm term5 term4 term3 term2 term1 term0 padp padn vdd 0 term")
    lines += [f"vr{index} rterm{index} 0 0" for index in range(7)]
    lines += [
        "vswap swap 0 0",
        "vbn vbn 0 0",
        f"vprec rprec 0 {vdd - TRACK_DROP}",
        f"isense sp 0 {SENSE_CURRENT}",
        f"vsense vsense 0 {vdd}",
        "xsense rterm6 rterm5 rterm4 rterm3 rterm2 rterm1 rterm0 swap rprec sp sn vbn vsense 0 term_sense",
        ".control",
    ]

    def set_term(code):
        return [f"alter vt{index} dc={vdd * bit}" for index, bit in enumerate(bits(code, 6))]

    # pad capacitance at 1 GHz
    for code in range(64):
        lines += set_term(code)
        lines += ["ac lin 1 1g 1g", f"let c_{code} = 1e15*imag(-i(vpadp))/(2*pi*1e9)",
                  f"print c_{code}", "destroy"]

    # leg currents at the pad's low levels
    for drop in PAD_LOW:
        tag = round(drop * 100)
        lines.append(f"alter vpadp dc={vdd - drop}")
        for code in [0] + [1 << index for index in range(6)] + [63]:
            lines += set_term(code)
            lines += ["op", f"let i{tag}_{code} = abs(i(vpadp))", f"print i{tag}_{code}", "destroy"]

    # driver leg and replica at the sense drop
    lines.append(f"alter vpadp dc={vdd - TRACK_DROP}")
    for code in range(64):
        lines += set_term(code)
        lines += ["op", f"let d_{code} = {TRACK_DROP}/abs(i(vpadp))", f"print d_{code}", "destroy"]
    for code in range(128):
        lines += [f"alter vr{index} dc={vdd * bit}" for index, bit in enumerate(bits(code, 7))]
        lines += ["op", f"let r_{code} = (v(vsense) - v(xsense.replica))/abs(i(vsense))",
                  f"print r_{code}", "destroy"]
    lines += ["rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(label, corner, temp, vdd, passives, term, sense, out, sweep_only=False):
    rundir = out / label
    rundir.mkdir(parents=True, exist_ok=True)
    text, _ = spice.header(corner, temp, vdd, passives)
    header = rundir / "header.spice"
    header.write_text(text)

    legs = blocks.term_sweep(header, term, vdd, rundir / "sweep")
    match = loops.Termination(legs).match_code()
    steps = 100 * (legs[:-1] - legs[1:]) / legs[:-1]
    result = {"match": match, "spare_low": match, "spare_high": 63 - match,
              "step_max_pct": float(steps.max()), "leg_0": float(legs[0]), "leg_63": float(legs[63]),
              "legs": [float(leg) for leg in legs]}
    if sweep_only:
        return result

    log = spice.run(extra_deck(header, term, sense, vdd), rundir / "extra", name="extra")
    names = [f"c_{code}" for code in range(64)]
    names += [f"i{round(d * 100)}_{code}" for d in PAD_LOW for code in [0] + [1 << k for k in range(6)] + [63]]
    names += [f"d_{code}" for code in range(64)] + [f"r_{code}" for code in range(128)]
    values = blocks.read_values(log, names)

    cap = np.array([values[f"c_{code}"] for code in range(64)])
    used = cap[list(USED)]
    result.update({"c_all_off": float(cap[0]), "c_all_on": float(cap[63]), "c_used_min": float(used.min()),
                   "c_used_max": float(used.max()), "c_10": float(cap[10]), "c_32": float(cap[32]),
                   "c_55": float(cap[55]), "cap": [float(value) for value in cap]})

    widths = leg_widths(term)
    for drop in PAD_LOW:
        tag = round(drop * 100)
        fixed = values[f"i{tag}_0"]
        density = {"fixed": fixed / 1e-3 / (widths["fixed"] * 1e6)}
        for index in range(6):
            leg = values[f"i{tag}_{1 << index}"] - fixed
            density[f"p{index}"] = leg / 1e-3 / (widths[f"p{index}"] * 1e6)
        result[f"ma_per_um_{tag}"] = {name: round(value, 4) for name, value in density.items()}
        result[f"i_all_on_{tag}_ma"] = values[f"i{tag}_63"] * 1e3

    driver = np.array([values[f"d_{code}"] for code in range(64)])
    replica = np.array([values[f"r_{code}"] for code in range(128)])
    step = driver[:-1] - driver[1:]
    error = (replica[32:95] - 8 * driver[:-1]) / (8 * step)
    result["track_steps_used"] = float(np.abs(error[list(USED)]).max())
    result["track_steps_all"] = float(np.abs(error).max())
    result["track_steps_signed_used"] = [float(error[list(USED)].min()), float(error[list(USED)].max())]
    result["replica_monotonic"] = bool(np.all(np.diff(replica) < 0))
    result["replica_step_max_pct"] = float((100 * (replica[:-1] - replica[1:]) / replica[:-1]).max())
    result["replica_0_127"] = [float(replica[0]), float(replica[127])]
    return result


def main(argv):
    ap = argparse.ArgumentParser(description="termination and replica at every development point")
    ap.add_argument("--term", default=str(ROOT / "analog" / "term.sp"))
    ap.add_argument("--sense", default=str(ROOT / "analog" / "term_sense.sp"))
    ap.add_argument("--out", required=True)
    ap.add_argument("--points", nargs="*")
    ap.add_argument("--sweep-only", action="store_true")
    args = ap.parse_args(argv)
    out = pathlib.Path(args.out).resolve()
    started = time.process_time()
    results = {}
    for label, corner, temp, vdd, passives in POINTS:
        if args.points and label not in args.points:
            continue
        results[label] = measure(label, corner, temp, vdd, passives, pathlib.Path(args.term).resolve(),
                                 pathlib.Path(args.sense).resolve(), out, args.sweep_only)
        r = results[label]
        if args.sweep_only:
            print(f"{label:16s} match {r['match']:6.2f} step {r['step_max_pct']:.3f}%", flush=True)
            continue
        print(f"{label:16s} match {r['match']:6.2f} low {r['spare_low']:5.1f} high {r['spare_high']:5.1f} "
              f"step {r['step_max_pct']:.3f}% C off {r['c_all_off']:6.1f} used {r['c_used_min']:6.1f}.."
              f"{r['c_used_max']:6.1f} on {r['c_all_on']:6.1f} fF track {r['track_steps_used']:.2f} "
              f"(all {r['track_steps_all']:.2f}) steps, J54 {max(r['ma_per_um_54'].values()):.3f} mA/um",
              flush=True)
    (out / "results.json").write_text(json.dumps(results, indent=1))
    print(f"cpu_s = {spice.cpu_seconds(started):.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
