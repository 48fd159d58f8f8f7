"""logic_flow: goomix_ctrl through the kit's stock OpenROAD flow, and the figures of its reports."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches.logic_sim import bench_failures  # noqa: E402
from measure.data import MeasurementError, main, report, run_dir  # noqa: E402
from measure.flow_reports import flow_figures, stage_dirs  # noqa: E402

CONFIG = os.path.join(ROOT, "flow", "goomix_ctrl", "config.mk")


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise MeasurementError("FLOW_HOME is not set")
    if os.path.isdir(work) and os.listdir(work):
        raise MeasurementError(f"the flow's work folder {work} is not empty")
    os.makedirs(work, exist_ok=True)

    command = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=2", "finish"]
    log = os.path.join(work, "flow.log")
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasurementError(f"the flow exited {result.returncode}, see {log}")


def gate_failures(work):
    """The RTL's bench run once more on the routed gates, with the kit's Verilog cell models."""
    cells = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    design = [os.path.join(stage_dirs(work)["results"], "6_final.v"),
              os.path.join(cells, "sg13g2_stdcell.v"), os.path.join(cells, "sg13g2_udp.v")]
    for path in design:
        if not os.path.isfile(path):
            raise MeasurementError(f"missing {path}")
    return bench_failures(work, design, "gates", warnings=False)


def _run():
    work = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else os.path.join(run_dir(), "flow"))
    run_flow(work)
    for name, value in flow_figures(work).items():
        report(name, value)
    report("gate_failures", gate_failures(work))


if __name__ == "__main__":
    main(_run)
