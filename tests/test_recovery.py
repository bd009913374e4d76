import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import recovery  # noqa: E402

PERIOD = recovery.CHOP_PERIOD


def step_run(step, **figures):
    return {"corner": "tt", "settings": {"fbb": 1.0, "step": step}, "figures": figures, "folder": None}


# period averages

def test_period_means_removes_the_chopping_square_wave():
    index = np.arange(1000)
    time = index * PERIOD / 100
    square = np.where(index % 100 < 50, 1.0, -1.0)
    means_time, means = recovery.period_means(time, 0.25 + square)
    assert len(means) == 10
    assert np.allclose(means, 0.25)
    assert means_time[1] - means_time[0] == pytest.approx(PERIOD)


# crossing of an error threshold

def test_falls_under_finds_an_exponential_crossing():
    time = np.linspace(0, 1.0, 1001)
    error = 1000 * np.exp(-time / 0.1)
    assert recovery.falls_under(time, error, 10) == pytest.approx(0.1 * math.log(100), rel=1e-3)
    assert recovery.falls_under(time, error, 100) == pytest.approx(0.1 * math.log(10), rel=1e-3)


def test_falls_under_refuses_what_never_falls_or_starts_below():
    time = np.linspace(0, 1.0, 11)
    assert recovery.falls_under(time, np.full(11, 50.0), 10) is None
    assert recovery.falls_under(time, np.full(11, 5.0), 10) is None


# largest common-mode step

def test_limit_interpolates_the_first_miss_upward():
    sweep = [step_run(0.0, gain_db=40.0), step_run(0.1, gain_db=39.7), step_run(0.2, gain_db=39.3)]
    # slack 0.2 dB at 0.1 V and -0.2 dB at 0.2 V
    assert recovery.limit(sweep, "gain", 1.0, 1) == pytest.approx(0.15)


def test_limit_looks_downward_only_at_negative_steps():
    sweep = [step_run(0.1, gain_db=39.0), step_run(0.0, gain_db=40.0),
             step_run(-0.1, gain_db=39.9), step_run(-0.2, gain_db=39.4)]
    assert recovery.limit(sweep, "gain", 1.0, -1) == pytest.approx(-0.1 - 0.1 * 0.4 / 0.5)
    assert recovery.limit(sweep, "gain", 1.0, 1) == pytest.approx(0.1 * 0.5 / 1.0)


def test_limit_is_none_when_every_step_holds():
    sweep = [step_run(0.0, gain_db=40.0), step_run(0.3, gain_db=39.8)]
    assert recovery.limit(sweep, "gain", 1.0, 1) is None


def test_step_limits_takes_the_tightest_headroom_in_either_order():
    figures = {"margin_tail_mv": 150, "margin_sink_mv": 300, "bias_v": 0.3, "gain_db": 40.0}
    tail_first = [step_run(0.0, **figures),
                  step_run(0.2, **dict(figures, margin_tail_mv=-50, margin_sink_mv=200))]
    sink_first = [step_run(0.0, **figures),
                  step_run(0.2, **dict(figures, margin_tail_mv=100, margin_sink_mv=0))]
    for sweep in (tail_first, sink_first):
        for item in sweep:
            for name in recovery.MARGINS_MV:
                item["figures"].setdefault(name, 500)
    assert recovery.step_limits(tail_first, 1.0)[1]["limited_by"] == "tail"
    assert recovery.step_limits(tail_first, 1.0)[1]["headroom"] == pytest.approx(0.1)
    assert recovery.step_limits(sink_first, 1.0)[1]["limited_by"] == "sinks"
    assert recovery.step_limits(sink_first, 1.0)[1]["headroom"] == pytest.approx(0.2 * 200 / 300)


def test_toward_zero_rounds_both_signs_inward():
    assert recovery.toward_zero(0.237) == pytest.approx(0.23)
    assert recovery.toward_zero(-0.237) == pytest.approx(-0.23)


# the sign-off's printed runs

LINE = ["sim", "sweeps/recovery.toml", "recovery_cm", "--out", "build/recovery/recovery_cm"]


def test_parse_reads_each_run():
    text = ("recovery_cm tt fbb=1 step=0.1: gain_db=39.9, bias_v=0.3\n"
            "recovery_cm ss_cold fbb=0 step=-0.2: gain_db=39.5..39.6, bias_v=1e-06\n"
            "row something else\n")
    runs = recovery.parse(text, LINE)
    assert [item["corner"] for item in runs] == ["tt", "ss_cold"]
    assert runs[0]["settings"] == {"fbb": 1.0, "step": 0.1}
    assert runs[1]["figures"]["bias_v"] == pytest.approx(1e-6)


def test_parse_refuses_a_garbled_figure_and_an_empty_log():
    with pytest.raises(recovery.Broken):
        recovery.parse("recovery_cm tt fbb=1 step=0.1: gain_db=forty\n", LINE)
    with pytest.raises(recovery.Broken):
        recovery.parse("", LINE)
