"""Model parameters from block simulations."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from casweep import benchpost, measure, model

CLOCK_PERIOD_PS = 1000.0
SETTLE_S = 0.9e-9
CLEAN_S = 0.3e-9
HALF_TO_Y_S = 0.5e-9
STROBE_EARLY_S = 10e-12
HALVES = ("even", "odd")
PHASES_COLUMNS = ["reference", "even", "odd", "y", "s", "root"] + \
    [f"sel{half[0]}{bit}" for half in HALVES for bit in range(3)]
APERTURE_COLUMNS = ["s", "ckc", "hold"]
RAMP_COLUMNS = ["reference", "s", "ckc", "y", "hold", "root"] + \
    [f"sel{half[0]}{bit}" for half in HALVES for bit in range(3)]

# track-and-hold samples of the aperture bench, after four that charge the bootstrap
STARTUP_SAMPLES = 4
FLAT_V = 0.6
RAMP_LOW_V = 0.2
RAMP_HIGH_V = 1.0
TABLE_LEVELS_V = (0.3, 0.4, 0.5, 0.7, 0.8, 0.9, 1.0)

# whole-circuit sawtooth on sw, one 2 ns period from 0.2 V up to 1.0 V and back
SAWTOOTH_RISE_S = 1.85e-9
SAWTOOTH_FALL_S = 0.15e-9
SAWTOOTH_START_S = 0.3e-9
SLOPE_V_PER_S = (RAMP_HIGH_V - RAMP_LOW_V) / SAWTOOTH_RISE_S
# Samples whose s edge lies closer than this to the sawtooth's return are not read. th was
# still settling from the return 0.45 ns after it at typ, and the return starts inside the
# aperture of an s edge 50 ps before it. Of positions p and p + 16, which lie 1 ns apart on
# the sawtooth, at least one falls between the two.
AFTER_RETURN_S = 0.6e-9
BEFORE_RETURN_S = 0.15e-9

SEED = 1
SHIFT_250_PS = 250.0


class BenchError(measure.MeasureError):
    """A simulation that failed or a result that cannot be read."""


def wrap_ps(value, period_ps=CLOCK_PERIOD_PS):
    """Value taken modulo the period, into [-period/2, period/2)."""
    return np.mod(np.asarray(value, dtype=float) + period_ps / 2, period_ps) - period_ps / 2


# phase delays

def half_edges(time, half, lines, level):
    """Rising edges of a half, each with its code and the time since its select lines last
    changed. Edges before the first select change are left out, because the power-up code
    is still settling then."""
    changes = np.sort(np.concatenate([measure.transitions(time, line, level) for line in lines]))
    if changes.size == 0:
        raise BenchError("the select lines never change")
    edges = []
    for edge in measure.crossings(time, half, level):
        before = changes[changes < edge]
        if before.size == 0:
            continue
        code = measure.bits_to_code([np.interp(edge, time, line) for line in lines], level)
        edges.append((edge, code, edge - before[-1]))
    return edges


def settled_edges(edges, settle_s=SETTLE_S):
    """Edges whose code has been held for at least settle_s."""
    return [(edge, code) for edge, code, since in edges if since >= settle_s]


def half_delays_ps(edges, reference_edges):
    """Delay of each code's last settled edge from the last reference edge before it, taken
    modulo the clock period; every one of the 8 codes must have an edge.

    The last edge is taken because it lies furthest from power-up, which still moved the
    first code's delay by 3 ps at slow_cold.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    delays = {}
    for edge, code in sorted(edges):
        earlier = reference_edges[reference_edges <= edge]
        if earlier.size:
            delays[code] = float(np.mod((edge - earlier[-1]) * 1e12, CLOCK_PERIOD_PS))
    missing = [code for code in range(8) if code not in delays]
    if missing:
        raise BenchError(f"no settled edge for code {', '.join(map(str, missing))}")
    return [delays[code] for code in range(8)]


