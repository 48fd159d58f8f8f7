"""Linearity error: the largest deviation from a best-fit line, in % of full scale."""

import glob
import os

import numpy as np

from measure.data import MeasurementError, column, main, read_table, report, run_dir


def deviation_pct(sweep, out, full_scale=1.0):
    """Largest distance of out from its least-squares line through sweep, in % of full_scale."""
    sweep = np.asarray(sweep, dtype=float)
    out = np.asarray(out, dtype=float)
    if sweep.size < 3 or sweep.size != out.size:
        raise MeasurementError("a linearity sweep needs at least three points and equal lengths")
    slope, intercept = np.polyfit(sweep, out, 1)
    residual = out - (slope * sweep + intercept)
    return 100.0 * np.max(np.abs(residual)) / full_scale


def worst_deviation_pct(sweeps, full_scale=1.0):
    """Worst deviation over several (sweep, out) pairs."""
    if not sweeps:
        raise MeasurementError("no sweeps to judge")
    return max(deviation_pct(sweep, out, full_scale) for sweep, out in sweeps)


def own_full_scale(sweeps):
    """The largest swing of the fitted lines over their sweeps, for a channel whose gain is not the design's."""
    swing = 0.0
    for sweep, out in sweeps:
        slope, _ = np.polyfit(np.asarray(sweep, dtype=float), np.asarray(out, dtype=float), 1)
        swing = max(swing, abs(slope) * np.max(np.abs(sweep)))
    if swing <= 0:
        raise MeasurementError("the sweeps carry no signal")
    return swing


def main_report(folder, own_scale=False):
    """err_pct in % of the 1 V full scale, or with OWN_SCALE in % of the channel's own full-scale swing."""
    files = sorted(glob.glob(os.path.join(folder, "lin_*.txt")))
    if len(files) != 4:
        raise MeasurementError(f"expected four sweeps lin_*.txt, found {len(files)}")
    sweeps = []
    for path in files:
        table = read_table(path)
        names = list(table)
        sweeps.append((table[names[0]], column(table, "vout")))
    report("err_pct", worst_deviation_pct(sweeps, own_full_scale(sweeps) if own_scale else 1.0))


def _run():
    main_report(run_dir())


if __name__ == "__main__":
    main(_run)
