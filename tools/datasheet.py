#!/usr/bin/env python3
"""Fills the generated tables of the datasheet and the README from signoff's runs."""

import argparse
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent

LANE_POINTS = [
    ("tt", "tt 27 °C"), ("tt_temp_-40", "tt -40 °C"), ("tt_temp_125", "tt 125 °C"),
    ("ss_temp_-40", "ss -40 °C"), ("ss_temp_125", "ss 125 °C"),
    ("ff_temp_-40", "ff -40 °C"), ("ff_temp_125", "ff 125 °C"),
]
BLOCK_POINTS = LANE_POINTS[1:]
DRIFT_POINTS = [("tt", "tt"), ("ss", "ss"), ("ff", "ff")]
DETECTOR_POINTS = [(f"{corner}_temp_{temp}_vdd_{vdd}", f"{corner} {temp} °C {vdd} V")
                   for corner in ("tt", "ss", "ff") for temp in (-40, 125) for vdd in ("1.14", "1.26")]
DETECTOR_TABLE = [
    ("comparator_cm_margin_mv", "common-mode margin (mV)", "{:.1f}"),
    (("comparator_cm_low_v", "comparator_cm_high_v"), "right decisions at 1 mV, lowest / highest common mode tried (V)",
     "{:.2f} / {:.2f}"),
    ("sense_cm_high_v", "sense nodes' highest common mode (V)", "{:.3f}"),
    ("release_gain", "first-stage gain at latch release", "{:.2f}"),
    ("clock_to_q_ps", "clock to decision (ps)", "{:.0f}"),
    ("comparator_noise_uv_rms", "input noise, estimate (uV rms)", "{:.0f}"),
    ("cpu_s", "CPU s", "{:.0f}"),
]
CLOCK_GROUPS = [(f"{corner}_duty_{duty}", f"{corner} {int(100 * float(duty))}%")
                for corner in ("tt", "ss", "ff") for duty in ("0.45", "0.55")]

TRANSISTORS = "transistors, extracted sel_mcml and clk_last, other blocks schematic"
SOURCES = {
    "detector": "transistors, schematic",
    "lane": TRANSISTORS,
    "blocks": TRANSISTORS,
    "clock": TRANSISTORS + ", with mismatch",
    "drift": "model, parameters from transistor runs",
    "logic": "RTL in Icarus",
    "flow": "routed logic, OpenROAD",
    "delay": "extracted sel_mcml",
    "edge": "extracted clk_last",
}

