"""Plot the core bench's predistortion sweep at the four corners (schematic leaves)."""

import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CONFIG = "signoff/goomix.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
RUNS = os.path.join("build", "ksweep")


def read_sweep(corner):
    path = os.path.join(RUNS, "spec", "core", corner, "core_ksweep.txt")
    if not os.path.isfile(path):
        raise SystemExit(f"no k sweep at {corner}: {path} is missing")
    rows = []
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["k_rel", "err_pct", "fs_v"]:
            raise SystemExit(f"unexpected header in {path}: {header}")
        for line in handle:
            k_rel, error, _ = (float(field) for field in line.split())
            rows.append((k_rel, error))
    return rows


def main(output):
    command = ["signoff", "sim", CONFIG, "core", "--corner", ",".join(CORNERS), "--samples", "0", "-j", "2", "--out", RUNS]
    if subprocess.run(command).returncode != 0:
        raise SystemExit("the core bench failed")

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner in CORNERS:
        rows = read_sweep(corner)
        shorted = [error for k_rel, error in rows if k_rel == 0]
        swept = [(k_rel, error) for k_rel, error in rows if k_rel > 0]
        line, = axes.plot([k for k, _ in swept], [e for _, e in swept], marker="o", label=corner)
        if shorted:
            axes.axhline(shorted[0], color=line.get_color(), linestyle=":", linewidth=1)
    axes.axvline(1.0, color="grey", linewidth=0.8)
    axes.set_xlabel("predistortion strength k / k design")
    axes.set_ylabel("core linearity error (% FS)")
    axes.set_title("gx_core alone, schematic; dotted: R shorted", fontsize=9)
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join("doc", "core_ksweep.png"))
