#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossings of the specification's ranges and writes doc/crossings.md."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweeps/crossings.toml"
SIGNOFF_CONFIG = "signoff/ccia.toml"
OUT = "build/crossings"
LOGS = "build/crossings/logs"
RECORD = "doc/crossings.md"

CROSSINGS = [
    {
        "key": "1",
        "title": "fast and hot at the low supply",
        "corners": ["ff_hot_1v62"],
        "benches": ["headroom", "loopgain", "block_bulk", "block_switch", "startup", "amplify"],
    },
    {
        "key": "2",
        "title": "passives against the transistors",
        "corners": ["ss_cold_low_rc", "ff_hot_high_rc"],
        "benches": ["headroom", "loopgain", "block_bulk", "block_switch", "startup", "amplify"],
    },
    {
        "key": "3",
        "title": "VCM at both ends of its range",
        "corners": ["ss_cold_vcm_low", "ss_cold_vcm_high", "ff_hot_vcm_low", "ff_hot_vcm_high"],
        "benches": ["headroom", "loopgain", "block_bulk", "block_switch"],
    },
    {
        "key": "4",
        "title": "supply ramps of 1 us and 10 ms",
        "corners": ["tt_ramp_1us", "tt_ramp_10ms", "ss_cold_ramp_1us", "ss_cold_ramp_10ms",
                    "ff_hot_ramp_1us", "ff_hot_ramp_10ms"],
        "benches": ["startup"],
    },
]

# benches that never read {fbb}
NO_FBB = {"block_switch"}

