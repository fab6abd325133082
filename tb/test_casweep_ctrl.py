"""casweep_ctrl around the sampler model"""

import os
from pathlib import Path

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.types import Logic

from casweep import model

PERIOD_PS = 2000
DEC_DELAY_PS = 700
STROBE_LIMIT = 64
TRIM_STEP_MV = 3.0
SWEEP_STROBE_LIMIT = 80
RESET_VALUES = {"trim": 16, "cal": 1, "root": 0, "sele": 0, "selo": 0, "done": 0,
                "cal_sat": 0, "edge_position": 0, "found": 0, "tick": 0}

# Small fixed phase errors, so that a position off by one shows
PARAMETERS = model.Parameters(
    aperture_ps=180.0,
    phase_error_ps=[1.5, -2.0, 0.5, 3.0, -1.0, 2.0, -3.0, 0.0, 1.0, -2.5, 2.5, -0.5, 1.5, -1.5, 0.0, 2.0],
    offset_mv=0.0,
    noise_mv=0.0)
PHASE_SPREAD_PS = max(PARAMETERS.phase_error_ps) - min(PARAMETERS.phase_error_ps)


def checks_file():
    return Path(os.environ["CASWEEP_CHECKS"])


def record(name, passed, detail):
    verdict = "PASS" if passed else "FAIL"
    print(f"logic bench: {verdict} {name}: {detail}", flush=True)
    with checks_file().open("a") as checks:
        checks.write(f"{verdict} {name}: {detail}\n")
    return passed


def read(signal):
    value = signal.value
    if not value.is_resolvable:
        raise AssertionError(f"{signal._name} is {value}")
    return int(value) if isinstance(value, Logic) else value.to_unsigned()


class Sampler:
    """Track-and-hold, comparator and multiplexer around the logic."""

    def __init__(self, dut, untrimmed_mv, noise_mv=0.0, seed=1):
        self.dut = dut
        self.untrimmed_mv = untrimmed_mv
        self.noise_mv = noise_mv
        self.rng = np.random.default_rng(seed)
        self.edge_ps = 0.0
        self.flat_v = None
        self.history = []
        self.select_errors = []
        self.reset_position()

    def reset_position(self):
        self.position = 0
        self.last_phase = 0
        self.loaded_root = 0
        self.loaded_sele = 0
        self.loaded_selo = 0

    def held_v(self, cal):
        if cal:
            return model.VTH_V
        instant = model.sampling_instant_ps(PARAMETERS, self.position)
        if self.flat_v is not None:
            return self.flat_v
        return float(model.switch_node_v(instant, self.edge_ps))

    async def run(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.ckl)
            if not read(dut.rst_n):
                self.reset_position()
                dut.dec.value = 0
                continue

            # Take the phase from the root and the selects loaded after the last sample
            phase = 2 * self.loaded_selo + 1 if self.loaded_root else 2 * self.loaded_sele
            self.position = (self.position + (phase - self.last_phase) % model.PHASES) % model.POSITIONS
            if (phase - self.last_phase) % model.PHASES > 1:
                self.select_errors.append(f"phase {self.last_phase} to {phase}")
            self.last_phase = phase

            # Strobe the comparator with the trim and cal that the logic shows now
            trim = read(dut.trim)
            cal = read(dut.cal)
            trip_mv = model.trip_point_mv(self.untrimmed_mv, trim, TRIM_STEP_MV, bool(cal))
            decision = bool(model.decide(self.held_v(cal), model.VTH_V, trip_mv, self.noise_mv, self.rng))
            self.history.append((cal, trim, self.position, decision))
            cocotb.start_soon(self.settle(int(decision)))

            # Load the root first and then the staged selects for the next sample
            root, sele, selo = read(dut.root), read(dut.sele), read(dut.selo)
            if sele != self.loaded_sele and not (self.loaded_root == 0 and root == 1):
                self.select_errors.append("sele changed while the even half was in use")
            if selo != self.loaded_selo and not (self.loaded_root == 1 and root == 0):
                self.select_errors.append("selo changed while the odd half was in use")
            self.loaded_root, self.loaded_sele, self.loaded_selo = root, sele, selo

    async def settle(self, decision):
        await Timer(DEC_DELAY_PS, unit="ps")
        self.dut.dec.value = decision


