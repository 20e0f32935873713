"""ngspice runs for the development decks and the lane bench."""

import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
ANALOG = ROOT / "analog"
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"
STDCELLS = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# the corners of the locked limits, for development runs outside signoff
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.2, "temp": 27, "res": "typ", "cap": "typ", "hbt": "typ"},
    "ss": {"process": "ss", "vdd": 1.14, "temp": 125, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "ff": {"process": "ff", "vdd": 1.26, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
}

# blocks with a layout, and where make extract leaves their netlists
DRAWN = ("sel_mcml", "clk_last")
EXTRACTED = ROOT / "build" / "extracted"

# leaf blocks, in the order a netlist lists them
LEAVES = [
    "bias", "replica_bias", "latch_mux2", "tap_align", "cmos2cml", "clk_dcc", "clk_buf",
    "clk_sharp", "clk_last", "sel_mcml", "gate_ref", "predriver", "driver", "term",
    "pad_esd", "dcc_sense", "term_sense", "det_mux", "strongarm",
]


def standins(exclude=()):
    """The development stand-ins, less the blocks that run as transistors."""
    text = (ROOT / "benches" / "dev" / "standins.sp").read_text()
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and words[1] in exclude:
            skipping = True
        if not skipping:
            kept.append(line)
        if words[:1] == [".ends"]:
            skipping = False
    return "\n".join(kept) + "\n"


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        path = OSDI / f"{name}.osdi"
        if not path.exists():
            raise FileNotFoundError(path)
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def header(corner, temp=None, vdd=None, passives=None):
    """A model header like the one signoff writes for a corner.

    passives ('typ', 'wcs' or 'bcs') moves the resistors and capacitors away from the
    corner's own, for the crossed corners.
    """
    c = dict(CORNERS[corner])
    if temp is not None:
        c["temp"] = temp
    if vdd is not None:
        c["vdd"] = vdd
    if passives is not None:
        if passives not in ("typ", "wcs", "bcs"):
            raise ValueError(f"no passive corner {passives!r}")
        c["res"] = c["cap"] = passives
    p = c["process"]
    lines = [
        f"* {corner}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{p}",
        f".lib {MODELS}/cornerMOShv.lib mos_{p}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{p}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines) + "\n", c


def mismatch_header(corner, seed, temp=None, vdd=None):
    """The corner header with the kit's mismatch sections, one sample for a seed."""
    text, c = header(corner, temp, vdd)
    sections = [f"mos_{c['process']}", f"res_{c['res']}", f"cap_{c['cap']}", f"hbt_{c['hbt']}"]
    for name in sections:
        text = text.replace(f" {name}\n", f" {name}_mismatch\n")
    if text.count("_mismatch\n") != 5:
        raise ValueError(f"mismatch sections missing from the {corner} header")
    return text + f".option seed={seed}\n", c


def leaf_netlist(blocks=None):
    """The leaf blocks' files joined, as signoff's cell netlist is.

    A drawn block comes from its merged extraction (make extract), as signoff simulates it.
    """
    parts = []
    for name in blocks or LEAVES:
        path = ANALOG / f"{name}.sp"
        if name in DRAWN:
            path = EXTRACTED / f"{name}.merged.spice"
            if not path.exists():
                raise FileNotFoundError(f"{path} is missing: run make extract")
        if path.exists():
            parts.append(path.read_text())
    return "\n".join(parts)


def read_columns(path):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise RuntimeError(f"{path} does not hold the saved vectors")
    return {name: data[:, index] for index, name in enumerate(names)}


SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    """A SPICE value such as 2.4u, 1.5e-15 or 3fF; a unit after the scale letter may be F."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([afpnum]?)f?", text.lower())
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def cpu_seconds(started):
    """CPU seconds of this process since started (time.process_time) and of its finished children."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() - started + children.ru_utime + children.ru_stime


def signoff_inputs():
    """Run folder, model header, cell netlist and supply that signoff gives a command bench."""
    return (pathlib.Path(os.environ["SIGNOFF_DIR"]), pathlib.Path(os.environ["SIGNOFF_HEADER"]),
            pathlib.Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]))


def run(deck_text, rundir, name="deck", timeout=None):
    """Runs one deck in its own folder with one thread; returns the log text."""
    rundir = pathlib.Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(spiceinit())
    deck = rundir / f"{name}.sp"
    deck.write_text(deck_text)
    log = rundir / f"{name}.log"
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=rundir, stdout=out,
                              stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    failed = proc.returncode != 0 or any(
        key in text for key in ("Error:", "error:", "aborted", "Timestep too small",
                                "could not find a valid modelname", "doAnalyses: "))
    if failed:
        raise RuntimeError(f"ngspice failed in {rundir} (exit {proc.returncode}); see {log}")
    return text


def main(argv):
    import argparse
    ap = argparse.ArgumentParser(description="run a development deck at one corner")
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--temp", type=float)
    ap.add_argument("--vdd", type=float)
    ap.add_argument("--passives", choices=("typ", "wcs", "bcs"))
    ap.add_argument("--out", required=True, help="run folder, one for each worker")
    args = ap.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    text, c = header(args.corner, args.temp, args.vdd, args.passives)
    (out / "header.spice").write_text(text)
    (out / "cells.spice").write_text(leaf_netlist())
    (out / "stdcells.spice").write_text(f".include {STDCELLS}\n")
    deck = pathlib.Path(args.deck).resolve()
    body = deck.read_text().replace("$ROOT", str(ROOT))
    log = run(body, out, name=deck.stem)
    sys.stdout.write(log)


if __name__ == "__main__":
    main(sys.argv[1:])
