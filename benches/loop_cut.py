"""A loop closed inside a cell, opened for Tian's method on a copy of the netlist.

    python3 benches/loop_cut.py CELL DEVICE NODE DECK

The copy CELL_cut moves the gate of DEVICE from NODE to a new net NODEM and brings both out as
ports (NODE only if it is not a port already), so that DECK can put the probe between them: NODE,
the driver, and NODEM, the gate as the load. DECK writes its loop gains as NAME_*.txt, where NAME
is DECK's file name without .sp, and the worst phase and gain margin are printed.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import loopgain  # noqa: E402
from measure.data import MeasurementError, main  # noqa: E402
from measure.netlist import edit_device, run_on_copy  # noqa: E402


def cut_at_gate(netlist, cell, device, node):
    """CELL_cut: CELL with DEVICE's gate (its second pin) moved from NODE to NODEM, both as ports."""
    netlist = edit_device(netlist, cell, rf"^({device}\s+\S+\s+){node}(\s+.*)$", rf"\g<1>{node}M\g<2>")
    header = re.compile(rf"^\.subckt\s+{cell}\s+(.*?)\s*$", re.IGNORECASE | re.MULTILINE)
    found = header.findall(netlist)
    if len(found) != 1:
        raise MeasurementError(f"expected one header of {cell}, found {len(found)}")
    ports = found[0].split()
    added = ([] if node.upper() in (port.upper() for port in ports) else [node]) + [f"{node}M"]
    return header.sub(f".subckt {cell}_cut " + " ".join(ports + added), netlist)


def _run():
    if len(sys.argv) != 5:
        raise MeasurementError("usage: python3 benches/loop_cut.py CELL DEVICE NODE DECK")
    cell, device, node, deck = sys.argv[1:]
    name = os.path.splitext(os.path.basename(deck))[0]
    folder = run_on_copy(name, f"{cell} opened at the gate of {device}", lambda text: cut_at_gate(text, cell, device, node), deck)
    loopgain.report_margins(folder, name)


if __name__ == "__main__":
    main(_run)
