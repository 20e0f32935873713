"""Block measurements at one corner: the figures the model and the loops read, and the block rows."""

import pathlib
import re

import numpy as np

from benches import spice
from model import channel, ffe

TERM_BIAS = 0.3             # volts below VDD at which a leg is measured
I_T = 11.2e-3               # the DAC's design current, 64 units
TAPS_28 = {"pre": 10, "post": 18, "main": 35}   # largest boost the registers accept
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
        if name not in codes:
            continue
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

SELECTOR_OHM = 400          # selector output, rppd in parallel with its triode trim
SELECTOR_LOW = 0.4          # selector output swing below vdd
PREDRIVER_SOURCE_OHM = SELECTOR_OHM
PREDRIVER_RAMP = 40e-12
TAPS = ("pre", "main", "post")
PREDRIVER = re.compile(r"^xpd_(\w+)\s.*\spredriver\b(.*)$", re.IGNORECASE)


def predriver_params(lane=spice.ANALOG / "tx_lane.sp"):
    """Each tap's predriver instance parameters as tx_lane sets them, e.g. {'main': 'units=4'}."""
    params = {}
    for line in pathlib.Path(lane).read_text().splitlines():
        match = PREDRIVER.match(line.strip())
        if match:
            params[match.group(1)] = match.group(2).strip()
    if sorted(params) != sorted(TAPS):
        raise BlockError(f"tx_lane has predrivers for {sorted(params)}, not for {list(TAPS)}")
    return params


def selector_levels(vdd, bit):
    """Selector output levels (p, n) for a bit; +1 steers a main pair's current to padn."""
    return (vdd, vdd - SELECTOR_LOW) if bit > 0 else (vdd - SELECTOR_LOW, vdd)


