#!/usr/bin/env python3
import math
import os
import sys
from fnmatch import fnmatchcase
from pathlib import Path

import numpy as np

from rawfile import Refused, read_raw, report

CHOP_HZ = 20e3
ORDERS = range(-9, 10, 2)
BAND_HZ = (100.0, 1000.0)
SPLIT_HZ = 100.0
MIN_POINTS_PER_DECADE = 10
SUM_TOLERANCE = 1e-6

# sources ahead of CH2 and CH4, folded around the odd harmonics of the clock
CHOPPED = (
    "rsp", "rsn", "rvcm",
    "xdut.xchopin.*", "xdut.xcaps.*", "xdut.xpseudo.*", "xdut.xpair.*", "xdut.xchopfb.*",
    "xdut.xfold.xsink*", "xdut.xfold.xmir*", "xdut.xfold.xtail*", "xdut.xrrl.*",
)

# blocks of the split; whatever matches none is "other"
SPLIT = (
    ("pair", ("xdut.xpair.*",)),
    ("sinks", ("xdut.xfold.xsink*",)),
    ("mirror", ("xdut.xfold.xmir*",)),
    ("cascodes", ("xdut.xfold.xcasn*", "xdut.xfold.xcasp*")),
    ("chopin", ("xdut.xchopin.*",)),
    ("source", ("rsp", "rsn", "rvcm")),
    ("stage2", ("xdut.xstage2.*",)),
    ("rrl", ("xdut.xrrl.*",)),
)

# noise generators that ngspice lists under each device's total
GENERATORS = {
    "id", "rd", "rs", "rg", "1overf", "thermal", "igs", "igd", "igb", "corl",
    "rbps", "rbpd", "rbpb", "rbsb", "rbdb", "rb", "rc", "re", "ib", "ic",
}


def device_path(total_name):
    """'onoise.m.xdut.xpair.xa1.msky130...' -> 'xdut.xpair.xa1.msky130...'"""
    device = total_name[len("onoise") + 1:]
    if "." in device:
        return device.split(".", 1)[1]
    return device


def matches(path, patterns):
    return any(fnmatchcase(path, pattern) for pattern in patterns)


def device_totals(vectors):
    """Per-device output densities, the generators below them left out."""
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    present = set(names)
    totals = {}
    for name in names:
        generator = False
        for separator in "._":
            parent, found, suffix = name.rpartition(separator)
            if found and suffix in GENERATORS and parent in present:
                generator = True
        if not generator:
            totals[name] = vectors[name]
    return totals


def interpolate(freq, density, at):
    """Log-log interpolation where the density is positive, else linear in it."""
    log_freq = np.log(freq)
    if np.all(density > 0):
        return np.exp(np.interp(np.log(at), log_freq, np.log(density)))
    return np.interp(np.log(at), log_freq, density)


def fold(freq, density, at):
    """S_ch(f) = sum over odd k of (2/(pi k))^2 S(|f - k fchop|)."""
    at = np.asarray(at, dtype=float)
    folded = np.zeros_like(at)
    for order in ORDERS:
        weight = (2.0 / (math.pi * order)) ** 2
        folded += weight * interpolate(freq, density, np.abs(at - order * CHOP_HZ))
    return folded


