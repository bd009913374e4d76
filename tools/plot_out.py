#!/usr/bin/env python3
"""Plot OUT of the amplify run (ngspice wrdata columns: time, v(out))."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(source, target):
    data = np.loadtxt(source)
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 100:
        sys.exit(f"{source}: expected two columns of a transient, found shape {data.shape}")
    time_ms, out = data[:, 0] * 1e3, data[:, 1]

    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    axes.plot(time_ms, out, linewidth=0.6)
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("OUT (V)")
    axes.set_title("amplify, tt, FBB = 1: 0, +5 mV, -5 mV at the input (drawn core extracted)")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_out.py OUT.txt PLOT.png")
    main(sys.argv[1], sys.argv[2])
