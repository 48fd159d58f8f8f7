"""Phase and gain margin from a broken-loop gain T(f), worst over several operating points."""

import glob
import os
import sys

import numpy as np

from measure.data import MeasurementError, column, main, read_table, report, run_dir


def margins(frequency, loop_gain):
    """(phase margin in degrees, gain margin in dB, unity-gain frequency) of a loop gain T(f).

    T is taken as positive at low frequency for negative feedback; its phase is unwrapped from there.
    A loop whose phase never reaches -180 degrees above unity gain reports the gain margin at the last
    phase crossing, or infinity where there is none.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the loop gain needs rising frequencies")
    magnitude = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if magnitude[0] <= 0:
        raise MeasurementError("the loop gain is below unity at the lowest frequency")
    if abs(phase[0]) > 90:
        raise MeasurementError("the loop gain is not positive at low frequency: the feedback sign is wrong")
    below = np.nonzero(magnitude < 0)[0]
    if below.size == 0:
        raise MeasurementError("the loop gain never falls below unity")
    k = below[0]
    share = magnitude[k - 1] / (magnitude[k - 1] - magnitude[k])
    crossing = np.exp(np.log(frequency[k - 1]) + share * (np.log(frequency[k]) - np.log(frequency[k - 1])))
    phase_margin = 180 + phase[k - 1] + share * (phase[k] - phase[k - 1])
    gain_margin = np.inf
    for m in range(1, frequency.size):
        if phase[m - 1] > -180 >= phase[m]:
            share = (phase[m - 1] + 180) / (phase[m - 1] - phase[m])
            gain_margin = min(gain_margin, -(magnitude[m - 1] + share * (magnitude[m] - magnitude[m - 1])))
    return phase_margin, gain_margin, crossing


def _run():
    report_margins(run_dir(), sys.argv[1] if len(sys.argv) > 1 else "loop")


def report_margins(folder, prefix):
    """Print the worst phase margin, gain margin and unity-gain frequency of the loop gains PREFIX_*.txt."""
    files = sorted(glob.glob(os.path.join(folder, f"{prefix}_*.txt")))
    if not files:
        raise MeasurementError(f"no loop gains {prefix}_*.txt")
    results = []
    for path in files:
        table = read_table(path)
        results.append(margins(column(table, "frequency"), column(table, "t_re") + 1j * column(table, "t_im")))
    report("pm_deg", min(result[0] for result in results))
    gain_margin = min(result[1] for result in results)
    if not np.isfinite(gain_margin):
        raise MeasurementError("no phase crossing of -180 degrees, so no gain margin was measured")
    report("gm_db", gain_margin)
    report("ugf_mhz", min(result[2] for result in results) / 1e6)


if __name__ == "__main__":
    main(_run)
