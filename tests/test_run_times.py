"""Run times read from a sign-off run's folders"""

import os

import pytest

from oxwake import run_times


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    for name, when in (("cells.spice", start), ("run.log", end)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (when, when))


def test_minutes_from_the_first_and_last_file(tmp_path):
    print("run times: known spans at two corners, samples summed, longest bench first")
    spec = tmp_path / "spec"
    make_run(spec / "pattern" / "tt", 1000.0, 1000.0 + 40 * 60)
    make_run(spec / "pattern" / "ff_hot", 1100.0, 1100.0 + 30 * 60)
    make_run(spec / "comparator" / "tt_seed_1", 1000.0, 1060.0)
    make_run(spec / "comparator" / "tt_seed_2", 1060.0, 1180.0)
    make_run(spec / "model" / "ss_cold_coil_scale_1.1", 1200.0, 1500.0)
    times, span = run_times.bench_times(spec)
    assert times["pattern"]["tt"] == (1, pytest.approx(40.0))
    assert times["pattern"]["ff_hot"] == (1, pytest.approx(30.0))
    assert times["comparator"]["tt"] == (2, pytest.approx(3.0))
    assert times["model"]["ss_cold"] == (1, pytest.approx(5.0))
    assert span == pytest.approx(40 * 60)
    lines = run_times.table_lines(times)
    assert lines[2].startswith("| pattern | 40.0 |  | 30.0 | 70.0 |")
    assert lines[-1] == "| comparator | 3.0 (2 runs) |  |  | 3.0 |"


def test_longest_first_in_both_orders(tmp_path):
    print("run times: the order follows the minutes, not the names")
    spec = tmp_path / "spec"
    make_run(spec / "alpha" / "tt", 0.0, 60.0)
    make_run(spec / "beta" / "tt", 0.0, 120.0)
    assert run_times.table_lines(run_times.bench_times(spec)[0])[2].startswith("| beta |")
    spec = tmp_path / "other" / "spec"
    make_run(spec / "alpha" / "tt", 0.0, 120.0)
    make_run(spec / "beta" / "tt", 0.0, 60.0)
    assert run_times.table_lines(run_times.bench_times(spec)[0])[2].startswith("| alpha |")


def test_corner_names():
    assert run_times.corner_of("ff_hot_coil_scale_0.9") == "ff_hot"
    assert run_times.corner_of("ss_cold") == "ss_cold"
    with pytest.raises(run_times.RunTimeError):
        run_times.corner_of("nokit_hot")


def test_missing_or_empty_runs_fail(tmp_path):
    print("run times: a missing folder, no runs and a run with one file fail")
    with pytest.raises(run_times.RunTimeError):
        run_times.bench_times(tmp_path / "absent")
    (tmp_path / "spec").mkdir()
    with pytest.raises(run_times.RunTimeError):
        run_times.bench_times(tmp_path / "spec")
    lone = tmp_path / "spec" / "pattern" / "tt"
    lone.mkdir(parents=True)
    (lone / "cells.spice").write_text("x\n")
    with pytest.raises(run_times.RunTimeError):
        run_times.bench_times(tmp_path / "spec")
