import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import recovery  # noqa: E402

PERIOD = recovery.CHOP_PERIOD
HEALTHY = {"gain_db": 40.0, "bias_v": 0.3, "bias_max_v": 0.33, **{name: 500.0 for name in recovery.MARGINS_MV}}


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


# static limits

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


def test_toward_zero_mv_rounds_both_signs_inward_to_the_grid():
    assert recovery.toward_zero_mv(0.237) == 230
    assert recovery.toward_zero_mv(-0.237) == 230
    assert recovery.toward_zero_mv(0.24) == 240


# rows of a chopped run

def test_misses_names_each_row_out_of_its_limit():
    assert recovery.misses(step_run(0.1, **HEALTHY), 1) == []
    assert recovery.misses(step_run(0.1, **dict(HEALTHY, gain_db=39.4)), 1) == ["gain"]
    assert recovery.misses(step_run(0.1, **dict(HEALTHY, gain_db=40.6)), 1) == ["gain"]
    assert recovery.misses(step_run(0.1, **dict(HEALTHY, bias_max_v=0.41)), 1) == ["largest S - WELL"]
    assert recovery.misses(step_run(0.1, **dict(HEALTHY, margin_sink_mv=99)), 1) == ["sinks"]
    assert recovery.misses(step_run(0.1, **dict(HEALTHY, margin_sink_mv=100)), 1) == []


def test_misses_holds_the_well_bias_to_the_setting():
    forward = dict(HEALTHY, bias_v=0.3)
    assert recovery.misses(step_run(0.1, **forward), 1) == []
    assert recovery.misses(step_run(0.1, **forward), 0) == ["S - WELL"]
    assert recovery.misses(step_run(0.1, **dict(HEALTHY, bias_v=0.005)), 0) == []


def test_tightest_margin_weighs_each_against_its_floor_in_either_order():
    # sinks 120 mV against 100, tail 60 mV against 50: the tail has less to spare
    tail = step_run(0.1, **dict(HEALTHY, margin_tail_mv=60, margin_sink_mv=120))
    sinks = step_run(0.1, **dict(HEALTHY, margin_tail_mv=120, margin_sink_mv=105))
    assert recovery.tightest_margin(tail) == ("tail", 60)
    assert recovery.tightest_margin(sinks) == ("sinks", 105)


# the chopped search

def test_bounds_takes_the_last_pass_below_the_first_failure():
    assert recovery.bounds({}) == (0, None, [])
    assert recovery.bounds({120: True, 160: False, 140: True}) == (140, 160, [])
    assert recovery.bounds({160: False, 140: True, 120: True}) == (140, 160, [])
    assert recovery.bounds({100: True, 150: False, 200: True}) == (100, 150, [200])


def test_next_size_tries_the_guess_then_strides_then_halves():
    assert recovery.next_size({}, 120) == 120
    assert recovery.next_size({}, None) == 40
    assert recovery.next_size({120: True}, 120) == 180
    assert recovery.next_size({120: True, 180: False}, 120) == 150
    assert recovery.next_size({300: False}, 300) == 150
    assert recovery.next_size({120: True, 130: False}, 120) is None
    assert recovery.next_size({800: True}, 800) is None
    assert recovery.next_size({780: True}, None) == 800


def fake_amplifier(row_limits, gain_limits):
    calls = []

    def run_pair(steps):
        calls.append(list(steps))
        runs = []
        for step in steps:
            direction = 1 if step > 0 else -1
            figures = dict(HEALTHY)
            if abs(step) > row_limits[direction]:
                figures["margin_tail_mv"] = 0.0
            if abs(step) > gain_limits[direction]:
                figures["gain_db"] = 38.0
            runs.append(step_run(step / 1e3, **figures))
        return runs

    return run_pair, calls


def test_search_finds_each_limit_on_the_grid():
    run_pair, calls = fake_amplifier({1: 123, -1: 392}, {1: 273, -1: 605})
    guesses = {"rows": {1: 120, -1: 390}, "gain": {1: 320, -1: 600}}
    done = {}
    found = recovery.search(run_pair, 1, guesses, done)
    assert found[("rows", 1)]["passed"] == 120 and found[("rows", 1)]["failed"] == 130
    assert found[("rows", -1)]["passed"] == 390 and found[("rows", -1)]["failed"] == 400
    assert found[("gain", 1)]["passed"] == 270 and found[("gain", 1)]["failed"] == 280
    assert found[("gain", -1)]["passed"] == 600 and found[("gain", -1)]["failed"] == 610
    assert all(len(steps) <= 2 for steps in calls)
    assert all(len({step > 0 for step in steps}) == len(steps) for steps in calls)
    assert len(done) == sum(len(steps) for steps in calls)