LANE_TABLE = [
    ("errors", "bit errors", "{:.0f}"),
    ("bits", "bits compared", "{:.0f}"),
    ("eye_height_mvppd", "far-end eye height (mVppd)", "{:.1f}"),
    ("eye_width_ui", "far-end eye width (UI)", "{:.2f}"),
    ("model_eye_height_mvppd", "model eye height (mVppd)", "{:.1f}"),
    ("model_eye_error_pct", "model eye error (%)", "{:.1f}"),
    ("ami_eye_height_mvppd", "AMI eye height (mVppd)", "{:.1f}"),
    ("ami_eye_error_pct", "AMI eye error (%)", "{:.1f}"),
    ("model_log10_error_rate", "model error rate, log10 (estimate)", "{:.0f}"),
    ("energy_pj_per_bit", "energy (pJ/bit)", "{:.1f}"),
    ("term_code", "termination code", "{:.0f}"),
    ("dcc_code", "DCC code", "{:.0f}"),
    (("tap_pre", "tap_post", "tap_main"), "taps pre, post (main)", "{:.0f}, {:.0f} ({:.0f})"),
    ("selector_duty_pct", "duty at the selector pins from a 45% clock (%)", "{:.2f}"),
    ("window_margin_ps", "worst selector launch margin (ps)", "{:.1f}"),
    ("aligner_sample_margin_ps", "aligner sampling margin (ps)", "{:.0f}"),
    ("clock_edge_ps", "clock edge at the selector pins (ps)", "{:.1f}"),
    ("switch_edge_ps", "main switch-gate edge (ps)", "{:.1f}"),
    ("sel_transistor_ps", "selector delay, extracted (ps)", "{:.1f}"),
    ("return_loss_db", "return loss, worst of the three tap settings (dB)", "{:.1f}"),
    (("return_loss_taps_off_db", "return_loss_trained_db", "return_loss_boost_db"),
     "return loss at taps off / trained / largest boost (dB)", "{:.1f} / {:.1f} / {:.1f}"),
    ("pad_capacitance_max_ff", "pad capacitance a side, largest of the three (fF)", "{:.0f}"),
    ("vgh_v", "switch-gate high level vgh, mean in traffic (V)", "{:.3f}"),
    (("driver_switch_p_vds_margin_v", "driver_switch_n_vds_margin_v"),
     "main switches Vds - Vdsat, least in traffic, p / n (V)", "{:.3f} / {:.3f}"),
    ("driver_dac_vds_margin_v", "driver DAC Vds - Vdsat, least in traffic (V)", "{:.2f}"),
    (("clk_dcc_tail_settled_vds_margin_v", "clk_dcc_tail_crossing_vds_margin_v"),
     "clk_dcc tail Vds - Vdsat, 400 ps after each crossing / least (V)", "{:.3f} / {:.3f}"),
    (("clk_buf_tail1_settled_vds_margin_v", "clk_buf_tail1_crossing_vds_margin_v"),
     "clk_buf stage 1 tail Vds - Vdsat, 400 ps after each crossing / least (V)", "{:.3f} / {:.3f}"),
    (("clk_buf_tail2_settled_vds_margin_v", "clk_buf_tail2_crossing_vds_margin_v"),
     "clk_buf stage 2 tail Vds - Vdsat, 400 ps after each crossing / least (V)", "{:.3f} / {:.3f}"),
    (("clk_buf_tail3_settled_vds_margin_v", "clk_buf_tail3_crossing_vds_margin_v"),
     "clk_buf stage 3 tail Vds - Vdsat, 400 ps after each crossing / least (V)", "{:.3f} / {:.3f}"),
    ("predriver_tail_vds_margin_v", "predriver tail Vds - Vdsat (V)", "{:.2f}"),
    ("predriver_first_tail_vds_margin_v", "predriver first-stage tail Vds - Vdsat (V)", "{:.2f}"),
    ("vbp_data_v", "data-family vbp (V)", "{:.2f}"),
    ("pad_mean_mv", "pad mean over the compared bits (mV)", "{:.1f}"),
    ("block_cpu_s", "block part and training, CPU s", "{:.0f}"),
    ("lane_cpu_s", "transistor lane, CPU s", "{:.0f}"),
]

POWER_GROUPS = [
    ("bias", "bias and replica biases"),
    ("serializer", "serializer (tree, aligner, converters)"),
    ("clock_path", "clock path (clk_dcc, clk_buf, clk_sharp, clk_last)"),
    ("selectors", "three selectors"),
    ("predrivers", "three predrivers"),
    ("gate_ref", "gate_ref (replica and amplifier)"),
    ("driver", "driver (DAC bias and reference)"),
    ("terminations", "terminations (output current)"),
    ("detector", "detector (idle)"),
    ("pads", "pads"),
    ("blocks", "sum"),
]

