"""Figures that the benches' waveforms give, printed as 'name = value' lines."""

import os
import sys
from pathlib import Path

import numpy as np

from casweep import logic_power, measure

# The steps bench's clocks start at 0.5 ns. Sampling-clock edges before 1.5 ns are its
# power-up glitch, and the step that follows the first edge after that was 3.7 to 21 ps
# off in the runs that set this rule; from the second edge on each step was within 0.25 ps
# of the same step one whole sweep later.
STARTUP_S = 1.5e-9
STARTUP_EDGES = 1
STEPS = 16
READ_AFTER_TICK_S = 0.5e-9
DEC_READ_EARLY_S = 10e-12
UNTRIMMED_START_S = 3e-9
OUTPUTS_DEFINED_S = 5e-9
VTH_TOLERANCE_V = 0.5e-3
OVERLAP_TOLERANCE_V = 0.125e-3
SAMPLE_PERIOD_S = 2e-9
CLOCK_PERIOD_S = 1e-9
SELECT_COLUMNS = [f"sel{half}{bit}" for half in "eo" for bit in range(3)]
STEPS_COLUMNS = ["s", "root", "even", "odd", "y", "q", "load"] + SELECT_COLUMNS + \
    [f"ph{index}" for index in range(16)]
LOCATE_COLUMNS = ["done", "tick"] + [f"edge{bit}" for bit in range(5)] + ["found"]
INPUTS = 16
MUX16_COLUMNS = [f"ph{index}" for index in range(INPUTS)] + ["y", "root"] + SELECT_COLUMNS
# In the mux16 bench y first rises between 0.5 and 1.6 ns after power-up, and from its third
# rise on each input's delay was within 0.15 ps of the same input's one sweep later, so rises
# before 6 ns are left out as the start-up.
MUX16_STARTUP_S = 6e-9


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def root_window_ps(time, root, even, odd, level, start):
    """Distances of each root switch from the opening and the closing of the window in which
    both halves are low; a switch while a half is high counts -1000 ps on both sides."""
    halves = [(half, measure.crossings(time, half, level, rising=False),
               measure.crossings(time, half, level)) for half in (even, odd)]
    after_open = []
    before_close = []
    switches = measure.transitions(time, root, level)
    for moment in switches[switches > start]:
        ends = []
        opens = []
        for half, falls, rises in halves:
            if np.interp(moment, time, half) >= level:
                ends = opens = None
                break
            before = falls[falls < moment]
            after = rises[rises > moment]
            if before.size == 0 or after.size == 0:
                continue
            opens.append(before[-1])
            ends.append(after[0])
        if ends is None:
            after_open.append(-1000.0)
            before_close.append(-1000.0)
        elif opens and ends:
            after_open.append((moment - max(opens)) * 1e12)
            before_close.append((min(ends) - moment) * 1e12)
    if not after_open:
        raise measure.MeasureError("no root switch inside the waveform")
    return np.array(after_open), np.array(before_close)


def root_margin_ps(time, root, even, odd, level, start):
    """Least distance of a root switch from the edges of the window in which both halves are low."""
    after_open, before_close = root_window_ps(time, root, even, odd, level, start)
    return min(after_open.min(), before_close.min())


def root_delay_ps(time, root, y, level, start):
    """Greatest delay from the fall of y to the root switch that it loads."""
    falls = measure.crossings(time, y, level, rising=False)
    switches = measure.transitions(time, root, level)
    delays = []
    for moment in switches[switches > start]:
        before = falls[falls < moment]
        if before.size:
            delays.append((moment - before[-1]) * 1e12)
    if not delays:
        raise measure.MeasureError("no root switch after a fall of y")
    return max(delays)


def selected_half(time, root, level, moment, even, odd):
    """The half that the root selects at a moment, odd when root is high."""
    return odd if np.interp(moment, time, root) > level else even


def settle_margin_ps(time, signal, y, supply, start):
    """Least time from a divider output settling to the fall of the y pulse that toggled it.

    The output settles when it passes 90 % of the supply rising or 10 % falling.
    """
    settles = np.sort(np.concatenate([measure.crossings(time, signal, 0.9 * supply),
                                      measure.crossings(time, signal, 0.1 * supply, rising=False)]))
    rises = measure.crossings(time, y, supply / 2)
    falls = measure.crossings(time, y, supply / 2, rising=False)
    margins = []
    for moment in settles[settles > start]:
        earlier = rises[rises < moment]
        if earlier.size == 0:
            continue
        later = falls[falls > earlier[-1]]
        if later.size == 0:
            continue
        margins.append((later[0] - moment) * 1e12)
    if not margins:
        raise measure.MeasureError("the qualifier never settled after a rising y")
    return min(margins)


