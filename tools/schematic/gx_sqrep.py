"""Replica squaring cell for gx_agc, gx_sqrep: gx_sqcell at half width."""

import os
import re
import sys

SOURCE = "gx_sqcell"
CELL = "gx_sqrep"

# park switches stay at the core's size, since they carry no current while enabled
SWITCHES = {"MSP", "MSG", "MSK"}

# The followers keep their width and double their length instead (same W/L, same level shift),
# because 0.3 um followers left ngspice without an operating point.
FOLLOWERS = {"MKF", "MKF2"}

DEVICE = re.compile(r"^C \{sg13g2_pr/sg13_hv_[np]mos\.sym\} .*\{name=(\w+) (.*)\}$")


def halve(name, attributes):
    """Half the width at the same length, so k = beta_r R / 2 and every current density are kept.

    The kit's w is the total width. A device with an even number of fingers keeps its finger width
    and loses half of its fingers instead.
    """
    width = float(re.search(r"\bw=([0-9.]+)u", attributes).group(1))
    if name in FOLLOWERS:
        length = float(re.search(r"\bl=([0-9.]+)u", attributes).group(1))
        return re.sub(r"\bl=[0-9.]+u", f"l={2 * length:g}u", attributes)
    fingers = int(re.search(r"\bng=(\d+)", attributes).group(1))
    if fingers % 2 == 0:
        attributes = re.sub(r"\bng=\d+", f"ng={fingers // 2}", attributes)
    return re.sub(r"\bw=[0-9.]+u", f"w={width / 2:g}u", attributes)


def replica(text):
    lines = text.splitlines()
    out = []
    previous = None
    for line in lines:
        match = DEVICE.match(line)
        if match:
            name, attributes = match.groups()
            if name not in SWITCHES:
                line = line.replace(attributes, halve(name, attributes))
            previous = name
            out.append(line)
            continue
        if previous and line.startswith("T {"):
            if previous in SWITCHES:
                note = f"gx_sqcell's {previous}"
            elif previous in FOLLOWERS:
                note = f"gx_sqcell's {previous} at twice the length"
            else:
                note = f"gx_sqcell's {previous} at half width"
            line = re.sub(r"^T \{[^}]*\}", f"T {{{note}}}", line)
            previous = None
        out.append(line)
    out.insert(6, f"T {{Typed out by tools/schematic/{CELL}.py from {SOURCE}.sch; edit the script, not this file}}"
                  " -400 -520 0 0 0.3 0.3 {}")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    directory = sys.argv[1] if len(sys.argv) > 1 else "xschem"
    with open(os.path.join(directory, SOURCE + ".sch")) as handle:
        text = handle.read()
    with open(os.path.join(directory, CELL + ".sch"), "w") as handle:
        handle.write(replica(text))
