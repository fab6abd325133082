"""Steps mismatch summary."""

import sys
from pathlib import Path

import numpy as np

from casweep import measure, plots

TOLERANCE_PS = 25.0


def worst_errors(folder):
    """Each corner's worst step error of every mismatch sample, in sample order."""
    folder = Path(folder)
    if not folder.is_dir():
        raise measure.MeasureError(f"no run folder {folder}")
    corners = {}
    for sample in folder.iterdir():
        match = plots.SAMPLE_FOLDER.match(sample.name)
        if not match:
            continue
        log = sample / "post.log"
        figures = plots.log_figures(log)
        plots.need(figures, ["worst_step_error_ps", "steps_measured"], log)

        # count a run that lost a sampling-clock edge as failing, as the steps bench does
        error = figures["worst_step_error_ps"] if figures["steps_measured"] == 16 else np.inf
        corners.setdefault(match["corner"], []).append((int(match["seed"]), error))
    if not corners:
        raise measure.MeasureError(f"no mismatch samples under {folder}")
    return {corner: np.array([error for _, error in sorted(samples)])
            for corner, samples in sorted(corners.items())}


def summary(errors):
    finite = errors[np.isfinite(errors)]
    return {"samples": errors.size,
            "within": int(np.count_nonzero(errors <= TOLERANCE_PS)),
            "mean_ps": float(finite.mean()) if finite.size else np.nan,
            "sigma_ps": float(finite.std(ddof=1)) if finite.size > 1 else np.nan,
            "worst_ps": float(errors.max())}


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m casweep.mismatch RUN/spec/steps", file=sys.stderr)
        return 2
    try:
        corners = worst_errors(argv[1])
    except measure.MeasureError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    print(f"{'corner':<10} {'samples':>7} {'within 25 ps':>12} {'mean (ps)':>9} {'sigma (ps)':>10} "
          f"{'worst (ps)':>10}  failing samples (ps)")
    for corner, errors in corners.items():
        figures = summary(errors)
        failing = ", ".join(f"{error:.1f}" for error in errors[errors > TOLERANCE_PS])
        print(f"{corner:<10} {figures['samples']:>7} {figures['within']:>12} {figures['mean_ps']:>9.2f} "
              f"{figures['sigma_ps']:>10.2f} {figures['worst_ps']:>10.2f}  {failing or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
