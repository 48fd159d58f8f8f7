"""model: block sweeps, squarer fit and the channel's predicted linearity against the transistors', at one corner."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches.core import WIDTH_SCALES, scale_triode  # noqa: E402
from benches.lin_k0 import short_predistortion  # noqa: E402
from measure.data import MeasurementError, column, main, read_table, report, run_dir  # noqa: E402
from measure.linearity import worst_deviation_pct  # noqa: E402
from measure.netlist import run_on_copy, subckt_span  # noqa: E402
from model import squarer as equations  # noqa: E402
from model.blocks import Attenuator, CellSweeps, DrainEffect, OutputStage, SourceBuffer  # noqa: E402
from model.channel import Channel, Core  # noqa: E402
from model.fit import Window, fit_predistortion, fit_squarer  # noqa: E402

WORKERS = 2
# pin current at which the cell sweeps hold their drains, near every corner's idle
PIN_CURRENT = 40e-6
CHANNEL_INCLUDE = ".include benches/channel.inc"
CHANNEL_NETLIST = ".include netlist/goomix.spice"
CORE_SCHEMATIC = ".include netlist/gx_core.spice"
SWEEPS = ("x_ypos", "x_yneg", "y_xpos", "y_xneg")


def unchanged(netlist):
    return netlist


def copy_name(scale):
    """The name of gx_sqcell's copy whose triode is SCALE times as wide (k is 1/SCALE times the design's)."""
    return f"gx_sqcell_w{round(100 * scale)}"


def add_cell_copies(netlist):
    """Append gx_sqcell_k0, a copy of gx_sqcell whose triode is shorted, and one copy for each scaled triode."""
    start, end = subckt_span(netlist, "gx_sqcell")
    header = list(re.finditer(r"^\.subckt\s+gx_sqcell\b.*$", netlist[:start], re.IGNORECASE | re.MULTILINE))[-1]
    cell = netlist[header.start():end] + ".ends\n"
    copies = [("gx_sqcell_k0", short_predistortion(cell))]
    copies += [(copy_name(scale), scale_triode(cell, scale)) for scale in WIDTH_SCALES if scale != 1.0]
    for name, text in copies:
        netlist += "\n" + re.sub(r"^\.subckt\s+gx_sqcell\b", f".subckt {name}", text, count=1, flags=re.IGNORECASE)
    return netlist


def core_is_extracted(netlist):
    """True where gx_core holds transistors, as its extraction does, rather than gx_sqcell instances."""
    start, end = subckt_span(netlist, "gx_core")
    body = netlist[start:end]
    return bool(re.search(r"\bsg13_hv_nmos\b", body)) and not re.search(r"\bgx_sqcell\b", body)


def channel_deck(folder):
    """benches/lin.sp written out whole with the channel's levels, less the hand-written gx_core.

    The sign-off netlist holds gx_core as the sign-off simulates it, extracted from its layout, so the
    schematic copy must not be read at all.
    """
    texts = []
    for path, line in (("benches/lin.sp", CHANNEL_INCLUDE), ("benches/channel.inc", CHANNEL_NETLIST),
                       ("netlist/goomix.spice", CORE_SCHEMATIC)):
        with open(path) as handle:
            text = handle.read()
        if text.count(line) != 1:
            raise MeasurementError(f"{path} does not hold '{line}' exactly once")
        texts.append(text)
    deck, fixture, channel = texts
    channel = channel.replace(CORE_SCHEMATIC, "* gx_core comes from the cells")
    path = os.path.join(folder, "model_lin_deck.sp")
    with open(path, "w") as handle:
        handle.write(deck.replace(CHANNEL_INCLUDE, fixture.replace(CHANNEL_NETLIST, channel)))
    return path


def transistor_sweeps(folder):
    sweeps = []
    for name in SWEEPS:
        table = read_table(os.path.join(folder, f"lin_{name}.txt"))
        sweeps.append((table[next(iter(table))], column(table, "vout")))
    return sweeps


def simulate(jobs):
    """Run (name, title, edit, deck, params) jobs two at a time; the first failure raises."""
    with ThreadPoolExecutor(WORKERS) as pool:
        running = [pool.submit(run_on_copy, *job) for job in jobs]
        for job in running:
            job.result()


def window_of(attenuator, buffer):
    """The squarers' idle levels and full-scale half swings, from the attenuator and buffer curves."""
    outp, outn = attenuator(np.array([-1.0, 0.0, 1.0]))
    gate = (outp[1] + outn[1]) / 2
    levels = np.array([outp[2], gate, outn[2]])
    sources = buffer(levels, buffer.bench_load(levels))
    return Window(gate=gate, source=sources[1], gate_swing=abs(outn[2] - outp[2]) / 2,
                  source_swing=abs(sources[2] - sources[0]) / 2)


