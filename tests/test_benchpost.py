"""Tests of the bench figures on synthetic waveforms with known answers."""

import numpy as np
import pytest

from casweep import benchpost, logic_power, measure

LOW, HIGH = 0.0, 1.2


def write_wrdata(path, time, columns):
    rows = np.column_stack([np.column_stack([time, column]) for column in columns])
    np.savetxt(path, rows)


def logic_level(time, edges, start=LOW):
    """Logic waveform that toggles at the given times with 20 ps edges."""
    value = np.full(time.size, start)
    state = start
    for edge in edges:
        state = HIGH if state == LOW else LOW
        ramp = np.clip((time - edge) / 20e-12, 0.0, 1.0)
        value = np.where(time >= edge, (1 - ramp) * (HIGH if state == LOW else LOW) + ramp * state, value)
    return value


def locate_case(path, first, second):
    time = np.linspace(0, 100e-9, 20001)
    glitch = [0.8e-9, 1.0e-9]
    done = logic_level(time, glitch + [20e-9])
    tick = logic_level(time, glitch + [40e-9, 80e-9])
    bits = []
    for bit in range(5):
        edges = list(glitch)
        level = LOW
        for moment, code in ((39.9e-9, first), (79.9e-9, second)):
            wanted = HIGH if (code >> bit) & 1 else LOW
            if wanted != level:
                edges.append(moment)
                level = wanted
        bits.append(logic_level(time, edges))
    found = logic_level(time, glitch + [39.9e-9])
    write_wrdata(path / "locate.txt", time, [done, tick] + bits + [found])


@pytest.mark.parametrize("first, second, steps", [
    (9, 13, 4),
    (13, 9, -4),
    (30, 2, 4),
    (2, 30, -4),
])
def test_locate_reads_both_sweeps_in_both_orders(tmp_path, first, second, steps):
    locate_case(tmp_path, first, second)
    figures = benchpost.locate_figures(tmp_path)
    assert figures["edge_first"] == first
    assert figures["edge_second"] == second
    assert figures["shift_ps"] == pytest.approx(steps * 62.5)
    assert figures["found_first"] == 1


def test_locate_ignores_the_start_up_glitch(tmp_path):
    locate_case(tmp_path, 5, 9)
    time, waves = measure.read_wrdata(tmp_path / "locate.txt", benchpost.LOCATE_COLUMNS)
    assert benchpost.tick_toggles(time, waves["tick"], 0.6).size == 2


def test_locate_without_a_second_sweep_fails(tmp_path):
    time = np.linspace(0, 100e-9, 2001)
    tick = logic_level(time, [40e-9])
    flat = np.zeros(time.size)
    write_wrdata(tmp_path / "locate.txt", time, [flat + HIGH, tick] + [flat] * 6)
    with pytest.raises(measure.MeasureError, match="two sweeps"):
        benchpost.locate_figures(tmp_path)


@pytest.mark.parametrize("current, expected_mw", [(-1e-3, 1.2), (-2.5e-3, 3.0)])
def test_power_averages_between_two_ticks(tmp_path, monkeypatch, current, expected_mw):
    time = np.linspace(0, 100e-9, 10001)
    tick = logic_level(time, [0.8e-9, 1.0e-9, 30e-9, 70e-9])
    supply = np.full(time.size, HIGH)
    drawn = np.where((time > 30e-9) & (time < 70e-9), current, 5 * current)
    write_wrdata(tmp_path / "power.txt", time, [tick, supply, drawn])
    write_wrdata(tmp_path / "power_logic.txt", time, [supply] * 4)
    monkeypatch.setattr(logic_power, "logic_power_mw", lambda *arguments: 0.0)
    figures = benchpost.power_figures(tmp_path)
    assert figures["sweep_ns"] == pytest.approx(40.0, abs=0.05)
    assert figures["analog_mw"] == pytest.approx(expected_mw, rel=0.01)


@pytest.mark.parametrize("levels, decisions, expected", [
    ([0.590, 0.592, 0.594, 0.596], [0, 0, 1, 1], 0.593),
    ([0.590, 0.592, 0.594, 0.596], [0, 1, 1, 1], 0.591),
    ([0.600, 0.601, 0.602, 0.603, 0.604], [0, 0, 0, 0, 1], 0.6035),
    ([0.5e-3, -1.0e-3, -0.5e-3, 1.0e-3, 0.0], [1, 0, 0, 1, 0], 0.25e-3),
])
def test_trip_point_lies_between_the_last_0_and_the_first_1(levels, decisions, expected):
    assert benchpost.trip_point(list(zip(levels, decisions))) == pytest.approx(expected)


