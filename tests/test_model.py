"""Tests of the sampler model."""

import numpy as np
import pytest

from casweep import model

EVEN = [0.0] * model.PHASES


def parameters(errors=EVEN, aperture=300.0, offset=0.0, noise=0.0):
    return model.Parameters(aperture, errors, offset, noise)


def one_late_phase(phase, error):
    errors = list(EVEN)
    errors[phase] = error
    return errors


# sampling instant

def test_instant_follows_grid_and_phase_error():
    errors = one_late_phase(3, 5.0)
    instants = model.sampling_instant_ps(parameters(errors), np.array([0, 3, 4, 19]))
    assert instants == pytest.approx([300.0, 492.5, 550.0, 1492.5])


def test_instant_rejects_fractional_position():
    with pytest.raises(model.ModelError):
        model.sampling_instant_ps(parameters(), np.array([1.5]))


def test_parameters_need_sixteen_phases():
    with pytest.raises(model.ModelError):
        model.Parameters(300.0, [0.0] * 15, 0.0, 0.0)


# switch node

def test_switch_node_edge_levels():
    levels = model.switch_node_v(np.array([100.0, 150.0, 250.0, 400.0, 1250.0, 1350.0, 2150.0]), 150.0)
    assert levels == pytest.approx([0.2, 0.2, 0.6, 1.0, 0.6, 0.2, 0.2])


def test_switch_node_repeats_every_period():
    times = np.array([50.0, 1990.0])
    assert model.switch_node_v(times, 1900.0) == pytest.approx(model.switch_node_v(times + 2000.0, 1900.0))
    assert model.switch_node_v(2050.0, 1950.0) == pytest.approx(0.6)


# comparator and trim

def test_trip_point_moves_up_with_code_and_half_a_step_down_in_cal():
    assert model.trip_point_mv(-18.0, 16, 3.0, cal=False) == pytest.approx(-18.0)
    assert model.trip_point_mv(-18.0, 22, 3.0, cal=False) == pytest.approx(0.0)
    assert model.trip_point_mv(-18.0, 22, 3.0, cal=True) == pytest.approx(-1.5)
    assert model.trip_point_mv(-18.0, 10, 3.0, cal=False) == pytest.approx(-36.0)


def test_trip_point_rejects_codes_outside_the_range():
    for code in (-1, 32, 2.5):
        with pytest.raises(model.ModelError):
            model.trip_point_mv(0.0, code, 3.0, cal=False)


def test_decide_compares_with_trip_point():
    held = np.array([0.598, 0.6, 0.6015, 0.603])
    assert list(model.decide(held, 0.6, 1.0)) == [False, False, True, True]
    assert list(model.decide(held, 0.6, -1.0)) == [False, True, True, True]


def test_decide_needs_random_generator_for_noise():
    with pytest.raises(model.ModelError):
        model.decide(0.6, 0.6, 0.0, noise_mv=0.1)


def test_offset_moves_the_located_edge_later():
    # 0.6 V crossing 50 ps after the aperture, 0.7 V at 75 ps, 0.5 V at 25 ps
    edge = 300.0 + 50.0 - 100.0
    for offset, expected in ((0.0, 1), (100.0, 2), (-100.0, 1)):
        position, found = model.locate(model.decisions(parameters(offset=offset), edge))
        assert found and position == expected


# search

def sweep_with(ones):
    decisions = np.zeros(model.POSITIONS, dtype=bool)
    decisions[list(ones)] = True
    return decisions


def test_locate_takes_the_lowest_rise_in_either_order():
    assert model.locate(sweep_with(range(5, 10)) | sweep_with(range(20, 25))) == (5, True)
    assert model.locate(sweep_with(range(20, 25)) | sweep_with(range(5, 10))) == (5, True)
    assert model.locate(sweep_with(range(12, 14)) | sweep_with(range(27, 30))) == (12, True)


def test_locate_closes_the_circle():
    assert model.locate(sweep_with(list(range(0, 6)) + [30, 31])) == (30, True)
    assert model.locate(sweep_with(range(0, 6))) == (0, True)


def test_locate_without_rise():
    assert model.locate(np.zeros(model.POSITIONS, dtype=bool)) == (0, False)
    assert model.locate(np.ones(model.POSITIONS, dtype=bool)) == (0, False)


def test_locate_rejects_short_sweep():
    with pytest.raises(model.ModelError):
        model.locate(np.zeros(31, dtype=bool))


def test_shift_steps_across_the_wrap_in_both_directions():
    assert model.shift_steps(np.array([30, 2]), np.array([2, 30])).tolist() == [4, -4]
    assert model.shift_steps(28, 0) == 4
    with pytest.raises(model.ModelError):
        model.shift_steps(np.array([32]), np.array([0]))


# prediction

def test_even_instants_locate_250_ps_exactly():
    prediction = model.predict(parameters(), shifts_ps=[250.0, -250.0])
    assert prediction.edges_ps.size == 2000
    assert prediction.worst_error_ps == 0.0
    assert prediction.share_within_step == 1.0


