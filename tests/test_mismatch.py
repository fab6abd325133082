"""Tests of the steps mismatch summary."""

import numpy as np
import pytest

from casweep import measure, mismatch


def write_sample(folder, corner, sample, worst, measured=16):
    run = folder / f"{corner}_sample_{sample}"
    run.mkdir()
    (run / "post.log").write_text(f"step0_ps = 60.1\nworst_step_error_ps = {worst}\n"
                                  f"within_25ps = {int(worst <= 25)}\nsteps_measured = {measured}\n")


def test_errors_come_in_sample_order_per_corner(tmp_path):
    for sample, worst in ((3, 26.5), (1, 9.5), (2, 14.0)):
        write_sample(tmp_path, "slow_cold", sample, worst)
    write_sample(tmp_path, "slow_hot", 1, 11.0)
    (tmp_path / "slow_cold").mkdir()
    corners = mismatch.worst_errors(tmp_path)
    assert list(corners) == ["slow_cold", "slow_hot"]
    assert corners["slow_cold"].tolist() == [9.5, 14.0, 26.5]


@pytest.mark.parametrize("errors", [[9.5, 30.0, 14.0, 20.0], [30.0, 20.0, 14.0, 9.5]])
def test_summary_in_either_order(errors):
    figures = mismatch.summary(np.array(errors))
    assert figures["samples"] == 4
    assert figures["within"] == 3
    assert figures["worst_ps"] == 30.0
    assert figures["mean_ps"] == pytest.approx(18.375)
    assert figures["sigma_ps"] == pytest.approx(np.std(errors, ddof=1))


def test_lost_sweep_counts_as_failing(tmp_path):
    write_sample(tmp_path, "slow_cold", 1, 12.0, measured=15)
    write_sample(tmp_path, "slow_cold", 2, 12.0)
    errors = mismatch.worst_errors(tmp_path)["slow_cold"]
    assert np.isinf(errors[0])
    assert mismatch.summary(errors)["within"] == 1


def test_missing_folder_and_samples_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        mismatch.worst_errors(tmp_path / "absent")
    with pytest.raises(measure.MeasureError):
        mismatch.worst_errors(tmp_path)


def test_missing_or_garbled_figures_fail(tmp_path):
    (tmp_path / "slow_cold_sample_1").mkdir()
    with pytest.raises(measure.MeasureError):
        mismatch.worst_errors(tmp_path)
    (tmp_path / "slow_cold_sample_1" / "post.log").write_text("worst_step_error_ps = 1.2.3\n")
    with pytest.raises(measure.MeasureError):
        mismatch.worst_errors(tmp_path)
