"""Tests of the model bench's measurements."""

import re

import numpy as np
import pytest

from casweep import measure, model
from casweep import model_bench as bench

VDD = 1.2


def square(time, rises, width):
    """A 0 to VDD pulse train with 1 ps edges, high for width after each rise."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave = np.maximum(wave, np.interp(time, [rise - 0.5e-12, rise + 0.5e-12,
                                                 rise + width - 0.5e-12, rise + width + 0.5e-12],
                                          [0, VDD, VDD, 0], left=0, right=0))
    return wave


def steps_wave(time, changes, levels):
    """A level that steps at each change, with 1 ps ramps."""
    wave = np.full_like(time, levels[0])
    for moment, before, after in zip(changes, levels[:-1], levels[1:]):
        wave += np.interp(time, [moment - 0.5e-12, moment + 0.5e-12], [0, after - before])
    return wave


# wrapping

def test_wrap_takes_values_into_one_period():
    assert bench.wrap_ps([1200.0, -600.0, 499.0, 500.0]).tolist() == [200.0, 400.0, 499.0, -500.0]


# phase errors

def grid_delays(offset, errors):
    return np.mod(offset + np.arange(16) * 62.5 + np.asarray(errors), 1000.0)


def test_phase_parameters_recover_unequal_errors():
    errors = np.zeros(16)
    errors[5], errors[9] = 7.0, -3.0
    errors -= errors.mean()
    offset, found = bench.phase_parameters(grid_delays(300.0, errors))
    assert offset == pytest.approx(300.0, abs=1e-9)
    assert found == pytest.approx(errors, abs=1e-9)


def test_phase_parameters_follow_swapped_errors():
    errors = np.zeros(16)
    errors[9], errors[5] = 7.0, -3.0
    errors -= errors.mean()
    _, found = bench.phase_parameters(grid_delays(300.0, errors))
    assert found[9] - found[5] == pytest.approx(10.0, abs=1e-9)


def test_phase_parameters_across_the_wrap():
    errors = np.linspace(-4.0, 4.0, 16)
    offset, found = bench.phase_parameters(grid_delays(990.0, errors))
    assert offset == pytest.approx(990.0, abs=1e-9)
    assert found == pytest.approx(errors, abs=1e-9)


def test_phase_parameters_show_a_swapped_pair_in_full():
    delays = grid_delays(300.0, np.zeros(16))
    delays[[4, 6]] = delays[[6, 4]]
    _, found = bench.phase_parameters(delays)
    assert found[4] == pytest.approx(125.0, abs=1e-9)
    assert found[6] == pytest.approx(-125.0, abs=1e-9)


@pytest.mark.parametrize("delays", [np.zeros(15), np.full(16, np.nan)])
def test_phase_parameters_refuse_missing_or_garbled_delays(delays):
    with pytest.raises(bench.BenchError):
        bench.phase_parameters(delays)


# half edges and delays

def half_case():
    time = np.arange(0, 12e-9, 1e-12)
    rises = np.arange(10) * 1e-9 + 0.25e-9
    half = square(time, rises, 0.4e-9)
    # code 0 until 2.1 ns, then 5 (101), then 2 (010) from 6.1 ns
    lines = [steps_wave(time, [2.1e-9, 6.1e-9], [0, VDD, 0]),
             steps_wave(time, [6.1e-9], [0, VDD]),
             steps_wave(time, [2.1e-9, 6.1e-9], [0, VDD, 0])]
    return time, half, lines


def test_half_edges_give_code_and_settling_time():
    time, half, lines = half_case()
    edges = bench.half_edges(time, half, lines, VDD / 2)
    assert [round(edge * 1e9, 3) for edge, _, _ in edges] == [2.25, 3.25, 4.25, 5.25, 6.25,
                                                               7.25, 8.25, 9.25]
    assert [code for _, code, _ in edges] == [5, 5, 5, 5, 2, 2, 2, 2]
    assert edges[0][2] == pytest.approx(0.15e-9, abs=1e-12)
    settled = bench.settled_edges(edges)
    assert [(round(edge * 1e9, 3), code) for edge, code in settled] == \
        [(3.25, 5), (4.25, 5), (5.25, 5), (7.25, 2), (8.25, 2), (9.25, 2)]


def test_half_edges_need_a_select_change():
    time, half, _ = half_case()
    with pytest.raises(bench.BenchError):
        bench.half_edges(time, half, [np.zeros_like(time)] * 3, VDD / 2)


def test_half_delays_take_each_code_after_its_reference():
    reference = np.arange(20) * 1e-9
    edges = [(code * 1e-9 + (code * 125 + 40) * 1e-12, code) for code in range(8)]
    assert bench.half_delays_ps(edges, reference) == pytest.approx(
        [np.mod(code * 125 + 40, 1000) for code in range(8)], abs=1e-6)
    reordered = [(edge, 7 - code) for edge, code in edges]
    assert bench.half_delays_ps(reordered, reference)[7] == pytest.approx(40, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_half_delays_take_the_last_edge_of_a_code(order):
    reference = np.arange(20) * 1e-9
    edges = [(code * 1e-9 + 100e-12, code) for code in range(8)]
    edges += [(12e-9 + 103e-12, 3)]
    assert bench.half_delays_ps(edges[::order], reference)[3] == pytest.approx(103, abs=1e-6)


def test_half_delays_need_every_code():
    reference = np.arange(20) * 1e-9
    edges = [(code * 1e-9 + 100e-12, code) for code in range(7)]
    with pytest.raises(bench.BenchError, match="code 7"):
        bench.half_delays_ps(edges, reference)


def test_common_delays_per_half():
    time = np.arange(0, 10e-9, 1e-12)
    even_rises = np.arange(1, 9) * 1e-9
    odd_rises = even_rises + 0.1e-9
    even = square(time, even_rises, 0.4e-9)
    odd = square(time, odd_rises, 0.4e-9)
    root = steps_wave(time, [5.5e-9], [0, VDD])
    # y follows the selected half 50 ps later, s rises on every other y
    y_rises = np.concatenate([even_rises[even_rises < 5.5e-9], odd_rises[odd_rises > 5.5e-9]]) + 50e-12
    y = square(time, y_rises, 0.4e-9)
    s = square(time, np.concatenate([y_rises[[0, 2]] + 350e-12, y_rises[[5, 7]] + 370e-12]), 0.9e-9)
    waves = {"y": y, "s": s, "root": root}
    clean = {"even": [(edge, 0) for edge in even_rises], "odd": [(edge, 0) for edge in odd_rises]}
    common = bench.common_delays_ps(time, waves, VDD / 2, clean)
    assert common["even"] == pytest.approx(400.0, abs=0.5)
    assert common["odd"] == pytest.approx(420.0, abs=0.5)


def test_common_delays_need_both_halves():
    time = np.arange(0, 10e-9, 1e-12)
    rises = np.arange(1, 9) * 1e-9
    waves = {"y": square(time, rises + 50e-12, 0.4e-9), "root": np.zeros_like(time),
             "s": square(time, rises[::2] + 400e-12, 0.9e-9)}
    clean = {"even": [(edge, 0) for edge in rises], "odd": []}
    with pytest.raises(bench.BenchError, match="odd"):
        bench.common_delays_ps(time, waves, VDD / 2, clean)


# track-and-hold aperture and held error

def test_held_samples_read_before_each_strobe():
    time = np.arange(0, 6e-9, 1e-12)
    s = square(time, [1e-9, 3e-9], 1e-9)
    ckc = square(time, [1.3e-9, 3.3e-9], 0.5e-9)
    hold = steps_wave(time, [1.2e-9, 3.2e-9, 3.4e-9], [0.0, 0.5, 0.7, 0.9])
    moments, held = bench.held_samples(time, s, ckc, hold, VDD / 2, 0)
    assert moments == pytest.approx([1e-9, 3e-9], abs=1e-12)
    assert held == pytest.approx([0.5, 0.7])


def test_th_delay_from_ramp_and_flat_samples():
    slope = 0.4e9
    # th holds 13 mV low, and froze the ramp 20 ps after its crossing, which came 5 ps after s
    ramp = 0.6 + slope * 20e-12 - 0.013
    assert bench.th_delay_ps(10e-9, 9.995e-9, 0.587, ramp, slope) == pytest.approx(25.0)
    early = 0.6 - slope * 20e-12 - 0.013
    assert bench.th_delay_ps(10e-9, 9.995e-9, 0.587, early, slope) == pytest.approx(-15.0)


def test_aperture_ramp_passes_flat_level_at_its_sample():
    levels = bench.aperture_levels(False)
    text = bench.aperture_pwl(levels)
    points = re.findall(r"\{tbase\+(\S+)\} (\S+)", text)
    times = np.array([float(time) for time, _ in points])
    values = np.array([float(value) for _, value in points])
    ramp = levels.index(None)
    assert np.all(np.diff(times) > 0)
    assert np.interp(2e-9 * ramp, times, values) == pytest.approx(bench.FLAT_V)
    assert np.interp(2e-9 * (ramp - 1), times, values) == pytest.approx(bench.RAMP_LOW_V)
    assert np.interp(2e-9 * (ramp - 2), times, values) == pytest.approx(bench.FLAT_V)


def test_aperture_ramp_needs_a_low_sample_before_it():
    with pytest.raises(bench.BenchError):
        bench.aperture_pwl([0.6, 0.6, None])


def test_corrected_level_takes_off_the_held_error():
    levels = np.linspace(0.2, 1.0, 9)
    table = [(level, 0.01 * (level - 0.6) - 0.013) for level in levels]
    held = 0.75 + 0.01 * 0.15 - 0.013
    assert bench.corrected_level(held, table) == pytest.approx(0.75, abs=1e-7)


def test_corrected_level_needs_an_ordered_table():
    with pytest.raises(bench.BenchError):
        bench.corrected_level(0.5, [(0.6, 0.0), (0.4, 0.0)])


# noise

def test_noise_from_log(tmp_path):
    log = tmp_path / "noise.log"
    log.write_text("No. of Data Rows : 1\nonoise_total = 1.2771813805e-04\n")
    assert bench.noise_mv(log) == pytest.approx(0.12771813805)


@pytest.mark.parametrize("text", ["no noise here\n", "onoise_total = nan\n", "onoise_total = -1e-4\n"])
def test_noise_refuses_missing_or_garbled_logs(tmp_path, text):
    log = tmp_path / "noise.log"
    log.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.noise_mv(log)


def test_noise_needs_its_log(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.noise_mv(tmp_path / "noise.log")


# whole circuit

def test_circuit_instants_average_across_the_wrap():
    reference = np.arange(10) * 1e-9
    samples = [(phase, 2e-9 + (phase * 62.5 + 30) * 1e-12) for phase in range(16)]
    samples += [(0, 5e-9 - 1e-12), (0, 7e-9 + 61e-12)]
    instants = bench.circuit_instants_ps(samples, reference)
    assert instants[1:] == pytest.approx(np.arange(1, 16) * 62.5 + 30)
    assert bench.wrap_ps(instants[0] - 30) == pytest.approx(0.0, abs=1e-6)


def test_circuit_instants_need_every_phase():
    samples = [(phase, 2e-9 + phase * 62.5e-12) for phase in range(15)]
    with pytest.raises(bench.BenchError, match="15"):
        bench.circuit_instants_ps(samples, np.arange(10) * 1e-9)


def test_instant_errors_wrap_and_keep_their_sign():
    assert bench.instant_errors_ps([100.0, 950.0], [105.0, 10.0]) == pytest.approx([5.0, 60.0])
    assert bench.instant_errors_ps([105.0, 10.0], [100.0, 950.0]) == pytest.approx([-5.0, -60.0])


def test_instant_errors_need_equal_lengths():
    with pytest.raises(bench.BenchError):
        bench.instant_errors_ps([1.0, 2.0], [1.0])


def test_ramp_samples_read_phase_and_instant():
    time = np.arange(0, 12e-9, 1e-12)
    start = bench.SAWTOOTH_START_S
    # one sample at 1.0 ns into each period, even half code 3 and then odd half code 3
    y_rises = start + np.array([2.0, 4.0]) * 1e-9 + 0.6e-9
    moments = y_rises + 0.4e-9
    s = square(time, moments, 0.9e-9)
    ckc = square(time, moments + 0.3e-9, 0.4e-9)
    table = [(0.2, -0.01), (1.0, -0.01)]
    held = [0.2 + bench.SLOPE_V_PER_S * (1.0e-9 + 15e-12) - 0.01,
            0.2 + bench.SLOPE_V_PER_S * (1.0e-9 + 25e-12) - 0.01]
    hold = steps_wave(time, moments + 20e-12, [0.0] + held)
    high = np.full_like(time, VDD)
    low = np.zeros_like(time)
    waves = {"s": s, "ckc": ckc, "y": square(time, y_rises, 0.4e-9), "hold": hold,
             "root": steps_wave(time, [y_rises[1] - 0.2e-9], [0, VDD]),
             "sele0": high, "sele1": high, "sele2": low, "selo0": high, "selo1": high,
             "selo2": low}
    samples = bench.ramp_samples(time, waves, VDD / 2, table, 0.0)
    assert [phase for phase, _ in samples] == [6, 7]
    assert [instant - moment for (_, instant), moment in zip(samples, moments)] == \
        pytest.approx([15e-12, 25e-12], abs=1e-15)


def test_phases_figures_need_their_waveforms(tmp_path):
    with pytest.raises(measure.MeasureError):
        bench.phases_figures(tmp_path)
    (tmp_path / "phases.txt").write_text("0 1 2\nnot numbers\n")
    with pytest.raises(measure.MeasureError):
        bench.phases_figures(tmp_path)


def test_prediction_file_has_one_row_per_edge_and_shift(tmp_path):
    prediction = model.Prediction(np.array([0.0, 1.0]), np.array([250.0, -250.0]),
                                  np.array([[0.0, 62.5], [-62.5, 0.0]]))
    path = tmp_path / "prediction.csv"
    bench.write_prediction(path, prediction)
    lines = path.read_text().splitlines()
    assert lines[0] == "edge_ps,shift_ps,error_ps"
    assert lines[1:] == ["0,250,0", "1,250,62.5", "0,-250,-62.5", "1,-250,0"]


# decks

def test_includes_are_read_in_with_the_project_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "logic.inc").write_text('.model logic d_cosim sim_args=["$ROOT/build/a.vvp"]\n')
    text = bench.inline_includes("* deck\n.include logic.inc\n.include /abs/header.spice\n")
    assert f'sim_args=["{tmp_path}/build/a.vvp"]' in text
    assert ".include /abs/header.spice" in text


def test_a_missing_include_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(bench.BenchError, match="missing.inc"):
        bench.inline_includes(".include missing.inc\n")
