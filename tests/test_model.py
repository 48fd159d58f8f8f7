import os
import re
import shutil
import subprocess
import sys

from dataclasses import replace

import numpy as np
import pytest

from benches import model as bench
from measure.data import MeasurementError
from model import squarer
from model.blocks import Attenuator, CellSweeps, DrainEffect, OutputStage, SourceBuffer
from model.channel import Channel, Core
from model.fit import Window, fit_predistortion, fit_squarer

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
GATES = np.round(np.arange(1.5, 2.7001, 0.01), 4)
SOURCES = np.round(np.arange(0.35, 1.0001, 0.025), 4)
WINDOW = Window(gate=2.0, source=0.65, gate_swing=0.16, source_swing=0.13)


def cell_grid(law, lift):
    g, s = np.meshgrid(GATES, SOURCES)
    shorted = law.current(g - s, s)
    raised = lift.lift(g - s, s)
    stronger = replace(lift, k=lift.k / 0.7).lift(g - s, s)
    return CellSweeps(GATES, SOURCES, law.current(g - s + raised, s), shorted, raised, {1 / 0.7: stronger})


# equations

def test_eq22_gives_one_sixth_for_small_theta_and_about_043_at_the_core_bias():
    assert squarer.best_n(1.0, 1.0) == pytest.approx(1 / 6)
    a, b = squarer.bias_factors(0.3, 0.5)
    assert (a, b) == pytest.approx((1.15, 1.3))
    assert squarer.best_n(a, b) == pytest.approx(0.4285, abs=5e-4)


def test_eq10_follows_eqs_2_and_7():
    vx = np.linspace(0.2, 1.0, 9)
    theta = 0.3
    assert squarer.relative_error(vx, theta, 0.0) == pytest.approx(1 / (1 + theta * vx) - 1)
    for n in (0.17, 0.43):
        lifted = squarer.lifted_gate(vx, 0.0, n * theta, theta)
        direct = squarer.square_law(lifted, 2.0, theta) / vx ** 2 - 1
        assert squarer.relative_error(vx, theta, n) == pytest.approx(direct, rel=1e-12, abs=1e-12)


def test_eq19_is_the_ideal_product_without_theta():
    vdx, vdy = np.array([0.1, -0.2, 0.3]), np.array([0.25, 0.1, -0.3])
    a, b = squarer.bias_factors(0.0, 0.5)
    assert squarer.multiplier_current(vdx, vdy, 3e-4, 0.0, 0.4, a, b) == pytest.approx(3e-4 * vdx * vdy)


def test_the_wide_law_reduces_to_eq2():
    law = squarer.SquarerLaw(beta=1e-4, vt0=0.5, theta=0.2)
    vgs = np.linspace(0.7, 1.4, 8)
    assert law.current(vgs, 0.3) == pytest.approx(squarer.square_law(vgs - 0.5, 1e-4, 0.2))


# fits

@pytest.mark.parametrize("theta", [0.3, -0.2])
def test_the_fit_recovers_beta_vt_and_theta(theta):
    truth = squarer.SquarerLaw(beta=80e-6, vt0=0.55, theta=theta, gamma=0.6)
    lift = squarer.Predistortion(k=0.2, vt0=0.45, theta1=0.1, gamma=0.8)
    found = fit_squarer(cell_grid(truth, lift), WINDOW, squarer.thermal_voltage(27), full=False).law
    assert found.beta == pytest.approx(80e-6, rel=1e-3)
    assert found.vt0 == pytest.approx(0.55, abs=1e-3)
    assert found.theta == pytest.approx(theta, abs=3e-3)
    assert found.gamma == pytest.approx(0.6, abs=3e-3)


def test_the_lift_fit_recovers_k():
    truth = squarer.SquarerLaw(beta=80e-6, vt0=0.55, theta=0.1, gamma=0.6)
    lift = squarer.Predistortion(k=0.2, vt0=0.45, theta1=0.1, gamma=0.8)
    found = fit_predistortion(cell_grid(truth, lift), WINDOW)
    assert found.law.k == pytest.approx(0.2, rel=1e-3)
    assert found.law.vt0 == pytest.approx(0.45, abs=1e-3)
    assert found.rms < 1e-6