async def start(dut, untrimmed_mv, noise_mv=0.0, seed=1):
    dut.rst_n.value = 0
    dut.sweep.value = 0
    dut.dec.value = 0
    cocotb.start_soon(Clock(dut.ckl, PERIOD_PS, unit="ps").start())
    sampler = Sampler(dut, untrimmed_mv, noise_mv, seed)
    cocotb.start_soon(sampler.run())
    return sampler


async def calibrate(dut, sampler, untrimmed_mv, sweep=0):
    """Reset, release and count strobes until DONE, at most STROBE_LIMIT + 1."""
    sampler.untrimmed_mv = untrimmed_mv
    dut.sweep.value = 0
    dut.rst_n.value = 0
    for _ in range(3):
        await RisingEdge(dut.ckl)
    await FallingEdge(dut.ckl)
    await Timer(300, unit="ps")
    dut.rst_n.value = 1
    dut.sweep.value = sweep
    start = len(sampler.history)
    strobes = 0
    while strobes <= STROBE_LIMIT:
        await FallingEdge(dut.ckl)
        strobes += 1
        if read(dut.done):
            break
    return strobes, sampler.history[start:]


def expected_code(untrimmed_mv):
    """Largest code whose trip point while CAL is high lies below VTH."""
    codes = [code for code in range(model.TRIM_CODES)
             if model.trip_point_mv(untrimmed_mv, code, TRIM_STEP_MV, True) < 0]
    return max(codes) if codes else 0


async def next_tick(dut, limit=SWEEP_STROBE_LIMIT):
    """Strobes until TICK toggles, or None after limit strobes."""
    tick = read(dut.tick)
    for strobes in range(1, limit + 1):
        await RisingEdge(dut.ckl)
        await Timer(1, unit="ps")
        if read(dut.tick) != tick:
            return strobes
    return None


async def locate_edge(dut, sampler, edge_ps):
    """Move the edge, let one sweep flush, and read the next one."""
    sampler.edge_ps = edge_ps
    first = await next_tick(dut)
    second = await next_tick(dut)
    if first is None or second is None:
        return None
    # The published sweep's decisions were taken up to two strobes before the tick
    decisions = sweep_decisions_before(sampler, 2)
    return read(dut.edge_position), read(dut.found), decisions


def sweep_decisions_before(sampler, lag):
    history = sampler.history[:-lag] if lag else sampler.history
    decisions = {}
    for cal, _, position, decision in history[-model.POSITIONS:]:
        if not cal:
            decisions[position] = decision
    if len(decisions) != model.POSITIONS:
        return None
    return [decisions[position] for position in range(model.POSITIONS)]


def select_check(name, sampler):
    errors = sampler.select_errors
    record(f"{name}: select sequence", not errors,
           "every step moved the phase by at most one" if not errors else "; ".join(errors[:3]))
    errors.clear()


async def check_reset_values(dut, name):
    values = {name: read(getattr(dut, name)) for name in RESET_VALUES}
    wrong = {key: value for key, value in values.items() if value != RESET_VALUES[key]}
    return record(name, not wrong, "outputs at their reset values" if not wrong else f"wrong: {wrong}")


@cocotb.test()
async def calibration_range(dut):
    """Offsets across the whole trim range and beyond both ends."""
    sampler = await start(dut, 0.0)
    slowest = 0
    for target in range(-2, model.TRIM_CODES + 2):
        untrimmed_mv = TRIM_STEP_MV * (model.TRIM_ZERO - target)
        strobes, _ = await calibrate(dut, sampler, untrimmed_mv)
        expected = expected_code(untrimmed_mv)
        trim, done, cal_sat, cal = read(dut.trim), read(dut.done), read(dut.cal_sat), read(dut.cal)
        saturated = expected in (0, model.TRIM_CODES - 1)
        passed = done == 1 and trim == expected and cal_sat == saturated and cal == 0
        record(f"calibrate untrimmed {untrimmed_mv:+.1f} mV", passed,
               f"trim {trim} (expected {expected}), cal_sat {cal_sat} (expected {int(saturated)}), "
               f"done after {strobes} strobes")
        if done:
            slowest = max(slowest, strobes)
        else:
            slowest = STROBE_LIMIT + 1
    record("done within 64 strobes", slowest <= STROBE_LIMIT, f"slowest calibration took {slowest} strobes")
    select_check("calibration range", sampler)


