import math
import sys
from pathlib import Path

import numpy as np
import pytest
import scripts

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "chop_wave.py"
sys.path.insert(0, str(ROOT / "tests" / "cases"))
from chopped_out import chopped_triangle, decays, pulses, write_wave  # noqa: E402
from triangle_wave import triangle_wave  # noqa: E402

WINDOW = ("100u", "300u")


def run(folder, *arguments, environment=True):
    return scripts.run_post(SCRIPT, folder, ("out.txt", *arguments), environment)


def case(folder, time, out):
    write_wave(Path(folder) / "out.txt", time, out)
    return folder


def refused(folder, *arguments, environment=True):
    code, figures, error = run(folder, *arguments, environment=environment)
    assert code != 0
    assert figures == {}
    assert error.strip()


def glitched(shift=0.0, rising_first=True):
    # one glitch on the PHI1 edge, one just after the dead time and one at the end of the keep-out
    time, out = chopped_triangle(20e-3, 300e-6, rising_first=rising_first, shift=shift)
    out += pulses(time, 24.80e-6, 0.06e-6, [30e-3], shift)
    out += pulses(time, 25.5e-6, 0.1e-6, [-40e-3], shift)
    out += pulses(time, 26.9e-6, 0.05e-6, [10e-3], shift)
    return time, out


# triangle

@pytest.mark.parametrize("rising_first", [True, False])
def test_triangle_peak_to_peak(tmp_path, rising_first):
    code, figures, error = run(case(tmp_path, *chopped_triangle(20e-3, 300e-6, rising_first=rising_first)),
                               "--triangle", *WINDOW)
    assert code == 0, error
    assert figures == {"triangle_mv": pytest.approx(20.0, rel=1e-4)}


def test_model_bench_case(tmp_path):
    # the last sample of each phase falls 80 ns before its end at this 0.1 us step
    time, out = triangle_wave(0.02, stop=0.3e-3, drift=0.0)
    code, figures, _ = run(case(tmp_path, time, out), "--triangle", *WINDOW, "--spikes", *WINDOW)
    assert code == 0
    assert figures["triangle_mv"] == pytest.approx(20.0 * (1 - 0.16 / 24.78), rel=1e-4)
    assert figures["spike_mv"] == pytest.approx(200.0, rel=1e-4)


@pytest.mark.parametrize("rising_first", [True, False])
def test_glitches_count_as_spikes_only(tmp_path, rising_first):
    folder = case(tmp_path, *glitched(rising_first=rising_first))
    code, figures, error = run(folder, "--triangle", *WINDOW, "--spikes", *WINDOW)
    assert code == 0, error
    assert figures["triangle_mv"] == pytest.approx(20.0, rel=1e-4)
    assert figures["spike_mv"] == pytest.approx(40.0, rel=1e-4)
    assert figures["spike_return_us"] == pytest.approx(2.16, abs=0.005)


def test_shorter_keepout_lets_a_glitch_in(tmp_path):
    code, figures, _ = run(case(tmp_path, *glitched()), "--triangle", *WINDOW, "--keepout", "1u")
    assert code == 0
    assert figures["triangle_mv"] == pytest.approx(20.0 - 20.0 * 1.9 / 24.78 + 10.0, rel=1e-3)


@pytest.mark.parametrize("offset", [24.70e-6, 27.02e-6])
def test_glitch_just_outside_the_keepout(tmp_path, offset):
    time, out = chopped_triangle(20e-3, 300e-6)
    out += pulses(time, offset, 0.04e-6, [30e-3])
    code, figures, _ = run(case(tmp_path, time, out), "--triangle", *WINDOW)
    assert code == 0
    assert figures["triangle_mv"] > 45.0


def test_misplaced_edges_change_the_answer(tmp_path):
    # a quarter period late, the glitches sit in the middle of the phases
    code, figures, _ = run(case(tmp_path, *glitched(shift=12.5e-6)), "--triangle", *WINDOW, "--spikes", *WINDOW)
    assert code == 0
    assert figures["triangle_mv"] > 50.0
    assert figures["spike_mv"] < 1.0


def test_window_starting_in_a_keepout(tmp_path):
    code, figures, _ = run(case(tmp_path, *glitched()), "--triangle", "101u", "300u")
    assert code == 0
    assert figures["triangle_mv"] == pytest.approx(20.0, rel=1e-4)


# spikes

@pytest.mark.parametrize("band, expected", [("0.1m", 0.22 + 0.2 * math.log(500)), ("1m", 0.22 + 0.2 * math.log(50))])
def test_exponential_return(tmp_path, band, expected):
    time, out = chopped_triangle(20e-3, 300e-6)
    out += decays(time, [50e-3], [0.2e-6])
    code, figures, error = run(case(tmp_path, time, out), "--spikes", *WINDOW, "--band", band)
    assert code == 0, error
    assert figures["spike_mv"] == pytest.approx(50.0, rel=1e-3)
    assert figures["spike_return_us"] == pytest.approx(expected, abs=0.03)


@pytest.mark.parametrize("heights, taus", [([30e-3, 50e-3], [0.2e-6, 0.1e-6]), ([50e-3, 30e-3], [0.1e-6, 0.2e-6])])
def test_worst_spike_either_order(tmp_path, heights, taus):
    # the lower spike returns later, so the two worsts come from different dead times
    time, out = chopped_triangle(20e-3, 300e-6)
    out += decays(time, heights, taus)
    code, figures, _ = run(case(tmp_path, time, out), "--spikes", *WINDOW)
    assert code == 0
    assert figures["spike_mv"] == pytest.approx(50.0, rel=1e-3)
    assert figures["spike_return_us"] == pytest.approx(0.22 + 0.2 * math.log(300), abs=0.03)


