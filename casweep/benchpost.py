"""Figures that the benches' waveforms give, printed as 'name = value' lines."""

import os
import sys
from pathlib import Path

import numpy as np

from casweep import measure

SETTLE_S = 12.5e-9
STEPS = 16
READ_AFTER_TICK_S = 0.5e-9
DEC_READ_EARLY_S = 10e-12
UNTRIMMED_START_S = 8e-9
VTH_RECOVERY_S = 50e-9
OUTPUTS_DEFINED_S = 5e-9
CLOCK_PERIOD_S = 1e-9
STEPS_COLUMNS = ["s", "root", "even", "odd", "y", "q", "load"] + \
    [f"sel{half}{bit}" for half in "eo" for bit in range(3)] + [f"ph{index}" for index in range(16)]
LOCATE_COLUMNS = ["done", "tick"] + [f"edge{bit}" for bit in range(5)] + ["found"]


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
    edges = measure.crossings(time, waves["s"], level)
    edges = edges[edges > SETTLE_S]
    # A lost multiplexer edge lengthens a period by 1 ns, so fewer than 17 edges may fit
    # in the run. The steps that did fit are still judged, each lost edge as a step near
    # 1000 ps.
    if edges.size < 2:
        raise measure.MeasureError(f"only {edges.size} sample-clock edge after settling")
    steps = measure.steps_ps(edges[:STEPS + 1])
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
    return {"sweep_ns": (stop - start) * 1e9, "analog_mw": energy / (stop - start) * 1e3}


def trip_point(samples):
    """Switch-node level halfway between the last 0 and the first 1 of a rising ramp."""
    levels = np.array([level for level, _ in samples])
    decisions = np.array([decision for _, decision in samples])
    if decisions.size < 4:
        raise measure.MeasureError(f"only {decisions.size} samples on the ramp")
    if decisions[0] or not decisions[-1]:
        raise measure.MeasureError("the ramp does not cross the trip point "
                                   f"(decisions {decisions[0]} to {decisions[-1]})")
    first = int(np.argmax(decisions))
    return (levels[first - 1] + levels[first]) / 2


def decision_setup_ps(changes, strobes, reads):
    """Least time from a decision change to the first logic clock after the strobe that made it.

    A decision that settles after that clock gives a negative figure, because the logic
    has already read the previous one.
    """
    setups = []
    for change in changes:
        earlier = strobes[strobes < change]
        if earlier.size == 0:
            continue
        later = reads[reads > earlier[-1]]
        if later.size:
            setups.append((later[0] - change) * 1e12)
    if not setups:
        raise measure.MeasureError("the decision never changed after a strobe")
    return min(setups)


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

    # pair each sample with the decision that the logic reads at the next ckl rise
    samples = measure.crossings(time, waves["s"], level)
    reads = measure.crossings(time, waves["ckl"], level)
    pairs = []
    for moment in samples:
        later = reads[reads > moment]
        if later.size:
            decision = np.interp(later[0] - DEC_READ_EARLY_S, time, waves["dec"]) > level
            pairs.append((moment, np.interp(moment, time, waves["sw"]), bool(decision)))

    untrimmed = [(sw, dec) for moment, sw, dec in pairs if UNTRIMMED_START_S < moment < release]
    trimmed = [(sw, dec) for moment, sw, dec in pairs if moment > done + VTH_RECOVERY_S]
    for name, ramp, (start, stop) in (("offset_untrimmed_mv", untrimmed, (UNTRIMMED_START_S, release)),
                                      ("residual_mv", trimmed, (done + VTH_RECOVERY_S, time[-1]))):
        window = (time > start) & (time < stop)
        figures[name] = (trip_point(ramp) - waves["vth"][window].mean()) * 1e3

    # setup of every decision change ahead of the logic clock that reads its strobe
    changes = measure.transitions(time, waves["dec"], level)
    figures["dec_setup_ps"] = decision_setup_ps(changes[changes > UNTRIMMED_START_S], strobes, reads)
    figures["trim_code"] = measure.bits_to_code(
        [waves[f"trim{bit}"][-1] for bit in range(5)], level)
    figures["cal_sat"] = int(waves["cal_sat"][-1] > level)
    return figures


BENCHES = {"cal": cal_figures, "steps": steps_figures, "locate": locate_figures, "power": power_figures}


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
