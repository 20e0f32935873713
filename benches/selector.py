#!/usr/bin/env python3
"""Selector delay: the netlist's sel_mcml (extracted) and its schematic against the delay model."""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from benches.blocks import predriver_params  # noqa: E402
from model import mcml_delay  # noqa: E402

PERIOD = 1e-9
CLOCK_SWING = 0.46          # least swing clk_last delivers at the selector pins
CLOCK_RAMP = 92e-12         # source ramp, about 60 ps 20-80% at the pins behind 250 ohm
CLOCK_SOURCE_OHM = 250
CLOCK_WIRE = "15f"          # this selector's share of the clock distribution
CLOCK_START = 0.3e-9
DATA_SWING = 0.4
DATA_SOURCE_OHM = 680       # cmos2cml output, 0.4 V at 0.6 mA
ROUTE_WIRE = 6e-15          # 40 um to the main predriver
CROSSING_GUARD = 100e-12    # kept clear of each clock crossing for the tail margin
FIGURES = "figures.txt"
COPIES = ("", "_e")          # the schematic's copy of the bench and the netlist's

MOS = {
    "m0": "xdut.xm0", "m1": "xdut.xm1", "m2": "xdut.xm2", "m3": "xdut.xm3",
    "m4": "xdut.xm4", "m5": "xdut.xm5", "m6": "xdut.xm6",
    "load_p": "xload.xinp1", "load_n": "xload.xinn1",
}
PMOS = {"mp1": "xdut.xmp1", "mp2": "xdut.xmp2"}
RPPD = {"r1": "xdut.xr1", "r2": "xdut.xr2"}
MOS_QUANTITIES = ("ids", "gm", "gmb", "gds", "cdd", "cdg", "cgg", "cgd", "css", "csg",
                  "cgsol", "cgdol", "cjd", "cjs", "vsat")
# the bench's own route; the wiring inside the cell comes from its extraction
WIRES = {"outp": ["xcw_routep"], "outn": ["xcw_routen"], "na": [], "nb": [], "tail": []}

NODES = ("xdut.na", "xdut.nb", "xdut.tail", "outp", "outn", "xload.midp", "xload.midn")

# static states: name, clock high, data a, data b
STATES = [("ck1_a1", 1, 1, 0), ("ck0_a1", 0, 1, 0), ("ck0_b1", 0, 0, 1), ("ck1_b1", 1, 0, 1)]

LINE = re.compile(r"^\s*(\S+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")


class BenchError(RuntimeError):
    pass


def schematic(cell=None):
    """sel_mcml from analog/, renamed so that an extracted cell in the netlist stays apart."""
    text = pathlib.Path(cell or ROOT / "analog" / "sel_mcml.sp").read_text()
    renamed = re.sub(r"^\.subckt sel_mcml\b", ".subckt sel_mcml_schematic", text, flags=re.M)
    renamed = re.sub(r"^\.ends sel_mcml\b", ".ends sel_mcml_schematic", renamed, flags=re.M)
    if renamed.count("sel_mcml_schematic") != 2:
        raise BenchError("analog/sel_mcml.sp holds no single sel_mcml subcircuit")
    return renamed


def capacitance(text):
    try:
        return spice.number(text)
    except ValueError as error:
        raise BenchError(f"unreadable capacitance {text!r}") from error


def extracted_wires(netlist):
    """Wiring capacitance on each of the selector's model nodes in the netlist's sel_mcml.

    A capacitor between two of these nodes counts on both. A netlist whose sel_mcml has no
    capacitor on a node is not an extraction, and fails.
    """
    body, inside = [], False
    for line in pathlib.Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and words[1:2] == ["sel_mcml"]:
            inside = True
            continue
        if inside and words[:1] and words[0].lower() == ".ends":
            break
        if inside and words:
            body.append(words)
    if not body:
        raise BenchError(f"{netlist} holds no sel_mcml")
    wires = {node: 0.0 for node in WIRES}
    for words in body:
        if words[0][0] not in "cC" or len(words) < 4:
            continue
        for node in {words[1], words[2]} & set(wires):
            wires[node] += capacitance(words[3])
    missing = [node for node, value in wires.items() if value <= 0]
    if missing:
        raise BenchError(f"the sel_mcml in {netlist} has no wiring capacitance on {', '.join(missing)}")
    return wires


