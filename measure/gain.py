"""Four-quadrant gain K, the least-squares fit of Vout - VREF = K X Y."""

import os

import numpy as np

from measure.data import MeasurementError, column, main, read_table, report, run_dir


def fit_gain(x, y, vout):
    x, y, vout = (np.asarray(v, dtype=float) for v in (x, y, vout))
    product = x * y
    norm = np.sum(product * product)
    if norm <= 0:
        raise MeasurementError("the grid has no nonzero product X Y")
    return float(np.sum(product * vout) / norm)


def smallest_overdrive(x, y, overdrives):
    """Smallest squarer overdrive at the four full-scale corners of the input plane."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    corners = (np.abs(np.abs(x) - 1) < 1e-6) & (np.abs(np.abs(y) - 1) < 1e-6)
    if np.count_nonzero(corners) != 4:
        raise MeasurementError("the grid does not hold the four full-scale corners")
    return float(min(np.min(np.asarray(v, dtype=float)[corners]) for v in overdrives))


def smallest_margin(tables):
    """Smallest Vds - Vdsat over every column of every table, each table four corners of the input plane."""
    if not tables:
        raise MeasurementError("no margin tables")
    lowest = np.inf
    for table in tables:
        columns = [column(table, name) for name in ("m11", "m22", "m12", "m21", "ms1", "ms2")]
        if any(values.size != 4 for values in columns):
            raise MeasurementError("a margin table does not hold the four corners of the input plane")
        lowest = min(lowest, min(float(np.min(values)) for values in columns))
    return lowest


def _run():
    table = read_table(os.path.join(run_dir(), "func_grid.txt"))
    x, y, vout = column(table, "x"), column(table, "y"), column(table, "vout")
    if x.size != 9:
        raise MeasurementError(f"the grid has {x.size} points, not 9")
    report("gain", fit_gain(x, y, vout))
    report("vov_min_v", smallest_overdrive(x, y, [column(table, f"vov{ij}") for ij in ("11", "22", "12", "21")]))
    margins = [read_table(os.path.join(run_dir(), f"func_margin_{name}.txt")) for name in ("fs", "over")]
    report("sat_margin_v", smallest_margin(margins))


if __name__ == "__main__":
    main(_run)