def half_high_pct(time, root, even, odd, level, start):
    """Least high time of the selected half, in percent of the clock period."""
    shares = []
    for half, odd_half in ((even, False), (odd, True)):
        falls = measure.crossings(time, half, level, rising=False)
        rises = measure.crossings(time, half, level)
        for rise in rises[rises > start]:
            if (np.interp(rise, time, root) > level) != odd_half:
                continue
            after = falls[falls > rise]
            if after.size:
                shares.append((after[0] - rise) / CLOCK_PERIOD_S * 100)
    if not shares:
        raise measure.MeasureError("no pulse of a selected half")
    return min(shares)


def delays_after_half_ps(time, root, even, odd, y, target, level, start):
    """Greatest delay from the selected half's rise to the next rise of target."""
    rises = measure.crossings(time, y, level)
    edges = measure.crossings(time, target, level)
    delays = []
    for moment in edges[edges > start]:
        before = rises[rises < moment]
        if before.size == 0:
            continue
        half = selected_half(time, root, level, before[-1], even, odd)
        starts = measure.crossings(time, half, level)
        starts = starts[starts < before[-1]]
        if starts.size:
            delays.append((moment - starts[-1]) * 1e12)
    if not delays:
        raise measure.MeasureError("no edge after a rise of the selected half")
    return max(delays)


def select_margin_ps(time, root, load, y, halves, lines, phases, level, start):
    """Least time from a staged select settling through its half to the root load that returns the root to it.

    halves, lines and phases map even and odd to the half's output, its three registered
    select lines (least significant first) and its eight phases. The select settles when
    the last of its lines has switched, plus the half's own delay from its selected phase
    to its output, measured at the next rise of that half.
    """
    loads = measure.crossings(time, load, level)
    loads = loads[loads > start]
    rises = measure.crossings(time, y, level)
    margins = []
    for previous, moment in zip(loads[:-1], loads[1:]):
        after = rises[rises > moment]
        if after.size == 0:
            continue
        name = "odd" if np.interp(after[0], time, root) > level else "even"
        switched = [measure.transitions(time, line, level) for line in lines[name]]
        switched = np.concatenate([edges[(edges > previous) & (edges < moment)] for edges in switched])
        if switched.size == 0:
            continue
        code = measure.bits_to_code([np.interp(moment, time, line) for line in lines[name]], level)
        half_rises = measure.crossings(time, halves[name], level)
        half_rises = half_rises[half_rises > moment]
        phase_rises = measure.crossings(time, phases[name][code], level)
        if half_rises.size == 0:
            continue
        phase_rises = phase_rises[phase_rises < half_rises[0]]
        if phase_rises.size == 0:
            continue
        settled = switched.max() + half_rises[0] - phase_rises[-1]
        margins.append((moment - settled) * 1e12)
    if not margins:
        raise measure.MeasureError("no select change before a root load")
    return min(margins)


def steps_figures(folder):
    time, waves = measure.read_wrdata(folder / "steps.txt", STEPS_COLUMNS)
    supply = waves["s"].max()
    level = supply / 2
    # A lost multiplexer edge lengthens a period by 1 ns, so fewer than 17 edges may fit
    # in the run. The steps that did fit are still judged, each lost edge as a step near
    # 1000 ps.
    edges = measure.stepping_edges(measure.crossings(time, waves["s"], level), STARTUP_S,
                                   STEPS + 1, skip=STARTUP_EDGES)
    steps = measure.steps_ps(edges)
    figures = {f"step{index}_ps": value for index, value in enumerate(steps)}
    figures["step_min_ps"] = steps.min()
    figures["step_max_ps"] = steps.max()
    figures["worst_step_error_ps"] = measure.worst_step_error_ps(steps)
    figures["within_25ps"] = measure.within(steps, 25.0) if steps.size == STEPS else 0
    figures["steps_measured"] = steps.size

    # root, qualifier and select timing
    start = edges[0]
    root, even, odd, y = waves["root"], waves["even"], waves["odd"], waves["y"]
    figures["root_margin_ps"] = root_margin_ps(time, root, even, odd, level, start)
    after_open, before_close = root_window_ps(time, root, even, odd, level, start)
    figures["root_after_open_ps"] = after_open.min()
    figures["root_before_close_ps"] = before_close.min()
    figures["root_delay_ps"] = root_delay_ps(time, root, y, level, start)
    figures["q_margin_ps"] = settle_margin_ps(time, waves["q"], y, supply, start)
    figures["half_high_pct"] = half_high_pct(time, root, even, odd, level, start)
    figures["half_to_q_ps"] = delays_after_half_ps(time, root, even, odd, y, waves["q"], level, start)
    figures["half_to_s_ps"] = delays_after_half_ps(time, root, even, odd, y, waves["s"], level, start)
    lines = {half: [waves[f"sel{half[0]}{bit}"] for bit in range(3)] for half in ("even", "odd")}
    phases = {half: [waves[f"ph{2 * code + offset}"] for code in range(8)]
              for half, offset in (("even", 0), ("odd", 1))}
    figures["select_margin_ps"] = select_margin_ps(time, root, waves["load"], y,
                                                   {"even": even, "odd": odd}, lines, phases,
                                                   level, start)
    return figures


