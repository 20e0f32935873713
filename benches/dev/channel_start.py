#!/usr/bin/env python3
"""The board channel alone from a static start, against continuous traffic."""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import channel, measure  # noqa: E402

UI = 500e-12
SAMPLES = 32
PRE, POST = 1, 18
SWING = 0.6               # V differential at the pads with taps off


def pad_levels(bits):
    polar = 2.0 * bits - 1
    main = 64 - PRE - POST
    return SWING / 2 * (main * polar - PRE * np.roll(polar, -1) - POST * np.roll(polar, 1)) / 64


def transient(levels, receiver, folder):
    """The ladder driven from the pads' PWL; receiver is 'static' or 'connected at start'."""
    edge = 30e-12
    times, values = [0.0], [levels[0]]
    for k in range(1, levels.size):
        times += [k * UI, k * UI + edge]
        values += [levels[k - 1], levels[k]]
    pwl = " ".join(f"{t:.4e} {v:.5f}" for t, v in zip(times, values))
    pwln = " ".join(f"{t:.4e} {-v:.5f}" for t, v in zip(times, values))
    if receiver == "static":
        load = ["rrx rxp rxn 100"]
    else:
        load = ["rrx rxp rxs 100", "srx rxs rxn on 0 connect",
                ".model connect sw vt=0.6 vh=0.1 ron=1m roff=1e12", "von on 0 pwl(0 0 10p 1.2)"]
    deck = "\n".join([
        "board channel from a static start",
        f"vp inp 0 pwl({pwl})", f"vn inn 0 pwl({pwln})",
        "xch inp inn rxp rxn 0 channel", *load,
        "crxp rxp 0 200f", "crxn rxn 0 200f",
        channel.ladder_subckt(),
        ".control", f"tran 5p {levels.size * UI:.4e} 0 5p", "let far = v(rxp) - v(rxn)",
        "wrdata far.txt far", ".endc", ".end", ""])
    channel.run_ngspice(deck, folder)
    data = np.loadtxt(pathlib.Path(folder) / "far.txt")
    return data[:, 0], data[:, 1]


def steady_state(levels, period):
    """Periodic response to the pads' waveform repeated forever, by FFT with the channel's transfer."""
    dt = UI / SAMPLES
    t = np.arange(period * SAMPLES) * dt
    pads = 2 * levels[:period][np.minimum((t / UI).astype(int), period - 1)]
    f = np.fft.rfftfreq(t.size, dt)
    matrix = channel.abcd(np.maximum(f, 1.0))
    load = 1 / (1 / 50 + 2j * np.pi * np.maximum(f, 1.0) * 200e-15)
    transfer = load / (matrix[:, 0, 0] * load + matrix[:, 0, 1])
    return t, np.fft.irfft(np.fft.rfft(pads) * transfer, t.size)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="run folder")
    args = parser.parse_args(argv)
    bits = measure.prbs7(2 * 127)
    levels = pad_levels(bits)
    t_steady, steady = steady_state(levels, 127)
    print(f"steady_far_mean_mv = {1e3 * steady.mean():.2f}")
    centres = (np.arange(24, 2 * 127) + 0.5) * UI
    expected = np.interp(centres % (127 * UI), t_steady, steady, period=127 * UI)
    for receiver in ("static", "connected at start"):
        name = receiver.split()[0]
        t, far = transient(levels, receiver, pathlib.Path(args.out) / name)
        for start in (12e-9, 22e-9):
            keep = centres >= start
            got = np.interp(centres[keep], t, far)
            print(f"{name}_from_{start * 1e9:.0f}ns_far_mean_mv = {1e3 * got.mean():.2f}")
            print(f"{name}_from_{start * 1e9:.0f}ns_offset_from_steady_mv = "
                  f"{1e3 * (got - expected[keep]).mean():.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
