"""Block measurements at one corner: the figures the model and the loops read, and the block rows."""

import re

import numpy as np

from benches import spice
from model import channel, ffe

TERM_BIAS = 0.3             # volts below VDD at which a leg is measured
TAPS_28 = {"pre": 10, "post": 18, "main": 35}   # largest boost the registers accept
GATE_OHM = 400              # predriver output resistance, each side
RL_BAND = (50e6, 1e9)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class BlockError(RuntimeError):
    pass


def bits_of(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def register_sources(codes, vdd):
    """Static dcc and term register bits, each from a logic output of about 1 kohm."""
    lines = ["* register bits"]
    for name, width in (("dcc", 8), ("term", 6)):
        value = codes[name] & ((1 << width) - 1)
        for index, bit in zip(reversed(range(width)), bits_of(value, width)):
            lines.append(f"v{name}{index}_src {name}{index}_src 0 {vdd if bit else 0}")
            lines.append(f"r{name}{index} {name}{index}_src {name}{index} 1k")
    return lines


def code_sources(codes, vdd):
    """Register bits and the decoded tap enables, each from a logic output of about 1 kohm."""
    lines = register_sources(codes, vdd)
    for name, bit in ffe.driver_enables(codes["main"], codes["pre"], codes["post"]).items():
        lines.append(f"v{name}_src {name}_src 0 {vdd if bit else 0}")
        lines.append(f"r{name} {name}_src {name} 1k")
    return "\n".join(lines)


def enable_ports():
    return " ".join(ffe.driver_enables(0, 0, 0))


def code_alters(codes, vdd):
    return [f"alter v{name}_src dc={vdd if bit else 0}"
            for name, bit in ffe.driver_enables(codes["main"], codes["pre"], codes["post"]).items()]


def read_values(log, names):
    """name = value lines of a log; every name must be there exactly once."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BlockError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"the run printed no {missing}")
    return found


# termination

def term_deck(header, netlist, vdd):
    """DC sweep of one termination leg over every code."""
    lines = [
        "* termination code sweep",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        f"vpad padp 0 {vdd - TERM_BIAS}",
        f"vpadn padn 0 {vdd - TERM_BIAS}",
    ]
    for index in range(6):
        lines.append(f"vt{index} term{index} 0 0")
    lines.append("xterm term5 term4 term3 term2 term1 term0 padp padn vdd 0 term")
    lines.append(".control")
    for code in range(64):
        for index in range(6):
            lines.append(f"alter vt{index} dc={vdd if (code >> index) & 1 else 0}")
        lines.append("op")
        lines.append(f"let leg_{code} = {TERM_BIAS}/abs(i(vpad))")
        lines.append(f"print leg_{code}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def term_sweep(header, netlist, vdd, rundir):
    """Leg resistance at every driver code, ohm."""
    log = spice.run(term_deck(header, netlist, vdd), rundir, name="term")
    names = [f"leg_{code}" for code in range(64)]
    values = read_values(log, names)
    legs = np.array([values[name] for name in names])
    if not np.all(np.diff(legs) < 0):
        raise BlockError("the termination leg does not fall with every code")
    return legs


# driver at DC

def driver_fixture(header, netlist, vdd, term, load):
    """Driver, terminations and pads with the switch gates held through the predriver's output
    resistance; load is 'channel' (its ladder and the receiver), 'dc' (the channel's DC load
    as one bench resistor, from the description) or 'open'."""
    lines = [
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        f"vddb vddb 0 {vdd}",
        "iiref vddb iref 100u",
        "rrefsrc vddb iref 1meg",
        "xbias iref vbn vdd 0 bias",
        f"* predriver outputs held, {GATE_OHM} ohm each",
    ]
    for tap in ("main", "pre", "post"):
        lines += [f"vg{tap}p g{tap}p_src 0 {vdd}", f"rg{tap}p g{tap}p_src g{tap}p {GATE_OHM}",
                  f"vg{tap}n g{tap}n_src 0 {vdd - 0.4}", f"rg{tap}n g{tap}n_src g{tap}n {GATE_OHM}"]
    lines.append(code_sources({"dcc": 0, "term": term, "pre": 0, "post": 0, "main": 63}, vdd))
    lines += [
        "xdrv gmainp gmainn gprep gpren gpostp gpostn",
        f"+ {enable_ports()}",
        "+ padp padn vbn vdd drvss driver",
        "vdrv drvss 0 0",
        "xterm term5 term4 term3 term2 term1 term0 padp padn vdd 0 term",
        "xpadp padp vdd 0 pad_esd",
        "xpadn padn vdd 0 pad_esd",
    ]
    if load == "channel":
        lines += [channel.ladder_subckt(), "vchp padp chp 0", "xch chp padn rxp rxn 0 channel",
                  "rrx rxp rxn 100"]
    elif load == "dc":
        lines.append(f"rload padp padn {channel.dc_load_ohm():g}")
    elif load != "open":
        raise BlockError(f"no load called {load!r}")
    return lines


def gate_alters(vdd, main, pre, post):
    """Bit values on the three switch pairs: +1 steers the pair's current to padn."""
    lines = []
    for tap, bit in (("main", main), ("pre", pre), ("post", post)):
        high, low = (vdd, vdd - 0.4) if bit > 0 else (vdd - 0.4, vdd)
        lines += [f"alter vg{tap}p dc={high}", f"alter vg{tap}n dc={low}"]
    return lines


def drive_deck(header, netlist, term, taps, vdd):
    lines = ["* drive at dc", *driver_fixture(header, netlist, vdd, term, "channel"), ".control", "op",
             "let taps_off_current = abs(i(vdrv))",
             "let taps_off_diff = v(padp)-v(padn)",
             "let taps_off_padn = v(padn)",
             "let channel_load = (v(padp)-v(padn))/i(vchp)",
             "print taps_off_current taps_off_diff taps_off_padn channel_load",
             *code_alters(taps, vdd), "op", "let taps_on_current = abs(i(vdrv))", "print taps_on_current",
             *code_alters(TAPS_28, vdd), "op", "let taps_28_current = abs(i(vdrv))", "print taps_28_current",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def drive(header, netlist, term, taps, vdd, rundir):
    """I_T at taps off, at the lane's taps and at the largest boost, and the swing on the DC load."""
    names = ("taps_off_current", "taps_off_diff", "taps_off_padn", "channel_load", "taps_on_current",
             "taps_28_current")
    values = read_values(spice.run(drive_deck(header, netlist, term, taps, vdd), rundir, name="drive"),
                         names)
    off, boosted = values["taps_off_current"], values["taps_28_current"]
    return {
        "swing_mvppd": 2e3 * abs(values["taps_off_diff"]),
        "pad_low_below_vdd_v": vdd - values["taps_off_padn"],
        "tail_total_ma": 1e3 * off,
        "tail_total_taps_ma": 1e3 * values["taps_on_current"],
        "tail_total_taps28_ma": 1e3 * boosted,
        "tail_taps28_change_pct": 100 * (boosted - off) / off,
        "dc_load_ohm": values["channel_load"],
    }


def boost_settings():
    """The boost path from taps off to the largest sum, one post unit a step."""
    return [(0, post) for post in range(ffe.SUM_MAX + 1)]


def boost_deck(header, netlist, term, vdd):
    """Each boost setting at DC, with every bit alike and then with an isolated bit.

    A staircase transient is not used because switching the DAC enables kicks vbn, which
    settles over tens of nanoseconds behind its decoupling.
    """
    lines = ["* ffe boost by dc levels at the pad", *driver_fixture(header, netlist, vdd, term, "dc"),
             ".control"]
    for index, (pre, post) in enumerate(boost_settings()):
        lines += code_alters({"pre": pre, "post": post, "main": ffe.UNITS - 1 - pre - post}, vdd)
        lines += gate_alters(vdd, +1, +1, +1)
        lines += ["op", f"let steady_{index} = v(padp)-v(padn)", f"print steady_{index}"]
        lines += gate_alters(vdd, +1, -1, -1)
        lines += ["op", f"let peak_{index} = v(padp)-v(padn)", f"print peak_{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def boost(header, netlist, term, vdd, rundir):
    """Transition over steady-state level at the pad: an isolated bit against a long run."""
    settings = boost_settings()
    names = [f"{kind}_{index}" for index in range(len(settings)) for kind in ("steady", "peak")]
    values = read_values(spice.run(boost_deck(header, netlist, term, vdd), rundir, name="boost"), names)
    steady = np.array([values[f"steady_{index}"] for index in range(len(settings))])
    peak = np.array([values[f"peak_{index}"] for index in range(len(settings))])
    return boost_figures(steady, peak)


def boost_figures(steady, peak):
    steady, peak = np.asarray(steady, dtype=float), np.asarray(peak, dtype=float)
    if steady.shape != peak.shape or steady.size < 2 or not np.all(np.isfinite(steady / peak)):
        raise BlockError("boost sweep levels are missing or garbled")
    if np.any(np.sign(steady) != np.sign(peak)):
        raise BlockError("the steady level changes sign with the taps")
    boost_db = 20 * np.log10(np.abs(peak / steady))
    inside = boost_db <= 10.0
    last = int(np.nonzero(inside)[0].max()) + 1 if inside.any() else 1
    steps = np.diff(boost_db[:min(last + 1, boost_db.size)])
    return {
        "boost_max_db": float(boost_db.max()),
        "boost_step_db": float(np.abs(steps).max()),
        "boost_first_db": float(boost_db[0]),
        "boost_db": boost_db,
    }


# return loss

def return_loss_deck(header, netlist, term, taps, vdd):
    lines = ["* differential return loss at the pads", *driver_fixture(header, netlist, vdd, term, "open"),
             "iport padn padp dc 0 ac 1",
             ".control"]
    lines += code_alters(taps, vdd)
    lines += [f"ac dec 20 {RL_BAND[0]:g} {RL_BAND[1]:g}",
              "let zd = v(padp)-v(padn)",
              "let gamma = (zd - 100)/(zd + 100)",
              "let rl = -20*log10(mag(gamma))",
              "let worst = vecmin(rl)",
              "print worst",
              "let zmag = mag(zd)",
              "let zlow = zmag[0]",
              "print zlow",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def return_loss(header, netlist, term, taps, vdd, rundir):
    """Worst differential return loss over 50 MHz to 1 GHz, dB as a positive number."""
    log = spice.run(return_loss_deck(header, netlist, term, taps, vdd), rundir, name="return_loss")
    values = read_values(log, ("worst", "zlow"))
    return {"return_loss_db": values["worst"], "pad_diff_ohm_50mhz": values["zlow"]}