def test_search_reports_a_limit_beyond_the_largest_step():
    run_pair, _ = fake_amplifier({1: 900, -1: 50}, {1: 900, -1: 900})
    found = recovery.search(run_pair, 1, {"rows": {1: None, -1: None}, "gain": {1: None, -1: None}}, {})
    assert found[("rows", 1)] == {"passed": 800, "failed": None, "beyond": []}
    assert found[("rows", -1)]["passed"] == 50 and found[("rows", -1)]["failed"] == 60
    assert found[("gain", -1)]["failed"] is None


# the sign-off's printed runs and each run's log

def case_folder(tmp_path, bench, folder):
    target = tmp_path / "spec" / bench / folder
    target.mkdir(parents=True)
    shutil.copy(CASES / "recovery_cmstep_run.log", target / "run.log")
    return ["sim", "sweeps/recovery.toml", bench, "--out", str(tmp_path)]


def test_parse_reads_each_run_from_its_log(tmp_path):
    line = case_folder(tmp_path, "recovery_cmstep", "ss_cold_fbb_0.0_step_0.29")
    text = ("recovery_cmstep ss_cold fbb=0.0 step=0.29: gates_before=0.80978, gain_db=38.454 and 30 more\n"
            "row something else\n")
    runs = recovery.parse(text, line)
    assert len(runs) == 1
    assert runs[0]["settings"] == {"fbb": 0.0, "step": 0.29}
    figures = runs[0]["figures"]
    assert figures["gain_db"] == pytest.approx(38.454)
    assert figures["bias_v"] == pytest.approx(8.72325e-8)
    assert figures["margin_tail_mv"] == pytest.approx(-40.4494)
    assert "tail" not in figures
    assert recovery.misses(runs[0], 0) == ["gain", "tail", "sinks", "mirror"]


def test_parse_takes_a_figure_named_after_an_error(tmp_path):
    line = case_folder(tmp_path, "recovery_cmstep", "tt_fbb_1.0_step_0.1")
    runs = recovery.parse("recovery_cmstep tt fbb=1.0 step=0.1: error_start_uv=9012.8, gain_db=38.454\n", line)
    assert runs[0]["figures"]["gain_db"] == pytest.approx(38.454)


def test_parse_refuses_a_failed_run_a_garbled_line_and_an_empty_listing(tmp_path):
    line = case_folder(tmp_path, "recovery_cmstep", "ss_cold_fbb_0.0_step_0.29")
    with pytest.raises(recovery.Broken):
        recovery.parse("recovery_cmstep ss_cold fbb=0.0 step=0.29: ngspice: Error: no such vector\n", line)
    with pytest.raises(recovery.Broken):
        recovery.parse("recovery_cmstep ss_cold fbb=0.0 step=0.29: gain_db=forty\n", line)
    with pytest.raises(recovery.Broken):
        recovery.parse("", line)


def test_parse_refuses_a_missing_log_or_figure(tmp_path):
    line = case_folder(tmp_path, "recovery_cmstep", "ss_cold_fbb_0.0_step_0.29")
    with pytest.raises(recovery.Broken):
        recovery.parse("recovery_cmstep tt fbb=0.0 step=0.29: gain_db=38.454\n", line)
    log = tmp_path / "spec" / "recovery_cmstep" / "ss_cold_fbb_0.0_step_0.29" / "run.log"
    log.write_text("".join(row for row in log.read_text().splitlines(keepends=True)
                           if not row.startswith("settling_mv")))
    with pytest.raises(recovery.Broken):
        recovery.parse("recovery_cmstep ss_cold fbb=0.0 step=0.29: gain_db=38.454\n", line)


def test_runner_refuses_fewer_runs_than_asked(tmp_path):
    case_folder(tmp_path, "recovery_cmstep", "ss_cold_fbb_0.0_step_0.29")
    logs = tmp_path / "logs"
    logs.mkdir()
    (logs / "pair.log").write_text("recovery_cmstep ss_cold fbb=0.0 step=0.29: gain_db=38.454\n")
    runner = recovery.Runner("signoff", str(tmp_path), from_logs=True)
    assert len(runner("pair", "recovery_cmstep", ["ss_cold"], "", [("fbb", "0"), ("step", "0.29")])) == 1
    with pytest.raises(recovery.Broken):
        runner("pair", "recovery_cmstep", ["ss_cold"], "", [("fbb", "0"), ("step", "0.29,-0.4")])


def test_the_script_stops_without_logs_and_writes_no_record(tmp_path):
    record = ROOT / recovery.RECORD
    before = record.read_bytes() if record.exists() else None
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "recovery.py"), "--from-logs", "--out", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "wrote" not in done.stdout
    assert (record.read_bytes() if record.exists() else None) == before
