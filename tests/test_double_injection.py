"""The loop-gain benches' double injection (benches/double_injection.inc) on an ideal loop whose
margin, crossover and gain at 10 Hz are known, broken with the same orientation as the benches."""
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "ideal_loop.sp"
INCLUDE = ROOT / "benches" / "double_injection.inc"
NGSPICE = shutil.which("ngspice") or "ngspice"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run(tmp_path, params=None, band=None):
    """The deck with some of its .param values and its band replaced; returns the echoed figures and stdout."""
    text = DECK.read_text().replace("../../benches/double_injection.inc", str(INCLUDE))
    for name, value in (params or {}).items():
        text, count = re.subn(rf"(\.param\b.*\b{name} = )\S+", rf"\g<1>{value}", text)
        assert count == 1, name
    if band:
        text = text.replace("set loop_fmin = 10k", f"set loop_fmin = {band[0]}")
        text = text.replace("set loop_fmax = 1meg", f"set loop_fmax = {band[1]}")
    deck = tmp_path / "ideal_loop.sp"
    deck.write_text(text)
    result = subprocess.run([NGSPICE, "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "rror" not in result.stdout + result.stderr
    figures = {m.group(1): float(m.group(2)) for m in map(FIGURE.match, result.stdout.splitlines()) if m}
    return figures, result.stdout


def expected(gain=1000.0, f1=100.0, f2=1e15, rout=10e3, rload=100e3):
    """Crossover in kHz, margin in degrees and gain at 10 Hz in dB of the ideal loop, worked out."""
    def t(f):
        return gain * rload / (rload + rout) / ((1 + 1j * f / f1) * (1 + 1j * f / f2))
    f = np.logspace(3, 7, 400001)
    cross = f[np.argmin(np.abs(np.abs(t(f)) - 1))]
    margin = 180 + np.degrees(np.angle(t(cross)))
    return cross / 1e3, margin, 20 * np.log10(abs(t(10.0)))


# single pole: T(0) = 909, crossover 90.9 kHz, margin 90 degrees; the current term with its sign
# reversed reads 60.9 dB, 114 kHz and 104.5 degrees here
CASES = {
    "one pole": {},
    "two poles, 54 degrees": {"f2": "100k"},
    "driver as heavy as its load": {"rout": "100k", "f2": "300k"},
}


@pytest.mark.parametrize("name", CASES)
def test_known_loop(tmp_path, name):
    params = CASES[name]
    values = {key: float(value.replace("k", "e3")) for key, value in params.items()}
    cross_khz, margin, dc_db = expected(**values)
    figures, _ = run(tmp_path, params)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["fcross_khz"] == pytest.approx(cross_khz, rel=0.01)
    assert figures["dc_gain_db"] == pytest.approx(dc_db, abs=0.05)


def test_the_cases_worked_out():
    cross_khz, margin, dc_db = expected()
    assert cross_khz == pytest.approx(90.9, rel=1e-3)
    assert margin == pytest.approx(90.06, abs=0.02)
    assert dc_db == pytest.approx(59.13, abs=0.01)
    assert expected(f2=100e3)[1] == pytest.approx(53.8, abs=0.1)


def test_no_crossing_in_the_band_prints_no_margin(tmp_path):
    figures, stdout = run(tmp_path, band=("200k", "1meg"))
    assert "pm_deg" not in figures
    assert "fcross_khz" not in figures
    assert "crosses 0 dB 0 times" in stdout


def test_a_missing_break_fails(tmp_path):
    text = DECK.read_text().replace("../../benches/double_injection.inc", str(INCLUDE))
    deck = tmp_path / "no_break.sp"
    deck.write_text(text.replace("iinj 0 lp dc 0 ac 0\n", ""))
    result = subprocess.run([NGSPICE, "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert "pm_deg = " not in result.stdout
