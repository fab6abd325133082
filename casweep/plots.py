"""Plots of bench results for the README and the datasheet"""

import csv
import re
import sys
from pathlib import Path

import numpy as np

from casweep import benchpost, measure

CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold"]
FIGURE_LINE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
HOLD_LINE = re.compile(r"^sample (\d+) at \S+ s, level (\S+) V, error (\S+) mV\s*$")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<seed>\d+)$")
SAMPLES_COLUMNS = ["dec", "ckl", "ckc", "s", "hold", "root"]
PREDICTION_COLUMNS = ["edge_ps", "shift_ps", "error_ps"]
POSITIONS = 32
STEP_LIMITS_PS = (47.5, 77.5)
HOLD_LIMIT_MV = 6.0
RESIDUAL_LIMIT_MV = 4.0
VTH_V = 0.6
HOLD_REFERENCE_SAMPLE = 4
# The tick leaves the logic one clock-to-output budget (1.0 ns) after the rising edge that
# follows the sweep's last decision, and that decision was captured one falling edge before
# the rising edge ahead of it, so it lies about 4 ns before the tick.
LAST_CAPTURE_BEFORE_TICK_S = 3.5e-9
READ_EARLY_S = 10e-12
FIGURE_DPI = 100


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, target):
    print(f"plots: writing {target}")
    figure.tight_layout()
    figure.savefig(target, dpi=FIGURE_DPI)
    pyplot().close(figure)


def log_figures(path):
    """Every 'name = number' line of a run log, the last value of each name."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"no run log {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_figures(folder):
    """Figures that a run printed, from its deck's log and then its post script's log."""
    logs = [Path(folder) / name for name in ("run.log", "post.log")]
    if not any(log.is_file() for log in logs):
        raise measure.MeasureError(f"no run log in {folder}")
    figures = {}
    for log in logs:
        if log.is_file():
            figures.update(log_figures(log))
    return figures


def need(figures, names, path):
    missing = [name for name in names if name not in figures]
    if missing:
        raise measure.MeasureError(f"{path} has no {', '.join(missing)}")
    return [figures[name] for name in names]


def bench_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise measure.MeasureError(f"no {bench} run at {corner} in {run} ({folder})")
    return folder


def corner_samples(parent, corner):
    """Mismatch-sample folders at one corner under a bench's own folder, in seed order."""
    parent = Path(parent)
    folders = []
    if parent.is_dir():
        for folder in parent.iterdir():
            match = SAMPLE_FOLDER.match(folder.name)
            if match and match.group("corner") == corner and folder.is_dir():
                folders.append((int(match.group("seed")), folder))
    return [folder for _, folder in sorted(folders)]


def sample_folders(run, bench, corner):
    """Mismatch-sample folders of a bench at one corner, in seed order."""
    folders = corner_samples(Path(run) / "spec" / bench, corner)
    if not folders:
        raise measure.MeasureError(f"no {bench} samples at {corner} in {run}")
    return folders


def locate_plot(folder, target):
    plt = pyplot()
    time, waves = measure.read_wrdata(Path(folder) / "locate.txt", benchpost.LOCATE_COLUMNS)
    level = waves["done"].max() / 2
    codes = np.array([measure.bits_to_code([waves[f"edge{bit}"][index] for bit in range(5)], level)
                      for index in range(time.size)])
    figures = benchpost.locate_figures(Path(folder))

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    top.step(time * 1e9, codes, where="post", color="tab:blue")
    top.set_ylabel("EDGE (steps)")
    top.set_ylim(-1, 32)
    top.set_title(f"Located shift {figures['shift_ps']:.1f} ps "
                  f"(EDGE {figures['edge_first']} then {figures['edge_second']})")
    bottom.plot(time * 1e9, waves["done"], label="DONE")
    bottom.plot(time * 1e9, waves["tick"], label="TICK")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("V")
    bottom.legend(loc="upper left")
    save(figure, target)