# prediction

def ideal_core():
    law = squarer.SquarerLaw(beta=2e-4, vt0=0.9, theta=0.0)
    levels = np.linspace(1.5, 2.5, 101)
    load = np.full(levels.size, 40e-6)
    buffer = SourceBuffer(levels, levels - 1.35, load, levels - 1.35, load + 10e-6)
    drain = DrainEffect([1.0, 2.0], [0.0, 0.0], 2.2)
    return Core(law, lambda gate, source: 0 * gate, buffer, drain, lambda iop, ion: (0 * iop + 2.2, 0 * ion + 2.2))


def linear_output(transresistance=5e4):
    common = np.arange(20e-6, 70.1e-6, 5e-6)
    difference = np.arange(-30e-6, 30.1e-6, 1e-6)
    vout = np.tile(transresistance * difference, (common.size, 1))
    pins = np.full(vout.shape, 2.2)
    return OutputStage(common, difference, vout, pins, pins)


def attenuator(cubic, gain=0.32):
    differential = np.linspace(-1.1, 1.1, 221)
    shaped = gain * (differential - cubic * differential ** 3)
    return Attenuator(differential, 2.0 - shaped / 2, 2.0 + shaped / 2)


def test_an_attenuator_cubic_moves_the_prediction_by_the_expected_amount():
    # square-law core: OUT - VREF = Rf beta gain^2 f(X) f(Y) with f(v) = v - c v^3
    straight = Channel(attenuator(0.0), ideal_core(), linear_output())
    assert straight.linearity_pct() < 1e-6
    assert straight.gain() == pytest.approx(5e4 * 2e-4 * 0.32 ** 2, rel=1e-6)

    cubic = 0.02
    sweep = np.linspace(-1, 1, 41)
    slope_of_cube = np.sum(sweep ** 4) / np.sum(sweep ** 2)
    expected = 100 * (5e4 * 2e-4 * 0.32 ** 2) * (1 - cubic) * cubic * (1 - slope_of_cube)
    bent = Channel(attenuator(cubic), ideal_core(), linear_output())
    assert bent.linearity_pct() == pytest.approx(expected, rel=1e-3)
    assert Channel(attenuator(2 * cubic), ideal_core(), linear_output()).linearity_pct() > 1.9 * expected


def test_the_drain_slope_scales_the_cell():
    drain = DrainEffect([1.2, 1.6], [0.01, 0.03], 2.2)
    assert drain.factor(1.4, 2.4) == pytest.approx(1 + 0.02 * 0.2)
    assert drain.factor(1.2, 2.0) == pytest.approx(1 - 0.01 * 0.2)


def test_the_output_stage_keeps_only_its_unclipped_span():
    common = np.arange(20e-6, 70.1e-6, 5e-6)
    difference = np.arange(-30e-6, 30.1e-6, 1e-6)
    vout = np.tile(np.clip(5e4 * difference, -1.3, 1.3), (common.size, 1))
    stage = OutputStage(common, difference, vout, vout, vout)
    assert stage(45e-6, 35e-6) == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        stage(60e-6, 30e-6)


# missing and garbled sweeps

def test_inputs_outside_a_sweep_fail():
    with pytest.raises(MeasurementError):
        attenuator(0.0)(1.2)
    core = ideal_core()
    law = squarer.SquarerLaw(beta=80e-6, vt0=0.55, theta=0.1, gamma=0.6)
    core.lift = cell_grid(law, squarer.Predistortion(k=0.2, vt0=0.45, theta1=0.1)).lift
    core.currents(2.1, 1.9, 2.0, 2.0)
    with pytest.raises(MeasurementError):
        core.currents(2.9, 1.9, 2.0, 2.0)