def common_delays_ps(time, waves, level, clean):
    """Delay from the selected half's rise to the rise of s that it clocks, per half.

    It is the median delay from a clean rise of the half to the rise of y that follows,
    over every rise of y while the root selects that half, plus the median delay from y to
    s over the samples through that half. clean maps each half to its rises that no select
    change disturbs, which need not have settled to their code's phase. The root is read at
    the rise of y, because at the slow corners it switches again before s rises.
    """
    y_rises = measure.crossings(time, waves["y"], level)
    to_y = {half: [] for half in HALVES}
    to_s = {half: [] for half in HALVES}
    halves = {}
    for rise in y_rises:
        half = "odd" if np.interp(rise, time, waves["root"]) > level else "even"
        halves[rise] = half
        edges = np.array([edge for edge, _ in clean[half]])
        edges = edges[(edges < rise) & (edges > rise - HALF_TO_Y_S)]
        if edges.size:
            to_y[half].append((rise - edges[-1]) * 1e12)
    for moment in measure.crossings(time, waves["s"], level):
        before = y_rises[y_rises < moment]
        if before.size:
            to_s[halves[before[-1]]].append((moment - before[-1]) * 1e12)
    for half in HALVES:
        if len(to_y[half]) < 2 or len(to_s[half]) < 2:
            raise BenchError(f"{len(to_y[half])} clean rises and {len(to_s[half])} samples "
                             f"through the {half} half, two of each needed")
    return {half: float(np.median(to_y[half]) + np.median(to_s[half])) for half in HALVES}


def phase_parameters(delays_ps):
    """Offset and the 16 phase errors from each phase's delay after the reference edge.

    The delays are taken modulo the clock period. Each phase's distance from the 62.5 ps
    grid is wrapped into one clock period around their circular mean, so that a miswired
    phase shows as a large error, and the errors are then made to average zero.
    """
    delays = np.asarray(delays_ps, dtype=float)
    if delays.shape != (model.PHASES,) or not np.all(np.isfinite(delays)):
        raise BenchError(f"need {model.PHASES} finite phase delays, got {delays.tolist()}")
    residual = delays - np.arange(model.PHASES) * model.STEP_PS
    angle = 2 * np.pi * residual / CLOCK_PERIOD_PS
    centre = np.angle(np.mean(np.exp(1j * angle))) * CLOCK_PERIOD_PS / (2 * np.pi)
    errors = wrap_ps(residual - centre)
    offset = np.mod(centre + errors.mean(), CLOCK_PERIOD_PS)
    return float(offset), errors - errors.mean()


def phases_figures(folder):
    """Phase delays and the common delay from a half's rise to s, from phases.txt."""
    time, waves = measure.read_wrdata(folder / "phases.txt", PHASES_COLUMNS)
    level = waves["reference"].max() / 2
    reference = measure.crossings(time, waves["reference"], level)
    clean = {}
    delays = np.empty(model.PHASES)
    for index, half in enumerate(HALVES):
        lines = [waves[f"sel{half[0]}{bit}"] for bit in range(3)]
        edges = half_edges(time, waves[half], lines, level)
        delays[index::2] = half_delays_ps(settled_edges(edges), reference)
        clean[half] = settled_edges(edges, CLEAN_S)
    common = common_delays_ps(time, waves, level, clean)
    for index, half in enumerate(HALVES):
        delays[index::2] += common[half]
    return delays, common


# track-and-hold aperture and held error

def held_samples(time, s, ckc, hold, level, start):
    """Rising s edges after start and the hold node just before the strobe that follows each."""
    moments = measure.crossings(time, s, level)
    moments = moments[moments >= start]
    strobes = measure.crossings(time, ckc, level)
    held = []
    for moment in moments:
        after = strobes[strobes > moment]
        if after.size == 0:
            break
        held.append(np.interp(after[0] - STROBE_EARLY_S, time, hold))
    if not held:
        raise BenchError("no strobe after a rising s")
    return moments[:len(held)], np.array(held)


def aperture_levels(table):
    """The sw level of each sample of the aperture bench, None for the ramp."""
    levels = [FLAT_V] * STARTUP_SAMPLES + [FLAT_V, RAMP_LOW_V, None]
    if table:
        levels += list(TABLE_LEVELS_V)
    return levels


