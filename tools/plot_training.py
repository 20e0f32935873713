#!/usr/bin/env python3
"""Tap training trace on the lane model at design values."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import channel, ffe  # noqa: E402
from model.lane import LaneModel, LaneParams  # noqa: E402
from model.training import ITERATIONS, train  # noqa: E402


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "doc" / "img" / "training.png"))
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--iterations", type=int, default=ITERATIONS)
    args = parser.parse_args(argv)

    model = LaneModel(LaneParams())
    trainer = train(model, iterations=args.iterations, seed=args.seed)
    _, pulse = channel.pulse_response()
    reference = ffe.fit(*ffe.cursors(pulse, 32))
    reference_height = model.eye(reference.pre, reference.post)["height"]

    # the start state is plotted as iteration -1
    steps = [-1] + [entry["iteration"] for entry in trainer.trace]
    pre = [0] + [entry["pre"] for entry in trainer.trace]
    post = [0] + [entry["post"] for entry in trainer.trace]
    height = [model.eye(0, 0)["height"]] + [entry["height"] for entry in trainer.trace]

    figure, (taps, eye) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=80)
    taps.step(steps, post, where="post", label="post")
    taps.step(steps, pre, where="post", label="pre")
    taps.axhline(reference.post, color="tab:blue", linestyle=":", linewidth=0.8)
    taps.axhline(reference.pre, color="tab:orange", linestyle=":", linewidth=0.8)
    taps.set_ylabel("tap code")
    taps.legend(loc="center right", fontsize=8)
    taps.grid(True, alpha=0.3)
    taps.set_title("Sign-sign LMS tap training on the lane model")

    eye.plot(steps, [1e3 * value for value in height], color="tab:green")
    eye.axhline(1e3 * reference_height, color="gray", linestyle=":", linewidth=0.8,
                label=f"zero-forcing fit (pre {reference.pre}, post {reference.post})")
    eye.set_xlabel("iteration")
    eye.set_ylabel("far-end eye height (mV)")
    eye.legend(loc="lower right", fontsize=8)
    eye.grid(True, alpha=0.3)

    final = trainer.taps
    figure.text(0.99, 0.01,
                f"from the lane model at design values, not from transistors; "
                f"tools/plot_training.py --seed {args.seed} --iterations {args.iterations}; "
                f"lands at pre {final[0]}, post {final[1]}, {1e3 * trainer.height(final):.1f} mV",
                ha="right", va="bottom", fontsize=6.5, color="dimgray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.out)
    print(f"pre = {final[0]}")
    print(f"post = {final[1]}")
    print(f"main = {ffe.UNITS - 1 - sum(final)}")
    print(f"eye_height_mvppd = {1e3 * trainer.height(final):.2f}")
    print(f"zero_forcing_eye_height_mvppd = {1e3 * reference_height:.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
