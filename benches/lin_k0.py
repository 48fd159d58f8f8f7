"""lin_k0: the lin bench on a copy of the netlist whose predistortion resistor is shorted (k = 0), in % of its own swing."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import linearity  # noqa: E402
from measure.data import main  # noqa: E402
from measure.netlist import edit_device, run_on_copy  # noqa: E402

TRIODE = r"^(XMK)\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sg13_hv_pmos\b.*$"


def short_predistortion(netlist):
    """Replace the triode resistor of gx_sqcell by a short between its two ends."""
    return edit_device(netlist, "gx_sqcell", TRIODE, lambda m: f"RK0 {m.group(2)} {m.group(3)} 1m")


def _run():
    folder = run_on_copy("lin_k0", "lin with the predistortion resistor shorted", short_predistortion, "benches/lin.sp")
    linearity.main_report(folder, own_scale=True)


if __name__ == "__main__":
    main(_run)
