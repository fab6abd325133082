"""Sampler edge-location model."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from casweep import measure

STEP_PS = measure.STEP_PS
PERIOD_PS = measure.PERIOD_PS
POSITIONS = measure.POSITIONS
PHASES = 16
VTH_V = 0.6
TRIM_ZERO = 16
TRIM_CODES = 32

# bench edge: 0.2 to 1.0 V in 200 ps, 800 ps high, back in 200 ps, every 2 ns
EDGE_TIMES_PS = (0.0, 200.0, 1000.0, 1200.0, PERIOD_PS)
EDGE_LEVELS_V = (0.2, 1.0, 1.0, 0.2, 0.2)

SHIFTS_PS = (250.0, -250.0, 62.5, -62.5, 500.0, -500.0, 875.0, -875.0)
EDGE_STEP_PS = 1.0
SEED = 1

PHASE_KEYS = tuple(f"phase{phase}_error_ps" for phase in range(PHASES))
KEYS = ("aperture_ps",) + PHASE_KEYS + ("offset_mv", "noise_mv")


class ModelError(RuntimeError):
    """A parameter or input that the model cannot use."""


@dataclass(frozen=True)
class Parameters:
    """What the block simulations of one corner give the model.

    aperture_ps is the sampling instant of position 0 after the reference clock edge,
    phase_error_ps each phase's distance from the even 62.5 ps grid, offset_mv the trip
    point left after calibration less VTH, and noise_mv the held sample's kT/C noise, an
    estimate from .noise.
    """

    aperture_ps: float
    phase_error_ps: tuple
    offset_mv: float
    noise_mv: float

    def __post_init__(self):
        errors = tuple(float(error) for error in self.phase_error_ps)
        if len(errors) != PHASES:
            raise ModelError(f"{len(errors)} phase errors given, {PHASES} needed")
        object.__setattr__(self, "phase_error_ps", errors)
        for name in ("aperture_ps", "offset_mv", "noise_mv"):
            object.__setattr__(self, name, float(getattr(self, name)))
        values = (self.aperture_ps, self.offset_mv, self.noise_mv) + errors
        if not all(np.isfinite(values)):
            raise ModelError("a parameter is not a finite number")
        if self.noise_mv < 0:
            raise ModelError(f"negative noise {self.noise_mv} mV")

    def as_dict(self):
        values = {"aperture_ps": self.aperture_ps}
        values.update(zip(PHASE_KEYS, self.phase_error_ps))
        values.update(offset_mv=self.offset_mv, noise_mv=self.noise_mv)
        return values


@dataclass(frozen=True)
class Prediction:
    """Located-shift errors over full sweeps, one row a shift and one column an edge."""

    edges_ps: np.ndarray
    shifts_ps: np.ndarray
    errors_ps: np.ndarray

    @property
    def worst_error_ps(self):
        return float(np.max(np.abs(self.errors_ps)))

    @property
    def share_within_step(self):
        return float(np.mean(np.abs(self.errors_ps) <= STEP_PS))

    def worst_error_at_ps(self, shift_ps):
        rows = np.nonzero(self.shifts_ps == shift_ps)[0]
        if rows.size == 0:
            raise ModelError(f"no prediction for a shift of {shift_ps} ps")
        return float(np.max(np.abs(self.errors_ps[rows])))

    @property
    def worst_error_250_ps(self):
        return self.worst_error_at_ps(250.0)


# parameter file

def read_parameters(path):
    """Parameters from a file of 'name = value' lines, '#' starting a comment."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no parameter file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, equals, text = line.partition("=")
        name = name.strip()
        if not equals or not name:
            raise ModelError(f"{path}:{number}: not a 'name = value' line: {line!r}")
        if name not in KEYS:
            raise ModelError(f"{path}:{number}: unknown parameter {name!r}")
        if name in values:
            raise ModelError(f"{path}:{number}: {name} given twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise ModelError(f"{path}:{number}: {name} is not a number: {text.strip()!r}") from None
    missing = [name for name in KEYS if name not in values]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    return Parameters(values["aperture_ps"], [values[name] for name in PHASE_KEYS],
                      values["offset_mv"], values["noise_mv"])


def write_parameters(path, parameters, title):
    lines = [f"# {title}"] + [f"{name} = {value:.9g}" for name, value in parameters.as_dict().items()]
    Path(path).write_text("\n".join(lines) + "\n")


# sampling instant and switch node

def sampling_instant_ps(parameters, position):
    """t(p) = aperture + p * 62.5 ps + e(p mod 16)."""
    position = np.asarray(position)
    if not np.issubdtype(position.dtype, np.integer) or np.any(position < 0):
        raise ModelError("positions must be whole numbers from 0")
    errors = np.asarray(parameters.phase_error_ps)
    return parameters.aperture_ps + position * STEP_PS + errors[position % PHASES]


def switch_node_v(time_ps, edge_ps):
    """The bench edge that starts rising at edge_ps, repeated every 2 ns."""
    phase = np.mod(np.asarray(time_ps, dtype=float) - np.asarray(edge_ps, dtype=float), PERIOD_PS)
    return np.interp(phase, EDGE_TIMES_PS, EDGE_LEVELS_V)


# comparator

def trip_point_mv(untrimmed_mv, code, step_mv, cal):
    """Trip point at the track-and-hold input for a trim code.

    v_trip = v_untrimmed + step * (code - 16), half a step lower while CAL is high, because
    the half-step capacitor makes the search end on the nearest code.
    """
    if int(code) != code or not 0 <= code < TRIM_CODES:
        raise ModelError(f"trim code {code} is not one of 0..{TRIM_CODES - 1}")
    return untrimmed_mv + step_mv * (code - TRIM_ZERO) - (step_mv / 2 if cal else 0.0)


def decide(held_v, threshold_v, trip_mv, noise_mv=0.0, rng=None):
    """DEC = 1 where held - threshold + noise > trip."""
    difference_mv = (np.asarray(held_v, dtype=float) - threshold_v) * 1e3
    if noise_mv > 0:
        if rng is None:
            raise ModelError("noise needs a random generator")
        difference_mv = difference_mv + rng.normal(0.0, noise_mv, difference_mv.shape)
    return difference_mv > trip_mv


def decisions(parameters, edge_ps, rng=None, threshold_v=VTH_V):
    """The 32 decisions of one sweep for each edge, positions along the last axis."""
    instants = sampling_instant_ps(parameters, np.arange(POSITIONS))
    held = switch_node_v(instants, np.asarray(edge_ps, dtype=float)[..., np.newaxis])
    return decide(held, threshold_v, parameters.offset_mv, parameters.noise_mv, rng)


# search

def locate(decisions):
    """EDGE and FOUND from one sweep's 32 decisions, as the logic finds them.

    The decisions form a circle, position 31 preceding position 0. EDGE is the position
    of a rise from 0 to 1, the lowest where there are several, and 0 where there is none.
    """
    decisions = np.asarray(decisions, dtype=bool)
    if decisions.shape[-1] != POSITIONS:
        raise ModelError(f"a sweep has {POSITIONS} decisions, not {decisions.shape[-1]}")
    rising = decisions & ~np.roll(decisions, 1, axis=-1)
    found = rising.any(axis=-1)
    position = np.argmax(rising, axis=-1)
    if position.ndim == 0:
        return int(position), bool(found)
    return position, found


def shift_steps(first, second):
    """((E2 - E1 + 16) mod 32 - 16), for single readings or arrays of them."""
    if np.ndim(first) == 0 and np.ndim(second) == 0:
        return measure.shift_steps(first, second)
    first = np.asarray(first)
    second = np.asarray(second)
    if np.any((first < 0) | (first >= POSITIONS) | (second < 0) | (second >= POSITIONS)):
        raise ModelError(f"an EDGE reading lies outside 0..{POSITIONS - 1}")
    half = POSITIONS // 2
    return (second - first + half) % POSITIONS - half


# prediction

def predict(parameters, shifts_ps=SHIFTS_PS, edge_step_ps=EDGE_STEP_PS, seed=SEED):
    """Located-shift error of every edge position across the period, for each shift.

    Each case is two sweeps with independent noise, the second with the edge moved by the
    shift. A sweep that finds no rise leaves the case's error infinite.
    """
    if not 0 < edge_step_ps <= STEP_PS:
        raise ModelError(f"edge step {edge_step_ps} ps outside (0, {STEP_PS}]")
    rng = np.random.default_rng(seed)
    edges = np.arange(0.0, PERIOD_PS, edge_step_ps)
    shifts = np.asarray(shifts_ps, dtype=float)
    errors = np.empty((shifts.size, edges.size))
    for row, shift in enumerate(shifts):
        first, found_first = locate(decisions(parameters, edges, rng))
        second, found_second = locate(decisions(parameters, edges + shift, rng))
        located = shift_steps(first, second) * STEP_PS
        errors[row] = np.where(found_first & found_second, located - shift, np.inf)
    return Prediction(edges, shifts, errors)
