"""Measurements on ngspice waveforms."""

from pathlib import Path

import numpy as np

STEP_PS = 62.5
PERIOD_PS = 2000.0
POSITIONS = 32
START_PS = 10.0


class MeasureError(RuntimeError):
    """A waveform or figure that cannot be measured."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file into a time vector and one vector per name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"garbled waveform file {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(
            f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, "
            f"expected {2 * len(names)} columns for {', '.join(names)}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"time runs backwards in {path}")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, linearly interpolated."""
    value = np.asarray(value, dtype=float)
    time = np.asarray(time, dtype=float)
    if rising:
        index = np.where((value[:-1] < level) & (value[1:] >= level))[0]
    else:
        index = np.where((value[:-1] >= level) & (value[1:] < level))[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def transitions(time, value, level):
    """Times of every crossing of level, rising or falling, in order."""
    return np.sort(np.concatenate([crossings(time, value, level),
                                   crossings(time, value, level, rising=False)]))


def steps_ps(edges, period_ps=PERIOD_PS):
    """Steps of the sampling instant, from successive sample-clock edges in seconds.

    Every period is nominally the sample period plus one step, so a lost or extra
    multiplexer edge shows as a step near 1000 ps away from nominal.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two sample-clock edges")
    return np.diff(edges) * 1e12 - period_ps


def stepping_edges(edges, after_s, count, start_ps=START_PS, period_ps=PERIOD_PS, skip=0):
    """The first count sample-clock edges of the sweep, from the edge before its first step.

    Only edges after after_s count, and of those the first skip are passed over, because
    the sampling clock's first periods after power-up are not yet settled. Until the logic
    leaves reset the position holds, so every period is the sample period itself, and how
    long the sampling clock takes to start differs from run to run. The sweep starts at the
    first period longer than that by more than start_ps. A lost edge there starts it as well
    and shows as a step near 1000 ps.
    """
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges > after_s][skip:]
    periods = np.diff(edges) * 1e12 - period_ps
    moving = np.nonzero(periods > start_ps)[0]
    if moving.size == 0:
        raise MeasureError(f"the sampling instant never steps in {edges.size} edges")
    return edges[moving[0]:moving[0] + count]


def within(steps, tolerance_ps, nominal_ps=STEP_PS):
    """1 when every step lies within nominal +/- tolerance, else 0."""
    steps = np.asarray(steps, dtype=float)
    if steps.size == 0:
        raise MeasureError("no steps to judge")
    return int(np.all(np.abs(steps - nominal_ps) <= tolerance_ps))


def shift_steps(first, second, positions=POSITIONS):
    """Signed difference of two EDGE readings, taken modulo the sweep length."""
    for reading in (first, second):
        if not 0 <= reading < positions or int(reading) != reading:
            raise MeasureError(f"EDGE reading {reading} is not a position 0..{positions - 1}")
    half = positions // 2
    return (int(second) - int(first) + half) % positions - half


def bits_to_code(levels, threshold):
    """Binary code from logic levels sampled on bit lines, least significant first."""
    code = 0
    for bit, level in enumerate(levels):
        if not np.isfinite(level):
            raise MeasureError(f"bit {bit} has no level")
        code |= int(level > threshold) << bit
    return code


def worst_step_error_ps(steps, nominal_ps=STEP_PS):
    """Largest distance of a step from nominal, in either direction."""
    steps = np.asarray(steps, dtype=float)
    if steps.size == 0:
        raise MeasureError("no steps to judge")
    return float(np.abs(steps - nominal_ps).max())
