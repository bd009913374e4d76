import importlib.util
import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest
from scripts import run_script

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "model.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import ccia_model as model  # noqa: E402

sys.path.insert(0, str(CASES))
from triangle_wave import settling, triangle_wave  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

FCHOP = 20e3

# the triangle is read 0.08 us before the end of each 24.78 us ramp
READ = 1 - 2 * 0.08 / 24.78


# closed-loop gain

def test_ideal_gain_is_40_db():
    assert model.closed_loop_gain_db(100.0, 1.0, 7.0, math.inf) == pytest.approx(40.0, abs=1e-12)


def test_finite_loop_gain():
    beta = model.feedback_factor(100.0, 1.0, 7.0)
    assert beta == pytest.approx(1 / 108)
    gain = model.closed_loop_gain(100.0, 1.0, 7.0, 1000.0)
    assert gain == pytest.approx(100 / (1 + 108 / 1000))
    assert model.db(gain) == pytest.approx(39.1092, abs=1e-4)


def test_chopped_input_resistance():
    assert model.chopped_resistance(10e-12, FCHOP, 0.0) == pytest.approx(2.5e6)
    assert model.chopped_resistance(10e-12, FCHOP, 200e-9) == pytest.approx(2.48e6)


@pytest.mark.parametrize("a0", [(1e4, 1e5), (1e5, 1e4)])
def test_chopped_gain_averages_the_leaks(a0):
    assert model.chopped_gain(*a0) == pytest.approx(2 / (1e-4 + 1e-5))


# offset and ripple

@pytest.mark.parametrize("vos", [1e-3, -1e-3])
def test_ripple_for_known_offset(vos):
    assert model.ripple(vos, 300e3, FCHOP, 0.0) == pytest.approx(math.pi * 300e3 * 1e-3 / FCHOP)
    assert model.ripple(vos, 300e3, FCHOP, 200e-9) == pytest.approx(47.124e-3 * 0.992, rel=1e-4)


@pytest.mark.parametrize("phases, expected", [((10e-6, 30e-6), (20e-6, -10e-6)), ((30e-6, 10e-6), (20e-6, 10e-6))])
def test_split_offset(phases, expected):
    assert model.split_offset(*phases) == pytest.approx(expected)


@pytest.mark.parametrize("residual", [10e-6, -10e-6])
def test_input_offset_keeps_its_sign(residual):
    assert model.input_offset(residual, 100.0, 1.0, 7.0) == pytest.approx(residual * 1.08)


@pytest.mark.parametrize("rising_first", [True, False])
def test_triangle_between_phase_ends(rising_first):
    time, out = triangle_wave(0.04, rising_first=rising_first)
    assert bench.triangle(time, out, FCHOP, (0.5e-3, 1e-3)) == pytest.approx(0.04 * READ, rel=1e-3)
    time, out = triangle_wave(0.02, rising_first=rising_first, glitch=0.3)
    assert bench.triangle(time, out, FCHOP, (0.5e-3, 1e-3)) == pytest.approx(0.02 * READ, rel=2e-3)


@pytest.mark.parametrize("rising_first", [True, False])
def test_triangle_read_at_the_start_of_a_linear_decay(rising_first):
    time, out = triangle_wave(0.04, rising_first=rising_first)
    shrink = 1 - time / 1e-3
    shrunk = 0.9 + (out - 0.9 - time) * shrink
    assert bench.triangle(time, shrunk, FCHOP, (0.05e-3, 0.3e-3)) == pytest.approx(0.04 * READ, rel=0.02)
    assert bench.triangle(time, shrunk, FCHOP, (0.5e-3, 0.9e-3)) == pytest.approx(0.04 * READ, rel=0.05)


def test_triangle_read_at_the_start_of_an_exponential_decay():
    time, out = triangle_wave(0.02)
    shrink = np.exp(-time / 200e-6)
    shrunk = 0.9 + (out - 0.9 - time) * shrink
    # a parabola through an exponential of 200 us from 0.05 ms to 0.3 ms reads about 5 % low at t = 0
    assert bench.triangle(time, shrunk, FCHOP, (0.05e-3, 0.3e-3)) == pytest.approx(0.02 * READ, rel=0.08)


