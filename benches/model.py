"""model: block sweeps, squarer fit and the channel's predicted linearity against the transistors' at one corner."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches.core import WIDTH_SCALES  # noqa: E402
from benches.lin_k0 import short_predistortion  # noqa: E402
from measure import linearity  # noqa: E402
from measure.data import MeasurementError, column, main, read_table, report, run_dir  # noqa: E402
from measure.netlist import run_on_copy, subckt_span  # noqa: E402
from model import squarer as equations  # noqa: E402
from model.blocks import Attenuator, CellSweeps, DrainEffect, OutputStage, SourceBuffer  # noqa: E402
from model.channel import Channel, Core  # noqa: E402
from model.fit import Window, fit_predistortion, fit_squarer  # noqa: E402

# two ngspice runs at a time
WORKERS = 2
# pin current at which the cell sweeps hold their drains, near every corner's idle
PIN_CURRENT = 40e-6
CHANNEL_INCLUDE = ".include benches/channel.inc"
CHANNEL_NETLIST = ".include netlist/goomix.spice"
CORE_SCHEMATIC = ".include netlist/gx_core.spice"


def add_shorted_cell(netlist):
    """Append gx_sqcell_k0, a copy of gx_sqcell whose triode resistor is shorted."""
    start, end = subckt_span(netlist, "gx_sqcell")
    header = list(re.finditer(r"^\.subckt\s+gx_sqcell\b.*$", netlist[:start], re.IGNORECASE | re.MULTILINE))[-1]
    cell = short_predistortion(netlist[header.start():end] + ".ends\n")
    cell = re.sub(r"^\.subckt\s+gx_sqcell\b", ".subckt gx_sqcell_k0", cell, count=1, flags=re.IGNORECASE)
    return netlist + "\n" + cell


def core_is_extracted(netlist):
    """True where gx_core holds transistors, as its extraction does, and not gx_sqcell instances."""
    start, end = subckt_span(netlist, "gx_core")
    body = netlist[start:end]
    return bool(re.search(r"\bsg13_hv_nmos\b", body)) and not re.search(r"\bgx_sqcell\b", body)


def channel_deck(folder):
    """benches/lin.sp written out with the channel's levels, less the schematic core.

    The deck's cells come first from the sign-off netlist, which holds gx_core as the sign-off simulates
    it (extracted from its layout), so the hand-written gx_core must not be read at all.
    """
    with open("benches/lin.sp") as handle:
        deck = handle.read()
    with open("benches/channel.inc") as handle:
        fixture = handle.read()
    with open("netlist/goomix.spice") as handle:
        channel = handle.read()
    for text, line, name in ((deck, CHANNEL_INCLUDE, "benches/lin.sp"), (fixture, CHANNEL_NETLIST, "benches/channel.inc"),
                             (channel, CORE_SCHEMATIC, "netlist/goomix.spice")):
        if text.count(line) != 1:
            raise MeasurementError(f"{name} does not hold '{line}' exactly once")
    channel = channel.replace(CORE_SCHEMATIC, "* gx_core comes from the cells")
    deck = deck.replace(CHANNEL_INCLUDE, fixture.replace(CHANNEL_NETLIST, channel))
    path = os.path.join(folder, "model_lin_deck.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path


def transistor_sweeps(folder):
    sweeps = []
    for name in ("x_ypos", "x_yneg", "y_xpos", "y_xneg"):
        table = read_table(os.path.join(folder, f"lin_{name}.txt"))
        sweeps.append((table[next(iter(table))], column(table, "vout")))
    return sweeps


def window_of(attenuator, buffer):
    """The squarers' idle levels and full-scale half swings, from the attenuator and buffer curves."""
    outp, outn = attenuator(np.array([-1.0, 0.0, 1.0]))
    gate = (outp[1] + outn[1]) / 2
    sources = buffer(np.array([outp[2], gate, outn[2]]), buffer.bench_load(np.array([outp[2], gate, outn[2]])))
    return Window(gate=gate, source=sources[1], gate_swing=abs(outn[2] - outp[2]) / 2,
                  source_swing=abs(sources[2] - sources[0]) / 2)


def paper_figures(plain, window):
    """E - 1 over the squarers' overdrive range at n = 0 and at eq. 22's n, with eq. 2's theta."""
    overdrive = window.gate - window.source - float(plain.threshold(window.source))
    a, b = equations.bias_factors(plain.theta, overdrive)
    best = equations.best_n(a, b)
    span = window.gate_swing + window.source_swing
    vx = np.linspace(max(overdrive - span, 0.05), overdrive + span, 81)
    worst = [100 * float(np.max(np.abs(equations.relative_error(vx, plain.theta, n)))) for n in (0.0, best)]
    return overdrive, best, worst