BLOCKS_TABLE = [
    ("swing_mvppd", "taps-off pad swing after calibration (mVppd)", "{:.1f}"),
    ("tail_total_ma", "I_T at taps off (mA)", "{:.2f}"),
    ("tail_taps28_change_pct", "I_T change at pre + post = 28 (%)", "{:+.2f}"),
    ("boost_max_db", "largest boost (dB)", "{:.2f}"),
    ("boost_step_db", "largest boost step to 10 dB (dB)", "{:.2f}"),
    ("return_loss_db", "return loss, worst 50 MHz to 1 GHz over the three tap settings (dB)", "{:.1f}"),
    (("return_loss_taps_off_db", "return_loss_trained_db", "return_loss_boost_db"),
     "return loss at taps off / trained / largest boost (dB)", "{:.1f} / {:.1f} / {:.1f}"),
    (("pad_capacitance_taps_off_ff", "pad_capacitance_trained_ff", "pad_capacitance_boost_ff"),
     "pad capacitance a side at 1 GHz, same settings (fF)", "{:.0f} / {:.0f} / {:.0f}"),
    (("term_code", "term_code_spare_low", "term_code_spare_high"),
     "termination code (spare codes below, above)", "{:.0f} ({:.0f}, {:.0f})"),
    ("sel_transistor_ps", "selector delay, extracted (ps)", "{:.1f}"),
    ("sel_schematic_ps", "selector delay, schematic (ps)", "{:.1f}"),
    ("sel_predicted_ps", "selector delay, model on the extracted wiring (ps)", "{:.1f}"),
    ("sel_delay_error_pct", "selector delay model error (%)", "{:.1f}"),
    ("sel_tail_vds_margin_v", "selector tail Vds - Vdsat (V)", "{:.2f}"),
    ("sel_clock_off_share_pct", "selector off clock device, share of the tail (%)", "{:.2f}"),
    (("duty_code0_45_pct", "duty_code0_55_pct"), "duty at the selector pins at code 0 from 45% / 55% (%)",
     "{:.1f} / {:.1f}"),
    ("dcc_gain_pct_per_code", "DCC gain at the selector pins (% of the period a code)", "{:.3f}"),
    ("switch_edge_ps", "main switch-gate edge from a 40 ps input ramp (ps)", "{:.1f}"),
    ("predriver_tail_vds_margin_v", "predriver tail Vds - Vdsat (V)", "{:.2f}"),
    ("driver_dac_vds_margin_v", "driver DAC Vds - Vdsat at taps off (V)", "{:.3f}"),
    ("driver_switch_vds_margin_v", "on main switch Vds - Vdsat at taps off (V)", "{:.3f}"),
    ("vgh_v", "gate_ref's vgh (V)", "{:.3f}"),
    (("gate_ref_switch_margin_v", "gate_ref_dac_margin_v"),
     "gate_ref replica switch / DAC Vds - Vdsat (V)", "{:.3f} / {:.3f}"),
    ("switch_gate_swing_mvppd", "main switch-gate swing (mVppd)", "{:.0f}"),
    ("dc_load_ohm", "channel DC load, measured (Ω)", "{:.0f}"),
    ("cpu_s", "CPU s", "{:.0f}"),
]

DRIFT_TABLE = [
    ("trained_eye_mvppd", "trained eye, PRBS7 (mVppd)", "{:.1f}"),
    ("lowest_eye_mvppd", "lowest segment eye, PRBS31 (mVppd)", "{:.1f}"),
    ("eye_ratio_pct", "eye ratio (%)", "{:.1f}"),
    ("drift_ratio_pct", "lowest eye against the trained PRBS31 eye (%)", "{:.1f}"),
    ("errors", "errors", "{:.0f}"),
    ("bits", "bits", "{:,.0f}"),
    ("log10_error_rate", "error rate estimate, log10, worst segment", "{:.1f}"),
    (("noise_mv_rms", "jitter_ps_rms"), "noise (mV rms) and jitter (ps rms) assumed", "{:.1f}, {:.1f}"),
    (("term_code_low", "term_code_high"), "termination codes walked", "{:.0f} to {:.0f}"),
    (("dcc_code_low", "dcc_code_high"), "DCC codes walked", "{:.0f} to {:.0f}"),
    ("cpu_s", "CPU s", "{:.0f}"),
]

FLOW_TABLE = [
    ("drc_violations", "routing violations", "{:.0f}"),
    ("slow_setup_slack_ns", "slow corner, worst setup slack (ns)", "{:.3f}"),
    ("slow_hold_slack_ns", "slow corner, worst hold slack (ns)", "{:.3f}"),
    ("fast_setup_slack_ns", "fast corner, worst setup slack (ns)", "{:.3f}"),
    ("fast_hold_slack_ns", "fast corner, worst hold slack (ns)", "{:.3f}"),
    ("cells", "standard cells", "{:.0f}"),
    ("core_area_um2", "core area (µm²)", "{:,.0f}"),
    ("utilisation_pct", "utilisation (%)", "{:.1f}"),
    ("cpu_s", "CPU s", "{:.0f}"),
]


