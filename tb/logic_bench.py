"""Run the cocotb bench of casweep_ctrl and print its failure count"""

import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "rtl" / "cocotb"
SOURCES = [ROOT / "rtl" / name for name in ("casweep_ctrl.sv", "casweep_reset_sync.sv", "casweep_sync.sv",
                                            "casweep_cal.sv", "casweep_position.sv", "casweep_search.sv",
                                            "casweep_late_select.sv", "casweep_capture.sv")]
TESTS = ("calibration_range", "calibration_noise", "sweeps_and_shifts", "no_edge", "sweep_paused",
         "reset_mid_sweep")


def fail(message):
    print(f"logic_bench.py: {message}", flush=True)
    sys.exit(1)


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    checks = BUILD / "checks.txt"
    checks.unlink(missing_ok=True)
    results = BUILD / "results.xml"
    results.unlink(missing_ok=True)

    # Build and run on Icarus with the project's package importable
    # The runner passes sys.path on to the simulator as its PYTHONPATH
    sys.path.insert(0, str(ROOT))
    environment = {"CASWEEP_CHECKS": str(checks)}
    print("logic_bench.py: building casweep_ctrl for cocotb", flush=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel="casweep_ctrl", build_dir=BUILD, always=True,
                     timescale=("1ps", "1ps"))
        runner.test(test_module="test_casweep_ctrl", hdl_toplevel="casweep_ctrl", build_dir=BUILD,
                    test_dir=ROOT / "tb", results_xml=str(results), seed=1, extra_env=environment)
    except Exception as error:
        fail(f"the simulation did not run: {error}")

    # Every test must have run, and a crashed test counts as a failure
    if not results.is_file():
        fail("the simulation left no results")
    cases = ElementTree.parse(results).getroot().iter("testcase")
    crashed = {}
    ran = set()
    for case in cases:
        ran.add(case.get("name"))
        problem = case.find("failure")
        if problem is None:
            problem = case.find("error")
        if problem is not None:
            crashed[case.get("name")] = problem.get("message", "failed")
    missing = [name for name in TESTS if name not in ran]
    if missing:
        fail(f"tests that did not run: {', '.join(missing)}")
    if not checks.is_file():
        fail("the bench recorded no check")

    # Count the failed checks and the crashed tests
    lines = checks.read_text().splitlines()
    failed = [line for line in lines if line.startswith("FAIL ")]
    unread = [line for line in lines if not line.startswith(("PASS ", "FAIL "))]
    if unread:
        fail(f"unreadable check line: {unread[0]}")
    for name, message in crashed.items():
        print(f"logic_bench.py: test {name} crashed: {message}")
    print(f"logic_bench.py: {len(lines)} checks, {len(failed)} failed, {len(crashed)} tests crashed")
    for line in failed:
        print(f"logic_bench.py: miss: {line[5:]}")
    print(f"failures = {len(failed) + len(crashed)}")


if __name__ == "__main__":
    main()
