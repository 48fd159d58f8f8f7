import math
import os

import numpy as np
import pytest

from measure import gain, linearity, loopgain, noise_share, settle, thd
from measure.data import MeasurementError, read_table

CASES = os.path.join(os.path.dirname(__file__), "cases")


# linearity

def test_linearity_of_a_straight_line_is_zero():
    sweep = np.linspace(-1, 1, 41)
    assert linearity.deviation_pct(sweep, 0.8 * sweep + 0.1) == pytest.approx(0, abs=1e-9)


def test_linearity_of_a_cubic_has_its_known_deviation():
    # the least-squares line through x + c x^3 on [-1, 1] has slope 1 + 0.6 c, leaving 0.4 c at the ends
    sweep = np.linspace(-1, 1, 2001)
    out = sweep + 0.01 * sweep ** 3
    assert linearity.deviation_pct(sweep, out) == pytest.approx(0.4 * 0.01 * 100, rel=0.01)


def test_linearity_scales_with_full_scale():
    sweep = np.linspace(-1, 1, 201)
    out = sweep + 0.01 * sweep ** 3
    assert linearity.deviation_pct(sweep, out, full_scale=0.5) == pytest.approx(2 * linearity.deviation_pct(sweep, out))


def test_linearity_takes_the_worst_sweep_in_either_order():
    sweep = np.linspace(-1, 1, 201)
    small = (sweep, sweep + 0.001 * sweep ** 3)
    large = (sweep, sweep + 0.02 * sweep ** 3)
    assert linearity.worst_deviation_pct([small, large]) == linearity.worst_deviation_pct([large, small])
    assert linearity.worst_deviation_pct([small, large]) == linearity.deviation_pct(*large)


def test_linearity_refuses_too_short_a_sweep():
    with pytest.raises(MeasurementError):
        linearity.deviation_pct([0, 1], [0, 1])


# gain

def _grid(k, offset=0.0):
    x, y = np.meshgrid([-1.0, 0.0, 1.0], [-1.0, 0.0, 1.0])
    x, y = x.ravel(), y.ravel()
    return x, y, k * x * y + offset


def test_gain_of_an_exact_product():
    assert gain.fit_gain(*_grid(0.97)) == pytest.approx(0.97)


def test_gain_keeps_its_sign():
    assert gain.fit_gain(*_grid(-1.0)) == pytest.approx(-1.0)


def test_gain_ignores_an_offset():
    assert gain.fit_gain(*_grid(1.02, offset=0.03)) == pytest.approx(1.02)


def test_gain_needs_a_product():
    with pytest.raises(MeasurementError):
        gain.fit_gain([0, 0], [1, -1], [0.1, 0.2])


def test_smallest_overdrive_takes_only_the_corners_in_either_order():
    x, y, _ = _grid(1.0)
    low = np.where(np.abs(x * y) == 1, 0.3, 0.05)
    high = np.full(9, 0.5)
    assert gain.smallest_overdrive(x, y, [low, high]) == pytest.approx(0.3)
    assert gain.smallest_overdrive(x, y, [high, low]) == pytest.approx(0.3)


# thd

def _sine(harmonics, periods=6, frequency=100e3, points=3001):
    time = np.linspace(0, periods / frequency, points)
    value = np.sin(2 * math.pi * frequency * time)
    for order, amplitude in harmonics.items():
        value += amplitude * np.sin(2 * math.pi * order * frequency * time + 0.3)
    return time, value


def test_thd_of_a_known_third_harmonic():
    time, value = _sine({3: 0.01})
    assert thd.thd_pct(time, value, 100e3, 4) == pytest.approx(1.0, rel=0.02)


def test_thd_adds_harmonics_in_power():
    time, value = _sine({2: 0.003, 3: 0.004})
    assert thd.thd_pct(time, value, 100e3, 4) == pytest.approx(0.5, rel=0.02)


def test_thd_of_a_clean_sine_is_small():
    time, value = _sine({})
    assert thd.thd_pct(time, value, 100e3, 4) < 0.01


def test_thd_refuses_too_short_a_record():
    time, value = _sine({}, periods=2)
    with pytest.raises(MeasurementError):
        thd.thd_pct(time, value, 100e3, 4)


# settling

def test_settling_of_a_first_order_step():
    tau = 100e-9
    time = np.linspace(0, 5e-6, 50001)
    edge = 1e-6
    value = np.where(time < edge, 0.0, 1.0 - np.exp(-(time - edge) / tau))
    expected = tau * math.log(1 / 0.01)
    assert settle.settling_time(time, value, edge, 0.01, final=1.0) == pytest.approx(expected, rel=0.01)


def test_settling_counts_from_the_edge_given():
    tau = 100e-9
    time = np.linspace(0, 5e-6, 50001)
    value = np.where(time < 2e-6, 0.0, 1.0 - np.exp(-(time - 2e-6) / tau))
    late = settle.settling_time(time, value, 2e-6, 0.01, final=1.0)
    early = settle.settling_time(time, value, 1e-6, 0.01, final=1.0)
    assert early == pytest.approx(late + 1e-6, rel=0.01)


def test_settling_sees_a_late_excursion():
    time = np.linspace(0, 5e-6, 5001)
    value = np.ones_like(time)
    value[(time > 3e-6) & (time < 3.1e-6)] = 1.05
    assert settle.settling_time(time, value, 1e-6, 0.01) == pytest.approx(2.1e-6, abs=2e-9)


