"""Burst of enables from the logic: settling before ready, and the bias reference after each enable."""

import argparse
import os

import numpy as np

from measure.data import MeasurementError, column, main, read_table, report, run_dir
from measure.settle import BAND, settling_time

CLOCK_PERIOD = 100e-9
WAKE_CYCLES = 40
# a full wake lasts past ready; anything shorter must never raise it
FULL_WAKE = 3e-6
IREF_DELAY = 2e-6
# an enable of 1 to 2 us has its reference current read just before en falls
IREF_SHORTEST = 1e-6
IREF_GUARD = 20e-9
# ready is en gated by the wake flag, so its fall is a few gate delays from en's
READY_FALL_SLACK = 10e-9


def pulses(time, value):
    """(start, end) of every high pulse, with edges interpolated at half swing."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    low, high = value.min(), value.max()
    if high - low <= 0:
        return []
    level = (low + high) / 2
    above = value >= level
    if above[0] or above[-1]:
        raise MeasurementError("a logic signal is high at the start or the end of the record")
    edges = np.nonzero(above[1:] != above[:-1])[0]
    crossings = []
    for index in edges:
        t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
        crossings.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return list(zip(crossings[0::2], crossings[1::2]))


def check_ready(enables, readies):
    """Full wakes as (en rise, ready rise, en fall): ready rises WAKE_CYCLES clocks after en and falls with it."""
    for rise, _ in readies:
        if not any(start <= rise < end for start, end in enables):
            raise MeasurementError(f"ready rose at {rise * 1e6:.3f} us with en low")
    wakes = []
    for start, end in enables:
        inside = [pulse for pulse in readies if start <= pulse[0] < end]
        if end - start < FULL_WAKE:
            if inside:
                raise MeasurementError(f"ready rose in the {(end - start) * 1e6:.2f} us enable at {start * 1e6:.3f} us")
            continue
        if len(inside) != 1:
            raise MeasurementError(f"{len(inside)} ready pulses in the wake at {start * 1e6:.3f} us")
        rise, fall = inside[0]
        if abs(rise - start - WAKE_CYCLES * CLOCK_PERIOD) > CLOCK_PERIOD / 4:
            raise MeasurementError(f"ready rose {(rise - start) * 1e6:.3f} us after en at {start * 1e6:.3f} us")
        if abs(fall - end) > READY_FALL_SLACK:
            raise MeasurementError(f"ready fell {(fall - end) * 1e9:.1f} ns from en at {end * 1e6:.3f} us")
        wakes.append((start, rise, end))
    return wakes


def settling_times(time, vout, wakes, band=BAND):
    """For each wake, time from en until the output stays within band of its value when en falls."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    settles = []
    for start, _, end in wakes:
        window = (time >= start) & (time < end)
        if np.count_nonzero(window) < 3:
            raise MeasurementError(f"too few points in the wake at {start * 1e6:.3f} us")
        first = time[window][0]
        settles.append(first - start + settling_time(time[window], vout[window], first, band))
    return settles


def ready_margin(wakes, settles):
    """Smallest time from the output settling to ready rising, over the wakes."""
    if not wakes or len(wakes) != len(settles):
        raise MeasurementError("no settling time for every wake")
    return min(rise - start - settle for (start, rise, _), settle in zip(wakes, settles))


def iref_after(time, iref, enables, delay=IREF_DELAY):
    """Reference current delay after each enable, or just before en falls for one of 1 us up to delay."""
    values = [float(np.interp(start + min(delay, end - start - IREF_GUARD), time, iref))
              for start, end in enables if end - start > IREF_SHORTEST]
    if not values:
        raise MeasurementError(f"no enable lasts {IREF_SHORTEST * 1e6:g} us")
    return values


def _run():
    parser = argparse.ArgumentParser()
    parser.add_argument("--enables", type=int, required=True)
    parser.add_argument("--wakes", type=int, required=True)
    expected = parser.parse_args()

    table = read_table(os.path.join(run_dir(), "burst_wave.txt"))
    time = column(table, "time")
    enables = pulses(time, column(table, "ven"))
    readies = pulses(time, column(table, "vready"))
    if len(enables) != expected.enables:
        raise MeasurementError(f"{len(enables)} enables, the sequence makes {expected.enables}")
    wakes = check_ready(enables, readies)
    if len(wakes) != expected.wakes:
        raise MeasurementError(f"{len(wakes)} full wakes, the sequence makes {expected.wakes}")

    settles = settling_times(time, column(table, "vout"), wakes)
    iref = np.minimum(column(table, "iref_gm"), column(table, "iref_core"))
    currents = iref_after(time, iref, enables)

    report("ready_margin_us", ready_margin(wakes, settles) * 1e6)
    report("settle_max_us", max(settles) * 1e6)
    report("iref_min_ua", min(currents) * 1e6)


if __name__ == "__main__":
    main(_run)
