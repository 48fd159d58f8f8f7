"""logic_sim: goomix_ctrl's self-checking bench at three seeds and its reset test, in Icarus."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.data import MeasurementError, main, run_dir  # noqa: E402
from measure.logic import read_counts  # noqa: E402

RTL = [os.path.join(ROOT, "rtl", "goomix_ctrl.sv")]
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


def compile_bench(folder, design, bench, image, warnings=True):
    flags = ["-Wall", "-Wno-timescale"] if warnings else ["-Wno-timescale"]
    run(["iverilog", "-g2012", *flags, "-o", image, *design, bench], folder, image + ".log")


def bench_failures(folder, design, name, warnings=True):
    """Failed checks of the bench around the reference model, summed over the seeds."""
    compile_bench(folder, design, BENCH, f"{name}.vvp", warnings)
    failures = 0
    for seed in SEEDS:
        output = run(["vvp", "-n", f"{name}.vvp", f"+seed={seed}"], folder, f"{name}_seed{seed}.log")
        counts = read_counts(output, ["checks", "failures"])
        if counts["checks"] == 0:
            raise MeasurementError(f"{name} made no checks at seed {seed}")
        failures += counts["failures"]
    return failures


def _run():
    folder = run_dir()
    failures = bench_failures(folder, RTL, "bench")

    compile_bench(folder, RTL, RESET_BENCH, "reset.vvp")
    counts = read_counts(run(["vvp", "-n", "reset.vvp"], folder, "reset.log"),
                         ["checks", "failures", "unknown_outputs"])
    failures += counts["failures"]

    print(f"failures = {failures}")
    print(f"unknown_outputs = {counts['unknown_outputs']}")


if __name__ == "__main__":
    main(_run)
