#!/usr/bin/env python3
"""Recorded recovery runs and the datasheet's two curves, outside CI: doc/recovery.md and its plots."""

import argparse
import datetime
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweeps/recovery.toml"
RECORD = "doc/recovery.md"

CORNERS = ["tt", "ss_cold", "ff_hot"]
STEP_CORNERS = ["tt", "ss_cold"]
STATIC_STEPS = [round(-0.8 + 0.025 * index, 3) for index in range(65)]
FREQUENCIES = [20, 50, 100, 200, 500, 1000, 2000, 5000]
TEMPERATURES = [-20, 0, 27, 40, 60, 85]
CHECK_TEMPERATURES = [-20, 85]
RAILED_SPAN = "12m"
CHOP_PERIOD = 50e-6

# the chopped search: a grid of 10 mV, strides from 40 mV, steps up to 0.8 V either way
GRAIN_MV = 10
FIRST_STRIDE_MV = 40
LARGEST_MV = 800

# the specification's gain, and the project's headroom and well-bias rows
GAIN_DB = (39.5, 40.5)
MARGINS_MV = {
    "margin_tail_mv": ("tail", 50),
    "margin_pair_mv": ("pair", 50),
    "margin_sink_mv": ("sinks", 100),
    "margin_casn_mv": ("NMOS cascode", 50),
    "margin_mirror_mv": ("mirror", 50),
    "margin_casp_mv": ("PMOS cascode", 50),
    "margin_stage2_mv": ("second stage", 50),
    "margin_load_mv": ("second-stage load", 50),
}
BIAS_V = {0: (-0.01, 0.01), 1: (0.25, 0.35)}
BIAS_CEILING_V = 0.40
THRESHOLDS_UV = (100, 10, 1)

