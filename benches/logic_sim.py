"""logic_sim: goomix_ctrl's self-checking bench at three seeds and its reset test, in Icarus."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.data import MeasurementError, main, run_dir  # noqa: E402
from measure.logic import read_counts  # noqa: E402

RTL = os.path.join(ROOT, "rtl", "goomix_ctrl.sv")
BENCH = os.path.join(ROOT, "benches", "goomix_ctrl_tb.sv")
RESET_BENCH = os.path.join(ROOT, "benches", "goomix_ctrl_reset_tb.sv")
SEEDS = (1, 2, 3)


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"{' '.join(command)} exited {result.returncode}, see {log}")
    return result.stdout


def compile_bench(folder, bench, image):
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", image, RTL, bench], folder, image + ".log")


def _run():
    folder = run_dir()

    compile_bench(folder, BENCH, "bench.vvp")
    failures = 0
    for seed in SEEDS:
        output = run(["vvp", "-n", "bench.vvp", f"+seed={seed}"], folder, f"bench_seed{seed}.log")
        counts = read_counts(output, ["checks", "failures"])
        if counts["checks"] == 0:
            raise MeasurementError(f"seed {seed} made no checks")
        failures += counts["failures"]

    compile_bench(folder, RESET_BENCH, "reset.vvp")
    counts = read_counts(run(["vvp", "-n", "reset.vvp"], folder, "reset.log"),
                         ["checks", "failures", "unknown_outputs"])
    failures += counts["failures"]

    print(f"failures = {failures}")
    print(f"unknown_outputs = {counts['unknown_outputs']}")


if __name__ == "__main__":
    main(_run)