class DatasheetError(ValueError):
    pass


def read_figures(path):
    """The `name = value` lines of a bench's log; a later line of the same name wins."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no bench log {path}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*) = (\S+)", line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {match.group(1)} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {match.group(1)} is not finite")
        figures[match.group(1)] = value
    if not figures:
        raise DatasheetError(f"{path} holds no figures")
    return figures


def bench_figures(spec, bench, points):
    return {point: read_figures(spec / bench / point / "command.log") for point, _ in points}


def read_table(path):
    """signoff's spec/table.md as a list of dicts keyed by its header."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no spec table {path}")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for needed in ("Row", "Limit", "Worst", "Unit", "Where", "Status"):
        if needed not in header:
            raise DatasheetError(f"{path} has no column {needed}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: a row has {len(cells)} cells, the header {len(header)}")
        rows.append(dict(zip(header, cells)))
    return rows


def read_pending(path):
    keys = set()
    for line in pathlib.Path(path).read_text().splitlines():
        if line.strip():
            keys.add(line.split()[0])
    return keys


def limit_rows(path):
    """(name, about, bench) of each [[spec]] row of a limits file and those it includes."""
    data = tomllib.loads(pathlib.Path(path).read_text())
    rows = []
    for row in data.get("spec", []):
        rows.append((row["name"], row["about"], row["figure"].split(".")[0]))
    return rows


def status(text, pending, key):
    if text.startswith("met"):
        state = "met"
    elif text.startswith("not measured"):
        state = "not measured"
    elif text.startswith("missed"):
        state = "not met"
    else:
        raise DatasheetError(f"unknown status '{text}'")
    if "stretch" in text:
        state += " (stretch)"
    if key in pending:
        state += ", pending"
    return state


def spec_rows(runs, configs, pending):
    """Every row of the given configurations with its limit, worst figure, status and source."""
    rows = []
    for config in configs:
        limits = limit_rows(ROOT / "signoff" / f"{config}.limits.toml")
        about = {text: (name, bench) for name, text, bench in limits}
        table = read_table(runs / config / "spec" / "table.md")
        if len(table) != len(limits):
            raise DatasheetError(f"{config}: {len(table)} rows in the run, {len(limits)} in the limits")
        for row in table:
            if row["Row"] not in about:
                raise DatasheetError(f"{config}: row '{row['Row']}' is in no limits file")
            name, bench = about[row["Row"]]
            worst = row["Worst"] + (f" {row['Unit']}" if row["Worst"] else "")
            rows.append({
                "row": row["Row"], "limit": f"{row['Limit']} {row['Unit']}", "worst": worst,
                "where": row["Where"], "status": status(row["Status"], pending, f"{config}:spec:{name}"),
                "source": SOURCES[bench] if row["Worst"] else "",
            })
    return rows


def markdown(header, body):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cells) + " |" for cells in body]
    return "\n".join(lines)


def cell(figures, keys, form):
    keys = keys if isinstance(keys, tuple) else (keys,)
    missing = [key for key in keys if key not in figures]
    if missing:
        raise DatasheetError(f"no figure {', '.join(missing)}")
    return form.format(*(figures[key] for key in keys))


def point_table(figures, points, layout, first="figure"):
    body = []
    for keys, label, form in layout:
        body.append([label] + [cell(figures[point], keys, form) for point, _ in points])
    return markdown([first] + [label for _, label in points], body)


def caption(run, source):
    return f"*Generated by `make datasheet` from {run}; {source}.*"


def rows_block(runs, run, pending):
    rows = spec_rows(runs, ("lane", "sel_mcml", "clk_last"), pending)
    body = [[row["row"], row["limit"], row["worst"], row["where"], row["status"], row["source"]]
            for row in rows]
    return caption(run, "each row's source is in its last column") + "\n\n" + markdown(
        ["row", "limit", "worst", "where", "status", "source"], body)


