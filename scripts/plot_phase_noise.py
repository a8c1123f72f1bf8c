#!/usr/bin/env python3
"""Phase noise by source at the ring, from bowra-model jitter --spectrum."""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

SOURCES = (("ring_dbc", "ring"), ("r_dbc", "filter R"), ("pump_dbc", "pump"), ("ref_dbc", "reference"),
           ("total_dbc", "total"))


def read_spectrum(path):
    with open(path) as table:
        lines = [line.split() for line in table if line.strip() and not line.startswith("#")]
    header, rows = lines[0], lines[1:]
    names = ["offset_hz"] + [name for name, _ in SOURCES]
    missing = [name for name in names if name not in header]
    if missing or not rows:
        sys.exit(f"plot_phase_noise: {path} has no column {', '.join(missing)} or no rows")
    return {name: [float(row[header.index(name)]) for row in rows] for name in names}


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_phase_noise.py SPECTRUM PNG TITLE")
    data = read_spectrum(sys.argv[1])
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name, label in SOURCES:
        axes.semilogx(data["offset_hz"], data[name], label=label, linewidth=1.6 if name == "total_dbc" else 0.9)
    axes.set_xlabel("offset from the ring's carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(sys.argv[3], fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
