#!/usr/bin/env python3
"""IBIS view and AMI parameter file of the lane's pads from transistor runs of the output stage."""

import argparse
import pathlib
import re
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks, spice  # noqa: E402
from model import ami, ffe  # noqa: E402

FOLDER = ROOT / "ibis"
IBS_NAME = "kirlinedriver.ibs"
AMI_NAME = "kld_tx.ami"
LIBRARY_NAME = "kld_tx.so"
OUTPUT = FOLDER / IBS_NAME
RUNDIR = ROOT / "build" / "ibis" / "run"
IBIS_VERSION = "5.1"        # the first version with AMI_Version, and no keyword used is newer
COLUMNS = (("typ", "tt"), ("min", "ss"), ("max", "ff"))
BLOCKS = ("bias", "replica_bias", "gate_ref", "predriver", "driver", "term", "pad_esd")
TAPS_OFF = {"pre": 0, "post": 0, "main": 63}
MODEL = "kld_tx"
TERM_TARGET = 50.0

# V-I tables share one voltage column that spans -VDD to 2 VDD at every corner
GRID_START = -1.28
GRID_STEP = 0.04
GRID_POINTS = 96

# main predriver input: a selector-like source, as in the blocks bench
SOURCE_OHM = blocks.PREDRIVER_SOURCE_OHM
EDGE = blocks.PREDRIVER_RAMP
SWING = 0.4

FIXTURE_OHM = 50.0
EDGE_START = 0.2e-9
WINDOW = 1.0e-9
WAVE_STEP = 5e-12
MAX_STEP = 5e-12
CCOMP_FREQUENCY = 1e9
VDIFF = 0.1
# the GND fixture pulls both pads low, where the off switch conducts into the shared tail more
# than in the sweeps with the other pad on its own termination, hence the wider limit
CHECK_AMPERE = {"gnd": 2e-3, "vdd": 0.3e-3}


class IbisError(RuntimeError):
    pass


def grid(start=GRID_START, step=GRID_STEP, points=GRID_POINTS):
    return np.round(start + step * np.arange(points), 6)


def input_levels(vdd, state):
    """Bench levels of the main predriver input; 'low' turns padp's switch on."""
    if state not in ("low", "high"):
        raise IbisError(f"no pad state {state!r}")
    low = vdd - SWING
    return (low, vdd) if state == "low" else (vdd, low)


def stage(header, netlist, vdd, term, main_p, main_n):
    """The output stage as tx_lane joins it, padp's three blocks reached through current probes.

    main_p and main_n are the bench source values on the main predriver's inputs. The pre and
    post predrivers carry a static bit, because their DACs are off with the taps off.
    """
    low = vdd - SWING
    predrivers = blocks.predriver_params()
    return [
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        f"vddb vddb 0 {vdd}",
        "* 100 uA reference through 1 Mohm",
        "iiref vddb iref 100u",
        "rrefsrc vddb iref 1meg",
        "xbias iref vbn vdd 0 bias",
        "xcw_vbn vbn 0 cparasitic c=200f",
        "xgate_ref vbn vgp vgh vdd 0 gate_ref",
        "* selector-like sources on the predriver inputs",
        f"vsmain_p smain_p_src 0 {main_p}",
        f"vsmain_n smain_n_src 0 {main_n}",
        f"rsmain_p smain_p_src smain_p {SOURCE_OHM}",
        f"rsmain_n smain_n_src smain_n {SOURCE_OHM}",
        f"vspre_p spre_p_src 0 {vdd}",
        f"vspre_n spre_n_src 0 {low}",
        f"rspre_p spre_p_src spre_p {SOURCE_OHM}",
        f"rspre_n spre_n_src spre_n {SOURCE_OHM}",
        f"vspost_p spost_p_src 0 {vdd}",
        f"vspost_n spost_n_src 0 {low}",
        f"rspost_p spost_p_src spost_p {SOURCE_OHM}",
        f"rspost_n spost_n_src spost_n {SOURCE_OHM}",
        *[f"xcw_{node} {node} 0 cparasitic c=6f" for node in
          ("spre_p", "spre_n", "smain_p", "smain_n", "spost_p", "spost_n")],
        f"xpd_pre spre_p spre_n gpre_p gpre_n vgp vgh vbn vdd 0 predriver {predrivers['pre']}",
        f"xpd_main smain_p smain_n gmain_p gmain_n vgp vgh vbn vdd 0 predriver {predrivers['main']}",
        f"xpd_post spost_p spost_n gpost_p gpost_n vgp vgh vbn vdd 0 predriver {predrivers['post']}",
        blocks.code_sources({"term": term, **TAPS_OFF}, vdd),
        "* output stage, padp's driver, termination and pad each through a probe",
        "xdrv gmain_p gmain_n gpre_p gpre_n gpost_p gpost_n",
        f"+ {blocks.enable_ports()}",
        "+ drvp padn vgh vbn vdd 0 driver",
        "xterm term5 term4 term3 term2 term1 term0 trmp padn vdd 0 term",
        "xpadp esdp vdd 0 pad_esd",
        "xpadn padn vdd 0 pad_esd",
        "vdrvp padp drvp 0",
        "vtrmp padp trmp 0",
        "vesdp padp esdp 0",
    ]