REQUIRED = {
    "recovery_gates": ["out_start_v", "attenuation", "error_start_uv", "gate_1_uv", "gate_3_uv", "tau_s",
                       "t100_s", "t10_s", "t1_s"],
    "recovery_railed": ["gate_1_uv", "gate_3_uv", "out_mv", "ripple_mv"],
    "recovery_cm": ["attenuation", "gain_db", "rel_1khz_db", "bias_v"] + list(MARGINS_MV),
    "recovery_cmstep": ["gate_shift_mv", "gain_db", "settling_mv", "bias_v", "bias_max_v"] + list(MARGINS_MV),
    "curve_gain": ["gain_dc_db", "rel_db"],
    "curve_bias": ["bias_v"],
    "amplify": ["bias_v"],
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RUN_LINE = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (.*)$")
ECHOED = re.compile(rf"^(\w+) = ({NUMBER})$")


class Broken(Exception):
    pass


# runs

def listed(values):
    return ",".join(f"{value:g}" for value in values)


class Runner:
    def __init__(self, signoff, out, from_logs):
        self.signoff = signoff
        self.out = out
        self.from_logs = from_logs
        self.lines = {}

    def __call__(self, name, bench, corners, folder, settings, cores=2):
        line = ["sim", CONFIG, bench, "--corner", ",".join(corners), "-j", str(cores),
                "--out", f"{self.out}/{folder}"]
        for setting, values in settings:
            line += ["--at", f"{setting}={values}"]
        self.lines[name] = line
        log = ROOT / self.out / "logs" / f"{name}.log"
        if not self.from_logs:
            print(" ".join([self.signoff] + line), flush=True)
            done = subprocess.run([self.signoff] + line, cwd=ROOT, capture_output=True, text=True)
            log.parent.mkdir(parents=True, exist_ok=True)
            log.write_text(done.stdout + done.stderr)
        if not log.exists():
            raise Broken(f"{log} is missing; run without --from-logs")
        runs = parse(log.read_text(), line)
        expected = len(corners) * math.prod(len(str(values).split(",")) for _, values in settings)
        if len(runs) != expected:
            raise Broken(f"{bench}: {len(runs)} runs printed, {expected} expected")
        return runs


def parse(text, line):
    bench, out = line[2], line[line.index("--out") + 1]
    runs = []
    for row in text.splitlines():
        match = RUN_LINE.match(row)
        if not match or match.group(1) != bench:
            continue
        # a run that failed prints a message in place of its figures
        if ":" in match.group(4) or not re.match(rf"\w+={NUMBER}(,|$| and)", match.group(4)):
            raise Broken(f"{bench} {match.group(2)} {match.group(3).strip()}: {match.group(4)}")
        settings = [item.split("=") for item in match.group(3).split()]
        folder = "_".join([match.group(2)] + [f"{name}_{value}" for name, value in settings])
        runs.append({
            "corner": match.group(2),
            "settings": {name: float(value) if name != "span" else value for name, value in settings},
            "folder": ROOT / out / "spec" / bench / folder,
        })
    if not runs:
        raise Broken(f"{bench}: no run printed its figures")
    for item in runs:
        item["figures"] = figures_of(bench, item["folder"] / "run.log")
    return runs


def figures_of(bench, log):
    # the sign-off's own listing shortens long lines, so the figures are read from each run's log
    if not log.exists():
        raise Broken(f"{log} is missing")
    figures = {}
    for row in log.read_text().splitlines():
        match = ECHOED.match(row.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in REQUIRED.get(bench, []) if name not in figures]
    if missing:
        raise Broken(f"{log}: no figure for {', '.join(missing)}")
    return figures


def pick(runs, corner, **settings):
    found = [item for item in runs if item["corner"] == corner
             and all(item["settings"].get(name) == value for name, value in settings.items())]
    if len(found) != 1:
        raise Broken(f"expected one run at {corner} {settings}, found {len(found)}")
    return found[0]


# recovery from a railed start

def period_means(time_points, values):
    samples = int(round(CHOP_PERIOD / (time_points[1] - time_points[0])))
    count = len(time_points) // samples
    return (time_points[:count * samples].reshape(count, samples).mean(axis=1),
            values[:count * samples].reshape(count, samples).mean(axis=1))


def falls_under(time_points, error, threshold):
    below = np.nonzero(error < threshold)[0]
    if len(below) == 0 or below[0] == 0:
        return None
    index = below[0]
    return float(np.interp(math.log(threshold), [math.log(error[index]), math.log(error[index - 1])],
                           [time_points[index], time_points[index - 1]]))


def chopped_crossings(railed, attenuation):
    data = np.loadtxt(railed["folder"] / "railed.txt")
    time_points, gate = period_means(data[:, 0], data[:, 1])
    error = gate / attenuation * 1e6
    return time_points, error, {threshold: falls_under(time_points, error, threshold)
                                for threshold in (1000,) + THRESHOLDS_UV}


def static_curve(gates):
    data = np.loadtxt(gates["folder"] / "gates.txt")
    return data[:, 0], data[:, 1]


# rows after a common-mode step

def slack(step_run, check, fbb):
    figures = step_run["figures"]
    if check == "gain":
        return min(figures["gain_db"] - GAIN_DB[0], GAIN_DB[1] - figures["gain_db"])
    if check == "bias":
        low, high = BIAS_V[fbb]
        return 1e3 * min(figures["bias_v"] - low, high - figures["bias_v"])
    if check == "bias_max":
        return 1e3 * (BIAS_CEILING_V - figures["bias_max_v"])
    return figures[check] - MARGINS_MV[check][1]


def misses(step_run, fbb):
    names = {"gain": "gain", "bias": "S - WELL", "bias_max": "largest S - WELL"}
    names.update({check: name for check, (name, _) in MARGINS_MV.items()})
    checks = ["gain", "bias"] + (["bias_max"] if "bias_max_v" in step_run["figures"] else []) + list(MARGINS_MV)
    return [names[check] for check in checks if slack(step_run, check, fbb) < 0]


def tightest_margin(step_run):
    check = min(MARGINS_MV, key=lambda name: step_run["figures"][name] - MARGINS_MV[name][1])
    return MARGINS_MV[check][0], step_run["figures"][check]


# static limits, interpolated between the 25 mV steps of recovery_cm

def limit(sweep, check, fbb, direction):
    ordered = sorted(sweep, key=lambda item: direction * item["settings"]["step"])
    ordered = [item for item in ordered if direction * item["settings"]["step"] >= 0]
    previous = None
    for item in ordered:
        value = slack(item, check, fbb)
        if value < 0:
            if previous is None:
                return 0.0
            before, after = previous["settings"]["step"], item["settings"]["step"]
            share = slack(previous, check, fbb) / (slack(previous, check, fbb) - value)
            return before + share * (after - before)
        previous = item
    return None


def step_limits(sweep, fbb):
    found = {}
    for direction in (1, -1):
        gain = limit(sweep, "gain", fbb, direction)
        headroom = [(limit(sweep, check, fbb, direction), name) for check, (name, _) in MARGINS_MV.items()]
        headroom.append((limit(sweep, "bias", fbb, direction), "S - WELL"))
        headroom = [item for item in headroom if item[0] is not None]
        tightest = min(headroom, key=lambda item: abs(item[0])) if headroom else (None, None)
        found[direction] = {"gain": gain, "headroom": tightest[0], "limited_by": tightest[1]}
    return found


def toward_zero_mv(step):
    return int(math.floor(abs(step) * 1e3 / GRAIN_MV + 1e-9)) * GRAIN_MV


# chopped search, in millivolts of step size on one side

def bounds(results):
    """results maps a step size in mV to whether the run met the criterion."""
    failed = [size for size, passed in results.items() if not passed]
    first_fail = min(failed) if failed else None
    passed = [size for size, ok in results.items() if ok and (first_fail is None or size < first_fail)]
    beyond = sorted(size for size, ok in results.items() if ok and first_fail is not None and size > first_fail)
    return max(passed, default=0), first_fail, beyond


def next_size(results, guess):
    low, high, _ = bounds(results)
    if high is not None:
        if high - low <= GRAIN_MV:
            return None
        middle = low + int(round((high - low) / 2 / GRAIN_MV)) * GRAIN_MV
        return min(max(middle, low + GRAIN_MV), high - GRAIN_MV)
    if guess is not None and low < guess <= LARGEST_MV and guess not in results:
        return guess
    if low >= LARGEST_MV:
        return None
    stride = max(FIRST_STRIDE_MV, int(round(low / 2 / GRAIN_MV)) * GRAIN_MV)
    return min(LARGEST_MV, low + stride)


def search(run_pair, fbb, guesses, done):
    """run_pair(sizes in signed mV) -> runs; guesses[criterion][direction] in mV; done caches runs."""
    criteria = {"rows": lambda item: not misses(item, fbb),
                "gain": lambda item: GAIN_DB[0] <= item["figures"]["gain_db"] <= GAIN_DB[1]}
    found = {}
    for criterion, passes in criteria.items():
        while True:
            wanted = []
            for direction in (1, -1):
                results = {abs(step): passes(item) for step, item in done.items() if step * direction > 0}
                size = next_size(results, guesses[criterion][direction])
                if size is not None:
                    wanted.append(direction * size)
            if not wanted:
                break
            for item in run_pair(wanted):
                done[int(round(item["settings"]["step"] * 1e3))] = item
        for direction in (1, -1):
            results = {abs(step): passes(item) for step, item in done.items() if step * direction > 0}
            low, high, beyond = bounds(results)
            found[(criterion, direction)] = {"passed": low, "failed": high, "beyond": beyond}
    return found


# formatting

def seconds(value):
    if value is None:
        return "not reached"
    if value < 1:
        return f"{value * 1e3:.2f} ms"
    if value < 120:
        return f"{value:.2f} s"
    return f"{value / 60:.1f} min"


def millivolts(step):
    return "none in the sweep" if step is None else f"{step * 1e3:+.0f} mV"


def signed_mv(size, direction):
    return f"{direction * size:+d} mV"


def chopped_limit(found, direction):
    if found["failed"] is None:
        return f"beyond {signed_mv(found['passed'], direction)}"
    return signed_mv(found["passed"], direction)


def setting(fbb):
    return f"FBB = {fbb:g}"


def shell(line, signoff):
    return "`" + " ".join([signoff] + line) + "`"


# plots

def plot_recovery(gates_runs, railed_runs, target):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        gates = pick(gates_runs, corner, fbb=1.0)
        time_points, error = static_curve(gates)
        figures = gates["figures"]
        shown = (time_points > 0) & (error > 0) & (time_points <= figures["t100_s"])
        axes.loglog(time_points[shown], error[shown], color=colour, linewidth=1, label=f"{corner}, static")
        tail = np.linspace(figures["t100_s"], figures["t1_s"] * 1.2, 50)
        axes.loglog(tail, 100 * np.exp(-(tail - figures["t100_s"]) / figures["tau_s"]), "--", color=colour,
                    linewidth=0.8)
        railed = pick(railed_runs, corner, fbb=1.0)
        chopped_time, chopped_error, _ = chopped_crossings(railed, figures["attenuation"])
        kept = chopped_error > 0.3
        axes.loglog(chopped_time[kept][::4], chopped_error[kept][::4], ".", color=colour, markersize=2)
    for threshold in THRESHOLDS_UV[1:]:
        axes.axhline(threshold, color="gray", linewidth=0.5)
    axes.set_xlim(1e-4, 1e4)
    axes.set_ylim(0.3, 2e4)
    axes.set_xlabel("time after the start (s)")
    axes.set_ylabel("gate error at the input (uV)")
    axes.set_title("recovery from a railed start, FBB = 1 (schematic)", fontsize=9)
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def plot_steps(sweep, chopped, target):
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for index, corner in enumerate(STEP_CORNERS):
        for fbb, style in ((0.0, "--"), (1.0, "-")):
            colour = f"C{2 * index + int(fbb)}"
            chosen = sorted([item for item in sweep if item["corner"] == corner and item["settings"]["fbb"] == fbb],
                            key=lambda item: item["settings"]["step"])
            axes.plot([item["settings"]["step"] for item in chosen], [item["figures"]["gain_db"] for item in chosen],
                      style, color=colour, linewidth=1, label=f"{corner}, {setting(fbb)}, static")
            runs = sorted(chopped[(corner, fbb)].values(), key=lambda item: item["settings"]["step"])
            axes.plot([item["settings"]["step"] for item in runs], [item["figures"]["gain_db"] for item in runs],
                      "o", color=colour, markersize=3)
    axes.axhspan(*GAIN_DB, color="gray", alpha=0.15)
    axes.set_ylim(37, 41)
    axes.set_xlabel("input common-mode step (V)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("gain after a common-mode step, static lines and chopped dots (schematic)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, loc="lower center")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def plot_gain(curve, target):
    ordered = sorted(curve, key=lambda item: item["settings"]["freq"])
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    axes.semilogx([item["settings"]["freq"] for item in ordered], [item["figures"]["rel_db"] for item in ordered],
                  "o-", markersize=3, linewidth=1)
    axes.axhline(-3, color="gray", linewidth=0.6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain relative to DC (dB)")
    axes.set_title("chopped gain against frequency, tt, FBB = 1 (schematic)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def plot_bias(curve, checks, target):
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    for fbb in (1.0, 0.0):
        ordered = sorted([item for item in curve if item["settings"]["fbb"] == fbb],
                         key=lambda item: item["settings"]["temp"])
        axes.plot([item["settings"]["temp"] for item in ordered], [item["figures"]["bias_v"] for item in ordered],
                  "o-", markersize=3, linewidth=1, label=f"{setting(fbb)}, operating point")
        chopped = sorted([item for item in checks if item["settings"]["fbb"] == fbb],
                         key=lambda item: item["settings"]["temp"])
        axes.plot([item["settings"]["temp"] for item in chopped], [item["figures"]["bias_v"] for item in chopped],
                  "x", markersize=6, label=f"{setting(fbb)}, chopped (amplify)")
    axes.axhspan(*BIAS_V[1], color="gray", alpha=0.15)
    axes.set_ylim(-0.02, 0.38)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("S - WELL (V)")
    axes.set_title("S - WELL against temperature, tt devices, 1.8 V (schematic)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="center right")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


# the record

def railed_section(signoff, lines, gates_runs, railed_runs):
    text = [
        "## Recovery from a railed start",
        "",
        "If the amplifier powers up with OUT at a rail, Cfb stores (VCM - V_rail) Cfb of charge on the "
        "gate that it faces in phase 1. Once the chopped loop has brought OUT back to VCM, that charge "
        "leaves an error between the gates of Cfb/Ctot (VCM - V_rail), or (VCM - V_rail)/100 when "
        "referred to the input through the gates' attenuation Cin/Ctot. The chopped loop does not act on "
        "this error, since it lies after the input chopper like an offset of the OTA, so it decays only "
        "through the pseudo-resistors. At OUT it shows as a chopper ripple, and it moves OUT's average "
        "by well under 1 % of its size.",
        "",
        "A chopped run of seconds to hours cannot be simulated, so the decay is taken from the whole "
        "amplifier with the choppers held in phase 1 and OUT held at VCM by a bench conductance of 1 S, "
        "which is where the chopped loop holds its average (recovery_gates). With the loop open in this "
        "way, the gates' RC is the only slow part, and ngspice takes steps of a tenth of the time "
        "constant. The railed start is the same in the static and the chopped benches. While the "
        "operating point is solved, the gates are held at VCM with VGN 20 uV above VGP, so that OUT "
        "rails low, the rail farther from VCM, and they are released at t = 0. The static run measures "
        "the time for the error to fall under 1 mV and 100 uV at the input. Below about 30 uV the gates "
        "reach the floor that ngspice's reltol leaves on a 0.9 V node, and a tighter reltol stalls the "
        "run, so the times to 10 uV and 1 uV extend the run from 100 uV with the time constant of the "
        "decade from 1 mV to 100 uV. The pseudo-resistor is within 2 % of its small-signal resistance "
        "up to 10 mV across it, so this extension is exponential to the same accuracy.",
        "",
        shell(lines["gates"], signoff),
        "",
        "| Corner | FBB | OUT at the start | Error at the start | Time constant | Under 100 uV | Under 10 uV "
        "| Under 1 uV |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for fbb in (0.0, 1.0):
            figures = pick(gates_runs, corner, fbb=fbb)["figures"]
            text.append(f"| {corner} | {fbb:g} | {figures['out_start_v'] * 1e3:.1f} mV | "
                        f"{figures['error_start_uv'] / 1e3:.2f} mV | {seconds(figures['tau_s'])} | "
                        f"{seconds(figures['t100_s'])} | {seconds(figures['t10_s'])} | "
                        f"{seconds(figures['t1_s'])} |")

    read_directly = [(corner, falls_under(*static_curve(pick(gates_runs, corner, fbb=1.0)), 10)) for corner in CORNERS]
    reached = [f"{seconds(value)} at {corner}" for corner, value in read_directly if value is not None]
    unreached = [corner for corner, value in read_directly if value is None]
    directly = "falls under 10 uV " + (f"after {' and '.join(reached)}" if reached else "at no corner")
    if unreached:
        directly += f", and not within the run at {' and '.join(unreached)}"
    text += [
        "",
        "The errors are input-referred. The attenuation is read from the same run as 100 times the "
        "gates' jump over OUT's return from the rail, since Cin is 100 units and Cfb one unit of the "
        "same MIM capacitor, and it lies between "
        f"{min(item['figures']['attenuation'] for item in gates_runs):.3f} and "
        f"{max(item['figures']['attenuation'] for item in gates_runs):.3f}. Read directly, without the "
        f"extension, the static run with FBB = 1 {directly}.",
        "",
        "The shortcut is checked against a chopped run of the whole amplifier from the same railed start "
        f"over its first {RAILED_SPAN.rstrip('m')} ms (recovery_railed), whose gate error is averaged over "
        "whole chopping periods and referred to the input with the static run's attenuation. At ff_hot "
        "the time constant is about 1 ms, so the chopped run covers the whole decay.",
        "",
        shell(lines["railed"], signoff),
        "",
        "| Corner, FBB = 1 | Gate error at 0.75 ms, chopped / static | At 2.75 ms, chopped / static | "
        "Ripple of OUT, 2.5 ms to 3 ms | OUT's average, 2.5 ms to 3 ms |",
        "|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        chopped = pick(railed_runs, corner, fbb=1.0)["figures"]
        static = pick(gates_runs, corner, fbb=1.0)["figures"]
        text.append(f"| {corner} | {chopped['gate_1_uv']:.1f} uV / {static['gate_1_uv']:.1f} uV | "
                    f"{chopped['gate_3_uv']:.1f} uV / {static['gate_3_uv']:.1f} uV | "
                    f"{chopped['ripple_mv']:.0f} mV | {chopped['out_mv']:+.2f} mV |")

    ff_static = pick(gates_runs, "ff_hot", fbb=1.0)["figures"]
    _, _, ff_chopped = chopped_crossings(pick(railed_runs, "ff_hot", fbb=1.0), ff_static["attenuation"])
    static_times = {100: ff_static["t100_s"], 10: ff_static["t10_s"], 1: ff_static["t1_s"]}
    slow_spread = max(abs(pick(railed_runs, corner, fbb=1.0)["figures"][name]
                          / pick(gates_runs, corner, fbb=1.0)["figures"][name] - 1)
                      for corner in ("tt", "ss_cold") for name in ("gate_1_uv", "gate_3_uv"))
    fast_spread = max(abs(ff_chopped[threshold] / static_times[threshold] - 1) for threshold in THRESHOLDS_UV
                      if ff_chopped[threshold] is not None)
    text += [
        "",
        "| ff_hot, FBB = 1 | Under 100 uV | Under 10 uV | Under 1 uV |",
        "|---|---|---|---|",
        "| chopped run (recovery_railed) | " + " | ".join(seconds(ff_chopped[threshold])
                                                         for threshold in THRESHOLDS_UV) + " |",
        "| static run (recovery_gates) | " + " | ".join(seconds(static_times[threshold])
                                                       for threshold in THRESHOLDS_UV) + " |",
        "",
        f"At tt and ss_cold the chopped gate error lies within {100 * slow_spread:.1f} % of the static one at "
        "0.75 ms and 2.75 ms, where the decay over the run is small, and at ff_hot the chopped run falls "
        f"under each threshold within {100 * fast_spread:.1f} % of the static run's time.",
        "",
        "![Gate error after a railed start at the three corners, FBB = 1, schematic](recovery_railed.png)",
        "",
        "The plot is the input-referred gate error of recovery_gates (lines, dashed where extended) and "
        "of recovery_railed (dots, averages over whole chopping periods) at tt, ss_cold and ff_hot with "
        "FBB = 1 (schematic). The grey lines are 10 uV and 1 uV.",
        "",
    ]
    return text


def step_section(signoff, lines, sweep, statics, chopped, found):
    text = [
        "## Largest common-mode step",
        "",
        "A step of the INP and INN common mode reaches both gates through Cin, scaled by the common-mode "
        "attenuation (about 0.99, higher than the differential one because S follows the gates and "
        "bootstraps the pair's gate-source capacitance). The chopped loop keeps OUT at VCM, so the gates "
        "and S sit at VCM plus the step's share until the pseudo-resistors bring them back, in about a "
        "second at tt and an hour at ss_cold. Every stacked device must work at that shifted point.",
        "",
        "The recorded limit is the largest step after which a chopped run of the whole amplifier "
        "(recovery_cmstep) meets every row that it can judge. The run starts balanced, steps the input "
        "common mode within 1 us at 0.5 ms, then puts +2.5 mV and -2.5 mV on each input from 1 ms and "
        "2 ms. The gain is taken over ten chopping periods of each polarity, as in the amplify bench, and "
        "must lie within the specification's 39.5 dB to 40.5 dB. S - WELL, averaged over the last ten "
        "periods, must lie within its rows (0.25 V to 0.35 V with FBB = 1, within 10 mV with FBB = 0), "
        "and its largest value from the step to the end must stay at or below 0.40 V. The margin of "
        "every stacked device over its saturation voltage, averaged from 0.6 ms to 1 ms while OUT rests "
        "at VCM, must meet the headroom rows (50 mV, the sinks 100 mV). Noise, offset and bandwidth are "
        "not judged after a step. A second search finds the largest step at which the gain alone holds.",
        "",
        "Each limit is searched on a 10 mV grid. The search starts at the static estimate below, steps "
        "outward while the runs pass, and then halves the interval between the last step that passed and "
        "the first that failed. Each limit given has therefore passed in a chopped run and the step "
        "10 mV beyond it has failed, unless it is given as beyond the largest step of 800 mV. The up and "
        "down searches of one corner and setting run side by side, one command for each pair of steps, "
        "in folders numbered in the order of the search.",
        "",
        "The static bench (recovery_cm) locates the limits first. It holds the gates at VCM plus the "
        "attenuated step through 1e12 H fixtures, with OUT fed back to VGN through a level shift of the "
        "same size so that OUT rests at VCM, the choppers in phase 1 and the inputs at VDD/2 plus the "
        "step. It prints the same margins and S - WELL, and the closed-loop gain at 100 Hz and at 1 kHz. "
        "The steps run from -0.8 V to +0.8 V in 25 mV, and its limits are interpolated between the last "
        "step that passes and the first that fails.",
        "",
        shell(lines["cm"], signoff),
        "",
        "Each round of a chopped search is one command of this form, with the round's steps, and its "
        "folder is given with each run below:",
        "",
        shell(lines[min(name for name in lines if name.startswith("cmstep"))], signoff),
        "",
    ]
    text += [
        "| Corner | FBB | All rows, up | Set by | All rows, down | Set by | Gain alone, up | Gain alone, down | "
        "Static gain, up | Static gain, down | Static rows, up | Static rows, down |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in STEP_CORNERS:
        for fbb in (0.0, 1.0):
            result, static = found[(corner, fbb)], statics[(corner, fbb)]
            cells = []
            for direction in (1, -1):
                rows = result[("rows", direction)]
                cells.append(chopped_limit(rows, direction))
                failing = chopped[(corner, fbb)].get(direction * rows["failed"]) if rows["failed"] else None
                cells.append(", ".join(misses(failing, int(fbb))) if failing else "")
            for direction in (1, -1):
                cells.append(chopped_limit(result[("gain", direction)], direction))
            for direction in (1, -1):
                cells.append(millivolts(static[direction]["gain"]))
            for direction in (1, -1):
                cells.append(millivolts(static[direction]["headroom"]))
            text.append(f"| {corner} | {fbb:g} | " + " | ".join(cells) + " |")

    rows_up = min(found[key][("rows", 1)]["passed"] for key in found)
    rows_down = min(found[key][("rows", -1)]["passed"] for key in found)
    gain_up = min(found[key][("gain", 1)]["passed"] for key in found)
    gain_down = min(found[key][("gain", -1)]["passed"] for key in found)
    irregular = [f"{corner}, {setting(fbb)}, {criterion}" for (corner, fbb), result in found.items()
                 for (criterion, _), item in result.items() if item["beyond"]]
    text += [
        "",
        f"Over both corners and both settings every judged row holds after a step of up to "
        f"{signed_mv(rows_up, 1)} or {signed_mv(rows_down, -1)}, and the gain alone up to "
        f"{signed_mv(gain_up, 1)} or {signed_mv(gain_down, -1)}. The set-by column names the rows that "
        "the first failing run missed.",
    ]
    if irregular:
        text += ["", "A run passed beyond a failing step in these searches, so their limits are the "
                 "last pass below the first failure: " + "; ".join(irregular) + "."]

    text += [
        "",
        "### Static and chopped gain",
        "",
        "Earlier records took the gain limit from the static bench alone, whose gain is the steady "
        "closed-loop gain at 100 Hz. There the loop gain is nearly imaginary, so its error is of second "
        "order and the gain holds for as long as the loop gain at 100 Hz is a few times unity. The "
        "specification's gain is the one that the amplify bench and the chopped runs read, over 0.5 ms "
        "windows after steps of the input. Once a step takes the tail and the mirror (upward) or the pair "
        "(downward) out of saturation, the pair's transconductance and with it the loop's bandwidth fall, which the "
        "static bench shows only in its 1 kHz figure. OUT is then still settling through the windows, and "
        "the chopped gain falls short by the part not yet settled. At ss_cold the bandwidth goes at "
        "smaller steps than the static gain at 100 Hz, and at tt it can hold beyond the static limit. The "
        "table gives the first failing chopped run of each gain search. Its settling column is OUT's "
        "average over 1.9 ms to 2.0 ms less that over 1.5 ms to 1.6 ms, about 0.5 mV with no step, and "
        "the static figures are interpolated to the chopped run's step.",
        "",
        "| Corner | FBB | Step | Chopped gain | Settling | Static gain, 100 Hz | Static 1 kHz over 100 Hz | "
        "Tightest margin, chopped |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in STEP_CORNERS:
        for fbb, direction in ((0.0, 1), (1.0, 1), (0.0, -1), (1.0, -1)):
            gain = found[(corner, fbb)][("gain", direction)]
            if gain["failed"] is None:
                continue
            step = direction * gain["failed"]
            item = chopped[(corner, fbb)][step]
            statics_here = sorted([entry for entry in sweep if entry["corner"] == corner
                                   and entry["settings"]["fbb"] == fbb], key=lambda entry: entry["settings"]["step"])
            steps = [entry["settings"]["step"] for entry in statics_here]
            static_gain = np.interp(step / 1e3, steps, [entry["figures"]["gain_db"] for entry in statics_here])
            static_rel = np.interp(step / 1e3, steps, [entry["figures"]["rel_1khz_db"] for entry in statics_here])
            figures = item["figures"]
            name, margin = tightest_margin(item)
            text.append(f"| {corner} | {fbb:g} | {step:+d} mV | {figures['gain_db']:.3f} dB | "
                        f"{figures['settling_mv']:.1f} mV | {static_gain:.3f} dB | {static_rel:.2f} dB | "
                        f"{name}, {margin:.0f} mV |")

    text += [
        "",
        "### Chopped runs",
        "",
        "| Corner | FBB | Step | Gain | Settling | Gates' shift | S - WELL at the end | Largest S - WELL | "
        "Tightest margin | Rows missed | Folder |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in STEP_CORNERS:
        for fbb in (0.0, 1.0):
            for step, item in sorted(chopped[(corner, fbb)].items()):
                figures = item["figures"]
                name, margin = tightest_margin(item)
                folder = "/".join(item["folder"].parents[2].parts[-2:])
                text.append(f"| {corner} | {fbb:g} | {step:+d} mV | {figures['gain_db']:.3f} dB | "
                            f"{figures['settling_mv']:.1f} mV | {figures['gate_shift_mv']:.1f} mV | "
                            f"{figures['bias_v']:.3f} V | {figures['bias_max_v']:.3f} V | {name}, {margin:.0f} mV | "
                            f"{', '.join(misses(item, int(fbb))) or 'none'} | {folder} |")

    text += [
        "",
        "With FBB = 1 a fast step up lifts S at once, while WELL follows through the bulk multiplexer's "
        "bootstrap capacitor and then bulkgen's loop over about 100 us, so the forward bias overshoots "
        "for tens of microseconds. The static bench cannot see this, and the largest S - WELL of the "
        "chopped runs gives its size for a 1 us edge.",
        "",
        "![Gain after a common-mode step, static and chopped, schematic](recovery_cm.png)",
        "",
        "The plot is the gain at 100 Hz of recovery_cm (lines) and the chopped gain of recovery_cmstep "
        "(dots) against the input common-mode step at tt and ss_cold, both settings (schematic). The band "
        "is the specification's 39.5 dB to 40.5 dB.",
        "",
    ]
    return text


def curves_section(signoff, lines, gain_curve, bias_curve, bias_checks):
    text = [
        "## Chopped gain against frequency",
        "",
        "The bench (curve_gain) is the bandwidth bench with the frequency as a parameter. The DC gain "
        "comes from +-4 mV steps before 1.6 ms, and a 4 mV sine starts at 1.6 ms. Its amplitude is the "
        "Fourier amplitude over whole periods from 2.6 ms, over 1 ms or one period where that is longer, "
        "so the window holds whole chopping periods as well.",
        "",
        shell(lines["gain"], signoff),
        "",
        "| Frequency | Gain relative to DC | DC gain |",
        "|---|---|---|",
    ]
    for item in sorted(gain_curve, key=lambda entry: entry["settings"]["freq"]):
        text.append(f"| {item['settings']['freq']:g} Hz | {item['figures']['rel_db']:.2f} dB | "
                    f"{item['figures']['gain_dc_db']:.3f} dB |")
    text += [
        "",
        "![Chopped gain against frequency at tt, FBB = 1, schematic](curve_gain.png)",
        "",
        "The plot is curve_gain at tt with FBB = 1 (schematic). The grey line is the specification's "
        "-3 dB at 1 kHz.",
        "",
        "## S - WELL against temperature",
        "",
        "The bench (curve_bias) solves the operating point of the whole amplifier with the choppers held "
        "in phase 1 and OUT tied to the inverting gate at DC by a 1e12 H fixture, so OUT rests at VCM. "
        "The committed amplify bench, chopping, is run at the two ends of the range as a check.",
        "",
        shell(lines["bias"], signoff),
        "",
        shell(lines["bias_check"], signoff),
        "",
        "| Temperature | FBB = 1, operating point | FBB = 1, chopped | FBB = 0, operating point | "
        "FBB = 0, chopped |",
        "|---|---|---|---|---|",
    ]
    for temperature in TEMPERATURES:
        cells = []
        for fbb in (1.0, 0.0):
            cells.append(f"{pick(bias_curve, 'tt', fbb=fbb, temp=float(temperature))['figures']['bias_v']:.4f} V")
            if temperature in CHECK_TEMPERATURES:
                chopped = pick(bias_checks, "tt", fbb=fbb, temp=float(temperature))["figures"]["bias_v"]
                cells.append(f"{chopped:.4f} V")
            else:
                cells.append("")
        text.append(f"| {temperature} C | " + " | ".join(cells) + " |")
    text += [
        "",
        "![S - WELL against temperature at tt devices and 1.8 V, schematic](curve_bias.png)",
        "",
        "The plot is curve_bias (lines) and amplify (crosses) at tt devices and 1.8 V (schematic). The "
        "band is the project's 0.25 V to 0.35 V for FBB = 1.",
    ]
    return text


def write_record(signoff, lines, results, design, minutes):
    design_text = f" on the design of {design}" if design else ""
    text = [
        "<!-- generated by `make recovery` (tools/recovery.py); run it again rather than editing this file -->",
        "# Recovery runs",
        "",
        "The input gates VGP and VGN float on Cin, Cfb and the pair's gate capacitance, and only the "
        "pseudo-resistors tie their DC to VCM. Any charge left on them acts as an error between the gates "
        "until it leaks away, and a common-mode step at the inputs moves both gates at once. The runs "
        "below measure both cases and draw the datasheet's curves of chopped gain against frequency and "
        f"of S - WELL against temperature. They were made by `make recovery` on {results['date']}"
        f"{design_text}, outside CI, in {minutes:.0f} minutes on two cores. Every block is simulated from "
        "its schematic, the drawn core included, because the benches probe devices inside the input pair "
        "by their schematic names. Each table gives the `signoff sim` command that made its runs, and a "
        "run is named by its bench, corner and settings. Its deck and log are in the folder that the "
        "command names.",
        "",
    ]
    text += railed_section(signoff, lines, results["gates"], results["railed"])
    text += step_section(signoff, lines, results["cm"], results["statics"], results["chopped"], results["found"])
    text += curves_section(signoff, lines, results["gain"], results["bias"], results["bias_check"])
    (ROOT / RECORD).write_text("\n".join(text) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--out", default="build/recovery", help="folder of the runs and their logs")
    parser.add_argument("--design", default="", help="the design's name in the record, such as a commit")
    parser.add_argument("--from-logs", action="store_true", help="write the record again from the logs of --out")
    arguments = parser.parse_args()
    started = time.monotonic()

    runner = Runner(arguments.signoff, arguments.out, arguments.from_logs)
    results = {"date": datetime.date.today().isoformat()}
    try:
        results["gates"] = runner("gates", "recovery_gates", CORNERS, "recovery_gates", [("fbb", "0,1")])
        results["railed"] = runner("railed", "recovery_railed", CORNERS, "recovery_railed",
                                   [("fbb", "1"), ("span", RAILED_SPAN)])
        results["cm"] = runner("cm", "recovery_cm", STEP_CORNERS, "recovery_cm",
                               [("fbb", "0,1"), ("step", listed(STATIC_STEPS))])

        statics, chopped, found = {}, {}, {}
        for corner in STEP_CORNERS:
            for fbb in (0.0, 1.0):
                sweep = [item for item in results["cm"] if item["corner"] == corner and item["settings"]["fbb"] == fbb]
                static = step_limits(sweep, fbb)
                statics[(corner, fbb)] = static
                guesses = {"rows": {}, "gain": {}}
                for direction in (1, -1):
                    for criterion, key in (("rows", "headroom"), ("gain", "gain")):
                        estimate = static[direction][key]
                        guesses[criterion][direction] = toward_zero_mv(estimate) if estimate else None
                rounds = []

                def run_pair(steps, corner=corner, fbb=fbb, rounds=rounds):
                    rounds.append(steps)
                    name = f"cmstep_{corner}_{fbb:g}_{len(rounds):02d}"
                    return runner(name, "recovery_cmstep", [corner], f"recovery_cmstep/{corner}_{fbb:g}_{len(rounds):02d}",
                                  [("fbb", f"{fbb:g}"), ("step", listed(step / 1e3 for step in steps))])

                chopped[(corner, fbb)] = {}
                found[(corner, fbb)] = search(run_pair, int(fbb), guesses, chopped[(corner, fbb)])
        results["statics"], results["chopped"], results["found"] = statics, chopped, found

        results["gain"] = runner("gain", "curve_gain", ["tt"], "curve_gain",
                                 [("fbb", "1"), ("freq", listed(FREQUENCIES))])
        results["bias"] = runner("bias", "curve_bias", ["tt"], "curve_bias",
                                 [("fbb", "0,1"), ("temp", listed(TEMPERATURES))])
        results["bias_check"] = runner("bias_check", "amplify", ["tt"], "amplify",
                                       [("fbb", "0,1"), ("temp", listed(CHECK_TEMPERATURES))])

        plot_recovery(results["gates"], results["railed"], ROOT / "doc" / "recovery_railed.png")
        plot_steps(results["cm"], chopped, ROOT / "doc" / "recovery_cm.png")
        plot_gain(results["gain"], ROOT / "doc" / "curve_gain.png")
        plot_bias(results["bias"], results["bias_check"], ROOT / "doc" / "curve_bias.png")
        elapsed = ROOT / arguments.out / "logs" / "minutes.txt"
        if not arguments.from_logs:
            elapsed.write_text(f"{(time.monotonic() - started) / 60:.1f}\n")
        write_record(arguments.signoff, runner.lines, results, arguments.design, float(elapsed.read_text()))
    except (Broken, OSError, KeyError, ValueError) as error:
        sys.exit(f"recovery: {error}")
    print(f"wrote {RECORD} and its plots")


if __name__ == "__main__":
    main()