def aperture_pwl(levels, slope=SLOPE_V_PER_S):
    """PWL points for sw in the aperture bench, in seconds after the first sample.

    Each level is set 0.5 ns after the sample before it starts holding. The ramp starts from
    RAMP_LOW_V, which the sample before it must hold, and passes FLAT_V exactly 2 ns after
    that sample.
    """
    points = [("0", "0"), ("2n", f"{FLAT_V}")]
    previous = FLAT_V
    for index, level in enumerate(levels):
        moment = 2e-9 * index
        if level is None:
            if previous != RAMP_LOW_V:
                raise BenchError(f"the ramp must follow a sample at {RAMP_LOW_V} V")
            points.append((moment - (FLAT_V - RAMP_LOW_V) / slope, RAMP_LOW_V))
            previous = FLAT_V + slope * 0.5e-9
            points.append((moment + 0.5e-9, previous))
        elif level != previous:
            if levels[index - 1] is not None:
                points.append((moment - 1.5e-9, previous))
            points.append((moment - 1.48e-9, level))
            previous = level
    return " ".join(f"{time} {value}" if isinstance(time, str)
                    else f"{{tbase+{time:.6g}}} {value:.6g}" for time, value in points)


def th_delay_ps(crossing, moment, flat_held, ramp_held, slope=SLOPE_V_PER_S):
    """Delay from the ramp sample's s edge (moment) to the instant at which th froze the ramp.

    The flat sample at FLAT_V gives th's held error there, which is taken off the ramp's
    held value. The ramp passes FLAT_V at crossing.
    """
    frozen = ramp_held - (flat_held - FLAT_V)
    return ((crossing - moment) + (frozen - FLAT_V) / slope) * 1e12


def aperture_figures(folder, table):
    time, waves = measure.read_wrdata(folder / "aperture.txt", APERTURE_COLUMNS)
    level = waves["s"].max() / 2
    first = first_edge_s(folder / "aperture.log")
    moments, held = held_samples(time, waves["s"], waves["ckc"], waves["hold"], level,
                                 first - 20e-12)
    levels = aperture_levels(table)
    if held.size < len(levels):
        raise BenchError(f"{held.size} samples in the aperture bench, {len(levels)} needed")
    if abs(moments[0] - first) > 50e-12:
        raise BenchError("the aperture bench's first sample moved between its two runs")
    ramp = levels.index(None)
    flat = STARTUP_SAMPLES
    crossing = first + 2e-9 * ramp
    figures = {"th_delay_ps": th_delay_ps(crossing, moments[ramp], held[flat], held[ramp]),
               "th_error_mv": (held[flat] - FLAT_V) * 1e3}
    table_levels = [(level_v, held[index] - level_v) for index, level_v in enumerate(levels)
                    if index >= STARTUP_SAMPLES and level_v is not None]
    return figures, sorted(table_levels)


def first_edge_s(log):
    match = re.search(r"^first_edge_s = (\S+)", read_log(log), re.MULTILINE)
    if not match:
        raise BenchError(f"{log} gives no first sample clock edge")
    return float(match.group(1))


def corrected_level(held, table):
    """Level at sw that th held as held, taking off the held error at that level."""
    levels = np.array([level for level, _ in table])
    errors = np.array([error for _, error in table])
    if levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise BenchError("the held-error table needs two or more distinct levels in order")
    value = np.asarray(held, dtype=float)
    for _ in range(4):
        value = held - np.interp(value, levels, errors)
    return value


# noise

def noise_mv(log):
    """rms noise on the hold node, integrated by ngspice's .noise, in mV."""
    match = re.search(r"^onoise_total\s*=\s*(\S+)", read_log(log), re.MULTILINE)
    if not match:
        raise BenchError(f"{log} gives no integrated output noise")
    value = float(match.group(1))
    if not np.isfinite(value) or value <= 0:
        raise BenchError(f"integrated output noise {value} V in {log}")
    return value * 1e3


# whole circuit on the sawtooth

def sawtooth_pulse(start_s=SAWTOOTH_START_S):
    return (f"pulse({RAMP_LOW_V} {RAMP_HIGH_V} {start_s:.6g} {SAWTOOTH_RISE_S:.6g} "
            f"{SAWTOOTH_FALL_S:.6g} 0 {model.PERIOD_PS * 1e-12:.6g})")


