import os

import pytest

from gotsa import bench, ngspice


def finished(folder, start, end):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "run.log", (end, end))


def test_each_bench_sums_its_runs_and_finds_the_longest(tmp_path):
    finished(tmp_path / "charge" / "tt", 1000, 1030)
    finished(tmp_path / "charge" / "ss_hot", 1000, 1012)
    finished(tmp_path / "loop" / "tt", 1000, 1008)
    assert bench.times(tmp_path) == [("charge", 2, 42, 30), ("loop", 1, 8, 8)]


def test_a_missing_run_folder_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no signoff run"):
        bench.times(tmp_path / "absent")


def test_a_bench_with_no_finished_run_fails(tmp_path):
    (tmp_path / "charge" / "tt").mkdir(parents=True)
    (tmp_path / "charge" / "tt" / "run.sp").write_text("* deck\n")
    with pytest.raises(ngspice.SimulationError, match="no finished run"):
        bench.times(tmp_path)
