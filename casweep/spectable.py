"""Specification table for the README and the datasheet."""

import sys
import tomllib
from pathlib import Path

from casweep import measure

CONFIG = Path("signoff/casweep.toml")
COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")

# netlist behind each testbench's figures
SOURCES = {
    "steps": "schematic with pi_core extracted",
    "locate": "schematic with pi_core extracted",
    "power": "schematic with pi_core extracted, logic synthesised",
    "model": "model, from the schematic with pi_core extracted",
    "prediction": "model, from the schematic with pi_core extracted",
    "cal": "schematic",
    "hold": "schematic",
    "trim": "schematic",
    "logic": "RTL in Icarus",
    "flow": "routed logic",
}


def rows_by_about(config=CONFIG):
    """Each row's figure, keyed by its description, from a configuration and its includes."""
    config = Path(config)
    if not config.is_file():
        raise measure.MeasureError(f"no configuration {config}")
    data = tomllib.loads(config.read_text())
    rows = {}
    for include in [data.get("include")] if isinstance(data.get("include"), str) else data.get("include", []):
        rows.update(rows_by_about(include))
    for row in data.get("spec", []):
        rows[row["about"]] = row["figure"]
    return rows


def read_table(path):
    """Rows of signoff's spec/table.md as dictionaries."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"no table {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or tuple(cell.strip() for cell in lines[0].strip("|").split("|")) != COLUMNS:
        raise measure.MeasureError(f"{path} does not start with signoff's table header")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(COLUMNS):
            raise measure.MeasureError(f"{path}: a row has {len(cells)} cells: {line}")
        rows.append(dict(zip(COLUMNS, cells)))
    return rows


def verdict(status):
    """met, missed, measured or not measured, without signoff's netlist words."""
    for word in ("not measured", "missed", "met", "measured"):
        if status.startswith(word):
            return word + (" (stretch)" if "stretch" in status else "")
    raise measure.MeasureError(f"unknown status {status!r}")


def source_rows(table, abouts):
    rows = []
    for row in table:
        if row["Row"] not in abouts:
            raise measure.MeasureError(f"row {row['Row']!r} is not in the configuration")
        bench = abouts[row["Row"]].split(".", 1)[0]
        if bench not in SOURCES:
            raise measure.MeasureError(f"no netlist is known for the {bench} testbench")
        rows.append({"Row": row["Row"], "Limit": row["Limit"], "Worst": row["Worst"],
                     "Unit": row["Unit"], "Where": row["Where"],
                     "Status": verdict(row["Status"]), "From": SOURCES[bench]})
    return rows


def markdown(rows):
    names = ("Row", "Limit", "Worst", "Unit", "Where", "Status", "From")
    lines = ["| " + " | ".join(names) + " |", "|" + "---|" * len(names)]
    lines += ["| " + " | ".join(row[name] for name in names) + " |" for row in rows]
    return "\n".join(lines)


def rst(rows):
    names = ("Row", "Limit", "Worst", "Unit", "Where", "Status", "From")
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 34 12 10 7 14 10 13", ""]
    for values in [dict(zip(names, names))] + rows:
        for index, name in enumerate(names):
            text = values[name].replace("%", "\\%") if name == "Unit" else values[name]
            lines.append(("   * - " if index == 0 else "     - ") + text if text else
                         ("   * -" if index == 0 else "     -"))
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3 or argv[1] not in ("markdown", "rst"):
        print("usage: python3 -m casweep.spectable {markdown|rst} RUN/spec/table.md", file=sys.stderr)
        return 2
    try:
        rows = source_rows(read_table(argv[2]), rows_by_about())
    except measure.MeasureError as error:
        print(f"spectable: {error}", file=sys.stderr)
        return 1
    print(markdown(rows) if argv[1] == "markdown" else rst(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
