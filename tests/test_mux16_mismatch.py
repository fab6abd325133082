"""Tests of the mux16 mismatch copies and summary."""

import tomllib

import numpy as np
import pytest

from casweep import measure, mux16_mismatch

CELL = """* block
.subckt block a y vdd vss
XMp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p $ wide for speed
XMn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
+ as=0.17p ad=0.17p ; continued
XR1 y z vss rppd w=0.5u l=8u b=0 mm_ok=1
XC1 z vss cap_cmim w=5u l=5u
XI1 a y vdd vss inner
XW1 a vdd vss isolbox w=6u l=6u
C1 y vss 2f
.ends block
.subckt inner a y vdd vss
XB1 y a vdd vss sg13g2_buf_4
.ends inner
"""

MUX16 = """* mux16
.subckt mux16_gate a y vdd vss
XMn y a vss vss sg13_lv_nmos w=1u l=0.2u
.ends mux16_gate
.subckt mux16 a y vdd vss
X1 a y vdd vss mux16_gate
.ends mux16
"""

KIT = """* kit cells
.subckt sg13g2_buf_4 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
"""


def test_every_kit_device_loses_its_mismatch():
    text, devices, used = mux16_mismatch.without_mismatch(CELL)
    lines = text.splitlines()
    assert devices == 4
    assert used == {"inner", "isolbox", "sg13g2_buf_4"}
    assert "XMp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p mm_ok=0 $ wide for speed" in lines
    assert "+ as=0.17p ad=0.17p mm_ok=0 ; continued" in lines
    assert "XR1 y z vss rppd w=0.5u l=8u b=0 mm_ok=0" in lines
    assert "XC1 z vss cap_cmim w=5u l=5u mm_ok=0" in lines
    assert "XI1 a y vdd vss inner" in lines
    assert "C1 y vss 2f" in lines


def project(tmp_path, monkeypatch, cell=CELL):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    kit = tmp_path / "pdk" / mux16_mismatch.KIT_CELLS
    kit.parent.mkdir(parents=True)
    kit.write_text(KIT)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "block.sp").write_text(cell)
    (tmp_path / "old_mux16.sp").write_text(MUX16)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "casweep.toml").write_text(
        'include = "signoff/casweep.limits.toml"\n\n'
        '[library]\ncells = ["block", "mux16", "sg13g2_buf_4"]\nschematic = "spice/{cell}.sp"\n\n'
        '[[cell]]\nname = "sg13g2_buf_4"\nschematic = ""\n\n'
        '[[bench]]\nname = "steps"\ndeck = "benches/steps.sp"\nminutes = 40\n\n'
        '[[spec]]\nname = "gap"\nfigure = "steps.gap_ps"\nmin = 1.5\n\n'
        '[[fault]]\npatch = "tests/faults/x.patch"\nfails = "spec:gap"\n')


def test_copies_keep_mux16_and_point_the_configuration_at_them(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch)
    target = mux16_mismatch.write_copies("old_mux16.sp", "out")
    config = tomllib.loads(target.read_text())
    assert config["include"] == "signoff/casweep.limits.toml"
    assert config["library"]["schematic"] == "out/netlists/{cell}.sp"
    assert config["bench"] == [{"name": "steps", "deck": "benches/steps.sp", "minutes": 40}]
    assert config["spec"][0]["min"] == 1.5
    assert "cell" not in config and "fault" not in config
    assert (tmp_path / "out/netlists/mux16.sp").read_text() == MUX16
    kit = (tmp_path / "out/netlists/sg13g2_buf_4.sp").read_text()
    assert "m=1 mm_ok=0" in kit and "sg13g2_inv_1" not in kit
    assert (tmp_path / "out/netlists/block.sp").read_text().count("mm_ok=0") == 4


def test_copies_refuse_an_unknown_subcircuit(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch, CELL.replace("XI1 a y vdd vss inner", "XI1 a y vdd vss other"))
    with pytest.raises(mux16_mismatch.CopyError, match="other"):
        mux16_mismatch.write_copies("old_mux16.sp", "out")


