#!/usr/bin/env python3
"""Eye opening against sampling phase from a lane run, and the model's bathtub at the same point."""

import argparse
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import plot_eye  # noqa: E402
from model.lane import LaneModel, LaneParams  # noqa: E402


def centred(phase, centre, values):
    """Phases folded to -0.5..0.5 UI around the centre, in order, with their values."""
    folded = (phase - centre + 0.5) % 1.0 - 0.5
    order = np.argsort(folded)
    return folded[order], np.asarray(values)[order]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("rundir", help="a lane run folder holding eye.npz and model.json")
    parser.add_argument("--label", required=True, help="the run that made it, for the caption")
    parser.add_argument("--out", default=str(ROOT / "doc" / "img" / "bathtub_tt.png"))
    args = parser.parse_args(argv)

    rundir = pathlib.Path(args.rundir)
    data = np.load(rundir / "eye.npz")
    openings = data["openings"]
    transistor_phase = (np.arange(openings.size) + 0.5) / openings.size
    # the transistor scan starts at the compare window, the model's at its own first bit
    centre = float(data["centre"]) / 500e-12
    saved = json.loads((rundir / "model.json").read_text())
    params = LaneParams.from_dict(saved["params"])
    model = LaneModel(params)
    model_phase, rates = model.bathtub(saved["pre"], saved["post"], phases=64)
    model_centre = model.eye(saved["pre"], saved["post"])["centre"] / params.ui

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=100, sharex=True)
    top.plot(*centred(transistor_phase, centre, 1e3 * openings), color="tab:blue", marker=".", linewidth=0.8)
    top.axhline(0.0, color="black", linewidth=0.8)
    top.set_ylabel("inner eye opening (mV)")
    top.set_title("Eye opening against sampling phase, transistor lane, 128 bits")
    bottom.plot(*centred(model_phase, model_centre, rates), color="tab:red", linewidth=1.0)
    bottom.axhline(-12, color="0.5", linewidth=0.8, linestyle="--")
    bottom.set_ylim(max(-40.0, float(np.min(rates)) - 2), 0.5)
    bottom.set_ylabel("log10 error rate (estimate)")
    bottom.set_xlabel("sampling phase from the eye centre (UI)")
    bottom.set_title(f"Model bathtub, {1e3 * params.noise_rms:.0f} mV rms noise and "
                     f"{1e12 * params.jitter_rms:.0f} ps rms random jitter assumed", fontsize=10)
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
        axes.set_xlim(-0.5, 0.5)
    plot_eye.save(figure, args.out, args.label)

if __name__ == "__main__":
    main(sys.argv[1:])