def located_edge(decisions):
    """Position of the rise 0 to 1 in a circle of decisions, the lowest where several."""
    decisions = [bool(decision) for decision in decisions]
    for position in range(len(decisions)):
        if decisions[position] and not decisions[position - 1]:
            return position
    return None


def sweep_samples(time, waves, samples, level):
    """Position, decision and held voltage of the 32 samples of each of the first two sweeps.

    Positions come from the sample instants, counted in steps from the last sample before
    DONE, which is position 0, and each is checked against the root, which is its lowest bit.
    """
    toggles = benchpost.tick_toggles(time, waves["tick"], level)
    if toggles.size < 2:
        raise measure.MeasureError(f"tick toggled {toggles.size} times, two sweeps needed")
    done = measure.crossings(time, waves["done"], level)
    done = done[done > benchpost.OUTPUTS_DEFINED_S]
    if done.size == 0:
        raise measure.MeasureError("calibration never set done")
    moments = measure.crossings(time, samples["s"], level)
    strobes = measure.crossings(time, samples["ckc"], level)
    captures = measure.crossings(time, samples["ckl"], level, rising=False)
    before = moments[moments < done[0]]
    if before.size == 0:
        raise measure.MeasureError("no sample before done")
    origin = before[-1]
    step = measure.STEP_PS * 1e-12
    period = POSITIONS * step

    sweeps = []
    for tick in toggles[:2]:
        last = captures[captures < tick - LAST_CAPTURE_BEFORE_TICK_S]
        if last.size == 0:
            raise measure.MeasureError("no capture before the tick")
        strobe = strobes[strobes < last[-1]][-1]
        index = np.searchsorted(moments, strobe) - 1
        if index < POSITIONS - 1:
            raise measure.MeasureError("the sweep starts before the first sample")
        chosen = moments[index - POSITIONS + 1:index + 1]
        positions, decisions, held = [], [], []
        for moment in chosen:
            position = int(round(((moment - origin) % period) / step)) % POSITIONS
            root = int(np.interp(moment, time, samples["root"]) > level)
            if position % 2 != root:
                raise measure.MeasureError(f"sample at {moment * 1e9:.3f} ns lies at position "
                                           f"{position} but the root is {root}")
            strobe = strobes[strobes > moment][0]
            capture = captures[captures > strobe][0]
            positions.append(position)
            decisions.append(int(np.interp(capture - READ_EARLY_S, time, samples["dec"]) > level))
            held.append(np.interp(strobe - READ_EARLY_S, time, samples["hold"]))
        if sorted(positions) != list(range(POSITIONS)):
            raise measure.MeasureError(f"the sweep before the tick at {tick * 1e9:.1f} ns does "
                                       "not cover every position once")
        order = np.argsort(positions)
        sweeps.append({"position": np.array(positions)[order],
                       "decision": np.array(decisions)[order],
                       "held": np.array(held)[order]})
    return sweeps


def sweeps_plot(run, target):
    plt = pyplot()
    folder = bench_folder(run, "locate", "typ")
    time, waves = measure.read_wrdata(folder / "locate.txt", benchpost.LOCATE_COLUMNS)
    _, samples = measure.read_wrdata(folder / "locate_samples.txt", SAMPLES_COLUMNS)
    level = waves["done"].max() / 2
    sweeps = sweep_samples(time, waves, samples, level)
    figures = benchpost.locate_figures(folder)
    readings = [figures["edge_first"], figures["edge_second"]]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    for number, (sweep, reading, color) in enumerate(zip(sweeps, readings, ("tab:blue", "tab:red"))):
        instant = sweep["position"] * measure.STEP_PS
        edge = located_edge(sweep["decision"])
        label = f"sweep {number + 1}, EDGE {reading}"
        if edge != reading:
            print(f"plots: sweep {number + 1} read EDGE {reading}, its plotted decisions rise at {edge}")
            label += f" (decisions rise at {edge})"
        top.step(instant, sweep["decision"] + 0.04 * number, where="mid", color=color, label=label)
        bottom.plot(instant, sweep["held"], "o-", markersize=3, color=color, label=label)
        if edge is not None:
            top.axvline(edge * measure.STEP_PS, color=color, linestyle=":")
    bottom.axhline(VTH_V, color="gray", linestyle="--", label="VTH")
    top.set_ylabel("decision")
    top.set_yticks([0, 1])
    top.legend(loc="center right", fontsize=8)
    top.set_title("locate bench, typ, pi_core extracted: decisions and held samples of both sweeps",
                  fontsize=9)
    bottom.set_xlabel("sampling instant, p x 62.5 ps (ps)")
    bottom.set_ylabel("held sample (V)")
    bottom.legend(loc="center left", fontsize=8)
    save(figure, target)


