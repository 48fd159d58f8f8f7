"""THD of a coherently sampled sine: whole periods resampled on a uniform grid."""

import os

import numpy as np

from measure.data import MeasurementError, column, main, read_table, report, run_dir

FREQUENCY = 100e3
PERIODS = 4
HARMONICS = 9


def coherent_spectrum(time, value, frequency, periods, points_per_period=256):
    """Magnitudes of the last whole periods resampled on a uniform grid; bin `periods` is the fundamental."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    span = periods / frequency
    start = time[-1] - span
    if start < time[0] or np.any(np.diff(time) <= 0):
        raise MeasurementError("the waveform is shorter than the periods asked for, or not in time order")
    count = periods * points_per_period
    grid = start + np.arange(count) * span / count
    samples = np.interp(grid, time, value)
    return np.abs(np.fft.rfft(samples - samples.mean()))


def thd_pct(time, value, frequency, periods, points_per_period=256, harmonics=HARMONICS):
    """THD in % from the last whole periods of a waveform."""
    spectrum = coherent_spectrum(time, value, frequency, periods, points_per_period)
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise MeasurementError("no fundamental")
    bins = [periods * k for k in range(2, harmonics + 2) if periods * k < spectrum.size]
    return 100.0 * np.sqrt(np.sum(spectrum[bins] ** 2)) / fundamental


def _run():
    table = read_table(os.path.join(run_dir(), "thd_wave.txt"))
    report("thd_pct", thd_pct(column(table, "time"), column(table, "vout"), FREQUENCY, PERIODS))


if __name__ == "__main__":
    main(_run)