def test_trip_point_takes_the_middle_of_a_small_overlap():
    samples = [(-1.0e-3, 0), (0.05e-3, 0), (-0.05e-3, 1), (1.0e-3, 1)]
    assert benchpost.trip_point(samples) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("decisions", [[1, 1, 1, 1], [0, 0, 0, 0], [1, 0, 0, 1], [0, 1, 0, 1]])
def test_trip_point_needs_a_crossing_ramp(decisions):
    samples = list(zip([0.59, 0.595, 0.6, 0.605], decisions))
    with pytest.raises(measure.MeasureError):
        benchpost.trip_point(samples)


def test_missing_run_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    assert benchpost.main(["benchpost", "steps"]) == 1


def test_unknown_bench_is_refused():
    assert benchpost.main(["benchpost", "nothing"]) == 2


STROBES = np.array([1.2e-9, 3.2e-9, 5.2e-9])
CAPTURES = np.array([3.0e-9, 5.0e-9, 7.0e-9])


@pytest.mark.parametrize("changes, delay, setup, hold", [
    ([1.9e-9, 3.9e-9, 5.6e-9], 700.0, 1100.0, 600.0),
    ([1.6e-9, 4.1e-9, 5.9e-9], 900.0, 900.0, 900.0),
    ([1.5e-9, 3.4e-9, 6.1e-9], 900.0, 900.0, 400.0),
])
def test_decision_timing_against_the_capturing_edges(changes, delay, setup, hold):
    timing = benchpost.decision_timing_ps(np.array(changes), STROBES, CAPTURES)
    assert timing == pytest.approx((delay, setup, hold))


def test_decision_settling_after_its_capturing_edge_gives_a_negative_setup():
    changes = np.array([3.1e-9, 3.5e-9])
    assert benchpost.decision_setup_ps(changes, STROBES, CAPTURES) == pytest.approx(-100.0)


@pytest.mark.parametrize("changes", [[], [0.5e-9], [1.5e-9]])
def test_decision_timing_needs_a_change_between_strobes(changes):
    with pytest.raises(measure.MeasureError):
        benchpost.decision_timing_ps(np.array(changes), STROBES, CAPTURES)


def cal_case(path, untrimmed_mv, residual_mv, dec_delay_s=1.3e-9, done_s=60e-9):
    """Calibration waveforms with known trip points and a pin that sags during calibration.

    The sample clock rises every 2 ns from 4 ns, the strobe follows it by 200 ps and the
    logic clock is its complement, so each decision is captured 1.98 ns after its sample.
    """
    time = np.arange(0.0, 100e-9, 5e-12)
    rises = np.arange(4e-9, 100e-9, 2e-9)
    s = logic_level(time, np.sort(np.concatenate([rises, rises + 1e-9])))
    ckl = logic_level(time, np.sort(np.concatenate([rises - 20e-12, rises + 1e-9])), start=HIGH)
    ckc = logic_level(time, np.sort(np.concatenate([rises + 200e-12, rises + 1.2e-9])))
    release = 31e-9
    sag = np.where(time < release, 0.0,
                   np.where(time < done_s, 10e-3, 10e-3 * np.exp(-(time - done_s) / 3e-9)))
    vth = 0.6 - sag
    sw = np.interp(time, [0, 8e-9, 30e-9, 31e-9, 61e-9, 100e-9],
                   [0.58, 0.58, 0.62, 0.595, 0.595, 0.6045])
    decisions = []
    for moment in rises:
        difference = np.interp(moment, time, sw) - np.interp(moment, time, vth)
        if moment < release:
            trip = untrimmed_mv * 1e-3
        elif moment < done_s:
            trip = difference + (1e-3 if len(decisions) % 2 else -1e-3)
        else:
            trip = residual_mv * 1e-3
        decisions.append(difference > trip)
    edges = []
    state = False
    for moment, decision in zip(rises, decisions):
        if decision != state:
            edges.append(moment + 0.2e-9 + dec_delay_s)
            state = decision
    dec = logic_level(time, edges)
    rst_n = logic_level(time, [release])
    done = logic_level(time, [done_s])
    flat = np.zeros(time.size)
    trims = [flat, flat + HIGH, flat, flat, flat + HIGH]
    write_wrdata(path / "cal.txt", time, [s, ckl, ckc, sw, vth, dec, done, rst_n, flat] + trims)