def control():
    # plain Newton never reaches this stage's operating point from scratch, so skip to gmin stepping
    return [".control", "option noopiter"]


def state_alters(vdd, state):
    main_p, main_n = input_levels(vdd, state)
    return [f"alter vsmain_p dc={main_p}", f"alter vsmain_n dc={main_n}"]


# V-I sweeps and pad capacitance

PROBES = ("v(padp)", "i(vdrvp)", "i(vtrmp)", "i(vesdp)")


def sweeps(vdd, start=GRID_START, step=GRID_STEP, points=GRID_POINTS):
    """The three sweeps of padp, as (name, state, table voltages, pad voltages).

    Pulldown and GND clamp are read against ground, pullup and POWER clamp against VDD.
    """
    table = grid(start, step, points)
    return [
        ("low_ground", "low", table, table),
        ("high_ground", "high", table, table),
        ("high_supply", "high", table, np.round(vdd - table, 6)),
    ]


def pad_levels(vdd):
    """padp's design levels on the 50 ohm fixture to VDD, where its capacitance is read."""
    return {"high": vdd, "low": vdd - blocks.I_T * FIXTURE_OHM / 2}


def pad_deck(header, netlist, vdd, term, plan):
    lines = ["* ibis v-i sweeps and capacitance of padp",
             *stage(header, netlist, vdd, term, *input_levels(vdd, "low")),
             "vpad padp 0 dc 0 ac 1", *control(), "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for name, state, _, pads in plan:
        first, last = min(pads), max(pads)
        step = (last - first) / (len(pads) - 1)
        lines += state_alters(vdd, state)
        lines += [f"dc vpad {first:.6f} {last + step / 4:.6f} {step:.6f}",
                  f"wrdata {name}.txt {' '.join(PROBES)}"]
    for state, level in pad_levels(vdd).items():
        lines += state_alters(vdd, state)
        lines += [f"alter vpad dc={level:.6f}",
                  f"ac lin 1 {CCOMP_FREQUENCY:g} {CCOMP_FREQUENCY:g}",
                  f"let ccomp_{state} = imag(i(vdrvp) + i(vtrmp) + i(vesdp))/(2*pi*{CCOMP_FREQUENCY:g})",
                  f"print ccomp_{state}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path, pads):
    """Probe currents at the planned pad voltages, in the plan's order."""
    columns = spice.read_columns(path)
    missing = [name for name in PROBES if name not in columns]
    if missing:
        raise IbisError(f"{path} holds no {missing}")
    swept = columns["v(padp)"]
    order = np.argsort(pads)
    if swept.size != pads.size or np.max(np.abs(swept - pads[order])) > 1e-6:
        raise IbisError(f"{path} does not hold the planned pad voltages")
    back = np.argsort(order)
    return {name: columns[name][back] for name in PROBES[1:]}


def split_tables(runs):
    """The four V-I tables, current into the pin, from the three sweeps.

    The termination leg goes into both pullup and pulldown. The clamps carry the pad's diodes
    and the driver with its switch off; the GND clamp takes them up to VDD/2 on the pad and the
    POWER clamp above, so each state's tables sum to exactly the current the sweep found.
    """
    low, high, supply = runs["low_ground"], runs["high_ground"], runs["high_supply"]
    return {
        "pulldown": low["i(vtrmp)"] + low["i(vdrvp)"] - high["i(vdrvp)"],
        "pullup": supply["i(vtrmp)"],
        "off_ground": high["i(vesdp)"] + high["i(vdrvp)"],
        "off_supply": supply["i(vesdp)"] + supply["i(vdrvp)"],
    }


def clamps(tables, table, vdd):
    """GND and POWER clamp columns for one corner, split at VDD/2 on the pad."""
    gnd = np.where(table <= vdd / 2, tables["off_ground"], 0.0)
    power = np.where(vdd - table > vdd / 2, tables["off_supply"], 0.0)
    return gnd, power


def pad_runs(header, netlist, vdd, term, rundir, start=GRID_START, step=GRID_STEP, points=GRID_POINTS):
    """V-I tables on the planned voltages, and padp's capacitance at 1 GHz high and low (farad)."""
    plan = sweeps(vdd, start, step, points)
    log = spice.run(pad_deck(header, netlist, vdd, term, plan), rundir, name="pad")
    runs = {name: read_sweep(pathlib.Path(rundir) / f"{name}.txt", pads) for name, _, _, pads in plan}
    tables = split_tables(runs)
    tables["gnd_clamp"], tables["power_clamp"] = clamps(tables, plan[0][2], vdd)
    tables["voltage"] = plan[0][2]
    capacitance = blocks.read_values(log, ("ccomp_high", "ccomp_low"))
    if not all(20e-15 < value < 5e-12 for value in capacitance.values()):
        raise IbisError(f"pad capacitance out of range: {capacitance}")
    return tables, capacitance


# waveforms

def wave_deck(header, netlist, vdd, term, fixture):
    """padp rises at EDGE_START and falls a WINDOW later; both pads are on their own fixture."""
    low, high = input_levels(vdd, "low")
    rise, fall = EDGE_START, EDGE_START + WINDOW
    stop = EDGE_START + 2 * WINDOW
    p = f"pwl(0 {low} {rise:g} {low} {rise + EDGE:g} {high} {fall:g} {high} {fall + EDGE:g} {low})"
    n = f"pwl(0 {high} {rise:g} {high} {rise + EDGE:g} {low} {fall:g} {low} {fall + EDGE:g} {high})"
    lines = [
        "* ibis waveforms of padp",
        *stage(header, netlist, vdd, term, p, n),
        f"vfixture fixture 0 {fixture}",
        f"rfixture_p padp fixture {FIXTURE_OHM:g}",
        f"rfixture_n padn fixture {FIXTURE_OHM:g}",
        *control(),
        "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
        f"tran 1p {stop:g} 0 {MAX_STEP:g}",
        "wrdata wave.txt v(padp) v(padn)",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def edge_time(t, v, rising):
    """20-80% time of one edge, levels taken from the first and last samples."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3 or not np.all(np.isfinite(v)) \
            or not np.all(np.diff(t) > 0):
        raise IbisError("edge samples are missing or garbled")
    start, end = v[0], v[-1]
    if (end > start) != rising or abs(end - start) < 1e-3:
        raise IbisError(f"expected a {'rising' if rising else 'falling'} edge, got {start:.4f} V to {end:.4f} V")
    share = (v - start) / (end - start)
    times = []
    for level in (0.2, 0.8):
        index = np.nonzero(share >= level)[0][0]
        fraction = (level - share[index - 1]) / (share[index] - share[index - 1])
        times.append(t[index - 1] + fraction * (t[index] - t[index - 1]))
    return times[1] - times[0]


def waveforms(header, netlist, vdd, term, fixture, rundir):
    """padp's rising and falling waveforms on one fixture, sampled from each bench edge's start."""
    spice.run(wave_deck(header, netlist, vdd, term, fixture), rundir, name="wave")
    columns = spice.read_columns(pathlib.Path(rundir) / "wave.txt")
    t, pad = columns["time"], columns["v(padp)"]
    if t[-1] < EDGE_START + 2 * WINDOW - 1e-12:
        raise IbisError(f"the transient in {rundir} stopped early")
    samples = np.round(np.arange(0, WINDOW + WAVE_STEP / 2, WAVE_STEP), 15)
    result = {"time": samples}
    for name, start, rising in (("rising", EDGE_START, True), ("falling", EDGE_START + WINDOW, False)):
        keep = (t >= start) & (t <= start + WINDOW)
        result[name] = np.interp(start + samples, t, pad)
        result[f"{name}_edge"] = edge_time(t[keep], pad[keep], rising)
        result[f"{name}_swing"] = abs(pad[keep][-1] - pad[keep][0])
    return result


# termination code

def nearest_code(legs, target=TERM_TARGET):
    legs = np.asarray(legs, dtype=float)
    if legs.ndim != 1 or legs.size == 0 or not np.all(np.isfinite(legs)):
        raise IbisError("termination legs are missing or garbled")
    return int(np.argmin(np.abs(legs - target)))


def term_code(header, netlist, vdd, rundir):
    """The code whose leg is nearest 50 ohm at this corner, and that leg."""
    legs = blocks.term_sweep(header, netlist, vdd, rundir)
    code = nearest_code(legs)
    return code, float(legs[code])


# one corner

def corner_inputs(corner, rundir):
    rundir = pathlib.Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    text, values = spice.header(corner)
    header = rundir / "header.spice"
    header.write_text(text)
    netlist = rundir / "cells.spice"
    netlist.write_text(spice.leaf_netlist(BLOCKS))
    return header, netlist, values


def fixture_check(iv, wave, fixture, vdd):
    """Current at each waveform's settled level, from the V-I tables and from the fixture, amperes.

    A table that disagrees with the transient's own end point means a sign, a reference or a state
    went wrong between the runs.
    """
    table = iv["voltage"]
    result = {}
    for edge, side in (("rising", "pullup"), ("falling", "pulldown")):
        pad = wave[edge][-1]
        if side == "pullup":
            drive = np.interp(vdd - pad, table, iv["pullup"])
        else:
            drive = np.interp(pad, table, iv["pulldown"])
        tables = drive + np.interp(pad, table, iv["gnd_clamp"]) + np.interp(vdd - pad, table, iv["power_clamp"])
        result[edge] = {"level": float(pad), "tables": float(tables),
                        "fixture": float((fixture - pad) / FIXTURE_OHM), "drive": float(drive)}
    return result


def run_corner(corner, rundir):
    header, netlist, values = corner_inputs(corner, rundir)
    vdd = values["vdd"]
    code, leg = term_code(header, netlist, vdd, rundir / "term")
    result = {"corner": corner, "vdd": vdd, "temp": values["temp"], "term": code, "leg_ohm": leg}
    result["swing_mvppd"] = blocks.drive(header, netlist, code, vdd, rundir / "drive")["swing_mvppd"]
    result["iv"], result["ccomp"] = pad_runs(header, netlist, vdd, code, rundir / "pad")
    for name, fixture in (("gnd", 0.0), ("vdd", vdd)):
        wave = waveforms(header, netlist, vdd, code, fixture, rundir / f"wave_{name}")
        wave["check"] = fixture_check(result["iv"], wave, fixture, vdd)
        for edge in ("rising", "falling"):
            check = wave["check"][edge]
            if abs(check["tables"] - check["fixture"]) > CHECK_AMPERE[name]:
                raise IbisError(f"{corner}, {name} fixture, {edge}: the V-I tables give {check['tables']:.4e} A "
                                f"at the settled level, the fixture {check['fixture']:.4e} A")
        result[f"wave_{name}"] = wave
    return result


# the file

def row(first, values, first_format="{:9.4f}", value_format="{:13.4e}"):
    return " " + first_format.format(first) + "".join(value_format.format(value) for value in values)


def iv_rows(corners, key):
    table = corners[0]["iv"]["voltage"]
    lines = ["| voltage        I(typ)       I(min)       I(max)"]
    for index, voltage in enumerate(table):
        lines.append(row(voltage, [corner["iv"][key][index] for corner in corners]))
    return lines


def wave_rows(corners, fixture, edge):
    lines = [f"R_fixture = {FIXTURE_OHM:g}"]
    if fixture == "gnd":
        lines += ["V_fixture = 0.0", "V_fixture_min = 0.0", "V_fixture_max = 0.0"]
    else:
        lines += [f"V_fixture = {corners[0]['vdd']:g}", f"V_fixture_min = {corners[1]['vdd']:g}",
                  f"V_fixture_max = {corners[2]['vdd']:g}"]
    lines.append("| time           V(typ)       V(min)       V(max)")
    times = corners[0][f"wave_{fixture}"]["time"]
    for index, moment in enumerate(times):
        levels = [corner[f"wave_{fixture}"][edge][index] for corner in corners]
        lines.append(row(moment, levels, "{:11.3e}", "{:13.5f}"))
    return lines


def ramp_ratio(wave, edge):
    return f"{0.6 * wave[f'{edge}_swing']:.4f}/{1e12 * wave[f'{edge}_edge']:.2f}p"


def vmeas(corners):
    wave = corners[0]["wave_vdd"]
    return 0.5 * (wave["rising"][0] + wave["rising"][-1])


def ibis_text(corners):
    typ = corners[0]
    notes = [
        "Generated by make ibis from tools/ibis.py. Not to be edited by hand.",
        "Die-level view of one lane's pad pair: driver, terminations and ESD",
        "pads from ngspice runs of the transistor netlist with the IHP SG13G2",
        "models. Taps off (pre 0, post 0, main 63). Each corner's termination",
        "code is the one whose leg is nearest 50 ohm in a DC run:",
    ]
    for name, corner in zip(("typ", "min", "max"), corners):
        notes.append(f"  {name}: {corner['corner']} {corner['vdd']:g} V {corner['temp']:g} C, "
                     f"code {corner['term']}, leg {corner['leg_ohm']:.2f} ohm")
    notes.append("Taps-off differential pad swing on the channel's DC load (DC run):")
    notes.append("  " + ", ".join(f"{name} {corner['swing_mvppd']:.1f} mVppd"
                                  for name, corner in zip(("typ", "min", "max"), corners)))
    notes += [
        "Pullup and pulldown each hold the termination leg. The clamps hold the",
        "ESD diodes and the driver with its switch off, the GND clamp up to",
        "VDD/2 on the pad and the POWER clamp above. The package values are",
        "zero because the package belongs to the host ASIC.",
    ]
    # C_comp's min and max columns hold the smallest and largest values, whatever the corner
    ccomp_values = [float(np.mean(list(corner["ccomp"].values()))) for corner in corners]
    ccomp_values = [ccomp_values[0], min(ccomp_values), max(ccomp_values)]
    lines = [
        "| kirlinedriver.ibs is generated by make ibis from tools/ibis.py, do not edit",
        f"[IBIS Ver]       {IBIS_VERSION}",
        f"[File Name]      {IBS_NAME}",
        "[File Rev]       1.0",
        "[Source]         ngspice runs of the kirlinedriver output stage",
        "[Notes]",
        *notes,
        "|",
        "[Component]      kirlinedriver",
        "[Manufacturer]   kirlinedriver IP, IHP SG13G2",
        "[Package]",
        "| variable   typ    min    max",
        "R_pkg        0      NA     NA",
        "L_pkg        0      NA     NA",
        "C_pkg        0      NA     NA",
        "[Pin]  signal_name  model_name",
        f"padp   padp         {MODEL}",
        f"padn   padn         {MODEL}",
        "vdd    vdd          POWER",
        "vss    vss          GND",
        "[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max",
        f"padp        padn     {VDIFF:g}V   0ns         NA          NA",
        "|",
        f"[Model]          {MODEL}",
        "Model_type       Output",
        "Polarity         Non-Inverting",
        f"Vref = {typ['vdd']:g}",
        f"Rref = {FIXTURE_OHM:g}",
        "Cref = 0",
        f"Vmeas = {vmeas(corners):.4f}",
        "| variable       typ          min          max",
        "C_comp    " + "".join(f"{1e15 * value:12.1f}f" for value in ccomp_values),
        "[Temperature Range]" + "".join(f"{corner['temp']:8g}" for corner in corners),
        "[Voltage Range]    " + "".join(f"{corner['vdd']:8g}" for corner in corners),
        "[Pulldown]",
        *iv_rows(corners, "pulldown"),
        "[Pullup]",
        *iv_rows(corners, "pullup"),
        "[GND Clamp]",
        *iv_rows(corners, "gnd_clamp"),
        "[POWER Clamp]",
        *iv_rows(corners, "power_clamp"),
        "[Ramp]",
        "| variable       typ          min          max",
        "dV/dt_r   " + "".join(f" {ramp_ratio(corner['wave_gnd'], 'rising'):>14}" for corner in corners),
        "dV/dt_f   " + "".join(f" {ramp_ratio(corner['wave_vdd'], 'falling'):>14}" for corner in corners),
        f"R_load = {FIXTURE_OHM:g}",
    ]
    for fixture in ("gnd", "vdd"):
        for edge in ("rising", "falling"):
            lines.append(f"[{edge.capitalize()} Waveform]")
            lines += wave_rows(corners, fixture, edge)
    lines += [
        "[Algorithmic Model]",
        "| the FFE taps; make ibis builds the library from ami/kld_tx.cpp into this folder",
        f"Executable Linux_gcc_64 {LIBRARY_NAME} {AMI_NAME}",
        "[End Algorithmic Model]",
        "[End]",
    ]
    return "\n".join(lines) + "\n"


def ami_text(corners):
    """The AMI parameter file; the swing row holds each column's measured taps-off swing."""
    swing = " ".join(f"{corner['swing_mvppd']:.1f}" for corner in corners)
    where = ", ".join(f"{name} {corner['corner']} {corner['temp']:g} C {corner['vdd']:g} V"
                      for name, corner in zip(("typ", "slow", "fast"), corners))
    return "\n".join([
        f"| {AMI_NAME} is generated by make ibis from tools/ibis.py, do not edit",
        f"({MODEL}",
        '    (Description "kirlinedriver 2 Gb/s NRZ CML transmitter: '
        'three-tap FFE as the driver\'s 64-unit DACs set it")',
        "    (Reserved_Parameters",
        f'        (AMI_Version (Usage Info) (Type String) (Format Value "{IBIS_VERSION}")',
        '            (Description "IBIS-AMI version of this parameter file"))',
        "        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Format Value True)",
        '            (Description "AMI_Init applies the FFE to the impulse response"))',
        "        (GetWave_Exists (Usage Info) (Type Boolean) (Format Value True)",
        '            (Description "AMI_GetWave applies the same FFE to the stimulus"))',
        "        (Ignore_Bits (Usage Info) (Type Integer) (Format Value 2)",
        '            (Description "AMI_GetWave starts from a zero history two UI long"))',
        "    )",
        "    (Model_Specific",
        f"        (pre (Usage In) (Type Integer) (Format Range 0 0 {ffe.PRE_MAX}) (Default 0)",
        '            (Description "pre-cursor code, units of I_T/64 on the following bit"))',
        f"        (post (Usage In) (Type Integer) (Format Range 0 0 {ffe.SUM_MAX}) (Default 0)",
        f'            (Description "post-cursor code, units of I_T/64 on the previous bit; '
        f'pre + post above {ffe.SUM_MAX} is refused, as the tap registers refuse it"))',
        f"        (main (Usage Out) (Type Integer) (Format Range {ffe.UNITS - 1} {ffe.UNITS - 1 - ffe.SUM_MAX} "
        f"{ffe.UNITS - 1})",
        f'            (Description "main code, {ffe.UNITS - 1} - pre - post, returned by AMI_Init; '
        'one fixed unit adds to it"))',
        f"        (swing (Usage Info) (Type Float) (Format Corner {swing})",
        '            (Description "taps-off differential pad swing in mVppd on the channel\'s DC load, '
        f'from the DC runs of make ibis at {where}; the IBIS tables carry it, so the taps are not scaled"))',
        "    )",
        ")",
    ]) + "\n"


# reading the file back

KEYWORD = re.compile(r"^\[([^\]]+)\](.*)$")
TABLES = ("pulldown", "pullup", "gnd_clamp", "power_clamp")


def sections(text):
    """(keyword, rest of its line, body lines) in file order; comments and blank lines dropped."""
    found = []
    for line in text.splitlines():
        body = line.split("|", 1)[0].rstrip()
        match = KEYWORD.match(body)
        if match:
            name = "_".join(match.group(1).lower().replace("_", " ").split())
            found.append((name, match.group(2).strip(), []))
        elif body.strip() and found:
            found[-1][2].append(body.strip())
    return found


def numbers(line, count):
    words = line.split()
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise IbisError(f"unreadable row {line!r}") from None
    if len(values) != count or not all(np.isfinite(values)):
        raise IbisError(f"row {line!r} does not hold {count} numbers")
    return values


def read_tables(text):
    """V-I tables by keyword: voltage and the typ, min and max currents, one array each."""
    found = {}
    for name, _, body in sections(text):
        if name in TABLES:
            if name in found:
                raise IbisError(f"[{name}] appears twice")
            data = np.array([numbers(line, 4) for line in body])
            if data.shape[0] < 2 or not np.all(np.diff(data[:, 0]) > 0):
                raise IbisError(f"[{name}] is short or its voltages do not rise")
            found[name] = {"voltage": data[:, 0], "typ": data[:, 1], "min": data[:, 2], "max": data[:, 3]}
    missing = [name for name in TABLES if name not in found]
    if missing:
        raise IbisError(f"no {missing} table")
    return found


def read_waveforms(text):
    """Waveform tables with their fixtures, in file order."""
    found = []
    for name, _, body in sections(text):
        if name not in ("rising_waveform", "falling_waveform"):
            continue
        wave = {"edge": name.split("_")[0], "rows": []}
        for line in body:
            if "=" in line:
                key, _, value = line.partition("=")
                try:
                    wave[key.strip().lower()] = float(value)
                except ValueError:
                    raise IbisError(f"unreadable fixture line {line!r}") from None
            else:
                wave["rows"].append(numbers(line, 4))
        for key in ("r_fixture", "v_fixture"):
            if key not in wave:
                raise IbisError(f"[{name}] has no {key}")
        data = np.array(wave.pop("rows"))
        if data.ndim != 2 or data.shape[0] < 2 or not np.all(np.diff(data[:, 0]) > 0):
            raise IbisError(f"[{name}] is short or its times do not rise")
        wave.update({"time": data[:, 0], "typ": data[:, 1], "min": data[:, 2], "max": data[:, 3]})
        found.append(wave)
    if not found:
        raise IbisError("no waveform tables")
    return found


def read_ramp(text):
    """[Ramp] slopes in V/s, typ, min and max, and its load."""
    ramp = {"r_load": FIXTURE_OHM}
    for name, _, body in sections(text):
        if name != "ramp":
            continue
        for line in body:
            words = line.replace("=", " ").split()
            if words[0] == "R_load" and len(words) == 2:
                ramp["r_load"] = spice.number(words[1])
                continue
            if words[0] not in ("dV/dt_r", "dV/dt_f") or len(words) != 4:
                raise IbisError(f"unreadable [Ramp] line {line!r}")
            slopes = []
            for ratio in words[1:]:
                try:
                    rise, _, over = ratio.partition("/")
                    slopes.append(spice.number(rise) / spice.number(over))
                except (ValueError, ZeroDivisionError):
                    raise IbisError(f"unreadable ramp {ratio!r}") from None
            ramp["rising" if words[0].endswith("r") else "falling"] = slopes
    if "rising" not in ramp or "falling" not in ramp:
        raise IbisError("[Ramp] lacks a rising or a falling slope")
    return ramp


def read_diff_pins(text):
    pairs = {}
    for name, _, body in sections(text):
        if name != "diff_pin":
            continue
        for line in body:
            words = line.split()
            if len(words) != 6 or words[0].lower() == "inv_pin":
                raise IbisError(f"unreadable [Diff Pin] row {line!r}")
            try:
                vdiff = float(words[2].lower().rstrip("v"))
            except ValueError:
                raise IbisError(f"unreadable vdiff in {line!r}") from None
            pairs[words[0]] = {"inv_pin": words[1], "vdiff": vdiff, "tdelay_typ": words[3]}
    if not pairs:
        raise IbisError("no [Diff Pin] pair")
    return pairs


def read(path):
    """The file through pyibis-ami's parser and through this module's readers; any warning fails."""
    from pyibisami.ibis.file import IBISModel

    path = pathlib.Path(path)
    if not path.is_file():
        raise IbisError(f"{path} is missing: run make ibis")
    text = path.read_text()
    if not text.rstrip().endswith("[End]"):
        raise IbisError(f"{path} does not end with [End]")
    found = {"tables": read_tables(text), "waveforms": read_waveforms(text), "diff_pins": read_diff_pins(text),
             "ramp": read_ramp(text)}
    try:
        found["model"] = IBISModel(str(path))
    except ValueError as err:
        raise IbisError(f"pyibis-ami does not read {path}: {err}") from None
    if found["model"].ibis_parsing_errors != "Success!":
        raise IbisError(f"pyibis-ami read {path} with warnings: {found['model'].ibis_parsing_errors}")
    return found


# report

def figures(column, result):
    values = {"term_code": result["term"], "term_leg_ohm": result["leg_ohm"], "swing_mvppd": result["swing_mvppd"]}
    for state, value in result["ccomp"].items():
        values[f"{state}_ff"] = 1e15 * value
    values["ccomp_ff"] = 1e15 * float(np.mean(list(result["ccomp"].values())))
    for fixture in ("gnd", "vdd"):
        wave = result[f"wave_{fixture}"]
        for edge in ("rising", "falling"):
            values[f"{fixture}_fixture_{edge}_20_80_ps"] = 1e12 * wave[f"{edge}_edge"]
            values[f"{fixture}_fixture_{edge}_swing_mv"] = 1e3 * wave[f"{edge}_swing"]
        low = wave["check"]["falling"]
        values[f"{fixture}_fixture_low_v"] = low["level"]
        values[f"{fixture}_fixture_pulldown_at_low_ma"] = 1e3 * low["drive"]
        values[f"{fixture}_fixture_table_error_ua"] = 1e6 * max(
            abs(check["tables"] - check["fixture"]) for check in wave["check"].values())
    values["cpu_s"] = result["cpu_s"]
    return {f"{column}_{name}": value for name, value in values.items()}


def read_ami(path):
    """The AMI parameter file through model.ami's checks, with the version and the measured swing."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise IbisError(f"{path} is missing: run make ibis")
    try:
        configurator = ami.definitions(path)
    except ami.AmiError as err:
        raise IbisError(str(err)) from None
    if configurator.root_name != MODEL:
        raise IbisError(f"{path} describes {configurator.root_name!r}, not {MODEL!r}")
    version = configurator.info_ami_params.get("AMI_Version")
    if version is None or str(version.pvalue) != IBIS_VERSION:
        raise IbisError(f"{path} must declare AMI_Version {IBIS_VERSION}")
    swing = configurator.model_specific_dict["swing"]
    if swing.pformat != "Corner" or not all(400 < value < 800 for value in swing.pcorners.values()):
        raise IbisError(f"{path}: swing must hold three measured values in mVppd")
    return configurator


def read_folder(folder, library=True):
    """The .ibs and the .ami it names, read together; library=True also needs the library beside them."""
    folder = pathlib.Path(folder)
    view = read(folder / IBS_NAME)
    model = view["model"].get_model(MODEL)
    files = [(entry.dll, entry.ami) for entry in model.ami_executables]
    if files != [(LIBRARY_NAME, AMI_NAME)]:
        raise IbisError(f"[Algorithmic Model] names {files}, not {LIBRARY_NAME} and {AMI_NAME}")
    version = re.search(r"^\[IBIS Ver\]\s+(\S+)", (folder / IBS_NAME).read_text(), re.MULTILINE)
    if version is None or version.group(1) != IBIS_VERSION:
        raise IbisError(f"{folder / IBS_NAME} must declare [IBIS Ver] {IBIS_VERSION}, as its .ami does")
    view["ami"] = read_ami(folder / AMI_NAME)
    if library and not (folder / LIBRARY_NAME).is_file():
        raise IbisError(f"{folder} holds no {LIBRARY_NAME}: make ibis builds it there")
    return view


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(FOLDER),
                        help=f"folder for {IBS_NAME} and {AMI_NAME} (make ibis adds {LIBRARY_NAME})")
    parser.add_argument("--rundir", default=str(RUNDIR), help="run folder")
    args = parser.parse_args(argv)
    sys.stdout.reconfigure(line_buffering=True)
    started = time.process_time()
    rundir = pathlib.Path(args.rundir).resolve()

    corners = []
    for column, corner in COLUMNS:
        before = spice.cpu_seconds(started)
        result = run_corner(corner, rundir / corner)
        result["cpu_s"] = spice.cpu_seconds(started) - before
        for name, value in figures(column, result).items():
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
        corners.append(result)

    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / IBS_NAME).write_text(ibis_text(corners))
    (out / AMI_NAME).write_text(ami_text(corners))
    read_folder(out, library=False)
    print(f"written = {out / IBS_NAME} {out / AMI_NAME}")
    print(f"cpu_s = {spice.cpu_seconds(started):.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