def test_spike_that_does_not_return(tmp_path):
    time, out = chopped_triangle(20e-3, 300e-6)
    out += decays(time, [50e-3], [5e-6])
    code, figures, error = run(case(tmp_path, time, out), "--spikes", *WINDOW)
    assert code != 0
    assert "spike_return_us" not in figures and "spike_mv" in figures
    assert "spike_return_us" in error


# settling of the triangle

def decaying(start_size=20e-3, tau=200e-6, bump=None):
    def size(time):
        value = start_size * np.exp(-time / tau)
        if bump:
            value = np.where((time >= bump[0]) & (time < bump[1]), 5e-3, value)
        return value
    return chopped_triangle(size, 800e-6, step=0.1e-6)


@pytest.mark.parametrize("start, threshold, expected", [("0", "2m", 450.0), ("20u", "2m", 450.0),
                                                        ("0", "5m", 250.0), ("500u", "2m", 500.0)])
def test_decaying_triangle(tmp_path, start, threshold, expected):
    code, figures, error = run(case(tmp_path, *decaying()), "--under", start, "--threshold", threshold)
    assert code == 0, error
    assert figures == {"triangle_under_us": pytest.approx(expected, abs=1e-6)}


@pytest.mark.parametrize("bump, expected", [((600e-6, 650e-6), 650.0), ((150e-6, 200e-6), 450.0)])
def test_last_period_above_counts(tmp_path, bump, expected):
    code, figures, _ = run(case(tmp_path, *decaying(bump=bump)), "--under", "0")
    assert code == 0
    assert figures["triangle_under_us"] == pytest.approx(expected, abs=1e-6)


def test_glitches_ignored_while_settling(tmp_path):
    time, out = decaying()
    out += pulses(time, 24.80e-6, 0.1e-6, [30e-3]) + pulses(time, 25.5e-6, 0.1e-6, [-30e-3])
    code, figures, _ = run(case(tmp_path, time, out), "--under", "0")
    assert code == 0 and figures["triangle_under_us"] == pytest.approx(450.0, abs=1e-6)

    time, out = decaying()
    out += pulses(time, 12.5e-6, 0.1e-6, [30e-3])
    code, figures, _ = run(case(tmp_path, time, out), "--under", "0")
    assert code != 0 and not figures


def test_never_settles(tmp_path):
    folder = case(tmp_path, *chopped_triangle(20e-3, 300e-6))
    code, figures, error = run(folder, "--under", "0", "--triangle", *WINDOW)
    assert code != 0
    assert figures == {"triangle_mv": pytest.approx(20.0, rel=1e-4)}
    assert "triangle_under_us" in error


def test_never_settles_allowed(tmp_path):
    folder = case(tmp_path, *chopped_triangle(20e-3, 300e-6))
    code, figures, error = run(folder, "--under", "0", "--triangle", *WINDOW, "--unsettled-ok")
    assert code == 0
    assert figures == {"triangle_mv": pytest.approx(20.0, rel=1e-4)}
    assert "triangle_under_us" in error


# inputs that must be refused

def test_missing_file(tmp_path):
    refused(tmp_path, "--triangle", *WINDOW)


def test_missing_run_folder(tmp_path):
    refused(case(tmp_path, *chopped_triangle(20e-3, 300e-6)), "--triangle", *WINDOW, environment=False)


def test_no_figure_asked(tmp_path):
    refused(case(tmp_path, *chopped_triangle(20e-3, 300e-6)))


@pytest.mark.parametrize("line", ["garbage", "", " 1.00000000e-04  nan ", " 1.00000000e-04  0.9  1.00000000e-04 "])
def test_garbled_line(tmp_path, line):
    folder = case(tmp_path, *chopped_triangle(20e-3, 300e-6))
    path = folder / "out.txt"
    lines = path.read_text().splitlines()
    lines[5000] = line
    path.write_text("\n".join(lines) + "\n")
    refused(folder, "--triangle", *WINDOW)


def test_time_not_increasing(tmp_path):
    time, out = chopped_triangle(20e-3, 300e-6)
    time[5000] = time[4999]
    refused(case(tmp_path, time, out), "--triangle", *WINDOW)


def test_empty_file(tmp_path):
    (tmp_path / "out.txt").write_text("")
    refused(tmp_path, "--spikes", *WINDOW)


@pytest.mark.parametrize("arguments", [
    ("--triangle", "100u", "320u"),
    ("--spikes", "100u", "320u"),
    ("--triangle", "100u", "190u"),
    ("--under", "220u"),
    ("--triangle", "100u", "300u", "--keepout", "10u"),
    ("--triangle", "100u", "three"),
    ("--under", "0", "--threshold", "0"),
])
def test_arguments_refused(tmp_path, arguments):
    refused(case(tmp_path, *chopped_triangle(20e-3, 300e-6)), *arguments)


def test_data_starting_late(tmp_path):
    time, out = chopped_triangle(20e-3, 300e-6)
    late = time >= 150e-6
    for arguments in (("--triangle", *WINDOW), ("--under", "100u")):
        refused(case(tmp_path, time[late], out[late]), *arguments)


def test_sparse_samples(tmp_path):
    refused(case(tmp_path, *chopped_triangle(20e-3, 300e-6, step=5e-6)), "--spikes", *WINDOW)
