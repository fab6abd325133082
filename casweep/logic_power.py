"""Gate-level power of casweep_ctrl"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from casweep import measure

INPUTS = ["ckl", "rst_n", "sweep", "dec"]
NETLIST = Path("build/rtl/casweep_ctrl_gates.v")
POWER_SCRIPT = Path("rtl/power.tcl")
LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = ["libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
               "libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"]
TOOL_TIMEOUT_S = 300
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
TOTAL_LINE = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%\s*$")

OUTPUTS = """\
  wire [4:0] trim;
  wire       cal;
  wire       root;
  wire [2:0] sele;
  wire [2:0] selo;
  wire       done;
  wire       cal_sat;
  wire [4:0] edge_position;
  wire       found;
  wire       tick;
"""


class ToolError(measure.MeasureError):
    """A synthesis, simulation or timing tool failed or printed something unexpected."""


def input_events(time, waves, level):
    """Initial level of every logic input and its later changes as (picoseconds, name, value)."""
    initial = {}
    events = []
    for name in INPUTS:
        if name not in waves:
            raise measure.MeasureError(f"no waveform for the logic input {name}")
        wave = np.asarray(waves[name], dtype=float)
        initial[name] = int(wave[0] > level)
        for rising in (True, False):
            for moment in measure.crossings(time, wave, level, rising=rising):
                events.append((int(round(moment * 1e12)), name, int(rising)))
    events.sort()
    return initial, events


def clock_period_ns(events, start_ps, stop_ps):
    """Mean period of ckl's rising edges inside the window."""
    rises = [moment for moment, name, value in events
             if name == "ckl" and value == 1 and start_ps <= moment <= stop_ps]
    if len(rises) < 2:
        raise measure.MeasureError(f"ckl rose {len(rises)} times in the activity window")
    return (rises[-1] - rises[0]) / (len(rises) - 1) * 1e-3


def testbench(initial, events, start_ps, stop_ps, vcd="activity.vcd"):
    """Verilog testbench that replays the inputs and dumps the activity from start to stop."""
    if not 0 <= start_ps < stop_ps:
        raise measure.MeasureError(f"empty activity window {start_ps} to {stop_ps} ps")
    lines = ["`timescale 1ps/1ps", "module power_replay;"]
    lines += [f"  reg {name} = 1'b{initial[name]};" for name in INPUTS]
    lines.append(OUTPUTS.rstrip())
    ports = [f".{name}({name})" for name in INPUTS]
    ports += [f".{name}({name})" for name in ("trim", "cal", "root", "sele", "selo", "done",
                                              "cal_sat", "edge_position", "found", "tick")]
    lines.append("  casweep_ctrl dut (" + ", ".join(ports) + ");")
    lines.append("")
    lines.append("  initial begin")
    now = 0
    for moment, name, value in events:
        if moment > stop_ps:
            break
        lines.append(f"    #{moment - now} {name} = 1'b{value};")
        now = moment
    lines.append("  end")
    lines.append("")
    lines.append("  initial begin")
    lines.append(f"    #{start_ps} $dumpfile(\"{vcd}\");")
    lines.append("    $dumpvars(0, power_replay.dut);")
    lines.append("    $display(\"power_replay: start tick=%b\", tick);")
    lines.append(f"    #{stop_ps - start_ps} $display(\"power_replay: stop done=%b tick=%b\", done, tick);")
    lines.append("    $finish;")
    lines.append("  end")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def check_replay(output):
    """The replayed netlist must be calibrated and finish one sweep inside the window.

    Its tick leads the run's by the logic's 1 ns output budget, so it toggles once between
    the run's two toggles.
    """
    start = re.findall(r"^power_replay: start tick=([01x])\s*$", output, flags=re.MULTILINE)
    stop = re.findall(r"^power_replay: stop done=([01x]) tick=([01x])\s*$", output, flags=re.MULTILINE)
    if len(start) != 1 or len(stop) != 1:
        raise ToolError("the replay printed no tick at the window's start and stop")
    done, tick = stop[0]
    if done != "1":
        raise ToolError("the gate netlist had not finished calibration in the sweep window")
    if "x" in (start[0], tick) or start[0] == tick:
        raise ToolError(f"the gate netlist's tick went from {start[0]} to {tick} over the "
                        "sweep window, one toggle expected")