def tick_toggles(time, tick, level):
    """TICK edges once the logic's outputs are defined, after the supply ramp."""
    toggles = measure.transitions(time, tick, level)
    return toggles[toggles > OUTPUTS_DEFINED_S]


def locate_figures(folder):
    time, waves = measure.read_wrdata(folder / "locate.txt", LOCATE_COLUMNS)
    level = waves["done"].max() / 2
    toggles = tick_toggles(time, waves["tick"], level)
    if toggles.size < 2:
        raise measure.MeasureError(f"tick toggled {toggles.size} times, two sweeps needed")
    readings = []
    found = []
    for moment in toggles[:2] + READ_AFTER_TICK_S:
        levels = [np.interp(moment, time, waves[f"edge{bit}"]) for bit in range(5)]
        readings.append(measure.bits_to_code(levels, level))
        found.append(int(np.interp(moment, time, waves["found"]) > level))
    shift = measure.shift_steps(*readings)
    return {"edge_first": readings[0], "edge_second": readings[1],
            "found_first": found[0], "found_second": found[1],
            "shift_steps": shift, "shift_ps": shift * measure.STEP_PS}


def power_figures(folder):
    time, waves = measure.read_wrdata(folder / "power.txt", ["tick", "supply", "current"])
    level = waves["supply"].max() / 2
    toggles = tick_toggles(time, waves["tick"], level)
    if toggles.size < 2:
        raise measure.MeasureError(f"tick toggled {toggles.size} times, one whole sweep needed")
    start, stop = toggles[0], toggles[1]
    inside = (time >= start) & (time <= stop)
    power = -waves["supply"][inside] * waves["current"][inside]
    energy = np.trapezoid(power, time[inside])
    figures = {"sweep_ns": (stop - start) * 1e9, "analog_mw": energy / (stop - start) * 1e3}

    # Estimate the logic from its synthesised netlist, replayed on this run's inputs over the
    # same sweep. The estimate has no clock tree, placed wires or glitches. A clock tree for
    # the 66 flops at 500 MHz could add 0.1 to 0.3 mW, and wires 10 to 30 % of the switching
    # power, which is under 0.1 mW here. OpenSTA adds the kit flops' unconditioned clock-pin
    # power group on top of their conditioned ones, which counts the clock energy about twice
    # (about 1 mW at typ), so the figure is kept as an upper bound.
    logic_time, logic_waves = measure.read_wrdata(folder / "power_logic.txt", logic_power.INPUTS)
    figures["logic_mw"] = logic_power.logic_power_mw(folder, logic_time, logic_waves, level,
                                                     start, stop)
    figures["total_mw"] = figures["analog_mw"] + figures["logic_mw"]
    return figures


def trip_point(samples):
    """Input level halfway between the highest that decides 0 and the lowest that decides 1.

    The samples need not come in order of level, because the threshold pin may still be
    recovering while the switch node ramps. Decisions that overlap by less than a quarter of
    the trimmed ramp's step are taken as a trip point in the middle of the overlap.
    """
    levels = np.array([level for level, _ in samples], dtype=float)
    decisions = np.array([bool(decision) for _, decision in samples])
    if decisions.size < 4:
        raise measure.MeasureError(f"only {decisions.size} samples on the ramp")
    order = np.argsort(levels, kind="stable")
    levels, decisions = levels[order], decisions[order]
    if decisions[0] or not decisions[-1]:
        raise measure.MeasureError("the ramp does not cross the trip point "
                                   f"(decisions {decisions[0]} to {decisions[-1]})")
    highest_zero = levels[~decisions].max()
    lowest_one = levels[decisions].min()
    if highest_zero - lowest_one > OVERLAP_TOLERANCE_V:
        raise measure.MeasureError(f"decisions overlap from {lowest_one * 1e3:.3g} "
                                   f"to {highest_zero * 1e3:.3g} mV")
    return (highest_zero + lowest_one) / 2


