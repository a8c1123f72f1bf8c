#!/usr/bin/env python3
"""Lock transient of the transistor loop: vctrl and the ref-to-fb phase error."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def columns(path, names):
    with open(path) as table:
        header = table.readline().split()
        missing = [name for name in names if name not in header]
        if missing:
            sys.exit(f"plot_lock: {path} has no column {', '.join(missing)}")
        index = [header.index(name) for name in names]
        data = [[] for _ in names]
        for line in table:
            words = line.split()
            for column, position in zip(data, index):
                column.append(float(words[position]))
    return data


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_lock.py RUN_FOLDER PNG TITLE")
    folder = Path(sys.argv[1])
    time, vctrl = columns(folder / "waves.txt", ["time", "v(vctrl)"])
    edge, error = columns(folder / "phase_error.txt", ["time", "phase_error"])

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    top.plot([t * 1e9 for t in time], vctrl, linewidth=0.6)
    top.set_ylabel("vctrl (V)")
    top.set_title(sys.argv[3], fontsize=9)
    bottom.plot([t * 1e9 for t in edge], [e * 1e12 for e in error], marker=".", markersize=2, linewidth=0.6,
                label="transistors")
    # the model's step, paired with the transistors' edges by index
    model = folder / "model_phase_error.txt"
    if model.exists():
        _, predicted = columns(model, ["time", "phase_error"])
        count = min(len(edge), len(predicted))
        bottom.plot([t * 1e9 for t in edge[:count]], [e * 1e12 for e in predicted[:count]], linewidth=0.8,
                    label="model")
        bottom.legend(fontsize=8)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.axhline(0, color="0.6", linewidth=0.5)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