def step_values(run, corner):
    folder = bench_folder(run, "steps", corner)
    return np.array(need(run_figures(folder), [f"step{index}_ps" for index in range(16)], folder))


def steps_plot(run, schematic_run, target):
    plt = pyplot()
    figure, axes = plt.subplots(2, 2, sharex=True, sharey=True, figsize=(8, 5.5))
    for axis, corner in zip(axes.flat, CORNERS):
        extracted = step_values(run, corner)
        schematic = step_values(schematic_run, corner)
        axis.plot(range(16), extracted, "o-", markersize=3, label="pi_core extracted")
        axis.plot(range(16), schematic, "s--", markersize=3, label="schematic")
        for limit in STEP_LIMITS_PS:
            axis.axhline(limit, color="gray", linestyle=":")
        axis.axhline(measure.STEP_PS, color="gray", linewidth=0.5)
        axis.set_title(corner, fontsize=9)
    for axis in axes[1]:
        axis.set_xlabel("step")
        axis.set_xticks(range(0, 16, 3))
    for axis in axes[:, 0]:
        axis.set_ylabel("step (ps)")
    axes[0, 0].legend(fontsize=8)
    figure.suptitle("steps bench at four corners, pi_core extracted and schematic", fontsize=10)
    save(figure, target)


def hold_errors(path):
    """Level and error of every sample that the hold bench printed, in mV against its reference."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"no run log {path}")
    samples = {}
    for line in path.read_text(errors="replace").splitlines():
        match = HOLD_LINE.match(line.strip())
        if match:
            try:
                samples[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
            except ValueError as error:
                raise measure.MeasureError(f"garbled sample line in {path}: {line}") from error
    expected = list(range(HOLD_REFERENCE_SAMPLE, max(samples, default=-1) + 1))
    if len(expected) < 2 or any(index not in samples for index in expected):
        raise measure.MeasureError(f"{path} lacks hold samples {HOLD_REFERENCE_SAMPLE} onwards")
    reference = samples[HOLD_REFERENCE_SAMPLE][1]
    levels = np.array([samples[index][0] for index in expected])
    errors = np.array([samples[index][1] - reference for index in expected])
    return levels, errors


def hold_plot(run, target):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in CORNERS:
        levels, errors = hold_errors(bench_folder(run, "hold", corner) / "run.log")
        order = np.argsort(levels, kind="stable")
        axis.plot(levels[order], errors[order], "o-", markersize=3, label=corner)
    for limit in (-HOLD_LIMIT_MV, HOLD_LIMIT_MV):
        axis.axhline(limit, color="gray", linestyle=":")
    axis.set_xlabel("switch-node level (V)")
    axis.set_ylabel("held-sample error less its error at 0.6 V (mV)")
    axis.legend(fontsize=8)
    axis.set_title("hold bench at four corners, schematic", fontsize=10)
    save(figure, target)


def cal_plot(run, target):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7, 4))
    for offset, corner in enumerate(CORNERS):
        residuals, untrimmed = [], []
        for folder in sample_folders(run, "cal", corner):
            figures = run_figures(folder)
            residual, before = need(figures, ["residual_mv", "offset_untrimmed_mv"], folder)
            residuals.append(residual)
            untrimmed.append(before)
        samples = np.arange(1, len(residuals) + 1) + (offset - 1.5) * 0.12
        line, = axis.plot(samples, residuals, "o", label=f"{corner}, after calibration")
        axis.plot(samples, untrimmed, "x", color=line.get_color(), alpha=0.5,
                  label=f"{corner}, before trim")
    for limit in (-RESIDUAL_LIMIT_MV, RESIDUAL_LIMIT_MV):
        axis.axhline(limit, color="gray", linestyle=":")
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("offset at the track-and-hold input (mV)")
    axis.legend(fontsize=7, ncol=2)
    axis.set_title("cal bench, mismatch samples at four corners, schematic", fontsize=10)
    save(figure, target)


def read_prediction(path):
    """Columns edge_ps, shift_ps and error_ps of the model's prediction file."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"no prediction file {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or any(name not in reader.fieldnames
                                            for name in PREDICTION_COLUMNS):
            raise measure.MeasureError(f"{path} lacks the columns {', '.join(PREDICTION_COLUMNS)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                rows.append([float(row[name]) for name in PREDICTION_COLUMNS])
            except (TypeError, ValueError) as error:
                raise measure.MeasureError(f"garbled line {number} in {path}") from error
    if not rows:
        raise measure.MeasureError(f"{path} has no rows")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(PREDICTION_COLUMNS)}