def test_shift_between_steps_rounds_either_way():
    # 100 ps is 1.6 steps: 1 step (-37.5 ps) for 40 % of edges, 2 steps (+25 ps) for 60 %
    errors = model.predict(parameters(), shifts_ps=[100.0]).errors_ps[0]
    assert set(np.unique(errors)) == {-37.5, 25.0}
    assert np.mean(errors == 25.0) == pytest.approx(0.6, abs=0.001)


def test_shift_across_the_wrap():
    edges = model.predict(parameters(), shifts_ps=[250.0, -250.0])
    late = np.nonzero(edges.edges_ps == 1900.0)[0][0]
    early = np.nonzero(edges.edges_ps == 100.0)[0][0]
    assert edges.errors_ps[0, late] == 0.0
    assert edges.errors_ps[1, early] == 0.0


@pytest.mark.parametrize("error, sign", [(20.0, 1.0), (-20.0, -1.0)])
def test_one_late_or_early_phase(error, sign):
    # Phase 5 moved by 20 ps moves EDGE by one position for crossings in a 20 ps window
    # beside its instant (and beside position 21's), in the first sweep or the second.
    prediction = model.predict(parameters(one_late_phase(5, error)), shifts_ps=[250.0])
    errors = prediction.errors_ps[0]
    assert prediction.worst_error_ps == 62.5
    assert np.count_nonzero(errors) == 80
    assert np.count_nonzero(errors == 62.5) == 40
    crossing = 312.5 + 7.5 * sign
    first_in_window = np.nonzero(prediction.edges_ps == 300.0 + crossing - 100.0)[0][0]
    second_in_window = np.nonzero(prediction.edges_ps == 300.0 + crossing - 350.0)[0][0]
    assert errors[first_in_window] == 62.5 * sign
    assert errors[second_in_window] == -62.5 * sign


def test_swapped_phases_break_the_search():
    # Phases 4 and 6 swapped put a false rise on the falling edge, which the search can
    # take for the lowest rise, so some shifts come out far from 250 ps.
    errors = one_late_phase(4, 125.0)
    errors[6] = -125.0
    prediction = model.predict(parameters(errors), shifts_ps=[250.0])
    assert prediction.worst_error_ps > 2 * model.STEP_PS
    assert 0.5 < prediction.share_within_step < 1.0


def test_noise_is_repeatable_and_matters_only_when_large():
    quiet = model.predict(parameters(), shifts_ps=[250.0])
    small = model.predict(parameters(noise=0.13), shifts_ps=[250.0])
    loud = model.predict(parameters(noise=300.0), shifts_ps=[250.0])
    again = model.predict(parameters(noise=300.0), shifts_ps=[250.0])
    assert quiet.worst_error_ps == 0.0

    # 0.13 mV on a 4 mV/ps edge decides only crossings that fall on an instant
    instants = model.sampling_instant_ps(parameters(), np.arange(model.POSITIONS))
    moved = small.edges_ps[small.errors_ps[0] != 0.0]
    assert moved.size > 0
    for edge in moved:
        crossings = np.array([edge + 100.0, edge + 350.0]) % model.PERIOD_PS
        distance = np.abs((crossings[:, None] - instants[None, :] + 1000.0) % 2000.0 - 1000.0)
        assert distance.min() < 0.01

    assert loud.worst_error_ps >= 62.5
    assert loud.share_within_step < 1.0
    assert np.array_equal(loud.errors_ps, again.errors_ps)


def test_missing_edge_counts_as_infinite_error():
    flat = parameters(offset=1000.0)
    prediction = model.predict(flat, shifts_ps=[250.0], edge_step_ps=50.0)
    assert np.isinf(prediction.worst_error_ps)
    assert prediction.share_within_step == 0.0


def test_worst_error_at_unknown_shift_fails():
    with pytest.raises(model.ModelError):
        model.predict(parameters(), shifts_ps=[250.0], edge_step_ps=50.0).worst_error_at_ps(100.0)


# parameter file

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    original = parameters(one_late_phase(7, -3.25), aperture=412.5, offset=-0.7, noise=0.128)
    model.write_parameters(path, original, "typ")
    assert model.read_parameters(path) == original


def test_missing_parameter_file(tmp_path):
    with pytest.raises(model.ModelError, match="no parameter file"):
        model.read_parameters(tmp_path / "absent.txt")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("offset_mv = ", "offset_mv = x"), "not a number"),
    (lambda text: text.replace("noise_mv", "noise_mv_rms"), "unknown parameter"),
    (lambda text: "\n".join(line for line in text.splitlines() if "phase9_" not in line), "lacks phase9"),
    (lambda text: text + "aperture_ps = 1\n", "given twice"),
    (lambda text: text + "garbage\n", "not a 'name = value' line"),
    (lambda text: text.replace("aperture_ps = 300", "aperture_ps = nan"), "finite"),
])
def test_garbled_parameter_file(tmp_path, change, message):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, parameters(), "typ")
    path.write_text(change(path.read_text()))
    with pytest.raises(model.ModelError, match=message):
        model.read_parameters(path)
