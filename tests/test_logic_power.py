"""Tests of the logic's power estimate"""

import subprocess

import numpy as np
import pytest

from casweep import benchpost, logic_power, measure

HIGH = 1.2

REPORT = """\
Annotated 855 pin activities.
vcd           855
unannotated     0
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.918270e-03 3.322195e-05 3.222368e-08 1.951524e-03  94.9%
Combinational        4.642927e-05 5.503987e-05 2.067786e-08 1.014898e-04   4.9%
Clock                1.595688e-06 2.281759e-06 6.300320e-11 3.877511e-06   0.2%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                1.966295e-03 9.054360e-05 5.296450e-08 2.056891e-03 100.0%
                            95.6%         4.4%         0.0%
"""


def square(time, period, start, high_first=False):
    phase = ((time - start) % period) < period / 2
    wave = np.where(phase != high_first, HIGH, 0.0)
    return np.where(time < start, HIGH if high_first else 0.0, wave)


def test_total_power_reads_the_total_line():
    assert logic_power.total_power_w(REPORT) == pytest.approx(2.056891e-03)


def test_total_power_in_short_notation():
    report = REPORT.replace("1.966295e-03 9.054360e-05 5.296450e-08 2.056891e-03",
                            "1.97e-03   9.05e-05   5.30e-08   2.06e-03")
    assert logic_power.total_power_w(report) == pytest.approx(2.06e-03)


@pytest.mark.parametrize("report", [
    "",
    REPORT.replace("Total ", "Totals "),
    REPORT.replace("2.056891e-03 100.0%", "4.113782e-03 100.0%"),
    REPORT + REPORT,
    REPORT.replace("1.966295e-03", "1.966295e-O3"),
])
def test_total_power_refuses_a_garbled_report(report):
    with pytest.raises(logic_power.ToolError):
        logic_power.total_power_w(report)


def test_unannotated_pins_are_counted():
    assert logic_power.unannotated_pins(REPORT) == 0
    assert logic_power.unannotated_pins(REPORT.replace("unannotated     0", "unannotated    12")) == 12
    with pytest.raises(logic_power.ToolError):
        logic_power.unannotated_pins(REPORT.replace("unannotated", "missing"))


def test_input_events_follow_each_edge_in_order():
    time = np.linspace(0, 10e-9, 10001)
    waves = {"ckl": square(time, 2e-9, 1e-9), "rst_n": np.where(time > 3e-9, HIGH, 0.0),
             "sweep": np.full(time.size, HIGH), "dec": np.where(time > 6.5e-9, 0.0, HIGH)}
    initial, events = logic_power.input_events(time, waves, HIGH / 2)
    assert initial == {"ckl": 0, "rst_n": 0, "sweep": 1, "dec": 1}
    clock = [(moment, value) for moment, name, value in events if name == "ckl"]
    assert [value for _, value in clock] == [1, 0, 1, 0, 1, 0, 1, 0, 1]
    assert [moment for moment, _ in clock[:3]] == pytest.approx([1000, 2000, 3000], abs=2)
    assert [(name, value) for _, name, value in events if name in ("rst_n", "dec")] == \
        [("rst_n", 1), ("dec", 0)]
    assert [moment for moment, _, _ in events] == sorted(moment for moment, _, _ in events)


def test_input_events_need_every_input():
    time = np.linspace(0, 1e-9, 11)
    waves = {"ckl": time * 0, "rst_n": time * 0, "sweep": time * 0}
    with pytest.raises(measure.MeasureError, match="dec"):
        logic_power.input_events(time, waves, HIGH / 2)


def test_testbench_dumps_only_the_window():
    initial = {"ckl": 0, "rst_n": 0, "sweep": 1, "dec": 0}
    events = [(1000, "ckl", 1), (2000, "ckl", 0), (2500, "rst_n", 1), (9000, "ckl", 1)]
    bench = logic_power.testbench(initial, events, 1500, 4000)
    assert "reg rst_n = 1'b0;" in bench and "reg sweep = 1'b1;" in bench
    assert "#1000 ckl = 1'b1;" in bench and "#500 rst_n = 1'b1;" in bench
    assert "#7000" not in bench
    assert "#1500 $dumpfile" in bench and "#2500 $display(\"power_replay: stop" in bench


@pytest.mark.parametrize("start, done, tick", [("0", "1", "1"), ("1", "1", "0")])
def test_replay_with_one_tick_and_done_passes(start, done, tick):
    logic_power.check_replay(f"power_replay: start tick={start}\npower_replay: stop done={done} tick={tick}\n")


@pytest.mark.parametrize("output", [
    "",
    "power_replay: start tick=0\n",
    "power_replay: start tick=0\npower_replay: stop done=0 tick=1\n",
    "power_replay: start tick=1\npower_replay: stop done=1 tick=1\n",
    "power_replay: start tick=x\npower_replay: stop done=1 tick=1\n",
])
def test_replay_without_a_sweep_fails(output):
    with pytest.raises(logic_power.ToolError):
        logic_power.check_replay(output)


