"""mux16's random step error, with mismatch in mux16 alone."""

import json
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from casweep import measure, plots

CONFIG = Path("signoff/casweep.toml")
MUX16 = "mux16"
CORNER = "slow_cold"
STEPS = 16
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
               "rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim"}
# The kit's diodes have no mismatch model.
KIT_DIODES = {"dantenna", "dpantenna", "isolbox", "dpwdnw", "ddnwpsub"}
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_CELL = re.compile(r"sg13g2_\w+$", re.I)
COMMENT = re.compile(r"\s+(?:\$\s|;).*$|^\*.*$")
MISMATCH_OFF = re.compile(r"(?i)\bmm_ok\s*=\s*0\b")
MISMATCH_SET = re.compile(r"(?i)\bmm_ok\s*=\s*\S+")


class CopyError(RuntimeError):
    """A netlist or configuration that cannot be copied without mismatch."""


def logical_lines(text):
    """The lines of a SPICE text, each with the continuation lines that follow it."""
    groups = []
    for line in text.splitlines():
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def split_comment(line):
    match = COMMENT.search(line)
    return (line[:match.start()], line[match.start():]) if match else (line, "")


def element_model(group):
    """The subcircuit that an X line instantiates, or None for any other line."""
    code = " ".join(split_comment(line)[0].lstrip("+") for line in group)
    words = re.sub(r"\s*=\s*", "=", code).split()
    if not words or words[0][0] not in "xX":
        return None
    plain = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    if not plain:
        raise CopyError(f"'{code.strip()}' names no subcircuit")
    return plain[-1]


def subcircuits(text):
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def without_mismatch(text):
    """The text with mm_ok=0 on every kit device, the number of devices, and the other
    subcircuits that it instantiates."""
    lines = []
    devices = 0
    used = set()
    for group in logical_lines(text):
        model = element_model(group)
        if model is None or model.lower() not in KIT_DEVICES:
            if model is not None:
                used.add(model.lower())
            lines += group
            continue
        devices += 1
        code, comment = split_comment(group[-1])
        if any(MISMATCH_SET.search(split_comment(line)[0]) for line in group):
            group = [MISMATCH_SET.sub("mm_ok=0", split_comment(line)[0]) + split_comment(line)[1]
                     for line in group]
        else:
            group = group[:-1] + [code.rstrip() + " mm_ok=0" + comment]
        lines += group
    return "\n".join(lines) + "\n", devices, used


def kit_cell_text(name):
    """The kit's own netlist of one standard cell."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CopyError("PDK_ROOT is not set, so the kit's standard cells cannot be read")
    path = Path(root) / KIT_CELLS
    if not path.is_file():
        raise CopyError(f"no standard-cell netlist {path}")
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b.*?$", path.read_text())
    if not match:
        raise CopyError(f"{path} has no subcircuit {name}")
    return match[0] + "\n"


def cell_sources(config):
    """Where each library cell's netlist comes from: a path, or None for the kit's own."""
    library = config.get("library", {})
    pattern = library.get("schematic")
    entries = {entry["name"]: entry for entry in config.get("cell", [])}
    sources = {}
    for name in library.get("cells", []):
        schematic = entries.get(name, {}).get("schematic", pattern)
        if not schematic:
            if not KIT_CELL.match(name):
                raise CopyError(f"{name} has no schematic")
            sources[name] = None
        else:
            sources[name] = Path(schematic.replace("{cell}", name))
    if MUX16 not in sources:
        raise CopyError(f"the configuration lists no cell {MUX16}")
    return sources


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise CopyError(f"cannot write {value!r} to a configuration")


def toml_text(config):
    """A configuration of plain keys, tables and arrays of tables, written back as TOML."""
    plain = [f"{key} = {toml_value(value)}" for key, value in config.items()
             if not isinstance(value, dict) and not (isinstance(value, list) and value
                                                     and isinstance(value[0], dict))]
    parts = ["\n".join(plain)]
    for key, value in config.items():
        if isinstance(value, dict):
            parts.append("\n".join([f"[{key}]"] + [f"{name} = {toml_value(item)}"
                                                   for name, item in value.items()]))
        elif isinstance(value, list) and value and isinstance(value[0], dict):
            for table in value:
                parts.append("\n".join([f"[[{key}]]"] + [f"{name} = {toml_value(item)}"
                                                         for name, item in table.items()]))
    return "\n\n".join(parts) + "\n"


def write_copies(mux16, out, config_path=CONFIG):
    """Netlists of every cell with mismatch off outside mux16, and a configuration that
    simulates them. The faults and the cells' layouts are left out."""
    config = tomllib.loads(Path(config_path).read_text())
    sources = cell_sources(config)
    folder = Path(out) / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    defined, used = set(), set()
    for name, source in sources.items():
        if name == MUX16:
            text = Path(mux16).read_text()
            print(f"mux16_mismatch: {name} from {mux16}, with its mismatch")
        else:
            original = kit_cell_text(name) if source is None else Path(source).read_text()
            text, devices, called = without_mismatch(original)
            used |= called
            print(f"mux16_mismatch: {name} from {source or 'the kit'}, mismatch off in {devices} devices")
        defined |= subcircuits(text)
        (folder / f"{name}.sp").write_text(text)
    unknown = sorted(used - defined - KIT_DEVICES - KIT_DIODES)
    if unknown:
        raise CopyError("cannot tell whether these subcircuits carry mismatch: " + ", ".join(unknown))

    copy = {key: value for key, value in config.items() if key not in ("cell", "fault")}
    copy["library"] = dict(config["library"], schematic=str(folder / "{cell}.sp"))
    target = Path(out) / "casweep.toml"
    target.write_text(toml_text(copy))
    print(f"mux16_mismatch: wrote {target}")
    return target