def ramp_samples(time, waves, level, table, after_s, start_s=SAWTOOTH_START_S):
    """Phase and instant of every sample on the sawtooth, after after_s.

    The phase is read from the root and the selected half's registered code at the rise of y
    that precedes s. The instant is where the sawtooth passes the corrected held level, in
    the sawtooth period that the s edge lies in. Samples near the return are left out.
    """
    period = model.PERIOD_PS * 1e-12
    y_rises = measure.crossings(time, waves["y"], level)
    moments, held = held_samples(time, waves["s"], waves["ckc"], waves["hold"], level, after_s)
    samples = []
    for moment, value in zip(moments, held):
        into = np.mod(moment - start_s, period)
        if into < AFTER_RETURN_S or into > SAWTOOTH_RISE_S - BEFORE_RETURN_S:
            continue
        before = y_rises[y_rises < moment]
        if before.size == 0:
            continue
        odd = np.interp(before[-1] - STROBE_EARLY_S, time, waves["root"]) > level
        lines = [waves[f"sel{'o' if odd else 'e'}{bit}"] for bit in range(3)]
        code = measure.bits_to_code(
            [np.interp(before[-1] - STROBE_EARLY_S, time, line) for line in lines], level)
        cycle = moment - into
        frozen = corrected_level(value, table)
        instant = cycle + (frozen - RAMP_LOW_V) / SLOPE_V_PER_S
        samples.append((2 * code + int(odd), instant))
    return samples


def circuit_instants_ps(samples, reference_edges):
    """Each phase's instant after the last reference edge, modulo the clock period, averaged
    over its samples; every phase must have one."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    instants = {}
    for phase, instant in samples:
        earlier = reference_edges[reference_edges <= instant]
        if earlier.size == 0:
            continue
        instants.setdefault(phase, []).append(np.mod((instant - earlier[-1]) * 1e12,
                                                     CLOCK_PERIOD_PS))
    missing = [phase for phase in range(model.PHASES) if phase not in instants]
    if missing:
        raise BenchError(f"no readable sample of phase {', '.join(map(str, missing))}")
    result = np.empty(model.PHASES)
    for phase in range(model.PHASES):
        values = np.array(instants[phase])
        result[phase] = np.mean(values[0] + wrap_ps(values - values[0]))
    return result


def instant_errors_ps(model_ps, circuit_ps):
    """Circuit less model for each phase, modulo the clock period, since the divider's
    power-up state may move every instant by one clock period."""
    model_ps = np.asarray(model_ps, dtype=float)
    circuit_ps = np.asarray(circuit_ps, dtype=float)
    if model_ps.shape != circuit_ps.shape or model_ps.size == 0:
        raise BenchError("model and circuit instants differ in number")
    return wrap_ps(circuit_ps - model_ps)


# simulation

def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no log {path}")
    return path.read_text(errors="replace")


def write_deck(template, folder, name, replacements=None):
    """A deck from a template under benches/, with the corner's header and netlist."""
    lines = Path(template).read_text().splitlines()
    text = "\n".join(lines[1:])
    for key, value in (replacements or {}).items():
        if key not in text:
            raise BenchError(f"{template} has no {key}")
        text = text.replace(key, value)
    text = inline_includes(text)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([lines[0], f".include {os.environ['SIGNOFF_HEADER']}",
                               f".include {os.environ['SIGNOFF_NETLIST']}", text, ""]))
    return deck


