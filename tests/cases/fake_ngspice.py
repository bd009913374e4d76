import os
import sys
from pathlib import Path

import numpy as np

# stands in for ngspice -b DECK: answers each deck of the model bench from model_results.txt
deck = Path(sys.argv[-1]).stem
lines = (Path(__file__).parent / "model_results.txt").read_text().splitlines()
answers = [line.split(None, 1)[1] for line in lines if line.split()[0] == deck]

# FAKE_RIPPLE sets the triangle of the chopped run
if deck == "ripple":
    sys.path.insert(0, str(Path(__file__).parent))
    from triangle_wave import triangle_wave
    time, out = triangle_wave(float(os.environ.get("FAKE_RIPPLE", "0.04")))
    np.savetxt("ripple.txt", np.column_stack([time, out]))
    answers = [f"points {len(time)}"]

# FAKE_TAU sets the time constant of the decay run
if deck == "decay":
    sys.path.insert(0, str(Path(__file__).parent))
    from triangle_wave import settling
    time, out = settling(float(os.environ.get("FAKE_TAU", "250e-6")), 3e-3)
    np.savetxt("decay.txt", np.column_stack([time, out]))
    answers = [f"points {len(time)}"]

# FAKE_ANSWER=DECK:NAME:VALUE replaces a value, and an empty VALUE drops the line
for change in filter(None, os.environ.get("FAKE_ANSWER", "").split(",")):
    target, name, value = change.split(":")
    if target == deck:
        answers = [answer for answer in answers if answer.split()[0] != name]
        if value:
            answers.append(f"{name} {value}")

if deck == "blocks":
    volts = np.arange(0.3, 1.5001, 0.005)
    ohms = np.full_like(volts, 5e3)
    np.savetxt("switches.txt", np.column_stack([volts, ohms / 20, ohms, ohms]))
    answers = [answer if not answer.startswith("points") else f"points {len(volts)}" for answer in answers]
if deck == "noise":
    freq = 10 * 10 ** (np.arange(90) / 20)
    np.savetxt("ota_noise.txt", np.column_stack([freq, np.full_like(freq, 50e-9)]))

print(os.environ.get("FAKE_LOG", "Circuit: fake"))
for answer in answers:
    print(f"result {answer}")
sys.exit(int(os.environ.get("FAKE_EXIT", "0")))
