"""Tests of the specification table."""

import pytest

from casweep import measure, spectable

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write(tmp_path, rows):
    path = tmp_path / "table.md"
    path.write_text(HEADER + "".join(rows))
    return path


def test_rows_take_their_netlist_from_the_testbench(tmp_path):
    path = write(tmp_path, [
        "| total power | at most 8 | 7.59 | mW | typ | 7.59 | 7.59 | met on the schematic |\n",
        "| trim step at the track-and-hold input | at least 1.8, at most 6 | 2.26 | mV | slow_cold | 2.26 | 3.79 | met on the schematic |\n",
        "| largest step, stretch goal of 62.5 + 8 ps | at most 70.5 | 71.5 | ps | fast_cold | 66.5 | 71.5 | missed on the schematic (stretch) |\n",
    ])
    rows = spectable.source_rows(spectable.read_table(path), spectable.rows_by_about())
    assert [row["From"] for row in rows] == ["schematic with pi_core extracted, logic synthesised",
                                             "schematic", "schematic with pi_core extracted"]
    assert [row["Status"] for row in rows] == ["met", "met", "missed (stretch)"]
    assert spectable.markdown(rows).splitlines()[2].startswith("| total power | at most 8 | 7.59 |")
    assert "     - missed (stretch)" in spectable.rst(rows)


def test_every_row_of_the_configuration_has_a_netlist():
    for figure in spectable.rows_by_about().values():
        assert figure.split(".", 1)[0] in spectable.SOURCES


@pytest.mark.parametrize("status, expected", [("not measured", "not measured"),
                                              ("measured on the schematic (stretch)", "measured (stretch)"),
                                              ("met", "met")])
def test_verdict(status, expected):
    assert spectable.verdict(status) == expected


def test_unknown_row_status_or_header_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="not in the configuration"):
        spectable.source_rows(spectable.read_table(write(tmp_path, ["| nothing | - | 1 | | typ | 1 | 1 | met |\n"])),
                              spectable.rows_by_about())
    with pytest.raises(measure.MeasureError, match="unknown status"):
        spectable.verdict("passed")
    (tmp_path / "bad.md").write_text("| Row | Worst |\n|---|---|\n| a | 1 |\n")
    with pytest.raises(measure.MeasureError, match="header"):
        spectable.read_table(tmp_path / "bad.md")
    with pytest.raises(measure.MeasureError):
        spectable.read_table(tmp_path / "absent.md")
    with pytest.raises(measure.MeasureError, match="cells"):
        spectable.read_table(write(tmp_path, ["| total power | at most 8 | 7.59 |\n"]))