@pytest.mark.parametrize("span", [(0.5e-3, 1.2e-3), (0.5e-3, 0.56e-3)])
def test_triangle_refuses_a_short_wave(span):
    time, out = triangle_wave(0.04)
    with pytest.raises(bench.Failed):
        bench.triangle(time, out, FCHOP, span)


def test_triangle_refuses_unordered_time():
    time, out = triangle_wave(0.04)
    with pytest.raises(bench.Failed):
        bench.triangle(time[::-1], out[::-1], FCHOP, (0.5e-3, 1e-3))


# input noise

FREQ = 10 * 10 ** (np.arange(100) / 20)


def test_thermal_of_1_kohm():
    assert math.sqrt(model.thermal(1e3, 27.0)) == pytest.approx(4.07e-9, rel=1e-3)


def test_white_ota_noise_folds_to_096():
    flat = np.full(FREQ.shape, 1e-16)
    noise, _ = model.input_noise(FREQ, flat, 0.0, 100.0, 1.0, 7.0, FCHOP)
    assert noise ** 2 == pytest.approx(1e-16 * 0.9596 * 1.08 ** 2, rel=1e-4)


def test_source_noise_is_not_attenuated():
    tiny = np.full(FREQ.shape, 1e-30)
    noise, _ = model.input_noise(FREQ, tiny, 4e-18, 100.0, 1.0, 7.0, FCHOP)
    assert noise == pytest.approx(2e-9, rel=1e-6)


@pytest.mark.parametrize("power, worst_hz", [(2.0, 1000.0), (0.5, 100.0)])
def test_largest_density_in_band(power, worst_hz):
    density = 1e-20 * FREQ ** power
    _, at = model.input_noise(FREQ, density, 0.0, 100.0, 1.0, 7.0, FCHOP)
    assert at == pytest.approx(worst_hz)


# bench results

def test_results_read():
    values = bench.results("result a 1.5\nresult b -2E-06\n", ["a", "b"], "deck")
    assert values == {"a": 1.5, "b": -2e-6}


@pytest.mark.parametrize("text", [
    "result a 1.5\n",
    "result a 1.5\nresult b \n",
    "result a 1.5\nresult b nan\n",
    "result a 1.5\nresult b inf\n",
    "result a 1.5\nresult b 1.2.3\n",
    "result a 1.5\nresult b 2\nresult b 2\n",
])
def test_results_refused(text):
    with pytest.raises(bench.Failed):
        bench.results(text, ["a", "b"], "deck")


@pytest.mark.parametrize("content", ["", "1 2\n", "1 2\n3 nan\n", "1 2\n3\n"])
def test_columns_refused(tmp_path, content):
    (tmp_path / "table.txt").write_text(content)
    with pytest.raises(bench.Failed):
        bench.read_columns(tmp_path / "table.txt", "deck")


# the whole bench against a stand-in for ngspice

def run_bench(tmp_path, drop=None, seed="", **fake):
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    ngspice = folder / "ngspice"
    ngspice.write_text(f"#!/bin/sh\nexec {sys.executable} {CASES / 'fake_ngspice.py'} \"$@\"\n")
    ngspice.chmod(0o755)
    run_dir = tmp_path / "run"
    run_dir.mkdir(exist_ok=True)
    (run_dir / "header.spice").write_text("* header\n")
    (run_dir / "cells.spice").write_text("* cells\n")

    env = dict(os.environ)
    env.update({
        "PATH": f"{folder}{os.pathsep}{env['PATH']}",
        "SIGNOFF_DIR": str(run_dir), "SIGNOFF_HEADER": str(run_dir / "header.spice"),
        "SIGNOFF_NETLIST": str(run_dir / "cells.spice"), "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8",
        "SIGNOFF_SEED": seed,
    })
    env.update({f"FAKE_{key.upper()}": value for key, value in fake.items()})
    if drop:
        env.pop(drop)
    return run_script(BENCH, env=env, cwd=ROOT)


