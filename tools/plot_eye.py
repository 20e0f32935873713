#!/usr/bin/env python3
"""Far-end eye of one lane run, folded on the UI at the measured eye centre."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lane  # noqa: E402


def save(figure, path, label):
    """Writes the figure with the run's label in its corner, as a small palette PNG."""
    figure.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=7, color="dimgray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.canvas.draw()
    image = np.asarray(figure.canvas.buffer_rgba())[:, :, :3]
    plt.close(figure)
    from PIL import Image
    Image.fromarray(image).quantize(colors=32).save(path, optimize=True)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("rundir", help="a lane run folder holding eye.npz")
    parser.add_argument("--label", required=True, help="the run that made it, for the caption")
    parser.add_argument("--out", default=str(ROOT / "doc" / "img" / "eye_tt.png"))
    args = parser.parse_args(argv)

    data = np.load(pathlib.Path(args.rundir) / "eye.npz")
    t, far, centre = data["time"], data["far"], float(data["centre"])
    height, width = float(data["height"]), float(data["width"])
    start = lane.COMPARE_START
    stop = start + lane.COMPARE_BITS * lane.UI
    grid = np.arange(start, stop, 2e-12)
    wave = np.interp(grid, t, far)
    # two UI a trace, the eye centre in the middle
    span = 2 * lane.UI
    phase = (grid - start - centre + lane.UI) % span

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
    for piece_t, piece_v in zip(np.split(phase, breaks), np.split(wave, breaks)):
        axes.plot(1e12 * piece_t, 1e3 * piece_v, color="tab:blue", linewidth=0.6, alpha=0.5)
    axes.axvline(1e12 * lane.UI, color="tab:red", linewidth=0.8, linestyle="--")
    axes.axhline(0.0, color="black", linewidth=0.8, label="slicer threshold")
    axes.text(0.02, 0.97, f"eye height {1e3 * height:.0f} mVppd\neye width {width:.2f} UI\n"
              f"{lane.COMPARE_BITS} bits", transform=axes.transAxes, va="top", fontsize=8,
              bbox={"facecolor": "white", "edgecolor": "0.7"})
    axes.set_xlabel("time (ps), eye centre at 500 ps")
    axes.set_ylabel("far-end differential voltage (mV)")
    axes.set_title("Far-end eye, PRBS7 at 2 Gb/s through the board channel")
    axes.grid(True, alpha=0.3)
    save(figure, args.out, args.label)


if __name__ == "__main__":
    main(sys.argv[1:])
