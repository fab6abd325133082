"""Tests of the testbench run times."""

import os

import pytest

from casweep import measure, runtimes


def make_run(folder, start, end, command=False, post=None):
    folder.mkdir(parents=True)
    first, log = ("command.log.cmd", "command.log") if command else ("run.log.cmd", "run.log")
    for name, moment in ((first, start), (log, end)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (moment, moment))
    if post is not None:
        (folder / "post.log").write_text("x\n")
        os.utime(folder / "post.log", (post, post))


def test_spans_group_by_bench_and_keep_faults_apart(tmp_path):
    make_run(tmp_path / "spec/steps/typ", 1000, 1100, post=1101)
    make_run(tmp_path / "spec/steps/slow_cold", 1000, 1250, post=1252)
    make_run(tmp_path / "spec/model/typ", 2000, 2300, command=True)
    make_run(tmp_path / "faults/one/spec/model/typ", 3000, 3200, command=True)
    groups = runtimes.bench_spans(tmp_path)
    assert sorted(groups) == ["faults/one/spec/model", "spec/model", "spec/steps"]
    assert sorted(groups["spec/steps"]) == [101, 252]
    assert groups["spec/model"] == [300]
    assert groups["faults/one/spec/model"] == [200]


def test_unfinished_run_fails(tmp_path):
    folder = tmp_path / "spec/steps/typ"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("x\n")
    with pytest.raises(measure.MeasureError, match="did not finish"):
        runtimes.bench_spans(tmp_path)


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        runtimes.bench_spans(tmp_path / "absent")
    with pytest.raises(measure.MeasureError):
        runtimes.bench_spans(tmp_path)


def test_log_older_than_start_fails(tmp_path):
    make_run(tmp_path / "spec/steps/typ", 1000, 900)
    with pytest.raises(measure.MeasureError, match="ends before"):
        runtimes.bench_spans(tmp_path)