def test_bench_from_recorded_results(tmp_path):
    code, figures, error = run_bench(tmp_path)
    assert code == 0, error
    assert figures["gain_transistor_db"] == pytest.approx(20 * math.log10((1.39798 - 0.39895) / 10e-3), abs=1e-4)
    assert figures["gain_diff_db"] == pytest.approx(figures["gain_model_db"] - figures["gain_transistor_db"], abs=1e-4)
    assert 39.9 < figures["gain_model_db"] < 40.0
    assert figures["cin_pf"] / figures["cfb_ff"] == pytest.approx(0.1)
    assert figures["ripple_sigma_mv"] > 0
    assert "ripple_ratio" not in figures
    assert figures["rin_mohm"] == pytest.approx(24.8e-6 / 7.7232e-12 * 1e-6, rel=1e-5)
    assert figures["loop_tau_transistor_us"] == pytest.approx(250.0, rel=0.02)
    assert figures["loop_tau_ratio"] == pytest.approx(figures["loop_tau_model_us"] / figures["loop_tau_transistor_us"],
                                                      rel=1e-4)
    assert figures["loop_tau_model_us"] == pytest.approx(figures["cc_pf"] * 1e-12 / (figures["loop_gc_us"] * 1e-6
                                                                                     * figures["loop_gain"]) * 1e6, rel=1e-4)
    assert all(math.isfinite(value) for value in figures.values())


@pytest.mark.parametrize("fake", [
    {"answer": "transient:vpos:"},
    {"answer": "transient:vneg:nan"},
    {"answer": "blocks:cfb:-7.5e-14"},
    {"answer": "ota:balance_2:0.8"},
    {"answer": "ota:phase0_1:-90"},
    {"answer": "transient:vpos:0.3"},
    {"answer": "ota_seed7:vos_2:"},
    {"answer": "loop_up:icor_last:"},
    {"answer": "loop_down:vi_last:-0.0032867"},
    {"answer": "decay:points:12"},
    {"tau": "1e-9"},
    {"exit": "1"},
    {"log": "Error: no such vector vpos"},
    {"log": " meas tran vpos avg v(out) from=1.5m to=2m failed!"},
])
def test_bench_fails_on_bad_runs(tmp_path, fake):
    code, figures, error = run_bench(tmp_path, **fake)
    assert code != 0
    assert figures == {}
    assert error.startswith("model: ")


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"])
def test_bench_fails_without_its_settings(tmp_path, name):
    code, figures, _ = run_bench(tmp_path, drop=name)
    assert code != 0
    assert figures == {}


# one mismatch sample

def test_sample_from_recorded_results(tmp_path):
    code, figures, error = run_bench(tmp_path, seed="3", ripple="0.04")
    assert code == 0, error
    lines = (CASES / "model_results.txt").read_text().splitlines()
    ota = {name: float(value) for deck, name, value in (line.split() for line in lines if line.startswith("ota_sample "))}
    chopped = (ota["vos_1"] - ota["vos_2"]) / 2
    gbw = FCHOP * (ota["tchop_1"] + ota["tchop_2"]) / 2
    predicted = 2 * math.pi * gbw * abs(chopped) * 24.8e-6
    assert figures["ripple_transistor_mv"] == pytest.approx(40.0 * READ, rel=1e-3)
    assert figures["ripple_model_mv"] == pytest.approx(predicted * 1e3, rel=1e-6)
    assert figures["ripple_ratio"] == pytest.approx(predicted / (0.04 * READ), rel=1e-3)
    assert "gain_model_db" not in figures


@pytest.mark.parametrize("ripple", ["0.02", "0.08"])
def test_sample_ratio_follows_the_transistors(tmp_path, ripple):
    _, half, _ = run_bench(tmp_path, seed="3", ripple=ripple)
    _, whole, _ = run_bench(tmp_path, seed="3", ripple="0.04")
    assert half["ripple_ratio"] / whole["ripple_ratio"] == pytest.approx(0.04 / float(ripple), rel=1e-3)


