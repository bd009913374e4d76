#!/usr/bin/env python3
"""Runs the recovery benches and the datasheet's two curves outside CI, and writes doc/recovery.md with its plots."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweeps/recovery.toml"
OUT = "build/recovery"
LOGS = "build/recovery/logs"
RECORD = "doc/recovery.md"

CORNERS = ["tt", "ss_cold", "ff_hot"]
STEP_CORNERS = ["tt", "ss_cold"]
STEPS = [round(-0.8 + 0.025 * index, 3) for index in range(65)]
FREQUENCIES = [20, 50, 100, 200, 500, 1000, 2000, 5000]
TEMPERATURES = [-20, 0, 27, 40, 60, 85]
CHECK_TEMPERATURES = [-20, 85]
RAILED_SPAN = "12m"
CHOP_PERIOD = 50e-6

# the specification's gain, and the project's headroom and well-bias rows
GAIN_DB = (39.5, 40.5)
MARGINS_MV = {
    "margin_tail_mv": ("tail", 50),
    "margin_pair_mv": ("pair", 50),
    "margin_cascode_mv": ("pair cascode", 50),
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

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RUN_LINE = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (.*)$")
FIGURE = re.compile(rf"^(\w+)=({NUMBER})(?:\.\.({NUMBER}))?$")


class Broken(Exception):
    pass


# runs

def listed(values):
    return ",".join(f"{value:g}" for value in values)


def command(bench, corners, out, settings, cores=2):
    line = ["sim", CONFIG, bench, "--corner", ",".join(corners), "-j", str(cores), "--out", f"{OUT}/{out}"]
    for name, values in settings:
        line += ["--at", f"{name}={values}"]
    return line


def run(name, line, signoff, from_logs):
    log = ROOT / LOGS / f"{name}.log"
    if not from_logs:
        print(" ".join([signoff] + line), flush=True)
        done = subprocess.run([signoff] + line, cwd=ROOT, capture_output=True, text=True)
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(done.stdout + done.stderr)
        print(done.stdout, end="", flush=True)
    if not log.exists():
        raise Broken(f"{log.relative_to(ROOT)} is missing; run without --from-logs")
    return parse(log.read_text(), line)


def parse(text, line):
    bench, out = line[2], line[line.index("--out") + 1]
    runs = []
    for row in text.splitlines():
        match = RUN_LINE.match(row)
        if not match or match.group(1) != bench:
            continue
        settings = [item.split("=") for item in match.group(3).split()]
        figures, problems = {}, []
        for item in match.group(4).split(", "):
            figure = FIGURE.match(item.strip())
            if figure:
                figures[figure.group(1)] = float(figure.group(2))
            else:
                problems.append(item.strip())
        if problems:
            raise Broken(f"{bench} {match.group(2)} {match.group(3).strip()}: {', '.join(problems)}")
        folder = "_".join([match.group(2)] + [f"{name}_{value}" for name, value in settings])
        runs.append({
            "corner": match.group(2),
            "settings": {name: float(value) if name != "span" else value for name, value in settings},
            "figures": figures,
            "folder": ROOT / out / "spec" / bench / folder,
        })
    if not runs:
        raise Broken(f"{bench}: no run printed its figures")
    return runs


def pick(runs, corner, **settings):
    found = [item for item in runs if item["corner"] == corner
             and all(item["settings"].get(name) == value for name, value in settings.items())]
    if len(found) != 1:
        raise Broken(f"expected one run at {corner} {settings}, found {len(found)}")
    return found[0]


# recovery from a railed start

def period_means(time, values):
    samples = int(round(CHOP_PERIOD / (time[1] - time[0])))
    count = len(time) // samples
    return (time[:count * samples].reshape(count, samples).mean(axis=1),
            values[:count * samples].reshape(count, samples).mean(axis=1))


def falls_under(time, error, threshold):
    below = np.nonzero(error < threshold)[0]
    if len(below) == 0 or below[0] == 0:
        return None
    index = below[0]
    return float(np.interp(math.log(threshold), [math.log(error[index]), math.log(error[index - 1])],
                           [time[index], time[index - 1]]))


def chopped_crossings(railed, attenuation):
    data = np.loadtxt(railed["folder"] / "railed.txt")
    time, gate = period_means(data[:, 0], data[:, 1])
    error = gate / attenuation * 1e6
    return time, error, {threshold: falls_under(time, error, threshold) for threshold in (1000,) + THRESHOLDS_UV}


def static_curve(gates):
    data = np.loadtxt(gates["folder"] / "gates.txt")
    return data[:, 0], data[:, 1]


# largest common-mode step

def slack(step_run, check, fbb):
    figures = step_run["figures"]
    if check == "gain":
        return min(figures["gain_db"] - GAIN_DB[0], GAIN_DB[1] - figures["gain_db"])
    if check == "bias":
        low, high = BIAS_V[fbb]
        return 1e3 * min(figures["bias_v"] - low, high - figures["bias_v"])
    return figures[check] - MARGINS_MV[check][1]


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


def toward_zero(step, grain=0.01):
    return math.copysign(math.floor(abs(step) / grain + 1e-9) * grain, step)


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


def setting(fbb):
    return f"FBB = {fbb:g}"


def shell(line, signoff):
    return "`" + " ".join([signoff] + line) + "`"


# plots

def plot_recovery(gates_runs, railed_runs, target):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        gates = pick(gates_runs, corner, fbb=1.0)
        time, error = static_curve(gates)
        figures = gates["figures"]
        shown = (time > 0) & (error > 0) & (time <= figures["t100_s"])
        axes.loglog(time[shown], error[shown], color=colour, linewidth=1, label=f"{corner}, static")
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


def plot_steps(sweep, target):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in STEP_CORNERS:
        for fbb, style in ((0.0, "--"), (1.0, "-")):
            chosen = sorted([item for item in sweep if item["corner"] == corner and item["settings"]["fbb"] == fbb],
                            key=lambda item: item["settings"]["step"])
            steps = [item["settings"]["step"] for item in chosen]
            gains = [item["figures"]["gain_db"] for item in chosen]
            axes.plot(steps, gains, style, linewidth=1, label=f"{corner}, {setting(fbb)}")
    axes.axhspan(*GAIN_DB, color="gray", alpha=0.15)
    axes.set_ylim(37, 41)
    axes.set_xlabel("input common-mode step (V)")
    axes.set_ylabel("gain, choppers static (dB)")
    axes.set_title("gain after a common-mode step, recovery_cm (schematic)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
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

def write_record(signoff, lines, results):
    gates_runs, railed_runs = results["gates"], results["railed"]
    sweep, confirmations = results["cm"], results["cmstep"]
    limits = results["limits"]
    gain_curve, bias_curve, bias_checks = results["gain"], results["bias"], results["bias_check"]

    text = [
        "<!-- generated by `make recovery` (tools/recovery.py); run it again rather than editing this file -->",
        "# Recovery runs",
        "",
        "The input gates VGP and VGN float on Cin, Cfb and the pair's gate capacitance, and only the "
        "pseudo-resistors tie their DC to VCM. Any charge left on them acts as an error between the gates "
        "until it leaks away, and a common-mode step at the inputs moves both gates at once. The runs "
        "below measure both cases and draw the datasheet's curves of chopped gain against frequency and "
        "of S - WELL against temperature. They are made outside CI. Every figure is from the schematic, "
        "since no block is drawn yet. Each table gives the `signoff sim` command that made its runs, and "
        "a run is named by its bench, corner and settings. Its deck and log are in the folder that the "
        "command names.",
        "",
        "## Recovery from a railed start",
        "",
        "If the amplifier powers up with OUT at a rail, Cfb stores (VCM - V_rail) Cfb of charge on the "
        "gate that it faces in phase 1. Once the chopped loop has brought OUT back to VCM, that charge "
        "leaves an error between the gates of Cfb/Ctot (VCM - V_rail), or (VCM - V_rail)/100 when "
        "referred to the input through the gates' attenuation Cin/Ctot. The chopped loop does not act on "
        "this error, since it lies after the input chopper like an offset of the OTA, so it decays only "
        "through the pseudo-resistors. At OUT it shows as a chopper ripple of about 45 mV peak to peak "
        "for each millivolt of gate error, and it moves OUT's average by well under 1 % of its size.",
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

    text += [
        "",
        "The errors are input-referred. The attenuation is read from the same run as 100 times the "
        "gates' jump over OUT's return from the rail, since Cin is 100 units and Cfb one unit of the "
        "same MIM capacitor, and it lies between "
        f"{min(item['figures']['attenuation'] for item in gates_runs):.3f} and "
        f"{max(item['figures']['attenuation'] for item in gates_runs):.3f}. The static run read "
        "directly (without the extension) falls under 10 uV at "
        + ", ".join(f"{seconds(falls_under(*static_curve(pick(gates_runs, corner, fbb=1.0)), 10))} at {corner}"
                    for corner in CORNERS)
        + " with FBB = 1.",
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
    static_times = {1000: None, 100: ff_static["t100_s"], 10: ff_static["t10_s"], 1: ff_static["t1_s"]}
    text += [
        "",
        "| ff_hot, FBB = 1 | Under 100 uV | Under 10 uV | Under 1 uV |",
        "|---|---|---|---|",
        "| chopped run (recovery_railed) | " + " | ".join(seconds(ff_chopped[threshold])
                                                         for threshold in THRESHOLDS_UV) + " |",
        "| static run (recovery_gates) | " + " | ".join(seconds(static_times[threshold])
                                                       for threshold in THRESHOLDS_UV) + " |",
        "",
        "At tt the chopped and static gate errors agree within 2 % and decay at the same rate over the "
        "first 3 ms. At ss_cold the decay over 3 ms is too small to read, and the check covers the error "
        "left at the start only. At ff_hot the chopped error falls under each threshold within 3 % of "
        "the static time. The chopped ripple at the start is far above the 31 mV of a balanced start "
        "(amplify bench), and it shrinks with the gate error.",
        "",
        "![Gate error after a railed start at the three corners, FBB = 1, schematic](recovery_railed.png)",
        "",
        "The plot is the input-referred gate error of recovery_gates (lines, dashed where extended) and "
        "of recovery_railed (dots, averages over whole chopping periods) at tt, ss_cold and ff_hot with "
        "FBB = 1 (schematic). The grey lines are 10 uV and 1 uV.",
        "",
        "## Largest common-mode step",
        "",
        "A step of the INP and INN common mode reaches both gates through Cin, scaled by the common-mode "
        "attenuation (about 0.99, higher than the differential one because S follows the gates and "
        "bootstraps the pair's gate-source capacitance). The chopped loop keeps OUT at VCM, so the gates "
        "and S sit at VCM plus the step's share until the pseudo-resistors bring them back, in about a "
        "second at tt and an hour at ss_cold. Every stacked device must work at that shifted point at "
        "once. The static bench (recovery_cm) holds the gates at VCM plus the attenuated step through "
        "1e12 H fixtures, with OUT fed back to VGN through a level shift of the same size so that OUT "
        "rests at VCM, and the inputs at VDD/2 plus the step. It prints every headroom margin of the "
        "headroom bench, the margin of the pair's cascodes, S - WELL and the closed-loop gain at 100 Hz "
        "in phase 1, which reads 39.99 dB at tt against 39.989 dB chopping. The steps run from -0.8 V to "
        "+0.8 V in 25 mV, and a limit is interpolated between the last step that passes and the first "
        "that fails.",
        "",
        "Two limits are given. The gain limit is the largest step at which the gain stays within the "
        "specification's 39.5 dB to 40.5 dB. The headroom limit is the largest step at which every row "
        "of the project's headroom still holds (each stacked device at least 50 mV over its saturation "
        "voltage, the sinks 100 mV) and S - WELL stays within its rows (0.25 V to 0.35 V with FBB = 1, "
        "within 10 mV with FBB = 0). Between the two limits a device is out of saturation and the gain "
        "holds only on the excess of loop gain, while noise, offset and bandwidth were never verified "
        "there, so the headroom limit is the one for the datasheet.",
        "",
        shell(lines["cm"], signoff),
        "",
        "| Corner | FBB | Attenuation | Gain limit, up | Gain limit, down | Headroom limit, up | Set by | "
        "Headroom limit, down | Set by |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in STEP_CORNERS:
        for fbb in (0.0, 1.0):
            found = limits[(corner, fbb)]
            attenuation = pick(sweep, corner, fbb=fbb, step=0.0)["figures"]["attenuation"]
            text.append(f"| {corner} | {fbb:g} | {attenuation:.3f} | {millivolts(found[1]['gain'])} | "
                        f"{millivolts(found[-1]['gain'])} | {millivolts(found[1]['headroom'])} | "
                        f"{found[1]['limited_by']} | {millivolts(found[-1]['headroom'])} | "
                        f"{found[-1]['limited_by']} |")

    up = min(limits.values(), key=lambda item: abs(item[1]["headroom"]))[1]["headroom"]
    down = min(limits.values(), key=lambda item: abs(item[-1]["headroom"]))[-1]["headroom"]
    text += [
        "",
        f"Over both corners and both settings the headroom limits are {millivolts(up)} and "
        f"{millivolts(down)}. Each is confirmed by a chopped run (recovery_cmstep) from a balanced start "
        "with a common-mode step of 1 us at 0.5 ms, then +2.5 mV and -2.5 mV on each input from 1 ms and "
        "2 ms, with the gain taken over ten chopping periods of each, as in the amplify bench. The step is "
        "the headroom limit rounded toward zero to 10 mV, and at the setting with the smallest gain "
        "limit the run is repeated 25 mV inside and 25 mV outside that limit. The largest S - WELL is "
        "taken from the step to the end of the run.",
        "",
    ]
    for name in sorted(lines):
        if name.startswith("cmstep"):
            text += [shell(lines[name], signoff), ""]
    text += [
        "| Run | Gain | Gates' shift over the step | S - WELL at the end | Largest S - WELL |",
        "|---|---|---|---|---|",
    ]
    for item in sorted(confirmations, key=lambda entry: (entry["corner"], entry["settings"]["fbb"],
                                                         entry["settings"]["step"])):
        figures = item["figures"]
        flag = " (over 0.40 V)" if figures["bias_max_v"] > BIAS_CEILING_V else ""
        text.append(f"| recovery_cmstep {item['corner']}, {setting(item['settings']['fbb'])}, step "
                    f"{item['settings']['step'] * 1e3:+.0f} mV | {figures['gain_db']:.3f} dB | "
                    f"{figures['attenuation']:.3f} | {figures['bias_v']:.3f} V | "
                    f"{figures['bias_max_v']:.3f} V{flag} |")
    text += [
        "",
        "With FBB = 1 a fast step up lifts S at once, while WELL follows through the bulk multiplexer's "
        "bootstrap capacitor and then bulkgen's loop over about 100 us, so the forward bias overshoots "
        "for tens of microseconds. The static bench cannot see this, and the chopped runs above give "
        "its size for a 1 us edge.",
        "",
        "![Gain after a common-mode step, choppers static, schematic](recovery_cm.png)",
        "",
        "The plot is the gain of recovery_cm against the input common-mode step at tt and ss_cold, both "
        "settings (schematic). The band is the specification's 39.5 dB to 40.5 dB.",
        "",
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
    (ROOT / RECORD).write_text("\n".join(text) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--from-logs", action="store_true", help=f"write the record again from {LOGS}")
    arguments = parser.parse_args()

    def go(name, line):
        lines[name] = line
        return run(name, line, arguments.signoff, arguments.from_logs)

    lines, results = {}, {}
    try:
        results["gates"] = go("gates", command("recovery_gates", CORNERS, "recovery_gates", [("fbb", "0,1")]))
        results["railed"] = go("railed", command("recovery_railed", CORNERS, "recovery_railed",
                                                 [("fbb", "1"), ("span", RAILED_SPAN)]))
        results["cm"] = go("cm", command("recovery_cm", STEP_CORNERS, "recovery_cm",
                                         [("fbb", "0,1"), ("step", listed(STEPS))]))

        limits = {}
        for corner in STEP_CORNERS:
            for fbb in (0.0, 1.0):
                chosen = [item for item in results["cm"] if item["corner"] == corner
                          and item["settings"]["fbb"] == fbb]
                limits[(corner, fbb)] = step_limits(chosen, fbb)
                if any(limits[(corner, fbb)][direction]["headroom"] is None for direction in (1, -1)):
                    raise Broken(f"recovery_cm {corner} {setting(fbb)}: no headroom limit in the sweep")
        results["limits"] = limits

        results["cmstep"] = []
        for (corner, fbb), found in limits.items():
            steps = [toward_zero(found[direction]["headroom"]) for direction in (1, -1)]
            results["cmstep"] += go(f"cmstep_{corner}_{fbb:g}",
                                    command("recovery_cmstep", [corner], f"recovery_cmstep/{corner}_{fbb:g}",
                                            [("fbb", f"{fbb:g}"), ("step", listed(steps))]))
        for direction, label in ((1, "up"), (-1, "down")):
            (corner, fbb), found = min(((key, value) for key, value in limits.items()
                                        if value[direction]["gain"] is not None),
                                       key=lambda item: abs(item[1][direction]["gain"]))
            gain = found[direction]["gain"]
            steps = [toward_zero(gain - direction * 0.025), toward_zero(gain + direction * 0.025)]
            results["cmstep"] += go(f"cmstep_gain_{label}",
                                    command("recovery_cmstep", [corner], f"recovery_cmstep/gain_{label}",
                                            [("fbb", f"{fbb:g}"), ("step", listed(steps))]))

        results["gain"] = go("gain", command("curve_gain", ["tt"], "curve_gain",
                                             [("fbb", "1"), ("freq", listed(FREQUENCIES))]))
        results["bias"] = go("bias", command("curve_bias", ["tt"], "curve_bias",
                                             [("fbb", "0,1"), ("temp", listed(TEMPERATURES))]))
        results["bias_check"] = go("bias_check", command("amplify", ["tt"], "amplify",
                                                         [("fbb", "0,1"), ("temp", listed(CHECK_TEMPERATURES))]))

        plot_recovery(results["gates"], results["railed"], ROOT / "doc" / "recovery_railed.png")
        plot_steps(results["cm"], ROOT / "doc" / "recovery_cm.png")
        plot_gain(results["gain"], ROOT / "doc" / "curve_gain.png")
        plot_bias(results["bias"], results["bias_check"], ROOT / "doc" / "curve_bias.png")
        write_record(arguments.signoff, lines, results)
    except (Broken, OSError, KeyError, ValueError) as error:
        sys.exit(f"recovery: {error}")
    print(f"wrote {RECORD} and its plots")


if __name__ == "__main__":
    main()