def readme_block(runs, run, pending):
    rows = spec_rows(runs, ("lane", "sel_mcml", "clk_last"), pending)
    body = [[row["row"], row["limit"], row["worst"], row["status"]] for row in rows]
    return caption(run, "the datasheet names each row's source") + "\n\n" + markdown(
        ["row", "limit", "worst", "status"], body)


def lane_block(runs, run, pending):
    figures = bench_figures(runs / "lane" / "spec", "lane", LANE_POINTS)
    return caption(run, SOURCES["lane"]) + "\n\n" + point_table(figures, LANE_POINTS, LANE_TABLE)


def power_block(runs, run, pending):
    figures = bench_figures(runs / "lane" / "spec", "lane", LANE_POINTS)
    layout = [(f"power_{group}_mw", label, "{:.2f}") for group, label in POWER_GROUPS]
    layout.append(("energy_pj_per_bit", "energy from the supply current (pJ/bit)", "{:.1f}"))
    return caption(run, SOURCES["lane"] + ", mean over the 128 compared bits") + "\n\n" + point_table(
        figures, LANE_POINTS, layout, first="block, mW")


def blocks_block(runs, run, pending):
    figures = bench_figures(runs / "lane" / "spec", "blocks", BLOCK_POINTS)
    return caption(run, SOURCES["blocks"]) + "\n\n" + point_table(figures, BLOCK_POINTS, BLOCKS_TABLE)


def drawn_block(runs, run, pending):
    delay = bench_figures(runs / "sel_mcml" / "spec", "delay", BLOCK_POINTS)
    edge = bench_figures(runs / "clk_last" / "spec", "edge", BLOCK_POINTS)
    body = [
        ["sel_mcml clock-to-output delay (ps)"] + [cell(delay[p], "clock_to_output_ps", "{:.1f}") for p, _ in BLOCK_POINTS],
        ["sel_mcml bench's clock edge (ps)"] + [cell(delay[p], "clock_edge_ps", "{:.1f}") for p, _ in BLOCK_POINTS],
        ["clk_last edge at the selector pins (ps)"] + [cell(edge[p], "edge_ps", "{:.1f}") for p, _ in BLOCK_POINTS],
        ["clk_last clock swing (mV)"] + [cell(edge[p], "clock_swing_mv", "{:.0f}") for p, _ in BLOCK_POINTS],
    ]
    return caption(run, "extracted sel_mcml or clk_last, the rest of the clock path schematic") + "\n\n" + markdown(
        ["figure"] + [label for _, label in BLOCK_POINTS], body)


def drift_block(runs, run, pending):
    figures = bench_figures(runs / "lane" / "spec", "drift", DRIFT_POINTS)
    return caption(run, SOURCES["drift"]) + "\n\n" + point_table(figures, DRIFT_POINTS, DRIFT_TABLE)


def clock_block(runs, run, pending):
    spec = runs / "lane" / "spec" / "clock"
    body = {"duty": [], "codes": [], "converged": [], "cpu": []}
    for group, _ in CLOCK_GROUPS:
        folders = sorted(spec.glob(f"{group}_sample_*"))
        if not folders:
            raise DatasheetError(f"no clock runs {group}_sample_*")
        runs_here = [read_figures(folder / "command.log") for folder in folders]
        for figures in runs_here:
            for key in ("duty_error_pct", "tracker_a_share_pct", "tracker_b_share_pct", "converged", "cpu_s"):
                cell(figures, key, "{}")
        shares = [figures[key] for figures in runs_here for key in ("tracker_a_share_pct", "tracker_b_share_pct")]
        cpu = [figures["cpu_s"] for figures in runs_here]
        body["duty"].append(f"{max(figures['duty_error_pct'] for figures in runs_here):.2f}")
        body["codes"].append(f"{min(shares):.0f} to {max(shares):.0f}")
        body["converged"].append(f"{sum(int(figures['converged']) for figures in runs_here)} of {len(runs_here)}")
        body["cpu"].append(f"{min(cpu):.0f} to {max(cpu):.0f}")
    rows = [
        ["duty error, worst sample (% of the period)"] + body["duty"],
        ["trackers' codes, share of full scale (%)"] + body["codes"],
        ["converged"] + body["converged"],
        ["CPU s a run"] + body["cpu"],
    ]
    return caption(run, SOURCES["clock"]) + "\n\n" + markdown(
        ["figure"] + [label for _, label in CLOCK_GROUPS], rows)


