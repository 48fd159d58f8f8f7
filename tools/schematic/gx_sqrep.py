"""Replica squaring cell for gx_agc, gx_sqrep: gx_sqcell at half its W/L."""

import os
import re
import sys

SOURCE = "gx_sqcell"
CELL = "gx_sqrep"

# park switches stay at the core's size, since they carry no current while enabled
SWITCHES = {"MSP", "MSG", "MSK"}

# Every device keeps the core's width at twice the length, so its W/L is halved (k = beta_r R / 2 is
# kept) at four times the area of a half-width copy. At half width the replica cells set 11 % of K
# per sigma through the gain loop, and 0.3 um followers stalled ngspice.
DEVICE = re.compile(r"^C \{sg13g2_pr/sg13_hv_[np]mos\.sym\} .*\{name=(\w+) (.*)\}$")


def halve(attributes):
    length = float(re.search(r"\bl=([0-9.]+)u", attributes).group(1))
    return re.sub(r"\bl=[0-9.]+u", f"l={2 * length:g}u", attributes)


def replica(text):
    lines = text.splitlines()
    out = []
    previous = None
    for line in lines:
        match = DEVICE.match(line)
        if match:
            name, attributes = match.groups()
            if name not in SWITCHES:
                line = line.replace(attributes, halve(attributes))
            previous = name
            out.append(line)
            continue
        if previous and line.startswith("T {"):
            if previous in SWITCHES:
                note = f"gx_sqcell's {previous}"
            else:
                note = f"gx_sqcell's {previous} at twice the length"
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