@pytest.mark.parametrize("untrimmed_mv, residual_mv", [(-7.0, 1.75), (7.0, -1.75), (-13.0, 0.25)])
def test_cal_reads_both_trip_points_against_the_pin(tmp_path, untrimmed_mv, residual_mv):
    cal_case(tmp_path, untrimmed_mv, residual_mv)
    figures = benchpost.cal_figures(tmp_path)
    assert figures["offset_untrimmed_mv"] == pytest.approx(untrimmed_mv, abs=2.0)
    assert figures["residual_mv"] == pytest.approx(residual_mv, abs=0.3)
    assert figures["trim_code"] == 18
    assert figures["done_strobes"] == 14
    assert figures["vth_sag_mv"] == pytest.approx(10.0, abs=0.05)
    assert figures["vth_recovery_ns"] == pytest.approx(10.0, abs=0.01)


def test_cal_times_the_decision_against_the_falling_logic_clock(tmp_path):
    cal_case(tmp_path, -7.0, 1.75)
    figures = benchpost.cal_figures(tmp_path)
    assert figures["dec_delay_ps"] == pytest.approx(1300.0, abs=15)
    assert figures["dec_setup_ps"] == pytest.approx(1980.0 - 200.0 - 1300.0, abs=15)
    assert figures["dec_hold_ps"] == pytest.approx(200.0 + 1300.0 + 20.0, abs=15)


def test_cal_without_done_fails(tmp_path):
    cal_case(tmp_path, -7.0, 1.75, done_s=120e-9)
    with pytest.raises(measure.MeasureError, match="never set done"):
        benchpost.cal_figures(tmp_path)


def test_cal_with_a_missing_column_fails(tmp_path):
    time = np.linspace(0, 10e-9, 101)
    write_wrdata(tmp_path / "cal.txt", time, [time] * 13)
    with pytest.raises(measure.MeasureError, match="columns"):
        benchpost.cal_figures(tmp_path)


@pytest.mark.parametrize("levels, expected", [
    ([0.590, 0.5993, 0.5998, 0.6001, 0.6], 3.0),
    ([0.5998, 0.590, 0.5999, 0.5993, 0.6], 5.0),
    ([0.6, 0.6, 0.6, 0.6, 0.6], 1.0),
])
def test_recovery_counts_from_the_last_sample_outside_the_tolerance(levels, expected):
    moments = np.array([2e-9, 3e-9, 4e-9, 5e-9, 6e-9])
    assert benchpost.recovery_ns(moments, levels, 0.6, 1e-9) == pytest.approx(expected)


def test_recovery_fails_on_a_pin_that_never_returns():
    moments = np.array([2e-9, 3e-9, 4e-9])
    with pytest.raises(measure.MeasureError, match="still"):
        benchpost.recovery_ns(moments, [0.59, 0.595, 0.598], 0.6, 1e-9)


def clock(time, rises, high_s):
    """Logic waveform high for high_s after each rise, with 20 ps edges."""
    edges = []
    for rise in rises:
        edges += [rise, rise + high_s]
    return logic_level(time, edges)


@pytest.mark.parametrize("q_edges, expected", [
    ([1.2e-9, 2.1e-9], 242.0),
    ([1.05e-9, 2.25e-9], 192.0),
])
def test_qualifier_margin_takes_the_worse_edge(q_edges, expected):
    time = np.linspace(0, 4e-9, 4001)
    y = clock(time, [1.0e-9, 2.0e-9, 3.0e-9], 0.45e-9)
    q = logic_level(time, q_edges)
    # q settles 18 ps after its edge starts, y crosses mid-supply 10 ps after its own
    margin = benchpost.settle_margin_ps(time, q, y, HIGH, 0.5e-9)
    assert margin == pytest.approx(expected, abs=1.0)


def test_qualifier_settling_after_y_falls_is_negative():
    time = np.linspace(0, 4e-9, 4001)
    y = clock(time, [1.0e-9, 2.0e-9, 3.0e-9], 0.45e-9)
    q = logic_level(time, [1.5e-9, 2.1e-9])
    assert benchpost.settle_margin_ps(time, q, y, HIGH, 0.5e-9) == pytest.approx(-58.0, abs=1.0)


