"""Plot the core bench's predistortion sweep at the four corners beside the model's prediction of it."""

import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CONFIG = "signoff/goomix.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
RUNS = os.path.join("build", "ksweep")


def read_sweep(bench, corner):
    path = os.path.join(RUNS, bench, "spec", bench, corner, f"{bench}_ksweep.txt")
    if not os.path.isfile(path):
        raise SystemExit(f"no {bench} k sweep at {corner}: {path} is missing")
    rows = []
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["k_rel", "err_pct", "fs_v"]:
            raise SystemExit(f"unexpected header in {path}: {header}")
        for line in handle:
            k_rel, error, _ = (float(field) for field in line.split())
            rows.append((k_rel, error))
    if len(rows) < 3:
        raise SystemExit(f"{path} holds fewer than three points")
    return rows


def simulate(bench, jobs):
    # each bench gets its own folder, because a run empties its folder first
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), "--samples", "0", "-j", str(jobs),
               "--out", os.path.join(RUNS, bench)]
    if subprocess.run(command).returncode != 0:
        raise SystemExit(f"the {bench} bench failed")


def main(output):
    simulate("core", 2)
    # the model bench runs two simulations of its own at a time
    simulate("model", 1)

    figure, panels = plt.subplots(2, 2, figsize=(7.0, 5.2), dpi=100, sharex=True)
    for axes, corner in zip(panels.ravel(), CORNERS):
        for bench, style, label in (("core", "o-", "transistors"), ("model", "s--", "model")):
            rows = read_sweep(bench, corner)
            shorted = [error for k_rel, error in rows if k_rel == 0]
            swept = sorted((k_rel, error) for k_rel, error in rows if k_rel > 0)
            line, = axes.plot([k for k, _ in swept], [e for _, e in swept], style, markersize=4, label=label)
            if shorted:
                axes.axhline(shorted[0], color=line.get_color(), linestyle=":", linewidth=1)
        axes.axvline(1.0, color="grey", linewidth=0.8)
        axes.set_title(corner, fontsize=9)
        axes.set_ylim(bottom=0)
        axes.grid(alpha=0.3)
    for axes in panels[1]:
        axes.set_xlabel("k / k design")
    for axes in panels[:, 0]:
        axes.set_ylabel("core error (% FS)")
    panels[0, 0].legend(fontsize=8)
    figure.suptitle("gx_core alone: transistors (schematic) and model; dotted: R shorted", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join("doc", "core_ksweep.png"))