def capture_edges(strobes, captures):
    """First capturing clock edge after each strobe, NaN where the run ends first."""
    strobes = np.asarray(strobes, dtype=float)
    captures = np.asarray(captures, dtype=float)
    index = np.searchsorted(captures, strobes, side="right")
    edges = np.full(strobes.size, np.nan)
    inside = index < captures.size
    edges[inside] = captures[index[inside]]
    return edges


def decision_timing_ps(changes, strobes, captures):
    """Delay, setup and hold of every decision change against the logic's capturing edges.

    Each change belongs to the last strobe before it. Its setup runs to the first capturing
    edge after that strobe, which is negative when the logic has already read the old
    decision. Its hold runs from the edge that captured the previous strobe's decision,
    which is positive when the old decision stayed until it was read.
    """
    changes = np.asarray(changes, dtype=float)
    strobes = np.asarray(strobes, dtype=float)
    edges = capture_edges(strobes, captures)
    delays, setups, holds = [], [], []
    for change in changes:
        owner = np.searchsorted(strobes, change) - 1
        if owner < 0:
            continue
        delays.append((change - strobes[owner]) * 1e12)
        if np.isfinite(edges[owner]):
            setups.append((edges[owner] - change) * 1e12)
        if owner > 0 and np.isfinite(edges[owner - 1]):
            holds.append((change - edges[owner - 1]) * 1e12)
    if not setups or not holds:
        raise measure.MeasureError("no decision change lies between two strobes and their "
                                   "capturing edges")
    return max(delays), min(setups), min(holds)


def decision_setup_ps(changes, strobes, captures):
    """Least time from a decision change to the first capturing edge after its strobe."""
    return decision_timing_ps(changes, strobes, captures)[1]


def ramp_samples(moments, tracks, strobes, captures, time, waves, level, start, stop):
    """Switch node at each sample and threshold pin at its strobe, with the captured decision.

    The pin is read at the strobe, where the comparator meets it, because it may still be
    recovering from calibration. Only samples whose track phase begins after start and whose
    decision is captured before stop are kept, so a sample taken while the path or the code
    was changing is left out.
    """
    edges = capture_edges(strobes, captures)
    samples = []
    for moment in moments:
        track = tracks[tracks < moment]
        strobe = np.searchsorted(strobes, moment)
        if track.size == 0 or track[-1] <= start or strobe >= strobes.size:
            continue
        edge = edges[strobe]
        if not np.isfinite(edge) or edge > stop:
            continue
        decision = np.interp(edge - DEC_READ_EARLY_S, time, waves["dec"]) > level
        samples.append((np.interp(moment, time, waves["sw"]),
                        np.interp(strobes[strobe], time, waves["vth"]), bool(decision)))
    return samples


def recovery_ns(moments, levels, target, start, tolerance=VTH_TOLERANCE_V):
    """Time from start to the sampling instant from which every level stays near target.

    Only the sampling instants count, because the comparator's kickback moves the pin
    between them.
    """
    moments = np.asarray(moments, dtype=float)
    levels = np.asarray(levels, dtype=float)
    after = moments > start
    if not after.any():
        raise measure.MeasureError("no sample after the threshold pin was released")
    outside = np.abs(levels[after] - target) > tolerance
    if outside[-1]:
        error = abs(levels[after][-1] - target) * 1e3
        raise measure.MeasureError(f"the threshold pin is still {error:.3g} mV away from its "
                                   "source at the last sample")
    settled = np.nonzero(outside)[0][-1] + 1 if outside.any() else 0
    return (moments[after][settled] - start) * 1e9


