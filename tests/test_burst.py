import numpy as np
import pytest

from measure import burst
from measure.data import MeasurementError

STEP = 1e-9


def square(time, pulses, high=1.2):
    return np.where(np.any([(time >= start) & (time < end) for start, end in pulses], axis=0), high, 0.0)


def sequence(ready_delay=4e-6, wake=5e-6):
    """Two full wakes around a short enable, ready raised ready_delay after each full wake's en."""
    time = np.arange(0, 20e-6, STEP)
    enables = [(1e-6, 1e-6 + wake), (7e-6, 7.1e-6), (9e-6, 9e-6 + wake)]
    readies = [(start + ready_delay, end) for start, end in enables if end - start > 3e-6]
    return time, enables, readies


def test_pulse_edges_sit_at_half_swing():
    time = np.arange(0, 1e-6, 1e-9)
    value = np.clip((time - 0.2e-6) / 10e-9, 0, 1) - np.clip((time - 0.6e-6) / 10e-9, 0, 1)
    (start, end), = burst.pulses(time, 1.2 * value)
    assert start == pytest.approx(0.205e-6, abs=1e-10)
    assert end == pytest.approx(0.605e-6, abs=1e-10)


def test_a_signal_high_at_the_start_fails():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(MeasurementError):
        burst.pulses(time, np.where(time < 0.5e-6, 1.2, 0.0))


def test_full_wakes_are_found_and_short_enables_skipped():
    time, enables, readies = sequence()
    found = burst.check_ready(burst.pulses(time, square(time, enables)), burst.pulses(time, square(time, readies)))
    assert len(found) == 2
    assert found[0][1] - found[0][0] == pytest.approx(4e-6, abs=2e-9)


def test_ready_in_a_short_enable_fails():
    with pytest.raises(MeasurementError):
        burst.check_ready([(1e-6, 2.5e-6)], [(2e-6, 2.5e-6)])


def test_ready_a_clock_late_fails():
    with pytest.raises(MeasurementError):
        burst.check_ready([(1e-6, 6e-6)], [(5.1e-6, 6e-6)])


def test_ready_left_high_after_en_fails():
    with pytest.raises(MeasurementError):
        burst.check_ready([(1e-6, 6e-6)], [(5e-6, 6.1e-6)])


def test_ready_with_en_low_fails():
    with pytest.raises(MeasurementError):
        burst.check_ready([(1e-6, 6e-6)], [(5e-6, 6e-6), (7e-6, 7.5e-6)])


def test_settling_of_an_exponential_wake():
    # 1 V final value with a 0.5 us time constant is within 10 mV after 0.5 us * ln(100)
    time = np.arange(0, 8e-6, STEP)
    start, end = 1e-6, 7e-6
    vout = np.where(time >= start, 1 - np.exp(-(time - start) / 0.5e-6), 0.0)
    settle, = burst.settling_times(time, vout, [(start, 5e-6, end)])
    assert settle == pytest.approx(0.5e-6 * np.log(100), abs=5e-9)
    assert burst.ready_margin([(start, 5e-6, end)], [settle]) == pytest.approx(4e-6 - settle, abs=1e-12)


def test_settling_takes_the_final_value_before_en_falls():
    # the output falls back to zero after en; the wake's final value is the one before
    time = np.arange(0, 8e-6, STEP)
    vout = np.where((time >= 1e-6) & (time < 6e-6), 1.0, 0.0)
    settle, = burst.settling_times(time, vout, [(1e-6, 5e-6, 6e-6)])
    assert settle == pytest.approx(0, abs=2 * STEP)


def test_margin_is_the_worst_wake_in_either_order():
    wakes = [(1e-6, 5e-6, 6e-6), (9e-6, 13e-6, 14e-6)]
    assert burst.ready_margin(wakes, [1e-6, 3e-6]) == pytest.approx(1e-6)
    assert burst.ready_margin(wakes, [3e-6, 1e-6]) == pytest.approx(1e-6)


def test_a_late_settling_gives_a_negative_margin():
    assert burst.ready_margin([(1e-6, 5e-6, 6e-6)], [4.5e-6]) == pytest.approx(-0.5e-6)


def test_iref_is_read_two_us_after_each_long_enable():
    time = np.arange(0, 20e-6, STEP)
    iref = np.where(time < 10e-6, 5e-6, 1e-6)
    enables = [(1e-6, 6e-6), (7e-6, 7.1e-6), (9e-6, 14e-6)]
    assert burst.iref_after(time, iref, enables) == pytest.approx([5e-6, 1e-6])
    assert min(burst.iref_after(time, iref, enables[::-1])) == pytest.approx(1e-6)


def test_iref_of_a_dropped_wake_is_read_before_en_falls():
    # a ramp of 1 uA per us from each rise: 1.48 us into a 1.5 us enable, 2 us into a long one
    time = np.arange(0, 20e-6, STEP)
    iref = np.where(time >= 10e-6, time - 10e-6, time - 1e-6)
    enables = [(1e-6, 2.5e-6), (5e-6, 5.2e-6), (10e-6, 16e-6)]
    assert burst.iref_after(time, iref, enables) == pytest.approx([1.48e-6, 2e-6], abs=2e-9)


def test_iref_without_a_long_enable_fails():
    time = np.arange(0, 5e-6, STEP)
    with pytest.raises(MeasurementError):
        burst.iref_after(time, np.ones_like(time), [(1e-6, 1.9e-6)])


def write_wave(folder, time, enables, readies, vout, iref):
    with open(folder / "burst_wave.txt", "w") as handle:
        handle.write("time vout ven vready iref_gm iref_core\n")
        for row in zip(time, vout, square(time, enables), square(time, readies), iref, iref * 1.5):
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")


def test_a_whole_burst_record(tmp_path, monkeypatch, capsys):
    time, enables, readies = sequence()
    on = square(time, enables) > 0
    write_wave(tmp_path, time, enables, readies, np.where(on, 1.0, 0.0), np.where(on, 4e-6, 0.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["burst", "--enables", "3", "--wakes", "2"])
    burst._run()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ready_margin_us"]) == pytest.approx(4.0, abs=0.01)
    assert float(printed["iref_min_ua"]) == pytest.approx(4.0, abs=0.01)


def test_a_burst_with_a_missing_enable_fails(tmp_path, monkeypatch):
    time, enables, readies = sequence()
    on = square(time, enables) > 0
    write_wave(tmp_path, time, enables, readies, np.where(on, 1.0, 0.0), np.where(on, 4e-6, 0.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["burst", "--enables", "4", "--wakes", "2"])
    with pytest.raises(MeasurementError):
        burst._run()


def test_a_missing_or_garbled_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["burst", "--enables", "3", "--wakes", "2"])
    with pytest.raises(MeasurementError):
        burst._run()
    (tmp_path / "burst_wave.txt").write_text("time vout ven\n0 0 0\n1e-9 0.1\n")
    with pytest.raises(MeasurementError):
        burst._run()
