"""Settling time: from an edge until a waveform stays within a band of its final value."""

import os

import numpy as np

from measure.data import MeasurementError, column, main, read_table, report, run_dir

BAND = 0.01
EDGE_ENV = "SETTLE_EDGE"


def settling_time(time, value, edge, band, final=None):
    """Time from edge after which value never leaves final +- band."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if edge < time[0] or edge >= time[-1]:
        raise MeasurementError("the edge lies outside the waveform")
    after = time >= edge
    if final is None:
        final = value[-1]
    outside = np.nonzero(after & (np.abs(value - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise MeasurementError("the waveform never settles inside the band")
    return float(time[last + 1] - edge)


def _run():
    table = read_table(os.path.join(run_dir(), "wake_wave.txt"))
    time, vout, enable = column(table, "time"), column(table, "vout"), column(table, "ven")
    rising = np.nonzero((enable[:-1] < 0.5 * enable.max()) & (enable[1:] >= 0.5 * enable.max()))[0]
    if rising.size != 1:
        raise MeasurementError(f"expected one enable edge, found {rising.size}")
    edge = time[rising[0] + 1]
    report("settle_us", settling_time(time, vout, edge, BAND) * 1e6)


if __name__ == "__main__":
    main(_run)
