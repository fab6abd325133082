"""Tests of the datasheet plots on synthetic runs with known answers"""

from pathlib import Path

import numpy as np
import pytest

from casweep import measure, plots

CASES = Path(__file__).resolve().parent / "cases"
HIGH = 1.2
STEP_S = 62.5e-12
GRID_S = 2e-12


def levels(time, edges, start=0.0):
    """Logic waveform that toggles at the given times with 20 ps edges."""
    state = start
    value = np.full(time.size, start)
    for edge in sorted(edges):
        target = HIGH - state
        ramp = np.clip((time - edge) / 20e-12, 0.0, 1.0)
        value = np.where(time >= edge, state + (target - state) * ramp, value)
        state = target
    return value


def write_columns(path, time, columns):
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]),
               fmt="%.6e")


def sweep_run(folder, first_decisions, second_decisions):
    """locate files with ten calibration samples at position 0, then 64 stepping samples.

    Positions 1 to 32 form the first sweep and 33 to 64 the second, each taken modulo 32.
    """
    moments = [3e-9 + 2e-9 * index for index in range(10)]
    positions = [0] * 10
    for position in range(1, 70):
        moments.append(moments[-1] + 2e-9 + STEP_S)
        positions.append(position % 32)
    moments = np.array(moments)
    time = np.arange(0, moments[-1] + 3e-9, GRID_S)
    done_at = moments[9] + 1e-9
    sweep_ends = [moments[41], moments[73]]
    tick_at = [end + 5.5e-9 for end in sweep_ends]

    decisions = []
    for index, position in enumerate(positions):
        if 10 <= index <= 41:
            decisions.append(first_decisions[position])
        elif 42 <= index <= 73:
            decisions.append(second_decisions[position])
        else:
            decisions.append(0)
    dec_edges, held, root_edges = [], np.zeros(time.size), []
    state, root = 0, 0
    for moment, position, decision in zip(moments, positions, decisions):
        if decision != state:
            dec_edges.append(moment + 0.5e-9)
            state = decision
        if position % 2 != root:
            root_edges.append(moment - 0.5e-9)
            root = position % 2
        held = np.where(time >= moment, 0.2 + 0.025 * position, held)

    s = levels(time, [edge for moment in moments for edge in (moment, moment + 1e-9)])
    ckc = levels(time, [edge for moment in moments for edge in (moment + 0.3e-9, moment + 0.8e-9)])
    ckl = levels(time, [edge for moment in moments for edge in (moment + 0.6e-9, moment + 1.5e-9)])
    flat = np.zeros(time.size)
    write_columns(folder / "locate.txt", time,
                  [levels(time, [done_at]), levels(time, tick_at)] + [flat] * 5 + [flat])
    write_columns(folder / "locate_samples.txt", time,
                  [levels(time, dec_edges), ckl, ckc, s, held, levels(time, root_edges)])


def pattern(ones):
    return [int(position in ones) for position in range(32)]


@pytest.mark.parametrize("first, second", [
    (pattern(set(range(0, 11)) | set(range(28, 32))), pattern(set(range(0, 15)))),
    (pattern(set(range(0, 15))), pattern(set(range(0, 11)) | set(range(28, 32)))),
])
def test_sweep_samples_put_each_decision_at_its_position(tmp_path, first, second):
    sweep_run(tmp_path, first, second)
    time, waves = measure.read_wrdata(tmp_path / "locate.txt",
                                      ["done", "tick"] + [f"edge{bit}" for bit in range(5)] + ["found"])
    _, samples = measure.read_wrdata(tmp_path / "locate_samples.txt", plots.SAMPLES_COLUMNS)
    sweeps = plots.sweep_samples(time, waves, samples, HIGH / 2)
    assert len(sweeps) == 2
    for sweep, expected in zip(sweeps, (first, second)):
        assert list(sweep["position"]) == list(range(32))
        assert list(sweep["decision"]) == expected
        assert sweep["held"] == pytest.approx(0.2 + 0.025 * np.arange(32), abs=1e-6)


