#!/usr/bin/env python3
"""Datasheet plots from the waveform files that a sign-off run leaves in its run folders."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def columns(path, count):
    """time or frequency, then count value columns, from a wrdata file of count vectors."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise ValueError(f"{path}: expected {2 * count} columns, found {data.shape[1]}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def presel(runs, out):
    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in ("tt", "ss_cold", "ff_hot"):
        frequency, (gain,) = columns(runs / "presel" / corner / "presel_gain.txt", 1)
        axis.plot(frequency / 1e9, gain, label=corner)
    axis.axvline(2.44, color="grey", linewidth=0.5)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("gain to detector base (dB)")
    axis.set_ylim(-50, 20)
    axis.grid(alpha=0.3)
    axis.legend()
    fig.tight_layout()
    fig.savefig(out / "presel_gain.png")


def burst(runs, out):
    time, (dout, bbout, thr) = columns(runs / "burst" / "tt" / "chain.txt", 3)
    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(time * 1e6, bbout, label="bbout")
    axis.plot(time * 1e6, thr, label="thr")
    axis.plot(time * 1e6, dout * 0.25 - 0.4, label="DOUT (scaled)")
    axis.set_xlim(9, 17.5)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.grid(alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "burst_tt.png")


def ber(runs, out):
    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for rate, style in ((1, "-"), (0, "--")):
        for corner, colour in (("tt", "C0"), ("ss_cold", "C1"), ("ff_hot", "C2")):
            table = np.loadtxt(runs / "model" / corner / f"ber_rate{rate}.csv", delimiter=",", skiprows=1, ndmin=2)
            shown = table[(table[:, 0] >= -50) & (table[:, 0] <= -20)]
            label = f"{corner}, {'1 Mb/s' if rate else '125 kb/s'}"
            axis.semilogy(shown[:, 0], np.maximum(shown[:, 1], 1e-5), style, color=colour, marker=".", label=label)
    axis.axhline(1e-3, color="grey", linewidth=0.5)
    axis.axvline(-42, color="grey", linewidth=0.5)
    axis.set_xlim(-50, -20)
    axis.set_ylim(1e-5, 1)
    axis.set_xlabel("input level (dBm)")
    axis.set_ylabel("bit error rate")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "ber_model.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/prelume/spec", help="the spec folder of a sign-off run")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    runs, out = Path(args.runs), Path(args.out)
    try:
        presel(runs, out)
        burst(runs, out)
        ber(runs, out)
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