def _run():
    folder = run_dir()
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        extracted = core_is_extracted(handle.read())
    temperature = float(os.environ["SIGNOFF_TEMP"])

    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(run_on_copy, "model_out", "goomix model: gx_out", lambda text: text, "benches/model_out.sp"),
                pool.submit(run_on_copy, "model_atten", "goomix model: gx_atten", lambda text: text, "benches/model_atten.sp")]
        for job in jobs:
            job.result()
    output = OutputStage.read(folder)
    attenuator = Attenuator.read(folder)
    pin_level = float(np.mean(output.pins(PIN_CURRENT, PIN_CURRENT)))

    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(run_on_copy, "model_cell", "goomix model: gx_sqcell and gx_ybuf", add_shorted_cell,
                            "benches/model_cell.sp", {"vpin": f"{pin_level:.4f}"}),
                pool.submit(run_on_copy, "model_lin", "goomix model: the lin bench on the transistors", lambda text: text,
                            channel_deck(folder))]
        for job in jobs:
            job.result()
    buffer = SourceBuffer.read(folder)
    drain = DrainEffect.read(folder, pin_level, source=0.65)
    cells = CellSweeps.read(folder, drain)

    window = window_of(attenuator, buffer)
    thermal = equations.thermal_voltage(temperature)
    plain = fit_squarer(cells, window, thermal, full=False)
    full = fit_squarer(cells, window, thermal, full=True)
    lift = fit_predistortion(cells, window)

    core = Core(full.law, cells.lift, buffer, drain, output.pins)
    channel = Channel(attenuator, core, output)
    predicted = channel.linearity_pct()
    measured = linearity.worst_deviation_pct(transistor_sweeps(folder))

    rows = []
    for scale in WIDTH_SCALES + (None,):
        core.k_scale = 0.0 if scale is None else 1 / scale
        error, swing = core.product_error()
        rows.append((core.k_scale, error, swing))
    core.k_scale = 1.0
    with open(os.path.join(folder, "model_ksweep.txt"), "w") as handle:
        handle.write("k_rel err_pct fs_v\n")
        for row in sorted(rows):
            handle.write("%.4g %.6g %.6g\n" % row)
    design = [row for row in rows if row[0] == 1.0][0]
    shorted = [row for row in rows if row[0] == 0.0][0]
    best = min(rows, key=lambda row: row[1])
    overdrive, n_best, (e_k0, e_best) = paper_figures(plain.law, window)

    figures = [
        ("lin_gap_pct", abs(predicted - measured)),
        ("lin_model_pct", predicted),
        ("lin_transistor_pct", measured),
        ("core_extracted", 1.0 if extracted else 0.0),
        ("gain", channel.gain()),
        ("beta_ua_v2", 1e6 * full.law.beta),
        ("vt_v", full.law.vt0),
        ("theta_per_v", full.law.theta),
        ("theta2_per_v2", full.law.theta2),
        ("theta3_per_v3", full.law.theta3),
        ("gamma_rtv", full.law.gamma),
        ("slope", full.law.slope),
        ("fit_quarter_ppm", 1e6 * full.quarter_rms),
        ("k_per_v", lift.law.k),
        ("k_vt_v", lift.law.vt0),
        ("k_theta_per_v", lift.law.theta1),
        ("k_gamma_rtv", lift.law.gamma),
        ("k_fit_uv", 1e6 * lift.quarter_rms),
        ("eq2_beta_ua_v2", 1e6 * plain.law.beta),
        ("eq2_vt_v", plain.law.vt0),
        ("eq2_theta_per_v", plain.law.theta),
        ("eq2_gamma_rtv", plain.law.gamma),
        ("eq2_quarter_ppm", 1e6 * plain.quarter_rms),
        ("overdrive_v", overdrive),
        ("n_best", n_best),
        ("e_k0_pct", e_k0),
        ("e_best_pct", e_best),
        ("core_pct", design[1]),
        ("core_k0_pct", shorted[1]),
        ("core_best_pct", best[1]),
        ("best_k_rel", best[0]),
    ]
    with open(os.path.join(folder, "model_figures.txt"), "w") as handle:
        for name, value in figures:
            handle.write(f"{name} = {value:.6g}\n")
    for name, value in figures:
        report(name, value)


if __name__ == "__main__":
    main(_run)