def majority_errors(history):
    """Bits that the logic decided other than by the majority of their three votes."""
    runs = []
    for cal, trim, _, decision in history:
        if not cal:
            break
        if runs and runs[-1][0] == trim:
            runs[-1][1].append(decision)
        else:
            runs.append((trim, [decision]))

    # The first run holds the settling strobes and the first trial; its last four strobes are the trial's
    if runs:
        runs[0] = (runs[0][0], runs[0][1][-4:])
    errors = []
    trial = 16
    for (code, votes), (next_code, _) in zip(runs, runs[1:] + [(None, None)]):
        if next_code is None or trial == 0:
            break
        kept = sum(votes[:3]) >= 2
        expected = (code & ~trial) | (trial if kept else 0) | (trial >> 1)
        if next_code != expected:
            errors.append(f"code {code} with votes {[int(vote) for vote in votes[:3]]} went to {next_code}, not {expected}")
        trial >>= 1
    return errors


@cocotb.test()
async def calibration_noise(dut):
    """Noisy decisions near a code boundary, decided by a majority of three."""
    noise_mv = 0.25 * TRIM_STEP_MV
    sampler = await start(dut, 0.0, noise_mv=noise_mv, seed=11)
    exact = 0
    runs = 24
    for run in range(runs):
        # Put the trip point a tenth of a step inside code 19's interval
        untrimmed_mv = TRIM_STEP_MV * (model.TRIM_ZERO - 19) + 0.4 * TRIM_STEP_MV
        strobes, history = await calibrate(dut, sampler, untrimmed_mv)
        trim = read(dut.trim)
        exact += trim == expected_code(untrimmed_mv)
        errors = majority_errors(history)
        if not read(dut.done):
            errors.append(f"no done after {strobes} strobes")
        record(f"noisy calibration {run + 1}", not errors,
               f"trim {trim} after {strobes} strobes, every bit by its majority" if not errors
               else "; ".join(errors[:2]))
    print(f"logic bench: noisy calibrations on the ideal code: {exact} of {runs}", flush=True)
    select_check("noisy calibration", sampler)


@cocotb.test()
async def sweeps_and_shifts(dut):
    """Edges across the period, and moved by shifts across the wrap in both directions."""
    sampler = await start(dut, 0.0)
    await calibrate(dut, sampler, 2.0, sweep=1)

    # Sweep the edge across the period
    for index in range(16):
        edge_ps = 37.0 + index * 125.0
        result = await locate_edge(dut, sampler, edge_ps)
        if result is None or result[2] is None:
            record(f"edge at {edge_ps:.0f} ps", False, "no complete sweep published")
            continue
        edge, found, decisions = result
        expected, expected_found = model.locate(decisions)
        record(f"edge at {edge_ps:.0f} ps", edge == expected and found == expected_found,
               f"EDGE {edge}, FOUND {found}; model {expected}, {int(expected_found)}")

    # Move the edge by several shifts, across the wrap both ways
    for first_ps, shift_ps in ((400.0, 250.0), (1900.0, 250.0), (100.0, -250.0), (1000.0, 62.5),
                               (30.0, -62.5), (1500.0, 875.0), (700.0, -875.0), (1200.0, -500.0)):
        name = f"shift {shift_ps:+.1f} ps from {first_ps:.0f} ps"
        first = await locate_edge(dut, sampler, first_ps)
        second = await locate_edge(dut, sampler, (first_ps + shift_ps) % model.PERIOD_PS)
        if first is None or second is None or first[2] is None or second[2] is None:
            record(name, False, "no complete sweep published")
            continue
        expected_first, _ = model.locate(first[2])
        expected_second, _ = model.locate(second[2])
        steps = model.shift_steps(first[0], second[0])
        error_ps = steps * model.STEP_PS - shift_ps
        passed = (steps == model.shift_steps(expected_first, expected_second)
                  and abs(error_ps) <= model.STEP_PS + PHASE_SPREAD_PS and first[1] and second[1])
        record(name, passed, f"EDGE {first[0]} then {second[0]}, {steps:+d} steps, "
               f"model {model.shift_steps(expected_first, expected_second):+d}, error {error_ps:+.1f} ps")
    select_check("sweeps", sampler)