def model_plot(run, target):
    plt = pyplot()
    figure, axes = plt.subplots(len(CORNERS), 1, figsize=(7, 6), sharex=True, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        prediction = read_prediction(bench_folder(run, "prediction", corner) / "prediction.csv")
        for shift, color in ((250.0, "tab:blue"), (-250.0, "tab:red")):
            rows = prediction["shift_ps"] == shift
            if not rows.any():
                raise measure.MeasureError(f"no {shift:+g} ps shift in the prediction at {corner}")
            order = np.argsort(prediction["edge_ps"][rows], kind="stable")
            axis.step(prediction["edge_ps"][rows][order], prediction["error_ps"][rows][order],
                      where="post", color=color, linewidth=0.8, label=f"shift {shift:+g} ps")
        worst = np.max(np.abs(prediction["error_ps"]))
        axis.set_title(f"{corner}: worst {worst:g} ps over every shift", fontsize=8, loc="left")
        axis.axhline(0, color="gray", linewidth=0.5)
        axis.set_yticks([-62.5, 0, 62.5])
    axes[0].legend(fontsize=7, loc="upper right")
    axes[-1].set_xlabel("edge position (ps)")
    figure.supylabel("located-shift error (ps)", fontsize=9)
    figure.suptitle("prediction bench, model from the schematic with pi_core extracted", fontsize=10)
    save(figure, target)


PLOTS = {
    "locate": (locate_plot, "BENCH_FOLDER PNG"),
    "sweeps": (sweeps_plot, "RUN PNG"),
    "steps": (steps_plot, "RUN SCHEMATIC_RUN PNG"),
    "hold": (hold_plot, "RUN PNG"),
    "cal": (cal_plot, "RUN PNG"),
    "model": (model_plot, "RUN PNG"),
}


def main(argv):
    if len(argv) < 2 or argv[1] not in PLOTS:
        print(f"usage: python3 -m casweep.plots {{{'|'.join(PLOTS)}}} ARGUMENTS", file=sys.stderr)
        return 2
    function, arguments = PLOTS[argv[1]]
    if len(argv) - 2 != len(arguments.split()):
        print(f"usage: python3 -m casweep.plots {argv[1]} {arguments}", file=sys.stderr)
        return 2
    try:
        function(*argv[2:])
    except measure.MeasureError as error:
        print(f"plots {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
