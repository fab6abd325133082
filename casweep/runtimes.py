"""Testbench run times."""

import sys
from pathlib import Path

from casweep import measure

# Each run folder holds its deck or command line, written as the run starts, and its log,
# written as it ends; a post script adds its own pair.
STARTS = ("run.log.cmd", "command.log.cmd")
ENDS = ("post.log", "run.log", "command.log")


def run_span_s(folder):
    """Seconds from a run's first command file to its last log."""
    folder = Path(folder)
    starts = [folder / name for name in STARTS if (folder / name).is_file()]
    ends = [folder / name for name in ENDS if (folder / name).is_file()]
    if not starts:
        raise measure.MeasureError(f"{folder} has no command file")
    if not ends:
        raise measure.MeasureError(f"{folder} has no log, so the run did not finish")
    start = min(path.stat().st_mtime for path in starts)
    end = max(path.stat().st_mtime for path in ends)
    if end < start:
        raise measure.MeasureError(f"{folder} ends before it starts")
    return end - start


def bench_spans(root):
    """Every finished run's span under a sign-off folder, grouped by the path to its bench.

    A run folder lies at .../spec/BENCH/RUN; the group is everything up to BENCH, so that
    a fault's reruns, which signoff makes in a copy of its own, stay apart from the main run.
    """
    root = Path(root)
    if not root.is_dir():
        raise measure.MeasureError(f"no sign-off folder {root}")
    groups = {}
    for start in sorted(root.rglob("*.log.cmd")):
        folder = start.parent
        if start.name not in STARTS or folder.parent.parent.name != "spec":
            continue
        if start.name == STARTS[1] and (folder / STARTS[0]).is_file():
            continue
        key = str(folder.parent.relative_to(root))
        groups.setdefault(key, []).append(run_span_s(folder))
    if not groups:
        raise measure.MeasureError(f"no testbench runs under {root}")
    return groups


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m casweep.runtimes build/signoff/CONFIG", file=sys.stderr)
        return 2
    try:
        groups = bench_spans(argv[1])
    except measure.MeasureError as error:
        print(f"runtimes: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<50} {'runs':>5} {'least (s)':>9} {'most (s)':>9} {'sum (s)':>9}")
    for key, spans in sorted(groups.items()):
        print(f"{key:<50} {len(spans):>5} {min(spans):>9.0f} {max(spans):>9.0f} {sum(spans):>9.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