@pytest.mark.parametrize("fake", [
    {"answer": "ota_sample:tchop_2:"},
    {"answer": "ota_sample:balance_1:0.3"},
    {"answer": "ripple:points:7"},
    {"ripple": "nan"},
    {"exit": "1"},
])
def test_sample_fails_on_bad_runs(tmp_path, fake):
    code, figures, error = run_bench(tmp_path, seed="3", **fake)
    assert code != 0
    assert figures == {}
    assert error.startswith("model: ")


# ripple-reduction loop

def test_miller_capacitance_from_gbw():
    assert model.miller_capacitance(18e-6, 290e3) == pytest.approx(18e-6 / (2 * math.pi * 290e3))


def test_loop_time_constant():
    # 10 pF, 0.44 uS and a rate of 0.088 give 258 us; doubling the gain halves it
    assert model.loop_time_constant(10e-12, 0.44e-6, 0.088) == pytest.approx(258.26e-6, rel=1e-4)
    assert model.loop_time_constant(10e-12, 0.44e-6, 0.176) == pytest.approx(129.13e-6, rel=1e-4)


@pytest.mark.parametrize("drift", [1.3, -1.3])
def test_loop_floor_from_the_integrators_drift(drift):
    assert model.loop_floor(drift, 0.088, FCHOP, 200e-9) == pytest.approx(1.3 / 0.088 * 24.8e-6)


def test_residual_triangle_decays_to_its_floor():
    assert model.residual_triangle(60e-3, 0.0, 250e-6, 0.5e-3) == pytest.approx(60e-3)
    assert model.residual_triangle(60e-3, 250e-6, 250e-6, 0.5e-3) == pytest.approx(0.5e-3 + 59.5e-3 / math.e)
    assert model.residual_triangle(60e-3, 10e-3, 250e-6, 0.5e-3) == pytest.approx(0.5e-3)


@pytest.mark.parametrize("slope", [100.0, -100.0])
def test_loop_triangle_points(slope):
    points = bench.triangle_points(slope, 0.1e-3, level=0.9)
    times = [t for t, _ in points]
    values = dict(points)
    assert all(b > a for a, b in zip(times, times[1:]))
    assert values[24.78e-6] == pytest.approx(0.9 + slope * 24.78e-6)
    assert values[25e-6] == pytest.approx(values[24.78e-6])
    assert values[49.78e-6] == pytest.approx(0.9)


@pytest.mark.parametrize("tau", [150e-6, 300e-6])
@pytest.mark.parametrize("start", [3e-3, -3e-3])
def test_decay_time_constant(tau, start):
    time, held = settling(tau, start)
    found, amplitude = bench.decay_time_constant(time, held, FCHOP, (0.1e-3, 1.5e-3))
    assert found == pytest.approx(tau, rel=0.02)
    # the amplitude is read at the first pair of phase ends after 0.1 ms, 124.7 us and 149.7 us
    assert amplitude == pytest.approx(start * math.exp(-137.2e-6 / tau), rel=0.02)


def test_decay_fits_only_near_the_end():
    # 20 mV of slew at 200 V/s first, then the exponential: only the part within 3 mV is fitted
    time, held = settling(250e-6, 2.5e-3)
    held = held + np.clip(20e-3 - 200.0 * time, 0.0, None)
    found, _ = bench.decay_time_constant(time, held, FCHOP, (0.1e-3, 1.5e-3))
    assert found == pytest.approx(250e-6, rel=0.05)


def test_decay_ignores_the_ripple_at_the_clock():
    time, held = settling(250e-6, 3e-3, ripple=2e-3)
    found, _ = bench.decay_time_constant(time, held, FCHOP, (0.1e-3, 1.5e-3))
    assert found == pytest.approx(250e-6, rel=0.02)


def test_decay_refuses_a_steady_state():
    time, held = settling(250e-6, 0.0)
    with pytest.raises(bench.Failed):
        bench.decay_time_constant(time, held, FCHOP, (0.1e-3, 1.5e-3))


def test_decay_refuses_a_short_run():
    time, held = settling(250e-6, 3e-3, stop=1.0e-3)
    with pytest.raises(bench.Failed):
        bench.decay_time_constant(time, held, FCHOP, (0.1e-3, 1.5e-3))