def test_sweep_samples_need_two_ticks(tmp_path):
    sweep_run(tmp_path, pattern({3}), pattern({4}))
    time, waves = measure.read_wrdata(tmp_path / "locate.txt",
                                      ["done", "tick"] + [f"edge{bit}" for bit in range(5)] + ["found"])
    _, samples = measure.read_wrdata(tmp_path / "locate_samples.txt", plots.SAMPLES_COLUMNS)
    waves["tick"] = np.where(time > 90e-9, 0.0, waves["tick"])
    with pytest.raises(measure.MeasureError, match="two sweeps"):
        plots.sweep_samples(time, waves, samples, HIGH / 2)


def test_sweep_samples_check_the_root(tmp_path):
    sweep_run(tmp_path, pattern({3}), pattern({4}))
    time, waves = measure.read_wrdata(tmp_path / "locate.txt",
                                      ["done", "tick"] + [f"edge{bit}" for bit in range(5)] + ["found"])
    _, samples = measure.read_wrdata(tmp_path / "locate_samples.txt", plots.SAMPLES_COLUMNS)
    samples["root"] = HIGH - samples["root"]
    with pytest.raises(measure.MeasureError, match="root"):
        plots.sweep_samples(time, waves, samples, HIGH / 2)


@pytest.mark.parametrize("ones, edge", [
    ({28, 29, 30, 31, 0, 1}, 28),
    (set(range(0, 15)), 0),
    ({5, 6, 20, 21}, 5),
    ({20, 21, 5, 6}, 5),
    (set(), None),
    (set(range(32)), None),
])
def test_located_edge_takes_the_lowest_rise_on_the_circle(ones, edge):
    assert plots.located_edge(pattern(ones)) == edge


