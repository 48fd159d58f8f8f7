"""Editing one subcircuit of a netlisted copy, for benches that open a loop or short a device."""

import os
import re
import subprocess

from measure.data import MeasurementError, run_dir


def subckt_span(netlist, name):
    """(start, end) of the body of .subckt NAME, between its header line and its .ends."""
    start = re.search(rf"^\.subckt\s+{name}\b.*$", netlist, re.IGNORECASE | re.MULTILINE)
    if not start:
        raise MeasurementError(f"the netlist has no {name}")
    end = re.search(r"^\.ends\b.*$", netlist[start.end():], re.IGNORECASE | re.MULTILINE)
    if not end:
        raise MeasurementError(f"{name} has no .ends")
    return start.end(), start.end() + end.start()


def edit_device(netlist, cell, pattern, replacement):
    """Apply one substitution to exactly one device line inside CELL; anything else fails."""
    start, end = subckt_span(netlist, cell)
    body, count = re.subn(pattern, replacement, netlist[start:end], flags=re.IGNORECASE | re.MULTILINE)
    if count != 1:
        raise MeasurementError(f"expected one matching device in {cell}, found {count}")
    return netlist[:start] + body + netlist[end:]


def run_on_copy(name, title, edit, bench, params=None):
    """Run the deck BENCH (its title line dropped) on an edited copy of the cells, in the run folder.

    The copy is EDIT applied to $SIGNOFF_NETLIST; the deck gets $SIGNOFF_HEADER, so it runs at the
    corner and sample that signoff set, and PARAMS as .param lines. A failed or interrupted simulation
    raises.
    """
    folder = run_dir()
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        cells = edit(handle.read())
    with open(os.path.join(folder, f"cells_{name}.spice"), "w") as handle:
        handle.write(cells)
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    with open(bench) as handle:
        body = handle.read().split("\n", 1)[1]
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        lines = "".join(f".param {key}={value}\n" for key, value in (params or {}).items())
        handle.write(f"* {title}\n" + header + lines + f".include cells_{name}.spice\n" + body)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=1200)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^Error|simulation interrupted", log, re.MULTILINE | re.IGNORECASE):
        raise MeasurementError(f"ngspice failed on the edited copy; see {name}.log")
    return folder
