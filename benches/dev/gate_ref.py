#!/usr/bin/env python3
"""gate_ref and the output stage at one point: margins in traffic, return loss, loop gains, start-up."""

import argparse
import json
import pathlib
import re
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import blocks, spice  # noqa: E402
from model import channel, ffe  # noqa: E402

UI = 500e-12
EDGE = 45e-12
SELECTOR_OHM = 400
SETTLE = 3e-9               # first bit held while the loops settle from the operating point
BITS = 36
TAPS = {"taps_off": (0, 0), "trained": (1, 18), "boost": (10, 18)}
BLOCKS = ["bias", "replica_bias", "predriver", "gate_ref", "driver", "term", "pad_esd"]
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def prbs7(count, seed=0x5A):
    state, bits = seed, []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def pwl(bits, high, low, start):
    """Selector-like output: one level a bit, linear edges of EDGE centred on the bit boundary."""
    points = [(0.0, high if bits[0] else low)]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        t = start + index * UI
        points.append((t - EDGE / 2, high if bits[index - 1] else low))
        points.append((t + EDGE / 2, high if bits[index] else low))
    return "pwl(" + " ".join(f"{t:.4e} {v:.4f}" for t, v in points) + ")"


def fixture(folder, point, term, taps, streams=None, swing=1.0, gate_ref=None, driver=None):
    """Bias, predrivers with their headers, gate_ref, driver, terminations and pads.

    streams maps each tap to its bit list (static +1 when None); gate_ref and driver replace
    those blocks' text.
    """
    header, corner = spice.header(*point)
    vdd = corner["vdd"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    replaced = {"gate_ref": gate_ref, "driver": driver}
    cells = [name for name in BLOCKS if replaced.get(name) is None]
    (folder / "cells.spice").write_text(
        spice.leaf_netlist(cells) + "".join(text for text in replaced.values() if text))
    pre, post = taps
    lines = [".include header.spice", ".include cells.spice",
             f"vdd vdd 0 {vdd}", f"vddb vddb 0 {vdd}",
             "iiref vddb iref 100u", "rrefsrc vddb iref 1meg",
             "xbias iref vbn vdd 0 bias",
    if swing != 1.0:
        lines += [f"iiref_top vddb iref_top {100e-6 * swing:g}", "rrefsrc_top vddb iref_top 1meg",
                  "xbias_top iref_top vbn_out vdd 0 bias"]
        out_bias = "vbn_out"
    else:
        out_bias = "vbn"
    lines.append(f"xgate_ref {out_bias} vgp vgh vdd 0 gate_ref")
    params = blocks.predriver_params()
    for tap in ("pre", "main", "post"):
        high, low = vdd, vdd - 0.4
        if streams is None:
            wave_p, wave_n = high, low
        else:
            wave_p = pwl(streams[tap], high, low, SETTLE)
            wave_n = pwl([1 - b for b in streams[tap]], high, low, SETTLE)
        lines += [f"vs{tap}p s{tap}p_src 0 {wave_p}", f"rs{tap}p s{tap}p_src s{tap}p {SELECTOR_OHM}",
                  f"vs{tap}n s{tap}n_src 0 {wave_n}", f"rs{tap}n s{tap}n_src s{tap}n {SELECTOR_OHM}",
                  f"cs{tap}p s{tap}p 0 6f", f"cs{tap}n s{tap}n 0 6f",
                  f"xpd_{tap} s{tap}p s{tap}n g{tap}p g{tap}n vgp vgh vbn vdd 0 predriver "
                  f"{params[tap]}"]
    lines.append(blocks.code_sources({"term": term, "pre": pre, "post": post,
                                      "main": ffe.UNITS - 1 - pre - post}, vdd))
    lines += ["xdrv gmainp gmainn gprep gpren gpostp gpostn", f"+ {blocks.enable_ports()}",
              f"+ padp padn vgh {out_bias} vdd 0 driver",
              "xterm term5 term4 term3 term2 term1 term0 padp padn vdd 0 term",
              "xpadp padp vdd 0 pad_esd", "xpadn padn vdd 0 pad_esd"]
    return lines, vdd


def term_code(folder, point):
    header, corner = spice.header(*point)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(spice.leaf_netlist(["term"]))
    legs = blocks.term_sweep(folder / "header.spice", folder / "cells.spice", corner["vdd"], folder)
    return int(np.argmin(np.abs(legs - 50.0)))


def read_values(log):
    return {m.group(1): float(m.group(2)) for m in map(VALUE.match, log.splitlines()) if m}


DEVICE = "@n.{}.nsg13_lv_nmos[{}]"
PROBES = {
    "sw_p": "xdrv.xmain_u1.xsw_p", "sw_n": "xdrv.xmain_u1.xsw_n", "dac": "xdrv.xmain_u1.xsrc",
    "fixed_p": "xdrv.xmain_fixed_p", "fixed_n": "xdrv.xmain_fixed_n", "fixed": "xdrv.xmain_fixed",
    "post_dac": "xdrv.xpost_u1.xsrc", "rep_sw": "xgate_ref.xrep_sw", "rep_dac": "xgate_ref.xrep_dac",
}


def traffic(folder, point, term, taps, swing, max_step):
    bits = prbs7(BITS + 2)
    streams = {"pre": bits[2:], "main": bits[1:-1], "post": bits[:-2]}
    lines, vdd = fixture(folder, point, term, taps, streams, swing)
    lines.insert(0, "* gate_ref and the output stage in traffic")
    lines += [channel.ladder_subckt(), "xch padp padn rxp rxn 0 channel", "rrx rxp rxn 100",
              "crxp rxp 0 200f", "crxn rxn 0 200f"]
    vectors = ["v(vgh)", "v(vgp)", "v(padp)", "v(padn)", "v(gmainp)", "v(gmainn)", "v(rxp)", "v(rxn)"]
    vectors += [DEVICE.format(path, "vsat") for path in PROBES.values()]
    stop = SETTLE + BITS * UI
    lines += [".save " + " ".join(vectors), ".control", "set num_threads=1", "op",
              f"let op_vgh = v(vgh)", "print op_vgh",
              f"tran 2p {stop:g} 0 {max_step:g}",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata traffic.txt " + " ".join(vectors), "rusage all", ".endc", ".end"]
    started = time.process_time()
    spice.run("\n".join(lines) + "\n", folder, name="traffic")
    cpu = spice.cpu_seconds(started)
    data = spice.read_columns(folder / "traffic.txt")
    t = data["time"]
    keep = t > SETTLE - 0.2e-9
    col = {name: data[DEVICE.format(path, "vsat")][keep] for name, path in PROBES.items()}
    gate = (data["v(gmainp)"] - data["v(gmainn)"])[keep]
    # settled: the middle 200 ps of each bit at the switch gates, which lag the selector by
    # about 100 ps; the crossings are reported apart
    phase = np.mod(t[keep] - SETTLE - 100e-12, UI)
    settled = (phase > 150e-12) & (phase < 350e-12)
    on_p, on_n = settled & (gate > 0.3), settled & (gate < -0.3)
    pad_low = np.minimum(data["v(padp)"], data["v(padn)"])[keep]
    vgh = data["v(vgh)"][keep]
    return {
        "vgh_mean_v": float(vgh.mean()), "vgh_ripple_mvpp": 1e3 * float(vgh.max() - vgh.min()),
        "vgp_mean_v": float(data["v(vgp)"][keep].mean()),
        "pad_low_below_vdd_v": float(vdd - pad_low.min()),
        "switch_margin_min_v": float(min(col["sw_p"][on_p].min(), col["sw_n"][on_n].min(),
                                         col["fixed_p"][on_p].min(), col["fixed_n"][on_n].min())),
        "dac_margin_min_v": float(min(col["dac"][on_p | on_n].min(), col["fixed"][on_p | on_n].min())),
        "dac_margin_crossing_min_v": float(min(col["dac"].min(), col["fixed"].min())),
        "post_dac_margin_min_v": float(col["post_dac"].min()) if taps[1] else None,
        "replica_switch_margin_v": float(col["rep_sw"].mean()),
        "replica_dac_margin_v": float(col["rep_dac"].mean()),
        "cpu_s": cpu,
    }


def static(folder, point, term, swing):
    """Operating point at taps off: vgh, the replica's margins and the real stack's."""
    lines, vdd = fixture(folder, point, term, (0, 0), None, swing)
    lines.insert(0, "* gate_ref operating point")
    lines.append(f"rload padp padn {channel.dc_load_ohm():g}")
    lets = {"vgh": "v(vgh)", "vgp": "v(vgp)", "pad_low": "v(padn)",
            "rep_switch": DEVICE.format("xgate_ref.xrep_sw", "vsat"),
            "rep_dac": DEVICE.format("xgate_ref.xrep_dac", "vsat"),
            "rep_pad": "v(xgate_ref.pad_rep)",
            "switch": DEVICE.format("xdrv.xmain_fixed_p", "vsat"),
            "dac": DEVICE.format("xdrv.xmain_fixed", "vsat"),
            "gate_ref_ua": "-1e6*i(vgate_ref)",
            "rep_ua": "1e6*" + DEVICE.format("xgate_ref.xrep_dac", "ids"),
            "unit_ua": "1e6*" + DEVICE.format("xdrv.xmain_fixed", "ids")}
    text = "\n".join(lines).replace(
        " vgh vdd 0 gate_ref", " vgh vdd_gate_ref 0 gate_ref")
    text += f"\nvgate_ref vdd_gate_ref 0 {vdd}\n"
    body = [".control", "op"] + [f"let {k} = {v}" for k, v in lets.items()]
    body += [f"print {' '.join(lets)}", ".endc", ".end"]
    values = read_values(spice.run(text + "\n".join(body) + "\n", folder, name="static"))
    return {f"static_{k}": values[k] for k in lets}


def loop_text():
    """gate_ref with the gates that sense vgh taken out to a port, for a voltage injection."""
    text = (ROOT / "analog" / "gate_ref.sp").read_text()
    text = text.replace(".subckt gate_ref vbn vgp vgh vdd vss", ".subckt gate_ref vbn vgp vgh vdd vss vgh_sense")
    text, count = re.subn(r"^(x\w+ \S+) vgh (\S+ vss sg13_lv_nmos)", r"\1 vgh_sense \2", text, flags=re.M)
    if count != 1:
        raise RuntimeError(f"gate_ref.sp has {count} nmos gates on vgh, not the replica switch alone")
    return text


def loop(folder, point, term, swing):
    lines, vdd = fixture(folder, point, term, (0, 0), None, swing, gate_ref=loop_text())
    lines = [line.replace("vgh vdd 0 gate_ref", "vgh vdd 0 vgh_sense gate_ref") for line in lines]
    lines.insert(0, "* gate_ref loop gain, voltage injection at the sense gate")
    lines.append(f"rload padp padn {channel.dc_load_ohm():g}")
    lines += ["vinject vgh_sense vgh dc 0 ac 1", ".control", "op", "let vgh_op = v(vgh)", "print vgh_op",
              "ac dec 40 1k 3g",
              "let gain = -v(vgh)/v(vgh_sense)",
              "let gain_re = real(gain)", "let gain_im = imag(gain)",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata loop.txt gain_re gain_im", ".endc", ".end"]
    values = read_values(spice.run("\n".join(lines) + "\n", folder, name="loop"))
    data = spice.read_columns(folder / "loop.txt")
    return {"loop_vgh_v": values["vgh_op"], **loop_figures(data["frequency"], data["gain_re"] + 1j * data["gain_im"])}


def loop_figures(freq, gain):
    """DC gain, unity-gain frequency and phase margin; a loop under unity gain has no crossing."""
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    figures = {"loop_dc_gain_db": float(20 * np.log10(magnitude[0])), "loop_ugf_mhz": None, "loop_pm_deg": None}
    above = magnitude >= 1
    if above[0]:
        cross = int(np.argmin(above))
        if cross > 0:
            f0, f1 = np.log(freq[cross - 1]), np.log(freq[cross])
            m0, m1 = np.log(magnitude[cross - 1]), np.log(magnitude[cross])
            ugf = np.exp(f0 + (f1 - f0) * m0 / (m0 - m1))
            figures["loop_ugf_mhz"] = float(ugf / 1e6)
            figures["loop_pm_deg"] = float(180 + np.degrees(np.interp(np.log(ugf), np.log(freq), phase)))
    # Above about 1 GHz the injection source sees the sense gates' own capacitance, so the
    # reading there is not a loop gain and is left out.
    band = above & (freq < 1e9)
    figures["loop_phase_min_deg"] = float(180 + np.degrees(phase[band]).min()) if band.any() else None
    return figures


def vdac_text():
    """The driver with an injection source between its reference load and the servo's follower."""
    text = (ROOT / "analog" / "driver.sp").read_text()
    text, count = re.subn(r"^xfollow_ref vdd ref_top ", "xfollow_ref vdd ref_top_in ", text, flags=re.M)
    if count != 1:
        raise RuntimeError("no xfollow_ref on ref_top in driver.sp")
    return text.replace(".ends driver\n", "vbreak ref_top_in ref_top dc 0 ac 1\n.ends driver\n")


def vdac(folder, point, term, swing):
    """Loop gain of the driver's vdac servo, the unit gates and decoupling as they are."""
    lines, vdd = fixture(folder, point, term, (0, 0), None, swing, driver=vdac_text())
    lines.insert(0, "* driver vdac servo loop gain")
    lines.append(f"rload padp padn {channel.dc_load_ohm():g}")
    lines += [".control", "op", "let vdac_op = v(xdrv.vdac)", "print vdac_op", "ac dec 40 1k 3g",
              "let gain = -v(xdrv.ref_top)/v(xdrv.ref_top_in)",
              "let gain_re = real(gain)", "let gain_im = imag(gain)",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata loop.txt gain_re gain_im", ".endc", ".end"]
    values = read_values(spice.run("\n".join(lines) + "\n", folder, name="vdac"))
    data = spice.read_columns(folder / "loop.txt")
    figures = loop_figures(data["frequency"], data["gain_re"] + 1j * data["gain_im"])
    return {"vdac_v": values["vdac_op"], **{k.replace("loop_", "vdac_loop_"): v for k, v in figures.items()}}


def startup(folder, point, term, swing):
    """Supply ramped from zero in 100 ns with static data; vgh at 600 ns and 1 us, to hold against the operating point."""
    lines, vdd = fixture(folder, point, term, (0, 0), None, swing)
    lines.insert(0, "* gate_ref start-up")
    lines = [re.sub(r"^vdd vdd 0 .*", f"vdd vdd 0 pwl(0 0 100n {vdd})", line) for line in lines]
    lines = [re.sub(r"^vddb vddb 0 .*", f"vddb vddb 0 pwl(0 0 100n {vdd})", line) for line in lines]
    lines = [re.sub(r"^(vs\w+ \S+ 0 )(\S+)$", lambda m: f"{m.group(1)}pwl(0 0 100n {m.group(2)})", line)
             for line in lines]
    lines.append(f"rload padp padn {channel.dc_load_ohm():g}")
    lines += [".control", "tran 100p 1u 0 1n uic",
              "meas tran vgh_end find v(vgh) at=1u", "meas tran vgh_600n find v(vgh) at=600n",
              "meas tran vgp_end find v(vgp) at=1u", ".endc", ".end"]
    values = read_values(spice.run("\n".join(lines) + "\n", folder, name="startup"))
    return {"startup_vgh_1us": values.get("vgh_end"), "startup_vgh_600ns": values.get("vgh_600n"),
            "startup_vgp_1us": values.get("vgp_end")}


def return_loss(folder, point, term, taps):
    header, corner = spice.header(*point)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(spice.leaf_netlist(BLOCKS))
    pre, post = taps
    result = blocks.return_loss(folder / "header.spice", folder / "cells.spice", term,
                                {"pre": pre, "post": post, "main": ffe.UNITS - 1 - pre - post},
                                corner["vdd"], folder)
    return result


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("what", choices=("static", "traffic", "rl", "loop", "vdac", "startup", "all"))
    ap.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    ap.add_argument("--temp", type=float)
    ap.add_argument("--vdd", type=float)
    ap.add_argument("--passives", choices=("typ", "wcs", "bcs"))
    ap.add_argument("--swing", type=float, default=1.0,
                    help="driver and gate_ref fed from a bias copy at this multiple of 100 uA")
    ap.add_argument("--taps", default="taps_off,trained", help="tap settings for traffic and rl")
    ap.add_argument("--max-step", type=float, default=10e-12)
    ap.add_argument("--out", required=True)
    args = ap.parse_args(argv)
    out = pathlib.Path(args.out).resolve()
    point = (args.corner, args.temp, args.vdd, args.passives)
    figures = {"term_code": term_code(out / "term", point)}
    term = figures["term_code"]
    what = ("static", "loop", "vdac", "traffic", "rl") if args.what == "all" else (args.what,)
    for item in what:
        if item == "static":
            figures.update(static(out / "static", point, term, args.swing))
        elif item == "loop":
            figures.update(loop(out / "loop", point, term, args.swing))
        elif item == "vdac":
            figures.update(vdac(out / "vdac", point, term, args.swing))
        elif item == "startup":
            figures.update(startup(out / "startup", point, term, args.swing))
        elif item == "traffic":
            for name in args.taps.split(","):
                result = traffic(out / f"traffic_{name}", point, term, TAPS[name], args.swing, args.max_step)
                figures.update({f"{name}_{k}": v for k, v in result.items()})
        elif item == "rl":
            for name in args.taps.split(","):
                result = return_loss(out / f"rl_{name}", point, term, TAPS[name])
                figures.update({f"{name}_{k}": v for k, v in result.items()})
    text = json.dumps(figures, indent=1)
    (out / f"{args.what}.json").write_text(text)
    print(text)


if __name__ == "__main__":
    main(sys.argv[1:])
