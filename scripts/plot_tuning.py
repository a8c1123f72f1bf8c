#!/usr/bin/env python3
"""Tuning curves of the ring, one line a band, from the ring bench's table."""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_table(path):
    bands = {}
    with open(path) as table:
        for line in table:
            words = line.split()
            if len(words) != 3 or words[0].startswith(("#", "band")):
                continue
            band, vctrl, frequency = int(float(words[0])), float(words[1]), float(words[2])
            bands.setdefault(band, []).append((vctrl, frequency))
    if not bands:
        sys.exit(f"plot_tuning: no band, vctrl, frequency rows in {path}")
    return bands


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_tuning.py TABLE PNG TITLE")
    bands = read_table(sys.argv[1])
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band, points in sorted(bands.items()):
        points.sort()
        axes.plot([v for v, _ in points], [f for _, f in points], label=f"band {band}")
    axes.axvspan(0.35, 0.80, color="0.9", zorder=0)
    axes.axhline(0.6, color="0.5", linestyle=":")
    axes.axhline(1.0, color="0.5", linestyle=":")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(sys.argv[3], fontsize=9)
    axes.legend(fontsize=6, ncol=4)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