def test_clock_period_inside_the_window():
    events = [(moment, "ckl", 1) for moment in range(0, 20000, 2000)]
    events += [(moment + 1000, "ckl", 0) for moment in range(0, 20000, 2000)]
    events += [(5500, "dec", 1)]
    assert logic_power.clock_period_ns(sorted(events), 3000, 13000) == pytest.approx(2.0)
    slow = [(moment, name, value) for moment, name, value in events if moment < 8000] + \
        [(moment, "ckl", 1) for moment in range(8000, 20000, 4000)]
    assert logic_power.clock_period_ns(sorted(slow), 8000, 20000) == pytest.approx(4.0)
    with pytest.raises(measure.MeasureError, match="ckl rose 1 times"):
        logic_power.clock_period_ns(sorted(events), 3000, 4500)


@pytest.mark.parametrize("start, stop", [(4000, 1500), (2000, 2000), (-1, 100)])
def test_testbench_refuses_an_empty_window(start, stop):
    with pytest.raises(measure.MeasureError):
        logic_power.testbench({"ckl": 0, "rst_n": 0, "sweep": 0, "dec": 0}, [], start, stop)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(logic_power.ToolError, match="make rtl"):
        logic_power.logic_power_mw(tmp_path, np.zeros(2), {}, 0.6, 0, 1e-9,
                                   netlist=tmp_path / "none.v")


def replay_case(scale):
    """Reset released at 5 ns and a sweep with dec toggling every 3.7 ns, all times scaled.

    The netlist's tick toggles at 131, 195 and 259 ns when the scale is 1.
    """
    time = np.arange(0, 520e-9 * scale, 5e-12)
    waves = {"ckl": square(time, 2e-9 * scale, 1e-9 * scale),
             "rst_n": np.where(time > 5e-9 * scale, HIGH, 0.0),
             "sweep": np.full(time.size, HIGH),
             "dec": square(time, 7.4e-9 * scale, 0.3e-9 * scale)}
    return time, waves


@pytest.fixture(scope="module")
def netlist():
    print(f"building {logic_power.NETLIST}")
    subprocess.run(["make", "-s", str(logic_power.NETLIST)], check=True)
    return logic_power.NETLIST


def test_replay_power_scales_with_the_clock(tmp_path, netlist):
    # Every input slowed by half halves every activity, so the power halves but for leakage.
    powers = []
    for scale in (1, 2):
        folder = tmp_path / f"scale{scale}"
        folder.mkdir()
        time, waves = replay_case(scale)
        powers.append(logic_power.logic_power_mw(folder, time, waves, HIGH / 2,
                                                 140e-9 * scale, 250e-9 * scale))
    assert 0.5 < powers[0] < 5.0
    assert powers[1] / powers[0] == pytest.approx(0.5, abs=0.02)


def test_replay_outside_a_sweep_fails(tmp_path, netlist):
    time, waves = replay_case(1)
    with pytest.raises(logic_power.ToolError, match="one toggle expected"):
        logic_power.logic_power_mw(tmp_path, time, waves, HIGH / 2, 140e-9, 190e-9)


def test_power_figures_add_the_logic_to_the_analog_part(tmp_path, monkeypatch):
    time = np.linspace(0, 100e-9, 10001)
    tick = np.where((time > 30e-9) & (time < 70e-9), HIGH, 0.0)
    supply = np.full(time.size, HIGH)
    drawn = np.full(time.size, -4e-3)
    np.savetxt(tmp_path / "power.txt", np.column_stack([time, tick, time, supply, time, drawn]))
    logic = [np.where(time > 5e-9, HIGH, 0.0)] * 4
    np.savetxt(tmp_path / "power_logic.txt",
               np.column_stack([column for wave in logic for column in (time, wave)]))
    windows = []

    def estimate(folder, logic_time, logic_waves, level, start, stop):
        windows.append((start, stop, sorted(logic_waves)))
        return 1.25

    monkeypatch.setattr(logic_power, "logic_power_mw", estimate)
    figures = benchpost.power_figures(tmp_path)
    assert figures["analog_mw"] == pytest.approx(4.8, rel=0.01)
    assert figures["logic_mw"] == 1.25
    assert figures["total_mw"] == pytest.approx(6.05, rel=0.01)
    start, stop, names = windows[0]
    assert start == pytest.approx(30e-9, abs=0.02e-9)
    assert stop == pytest.approx(70e-9, abs=0.02e-9)
    assert names == sorted(logic_power.INPUTS)


def test_power_figures_without_the_logic_inputs_fail(tmp_path):
    time = np.linspace(0, 100e-9, 10001)
    tick = np.where((time > 30e-9) & (time < 70e-9), HIGH, 0.0)
    np.savetxt(tmp_path / "power.txt",
               np.column_stack([time, tick, time, np.full(time.size, HIGH), time, -np.ones(time.size)]))
    with pytest.raises(measure.MeasureError, match="power_logic.txt"):
        benchpost.power_figures(tmp_path)