def test_qualifier_that_never_moves_fails():
    time = np.linspace(0, 4e-9, 4001)
    y = clock(time, [1.0e-9, 2.0e-9], 0.45e-9)
    with pytest.raises(measure.MeasureError):
        benchpost.settle_margin_ps(time, np.zeros(time.size), y, HIGH, 0.5e-9)


@pytest.mark.parametrize("even_high, odd_high, expected", [
    (0.48e-9, 0.46e-9, 46.0),
    (0.46e-9, 0.48e-9, 46.0),
    (0.52e-9, 0.47e-9, 47.0),
])
def test_half_high_time_counts_only_the_selected_half(even_high, odd_high, expected):
    time = np.linspace(0, 6e-9, 6001)
    root = logic_level(time, [2.8e-9])
    even = clock(time, [1.0e-9, 2.0e-9, 3.0e-9, 4.0e-9], even_high)
    odd = clock(time, [1.0625e-9, 2.0625e-9, 3.0625e-9, 4.0625e-9], odd_high)
    # a short pulse while the odd half is idle must not count
    odd = np.maximum(odd, clock(time, [2.6e-9], 0.1e-9))
    share = benchpost.half_high_pct(time, root, even, odd, HIGH / 2, 0.5e-9)
    assert share == pytest.approx(expected, abs=0.1)


def select_case(first_change, second_change):
    """Two root loads that return the root to each half, with known select settling."""
    time = np.linspace(0, 8e-9, 8001)
    load = clock(time, [1.5e-9, 3.5e-9, 5.5e-9], 0.3e-9)
    root = logic_level(time, [1.7e-9, 3.7e-9, 5.7e-9])
    y = clock(time, [2.06e-9, 4.12e-9, 6.2e-9], 0.45e-9)
    flat = np.zeros(time.size)
    lines = {"even": [logic_level(time, [first_change]), flat, flat],
             "odd": [flat, logic_level(time, [second_change]), flat]}
    phases = {"even": [flat] * 8, "odd": [flat] * 8}
    # even selects ph2 (code 1) and odd ph5 (code 2)
    phases["even"][1] = clock(time, [3.7e-9], 0.45e-9)
    phases["odd"][2] = clock(time, [5.6e-9], 0.45e-9)
    halves = {"even": clock(time, [4.1e-9], 0.45e-9), "odd": clock(time, [6.15e-9], 0.45e-9)}
    return time, root, load, y, halves, lines, phases


@pytest.mark.parametrize("first_change, second_change, expected", [
    (2.3e-9, 4.5e-9, 450.0),
    (2.9e-9, 4.2e-9, 200.0),
])
def test_select_margin_adds_the_half_delay_and_takes_the_least(first_change, second_change, expected):
    # settled = line change + (half rise - phase rise): 400 ps for even, 550 ps for odd
    time, root, load, y, halves, lines, phases = select_case(first_change, second_change)
    margin = benchpost.select_margin_ps(time, root, load, y, halves, lines, phases, HIGH / 2, 1e-9)
    assert margin == pytest.approx(expected, abs=2.0)


def test_select_settling_after_the_load_is_negative():
    time, root, load, y, halves, lines, phases = select_case(3.3e-9, 4.5e-9)
    margin = benchpost.select_margin_ps(time, root, load, y, halves, lines, phases, HIGH / 2, 1e-9)
    assert margin == pytest.approx(-200.0, abs=2.0)


def test_select_margin_without_a_select_change_fails():
    time, root, load, y, halves, lines, phases = select_case(2.3e-9, 4.5e-9)
    flat = np.zeros(time.size)
    lines = {"even": [flat] * 3, "odd": [flat] * 3}
    with pytest.raises(measure.MeasureError, match="no select change"):
        benchpost.select_margin_ps(time, root, load, y, halves, lines, phases, HIGH / 2, 1e-9)


def test_steps_with_the_old_columns_fail(tmp_path):
    time = np.linspace(0, 10e-9, 101)
    write_wrdata(tmp_path / "steps.txt", time, [np.zeros(time.size)] * 4)
    with pytest.raises(measure.MeasureError, match="columns"):
        benchpost.steps_figures(tmp_path)