def driver_fixture(header, netlist, vdd, term, load, main_wave=None):
    """Driver, terminations and pads with their own predrivers and gate_ref, the predrivers fed
    from selector-like sources; load is 'channel' (its ladder and the receiver), 'dc' (the
    channel's DC load as one bench resistor, from the description) or 'open'. main_wave replaces
    the main selector's static levels with two source waveforms (p, n)."""
    lines = [
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        f"vddb vddb 0 {vdd}",
        "iiref vddb iref 100u",
        "rrefsrc vddb iref 1meg",
        "xbias iref vbn vdd 0 bias",
        "xgate_ref vbn vgp vgh vdd 0 gate_ref",
        f"* selector outputs, {SELECTOR_OHM} ohm each, and the route to each predriver",
    ]
    params = predriver_params()
    for tap in TAPS:
        high, low = selector_levels(vdd, +1)
        waves = main_wave if (tap == "main" and main_wave) else (high, low)
        lines += [f"vs{tap}p s{tap}p_src 0 {waves[0]}", f"rs{tap}p s{tap}p_src s{tap}p {SELECTOR_OHM}",
                  f"vs{tap}n s{tap}n_src 0 {waves[1]}", f"rs{tap}n s{tap}n_src s{tap}n {SELECTOR_OHM}",
                  f"xcw_s{tap}p s{tap}p 0 cparasitic c=6f", f"xcw_s{tap}n s{tap}n 0 cparasitic c=6f",
                  f"xpd_{tap} s{tap}p s{tap}n g{tap}p g{tap}n vgp vgh vbn vdd 0 predriver {params[tap]}"]
    lines.append(code_sources({"dcc": 0, "term": term, "pre": 0, "post": 0, "main": 63}, vdd))
    lines += [
        "* the switch pairs' current is read where it leaves the pads",
        "xdrv gmainp gmainn gprep gpren gpostp gpostn",
        f"+ {enable_ports()}",
        "+ drvp drvn vgh vbn vdd 0 driver",
        "vdrvp padp drvp 0",
        "vdrvn padn drvn 0",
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
    """Bit values on the three taps' selector outputs: +1 steers the pair's current to padn."""
    lines = []
    for tap, bit in (("main", main), ("pre", pre), ("post", post)):
        high, low = selector_levels(vdd, bit)
        lines += [f"alter vs{tap}p dc={high}", f"alter vs{tap}n dc={low}"]
    return lines


# gate_ref's replica: the on switch and the DAC unit at the pad's lowest level
GATE_REF_SWITCH = "xgate_ref.xrep_sw"
GATE_REF_DAC = "xgate_ref.xrep_dac"


def gate_ref_lets():
    return ["let vgh = v(vgh)",
            f"let gate_ref_switch = @n.{GATE_REF_SWITCH}.nsg13_lv_nmos[vsat]",
            f"let gate_ref_dac = @n.{GATE_REF_DAC}.nsg13_lv_nmos[vsat]",
            "print vgh gate_ref_switch gate_ref_dac"]


def drive_deck(header, netlist, term, vdd):
    lines = ["* drive at dc", *driver_fixture(header, netlist, vdd, term, "channel"), ".control", "op",
             "let taps_off_current = i(vdrvp) + i(vdrvn)",
             "let taps_off_diff = v(padp)-v(padn)",
             "let taps_off_padn = v(padn)",
             "let channel_load = (v(padp)-v(padn))/i(vchp)",
             "let dac_margin = @n.xdrv.xmain_fixed.nsg13_lv_nmos[vsat]",
             "let switch_margin = @n.xdrv.xmain_fixed_p.nsg13_lv_nmos[vsat]",
             "print taps_off_current taps_off_diff taps_off_padn channel_load dac_margin switch_margin",
             *gate_ref_lets(),
             *code_alters(TAPS_28, vdd), "op", "let taps_28_current = i(vdrvp) + i(vdrvn)",
             "print taps_28_current", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def drive(header, netlist, term, vdd, rundir):
    """I_T at taps off and at the largest boost, and the taps-off swing on the channel's DC load."""
    names = ("taps_off_current", "taps_off_diff", "taps_off_padn", "channel_load", "dac_margin",
             "switch_margin", "vgh", "gate_ref_switch", "gate_ref_dac", "taps_28_current")
    values = read_values(spice.run(drive_deck(header, netlist, term, vdd), rundir, name="drive"), names)
    off, boosted = values["taps_off_current"], values["taps_28_current"]
    return {
        "swing_mvppd": 2e3 * abs(values["taps_off_diff"]),
        "pad_low_below_vdd_v": vdd - values["taps_off_padn"],
        "tail_total_ma": 1e3 * off,
        "tail_total_taps28_ma": 1e3 * boosted,
        "tail_taps28_change_pct": 100 * (boosted - off) / off,
        "tail_error_pct": 100 * (off - I_T) / I_T,
        "driver_dac_vds_margin_v": values["dac_margin"],
        "driver_switch_vds_margin_v": values["switch_margin"],
        "vgh_v": values["vgh"],
        "vgh_below_vdd_mv": 1e3 * (vdd - values["vgh"]),
        "gate_ref_switch_margin_v": values["gate_ref_switch"],
        "gate_ref_dac_margin_v": values["gate_ref_dac"],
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
    # every op starts from scratch and plain Newton rarely reaches this fixture's point, so the
    # deck goes straight to gmin stepping
    lines = ["* ffe boost by dc levels at the pad", *driver_fixture(header, netlist, vdd, term, "dc"),
             ".control", "option noopiter"]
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

def return_loss_settings(trained):
    """The tap settings the return loss is judged at: taps off, the trained taps, the largest boost."""
    return {"taps_off": {"pre": 0, "post": 0, "main": ffe.UNITS - 1},
            "trained": {name: trained[name] for name in ("pre", "post", "main")},
            "boost": dict(TAPS_28)}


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
              "let ydiff = 1/zd",
              "let cpad = real(2*imag(ydiff[length(ydiff)-1])/(2*pi*frequency[length(frequency)-1]))",
              "print zlow cpad",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def return_loss(header, netlist, term, taps, vdd, rundir):
    """Worst differential return loss over 50 MHz to 1 GHz, dB as a positive number."""
    log = spice.run(return_loss_deck(header, netlist, term, taps, vdd), rundir, name="return_loss")
    values = read_values(log, ("worst", "zlow", "cpad"))
    return {"return_loss_db": values["worst"], "pad_diff_ohm_50mhz": values["zlow"],
            "pad_capacitance_ff": 1e15 * values["cpad"]}


def worst_return_loss(settings):
    """The worst of the settings' return losses, with every setting's figures by name."""
    if not settings:
        raise BlockError("no return-loss setting was run")
    figures = {}
    for name, result in settings.items():
        figures[f"return_loss_{name}_db"] = result["return_loss_db"]
        figures[f"pad_capacitance_{name}_ff"] = result["pad_capacitance_ff"]
    worst = min(settings, key=lambda name: settings[name]["return_loss_db"])
    figures["return_loss_db"] = settings[worst]["return_loss_db"]
    figures["pad_capacitance_max_ff"] = max(result["pad_capacitance_ff"] for result in settings.values())
    return figures


def return_loss_all(header, netlist, term, trained, vdd, rundir):
    """Return loss at taps off, the trained taps and the largest boost, and the worst of them."""
    settings = {name: return_loss(header, netlist, term, taps, vdd, rundir / name)
                for name, taps in return_loss_settings(trained).items()}
    return worst_return_loss(settings), settings


# predriver into the main switch pair

def predriver_deck(header, netlist, vdd):
    """The main predriver from a selector-like source into the driver's main pair, pads loaded,
    with the pre and post predrivers and gate_ref in place."""
    high, low = selector_levels(vdd, +1)
    ramp = PREDRIVER_RAMP
    pattern = f"pulse({low} {high} 1n {ramp:g} {ramp:g} 1n 2n)"
    inverse = f"pulse({high} {low} 1n {ramp:g} {ramp:g} 1n 2n)"
    lines = ["* main predriver into the switch pair",
             *driver_fixture(header, netlist, vdd, 0, "dc", main_wave=(pattern, inverse))]
    lines += [
        ".control",
        "op",
        "let tail_margin = @n.xpd_main.xtail2.nsg13_lv_nmos[vsat]",
        "print tail_margin",
        "tran 2p 4.5n 0 5p",
        "let gate = v(gmainp) - v(gmainn)",
        "meas tran gate_high avg gate from=1.6n to=1.95n",
        "meas tran gate_low avg gate from=2.6n to=2.95n",
        "let g20 = gate_low + 0.2*(gate_high - gate_low)",
        "let g80 = gate_low + 0.8*(gate_high - gate_low)",
        "meas tran rise20 when gate=g20 rise=1 td=0.9n",
        "meas tran rise80 when gate=g80 rise=1 td=0.9n",
        "meas tran fall80 when gate=g80 fall=1 td=1.9n",
        "meas tran fall20 when gate=g20 fall=1 td=1.9n",
        "let rise = rise80 - rise20",
        "let fall = fall20 - fall80",
        "print rise fall gate_high gate_low",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def predriver(header, netlist, vdd, rundir):
    """Switch-gate edge of the main predriver, its time constant for the model, and its stack margin."""
    names = ("tail_margin", "rise", "fall", "gate_high", "gate_low")
    values = read_values(spice.run(predriver_deck(header, netlist, vdd), rundir, name="predriver"), names)
    edge = max(values["rise"], values["fall"])
    if not (0 < edge < 1e-9) or values["gate_high"] - values["gate_low"] < 0.4:
        raise BlockError(f"the switch gates did not switch: {values}")
    return {
        "switch_edge_ps": 1e12 * edge,
        # 20-80% of one pole is tau * ln 4; the model takes the predriver as that one pole
        "predriver_tau_ps": 1e12 * edge / np.log(4),
        "predriver_tail_vds_margin_v": values["tail_margin"],
        "switch_gate_swing_mvppd": 1e3 * (values["gate_high"] - values["gate_low"]),
    }


# clock path duty

CLOCK_CASES = {"duty45_code0": (0.45, 0), "duty55_code0": (0.55, 0), "duty45_code64": (0.45, 64)}
CLOCK_STOP = 20e-9
CLOCK_READ = 6e-9           # the duty is read over the last six periods


def clock_tails(instance):
    """Every clock tail that a probe reaches inside a clock_path instance (e.g. "xtx.xclk"), with
    the two nodes of the input clock that times it.

    clk_last's extracted devices are renumbered, so its tail is probed on the schematic in
    benches/dev/clock_chain.sp.
    """
    return {
        "clk_dcc_tail": (f"{instance}.xdcc.xmt", "ckinp", "ckinn"),
        "clk_buf_tail1": (f"{instance}.xbuf.xmt1", f"{instance}.c1p", f"{instance}.c1n"),
        "clk_buf_tail2": (f"{instance}.xbuf.xmt2", f"{instance}.xbuf.s1p", f"{instance}.xbuf.s1n"),
        "clk_buf_tail3": (f"{instance}.xbuf.xmt3", f"{instance}.xbuf.s2p", f"{instance}.xbuf.s2n"),
        "clk_sharp_tail_p": (f"{instance}.xsharp.xmtp", f"{instance}.c2p", f"{instance}.c2n"),
        "clk_sharp_tail_n": (f"{instance}.xsharp.xmtn", f"{instance}.c2p", f"{instance}.c2n"),
    }


# tap_align's ck1 and ck1b pins, for benches that run clk_sharp without the serializer: each pin
# takes 166 to 188 fF of charge per volt of an edge at ss, tt and ff (benches/dev/aligner_clock_load.sp)
ALIGNER_CLOCK_PINS = [
    "* the aligner's clock pins, 180 fF each, and 10 fF of route to them, as in tx_lane",
    "xal_ck1 ck1 0 cparasitic c=180f", "xal_ck1b ck1b 0 cparasitic c=180f",
    "xcw_ck1 ck1 0 cparasitic c=10f", "xcw_ck1b ck1b 0 cparasitic c=10f",
]


def clock_from_mean(vdd, duty, first_edge, period=1e-9, edge=100e-12, swing=0.4):
    """Source lines of the differential CML bench clock (vck_p, vck_n into ck_src_p, ck_src_n).

    Each side holds its mean level until first_edge and then runs as a pulse whose first rise
    starts at first_edge, so no stage starts from a static clock.
    """
    low, high = vdd - swing, vdd
    middle = (low + high) / 2
    start = first_edge + edge / 2
    sources = []
    for side, (top, bottom) in (("p", (high, low)), ("n", (low, high))):
        mean = bottom + (top - bottom) * duty
        points = [(0.0, mean), (first_edge, mean), (start, middle), (start + edge / 2, top),
                  (start + duty * period - edge / 2, top), (start + duty * period + edge / 2, bottom),
                  (start + period - edge / 2, bottom), (start + period, middle)]
        text = " ".join(f"{t:.5e} {v:.4f}" for t, v in points)
        sources.append(f"vck_{side} ck_src_{side} 0 pwl({text}) r={start:.5e}")
    return sources


def selector_clock(vdd, duty, code):
    """The clock path from a 1 GHz CML bench clock (50 ohm a side, from its mean level) to the
    selector clock pins ckp and ckn, with its route, the three selectors' clock pairs (data idle)
    and the aligner's clock pins as its loads. It needs vbp_clock, vbp_data and vbn, and the
    deck must include analog/clock_path.sp."""
    lines = [
        "* 1 GHz CML clock from its mean level, 50 ohm a side",
        *clock_from_mean(vdd, duty, 0.25e-9),
        "rck_p ck_src_p ckinp 50", "rck_n ck_src_n ckinn 50",
        *register_sources({"dcc": code}, vdd),
        "xclk ckinp ckinn dcc7 dcc6 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 ckp ckn ck1 ck1b vbp_clock vbn vdd 0 clock_path",
    ]
    return lines + clock_path_loads(vdd)


def clock_path_loads(vdd):
    """The clock path's loads: the route to the selectors and their clock pairs (data idle), and
    the aligner's clock pins."""
    lines = [
        "* the route to the selectors and their clock pairs, data idle",
        "xcw_ckp ckp 0 cparasitic c=45f", "xcw_ckn ckn 0 cparasitic c=45f",
        *ALIGNER_CLOCK_PINS,
    ]
    for tap in ("pre", "main", "post"):
        lines += [f"xsel_{tap} ckp ckn vdd dlow dlow vdd {tap}p {tap}n vbp_data vbn vdd 0 sel_mcml",
                  f"r{tap}p vdd {tap}p 1k", f"r{tap}n vdd {tap}n 1k"]
    return lines + [f"vdlow dlow 0 {vdd - 0.4}"]


def clock_deck(header, netlist, vdd, duty, code):
    lines = [
        "* clock path duty transfer", f".include {header}", f".include {netlist}",
        f".include {spice.ANALOG / 'clock_path.sp'}",
        f"vdd vdd 0 {vdd}", f"vddb vddb 0 {vdd}", "iiref vddb iref 100u", "rrefsrc vddb iref 1meg",
        "xbias iref vbn vdd 0 bias",
        "xrep_clock vbn vbp_clock vdd 0 replica_bias",
        "xrep_data vbn vbp_data vdd 0 replica_bias",
        *selector_clock(vdd, duty, code),
        ".control",
        f"tran 2p {CLOCK_STOP:g} 0 5p",
        "let clock = v(ckp) - v(ckn)",
        "set wr_singlescale",
        "wrdata clock.txt clock v(ckp)",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def clock_case(header, netlist, vdd, folder, bench, code):
    """Duty and single-ended swing (V) at the selector clock pins for one bench clock duty and DCC code."""
    from model import measure

    spice.run(clock_deck(header, netlist, vdd, bench, code), folder, name="clock")
    data = np.loadtxt(folder / "clock.txt")
    if data.ndim != 2 or data.shape[1] != 3 or data[-1, 0] < 0.99 * CLOCK_STOP:
        raise BlockError(f"the clock run in {folder} is short or garbled")
    keep = data[:, 0] >= CLOCK_STOP - CLOCK_READ
    return measure.duty_cycle(data[keep, 0], data[keep, 1]), float(data[keep, 2].max() - data[keep, 2].min())


def clock_duty(header, netlist, vdd, rundir):
    """Duty at the selector clock pins at code 0 from 45% and 55% bench clocks, the DCC gain,
    and the least single-ended swing at those pins."""
    duty, swing = {}, {}
    for name, (bench, code) in CLOCK_CASES.items():
        duty[name], swing[name] = clock_case(header, netlist, vdd, rundir / name, bench, code)
    gain = (duty["duty45_code64"] - duty["duty45_code0"]) / 64
    return {
        "duty_code0_45_pct": 100 * duty["duty45_code0"],
        "duty_code0_55_pct": 100 * duty["duty55_code0"],
        "dcc_gain_pct_per_code": 100 * gain,
        "clock_swing_v": min(swing.values()),
    }


# replica ratio of term_sense

REPLICA_BITS = 7
REPLICA_WINDOW = 3           # codes each side of the expected match


def replica_deck(header, netlist, vdd, codes):
    """term_sense's replica leg at each replica code, read at no current and at the sense current.

    The sinks are held off and a bench source draws the current through the sense tap, which
    carries it into the replica node and nowhere else.
    """
    from model import loops

    lines = [
        "* term_sense replica leg",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        "vbn vbn 0 0",
        "* register bits from logic outputs of about 1 kohm",
        "vswap_src swap_src 0 0", "rswap swap_src swap 1k",
    ]
    for index in range(REPLICA_BITS):
        lines += [f"vrterm{index}_src rterm{index}_src 0 0", f"rrterm{index} rterm{index}_src rterm{index} 1k"]
    lines += [
        f"rprec vdd rprec {loops.R_PREC:g}",
        "isense sp 0 dc 0",
        "xts " + " ".join(f"rterm{index}" for index in reversed(range(REPLICA_BITS)))
        + " swap rprec sp sn vbn vdd 0 term_sense",
        ".control",
    ]
    for code in codes:
        for index in range(REPLICA_BITS):
            lines.append(f"alter vrterm{index}_src dc={vdd if (code >> index) & 1 else 0}")
        for name, current in (("idle", 0.0), ("sense", loops.SENSE_CURRENT)):
            lines += [f"alter isense dc={current:g}", "op", f"let {name}_{code} = v(xts.replica)",
                      f"print {name}_{code}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def replica_figures(codes, replica_ohm, legs, r_prec=None):
    """Ratio of the replica leg to the driver's leg at the given driver codes, and at the code
    where the replica meets the precision resistor, which is where the loop settles.

    replica_ohm[i] is the replica at driver code codes[i] (replica code codes[i] + REPLICA_SHIFT),
    legs the driver's leg at every code.
    """
    from model import loops

    r_prec = loops.R_PREC if r_prec is None else r_prec
    codes = np.asarray(codes)
    replica = np.asarray(replica_ohm, dtype=float)
    legs = np.asarray(legs, dtype=float)
    if replica.ndim != 1 or replica.shape != codes.shape or replica.size < 2 or legs.ndim != 1:
        raise BlockError("the replica needs one value at each of two or more codes")
    if codes.dtype.kind not in "iu" or np.any(np.diff(codes) <= 0) or codes[0] < 0 or codes[-1] >= legs.size:
        raise BlockError("the replica's codes must rise inside the leg table")
    if not (np.all(np.isfinite(replica)) and np.all(np.isfinite(legs)) and np.all(replica > 0)
            and np.all(legs > 0)):
        raise BlockError("replica and leg tables must hold positive numbers")
    if not np.all(np.diff(replica) < 0):
        raise BlockError("the replica leg does not fall with every code")
    ratio = replica / legs[codes]
    # the replica falls with code, so both are read in rising order
    match = float(np.clip(np.interp(r_prec, replica[::-1], codes[::-1]), codes[0], codes[-1]))
    return {"replica_ratio": float(np.interp(match, codes, ratio)), "replica_match_code": match,
            "replica_ratio_low": float(ratio.min()), "replica_ratio_high": float(ratio.max())}


def replica_ratio(header, netlist, vdd, legs, rundir, window=REPLICA_WINDOW):
    """term_sense's replica against the driver's legs (term_sweep's, ohm) at the same driver code,
    at the codes around the one where the loop will settle."""
    from model import loops

    legs = np.asarray(legs, dtype=float)
    guess = int(round(loops.Termination(legs).match_code()))
    codes = list(range(max(guess - window, 0), min(guess + window, legs.size - 1) + 1))
    replica_codes = [code + loops.REPLICA_SHIFT for code in codes]
    log = spice.run(replica_deck(header, netlist, vdd, replica_codes), rundir, name="replica")
    values = read_values(log, [f"{name}_{code}" for code in replica_codes for name in ("idle", "sense")])
    # the difference of the two runs takes out what the idle sinks leak
    replica = [(values[f"idle_{code}"] - values[f"sense_{code}"]) / loops.SENSE_CURRENT for code in replica_codes]
    return replica_figures(codes, replica, legs)
