"""Tests of the measurement code on waveforms with known answers."""

from pathlib import Path

import numpy as np
import pytest

from casweep import measure

CASES = Path(__file__).resolve().parent / "cases"
STEPS_PS = [50.0, 75.0, 62.5, 40.0, 90.0, 62.5, 55.0, 70.0]


def sample_clock_steps(name):
    time, waves = measure.read_wrdata(CASES / name, ["s"])
    edges = measure.crossings(time, waves["s"], 0.6)
    return measure.steps_ps(edges)[:len(STEPS_PS)]


@pytest.mark.parametrize("name, expected", [
    ("steps_unequal.txt", STEPS_PS),
    ("steps_unequal_reversed.txt", STEPS_PS[::-1]),
])
def test_unequal_steps_in_both_orders(name, expected):
    steps = sample_clock_steps(name)
    assert steps == pytest.approx(expected, abs=0.01)
    assert steps.min() == pytest.approx(40.0, abs=0.01)
    assert steps.max() == pytest.approx(90.0, abs=0.01)
    assert int(np.argmin(steps)) == expected.index(40.0)


def test_falling_edges_are_not_taken_for_rising():
    time, waves = measure.read_wrdata(CASES / "steps_unequal.txt", ["s"])
    rising = measure.crossings(time, waves["s"], 0.6)
    falling = measure.crossings(time, waves["s"], 0.6, rising=False)
    assert rising[0] == pytest.approx(1010e-12, abs=1e-15)
    assert falling[0] == pytest.approx(2010e-12, abs=1e-15)


def test_lost_edge_shows_as_a_large_step():
    edges = np.array([0.0, 2062.5, 4125.0, 7187.5]) * 1e-12
    steps = measure.steps_ps(edges)
    assert steps[-1] == pytest.approx(1062.5)
    assert measure.within(steps, 25.0) == 0


@pytest.mark.parametrize("held, steps", [
    (0, [50.0, 75.0, 62.5]),
    (3, [50.0, 75.0, 62.5]),
    (3, [75.0, 50.0, 62.5]),
])
def test_sweep_starts_at_the_first_step_after_reset(held, steps):
    periods = [2000.0] * held + [2000.0 + step for step in steps]
    edges = np.concatenate([[5000.0, 9000.0], 10000.0 + np.cumsum([0.0] + periods)]) * 1e-12
    sweep = measure.stepping_edges(edges, 9.5e-9, len(steps) + 1)
    assert sweep[0] == pytest.approx((10000.0 + 2000.0 * held) * 1e-12)
    assert measure.steps_ps(sweep) == pytest.approx(steps)


def test_sweep_start_ignores_edges_before_settling():
    edges = np.array([1000.0, 4000.0, 6000.0, 8062.5, 10125.0]) * 1e-12
    sweep = measure.stepping_edges(edges, 5e-9, 3)
    assert measure.steps_ps(sweep) == pytest.approx([62.5, 62.5])


def test_sweep_start_passes_over_the_first_edges_after_start_up():
    # The first period after start-up is 40 ps short of a step; it must not be judged.
    edges = np.array([900.0, 3000.0, 5022.5, 7085.0, 9147.5]) * 1e-12
    sweep = measure.stepping_edges(edges, 1.5e-9, 3, skip=1)
    assert sweep[0] == pytest.approx(5022.5e-12)
    assert measure.steps_ps(sweep) == pytest.approx([62.5, 62.5])


def test_sweep_that_runs_out_keeps_the_steps_that_fit():
    edges = np.array([0.0, 2000.0, 4062.5, 6125.0]) * 1e-12
    assert measure.stepping_edges(edges, -1.0, 17).size == 3


def test_sampling_instant_that_never_steps_fails():
    edges = np.arange(6) * 2000e-12
    with pytest.raises(measure.MeasureError):
        measure.stepping_edges(edges, -1.0, 17)


@pytest.mark.parametrize("steps, expected", [
    ([62.5, 86.0, 40.0], 1),
    ([62.5, 88.0, 40.0], 0),
    ([36.0, 62.5, 62.5], 0),
    ([62.5, 62.5, 38.0], 1),
])
def test_within_judges_both_sides(steps, expected):
    assert measure.within(steps, 25.0) == expected


@pytest.mark.parametrize("first, second, expected", [
    (10, 14, 4),
    (14, 10, -4),
    (30, 2, 4),
    (2, 30, -4),
    (31, 0, 1),
    (0, 31, -1),
])
def test_shift_across_the_wrap_in_both_directions(first, second, expected):
    assert measure.shift_steps(first, second) == expected


def test_shift_rejects_a_reading_out_of_range():
    with pytest.raises(measure.MeasureError):
        measure.shift_steps(3, 32)


def test_missing_file_fails():
    with pytest.raises(measure.MeasureError, match="no waveform file"):
        measure.read_wrdata(CASES / "no_such_file.txt", ["s"])


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError, match="garbled"):
        measure.read_wrdata(CASES / "garbled.txt", ["s"])


def test_wrong_column_count_fails():
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_wrdata(CASES / "steps_unequal.txt", ["s", "y"])


def test_bits_to_code_orders_bits():
    assert measure.bits_to_code([1.2, 0.0, 0.0, 1.2, 0.0], 0.6) == 9
    assert measure.bits_to_code([0.0, 1.2, 1.2, 0.0, 1.2], 0.6) == 22


def test_transitions_merge_both_directions_in_order():
    time, waves = measure.read_wrdata(CASES / "steps_unequal.txt", ["s"])
    both = measure.transitions(time, waves["s"], 0.6)
    rising = measure.crossings(time, waves["s"], 0.6)
    falling = measure.crossings(time, waves["s"], 0.6, rising=False)
    assert both.size == rising.size + falling.size
    assert np.all(np.diff(both) > 0)
    assert both[0] == pytest.approx(rising[0])
    assert both[1] == pytest.approx(falling[0])


@pytest.mark.parametrize("steps, expected", [
    ([50.0, 75.0, 62.5], 12.5),
    ([75.0, 50.0, 62.5], 12.5),
    ([40.0, 70.0], 22.5),
    ([62.5, 85.0], 22.5),
    ([62.5, 1062.5], 1000.0),
])
def test_worst_step_error_takes_either_side(steps, expected):
    assert measure.worst_step_error_ps(steps) == pytest.approx(expected)


def test_worst_step_error_needs_steps():
    with pytest.raises(measure.MeasureError):
        measure.worst_step_error_ps([])