def paper_figures(plain, window):
    """Eq. 22's n and the worst E - 1 (eq. 10) over the squarers' overdrive range at n = 0 and at that n."""
    overdrive = window.gate - window.source - float(plain.threshold(window.source))
    best = equations.best_n(*equations.bias_factors(plain.theta, overdrive))
    span = window.gate_swing + window.source_swing
    vx = np.linspace(max(overdrive - span, 0.05), overdrive + span, 81)
    worst = [100 * float(np.max(np.abs(equations.relative_error(vx, plain.theta, n)))) for n in (0.0, best)]
    return overdrive, best, worst


def k_sweep(core, cells, folder):
    """The core's error at the core bench's k values, each with its measured lift, and with R shorted.

    The rows go to model_ksweep.txt, as the core bench writes its own.
    """
    rows = []
    design = core.lift
    for strength in tuple(1 / scale for scale in WIDTH_SCALES) + (0.0,):
        core.lift = None if strength == 0 else (lambda gate, source, k=strength: cells.lift(gate, source, k))
        error, swing = core.product_error()
        rows.append((strength, error, swing))
    core.lift = design
    rows.sort()
    with open(os.path.join(folder, "model_ksweep.txt"), "w") as handle:
        handle.write("k_rel err_pct fs_v\n")
        for row in rows:
            handle.write("%.4g %.6g %.6g\n" % row)
    return rows


def _run():
    folder = run_dir()
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        extracted = core_is_extracted(handle.read())
    temperature = float(os.environ["SIGNOFF_TEMP"])

    # gx_out first, because the cell sweeps hold their drains at its pin level
    simulate([("model_out", "goomix model: gx_out", unchanged, "benches/model_out.sp"),
              ("model_atten", "goomix model: gx_atten", unchanged, "benches/model_atten.sp")])
    output = OutputStage.read(folder)
    attenuator = Attenuator.read(folder)
    pin_level = float(np.mean(output.pins(PIN_CURRENT, PIN_CURRENT)))

    simulate([("model_cell", "goomix model: gx_sqcell and gx_ybuf", add_cell_copies, "benches/model_cell.sp",
               {"vpin": f"{pin_level:.4f}"}),
              ("model_lin", "goomix model: lin on the transistors", unchanged, channel_deck(folder))])
    buffer = SourceBuffer.read(folder)
    drain = DrainEffect.read(folder, pin_level)
    cells = CellSweeps.read(folder)

    # fits
    window = window_of(attenuator, buffer)
    thermal = equations.thermal_voltage(temperature)
    plain = fit_squarer(cells, window, thermal, full=False)
    full = fit_squarer(cells, window, thermal, full=True)
    lift = fit_predistortion(cells, window)

    # prediction against the transistors
    core = Core(full.law, cells.lift, buffer, drain, output.pins)
    channel = Channel(attenuator, core, output)
    predicted = channel.linearity_pct()
    measured = worst_deviation_pct(transistor_sweeps(folder))

    rows = k_sweep(core, cells, folder)
    design = next(row for row in rows if row[0] == 1.0)
    shorted = next(row for row in rows if row[0] == 0.0)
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
        ("eq2_beta_ua_v2", 1e6 * plain.law.beta),
        ("eq2_vt_v", plain.law.vt0),
        ("eq2_theta_per_v", plain.law.theta),
        ("eq2_gamma_rtv", plain.law.gamma),
        ("eq2_quarter_ppm", 1e6 * plain.quarter_rms),
        ("k_per_v", lift.law.k),
        ("k_vt_v", lift.law.vt0),
        ("k_theta_per_v", lift.law.theta1),
        ("k_gamma_rtv", lift.law.gamma),
        ("k_fit_uv", 1e6 * lift.rms),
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