def mismatched_devices(text, exempt):
    """Kit devices that keep their mismatch, outside the subcircuits named in exempt."""
    found = []
    inside = []
    for group in logical_lines(text):
        words = split_comment(group[0])[0].split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            inside.append(words[1].lower())
        elif words and words[0].lower() == ".ends" and inside:
            inside.pop()
        model = element_model(group)
        if model is None or model.lower() not in KIT_DEVICES:
            continue
        if not any(MISMATCH_OFF.search(split_comment(line)[0]) for line in group):
            found.append(((inside or ["top level"])[-1], words[0]))
    return [(owner, device) for owner, device in found if owner not in exempt]


def check_run(folder, exempt):
    """Fail unless the run's netlist keeps mismatch in mux16 and in nothing else."""
    texts = []
    for name in ("cells.spice", "run.sp"):
        path = folder / name
        if not path.is_file():
            raise measure.MeasureError(f"no {path}")
        texts.append(path.read_text(errors="replace"))
    text = "\n".join(texts)
    kept = mismatched_devices(text, exempt)
    if kept:
        shown = ", ".join(f"{device} in {owner}" for owner, device in kept[:5])
        raise measure.MeasureError(f"{folder}: {len(kept)} devices outside mux16 keep their "
                                   f"mismatch ({shown})")
    if not [device for device in mismatched_devices(text, set()) if device[0] in exempt]:
        raise measure.MeasureError(f"{folder}: no device in mux16 has its mismatch")


def steps_of(folder):
    log = folder / "post.log"
    figures = plots.log_figures(log)
    measured, = plots.need(figures, ["steps_measured"], log)
    if measured != STEPS:
        raise measure.MeasureError(f"{log} measured {measured:g} steps, not {STEPS}")
    return np.array(plots.need(figures, [f"step{index}_ps" for index in range(STEPS)], log))


def step_differences(folder, expected, corner=CORNER):
    """Each sample's steps less the nominal run's same steps, one row a sample, and the
    samples' folders in order. A run that failed has no figures, so it fails here."""
    folder = Path(folder)
    nominal = folder / corner
    if not nominal.is_dir():
        raise measure.MeasureError(f"no nominal run {nominal}")
    samples = plots.corner_samples(folder, corner)
    if len(samples) != expected:
        raise measure.MeasureError(f"{len(samples)} mismatch samples at {corner} under {folder}, "
                                   f"not {expected}")
    reference = steps_of(nominal)
    rows = np.array([steps_of(sample) - reference for sample in samples])
    return rows, samples


def summary(differences):
    worst = np.abs(differences).max(axis=1)
    return {"sigma_ps": float(differences.std(ddof=1)),
            "worst_sigma_ps": float(worst.std(ddof=1)),
            "largest_ps": float(worst.max())}


def report(folder, mux16, expected, corner=CORNER):
    folder = Path(folder)
    exempt = subcircuits(Path(mux16).read_text())
    differences, samples = step_differences(folder, expected, corner)
    for run in [folder / corner] + samples:
        check_run(run, exempt)
    print(f"mux16 random step error at {corner}, with the kit's mismatch in mux16 ({mux16}) alone")
    print("Every other device has its mismatch off, and pi_core runs from its schematic, not "
          "its extracted netlist.")
    print(f"{len(samples)} samples, each step less the same step of the nominal run.")
    print()
    print(f"{'sample':<24} {'worst (ps)':>10} {'at step':>7}")
    for sample, row in zip(samples, differences):
        step = int(np.abs(row).argmax())
        print(f"{sample.name:<24} {row[step]:>10.2f} {step:>7}")
    print()
    for name, value in summary(differences).items():
        print(f"{name} = {value:.4g}")


def main(argv):
    usage = ("usage: python3 -m casweep.mux16_mismatch copies MUX16 FOLDER\n"
             "       python3 -m casweep.mux16_mismatch summary MUX16 RUN/spec/steps SAMPLES")
    command = argv[1] if len(argv) > 1 else ""
    if (command, len(argv)) not in (("copies", 4), ("summary", 5)) or \
            command == "summary" and not argv[4].isdigit():
        print(usage, file=sys.stderr)
        return 2
    try:
        if command == "copies":
            write_copies(argv[2], argv[3])
        else:
            report(argv[3], argv[2], int(argv[4]))
    except (CopyError, measure.MeasureError, OSError) as error:
        print(f"mux16_mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