def test_missing_sweeps_fail(tmp_path):
    for reader in (Attenuator.read, OutputStage.read, SourceBuffer.read, CellSweeps.read):
        with pytest.raises(MeasurementError):
            reader(str(tmp_path))
    with pytest.raises(MeasurementError):
        DrainEffect.read(str(tmp_path), 2.2)
    with pytest.raises(MeasurementError):
        bench.transistor_sweeps(str(tmp_path))


def test_garbled_sweeps_fail(tmp_path):
    shutil.copy(os.path.join(CASES, "model_atten_reversed.txt"), tmp_path / "model_atten.txt")
    with pytest.raises(MeasurementError):
        Attenuator.read(str(tmp_path))
    shutil.copy(os.path.join(CASES, "garbled.txt"), tmp_path / "model_atten.txt")
    with pytest.raises(MeasurementError):
        Attenuator.read(str(tmp_path))
    for level in (20, 25, 30, 35):
        shutil.copy(os.path.join(CASES, "short_row.txt"), tmp_path / f"model_out_c{level}.txt")
    with pytest.raises(MeasurementError):
        OutputStage.read(str(tmp_path))


def test_three_transistor_sweeps_fail(tmp_path):
    for name in bench.SWEEPS[:3]:
        (tmp_path / f"lin_{name}.txt").write_text(" v-sweep vout\n-1 -1\n0 0\n1 1\n")
    with pytest.raises(MeasurementError):
        bench.transistor_sweeps(str(tmp_path))


def test_the_bench_exits_non_zero_without_a_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no core\n.subckt gx_sqcell VDD VSS G S D\n.ends\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_HEADER=str(netlist), SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, "benches/model.py"], cwd=ROOT, env=environment, capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert "lin_gap_pct" not in result.stdout


# netlist copies

def test_the_shorted_and_scaled_copies_are_added_beside_the_cell(case):
    cells = bench.add_cell_copies(case("sqcell_cells.spice"))
    assert ".subckt gx_sqcell_k0 VDD VSS G S D" in cells
    assert cells.count("RK0 G MG 1m") == 1
    original = cells.index("XMK G VSS MG MG sg13_hv_pmos w=3u")
    assert original < cells.index(".subckt gx_sqcell_k0") < cells.index("RK0 G MG 1m")
    for scale, width in ((0.7, "2.1u"), (0.85, "2.55u"), (1.2, "3.6u"), (1.5, "4.5u")):
        name = bench.copy_name(scale)
        body = cells[cells.index(f".subckt {name} VDD VSS G S D"):]
        assert f"XMK G VSS MG MG sg13_hv_pmos w={width} l=2u" in body.split(".ends")[0]
    assert cells.count("XMM D MG S VSS") == 6


def test_the_cell_deck_holds_one_copy_for_each_scaled_triode():
    with open(os.path.join(ROOT, "benches", "model_cell.sp")) as handle:
        deck = handle.read()
    wanted = {bench.copy_name(scale) for scale in bench.WIDTH_SCALES if scale != 1.0}
    assert set(re.findall(r"\bgx_sqcell_w\d+", deck)) == wanted
    for name in wanted:
        assert f"lift_{name[10:]}" in deck


def test_the_extracted_core_is_told_from_the_schematic(case):
    assert bench.core_is_extracted(case("core_extracted.spice"))
    assert not bench.core_is_extracted(case("core_schematic.spice"))
    with pytest.raises(MeasurementError):
        bench.core_is_extracted(case("sqcell_cells.spice"))


def test_the_channel_deck_reads_no_schematic_core(tmp_path):
    with open(bench.channel_deck(str(tmp_path))) as handle:
        deck = handle.read()
    assert bench.CORE_SCHEMATIC not in deck
    assert bench.CHANNEL_INCLUDE not in deck
    assert "Xdut vdd 0 vddd en xp xn yp yn vref out goomix" in deck
    assert "wrdata lin_y_xneg.txt vout" in deck