def op_vectors():
    names = []
    for path in MOS.values():
        names += [f"@n.{path}.nsg13_lv_nmos[{q}]" for q in MOS_QUANTITIES]
    for path in PMOS.values():
        names += [f"@n.{path}.nsg13_lv_pmos[{q}]" for q in MOS_QUANTITIES]
    for path in RPPD.values():
        names.append(f"@n.{path}.nr1[r_dc]")
    for paths in WIRES.values():
        names += [f"@c.{path}.c1[capacitance]" for path in paths]
    return names + [f"v({node})" for node in NODES]


def levels(vdd, clock_high, data_a, data_b):
    """DC parts of the clock and data sources for one static state."""
    low = vdd - DATA_SWING
    clock = {"vckp_dc": vdd, "vckn_dc": vdd} if clock_high else \
        {"vckp_dc": vdd - CLOCK_SWING, "vckn_dc": vdd + CLOCK_SWING}
    return {**clock,
            "vap": vdd if data_a else low, "van": low if data_a else vdd,
            "vbp": vdd if data_b else low, "vbn_in": low if data_b else vdd}


def alter(values):
    """Both copies of the bench, the schematic's and the netlist's, get the same levels."""
    return "\n".join(f"alter {name}{copy} dc = {value:.6g}"
                     for copy in COPIES for name, value in values.items())


def stage(copy, instance, subcircuit, start, ramp, width):
    """Sources, one selector and its predriver load; copy suffixes every bench node."""
    def n(name):
        return f"{name}{copy}"
    return [
        f"* clock from clk_last, high at vdd ({subcircuit})",
        f"vckp_dc{copy} {n('ckp_dc')} 0 {start['vckp_dc']}",
        f"vckn_dc{copy} {n('ckn_dc')} 0 {start['vckn_dc']}",
        f"vckp_edge{copy} {n('ckp_src')} {n('ckp_dc')} pulse(0 {-CLOCK_SWING} {CLOCK_START} {ramp} {ramp} {width} {PERIOD})",
        f"vckn_edge{copy} {n('ckn_src')} {n('ckn_dc')} pulse({-CLOCK_SWING} 0 {CLOCK_START} {ramp} {ramp} {width} {PERIOD})",
        f"rckp{copy} {n('ckp_src')} {n('ckp')} {CLOCK_SOURCE_OHM}",
        f"rckn{copy} {n('ckn_src')} {n('ckn')} {CLOCK_SOURCE_OHM}",
        f"xcw_ckp{copy} {n('ckp')} 0 cparasitic c={CLOCK_WIRE}",
        f"xcw_ckn{copy} {n('ckn')} 0 cparasitic c={CLOCK_WIRE}",
        "* data from cmos2cml, held during the clock edges",
        f"vap{copy} {n('ap_src')} 0 {start['vap']}",
        f"van{copy} {n('an_src')} 0 {start['van']}",
        f"vbp{copy} {n('bp_src')} 0 {start['vbp']}",
        f"vbn_in{copy} {n('bn_src')} 0 {start['vbn_in']}",
        f"rap{copy} {n('ap_src')} {n('ap')} {DATA_SOURCE_OHM}",
        f"ran{copy} {n('an_src')} {n('an')} {DATA_SOURCE_OHM}",
        f"rbp{copy} {n('bp_src')} {n('bp')} {DATA_SOURCE_OHM}",
        f"rbn{copy} {n('bn_src')} {n('bn')} {DATA_SOURCE_OHM}",
        f"{instance} {n('ckp')} {n('ckn')} {n('ap')} {n('an')} {n('bp')} {n('bn')} {n('outp')} {n('outn')} "
        f"vbp_data vbn vdd 0 {subcircuit}",
        "* route to the main predriver",
        f"xcw_routep{copy} {n('outp')} 0 cparasitic c={ROUTE_WIRE:.3g}",
        f"xcw_routen{copy} {n('outn')} 0 cparasitic c={ROUTE_WIRE:.3g}",
        f"xload{copy} {n('outp')} {n('outn')} {n('gp')} {n('gn')} vgp vgh vbn vdd 0 predriver "
        f"{predriver_params()['main']}",
        f"xcw_gp{copy} {n('gp')} 0 cparasitic c=400f",
        f"xcw_gn{copy} {n('gn')} 0 cparasitic c=400f",
        "",
    ]