def test_settling_refuses_an_edge_outside_the_record():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        settle.settling_time(time, np.ones(11), 2e-6, 0.01)


# reading results

def test_reading_a_garbled_table_fails():
    with pytest.raises(MeasurementError):
        read_table(os.path.join(CASES, "garbled.txt"))


def test_reading_a_short_row_fails():
    with pytest.raises(MeasurementError):
        read_table(os.path.join(CASES, "short_row.txt"))


def test_reading_a_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(str(tmp_path / "absent.txt"))


# loop margins

def _two_pole_loop(gain, first, second, frequency):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_margins_of_a_two_pole_loop():
    frequency = np.logspace(2, 10, 4001)
    loop = _two_pole_loop(1000, 1e4, 1e7, frequency)
    phase_margin, gain_margin, crossing = loopgain.margins(frequency, loop)
    # unity gain near 1e7 Hz * 0.786, where the second pole gives about 52 degrees of margin
    expected_crossing = 7.86e6
    assert crossing == pytest.approx(expected_crossing, rel=0.02)
    assert phase_margin == pytest.approx(90 - math.degrees(math.atan(expected_crossing / 1e7)), abs=0.5)
    assert gain_margin == math.inf


def test_gain_margin_of_a_three_pole_loop():
    frequency = np.logspace(2, 10, 8001)
    loop = _two_pole_loop(100, 1e5, 1e7, frequency) / (1 + 1j * frequency / 1e8)
    phase_margin, gain_margin, _ = loopgain.margins(frequency, loop)
    # the phase reaches -180 degrees where atan(f/1e5) + atan(f/1e7) + atan(f/1e8) = 180 degrees
    f180 = frequency[np.argmin(np.abs(np.degrees(np.arctan(frequency / 1e5) + np.arctan(frequency / 1e7) + np.arctan(frequency / 1e8)) - 180))]
    expected = -20 * np.log10(abs(_two_pole_loop(100, 1e5, 1e7, f180) / (1 + 1j * f180 / 1e8)))
    assert gain_margin == pytest.approx(expected, abs=0.1)
    assert 0 < phase_margin < 90


def test_margins_refuse_positive_feedback():
    frequency = np.logspace(2, 9, 101)
    with pytest.raises(MeasurementError):
        loopgain.margins(frequency, -_two_pole_loop(1000, 1e4, 1e7, frequency))


def test_margins_refuse_a_loop_below_unity():
    frequency = np.logspace(2, 9, 101)
    with pytest.raises(MeasurementError):
        loopgain.margins(frequency, _two_pole_loop(0.5, 1e4, 1e7, frequency))


# noise shares

def test_noise_shares_count_each_device_once():
    values = noise_share.read_contributions(os.path.join(CASES, "noise_parts.txt"))
    shares = noise_share.shares_pct(values)
    assert shares["xattx"] == pytest.approx(36.0)
    assert shares["xout"] == pytest.approx(36.0)
    assert shares["xcore"] == pytest.approx(16.0)
    assert shares["bench"] == pytest.approx(4.0)


def test_noise_shares_need_the_total(tmp_path):
    path = tmp_path / "parts.txt"
    path.write_text("onoise_rxp = 1e-6\n")
    with pytest.raises(MeasurementError):
        noise_share.read_contributions(str(path))


# worst over several runs, in both orders

def _write_loop(path, loop, frequency):
    with open(path, "w") as handle:
        handle.write("frequency t_re t_im\n")
        for f, t in zip(frequency, loop):
            handle.write(f"{f:.9e} {t.real:.9e} {t.imag:.9e}\n")


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_loop_margin_reports_the_worse_loop_in_either_order(tmp_path, monkeypatch, capsys, order):
    frequency = np.logspace(2, 10, 2001)
    good = _two_pole_loop(1000, 1e4, 1e8, frequency) / (1 + 1j * frequency / 1e9)
    poor = _two_pole_loop(1000, 1e4, 1e7, frequency) / (1 + 1j * frequency / 1e9)
    _write_loop(tmp_path / f"loop_{order[0]}.txt", good, frequency)
    _write_loop(tmp_path / f"loop_{order[1]}.txt", poor, frequency)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["loopgain", "loop"])
    loopgain._run()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_deg"]) == pytest.approx(loopgain.margins(frequency, poor)[0], abs=1e-3)


def test_own_full_scale_follows_the_channel_gain():
    from measure.linearity import own_full_scale
    sweep = np.linspace(-1, 1, 41)
    assert own_full_scale([(sweep, 0.63 * sweep), (sweep, -0.5 * sweep)]) == pytest.approx(0.63)
    assert own_full_scale([(sweep, -0.5 * sweep), (sweep, 0.63 * sweep)]) == pytest.approx(0.63)
    with pytest.raises(MeasurementError):
        own_full_scale([(sweep, 0 * sweep)])


def test_smallest_margin_takes_the_worst_of_squarers_and_sinks():
    from measure.gain import smallest_margin
    names = ("m11", "m22", "m12", "m21", "ms1", "ms2")
    first = {name: np.array([0.5, 0.4, 0.6, 0.45]) for name in names}
    second = dict(first, ms2=np.array([0.5, 0.08, 0.6, 0.45]))
    assert smallest_margin([first, second]) == pytest.approx(0.08)
    assert smallest_margin([second, first]) == pytest.approx(0.08)
    with pytest.raises(MeasurementError):
        smallest_margin([dict(first, m12=np.array([0.5, 0.4]))])
    with pytest.raises(MeasurementError):
        smallest_margin([])
