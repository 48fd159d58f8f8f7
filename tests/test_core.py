import numpy as np
import pytest

from measure import core
from measure.data import MeasurementError


def grid(gain):
    x = np.array([-0.05, -0.05, 0.05, 0.05])
    y = np.array([-0.05, 0.05, -0.05, 0.05])
    return x, y, gain * x * y + 3e-6


def test_product_gain_of_a_known_grid_keeps_its_sign():
    assert core.product_gain(*grid(-2.5e-4)) == pytest.approx(-2.5e-4)
    assert core.product_gain(*grid(1.1e-4)) == pytest.approx(1.1e-4)


def test_swing_gives_the_full_scale_current():
    assert core.full_scale_swing(-2.0e-4, 20e-6) == pytest.approx(np.sqrt(0.1))
    with pytest.raises(MeasurementError):
        core.full_scale_swing(0.0, 20e-6)


def test_error_is_in_percent_of_the_own_full_scale():
    sweep = np.linspace(-0.3, 0.3, 21)
    straight = 1e-4 * sweep
    bent = straight + 2e-7 * np.sin(np.pi * sweep / 0.3)
    other = -1e-4 * sweep
    sweeps = [(sweep, bent), (sweep, straight), (sweep, other), (sweep, straight)]
    full_scale = 1e-4 * 0.3
    error = core.error_pct(sweeps, 0.3)
    assert 100 * 1e-7 / full_scale < error < 100 * 2.1e-7 / full_scale
    assert core.error_pct(sweeps[::-1], 0.3) == pytest.approx(error)


def test_three_sweeps_fail():
    sweep = np.linspace(-0.3, 0.3, 21)
    with pytest.raises(MeasurementError):
        core.error_pct([(sweep, sweep)] * 3, 0.3)


def test_smallest_overdrive_and_a_garbled_table(tmp_path):
    rows = ["v-sweep vov11 vov22 vov12 vov21"] + [f"{i} 0.6 0.5 {0.3 + 0.1 * i} 0.7" for i in range(4)]
    (tmp_path / "core_vov.txt").write_text("\n".join(rows) + "\n")
    assert core.smallest_overdrive(str(tmp_path)) == pytest.approx(0.3)
    (tmp_path / "core_vov.txt").write_text("\n".join(rows[:3]) + "\n")
    with pytest.raises(MeasurementError):
        core.smallest_overdrive(str(tmp_path))
    (tmp_path / "core_vov.txt").write_text(rows[0] + "\n1 0.6 x 0.3 0.7\n")
    with pytest.raises(MeasurementError):
        core.smallest_overdrive(str(tmp_path))


def test_missing_sweeps_fail(tmp_path):
    with pytest.raises(MeasurementError):
        core.error_pct(core.read_sweeps(str(tmp_path)), 0.3)


def test_tracking_compares_at_equal_vgs_in_either_order():
    vgs = np.linspace(1.1, 1.4, 11)
    flat = (vgs, 50e3 + 0 * vgs)
    tilted = (vgs[::-1], 50e3 * (1 + 0.2 * (vgs[::-1] - 1.25)))
    assert core.tracking_pct(tilted, flat) == pytest.approx(3.0)
    assert core.tracking_pct(flat, tilted) == pytest.approx(100 * (1 / (1 - 0.03) - 1))
    with pytest.raises(MeasurementError):
        core.tracking_pct((vgs + 1, flat[1]), flat)