def test_log_figures_read_the_last_value_of_each_name(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("step0_ps = 60.5\nnoise line = here\nstep1_ps = 1e2\nstep0_ps = -61.25\n")
    assert plots.log_figures(path) == {"step0_ps": -61.25, "step1_ps": 100.0}
    with pytest.raises(measure.MeasureError, match="no run log"):
        plots.log_figures(tmp_path / "missing.log")


def test_step_values_come_from_both_logs(tmp_path):
    folder = tmp_path / "spec" / "steps" / "typ"
    folder.mkdir(parents=True)
    with pytest.raises(measure.MeasureError, match="no run log"):
        plots.step_values(tmp_path, "typ")
    (folder / "post.log").write_text("".join(f"step{index}_ps = {60 + index}\n" for index in range(15)))
    with pytest.raises(measure.MeasureError, match="step15_ps"):
        plots.step_values(tmp_path, "typ")
    (folder / "run.log").write_text("step15_ps = 1\n")
    assert list(plots.step_values(tmp_path, "typ")) == [60.0 + index for index in range(15)] + [1.0]
    with pytest.raises(measure.MeasureError, match="no steps run at slow_hot"):
        plots.step_values(tmp_path, "slow_hot")


def hold_log(path, samples):
    path.write_text("".join(f"sample {index} at {index * 2e-9:.3e} s, level {level} V, "
                            f"error {error} mV\n" for index, (level, error) in enumerate(samples)))


def test_hold_errors_are_taken_against_the_fifth_sample(tmp_path):
    samples = [(0.6, 9.0)] * 4 + [(0.6, -1.5), (0.2, 1.0), (0.6, -1.0), (1.0, -4.5)]
    hold_log(tmp_path / "run.log", samples)
    levels_v, errors = plots.hold_errors(tmp_path / "run.log")
    assert list(levels_v) == [0.6, 0.2, 0.6, 1.0]
    assert errors == pytest.approx([0.0, 2.5, 0.5, -3.0])


@pytest.mark.parametrize("text", [
    "",
    "sample 0 at 0 s, level 0.6 V, error 1 mV\n",
    "".join(f"sample {index} at 0 s, level 0.6 V, error 1 mV\n" for index in (0, 1, 2, 3, 4, 6)),
])
def test_hold_errors_need_every_sample(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(measure.MeasureError):
        plots.hold_errors(tmp_path / "run.log")


def test_sample_folders_come_in_seed_order(tmp_path):
    for name in ("typ_sample_10", "typ_sample_2", "slow_hot_sample_1", "typ"):
        (tmp_path / "spec" / "cal" / name).mkdir(parents=True)
    folders = plots.sample_folders(tmp_path, "cal", "typ")
    assert [folder.name for folder in folders] == ["typ_sample_2", "typ_sample_10"]
    assert [folder.name for folder in plots.sample_folders(tmp_path, "cal", "slow_hot")] == \
        ["slow_hot_sample_1"]
    with pytest.raises(measure.MeasureError, match="no cal samples at fast_cold"):
        plots.sample_folders(tmp_path, "cal", "fast_cold")


def test_prediction_reads_the_model_columns():
    prediction = plots.read_prediction(CASES / "prediction_small.csv")
    assert prediction["edge_ps"].size == 32
    assert prediction["edge_ps"][5] == 625.0
    assert prediction["error_ps"][5] == -62.5
    assert prediction["error_ps"][11] == 62.5
    assert prediction["shift_ps"].tolist() == [250.0] * 16 + [-250.0] * 16
    assert not prediction["error_ps"][16:].any()


@pytest.mark.parametrize("text, message", [
    ("edge_ps,shift_ps\n0,250\n", "columns"),
    ("edge_ps,shift_ps,error_ps\n0,250,zero\n", "garbled line 2"),
    ("edge_ps,shift_ps,error_ps\n0,250\n", "garbled line 2"),
    ("edge_ps,shift_ps,error_ps\n", "no rows"),
    ("", "columns"),
])
def test_prediction_refuses_garbled_files(tmp_path, text, message):
    (tmp_path / "prediction.csv").write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        plots.read_prediction(tmp_path / "prediction.csv")


def synthetic_run(run):
    """Logs of the steps, hold and cal benches and a model prediction at every corner."""
    for corner in plots.CORNERS:
        steps = run / "spec" / "steps" / corner
        steps.mkdir(parents=True)
        (steps / "run.log").write_text("No. of Data Rows : 5363\n")
        (steps / "post.log").write_text("".join(f"step{index}_ps = {55 + index}\n" for index in range(16)))
        hold = run / "spec" / "hold" / corner
        hold.mkdir(parents=True)
        hold_log(hold / "run.log", [(0.6, 0.0)] * 5 + [(0.2, 1.0), (1.0, -1.0)])
        for seed in (1, 2):
            cal = run / "spec" / "cal" / f"{corner}_sample_{seed}"
            cal.mkdir(parents=True)
            (cal / "post.log").write_text(f"residual_mv = {seed - 1.5}\noffset_untrimmed_mv = {-10 * seed}\n")
    for corner in plots.CORNERS:
        prediction = run / "spec" / "prediction" / corner
        prediction.mkdir(parents=True)
        (prediction / "prediction.csv").write_text((CASES / "prediction_small.csv").read_text())


@pytest.mark.parametrize("name, arguments", [
    ("steps", ["RUN", "RUN"]),
    ("hold", ["RUN"]),
    ("cal", ["RUN"]),
    ("model", ["RUN"]),
])
def test_each_plot_writes_its_png(tmp_path, name, arguments):
    synthetic_run(tmp_path / "run")
    target = tmp_path / f"{name}.png"
    argv = ["plots", name] + [str(tmp_path / "run") for _ in arguments] + [str(target)]
    assert plots.main(argv) == 0
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_sweeps_plot_writes_its_png(tmp_path):
    folder = tmp_path / "spec" / "locate" / "typ"
    folder.mkdir(parents=True)
    sweep_run(folder, pattern({0, 1, 2, 30, 31}), pattern({3, 4}))
    target = tmp_path / "sweeps.png"
    assert plots.main(["plots", "sweeps", str(tmp_path), str(target)]) == 0
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_a_missing_bench_fails_with_its_name(tmp_path):
    assert plots.main(["plots", "hold", str(tmp_path), str(tmp_path / "hold.png")]) == 1
    assert not (tmp_path / "hold.png").exists()


def test_wrong_arguments_are_refused():
    assert plots.main(["plots", "steps", "RUN", "out.png"]) == 2
    assert plots.main(["plots", "bode", "RUN", "out.png"]) == 2