def test_delay_after_the_selected_half_takes_the_greatest():
    time = np.linspace(0, 6e-9, 6001)
    root = logic_level(time, [2.8e-9])
    even = clock(time, [1.0e-9, 2.0e-9], 0.45e-9)
    odd = clock(time, [3.0625e-9, 4.0625e-9], 0.45e-9)
    y = clock(time, [1.2e-9, 2.2e-9, 3.2625e-9, 4.2625e-9], 0.45e-9)
    q = logic_level(time, [1.5e-9, 2.5e-9, 3.7e-9])
    # 500 ps after the even rise, then 637.5 ps after the odd rise
    assert benchpost.delays_after_half_ps(time, root, even, odd, y, q, HIGH / 2, 0.5e-9) == \
        pytest.approx(637.5, abs=1.0)


def window_case(switch):
    """Even high 1.0 to 1.5 ns, odd 62.5 ps later, the root switching once at switch."""
    time = np.linspace(0, 4e-9, 4001)
    even = clock(time, [1.0e-9, 2.0e-9, 3.0e-9], 0.5e-9)
    odd = clock(time, [1.0625e-9, 2.0625e-9, 3.0625e-9], 0.5e-9)
    root = logic_level(time, [switch])
    return time, root, even, odd


@pytest.mark.parametrize("switch, after_open, before_close", [
    (1.7e-9, 137.5, 300.0),
    (1.9e-9, 337.5, 100.0),
])
def test_root_window_measures_both_edges(switch, after_open, before_close):
    # the odd half falls last, at 1.5725 ns, the even half rises first, at 2.01 ns, and every
    # crossing lies 10 ps into its edge
    time, root, even, odd = window_case(switch)
    opened, closed = benchpost.root_window_ps(time, root, even, odd, HIGH / 2, 0.5e-9)
    assert opened[0] == pytest.approx(after_open, abs=1.0)
    assert closed[0] == pytest.approx(before_close, abs=1.0)
    assert benchpost.root_margin_ps(time, root, even, odd, HIGH / 2, 0.5e-9) == \
        pytest.approx(min(after_open, before_close), abs=1.0)


def test_root_switch_while_a_half_is_high_counts_as_lost():
    time, root, even, odd = window_case(1.3e-9)
    assert benchpost.root_margin_ps(time, root, even, odd, HIGH / 2, 0.5e-9) == -1000.0


def test_root_delay_takes_the_greatest_after_the_fall_of_y():
    time = np.linspace(0, 6e-9, 6001)
    y = clock(time, [1.0e-9, 3.0e-9], 0.5e-9)
    root = logic_level(time, [1.7e-9, 3.8e-9])
    # 200 ps, then 300 ps after y falls
    assert benchpost.root_delay_ps(time, root, y, HIGH / 2, 0.5e-9) == pytest.approx(300.0, abs=1.0)


def mux16_case(path, delays, visits=None, first_offset_ps=-4.0, early=(), tail=None):
    """mux16 waveforms in which each input in turn drives y for two rises, with known delays.

    A start-up visit of input 2 with a wrong delay comes first. The first rise of every
    visit lies first_offset_ps off the input's delay. Each (input, extra_ps) of early is a
    visit with extra_ps more delay ahead of the others, and tail is an input whose visit
    ends the run after its first rise.
    """
    visits = list(range(3, 16)) + [0, 1, 2] if visits is None else visits
    schedule = [(2, 700.0, 700.0)]
    schedule += [(owner, delays[owner] + extra + first_offset_ps, delays[owner] + extra)
                 for owner, extra in early]
    schedule += [(owner, delays[owner] + first_offset_ps, delays[owner]) for owner in visits]
    if tail is not None:
        schedule.append((tail, delays[tail] + first_offset_ps, None))
    bases = [1e-9] + [7e-9 + 3e-9 * index for index in range(len(schedule) - 1)]
    time = np.arange(0.0, bases[-1] + 3e-9, 5e-12)
    y_rises = []
    for base, (owner, first, second) in zip(bases, schedule):
        for period, delay in enumerate([first, second]):
            if delay is not None:
                y_rises.append(base + 0.3e-9 + period * 1e-9 + owner * 62.5e-12 + delay * 1e-12)
    phases = []
    for index in range(16):
        # every phase runs at 1 GHz, high for half the period
        rises = 0.3e-9 + index * 62.5e-12 + np.arange(0.0, time[-1] - 1e-9, 1e-9)
        phases.append(clock(time, rises, 0.5e-9))
    y = clock(time, y_rises, 0.45e-9)
    signals = [[], [], [], [], [], [], []]
    for owner, _, _ in schedule:
        half, code = owner % 2, owner // 2
        levels = [half] + [(code >> bit) & 1 if half == 0 else 0 for bit in range(3)] + \
            [(code >> bit) & 1 if half == 1 else 0 for bit in range(3)]
        for signal, level in zip(signals, levels):
            signal.append(level)
    waves = []
    for levels in signals:
        # change each line only between visits, 100 ps before the next one begins
        edges = [base - 0.1e-9 for base, level, before in zip(bases, levels, [0] + levels[:-1])
                 if level != before]
        waves.append(logic_level(time, edges))
    write_wrdata(path / "mux16_delays.txt", time, phases + [y] + waves)