@cocotb.test()
async def no_edge(dut):
    """A switch node that never crosses the threshold leaves FOUND low and EDGE kept."""
    sampler = await start(dut, 0.0)
    await calibrate(dut, sampler, 0.0, sweep=1)
    await locate_edge(dut, sampler, 900.0)
    for name, level_v in (("switch node low", 0.2), ("switch node high", 1.0)):
        sampler.flat_v = level_v

        # The first sweep after the change still mixes both levels, so EDGE is taken after it
        first = await next_tick(dut)
        kept = read(dut.edge_position)
        second = await next_tick(dut)
        edge, found = read(dut.edge_position), read(dut.found)
        record(f"no edge, {name}", first is not None and second is not None and found == 0 and edge == kept,
               f"FOUND {found}, EDGE {edge} (kept {kept}), ticks after {first} and {second} strobes")
    sampler.flat_v = None
    select_check("no edge", sampler)


@cocotb.test()
async def sweep_paused(dut):
    """SWEEP dropped mid-sweep keeps the phase, and the next sweep is whole."""
    sampler = await start(dut, 0.0)
    await calibrate(dut, sampler, 0.0, sweep=1)
    await locate_edge(dut, sampler, 300.0)

    # Pause part way, move the edge, and restart
    for _ in range(12):
        await FallingEdge(dut.ckl)
    dut.sweep.value = 0
    for _ in range(8):
        await FallingEdge(dut.ckl)
    held_position = sampler.position
    sampler.edge_ps = 1300.0
    dut.sweep.value = 1
    strobes = await next_tick(dut)
    decisions = sweep_decisions_before(sampler, 2)
    edge, found = read(dut.edge_position), read(dut.found)
    expected = model.locate(decisions) if decisions else (None, None)
    record("sweep paused and restarted", strobes is not None and strobes >= model.POSITIONS
           and edge == expected[0] and found == expected[1],
           f"tick {strobes} strobes after the restart, EDGE {edge}, model {expected[0]}")
    print(f"logic bench: paused at position {held_position}", flush=True)
    select_check("sweep paused", sampler)


@cocotb.test()
async def reset_mid_sweep(dut):
    """RST_N in mid-sweep returns the logic to calibration and position 0."""
    sampler = await start(dut, 0.0)
    await calibrate(dut, sampler, 0.0, sweep=1)
    await locate_edge(dut, sampler, 600.0)
    for _ in range(10):
        await FallingEdge(dut.ckl)
    dut.rst_n.value = 0
    await Timer(100, unit="ps")
    await check_reset_values(dut, "reset in mid-sweep")

    # Calibrate again and locate the same edge from the new origin
    strobes, _ = await calibrate(dut, sampler, -4.0, sweep=1)
    record("calibration after the reset", read(dut.done) == 1 and read(dut.trim) == expected_code(-4.0),
           f"trim {read(dut.trim)} after {strobes} strobes, expected {expected_code(-4.0)}")
    result = await locate_edge(dut, sampler, 600.0)
    if result is None or result[2] is None:
        record("sweep after the reset", False, "no complete sweep published")
    else:
        expected, expected_found = model.locate(result[2])
        record("sweep after the reset", result[0] == expected and result[1] == expected_found,
               f"EDGE {result[0]}, model {expected}")
    select_check("reset mid-sweep", sampler)