def total_power_w(report):
    """Total of OpenSTA's report_power, in watts."""
    totals = []
    for line in report.splitlines():
        match = TOTAL_LINE.match(line.strip())
        if match:
            totals.append([float(value) for value in match.groups()])
    if len(totals) != 1:
        raise ToolError(f"found {len(totals)} Total lines in the power report, expected one")
    internal, switching, leakage, total = totals[0]
    if total <= 0 or not np.isclose(internal + switching + leakage, total, rtol=0.02, atol=1e-12):
        raise ToolError(f"power report total {total:.4g} W does not add up")
    return total


def unannotated_pins(report):
    """Pins that the VCD left without activity, from report_activity_annotation."""
    counts = re.findall(r"^unannotated\s+(\d+)\s*$", report, flags=re.MULTILINE)
    if len(counts) != 1:
        raise ToolError(f"found {len(counts)} unannotated counts in the power report, expected one")
    return int(counts[0])


def run_tool(command, folder, name, environment=None):
    if environment is not None:
        environment = dict(os.environ, **environment)
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TOOL_TIMEOUT_S, env=environment)
    except FileNotFoundError as error:
        raise ToolError(f"{name} is not installed: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise ToolError(f"{name} ran longer than {TOOL_TIMEOUT_S} s") from error
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise ToolError(f"{name} exited with {result.returncode}: " + " | ".join(tail))
    return result.stdout


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / relative
    if not path.is_file():
        raise ToolError(f"no kit file {path}")
    return path.resolve()


def logic_power_mw(folder, time, waves, level, start, stop, netlist=NETLIST):
    """Power of the synthesised logic over start to stop, with the activity of the run's inputs."""
    folder = Path(folder)
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise ToolError(f"no gate netlist {netlist}, run make rtl")
    script = POWER_SCRIPT.resolve()
    if not script.is_file():
        raise ToolError(f"no power script {script}")
    liberty = kit_file(LIBERTY)
    models = [kit_file(model) for model in CELL_MODELS]

    # replay the inputs on the gate netlist
    print("logic power: replaying the run's logic inputs on the gate netlist")
    initial, events = input_events(time, waves, level)
    start_ps, stop_ps = int(round(start * 1e12)), int(round(stop * 1e12))
    (folder / "power_replay.v").write_text(testbench(initial, events, start_ps, stop_ps))
    # The kit's cell models carry specify blocks that Icarus rejects, and zero-delay
    # gates are what the activity needs anyway.
    run_tool(["iverilog", "-g2012", "-gno-specify", "-o", "power_replay.vvp", "power_replay.v",
              str(netlist)] + [str(model) for model in models], folder, "iverilog")
    replay = run_tool(["vvp", "-n", "power_replay.vvp"], folder, "vvp")
    check_replay(replay)
    if not (folder / "activity.vcd").is_file():
        raise ToolError("the replay wrote no activity.vcd")

    # report power from the activity
    print("logic power: reporting power with OpenSTA")
    # OpenSTA takes the clock pins' activity from the clock's period, not from the VCD.
    period = clock_period_ns(events, start_ps, stop_ps)
    environment = {"POWER_LIBERTY": str(liberty), "POWER_NETLIST": str(netlist),
                   "POWER_VCD": "activity.vcd", "POWER_PERIOD_NS": f"{period:.6g}"}
    report = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script)], folder, "sta",
                      environment)
    missing = unannotated_pins(report)
    if missing:
        raise ToolError(f"{missing} pins have no activity from the replay")
    return total_power_w(report) * 1e3