def input_referred_parts(header, kinds, vectors):
    """Input-referred squared densities by (block, chopped), on the sweep's frequencies."""
    plot = header.get("plotname", "")
    if not plot.lower().startswith("noise spectral density"):
        raise Refused(f"plot is '{plot}', not the noise spectral densities")
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise Refused(f"no vector {name}")

    # squared densities, whether or not the deck set sqrnoise
    squared = "^2" in kinds["onoise_spectrum"]
    densities = {}
    for name, values in vectors.items():
        if name == "frequency":
            continue
        if not np.all(np.isfinite(values)):
            raise Refused(f"{name} is not finite")
        if np.any(values < 0):
            raise Refused(f"{name} is negative, which no noise source can be")
        densities[name] = values if squared else values ** 2

    freq = vectors["frequency"]
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise Refused("frequencies are not positive and increasing")

    # frequency coverage for the band and for the folding
    low = BAND_HZ[0]
    high = max(abs(BAND_HZ[1] - order * CHOP_HZ) for order in ORDERS)
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise Refused(f"sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    steps = np.diff(np.log10(freq[inside]))
    if steps.size == 0 or steps.max() > 1.01 / MIN_POINTS_PER_DECADE:
        raise Refused(f"fewer than {MIN_POINTS_PER_DECADE} points a decade from {low:g} to {high:g} Hz")

    output = densities["onoise_spectrum"]
    inputs = densities["inoise_spectrum"]
    if np.any(output <= 0) or np.any(inputs <= 0):
        raise Refused("zero total noise, so no gain to refer it to the input")
    gain_squared = output / inputs

    totals = device_totals(densities)
    if not totals:
        raise Refused("no per-device noise vectors (the noise command needs a summary count)")
    added = sum(totals.values())
    mismatch = np.abs(added - output) / output
    if mismatch.max() > SUM_TOLERANCE:
        worst = int(np.argmax(mismatch))
        raise Refused(f"device densities add up to {added[worst]:.6g}, not onoise_spectrum "
                      f"{output[worst]:.6g}, at {freq[worst]:g} Hz")

    # input-referred parts, grouped by block and by chopping
    groups = [name for name, _ in SPLIT] + ["other"]
    parts = {(group, chopped): np.zeros_like(freq) for group in groups for chopped in (True, False)}
    for name, density in totals.items():
        path = device_path(name)
        group = next((label for label, patterns in SPLIT if matches(path, patterns)), "other")
        parts[(group, matches(path, CHOPPED))] += density / gain_squared
    return freq, parts


def spectrum(freq, parts, where):
    """Chopped (folded) and baseband input-referred squared densities at the frequencies where."""
    chopped = np.zeros_like(where)
    baseband = np.zeros_like(where)
    for (group, is_chopped), density in parts.items():
        if not density.any():
            continue
        if is_chopped:
            chopped += fold(freq, density, where)
        else:
            baseband += interpolate(freq, density, where)
    return chopped, baseband


def estimate(header, kinds, vectors):
    freq, parts = input_referred_parts(header, kinds, vectors)
    groups = [name for name, _ in SPLIT] + ["other"]

    band = freq[(freq > BAND_HZ[0] * (1 + 1e-9)) & (freq < BAND_HZ[1] * (1 - 1e-9))]
    at = np.concatenate(([BAND_HZ[0]], band, [BAND_HZ[1]]))
    at_split = np.array([SPLIT_HZ])

    def part(group, chopped, where):
        density = parts[(group, chopped)]
        if not density.any():
            return np.zeros_like(where)
        return fold(freq, density, where) if chopped else interpolate(freq, density, where)

    chopped, baseband = spectrum(freq, parts, at)
    total = chopped + baseband
    worst = int(np.argmax(total))

    figures = {
        "noise_nv": math.sqrt(total[worst]) * 1e9,
        "noise_chopped_nv": math.sqrt(chopped[worst]) * 1e9,
        "noise_baseband_nv": math.sqrt(baseband[worst]) * 1e9,
        "noise_freq_hz": at[worst],
    }
    for group in groups:
        value = part(group, True, at_split)[0] + part(group, False, at_split)[0]
        figures[f"split_{group}_nv"] = math.sqrt(value) * 1e9

    for name, value in figures.items():
        if not math.isfinite(value):
            raise Refused(f"{name} is not finite")
    return figures


def main(argv):
    if len(argv) > 2:
        print("usage: noise_estimate.py [RAWFILE]", file=sys.stderr)
        return 2
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("noise_estimate: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    path = Path(run_dir) / (argv[1] if len(argv) > 1 else "noise.raw")
    try:
        figures = estimate(*read_raw(path))
    except Refused as error:
        print(f"noise_estimate: {error}", file=sys.stderr)
        return 1
    return report("noise_estimate", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
