"""Datasheet curves from the run folders of a whole sign-off run of signoff/goomix.toml."""

import glob
import os
import re
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.data import column, read_table  # noqa: E402
from measure.thd import FREQUENCY, PERIODS, coherent_spectrum  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
RUNS = os.path.join("build", "signoff", "goomix")
SWEEPS = {
    "lin_x_ypos.txt": "X swept, Y = +1 V",
    "lin_x_yneg.txt": "X swept, Y = -1 V",
    "lin_y_xpos.txt": "Y swept, X = +1 V",
    "lin_y_xneg.txt": "Y swept, X = -1 V",
}
SIZE = (5.5, 3.6)
DPI = 100


def run_folder(folder, bench, corner):
    path = os.path.join(folder, "spec", bench, corner)
    if not os.path.isdir(path):
        raise SystemExit(f"no run of {bench} at {corner} in {folder}")
    return path


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    print(f"wrote {output}")


# transfer curves and their deviation from the best line
def plot_transfer(runs, output):
    figure, (curves, errors) = plt.subplots(1, 2, figsize=(8.0, 3.6), dpi=DPI)
    for name, label in SWEEPS.items():
        table = read_table(os.path.join(run_folder(runs, "lin", "tt"), name))
        sweep = table[list(table)[0]]
        curves.plot(sweep, column(table, "vout"), label=label)
    curves.set_xlabel("swept input (V differential)")
    curves.set_ylabel("Vout - VREF (V)")
    curves.set_title("transfer at tt", fontsize=9)
    curves.grid(alpha=0.3)
    curves.legend(fontsize=7)

    for corner in CORNERS:
        worst = None
        for name in SWEEPS:
            table = read_table(os.path.join(run_folder(runs, "lin", corner), name))
            sweep = table[list(table)[0]]
            vout = column(table, "vout")
            slope, intercept = np.polyfit(sweep, vout, 1)
            residual = 100.0 * (vout - (slope * sweep + intercept))
            if worst is None or np.max(np.abs(residual)) > np.max(np.abs(worst[1])):
                worst = (sweep, residual)
        errors.plot(worst[0], worst[1], label=corner)
    errors.set_xlabel("swept input (V differential)")
    errors.set_ylabel("deviation from best line (% FS)")
    errors.set_title("worst of the four sweeps at each corner", fontsize=9)
    errors.grid(alpha=0.3)
    errors.legend(fontsize=7)
    save(figure, output)


# output spectrum of the 100 kHz sine, at its harmonics
def plot_thd(runs, output):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    order = np.arange(1, 11)
    for offset, corner in ((-0.12, "tt"), (0.12, "ss_hot")):
        table = read_table(os.path.join(run_folder(runs, "thd", corner), "thd_wave.txt"))
        spectrum = coherent_spectrum(column(table, "time"), column(table, "vout"), FREQUENCY, PERIODS)[order * PERIODS]
        level = 20 * np.log10(np.maximum(spectrum / spectrum[0], 1e-9))
        axes.bar(order + offset, level + 140, bottom=-140, width=0.24, label=corner)
    axes.set_xticks(order)
    axes.set_xlabel("harmonic of 100 kHz")
    axes.set_ylabel("dB below the fundamental")
    axes.set_title("output spectrum, 100 kHz full-scale X, Y = +1 V", fontsize=9)
    axes.set_ylim(-140, 5)
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=8)
    save(figure, output)


# frequency response of both paths
def plot_bandwidth(runs, output):
    figure, (x_path, y_path) = plt.subplots(1, 2, figsize=(8.0, 3.6), dpi=DPI, sharey=True)
    for axes, name, title in ((x_path, "bw_x.txt", "X path, Y = +1 V"), (y_path, "bw_y.txt", "Y path, X = +1 V")):
        for corner in CORNERS:
            table = read_table(os.path.join(run_folder(runs, "bw", corner), name))
            names = list(table)
            axes.semilogx(table[names[0]], table[names[1]] - table[names[1]][0], label=corner)
        axes.axhline(-3, color="grey", linewidth=0.8, linestyle=":")
        axes.set_xlabel("frequency (Hz)")
        axes.set_title(title, fontsize=9)
        axes.set_ylim(-20, 3)
        axes.grid(alpha=0.3, which="both")
    x_path.set_ylabel("gain relative to 10 kHz (dB)")
    x_path.legend(fontsize=8)
    save(figure, output)


# untrimmed offset over mismatch
def plot_offset(runs, output):
    values = []
    for path in sorted(glob.glob(os.path.join(runs, "spec", "offset", "tt_sample_*", "run.log"))):
        with open(path) as handle:
            match = re.search(r"^vos_mv = (\S+)", handle.read(), re.M)
        if not match:
            raise SystemExit(f"no vos_mv in {path}")
        values.append(float(match.group(1)))
    if len(values) != 30:
        raise SystemExit(f"expected 30 offset samples, found {len(values)}")
    values = np.array(values)
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.hist(values, bins=12, color="tab:blue", alpha=0.8)
    for bound in (values.mean() - 3 * values.std(ddof=1), values.mean() + 3 * values.std(ddof=1)):
        axes.axvline(bound, color="tab:red", linestyle=":")
    for limit in (-50, 50):
        axes.axvline(limit, color="black", linewidth=1)
    axes.set_xlabel("output offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"tt, 30 mismatch samples: mean {values.mean():.1f} mV, sigma {values.std(ddof=1):.1f} mV",
                   fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, output)


# a burst of enables from goomix_ctrl's routed gates
def plot_burst(runs, output):
    table = read_table(os.path.join(run_folder(runs, "burst", "tt"), "burst_wave.txt"))
    time = column(table, "time")
    time = (time - time[0]) * 1e6
    figure, (signal, logic) = plt.subplots(2, 1, figsize=(8.0, 4.4), dpi=DPI, sharex=True,
                                           gridspec_kw={"height_ratios": [2, 1]})
    signal.plot(time, column(table, "vout"), color="tab:blue")
    signal.set_ylabel("Vout - VREF (V)")
    signal.set_title("tt, X = Y = +1 V, EN from goomix_ctrl's routed gates", fontsize=9)
    signal.grid(alpha=0.3)
    logic.plot(time, column(table, "ven"), label="en")
    logic.plot(time, column(table, "vready"), label="ready")
    logic.set_xlabel("time from the start of the record (us)")
    logic.set_ylabel("V")
    logic.grid(alpha=0.3)
    logic.legend(fontsize=8, loc="upper left")
    save(figure, output)


def main(doc, runs):
    plot_transfer(runs, os.path.join(doc, "datasheet_transfer.png"))
    plot_thd(runs, os.path.join(doc, "datasheet_thd.png"))
    plot_bandwidth(runs, os.path.join(doc, "datasheet_bandwidth.png"))
    plot_offset(runs, os.path.join(doc, "datasheet_offset.png"))
    plot_burst(runs, os.path.join(doc, "datasheet_burst.png"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "doc", sys.argv[2] if len(sys.argv) > 2 else RUNS)
