#!/usr/bin/env python3
"""Plot the input noise estimate of a noise bench run (its noise.raw) from 10 Hz to 10 kHz."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from noise_estimate import input_referred_parts, spectrum  # noqa: E402
from rawfile import Refused, read_raw  # noqa: E402

LIMIT_NV = 90
BAND_HZ = (100, 1000)


def main(source, target, label):
    try:
        freq, parts = input_referred_parts(*read_raw(source))
    except Refused as error:
        sys.exit(f"plot_noise: {error}")
    where = np.logspace(1, 4, 121)
    chopped, baseband = spectrum(freq, parts, where)

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.loglog(where, np.sqrt(chopped + baseband) * 1e9, label="total")
    axes.loglog(where, np.sqrt(chopped) * 1e9, "--", linewidth=0.8, label="chopped sources, folded")
    axes.loglog(where, np.sqrt(baseband) * 1e9, ":", linewidth=0.8, label="sources after the choppers")
    axes.axhline(LIMIT_NV, color="gray", linewidth=0.6)
    axes.axvspan(*BAND_HZ, color="gray", alpha=0.1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title(f"input noise estimate from .noise, {label} (drawn core extracted)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_noise.py noise.raw PLOT.png LABEL")
    main(*sys.argv[1:])