def inline_includes(text):
    """The deck with the project's includes read in and $ROOT set to the project's folder,
    because d_cosim takes its image's path as it stands."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            path = Path(match.group(1))
            if not path.is_file():
                raise BenchError(f"no include file {path}")
            lines.append(inline_includes(path.read_text()))
        else:
            lines.append(line.replace("$ROOT", str(Path.cwd())))
    return "\n".join(lines)


def run_deck(deck, folder):
    """Run ngspice in batch in the run folder; its log goes beside the deck."""
    log = deck.with_suffix(".log")
    progress(f"running {deck.name}")
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, check=False).returncode
    text = read_log(log)
    if status != 0:
        raise BenchError(f"ngspice exited with {status} on {deck.name}, see {log}")
    for pattern in (r"^Error\b", r"simulation\(s\) aborted", r"Timestep too small"):
        match = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
        if match:
            raise BenchError(f"{deck.name}: {match.group(0)}, see {log}")
    return log


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


# command

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def block_parameters(folder, typical):
    """Parameters of one corner from the block decks, with the held-error table at typ."""
    deck = write_deck("benches/model_phases.sp", folder, "phases",
                      {"STOP_NS": "23n"})
    run_deck(deck, folder)
    delays, common = phases_figures(folder)
    offset, errors = phase_parameters(delays)
    figures = {"common_even_ps": common["even"], "common_odd_ps": common["odd"]}

    levels = aperture_levels(typical)
    deck = write_deck("benches/model_aperture.sp", folder, "aperture",
                      {"SW_PWL": aperture_pwl(levels), "STOP_NS": f"{2e-9 * len(levels) - 1e-9:.6g}"})
    run_deck(deck, folder)
    aperture, table = aperture_figures(folder, typical)
    figures.update(aperture)

    deck = write_deck("benches/model_noise.sp", folder, "noise")
    noise = noise_mv(run_deck(deck, folder))

    deck = write_deck("benches/cal.sp", folder, "cal")
    run_deck(deck, folder)
    cal = benchpost.cal_figures(folder)
    figures["trim_code"] = cal["trim_code"]

    parameters = model.Parameters(offset + aperture["th_delay_ps"], errors, cal["residual_mv"], noise)
    return parameters, figures, table


def whole_circuit(folder, parameters, table):
    """The 16 instants of the whole circuit on the sawtooth, and their errors against the model."""
    deck = write_deck("benches/model_ramp.sp", folder, "ramp",
                      {"SAWTOOTH": sawtooth_pulse(), "STOP_NS": "134n"})
    run_deck(deck, folder)
    time, waves = measure.read_wrdata(folder / "ramp.txt", RAMP_COLUMNS + ["done"])
    level = waves["reference"].max() / 2
    done = measure.crossings(time, waves["done"], level)
    if done.size == 0:
        raise BenchError("calibration never set done in the whole circuit")
    # The switch-node path idles through calibration, so its first sample after DONE only
    # settles its bootstrap and is left out, as in the cal testbench.
    samples = ramp_samples(time, waves, level, table, done[0] + benchpost.SAMPLE_PERIOD_S)
    circuit = circuit_instants_ps(samples, measure.crossings(time, waves["reference"], level))
    instants = model.sampling_instant_ps(parameters, np.arange(model.PHASES))
    errors = instant_errors_ps(instants, circuit)
    figures = {"instant_error_ps": float(np.max(np.abs(errors))), "ramp_samples": len(samples)}
    figures.update({f"circuit_instant{phase}_ps": instants[phase] + errors[phase]
                    for phase in range(model.PHASES)})
    return figures


def write_prediction(path, prediction):
    with open(path, "w") as output:
        output.write("edge_ps,shift_ps,error_ps\n")
        for row, shift in enumerate(prediction.shifts_ps):
            for edge, error in zip(prediction.edges_ps, prediction.errors_ps[row]):
                output.write(f"{edge:g},{shift:g},{error:g}\n")


def main(argv):
    if argv[1:] not in ([], ["--sweeps"]):
        print("usage: python3 -m casweep.model_bench [--sweeps]", file=sys.stderr)
        return 2
    sweeps_only = argv[1:] == ["--sweeps"]
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    environment("SIGNOFF_HEADER")
    environment("SIGNOFF_NETLIST")
    typical = corner == "typ" and not sweeps_only
    progress(f"block simulations at {corner}")
    parameters, figures, table = block_parameters(folder, typical)

    # hand the parameters to the model through its file
    path = folder / "parameters.txt"
    model.write_parameters(path, parameters, f"casweep model parameters at {corner}, from block "
                           "simulations; noise_mv is kT/C noise estimated from .noise")
    parameters = model.read_parameters(path)
    progress(f"predicting full sweeps from {path.name}, noise estimated from .noise")
    prediction = model.predict(parameters, seed=SEED)
    write_prediction(folder / "prediction.csv", prediction)

    figures.update(parameters.as_dict())
    figures["located_error_ps"] = prediction.worst_error_ps
    figures["share_within_step"] = prediction.share_within_step
    figures["located_error_250_ps"] = prediction.worst_error_250_ps
    if typical:
        progress("whole circuit on the sawtooth")
        figures.update(whole_circuit(folder, parameters, table))
    elif sweeps_only:
        progress("predictions only, the whole-circuit comparison is the model bench's")
    else:
        progress(f"no whole-circuit comparison at {corner}, it is judged at typ only")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (measure.MeasureError, model.ModelError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