MUX16_NOMINAL = [480.0 + 0.25 * (index % 2) for index in range(16)]


def mux16_delays(changes):
    delays = list(MUX16_NOMINAL)
    for index, change in changes.items():
        delays[index] += change
    return delays


@pytest.mark.parametrize("changes, adjacent", [
    # input 5 slower than input 6 by 4.25 ps
    ({5: 3.0, 6: -1.0}, 4.25),
    # input 9 faster than input 10 by 4.75 ps
    ({9: -2.0, 10: 3.0}, 4.75),
    # input 15 slower than input 0 by 5.25 ps, across the wrap
    ({15: 2.0, 0: -3.0}, 5.25),
])
def test_mux16_delays_find_the_worst_adjacent_pair(tmp_path, changes, adjacent):
    delays = mux16_delays(changes)
    mux16_case(tmp_path, delays)
    figures = benchpost.mux16_delays_figures(tmp_path)
    for index in range(16):
        assert figures[f"delay{index}_ps"] == pytest.approx(delays[index], abs=0.01)
    assert figures["delay_min_ps"] == pytest.approx(min(delays), abs=0.01)
    assert figures["delay_max_ps"] == pytest.approx(max(delays), abs=0.01)
    assert figures["adjacent_max_ps"] == pytest.approx(adjacent, abs=0.02)


def test_mux16_delays_take_the_last_second_rise(tmp_path):
    # an earlier visit of input 4 is 8 ps slower, and input 5 ends the run with a first rise
    mux16_case(tmp_path, mux16_delays({}), first_offset_ps=-30.0, early=[(4, 8.0)], tail=5)
    figures = benchpost.mux16_delays_figures(tmp_path)
    assert figures["delay4_ps"] == pytest.approx(480.0, abs=0.01)
    assert figures["delay5_ps"] == pytest.approx(480.25, abs=0.01)
    assert figures["delay_min_ps"] == pytest.approx(480.0, abs=0.01)
    assert figures["adjacent_max_ps"] == pytest.approx(0.25, abs=0.02)


@pytest.mark.parametrize("absent", [7, 2])
def test_mux16_input_that_never_drives_y_fails(tmp_path, absent):
    # input 2 drives y during the start-up only, which does not count
    mux16_case(tmp_path, mux16_delays({}), visits=[index for index in range(16) if index != absent])
    with pytest.raises(measure.MeasureError, match=f"input {absent} never drove y"):
        benchpost.mux16_delays_figures(tmp_path)


def test_mux16_delays_without_a_waveform_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="no waveform"):
        benchpost.mux16_delays_figures(tmp_path)


def test_mux16_delays_from_a_garbled_waveform_fail(tmp_path):
    (tmp_path / "mux16_delays.txt").write_text("0.0 1.2 0.0 1.2\n1e-12 1.2 oops\n")
    with pytest.raises(measure.MeasureError, match="garbled"):
        benchpost.mux16_delays_figures(tmp_path)


def test_mux16_delays_print_their_figures(tmp_path, monkeypatch, capsys):
    mux16_case(tmp_path, mux16_delays({5: 3.0, 6: -1.0}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert benchpost.main(["benchpost", "mux16_delays"]) == 0
    printed = capsys.readouterr().out
    assert "delay5_ps = 483.25\n" in printed
    assert "adjacent_max_ps = 4.25\n" in printed
