"""Phase margin of a loop closed inside a cell, from the overshoot of its step response."""

import glob
import math
import os
import sys

import numpy as np

from measure.data import MeasurementError, column, main, read_table, report, run_dir


def damping_from_overshoot(overshoot):
    """Damping of the second-order loop that overshoots by this fraction, exp(-pi zeta / sqrt(1 - zeta^2)).

    A response without overshoot gives zeta = 1, so the margin reported from it is a lower bound.
    """
    if overshoot < 0:
        raise MeasurementError("negative overshoot")
    if overshoot == 0:
        return 1.0
    log = math.log(overshoot)
    return min(1.0, -log / math.sqrt(math.pi ** 2 + log ** 2))


def phase_margin_deg(zeta):
    """Phase margin of a second-order loop, atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2))."""
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def overshoot_of_step(time, value, edge):
    """Overshoot of a step after edge, as a fraction of the step, with the step's sign taken from the data."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    before = value[time < edge]
    after = value[time >= edge]
    if before.size == 0 or after.size < 3:
        raise MeasurementError("the step edge lies outside the waveform")
    initial, final = before[-1], after[-1]
    step = final - initial
    if abs(step) < 1e-9:
        raise MeasurementError("the response has no step")
    peak = np.max((after - initial) / step)
    return max(0.0, peak - 1.0)


def _run():
    if len(sys.argv) != 4:
        raise MeasurementError("usage: python3 -m measure.margin PREFIX EDGE_SECONDS FIGURE")
    prefix, edge, figure = sys.argv[1], float(sys.argv[2]), sys.argv[3]
    files = sorted(glob.glob(os.path.join(run_dir(), f"{prefix}_*.txt")))
    if not files:
        raise MeasurementError(f"no step responses {prefix}_*.txt")
    margins = []
    for path in files:
        table = read_table(path)
        overshoot = overshoot_of_step(column(table, "time"), column(table, "vstep"), edge)
        margins.append(phase_margin_deg(damping_from_overshoot(overshoot)))
    report(figure, min(margins))


if __name__ == "__main__":
    main(_run)