def deck(header_path, netlist_path, schematic_path, vdd):
    ramp = CLOCK_RAMP
    width = PERIOD / 2 - ramp
    start = levels(vdd, 1, 1, 0)
    probes = " ".join(op_vectors())
    lines = [
        "sel_mcml delay and operating points",
        f".include {header_path}",
        f".include {netlist_path}",
        f".include {schematic_path}",
        "",
        "* supply and bias",
        "vvdd vdd 0 {vdd}",
        "iiref vdd iref 100u",
        "xbias iref vbn vdd 0 bias",
        "xrep_data vbn vbp_data vdd 0 replica_bias",
        "xgate_ref vbn vgp vgh vdd 0 gate_ref",
        "",
        *stage("", "xdut", "sel_mcml_schematic", start, ramp, width),
        *stage("_e", "xext", "sel_mcml", start, ramp, width),
        ".control",
        "set num_threads=1",
    ]
    for name, clock_high, data_a, data_b in STATES:
        lines += [alter(levels(vdd, clock_high, data_a, data_b)), "op",
                  f"echo state {name} >> {FIGURES}", f"print {probes} >> {FIGURES}"]
    balanced = levels(vdd, 1, 1, 0)
    balanced["vckp_dc"] = vdd - CLOCK_SWING / 2
    balanced["vckn_dc"] = vdd + CLOCK_SWING / 2
    lines += [alter(balanced), "op", f"echo state balanced >> {FIGURES}", f"print {probes} >> {FIGURES}"]

    # clock-to-output with a selected high and b low
    first_fall = CLOCK_START + PERIOD + ramp / 2
    rise = first_fall + PERIOD / 2
    stop = rise + PERIOD / 2 - ramp
    tail = "@n.xdut.xm0.nsg13_lv_nmos[vsat]"
    edge = 0.6 * 2 * CLOCK_SWING
    lines += [
        alter(start),
        f"save v(ckp) v(ckn) v(outp) v(outn) v(ckp_e) v(ckn_e) v(outp_e) v(outn_e) {tail}",
        f"tran 0.5p {stop:.6g} 0 1p",
        "let vck = v(ckp) - v(ckn)",
        "let vout = v(outp) - v(outn)",
        "let vck_e = v(ckp_e) - v(ckn_e)",
        "let vout_e = v(outp_e) - v(outn_e)",
        f"let tailsat = {tail}",
        f"meas tran delay_fall trig vck val=0 fall=1 td={first_fall - 0.2e-9:.6g} "
        f"targ vout val=0 fall=1 td={first_fall - 0.2e-9:.6g}",
        f"meas tran delay_rise trig vck val=0 rise=1 td={rise - 0.2e-9:.6g} "
        f"targ vout val=0 rise=1 td={rise - 0.2e-9:.6g}",
        f"meas tran netlist_fall trig vck_e val=0 fall=1 td={first_fall - 0.2e-9:.6g} "
        f"targ vout_e val=0 fall=1 td={first_fall - 0.2e-9:.6g}",
        f"meas tran netlist_rise trig vck_e val=0 rise=1 td={rise - 0.2e-9:.6g} "
        f"targ vout_e val=0 rise=1 td={rise - 0.2e-9:.6g}",
        f"meas tran edge_fall trig vck val={edge / 2:.6g} fall=1 td={first_fall - 0.2e-9:.6g} "
        f"targ vck val={-edge / 2:.6g} fall=1 td={first_fall - 0.2e-9:.6g}",
        f"meas tran edge_rise trig vck val={-edge / 2:.6g} rise=1 td={rise - 0.2e-9:.6g} "
        f"targ vck val={edge / 2:.6g} rise=1 td={rise - 0.2e-9:.6g}",
        f"meas tran tail_low min tailsat from={first_fall + CROSSING_GUARD:.6g} to={rise - CROSSING_GUARD:.6g}",
        f"meas tran tail_high min tailsat from={rise + CROSSING_GUARD:.6g} to={stop:.6g}",
        f"meas tran tail_before min tailsat from={first_fall - PERIOD / 2 + CROSSING_GUARD:.6g} "
        f"to={first_fall - CROSSING_GUARD:.6g}",
        f"echo state transient >> {FIGURES}",
        f"print delay_fall delay_rise netlist_fall netlist_rise edge_fall edge_rise tail_low tail_high "
        f"tail_before >> {FIGURES}",
        "rusage cputime",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse(log):
    """Values printed after each "state" marker, by state."""
    blocks, current = {}, None
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["state"] and len(words) == 2:
            current = blocks.setdefault(words[1], {})
            continue
        match = LINE.match(line)
        if match and current is not None:
            current[match.group(1).lower()] = float(match.group(2))
    return blocks


def operating_point(block):
    """The model's view of one state: device quantities by short name."""
    op = {}
    try:
        for short, path in MOS.items():
            op[short] = {q: block[f"@n.{path}.nsg13_lv_nmos[{q}]"] for q in MOS_QUANTITIES}
        for short, path in PMOS.items():
            op[short] = {q: block[f"@n.{path}.nsg13_lv_pmos[{q}]"] for q in MOS_QUANTITIES}
        for short, path in RPPD.items():
            op[short] = {"r_dc": block[f"@n.{path}.nr1[r_dc]"]}
        wires = {node: sum(block[f"@c.{path}.c1[capacitance]"] for path in paths)
                 for node, paths in WIRES.items()}
    except KeyError as missing:
        raise BenchError(f"the run printed no {missing}") from missing
    return op, wires


def swing_ratios(blocks):
    """Clock swing over the inner nodes' swing, and the predriver's over the selector's."""
    def swing(node, first, second):
        return abs(blocks[first][f"v({node})"] - blocks[second][f"v({node})"])
    inner = [swing(n, "ck1_a1", "ck0_a1") for n in ("xdut.na", "xdut.nb")]
    inner += [swing(n, "ck1_b1", "ck0_b1") for n in ("xdut.na", "xdut.nb")]
    output = [swing(n, "ck1_a1", "ck0_a1") for n in ("outp", "outn")]
    load = [swing(n, "ck1_a1", "ck0_a1") for n in ("xload.midp", "xload.midn")]
    return CLOCK_SWING / (sum(inner) / 4), sum(load) / sum(output)


def measure(header, netlist, vdd, rundir, cell=None):
    """Runs the schematic and the netlist's selector at one corner; returns the delay figures.

    cell replaces analog/sel_mcml.sp, for trying a sizing.
    """
    rundir = pathlib.Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    schematic_path = rundir / "sel_mcml_schematic.sp"
    schematic_path.write_text(schematic(cell))
    figures = rundir / FIGURES
    figures.unlink(missing_ok=True)
    spice.run(deck(pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve(),
                   schematic_path.resolve(), float(vdd)), rundir, name="selector")
    if not figures.exists():
        raise BenchError(f"the run in {rundir} wrote no {FIGURES}")
    blocks = parse(figures.read_text())
    for name in [s[0] for s in STATES] + ["balanced", "transient"]:
        if name not in blocks:
            raise BenchError(f"no {name} results in {rundir}")

    states, shares, margins = [], [], []
    for name, clock_high, data_a, data_b in STATES:
        if any(f"v({node})" not in blocks[name] for node in NODES):
            raise BenchError(f"the run printed no node voltages for {name}")
        op, wires = operating_point(blocks[name])
        states.append((op, data_a, data_b))
        off = op["m2" if clock_high else "m1"]["ids"]
        shares.append(100 * abs(off) / op["m0"]["ids"])
        margins.append(op["m0"]["vsat"])

    transient = blocks["transient"]
    try:
        rise, fall = transient["netlist_rise"], transient["netlist_fall"]
        schematic_rise, schematic_fall = transient["delay_rise"], transient["delay_fall"]
        edge = (transient["edge_rise"] + transient["edge_fall"]) / 2
        margins += [transient["tail_low"], transient["tail_high"], transient["tail_before"]]
    except KeyError as missing:
        raise BenchError(f"measurement {missing} did not run in {rundir}") from missing

    balanced, wires = operating_point(blocks["balanced"])
    for node, value in extracted_wires(netlist).items():
        wires[node] += value
    slope = 0.6 * 2 * CLOCK_SWING / edge
    ramp = mcml_delay.current_ramp(balanced["m0"]["ids"], balanced["m1"]["gm"],
                                   balanced["m2"]["gm"], slope)
    clock_gain, load_gain = swing_ratios(blocks)
    dip = sum(blocks[name]["v(xdut.tail)"] for name, *_ in STATES) / len(STATES) \
        - blocks["balanced"]["v(xdut.tail)"]
    model = mcml_delay.predict(states, wires, ramp, clock_gain, load_gain, max(dip, 0.0))

    transistor = (rise + fall) / 2
    predicted = model["tpd"]
    return {
        "predicted_ps": predicted * 1e12,
        "transistor_ps": transistor * 1e12,
        "transistor_rise_ps": rise * 1e12,
        "transistor_fall_ps": fall * 1e12,
        "schematic_ps": (schematic_rise + schematic_fall) / 2 * 1e12,
        "transistor_max_ps": max(rise, fall) * 1e12,
        "sel_delay_error_pct": 100 * abs(predicted - transistor) / transistor,
        "sel_delay_error_signed_pct": 100 * (predicted - transistor) / transistor,
        "tau_o_ps": model["tau_o"] * 1e12,
        "tau_a_ps": model["tau_a"] * 1e12,
        "step_ps": model["step"] * 1e12,
        "slope_ps": model["slope"] * 1e12,
        "tail_ps": model["tail"] * 1e12,
        "tail_dip_v": dip,
        "current_ramp_ps": ramp * 1e12,
        "clock_edge_ps": edge * 1e12,
        "wire_outp_ff": wires["outp"] * 1e15,
        "wire_na_ff": wires["na"] * 1e15,
        "wire_tail_ff": wires["tail"] * 1e15,
        "co_ff": model["co"] * 1e15,
        "ca_ff": model["ca"] * 1e15,
        "gdp_ms": model["gdp"] * 1e3,
        "gm_ms": model["gm"] * 1e3,
        "clock_gain": clock_gain,
        "load_gain": load_gain,
        "tail_vds_margin_v": min(margins),
        "clock_off_share_pct": max(shares),
    }


def main(argv):
    parser = argparse.ArgumentParser(description="selector delay at one corner")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--cell", help="a sel_mcml file to try instead of analog/sel_mcml.sp")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    text, corner = spice.header(args.corner, args.temp, args.vdd)
    (out / "header.spice").write_text(text)
    (out / "cells.spice").write_text(spice.leaf_netlist())
    figures = measure(out / "header.spice", out / "cells.spice", corner["vdd"], out, args.cell)
    for name, number in figures.items():
        print(f"{name} = {number:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