def cal_figures(folder):
    names = ["s", "ckl", "ckc", "sw", "vth", "dec", "done", "rst_n", "cal_sat"] + \
        [f"trim{bit}" for bit in range(5)]
    time, waves = measure.read_wrdata(folder / "cal.txt", names)
    level = waves["s"].max() / 2
    release = measure.crossings(time, waves["rst_n"], level)
    if release.size != 1:
        raise measure.MeasureError(f"reset released {release.size} times")
    release = release[0]
    done = measure.crossings(time, waves["done"], level)
    done = done[done > release]
    if done.size == 0:
        raise measure.MeasureError("calibration never set done")
    done = done[0]
    strobes = measure.crossings(time, waves["ckc"], level)
    figures = {"done_strobes": int(np.sum((strobes > release) & (strobes <= done)))}

    # read each sample's decision at the falling logic clock after its strobe
    moments = measure.crossings(time, waves["s"], level)
    tracks = measure.crossings(time, waves["s"], level, rising=False)
    captures = measure.crossings(time, waves["ckl"], level, rising=False)
    untrimmed = ramp_samples(moments, tracks, strobes, captures, time, waves, level,
                             UNTRIMMED_START_S, release)
    # The switch-node path idles through calibration, so its first sample after DONE settles
    # its bootstrap and is left out, as the first samples after power-up are.
    trimmed = ramp_samples(moments, tracks, strobes, captures, time, waves, level,
                           done + SAMPLE_PERIOD_S, time[-1])
    for name, ramp in (("offset_untrimmed_mv", untrimmed), ("residual_mv", trimmed)):
        figures[name] = trip_point([(sw - vth, dec) for sw, vth, dec in ramp]) * 1e3

    # time the pin's recovery from the charge that calibration drew
    source = np.mean([vth for _, vth, _ in untrimmed])
    figures["vth_sag_mv"] = (source - np.interp(done, time, waves["vth"])) * 1e3
    pin = np.interp(moments, time, waves["vth"])
    figures["vth_recovery_ns"] = recovery_ns(moments, pin, source, done)

    # time every decision change against the edges that capture it
    changes = measure.transitions(time, waves["dec"], level)
    delay, setup, hold = decision_timing_ps(changes[changes > UNTRIMMED_START_S], strobes, captures)
    figures["dec_delay_ps"] = delay
    figures["dec_setup_ps"] = setup
    figures["dec_hold_ps"] = hold
    figures["trim_code"] = measure.bits_to_code(
        [waves[f"trim{bit}"][-1] for bit in range(5)], level)
    figures["cal_sat"] = int(waves["cal_sat"][-1] > level)
    return figures


def rise_owners(time, y, root, lines, level, start):
    """Each rise of y after start, with the input that the root and the registered selects
    chose at that moment (even inputs 2 x code, odd inputs 2 x code + 1)."""
    rises = measure.crossings(time, y, level)
    rises = rises[rises > start]
    owners = []
    for moment in rises:
        half = int(np.interp(moment, time, root) > level)
        code = measure.bits_to_code([np.interp(moment, time, line) for line in lines[half]], level)
        owners.append(2 * code + half)
    return rises, owners


def input_delays_ps(time, phases, y, root, lines, level, start):
    """Delay from each input's rise to the rise of y that it causes, the last one in the run.

    Only a rise of y that follows another rise from the same input counts. The first rise
    after each change of input is passed over, because the half that the root has just
    left latches its next select right after it.
    """
    rises, owners = rise_owners(time, y, root, lines, level, start)
    phase_rises = [measure.crossings(time, phase, level) for phase in phases]
    delays = {}
    for index in range(1, rises.size):
        owner = owners[index]
        if owners[index - 1] != owner:
            continue
        edges = phase_rises[owner]
        edges = edges[edges < rises[index]]
        if edges.size:
            delays[owner] = (rises[index] - edges[-1]) * 1e12
    missing = [index for index in range(len(phases)) if index not in delays]
    if missing:
        raise measure.MeasureError("input " + ", ".join(map(str, missing)) + " never drove y "
                                   "for two rises in a row")
    return np.array([delays[index] for index in range(len(phases))])


def adjacent_max_ps(delays):
    """Largest delay difference between neighbouring inputs, input 15 against input 0 included."""
    delays = np.asarray(delays, dtype=float)
    return float(np.abs(delays - np.roll(delays, -1)).max())


def mux16_delays_figures(folder):
    time, waves = measure.read_wrdata(folder / "mux16_delays.txt", MUX16_COLUMNS)
    phases = [waves[f"ph{index}"] for index in range(INPUTS)]
    level = max(phase.max() for phase in phases) / 2
    lines = [[waves[f"sel{half}{bit}"] for bit in range(3)] for half in "eo"]
    delays = input_delays_ps(time, phases, waves["y"], waves["root"], lines, level,
                             MUX16_STARTUP_S)
    figures = {f"delay{index}_ps": value for index, value in enumerate(delays)}
    figures["delay_min_ps"] = delays.min()
    figures["delay_max_ps"] = delays.max()
    figures["adjacent_max_ps"] = adjacent_max_ps(delays)
    return figures


BENCHES = {"cal": cal_figures, "steps": steps_figures, "locate": locate_figures, "power": power_figures,
           "mux16_delays": mux16_delays_figures}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m casweep.benchpost {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](run_folder())
    except measure.MeasureError as error:
        print(f"benchpost {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
