#!/usr/bin/env python3
"""Writes model_results.txt from the decks' logs of model bench runs, for fake_ngspice.py:
python3 tests/cases/record_model_results.py build/signoff/ccia.sim.model/spec/model/tt_fbb_1 \
    build/signoff/ccia.sim.model/spec/model/tt_fbb_1_sample_3"""
import sys
from pathlib import Path

if len(sys.argv) < 2:
    sys.exit("usage: record_model_results.py RUN_FOLDER...")
logs = []
for run in map(Path, sys.argv[1:]):
    found = sorted(path for path in run.glob("*.log") if path.stem not in ("command", "run"))
    if not found:
        sys.exit(f"no deck logs in {run}")
    logs += found

lines = [f"# result lines of the model bench's decks at tt with FBB = 1, written by {Path(__file__).name}"]
for log in logs:
    lines += [f"{log.stem} {line.split(None, 1)[1]}" for line in log.read_text().splitlines() if line.startswith("result ")]
(Path(__file__).parent / "model_results.txt").write_text("\n".join(lines) + "\n")