# the bulk bench prints the same S - WELL as these figures, so it is held to their rows
SAME_QUANTITY = {
    "block_bulk.bias_v": "amplify.bias_v",
    "block_bulk.bias_max_v": "startup.bias_max_v",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RUN_LINE = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (.*)$")
FIGURE = re.compile(rf"^(\w+)=({NUMBER})(?:\.\.({NUMBER}))?$")


def load_config(path):
    config = tomllib.loads((ROOT / path).read_text())
    if "include" in config:
        included = load_config(config["include"])
        for key in ("corner", "spec"):
            config[key] = included.get(key, []) + config.get(key, [])
    return config


def command_for(crossing, bench, signoff):
    command = [signoff, "sim", CONFIG, bench, "--corner", ",".join(crossing["corners"]),
               "-j", "2", "--out", f"{OUT}/{crossing['key']}/{bench}"]
    if bench not in NO_FBB:
        command += ["--at", "fbb=0,1"]
    return command


def run_bench(command, log):
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(result.stdout + result.stderr)
    print(result.stdout, end="", flush=True)


def parse_runs(bench, text, corners):
    runs = []
    for line in text.splitlines():
        match = RUN_LINE.match(line)
        if not match or match.group(1) != bench:
            continue
        # a corner's own parameters come first, as the deck's settings
        settings = {name: str(value) for name, value in corners[match.group(2)].get("params", {}).items()}
        settings.update(item.split("=") for item in match.group(3).split())
        figures, problems = {}, []
        for item in match.group(4).split(", "):
            figure = FIGURE.match(item.strip())
            if figure:
                # a name printed twice in one run comes as its least and greatest value
                least = float(figure.group(2))
                figures[figure.group(1)] = (least, float(figure.group(3) or least))
            else:
                problems.append(item.strip())
        runs.append({"corner": match.group(2), "settings": settings, "figures": figures,
                     "problem": ", ".join(problems)})
    return runs


def expected_runs(crossing, bench):
    return len(crossing["corners"]) * (1 if bench in NO_FBB else 2)


def setting_text(name, value):
    number = float(value)
    if name == "fbb":
        return f"FBB {number:g}"
    if name == "dcm":
        return f"VCM {number * 1e3:+.0f} mV"
    if name == "ramp":
        return f"ramp {number * 1e6:g} us" if number < 1e-3 else f"ramp {number * 1e3:g} ms"
    return f"{name} {value}"


def run_name(run):
    return ", ".join([run["corner"]] + [setting_text(*item) for item in run["settings"].items()])


def check_vcm(run, corners):
    if "vcm_v" not in run["figures"] or "dcm" not in run["settings"]:
        return
    wanted = corners[run["corner"]]["vdd"] / 2 + float(run["settings"]["dcm"])
    if any(abs(end - wanted) > 1e-3 for end in run["figures"]["vcm_v"]):
        sys.exit(f"{run_name(run)}: VCM reads {run['figures']['vcm_v']} V, not {wanted:.3f} V")


def rows_for(rows, figure, settings):
    chosen = []
    for row in rows:
        at = row.get("at", {})
        if row["figure"] != SAME_QUANTITY.get(figure, figure) or "samples" in row or "temp" in at:
            continue
        if "fbb" in at and "fbb" in settings:
            allowed = at["fbb"] if isinstance(at["fbb"], list) else [at["fbb"]]
            if float(settings["fbb"]) not in [float(value) for value in allowed]:
                continue
        chosen.append(row)

    # a row at every corner stands in for the same figure's row at typical alone
    everywhere = [row for row in chosen if "corners" not in row]
    return everywhere or chosen


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']} to {row['max']} {unit}"
    elif "min" in row:
        text = f"at least {row['min']} {unit}"
    else:
        text = f"at most {row['max']} {unit}"
    fbb = row.get("at", {}).get("fbb")
    if fbb is not None and not isinstance(fbb, list):
        text = f"{text.strip()} at FBB {fbb}"
    if "corners" in row:
        text = f"{text.strip()} ({', '.join(row['corners'])} only)"
    return text.strip()


def holds(row, value):
    return all(row.get("min", end) <= end <= row.get("max", end) for end in value)


def value_text(value):
    least, greatest = (f"{end:.4g}" for end in value)
    return least if least == greatest else f"{least} to {greatest}"


def bench_table(bench, runs, rows):
    figures = []
    for run in runs:
        figures += [name for name in run["figures"] if name not in figures]
    for row in rows:
        if row["figure"].split(".")[0] == bench and rows_for(rows, row["figure"], {}):
            name = row["figure"].split(".")[1]
            if name not in figures:
                figures.append(name)

    columns = [", ".join([run["corner"]] + [setting_text(name, value) for name, value in run["settings"].items()
                                            if name == "fbb"]) for run in runs]
    lines = ["| Figure | Limit | " + " | ".join(columns) + " | Status |", "|" + "---|" * (len(runs) + 3)]
    misses = []
    for figure in figures:
        limits, cells, missed = [], [], 0
        for run in runs:
            applying = rows_for(rows, f"{bench}.{figure}", run["settings"])
            limits += [limit_text(row) for row in applying if limit_text(row) not in limits]
            value = run["figures"].get(figure)
            failing = applying if value is None else [row for row in applying if not holds(row, value)]
            if value is None:
                cells.append("not printed" if applying else "")
            else:
                cells.append(value_text(value) + (" (missed)" if failing else ""))
            if failing:
                missed += 1
                misses.append((run, figure, value, failing))

        if not limits:
            status = "no row"
        else:
            status = f"missed in {missed} of {len(runs)}" if missed else "met"
        lines.append(f"| `{figure}` | {'; '.join(limits) or 'none'} | " + " | ".join(cells) + f" | {status} |")
    return lines, misses


def section(crossing, bench, command, runs, rows):
    lines = [f"### {bench}", "", f"`{' '.join(command)}`", ""]
    misses = []
    groups = {}
    for run in runs:
        key = tuple(item for item in run["settings"].items() if item[0] != "fbb")
        groups.setdefault(key, []).append(run)
    for key, members in groups.items():
        if key:
            lines += [", ".join(setting_text(*item) for item in key) + ":", ""]
        table, found = bench_table(bench, members, rows)
        lines += table + [""]
        misses += found
    for run in runs:
        if run["problem"]:
            lines += [f"{run_name(run)} printed no figure: {run['problem']}", ""]
    return lines, [(crossing["key"], bench, *miss) for miss in misses]


def write_record(sections, misses, corners):
    text = [
        "<!-- generated by `make crossings` (tools/crossings.py); run it again rather than editing this file -->",
        "# Crossing runs",
        "",
        "The sign-off corners move process, supply, temperature and passives together. The runs below "
        "cross them as far as the specification's ranges allow, with each block's shortest bench run once "
        "at every crossing and at both FBB settings. They are made outside CI. Every figure is from the "
        "schematic, since no block is drawn yet. Each table gives the `signoff sim` command that made its "
        "runs, and a run is named by its corner and settings. Its deck and log are in the folder that the "
        "command names.",
        "",
        "## Crossings",
        "",
        "| Crossing | Corner | Process | Temperature | VDD | R and C | Also |",
        "|---|---|---|---|---|---|---|",
    ]
    for crossing in CROSSINGS:
        for name in crossing["corners"]:
            corner = corners[name]
            also = ", ".join(setting_text(*item) for item in corner.get("params", {}).items())
            text.append(f"| {crossing['key']}, {crossing['title']} | {name} | {corner['process']} | "
                        f"{corner['temp']} C | {corner['vdd']} V | {corner.get('res', 'nominal')} | {also} |")

    text += [
        "",
        "Crossing 1 keeps the low passives of ff_hot and differs from that corner in its supply alone. "
        "Crossing 2 keeps each process corner's own temperature and supply. Crossings 1 and 2 run the "
        "committed decks, and the start-up bench with its 10 us ramp runs there as well.",
        "",
        "The decks take VCM as VDD/2 + dcm and the start-up bench takes the length of its supply ramp "
        "as ramp, with defaults of 0 and 10 us in the decks, except the headroom bench, whose dcm "
        "defaults to the top of the range (50 mV). Crossings 3 and 4 set them by the params of their "
        "corners in `sweeps/crossings.toml`. The benches of crossing 3 print the VCM node's voltage as "
        "`vcm_v`, and the script stops unless it lies within 1 mV of VDD/2 + dcm. Note that the headroom "
        "bench already solves at VDD/2 + 50 mV at the sign-off corners, so its +50 mV runs repeat the "
        "sign-off.",
        "",
        "In crossing 4 the supply, VCM, input and FBB ramps of the start-up bench take the given length, "
        "with the clocks starting 10.1 us after the ramp and the run ending 290 us after it, as with the "
        "default ramp. Its largest time step grows with the ramp, from 0.2 us to 2 us for the 10 ms "
        "ramp. `start_us` is counted from the start of the ramp, as the sign-off counts it, and "
        "`after_ramp_us` from its end (negative when the reference is up before the supply is).",
        "",
        "The bulk bench's S - WELL (`bias_v`, `bias_max_v`) is held to the rows of the same voltage in "
        "the whole amplifier (`amplify.bias_v`, `startup.bias_max_v`). A row that the specification "
        "gives at the typical corner alone is shown with its limit and marked so. A figure with no row "
        "of the specification or of the project is marked `no row`.",
        "",
    ]
    text += sections
    text += ["## Misses", ""]
    if misses:
        text += ["| Crossing | Bench | Run | Figure | Value | Limit |", "|---|---|---|---|---|---|"]
        for key, bench, run, figure, value, failing in misses:
            shown = "not printed" if value is None else value_text(value)
            limits = "; ".join(limit_text(row) for row in failing)
            text.append(f"| {key} | {bench} | {run_name(run)} | `{figure}` | {shown} | {limits} |")
    else:
        text.append("Every figure with a row met it.")
    (ROOT / RECORD).write_text("\n".join(text) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--from-logs", action="store_true", help=f"write the record again from {LOGS}")
    arguments = parser.parse_args()

    config = load_config(CONFIG)
    rows = load_config(SIGNOFF_CONFIG)["spec"]
    corners = {corner["name"]: corner for corner in config["corner"]}

    sections, misses, broken = [], [], []
    for crossing in CROSSINGS:
        sections += [f"## Crossing {crossing['key']}: {crossing['title']}", ""]
        for bench in crossing["benches"]:
            command = command_for(crossing, bench, arguments.signoff)
            log = ROOT / LOGS / f"{crossing['key']}_{bench}.log"
            if not arguments.from_logs:
                run_bench(command, log)
            runs = parse_runs(bench, log.read_text(), corners)
            for run in runs:
                check_vcm(run, corners)
            if len(runs) != expected_runs(crossing, bench) or any(run["problem"] for run in runs):
                broken.append(f"crossing {crossing['key']} {bench}")

            lines, found = section(crossing, bench, command, runs, rows)
            sections += lines
            misses += found

    write_record(sections, misses, corners)
    print(f"wrote {RECORD}: {len(misses)} misses")
    if broken:
        sys.exit("runs that failed or are missing: " + ", ".join(broken))


if __name__ == "__main__":
    main()