def test_run_check_finds_mismatch_outside_mux16(tmp_path):
    exempt = mux16_mismatch.subcircuits(MUX16)
    off, _, _ = mux16_mismatch.without_mismatch(CELL)
    (tmp_path / "run.sp").write_text("* run\n.include cells.spice\n")
    (tmp_path / "cells.spice").write_text(off + MUX16)
    mux16_mismatch.check_run(tmp_path, exempt)
    (tmp_path / "cells.spice").write_text(CELL + MUX16)
    with pytest.raises(measure.MeasureError, match="4 devices outside mux16"):
        mux16_mismatch.check_run(tmp_path, exempt)
    (tmp_path / "cells.spice").write_text(off + mux16_mismatch.without_mismatch(MUX16)[0])
    with pytest.raises(measure.MeasureError, match="no device in mux16"):
        mux16_mismatch.check_run(tmp_path, exempt)


def write_steps(folder, steps, measured=16):
    folder.mkdir()
    lines = [f"step{index}_ps = {value}" for index, value in enumerate(steps)]
    (folder / "post.log").write_text("\n".join(lines + [f"steps_measured = {measured}"]) + "\n")


def test_differences_against_the_nominal_run(tmp_path):
    nominal = 62.5 + np.arange(16) * 0.5
    write_steps(tmp_path / "slow_cold", nominal)
    # sample 2 first, so that the order comes from the sample number
    write_steps(tmp_path / "slow_cold_sample_2", nominal + np.where(np.arange(16) == 3, -4.0, 0.0))
    write_steps(tmp_path / "slow_cold_sample_1", nominal + np.where(np.arange(16) == 0, 4.0, 0.0))
    write_steps(tmp_path / "slow_hot_sample_1", nominal + 50.0)
    differences, samples = mux16_mismatch.step_differences(tmp_path, 2)
    assert [sample.name for sample in samples] == ["slow_cold_sample_1", "slow_cold_sample_2"]
    assert differences[0, 0] == pytest.approx(4.0) and differences[1, 3] == pytest.approx(-4.0)
    figures = mux16_mismatch.summary(differences)
    # two values of +/-4 ps among 32 with a mean of zero
    assert figures["sigma_ps"] == pytest.approx(np.sqrt(32 / 31))
    assert figures["worst_sigma_ps"] == pytest.approx(0.0)
    assert figures["largest_ps"] == pytest.approx(4.0)


def test_worst_of_each_sample_spreads(tmp_path):
    nominal = np.full(16, 62.5)
    write_steps(tmp_path / "slow_cold", nominal)
    for sample, worst in ((1, 2.0), (2, -6.0), (3, 4.0)):
        write_steps(tmp_path / f"slow_cold_sample_{sample}", nominal + np.where(np.arange(16) == 5, worst, 0.0))
    figures = mux16_mismatch.summary(mux16_mismatch.step_differences(tmp_path, 3)[0])
    assert figures["worst_sigma_ps"] == pytest.approx(2.0)
    assert figures["largest_ps"] == pytest.approx(6.0)


def test_lost_step_or_missing_runs_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="no nominal run"):
        mux16_mismatch.step_differences(tmp_path, 2)
    write_steps(tmp_path / "slow_cold", np.full(16, 62.5))
    write_steps(tmp_path / "slow_cold_sample_1", np.full(16, 62.5))
    # a sample whose run failed leaves a folder without figures
    (tmp_path / "slow_cold_sample_2").mkdir()
    with pytest.raises(measure.MeasureError, match="no run log"):
        mux16_mismatch.step_differences(tmp_path, 2)
    with pytest.raises(measure.MeasureError, match="not 3"):
        mux16_mismatch.step_differences(tmp_path, 3)
    (tmp_path / "slow_cold_sample_2").rmdir()
    write_steps(tmp_path / "slow_cold_sample_2", np.full(15, 62.5), measured=15)
    with pytest.raises(measure.MeasureError, match="15 steps"):
        mux16_mismatch.step_differences(tmp_path, 2)


@pytest.mark.parametrize("argv", [["nothing", "a", "b"], ["summary", "a", "b"], ["summary", "a", "b", "x"]])
def test_bad_command_lines_are_refused(argv):
    assert mux16_mismatch.main(["mux16_mismatch"] + argv) == 2


def test_summary_of_a_missing_run_fails(tmp_path):
    (tmp_path / "mux16.sp").write_text(MUX16)
    assert mux16_mismatch.main(["mux16_mismatch", "summary", str(tmp_path / "mux16.sp"),
                                str(tmp_path / "absent"), "20"]) == 1
