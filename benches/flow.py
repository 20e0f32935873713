"""Logic through the stock OpenROAD flow, then timed one corner at a time."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402

DESIGN = "kld_top"
PLATFORM = "ihp-sg13g2"
SDC = ROOT / "flow" / "kld_top.sdc"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class ReportError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text!r} is not a finite number")
    return value


# report parsers

def route_violations(log_text):
    """The detailed router's last violation count in its log."""
    counts = []
    for line in log_text.splitlines():
        if "Number of violations" not in line:
            continue
        match = re.search(r"Number of violations = (\d+)\.?\s*$", line)
        if not match:
            raise ReportError(f"unparsed router line: {line.strip()!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise ReportError("the router log holds no violation count")
    if "Complete detail routing" not in log_text:
        raise ReportError("the router log does not reach the end of detailed routing")
    return counts[-1]


def worst_slacks(sta_text):
    """Worst setup (max) and hold (min) slack in ns from report_worst_slack."""
    found = {}
    for line in sta_text.splitlines():
        if not line.startswith("worst slack"):
            continue
        words = line.split()
        if len(words) != 4 or words[2] not in ("max", "min"):
            raise ReportError(f"unparsed slack line: {line.strip()!r}")
        if words[2] in found:
            raise ReportError(f"two {words[2]} slack lines")
        found[words[2]] = number(words[3], f"{words[2]} slack")
    for side in ("max", "min"):
        if side not in found:
            raise ReportError(f"no worst {side} slack in the timing report")
    return found["max"], found["min"]


def setup_problems(sta_text):
    """Lines that check_setup printed between the session's markers; none when the constraints are complete."""
    lines = sta_text.splitlines()
    try:
        start = lines.index("check_setup begin")
        end = lines.index("check_setup end")
    except ValueError:
        raise ReportError("the timing log has no complete check_setup section") from None
    if end < start:
        raise ReportError("the check_setup markers are out of order")
    return [line for line in lines[start + 1:end] if line.strip()]


def design_figures(metrics_text):
    """Cell count, core area in um2 and utilisation in % from the final report's metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as err:
        raise ReportError(f"unreadable metrics: {err}") from None
    keys = {
        "cells": "finish__design__instance__count__stdcell",
        "core_area_um2": "finish__design__core__area",
        "utilisation": "finish__design__instance__utilization",
    }
    figures = {}
    for name, key in keys.items():
        if key not in metrics:
            raise ReportError(f"the metrics have no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReportError(f"{key} is {value!r}, not a number")
        figures[name] = value
    if figures["core_area_um2"] <= 0 or not 0 < figures["utilisation"] <= 1:
        raise ReportError(f"implausible core area or utilisation: {figures}")
    figures["cells"] = int(figures["cells"])
    figures["utilisation_pct"] = 100 * figures.pop("utilisation")
    return figures


# runs

def paths(work):
    return {
        "results": work / "results" / PLATFORM / DESIGN / "base",
        "logs": work / "logs" / PLATFORM / DESIGN / "base",
        "reports": work / "reports" / PLATFORM / DESIGN / "base",
    }


def run_flow(work, log):
    with open(log, "w") as out:
        proc = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], stdout=out,
                              stderr=subprocess.STDOUT)
    return proc.returncode


def sta_script(corner, results):
    liberty = Path(os.environ["PDK_ROOT"]) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib" / LIBERTY[corner]
    return "\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {results / '6_final.v'}",
        f"link_design {DESIGN}",
        f"read_spef {results / '6_final.spef'}",
        "set ::clock_tree_built 1",
        f"read_sdc {SDC}",
        "set_timing_derate -early 0.95",
        "set_timing_derate -late 1.05",
        "puts \"check_setup begin\"",
        "check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks",
        "puts \"check_setup end\"",
        "report_checks -path_delay max -group_path_count 5 -digits 3 -fields {fanout cap slew}",
        "report_checks -path_delay min -group_path_count 5 -digits 3 -fields {fanout cap slew}",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
    ]) + "\n"


def time_corner(corner, results, rundir):
    rundir = rundir.resolve()
    script = rundir / f"sta_{corner}.tcl"
    log = rundir / f"sta_{corner}.log"
    script.write_text(sta_script(corner, results))
    with open(log, "w") as out:
        proc = subprocess.run(["sta", "-no_splash", "-exit", str(script)], stdout=out,
                              stderr=subprocess.STDOUT, cwd=rundir)
    text = log.read_text(errors="replace")
    if proc.returncode != 0 or re.search(r"^Error", text, re.M):
        raise ReportError(f"sta failed at the {corner} corner (exit {proc.returncode}), see {log}")
    problems = setup_problems(text)
    if problems:
        raise ReportError(f"incomplete constraints at the {corner} corner: {problems[0]}, see {log}")
    return worst_slacks(text)


def plot(gds, png):
    """Renders the routed layout with KLayout, run in the PDK's Python, and tags the PNG."""
    python = os.environ.get("PYTHON_EXE", "python3")
    lyp = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "sg13g2.lyp"
    render = "\n".join([
        "import sys",
        "import klayout.lay as lay",
        "view = lay.LayoutView()",
        "view.load_layout(sys.argv[1])",
        "view.load_layer_props(sys.argv[3])",
        "view.max_hier()",
        "shown = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)}",
        "for layer in view.each_layer():",
        "    layer.visible = (layer.source_layer, layer.source_datatype) in shown",
        "view.zoom_fit()",
        "view.save_image(sys.argv[2], 700, 700)",
    ])
    subprocess.run([python, "-c", render, str(gds), str(png), str(lyp)], check=True)

    from PIL import Image, PngImagePlugin
    image = Image.open(png).convert("P", palette=Image.ADAPTIVE, colors=64)
    info = PngImagePlugin.PngInfo()
    info.add_text("Comment", f"{DESIGN} after the stock ORFS flow ({PLATFORM}), routed GDS rendered by "
                             "KLayout; generated by make flow-plot (benches/flow.py --plot)")
    image.save(png, optimize=True, pnginfo=info)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", type=Path, help="render the routed layout of the last run to this PNG")
    args = parser.parse_args()

    default = ROOT / "build" / "flow"
    base = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow" if "SIGNOFF_DIR" in os.environ else default
    if args.plot:
        gds = paths(default / "work")["results"] / "6_final.gds"
        if not gds.is_file():
            print(f"no routed layout at {gds}: run make flow first")
            return 1
        plot(gds, args.plot)
        print(f"{args.plot}: {args.plot.stat().st_size} bytes")
        return 0

    started = time.process_time()
    for tool in ("make", "sta"):
        if not shutil.which(tool):
            print(f"{tool} is not installed")
            return 2
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            print(f"{name} is not set")
            return 2

    work = base / "work"
    base.mkdir(parents=True, exist_ok=True)
    log = base / "flow.log"
    status = run_flow(work, log)
    if status != 0:
        print(f"the flow failed (exit {status}), see {log}")
        print(f"cpu_s = {spice.cpu_seconds(started):.1f}")
        return 1

    where = paths(work)
    figures, errors = {}, []

    try:
        figures["drc_violations"] = route_violations((where["logs"] / "5_2_route.log").read_text())
    except (OSError, ReportError) as err:
        errors.append(f"drc_violations: {err}")

    for corner in LIBERTY:
        try:
            setup, hold = time_corner(corner, where["results"], base)
            figures[f"{corner}_setup_slack_ns"] = setup
            figures[f"{corner}_hold_slack_ns"] = hold
        except (OSError, ReportError) as err:
            errors.append(f"{corner} timing: {err}")

    try:
        figures.update(design_figures((where["logs"] / "6_report.json").read_text()))
    except (OSError, ReportError) as err:
        errors.append(f"design figures: {err}")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for error in errors:
        print(f"error: {error}")
    print(f"cpu_s = {spice.cpu_seconds(started):.1f}")
    print(f"log: {log}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