def detector_block(runs, run, pending):
    figures = bench_figures(runs / "lane" / "spec", "detector", DETECTOR_POINTS)
    body = [[label] + [cell(figures[point], keys, form) for point, _ in DETECTOR_POINTS]
            for keys, label, form in DETECTOR_TABLE]
    rotated = [["point"] + [row[0] for row in body]]
    rotated += [[label] + [row[index + 1] for row in body] for index, (_, label) in enumerate(DETECTOR_POINTS)]
    return caption(run, SOURCES["detector"]) + "\n\n" + markdown(rotated[0], rotated[1:])


def flow_block(runs, run, pending):
    figures = bench_figures(runs / "lane" / "spec", "flow", [("tt", "")])["tt"]
    body = [[label, cell(figures, keys, form)] for keys, label, form in FLOW_TABLE]
    return caption(run, SOURCES["flow"]) + "\n\n" + markdown(["figure", "value"], body)


def cpu_block(runs, run, pending):
    body, total = [], 0.0
    for config in ("lane", "sel_mcml", "clk_last"):
        spec = runs / config / "spec"
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            seconds = [read_figures(log)["cpu_s"] for log in sorted(bench.glob("*/command.log"))]
            if not seconds:
                raise DatasheetError(f"no runs of {bench}")
            total += sum(seconds)
            body.append([f"{config} {bench.name}", f"{len(seconds)}", f"{sum(seconds):,.0f}"])
    body.append(["all benches", "", f"{total:,.0f}"])
    return caption(run, "the benches' own cpu_s") + "\n\n" + markdown(["bench", "runs", "CPU s"], body)


BLOCKS = {
    "rows": rows_block, "readme": readme_block, "lane": lane_block, "power": power_block,
    "blocks": blocks_block, "drawn": drawn_block, "drift": drift_block, "clock": clock_block,
    "detector": detector_block, "flow": flow_block, "cpu": cpu_block,
}
MARKER = re.compile(r"(<!-- generated: (\w+) -->\n)(.*?)(<!-- end generated -->)", re.S)


def fill(text, runs, run, pending):
    names = re.findall(r"<!-- generated: (\w+) -->", text)
    if not names:
        raise DatasheetError("the document has no generated tables")
    if len(names) != len(MARKER.findall(text)):
        raise DatasheetError("a generated table has no end marker")
    for name in names:
        if name not in BLOCKS:
            raise DatasheetError(f"unknown generated table '{name}'")

    def replace(match):
        return match.group(1) + BLOCKS[match.group(2)](runs, run, pending) + "\n" + match.group(4)

    return MARKER.sub(replace, text)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("documents", nargs="+", type=pathlib.Path, help="markdown files to fill in place")
    parser.add_argument("--runs", type=pathlib.Path, default=ROOT / "build" / "signoff",
                        help="signoff's run folders (lane, sel_mcml, clk_last)")
    parser.add_argument("--run", required=True, help="the run's name, as the tables' captions give it")
    parser.add_argument("--pending", type=pathlib.Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--out", type=pathlib.Path, help="folder for the filled copies (default: in place)")
    args = parser.parse_args(argv)
    pending = read_pending(args.pending)
    for document in args.documents:
        text = fill(document.read_text(), args.runs, args.run, pending)
        target = args.out / document.name if args.out else document
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
        print(f"wrote {target}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except DatasheetError as error:
        raise SystemExit(f"datasheet: {error}")
