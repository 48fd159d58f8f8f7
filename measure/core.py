"""The core's product gain and its linearity error in % of its own full-scale difference current."""

import glob
import os

import numpy as np

from measure.data import MeasurementError, column, read_table
from measure.linearity import deviation_pct


def product_gain(x, y, current):
    """Least-squares gain g of current = g x y over a grid that is symmetric in x and y."""
    x, y, current = (np.asarray(v, dtype=float) for v in (x, y, current))
    product = x * y
    norm = np.sum(product * product)
    if x.size < 4 or norm <= 0:
        raise MeasurementError("the gain grid needs four points with a nonzero product")
    return float(np.sum(product * current) / norm)


def full_scale_swing(gain, current):
    """The swing at which the core gives CURRENT at full scale, as the gain loop sets it; the sign of the gain is the core's."""
    if gain == 0 or current <= 0:
        raise MeasurementError(f"no swing gives {current} A with a product gain of {gain}")
    return float(np.sqrt(current / abs(gain)))


def error_pct(sweeps, swing):
    """Worst deviation from a best-fit line over (sweep, current) pairs, in % of the fitted line's value at SWING."""
    if len(sweeps) != 4:
        raise MeasurementError(f"expected four sweeps, found {len(sweeps)}")
    full_scale = 0.0
    for sweep, current in sweeps:
        slope, intercept = np.polyfit(np.asarray(sweep, dtype=float), np.asarray(current, dtype=float), 1)
        full_scale = max(full_scale, abs(slope * swing), abs(slope * swing) - abs(intercept))
    if full_scale <= 0:
        raise MeasurementError("the sweeps carry no signal")
    return max(deviation_pct(sweep, current, full_scale) for sweep, current in sweeps)


def read_sweeps(folder):
    files = sorted(glob.glob(os.path.join(folder, "core_[xy]_*.txt")))
    sweeps = []
    for path in files:
        table = read_table(path)
        sweeps.append((table[next(iter(table))], column(table, "d")))
    return sweeps


def read_gain(folder):
    table = read_table(os.path.join(folder, "core_gain.txt"))
    return product_gain(column(table, "x"), column(table, "y"), column(table, "d"))


def smallest_overdrive(folder):
    """Smallest squarer overdrive in core_vov.txt, the four squarers at the full-scale corners."""
    table = read_table(os.path.join(folder, "core_vov.txt"))
    values = [column(table, f"vov{cell}") for cell in ("11", "22", "12", "21")]
    if any(value.size != 4 for value in values):
        raise MeasurementError("core_vov.txt does not hold the four full-scale corners")
    return float(min(np.min(value) for value in values))


def tracking_pct(by_gate, by_source):
    """Largest difference in % between R with the gate level moved and R with the source moved, at equal Vgs.

    Each argument is (vgs, r); the second is interpolated onto the first's Vgs.
    """
    vgs_gate, r_gate = (np.asarray(v, dtype=float) for v in by_gate)
    vgs_source, r_source = (np.asarray(v, dtype=float) for v in by_source)
    if vgs_gate.size < 3 or vgs_source.size < 3:
        raise MeasurementError("each R sweep needs three points or more")
    order = np.argsort(vgs_source)
    inside = (vgs_gate >= vgs_source[order][0]) & (vgs_gate <= vgs_source[order][-1])
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("the two R sweeps do not overlap in Vgs")
    reference = np.interp(vgs_gate[inside], vgs_source[order], r_source[order])
    return float(100 * np.max(np.abs(r_gate[inside] / reference - 1)))
