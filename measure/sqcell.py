"""How far the predistortion resistor follows the gate level alone, from the sqcell bench's two R sweeps."""

import os

from measure.core import tracking_pct
from measure.data import column, main, read_table, report, run_dir


def _run():
    sweeps = []
    for name in ("gate", "source"):
        table = read_table(os.path.join(run_dir(), f"sqcell_r_{name}.txt"))
        sweeps.append((column(table, "vgs"), column(table, "r")))
    report("r_track_pct", tracking_pct(*sweeps))


if __name__ == "__main__":
    main(_run)
