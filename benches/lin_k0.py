"""lin_k0: the lin bench on a copy of the netlist whose predistortion resistor is shorted (k = 0)."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import linearity  # noqa: E402
from measure.data import MeasurementError, main, run_dir  # noqa: E402

TRIODE = re.compile(r"^(XMK)\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sg13_hv_pmos\b.*$", re.IGNORECASE | re.MULTILINE)


def short_predistortion(netlist):
    """Replace the triode resistor of gx_sqcell by a short between its two ends."""
    start = re.search(r"^\.subckt\s+gx_sqcell\b", netlist, re.IGNORECASE | re.MULTILINE)
    if not start:
        raise MeasurementError("the netlist has no gx_sqcell")
    end = re.search(r"^\.ends\b.*$", netlist[start.end():], re.IGNORECASE | re.MULTILINE)
    if not end:
        raise MeasurementError("gx_sqcell has no .ends")
    body = netlist[start.end():start.end() + end.start()]
    shorted, count = TRIODE.subn(lambda m: f"RK0 {m.group(2)} {m.group(3)} 1m", body)
    if count != 1:
        raise MeasurementError(f"expected one triode resistor XMK in gx_sqcell, found {count}")
    return netlist[:start.end()] + shorted + netlist[start.end() + end.start():]


def _run():
    folder = run_dir()
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        cells = short_predistortion(handle.read())
    with open(os.path.join(folder, "cells_k0.spice"), "w") as handle:
        handle.write(cells)
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    with open("benches/lin.sp") as handle:
        bench = handle.read().split("\n", 1)[1]
    with open(os.path.join(folder, "lin_k0.sp"), "w") as handle:
        handle.write("* lin with the predistortion resistor shorted\n" + header + ".include cells_k0.spice\n" + bench)
    result = subprocess.run(["ngspice", "-b", "lin_k0.sp"], cwd=folder, capture_output=True, text=True, timeout=1200)
    with open(os.path.join(folder, "lin_k0.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|simulation interrupted", result.stdout + result.stderr, re.MULTILINE | re.IGNORECASE):
        raise MeasurementError("ngspice failed on the k = 0 copy; see lin_k0.log")
    linearity.main_report(folder)


if __name__ == "__main__":
    main(_run)
