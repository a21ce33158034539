#!/usr/bin/env python3
"""Plot the transimpedance and input noise curves that `make curves` simulated, for the datasheet."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "curves" / "spec" / "curves"
CORNERS = {"tt": "tt, 3.3 V, 27 C", "ss_cold": "ss_cold, 3.0 V, -40 C", "ff_hot": "ff_hot, 3.6 V, 85 C"}


def curve(corner, name):
    path = RUNS / corner / name
    if not path.exists():
        sys.exit(f"curves_plot: {path} is missing; run make curves first")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 10:
        sys.exit(f"curves_plot: {path} holds too few points")
    return data[:, 0], data[:, 1]


def plot(name, ylabel, output, note):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, label in CORNERS.items():
        frequency, value = curve(corner, name)
        axes.loglog(frequency, value, label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(note, fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    print(f"curves_plot: wrote {output}")


def main():
    note = "core leaves extracted, the rest schematic (make curves)"
    plot("zt.txt", "transimpedance (ohm)", ROOT / "doc" / "zt_vs_frequency.png", note)
    plot("noise.txt", "input noise (pA/rtHz)", ROOT / "doc" / "noise_vs_frequency.png", note)


if __name__ == "__main__":
    main()
